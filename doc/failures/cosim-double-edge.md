# Controller in d_cosim: every clock edge counted twice

With the stand-in stimulus the first function run returned one search found out of twelve. The trial codes showed steps of one cycle among the steps of two, so decisions were taken on the sample of the trial before. The logic inputs entered through an adc_bridge with thresholds at 0.3 and 0.7 VDD. Between them the bridge outputs X, and in Verilog both 0 to X and X to 1 are rising edges, so each 5 ns clock edge reached the controller as two.

The bridge now has a single threshold at VDD/2. The same run then found all twelve transitions.
