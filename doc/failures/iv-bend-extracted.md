# I-to-V bend that rose with the extracted array

In the clean-clone CI run of 9f8b0d5, the first run with ds_msb_array extracted, the dc bench read an I-to-V bend of 0.020 LSB at tt, where the same bench on the schematics had read 0.001 LSB. The bend stayed within its 0.04 LSB row, but nothing explained it. The unit bench had shown the extracted units to spread by 0.12% without mismatch, and that spread was the suspect.

## Cause

The dc bench of 9f8b0d5 read every MSB code 5 us after its edge, with no check that V_diff had settled. We rebuilt that tree in a scratch folder and ran its dc bench at tt on the lower range, then a copy with every code held 20 us (DC_DWELL in its staircase generator) and nothing else changed (`signoff sim signoff/dryspan.toml dc --corner tt --samples 0 --at upper=0`, with and without `--schematic`).

| tree of 9f8b0d5, tt, lower range | extracted array | schematic |
|---|---|---|
| each code read after 5 us, as in CI | 0.0190 LSB | 0.0014 LSB |
| each code read after 20 us | 0.0010 LSB | 0.0013 LSB |
| reading after 5 us less reading after 20 us, codes 1 to 63 upward | -12.8 to +16.4 uV | 0.0 to +0.3 uV |
| the same after an endpoint line | 7.1 uV at most | 0.2 uV at most |

On the schematic the stage had settled within 5 us. With the extracted array it had not, and the lag changed from code to code, so the endpoint fit could not take it out. The bend came from reading too early, and the units' spread plays no visible part. Held 20 us, the extracted array reads a smaller bend than the schematic.

## Present state

The dc bench now holds each stair until V_diff has settled to 1 uV (staircase-settled-reading). On the tree of 8fb123b it reads the same bend at tt with the array extracted and as a schematic, so nothing is left to fix.

| tt, present tree | extracted array | schematic |
|---|---|---|
| lower range | 0.0037 LSB | 0.0037 LSB |
| upper range | 0.0036 LSB | 0.0035 LSB |

Both come from `signoff sim signoff/dryspan.toml dc --corner tt --samples 0 --at upper=0` (and `upper=1`), with and without `--schematic`. Per code, V_diff of the two netlists differs by at most 3 uV on the lower range and 6 uV on the upper one. Most of that is a difference of gain, and after an endpoint line over the 65 codes at most 0.7 and 1.9 uV remain.
