# Crossings: two benches that gave no figure

`make crossings` ran every short bench once at seven crossings of process, supply, temperature and passives (doc/crossings.md). Every figure that came out met its row. Two runs gave none, and both stood in signoff/pending until the rerun below.

The loop bench at sf, 1.32 V, -40 C on the lower range found an operating point, through ngspice's transient fallback, in which the bandgap had not started. Its measurement refused the point: the output common mode sat 134 mV from VCM, and in the following transient VCM rose by 441 mV and every node moved by about 300 mV. The upper range at the same corner found the started state and read 93.2, 93.0 and 62.3 degrees, and the startup bench there settles in 10.9 us, so the circuit starts and the op analysis does not. A longer fallback or a start-up hint for the bandgap in the loop bench would be the next try.

The startup bench at fs, 1.32 V, -40 C stopped at 45 ns with 'timestep too small' on vdd#branch, while EN was still low and nothing in the bench moved. It is the same kind of stall as the dc bench's with EN low at slow (dc-bench-enable-low.md), and like it the run is of the powered-down circuit rather than of a block. The startup bench must start from EN low, so it was not changed. The other six crossings settle in 10.9 to 14.3 us.

## After the common-mode resizing

The bandgap and the OTA's common-mode path were resized for mismatch (common-mode-mismatch.md), and `make crossings` was run again on the new schematics. Both runs then gave their figures: the loop bench at sf, 1.32 V, -40 C on the lower range found the started operating point and read 94.5 (differential), 83.9 (common mode) and 56.9 degrees (bandgap), and the startup bench at fs, 1.32 V, -40 C settled in 16.9 us. Neither bench was changed, so the stalls were numerical paths that the new device sizes no longer take, and their cause was not found. If they come back, the two tries above are still the next ones.
