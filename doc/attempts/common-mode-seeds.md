# Output common mode over mismatch seeds

The specification holds the output common mode within 25 mV of 0.6 V over all codes and corners, and `make cm-seeds` runs the dc bench on the schematics over 30 fixed mismatch seeds at tt and slow on both ranges (doc/common_mode_seeds.md). The second attempt meets it.

| attempt | design | worst of 30 seeds | sigma | mean |
|---|---|---|---|---|
| 1 | bandgap amplifier pair 8/9 um with 24:1 diodes, core mirrors 6/12 um; CMFB pair 4/2 um (2 fingers) with 2/1 um PMOS diode loads, every VBN device 1 um long | -27.8 mV (seed 16, tt, upper range) | 9.1 to 9.6 mV | -4.9 to -6.1 mV |
| 2 | bandgap amplifier pair 16/16 um, loads 6/24 um, core mirrors 12/24 um; CMFB pair 8/4 um with 4/2 um diode loads and 12/2 um copies, every VBN device 4 um long at its old W/L | -10.4 mV (seed 16, slow, upper range) | 3.2 to 3.7 mV | -2.5 to -3.1 mV |

## Attempt 1

To see where the spread came from, the startup bench was run over the first 16 of the same seeds at tt on the schematics (`signoff sim signoff/dryspan.toml startup --corner tt --samples 16 --schematic`), which prints the settled VCM of each seed. VCM itself spread by 6.1 mV sigma (-11.5 mV at seed 16). What remained of each seed's output common-mode error on the upper range once its own VCM error was taken off spread by 8.8 mV sigma around -5.1 mV, and was hardly correlated with VCM (0.12). So the larger part came from the common-mode loop of ds_ota, and the CMFB pair alone (8 um2, about 1.4 mV sigma) could not give 8.8 mV.

## Attempt 2

A sensitivity run on a scratch copy of the netlists (tt, upper range, code 0) put a 0 V source in series with the gate of every MOS device of ds_vcm and ds_ota, set each to 1 mV in turn and read the output common mode from an operating point. Weighted with each device's threshold mismatch, the shifts add up to 7.8 mV sigma for the first design, led by the CMFB tail (4.4 mV), the bandgap amplifier pair (2.7 mV each), the input pair's tail (2.3 mV) and the CMFB diode load (2.1 mV). doc/failures/common-mode-mismatch.md has the table and the reasons. After the resizing the same run adds up to 3.2 mV sigma, and `make cm-seeds` then read the figures in the table above, worst -10.4 mV at seed 16 at slow on the upper range.
