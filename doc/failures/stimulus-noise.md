# Stimulus noise three to five times its budget

The accuracy budget of the model row allows the stimulus 0.1 LSB rms of noise on each range. The model bench's estimate from .noise reads 0.28 LSB rms on the upper range and 0.39 LSB rms on the lower one at slow, with the extracted array and the other blocks as schematics, over all 20 samples of the model bench, and 0.32 and 0.54 LSB rms at fast without mismatch (agree bench), where the thermal noise is highest.

## Cause

The noise is white for the most part and is spread over the stage's whole bandwidth. On the upper range the stage's own output noise falls from about 100 nV/rtHz at 16 kHz to 58 nV/rtHz at 500 kHz and is still 25 nV/rtHz at 5 MHz, because the closed loop with 2 pF per side reaches past 1 MHz. Integrated from 32.6 Hz to 10 MHz, the stage gives 0.21 LSB and the arrays' current noise through the 21.9 kOhm transimpedance 0.18 LSB, and 0.20 and 0.15 LSB of that lie above 100 kHz. Below 1 kHz, where the flicker noise is, there is only 0.04 LSB of each.

In the stage, ngspice's noise summary puts the two NMOS sinks of ds_bias (XM7 and XM9, 73 x 1/8 um, which take 9 uA from each summing node) first, ahead of the OTA's second stage, its loads, its input pair and the feedback resistors. A sink's current noise goes to the output through the full Rf, like the signal. The arrays' share comes mostly from the VBP reference in ds_bias (the VBN diode, the replica's sink and the replica), whose noise moves every unit, and the 48 units out of balance at the deck's code turn it into six times the replica's noise current. The lower range halves Rf, so the signal LSB halves while the OTA's noise does not, which is why that range reads worse.

## Fix

None kept yet. A closer look put the lower range's excess in three places. The OTA's flicker noise (fold sources, CMFB mirrors, input pair) gives 0.09 LSB below 10 kHz. The white noise up to the closed loop's 1.3 MHz gives most of the rest below 1 MHz. Above the loop's crossover the Miller capacitor makes the driver a diode, so the noise of the nulling resistor, the load and the driver reaches the output as a floor of about 20 nV/rtHz that the 2 pF load ends only past 10 MHz, and that floor alone is 0.2 LSB on the lower range. A capacitor across Rf filters only the current noise at the summing nodes, so it helps the upper range and barely the lower one.

The best candidate (48 pF Miller capacitors, which close the loop near 160 kHz, the OTA's input pair and CMFB mirrors at four times their area, and 20 pF across the outputs) read 0.157 and 0.206 LSB at slow and 0.162 and 0.251 LSB at fast, still 1.6 to 2.5 times the rows, for 68900 um2 of MIM. It was not taken in. The stimulus-noise attempts record lists the twelve attempts, their figures and the reasons. What remains is about equal parts the arrays' share, which comes from the VBP reference in ds_bias, the OTA's flicker noise, and the white noise inside the loop.
