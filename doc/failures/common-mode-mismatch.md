# Output common mode over mismatch: small devices in the common-mode paths

The first 30-seed run of the dc bench (`make cm-seeds`, schematics, tt and slow, both ranges) read a worst output common-mode error of -27.8 mV against 25 mV, with a sigma of 9.1 to 9.6 mV and a mean of -4.9 to -6.1 mV.

## Cause

We found where the spread came from with a sensitivity run on a scratch copy of the stimulus netlists at tt, upper range, code 0. A 0 V source was put in series with the gate of every MOS device of ds_vcm and ds_ota, each source was set to 1 mV in turn, and the operating point gave the shift of the output common mode per millivolt of that device's threshold. Multiplied by the kit's threshold mismatch for the device's area (3.9 mV um for LV NMOS, 2.2 mV um for LV PMOS), the shifts add up to 7.8 mV sigma, of which ds_vcm gave 4.7 mV. The largest terms were these.

| device | part | shift per mV | threshold sigma | share (mV) |
|---|---|---|---|---|
| MC7, CMFB tail 2/1 um | ds_ota | -1.60 | 2.76 mV | 4.4 |
| MINP and MINN, bandgap pair 8/9 um | ds_vcm | 5.8 | 0.46 mV | 2.7 each |
| MT, input pair tail 4/1 um | ds_ota | 1.17 | 1.95 mV | 2.3 |
| MG3, CMFB diode load 2/1 um | ds_ota | -1.36 | 1.56 mV | 2.1 |
| MB, bandgap mirror 6/12 um | ds_vcm | 6.7 | 0.26 mV | 1.7 |
| MC5 and MC6, CMFB pair 4/2 um | ds_ota | 1.0 | 1.38 mV | 1.4 each |
| MN1 and MN2, fold sinks 2/1 um | ds_ota | 0.51 | 2.76 mV | 1.4 each |
| MO, bandgap output copy 6/12 um | ds_vcm | -4.9 | 0.26 mV | 1.3 |

In ds_ota the CMFB amplifier has diode loads, so its gain from the sense node to the folded branches is low. Any current error at the folds, and the CMFB tail's own current, which reaches the folds through the 1:3 mirrors, needs millivolts at the sense node to cancel. The 1 um long NMOS devices on VBN (tail, fold sinks, CMFB tail) had 2 to 4 um2 of gate each. The sinks at 0.14 V Vds against the 0.31 V of their diode also gave about 13% less current than the diode, and that systematic error was the -4.5 mV mean at tt. In ds_vcm the bandgap multiplies its amplifier offset by 5.8 and the mismatch of its output mirror by 5 to 7.

## Fix

Every device on VBN in ds_ota is now 4 um long at its old W/L (8/4 um, the input tail 16/4 um), so its area is 16 times larger and its overdrive stays where it was. The CMFB diodes and their 1:3 copies went from 2/1 and 6/1 um to 4/2 and 12/2 um, and the CMFB pair from 4/2 to 8/4 um. In ds_vcm the amplifier pair went from 8/9 to 16/16 um, its loads from 3/12 to 6/24 um, and the three core mirrors from 6/12 to 12/24 um. The same sensitivity run then adds up to 3.2 mV sigma, and the mean at tt without mismatch went from -3.9 to -1.6 mV. At tt the common-mode loop margin fell from 90.7 to 82.8 degrees, the bandgap loop's from 69.0 to 63.8 degrees, and the start-up grew from 12.8 to 16.4 us, all within their rows. The old figures are from the clean-clone CI run of commit a85e22c with the extracted array, the new ones from the loop and startup benches at tt on the schematics, and the CI run of commit 9a2b159 read the same new figures with the extracted array.
