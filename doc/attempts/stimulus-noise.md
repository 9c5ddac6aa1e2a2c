# Stimulus noise

The project rows stimulus_noise and stimulus_noise_lower hold the stimulus noise to 0.1 LSB rms on each range at every corner. Attempts 1 to 12 below were judged on the first form of the estimate, the .noise output of the stage plus the arrays' current noise through its transimpedance, integrated from 32.6 Hz to 10 MHz. The rows now take the .noise of the whole stimulus from 32.6 Hz to 1 GHz, and the section on revision B at the end gives the attempts judged that way. Every figure below has ds_msb_array as extracted and the other blocks as schematics, at slow without mismatch unless the run says otherwise. Both rows are still missed. The design kept is the first one, attempt 1; attempt 12 is the best candidate that went through the other benches, and the section at the end says why it was not taken in.

| attempt | design | upper range | lower range | run |
|---|---|---|---|---|
| 1 | the stimulus as designed, no change for noise | 0.280 LSB rms | 0.389 LSB rms | model bench, slow, samples 1 and 2, and once without mismatch |
| 2 | Miller capacitors 6 to 24 pF per side | 0.214 | 0.312 | stage decks by hand |
| 3 | 48 pF across each upper-range Rf, nothing else changed | 0.199 | 0.342 | stage decks by hand |
| 4 | attempt 2 with the OTA's input pair, fold sources and CMFB mirrors at four times their area | 0.211 | 0.299 | stage decks by hand |
| 5 | attempt 4 with 10 pF, then 20 pF, across the outputs | 0.185, 0.177 | 0.245, 0.225 | stage decks by hand |
| 6 | attempt 5 (20 pF) with 48 pF Miller capacitors | 0.154 | 0.199 | agree bench, slow |
| 7 | attempt 6 with 40 pF across the outputs | 0.149 | 0.184 | stage decks by hand |
| 8 | attempt 6 with 29 pF from VBN to VSS in ds_bias | 0.150 | 0.196 | all three decks by hand |
| 9 | attempt 6 with the VBP replica at 4 uA (16 units) | 0.151 | 0.196 | all three decks by hand |
| 10 | attempt 6 with every VBN mirror device at 2/16 um units instead of 1/8 um | 0.143 | 0.190 | all three decks by hand |
| 11 | attempt 6 with about 0.1 V of rppd source degeneration on every VBN mirror device | 0.124 | 0.177 | all three decks by hand |
| 12 | attempt 6 with the fold sources MF back at 2/1 um and the CMFB diode MG3 at 8/4 um (best candidate, not taken in) | 0.157 | 0.206 | agree bench, slow |

"Stage decks by hand" means the model bench's own two stage-noise decks, run with ngspice at slow on the changed netlists and combined with the arrays' noise of the unchanged run through the model bench's own integration. That is exact as long as ds_bias is unchanged, because the arrays' deck holds only ds_bias and the arrays. "All three decks by hand" runs the arrays' deck as well. Attempts 6 and 12 were run through the agree bench itself (`signoff sim CONFIG agree --corner slow --samples 0` with the agree bench in a configuration of its own), which for attempt 6 printed noise_upper_lsb 0.15415 and noise_lower_lsb 0.19864, the same as the decks by hand.

## Where the noise is

The first design's stage output is white only between about 30 kHz and 1 MHz. On the lower range, where the rows are hardest, the integral of the stage noise reaches 0.09 LSB by 10 kHz (flicker noise of the OTA's fold sources MF, CMFB mirrors MG and input pair), 0.13 LSB by 150 kHz, and then climbs from 0.19 LSB at 2.3 MHz to 0.34 LSB at 10 MHz. That last part is a floor of about 20 nV/rtHz that the loop does not touch. Above the loop's crossover the Miller capacitor ties the driver's gate to its drain, so the output sees about 1/gm of the driver, and the noise of the 8 kOhm nulling resistor, the 30 uA load and the driver reaches the output nearly unattenuated until the 2 pF load ends it past 10 MHz. The arrays' share is 0.18 LSB on both ranges, and at the code of the deck it comes mostly from ds_bias, not from the unit sources. The flicker and white noise of the VBN diode (M4), the replica's sink (M15) and the replica itself (M16) move VBP, which moves every unit, and 48 units out of balance turn that into six times the replica's noise current.

Band-limiting alone therefore does little. A capacitor across Rf (attempt 3) filters only the noise that enters as current at the summing node (the sinks, the feedback resistors, the arrays) and leaves the OTA's voltage noise at a noise gain of about 1 up to the OTA's own unity-gain frequency. To hold the lower range's pole with the second Rf switched in, it would also need 96 pF per side. The Miller capacitor (attempts 2 and 6) sets the closed-loop bandwidth for every source at once, because the feedback factor is close to 1 on both ranges.

## Attempt 6

Attempt 6 changes ds_ota and ds_feedback only. The Miller capacitors go from 6 to 48 pF per side (8 MIM devices of 63 x 63 um each, under the kit's limit of 5625 um2 a device), which moves the closed loop from 1.29 MHz to about 160 kHz. The input pair goes from 10/1 to 20/2 um, the fold sources MF from 2/1 to 4/2 um and the CMFB mirrors MG from 12/2 to 24/4 um, each at its old W/L, so that their flicker noise falls by half in power. A 20 pF MIM capacitor (4 devices of 57.7 x 57.7 um) across OUTP and OUTN ends the output floor near 1 MHz. It is differential, so the common-mode loop still sees only the ADC's 2 pF per side.

The MIM area added is 2 x 7 x 3969 um2 for the Miller capacitors and 4 x 3329 um2 across the outputs, 68900 um2 in all. That is about 40% of the kit's recommended total MIM area for a chip (rule MIM.gR, 174800 um2). MIM lies above Metal5, so the capacitors can be placed over the arrays and the bias.

| check | command | corner | result | limit |
|---|---|---|---|---|
| noise, upper and lower range | agree bench | slow | 0.154, 0.199 LSB | 0.1 LSB |
| settling, lower and upper range | `signoff sim signoff/dryspan.toml settle --corner slow,tt --samples 0`, then `--corner fast` | slow, tt, fast | 8.69 and 10.24, 8.39 and 9.62, 8.29 and 9.02 us | 20 us |
| differential phase margin | `signoff sim signoff/dryspan.toml loop --corner slow,tt,fast --samples 0` | slow, tt, fast | 98.3, 91.9, 85.3 deg (worse range) | 55 deg |
| common-mode phase margin | same run | slow, tt, fast | 97.8, 93.9, 90.1 deg | 50 deg |
| bandgap loop phase margin | same run | slow, tt, fast | 59.5, 63.8, 72.0 deg | 50 deg |
| output common-mode error | `signoff sim signoff/dryspan.toml dc --corner tt,slow --samples 0` | tt, slow | 8.05, 8.04 mV | 25 mV |
| upper-range full scale | same run | tt, slow | 0.698, 0.731 V p-p | 0.55 V p-p |
| I-to-V bend, lower and upper range | same run | tt | 0.377, 0.258 LSB | 0.04 LSB |
| I-to-V bend, lower and upper range | same run | slow | 0.283, 0.210 LSB | 0.04 LSB |
| bias startup | `signoff sim signoff/dryspan.toml startup --corner slow --samples 0` | slow | 19.8 us | 50 us |

Two rows broke. The common-mode error tripled because the larger CMFB mirrors MG1 and MG2 (4 um long) no longer matched their 2 um diode MG3, and the fold sources MF (2 um long) no longer matched their 1 um diode MB0, so the CMFB loop needed an input offset to balance the folds. The bend is an artefact of the dc bench, which holds each code only 5 us, too short for the 160 kHz loop (failure note "I-to-V bend read from an unsettled staircase"). With each code held 15 us the same stage reads a bend of 0.001 LSB.

The agree bench's model agreement read 0.0295% of full scale on the same run, against 0.0016% for the first design. It is within its 0.1% limit. The slower settling is the likely cause, and no run has separated it.

## Attempt 12

Attempt 12 is attempt 6 with the two mismatched mirrors repaired. MG3 goes to 8/4 um, so that the CMFB mirror is 1:3 at equal length again, and the fold sources MF go back to 2/1 um, because their diode MB0 is shared with the output stage's loads and stays 1 um long. Giving up the larger MF costs 0.003 LSB on the upper range and 0.007 LSB on the lower one.

| check | command | corner | result | limit |
|---|---|---|---|---|
| noise, upper and lower range | agree bench | slow | 0.157, 0.206 LSB | 0.1 LSB |
| noise, upper and lower range | agree bench | tt | 0.160, 0.224 LSB | 0.1 LSB |
| noise, upper and lower range | agree bench | fast | 0.162, 0.251 LSB | 0.1 LSB |
| settling, lower and upper range | `signoff sim signoff/dryspan.toml settle --corner slow --samples 0`, then tt, then fast | slow, tt, fast | 8.67 and 11.05, 8.38 and 9.61, 8.29 and 9.02 us | 20 us |
| differential, common-mode and bandgap loop phase margin | `signoff sim signoff/dryspan.toml loop --corner slow --samples 0`, then fast | slow | 98.3, 97.6, 60.7 deg (worse range) | 55, 50, 50 deg |
| same | same | fast | 85.3, 90.0, 72.0 deg | 55, 50, 50 deg |
| output common-mode error, lower range | dc bench with 15 us per code, by hand | tt, slow | 1.63, 1.86 mV | 25 mV |
| I-to-V bend, lower range | same runs | tt, slow | 0.0010, 0.0006 LSB | 0.04 LSB |
| bias startup | `signoff sim signoff/dryspan.toml startup --corner slow --samples 0` | slow | 19.4 us | 50 us |
| power | `signoff sim signoff/dryspan.toml power --corner tt --samples 0` | tt | 126.2 uW | 150 uW |
| fine span and carry without mismatch | `signoff sim signoff/dryspan.toml carry --corner fast --samples 0` | fast | +0.159%, -0.0025 fine step | 0.27%, 0.05 fine step |

The fast corner reads worse than slow on the lower range, because the thermal noise grows with temperature, so the rows are hardest at fast and not at slow. The figures at tt and fast of the first design were not run.

The dc bench as it stands (5 us per code) was not run on attempt 12, because it reads the settling lag shown under attempt 6 as a bend. The loop bench was not run again at tt, where attempt 6 had 91.9 deg of differential and 93.9 deg of common-mode margin. The dc bench's upper range was not run by hand, and the full scale was taken from attempt 6, which differs only in the CMFB's mirror and the fold currents. The area added is that of attempt 6 plus 24 um2 of gate for MG3.

## Attempts 7 to 11

Attempts 7 to 11 were not kept, because each adds area or changes the bias chain and none reaches the rows. Their figures come from the decks by hand only, and none of them went through the settling, loop, dc or startup benches. Attempt 11 is the largest single step. A source resistor on every device of the VBN mirror family, scaled so that each drops about 0.1 V, cuts the current noise of the sinks and of the whole VBP reference, but it lifts the cascode gates by the same 0.1 V. At slow that leaves the sinks' NMOS cascodes 0.18 V instead of 0.29 V and raises the IREF pin from 0.68 to 0.80 V. Together with attempt 7 it gave 0.118 and 0.160 LSB by hand. The lower range would still need the OTA's flicker noise, the output floor and the arrays' share each roughly halved again, and we see no way to do that within the settling row and a reasonable MIM area without a new output stage and a new VBP reference.

## Decision

The stimulus stays at attempt 1, and both rows stay open with the figures of the design as built: 0.28 LSB (upper) and 0.39 LSB (lower) at slow, 0.32 and 0.54 LSB at fast (agree bench). Attempt 12 halves the noise but still misses both rows by 1.6 to 2.5 times. It costs 68900 um2 of MIM, three times the area of the drawn MSB array and 40% of the kit's recommended MIM area for a whole chip, it doubles the settling time, and the dc bench and the model's transfer staircase would need three times their dwell, which lengthens CI. The binding model row holds without it: the model bench reads 0.12 to 0.31 LSB over its 20 samples at slow with the noise of attempt 1 (model document, results). Reaching 0.1 LSB on the lower range needs a new VBP reference and output stage, and that is left for the rework that the stretch rows need as well.

## Revision B of the stage

From here on every figure is the .noise of V(OUTP, OUTN) of the whole stimulus (ds_bias, ds_vcm, the three arrays at MSB 56, dither 3 and fine 16, ds_ota, ds_feedback, 2 pF per side), integrated from 32.6 Hz to 1 GHz, with ds_msb_array as extracted and the other blocks as schematics, without mismatch. The runs are a scratch deck of that circuit run with ngspice by hand, one thread, at tt unless the row says otherwise. The drift column is the same spectrum from 0.03 to 32.6 Hz (project rows stimulus_drift and stimulus_drift_lower, 0.03 LSB rms).

| attempt | design | lower range | upper range | drift, lower and upper |
|---|---|---|---|---|
| 13 | the stimulus as it stood (attempt 1) | 0.685 LSB | not run | 0.129 LSB, not run |
| 14 | attempt 13 with an RC filter between the stage and the pins: 27.4 kOhm rppd per side and 28 pF of MIM across OUTP and OUTN, about 100 kHz | 0.190 | 0.141 | 0.129, 0.085 |
| 15 | attempt 14 with the output stage at 12 uA per side, the IOTA mirror family 4 um long, the CMFB mirror 8 um long and the input pair at 20/2 um | 0.156 (fast 0.172) | 0.130 (fast 0.131) | 0.079, 0.068 |
| 16 | attempt 15 with the replica at 16 units and 4 uA | 0.154 | 0.127 | 0.074, 0.062 |
| 17 | attempt 15 with every device on ds_bias's NMOS gate line 1/32 um instead of 1/8 um | 0.133 | 0.102 | 0.055, 0.038 |
| 18 | attempts 16 and 17 together, with the OTA's own NMOS mirror family 8 um long and the input pair at 40/4 um | 0.123 | 0.094 | 0.040, 0.030 |
| 19 | attempt 18 with the CMFB mirror back at 4 um, and 60 kOhm of degeneration in the CMFB pair | 0.126 (fast 0.152) | 0.095 (fast 0.103) | 0.048, 0.033 (fast 0.054, 0.033) |

Attempt 14 is the largest single step. Above the loop's crossover each driver is a diode through its Miller capacitor, so the noise of every source in the stage reaches the output up to past 10 MHz, and 90% of the lower range's power lay above 100 kHz. The filter ends all of it at its own corner and leaves its own kT/C, 12 uV across 29 pF. The loop closes at the stage's side of the filter, so the loop's margins do not see it. Its corner moves to about 83 kHz at slow, with rppd and MIM high, which makes the 32-unit step settle in 13.7 us (settle bench at slow on attempt 15), inside the 15 us that leaves a quarter of the clock period spare. The 28 pF takes 18,660 um2 of MIM, under the drawn MSB array's 21,480 um2.

After attempt 14 the noise below 100 kHz is flicker noise and the white noise of a few current sources. The largest were the 2/1 um fold sources MF (1 uA, S_I grows as I/L2 at a given current), the CMFB mirror MG, the input pair, and the bias reference in ds_bias, whose relative noise every unit repeats, so that the 48 units out of balance at the top of the span turn it into a differential current. Attempt 15 lengthens the PMOS mirrors, and attempts 17 and 18 the NMOS reference and the OTA's NMOS mirrors. Attempt 16 alone does little, because the replica's noise is then no longer the largest term.

Attempt 18 failed the common-mode loop. With the CMFB mirror 8 um long its gate capacitance put a pole near 300 kHz inside the common-mode loop, and the loop bench read 26 deg at tt (attempt 15, whose mirror was the same). Attempt 19 puts the mirror back at 4 um and degenerates the CMFB pair, so that the common-mode loop crosses lower. The loop bench then read 71 deg of common-mode margin and 80 deg of differential margin at fast.

Two other ideas were tried and dropped. A filter on VBP, or on the replica sink's gate, cannot carry a resistor of several megaohms, because thin-oxide gate current flows through it: the 109 source devices on VBP draw 3.3 nA at tt (operating point of attempt 13), and an NMOS gate at 0.26 V leaks 0.39 nA per 100 um2 at fast (a 10/10 um device in a short deck). A 10 MOhm resistor would shift the bias by tens of millivolts, and the unit current by about 0.9% per millivolt. A fixed fold source of 3 uA, with the CMFB mirror at 1:1 to halve the common-mode loop's gain, brought back the stray state: the fixed fold then exceeds the folded branch's sink, and the operating point at tt came out with both outputs near 0 V and the input pair off.

Attempt 19 ran its output stages at 12 uA, and at 14 uA once the transfer deck at fast had shown the outputs' common mode off at the widest currents. The dc bench at fast then read an I-to-V bend of 0.58 and 0.70 LSB on the upper and lower range against 0.04 (`signoff sim signoff/dryspan.toml dc --corner fast --samples 0`, schematics): with the weaker driver the first stage's output X1 swung 115 mV over the span, and the folded branch's sink below its cascode left saturation at the low end, as in the failure note on the I-to-V bend at 125 C. Operating points at five codes at fast put the bend at about 0.37 LSB at 14 uA, 0.035 at 22 uA and 0.01 at 30 uA (scratch deck, upper range), so the output stages went to 30 uA, the value that note had fixed, and the dc bench at fast read 0.008 LSB. With 30 uA, though, the function bench at slow (bow case) found only 8 of 12 transitions: every search for k = 1023 ran to the top code, in the clean-clone CI run of fbdd760 and again by hand. With 22 and 14 uA the same bench found all 12, with an error of 0.15 LSB. The cause at 30 uA was not found. The stage is taken in at 22 uA, where the dc bench at fast reads a bend of 0.043 and 0.053 LSB on the upper and lower range, just over the 0.04 row, which stays pending. The noise figures above do not depend on the output current, because the filter ends the output stage's noise, but the power does: the 90 uW stretch row is missed again.

Attempt 19 with 22 uA output stages is the design taken in. It still misses 0.1 LSB on the lower range and on the upper range at fast, and the drift rows on both ranges. What is left lies about evenly in the filter's own kT/C, the white noise of the sinks, fold sources and input pair up to the filter's corner, and the flicker noise of the replica. The next steps would be a larger filter capacitor (area), sinks and fold sources at lower gm/I (headroom at slow), and a replica built from more units of the array's own cell.
