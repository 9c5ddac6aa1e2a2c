# Fine span over mismatch samples

The project row fine_span asks that the fine total stay within 0.27% of two mean MSB steps in every one of 30 mismatch samples at tt. The carry bench prints the figure as span_error_pct, and the row is run with `signoff sim signoff/dryspan.toml carry --corner tt --samples 30`. All figures below are from the schematic. The three attempts so far miss it, and the row stays on the pending list with the best figure of the second attempt.

| attempt | fine array | without mismatch, tt | 30 samples at tt | sigma | outside 0.27% |
|---|---|---|---|---|---|
| 1 | feed of 6 parallel strings of 3 unit devices, ladder of 6.5/13 um devices | +0.76% | +0.52 to +0.96% | 0.10% | 30 |
| 2 | feed of two single unit devices, 64 equal 0.5/40 um elements | -0.16% | -0.55 to +0.25% | 0.21% | 11 |
| 3 | feed of four single unit devices, 128 equal 0.5/40 um elements with 64 of them dumped to VSS | -0.39% | -0.78 to -0.02% | 0.18% | 22 |

The first attempt is the first cut. Its 18-device feed averages the unit mismatch well, but the kit's models give a string of three devices about 1.4% more current than a single device, so every sample sits high. Its figures are those of the CI run of commit 0619656, and a copy of the carry bench at the same seeds (1 to 30) gave the same values.

The second attempt is the array now in `xschem/ds_fine_array.sch`. Its feed has the unit's own geometry and drain voltage, so the systematic error is gone and the mean moves to the gate current of the elements (about -0.16% at tt). The feed is only two unit devices, though, and their mismatch gives 0.21% sigma. The figures come from `signoff sim signoff/dryspan.toml carry --corner tt --samples 30`, in which the carry error has a sigma of 0.059 fine step.

The third attempt was run as a copy of the carry bench with the fine array's netlist changed by hand, at the seeds of signoff's samples (1 to 30), and was not kept. Feeding four unit devices and splitting off half with equal elements brought the sigma down only to 0.18%, because the split keeps the mismatch of its own elements. The dumped elements also see about 0.6 V more drain voltage than the kept ones, and their extra current moved the mean to -0.37%. Without mismatch the span read -0.58% at slow and -1.31% at fast and 1.08 V.

A sigma of about 0.1% with no systematic error would be needed to hold all 30 samples inside 0.27%. A static feed of unit devices reaches that only with some 18 of them and a split that adds no error of its own, which the kit's series strings and the element mismatch do not allow. The feed taken from the thermometer's next two units, which visits every unit once over the 64 pairs and cancels the span error in the full mode, is the remaining route. It changes the unit cell and the controller.

In the clean-clone CI run of commit a85e22c, with ds_msb_array extracted from its layout, the second attempt's array read -0.47 to +0.25% over the same 30 samples (7 outside 0.27%), and the carry error a sigma of 0.088 fine step. The extracted array changes which devices the mismatch draws go to, so these are most likely other samples than the schematic run's; no run has checked that.
