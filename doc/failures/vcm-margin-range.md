# Bandgap loop margin that followed the range

The loop bench measures the bandgap's loop on a copy of ds_vcm (ds_vcm_open) that shares no node with the stage except the supply and EN, both ideal sources. Its margin should not see RANGE, yet at slow it read 61.1 deg on the lower range and 55.5 deg on the upper one in an earlier run, and 60.9 deg in the clean-clone CI run of 3cf0893, while tt read 64.1 deg on both ranges.

## Cause

At slow, gmin and source stepping fail, and every operating point of the bench comes from ngspice's fallback transient (loop-operating-point). The AC runs that follow are not linearised about that point alone. With the same node voltages, the bandgap's loop gain changed with the fallback's step, so part of the fallback's last steps stays in the small-signal matrix. The high-impedance gate node VG of the bandgap, with the gates of the three 12/24 um PMOS and the 36 by 36 um MIM capacitor from VDD, feels that. The fallback's steps depend on the whole circuit, which RANGE changes, so the error changed with the range.

The runs below were made on copies of the bench's deck at slow from `signoff sim signoff/dryspan.toml loop --corner slow --samples 0 --at upper=0` (tree of 8fb123b, ds_msb_array extracted), with the bandgap's two AC runs after one operating point, run directly with ngspice 45 on one thread. The bandgap's own operating point agreed to 1 nV on every node between the two ranges, so the point itself was not the cause.

| run at slow | lower range, deg | upper range, deg | loop gain at 10 Hz |
|---|---|---|---|
| bench as it was (fallback transient in steps of 100 ns) | 60.91 | 62.36 | 43.8, 42.0 |
| fallback transient in steps of 1 us | | 57.56 | 48.5 |
| every node given a .nodeset at its settled value, so that no fallback is needed | 55.66 | 55.66 | 51.1 |
| ds_vcm_open alone, without the stage | 55.66 | | 51.1 |
| stage's supply and EN at 0 V for the bandgap's AC runs | 55.66 | 55.66 | 51.1 |

The differential and common-mode loops did not move. With the nodesets the whole bench read 98.46 and 81.83 deg on the upper range, the same as with the fallback, and 98.71 and 81.72 deg on the lower one.

## Fix

ds_vcm_open now has a supply (VDD_OPEN) and an enable (EN_OPEN) of its own, and the bench sets the stage's supply and EN to 0 V for the bandgap's two AC runs and back afterwards. With the stage off, gmin stepping finds the operating point at slow too, without the fallback, and the copy is linearised about its own point. The row and its 50 deg limit are unchanged. The whole bench then reads the bandgap's margin as follows.

| corner | lower range, deg | upper range, deg | run |
|---|---|---|---|
| tt | 64.1 | 64.1 | `signoff sim signoff/dryspan.toml loop --corner tt --samples 0 --at upper=0,1` |
| slow | 55.7 | 55.7 | `signoff sim signoff/dryspan.toml loop --corner slow --samples 0 --at upper=0,1` |
| fast | 72.2 | 72.2 | `signoff sim signoff/dryspan.toml loop --corner fast --samples 0 --at upper=0,1` |

At tt and fast the point was found by gmin stepping before as well, and every margin there read as in CI 3cf0893. The margin at slow is therefore 55.7 deg rather than the 60.9 deg that CI last printed, which is still above the row's 50 deg. The earlier 55.5 deg on the upper range lies close to it, read through another fallback.

The crossings record as made on 082cbbe had the same fault at the cold crossings, where the lower range read 60.64, 61.97 and 64.38 deg at fs_cold, sf_cold and ss_bcs_cold. With the fixed bench the upper range reads 55.8, 57.22 and 60.27 deg there (`signoff sim sweeps/crossings.toml loop --corner ss_bcs_cold,sf_cold,fs_cold --samples 0 --at upper=1`), so the thinnest margin stays 55.8 deg at fs_cold. At fs_cold a copy of that run with every node given a .nodeset read the same three margins (97.28, 79.37 and 55.80 deg), so there the fallback no longer touches any of them. The record made again on 5218dc4 (doc/crossings.md) reads 55.8, 57.22 and 60.27 deg there on both ranges.
