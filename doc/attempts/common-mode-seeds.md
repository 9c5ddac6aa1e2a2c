# Output common mode over mismatch seeds

The specification holds the output common mode within 25 mV of 0.6 V over all codes and corners, and `make cm-seeds` runs the dc bench on the schematics over 30 fixed mismatch seeds at tt and slow on both ranges (doc/common_mode_seeds.md). The design as it stands misses it.

| attempt | design | worst of 30 seeds | sigma | mean |
|---|---|---|---|---|
| 1 | bandgap amplifier pair 8/9 um with 24:1 diodes, CMFB pair 4/2 um (2 fingers) with 1/2 um PMOS diode loads | -27.8 mV (seed 16, tt, upper range) | 9.1 to 9.6 mV | -4.9 to -6.1 mV |

To see where the spread comes from, the startup bench was run over the first 16 of the same seeds at tt on the schematics (`signoff sim signoff/dryspan.toml startup --corner tt --samples 16 --schematic`), which prints the settled VCM of each seed. VCM itself spreads by 6.1 mV sigma (-11.5 mV at seed 16). What remains of each seed's output common-mode error on the upper range once its own VCM error is taken off spreads by 8.8 mV sigma around -5.1 mV, and is hardly correlated with VCM (0.12). So the larger part comes from the common-mode loop of ds_ota, not from the bandgap: the CMFB pair alone (8 um2, about 1.4 mV sigma) cannot give 8.8 mV, and the mirrors that turn the error amplifier's output into the folded branches' current, or the second stage's current sources, are the next suspects. Both parts must come down, the loop's by about half and VCM's by a third, before the run is repeated.
