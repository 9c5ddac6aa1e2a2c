# Fine span at fast with one steering pair per element

With every fine element on its own steering pair, the carry bench without mismatch reads a fine
span of +0.553% against two mean MSB units at fast (ff, 1.32 V, 125 C) in the clean-clone CI run
of de24f7c, over the 0.27% of the row fine_span_corners. The same bench read +0.18% at fast with
the fine array of seven steering pairs (clean-clone CI run of 3cf0893). At tt and slow nothing
moved: -0.158% and -0.089%, against -0.159% and -0.09% before. On the schematic `make crossings`
on 5218dc4 reads +0.32, +0.36, +0.43 and +0.55% at the hot crossings ff_lowv_hot, sf_hot, fs_hot
and ff_wcs_hot, and -0.09 to -0.13% at the cold ones.

## What the runs show

| run at fast, no mismatch | span error |
|---|---|
| fine array as extracted (`signoff sim signoff/dryspan.toml carry --corner fast --samples 0`) | +0.5535% |
| fine array as schematic (the same with `--schematic`) | +0.5504% |
| schematic, the two switches of every element given explicit junction areas and perimeters hundreds of times smaller | +0.5503% |
| the same, and the element's own drain too | +0.5501% |

The last two runs were copies of the schematic run's folder with ds_fine_element's devices
edited by hand, run directly with ngspice 45 on one thread. The error needs a current at 125 C
of about 30 pA an element beyond what the MSB units carry, which lands in each element's
steered node and follows it, yet the diffusion junctions at that node do not carry it. The
extraction adds nothing, so the cause is in the devices of the schematic. Candidates not yet
checked by a run are the gate-induced leakage of the off switch, whose gate sits 0.7 V above
its source at the element's node, and the inverter's drain junctions, which sit on the gate
line and should not reach the node.

An operating point at fast of one element alone, steered into SUMP with both summing nodes held
at 0.6 V and fed by one unit source (build/work_int/hotop, ngspice 45), passed 80.79 nA into SUMP
and 10 pA through the off switch into SUMN. Leakage through the off switch works against the span,
so it does not explain a span that is too large either.

## Status

Not fixed. The row stays on the pending list with its figure. The next run is an operating
point at fast with every element steered one way and `show all`, to read each device's terminal
currents at the element's node (as the kit notes describe for small currents), then a switch of
another size or type if the off switch is the source.
