# I-to-V bend read from an unsettled staircase

With the band-limited stage (48 pF Miller capacitors, 20 pF across the outputs), the dc bench read an I-to-V bend of 0.258 LSB on the upper range and 0.377 LSB on the lower one at tt, and 0.210 and 0.283 LSB at slow, against 0.04 LSB (`signoff sim signoff/dryspan.toml dc --corner tt,slow --samples 0`). The first design had read 0.020 LSB at most.

## Cause

The dc bench steps the MSB code by one unit every 5 us and reads the last sample of each code. The first stage closed its loop at 1.3 MHz, so a one-unit step had settled long before the sample. The band-limited stage closes it near 160 kHz, and 5 us is then only about five time constants. The output still lags each step by a fraction of an LSB when it is read. The lag is the same at every code in the middle of the sweep but zero at the codes that follow the long first and turn-around dwells, so the endpoint fit turns it into a bend. No static nonlinearity is involved. The settling row allows the stage a whole ADC clock period of 20 us per step.

The same bench, copied by hand with every code held 15 us instead of 5 us (DC_DWELL in the staircase generator) and the stage otherwise unchanged, read 0.0010 LSB at tt and 0.0006 LSB at slow on the lower range, with a common-mode error of 1.6 and 1.9 mV.

## Fix

The bench must hold each code long enough for the stage to settle to well under 0.01 LSB. 15 us is enough, and 20 us (one ADC clock period) is the natural choice. It makes the staircase about 2.7 times longer, which took 5.3 minutes of analysis at tt on one thread. The agree bench and the model bench read their transfer curves from staircases with 5 us steps as well, and the agree bench's model agreement grew from 0.0016% to 0.03% of full scale with the band-limited stage, so their dwells need the same check.

The band-limited stage was not taken in (stimulus-noise attempts, decision), so the dc bench keeps its 5 us per code, which the stage as built settles well within. A stage with a slower loop must come with the longer dwell.
