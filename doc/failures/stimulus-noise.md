# Stimulus noise three times its budget

The accuracy budget of the model row allows the stimulus 0.1 LSB rms of noise on each range. The model bench's estimate from .noise reads 0.28 LSB rms on the upper range and 0.39 LSB rms on the lower one at slow, with the extracted array and the other blocks as schematics, in both samples that were run (`signoff sim CONFIG model --corner slow --samples 2` with the model bench in a configuration of its own). Without mismatch it reads 0.281 and 0.389.

## Cause

The noise is white for the most part and is spread over the stage's whole bandwidth. On the upper range the stage's own output noise falls from about 100 nV/rtHz at 16 kHz to 58 nV/rtHz at 500 kHz and is still 25 nV/rtHz at 5 MHz, because the closed loop with 2 pF per side reaches past 1 MHz. Integrated from 32.6 Hz to 10 MHz, the stage gives 0.21 LSB and the arrays' current noise through the 21.9 kOhm transimpedance 0.18 LSB, and 0.20 and 0.15 LSB of that lie above 100 kHz. Below 1 kHz, where the flicker noise is, there is only 0.04 LSB of each.

In the stage, ngspice's noise summary puts the two NMOS sinks of ds_bias (XM7 and XM9, 73 x 1/8 um, which take 9 uA from each summing node) first, ahead of the OTA's second stage, its loads, its input pair and the feedback resistors. A sink's current noise goes to the output through the full Rf, like the signal. In the arrays, the unit sources themselves dominate. The lower range halves Rf, so the signal LSB halves while the OTA's noise does not, which is why that range reads worse.

## Fix

None yet. The figure depends on the ADC's track bandwidth, which the project does not know, and 10 MHz was taken for it. A bandwidth limit in the stage (a larger feedback capacitance across Rf, so that the closed loop stops near the 50 kHz clock's settling need of about 100 kHz) would remove most of the white noise above 100 kHz, and degenerated sinks would cut their current noise. Both change the settling and the phase margin, which then have to be run again.
