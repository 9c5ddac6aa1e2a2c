# dc bench: no operating point at slow for two mismatch seeds

In `make cm-seeds` on commit 3cf0893 (120 dc runs on the schematics, 30 seeds at tt and slow on both ranges), two runs gave no figure: seed 24 at slow on the lower range and seed 13 at slow on the upper range. In both, ngspice's operating point failed in every form it tries: dynamic and true gmin stepping, source stepping, and the transient fallback, which stopped with 'Timestep too small; initial timepoint: trouble with' the bandgap's unit diode QA (ds_vcm). The operating point of seed 13 alone (`op` on a copy of its deck, ngspice 45, one thread) failed the same way, with every node voltage nan. The other 118 runs, and every corner of the clean-clone CI run of 3cf0893, found their operating points.

## A second fault, in the deck

After the failed `run`, the dc deck's control loop went on: its readings of `time` and `v(outp)` failed, it counted the check, and `resume` started the whole analysis again, operating point first. Each run repeated the failed operating point 134 to 135 times until signoff's 60-minute limit for the bench ended it, so each of the two runs cost an hour of a core. The model's transfer deck and the agree bench's transistor deck carry the same loop.

## Cause

At slow the whole stimulus at full supply has no operating point that ngspice can reach directly. Newton, both kinds of gmin stepping and source stepping failed in every slow run that we looked at, with mismatch seeds 1, 2, 3, 13 and 24 and without mismatch, on both ranges (copies of the runs of `signoff sim signoff/dryspan.toml dc --corner slow --samples 3 --at upper=0,1 --schematic`, the seed set by hand, ngspice 45, one thread). Each time the operating point came from ngspice's fallback, a 10 us transient that starts from whatever source stepping left behind, and it ended with the bandgap still settling (VCM at 0.63 to 0.86 V where we printed it, against 0.60 V). For seed 24 on the lower range and seed 13 on the upper range that transient stalled on QA at its first time point. Without mismatch the fallback stalled in the same way on the upper range, and on the lower range it passed but the bench's own transient stopped at 26.0 us, again on QA.

The circuit is not at fault. The same draws passed on the other range, where only the feedback resistors differ. ds_bias and ds_vcm alone with seed 24's draw (the other blocks replaced by sources, which leaves every draw of the two blocks unchanged) reached their operating point by gmin stepping, at VCM = 0.6014 V with SA and SB within 1 mV. A transient of the whole stimulus for seed 24 on the lower range from zero (`uic`, full supply) ran through its first 12 us, and the fallback itself passed when gmin and source stepping were skipped (`optran 0 0 0 100n 10u 0`) or when the bandgap's nodes were given a `.nodeset`. Whether the fallback stalls therefore depends only on the state that the failed source stepping leaves, and a mismatch draw moves that state.

## Fix

The dc bench now ramps its supply from 0 to full in 10 us with EN following it, as the agree bench does. Its operating point is then taken at zero supply, where gmin stepping finds it at once, and the circuit starts in the transient as a chip does. The first code is still read at 80 us. With the ramp alone, slow seed 2 on the upper range stalled in the transient at 31.0 us on the other diode, QB, so the deck also sets rshunt = 1e12, the 1 TOhm shunt that the function bench and the transfer deck already carry (bench-startup-stall).

The loop now ends the run by `quit 1` when a transient stops short of its stop or gives no samples at all, so such a run fails at once. The model's transfer deck and the agree bench's transistor deck carry the same change in their loops.

## Runs

All runs are at slow on the schematics. Runs marked signoff come from `signoff sim signoff/dryspan.toml dc --corner slow --samples 3 --at upper=0` (or `upper=1`) `--schematic`, before the change and with the supply ramp but without the shunt. The others are copies of those run folders with the seed set by hand, run directly with ngspice 45. Figures are the common-mode error (mV), the full scale (V p-p) and the I-to-V bend (LSB).

| seed | range | before | ramp | ramp and shunt |
|---|---|---|---|---|
| none | lower | stopped at 26.0 us (signoff) | +2.176, 0.37308, 0.0006 (signoff) | |
| none | upper | no operating point (signoff) | +1.989, 0.7378, 0.0006 (signoff) | |
| 1 | lower | +6.047, 0.37238, -0.6661 (signoff) | +6.045, 0.37238, -0.6661 (signoff) | |
| 2 | lower | +10.001, 0.36790, +0.3734 (signoff) | +9.999, 0.36790, +0.3734 (signoff) | |
| 3 | lower | +3.478, 0.37164, -0.5056 (signoff) | +3.476, 0.37163, -0.5056 (signoff) | |
| 24 | lower | no operating point | -1.777, 0.36940, -0.9559 | -1.774, 0.36940, -0.9559 |
| 1 | upper | +6.052, 0.73705, -0.6644 (signoff) | +6.049, 0.73705, -0.6644 (signoff) | +6.052, 0.73705, -0.6644 |
| 2 | upper | +10.125, 0.72972, +0.3563 (signoff) | stopped at 31.0 us (signoff) | +10.125, 0.72972, +0.3563 |
| 3 | upper | +3.651, 0.73445, -0.4949 (signoff) | +3.649, 0.73445, -0.4949 (signoff) | |
| 13 | upper | no operating point | -7.014, 0.74481, -0.6340 | -7.012, 0.74482, -0.6340 |

The new start moves the common-mode error by 2 to 3 uV and the full scale by at most 10 uV, and leaves the bend unchanged. The shunt moved the common-mode error by at most 3 uV and the full scale by at most 10 uV where it was run. The runs with a blank in the last column were not repeated with the shunt.

With the new loop and the old full-supply start, seed 24 on the lower range ended with exit code 1 after 13 s, having printed that its transient stopped at 0 s, and wrote no dc.dat, so its measurement failed. The run without mismatch on the lower range ended the same way after 21 s, its transient having stopped at 25.97 us, and so did seed 2 on the upper range with the ramp, at 31.0 us. Before the change the upper-range run without mismatch had started its analysis 37 times in 6.5 minutes when we stopped it.

## Status

The two seeds now give figures, but the transient stalls on the bandgap's diodes at slow are a solver matter that the shunt works around, not one we explained. `make cm-seeds` has not been run again with the change.

## The model's transfer deck

The transfer deck starts at full supply with EN high, so that the power-on reset is already
released at its operating point. In the model bench at slow over 20 samples on the rotation's
first cut, sample 18 found no operating point that way and its loop reran the analysis until the
bench's limit. Started from the 10 us supply ramp instead, the 20 samples with the arrays
extracted gave sample 15 a 'timestep too small' on node en at 32 us, as the power-on reset
released, while sample 18 ran. tools/dsmeas/blocks.py now runs the full-supply start and, only
where ngspice fails, the ramp start; a run fails when both do. With that, all 20 samples gave a
figure (sample 6 on the lower range through the ramp), in a run in build/ and in the clean-clone
CI runs of de24f7c and 56a6532.
