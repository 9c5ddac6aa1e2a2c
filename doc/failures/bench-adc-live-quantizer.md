# Function bench: a live quantizer in the bench ADC

The first bench ADC computed its code with floor() in B-sources straight from OUTP - OUTN, and a d_dff sampled the bits on CLK. The bits therefore switched whenever the output crossed a code boundary, between edges too, and chattered with the solver's noise where the output rested near one. With an ADC case whose code 511 is missing, the output at rest sat 0.2 LSB below a boundary where all ten bits flip at once, and the transient crawled and stopped at 1.3 us with 'timestep too small'.

The fix is a master-slave track-and-hold in the bench. The first stage tracks while CLK is low and holds from the rising edge. The second tracks the first while CLK is high. The quantizer sees the second stage, which moves only in the first nanoseconds after a rising edge, and the missing-code case (`tests/cases/bench_adc_missing_code.txt`) is one of the function bench's two cases.

Our first version of the fix drove the quantized bits straight onto the ADC pins. The second stage settles in a few nanoseconds, but on its way it passes every code between the old and the new sample, and each code drove a 2 ns edge on the ADC pins into the whole circuit. A 0.4 ms piece of the function bench at tt then ran more than 5 minutes of CPU where the live quantizer had taken 2.5 minutes. On the ADC alone over 400 us (a small deck with a stepped output, outside the project), the counts of time points were 16,376 for the live quantizer, 12,873 for the track-and-hold driving the pins, and 2,202 once the bits pass a d_dff clocked on the falling edge of CLK. The bench now latches the code on the falling edge, half a period after its sample, so the pins change once a period and the controller still reads the sample of edge n on edge n + 1.

The missing code itself first came in as an XSPICE pwl model with a segment 0.001 LSB wide. With it, the function bench at tt had not passed 52 us after 6 minutes of CPU, although the output was nowhere near that segment, while the same deck with the segment 0.1 LSB wide ran 60 us in under a minute (short runs of signoff's own deck outside the project). The pwl model limits the time step by its narrowest segment. The transfer of each case is now a B-source `pwl()` function, which has no step control of its own, and 200 us of the missing-code run took 91 s.
