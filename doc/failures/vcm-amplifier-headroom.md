# ds_vcm: error amplifier out of saturation at low supply

The first cut of the bandgap fed the error amplifier straight from the two diode nodes, so its NMOS input pair sat at V_BE (0.77 V at -40 C). At 1.08 V the core PMOS gates must come down to about 0.48 V, and the input device on the output side was left with a few tens of mV across it. The loop lost its gain and VCM fell to 0.552 V (slow corner, 1.08 V, -40 C) and to 0.511 V with fs devices, in the operating-point sweep of the cell alone.

The fix splits each R2 into a top and a bottom part and senses the taps at 0.7 V_BE. That lowers the tail node by about 0.2 V and keeps the pair saturated from 1.08 V up. Since the tap divides the loop gain and multiplies the amplifier offset by 1/0.7, N was raised from 8 to 24 to keep the offset gain near 5.
