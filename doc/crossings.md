# Crossings

Made by `make crossings`, which runs the short benches once on the schematics without mismatch, at crossings of process, supply, temperature and passives that the locked corners do not cover. Every figure that each run printed is listed, and every run that printed none.

## settle

| corner | t_settle_us |
|---|---|
| ff_lowv_hot upper=0 | 1.069 |
| ff_lowv_hot upper=1 | 5.2036 |
| ff_wcs_hot upper=0 | 1.2772 |
| ff_wcs_hot upper=1 | 1.4744 |
| fs_cold upper=0 | 0.8914 |
| fs_cold upper=1 | 1.1063 |
| fs_hot upper=0 | 3.9725 |
| fs_hot upper=1 | 7.106 |
| sf_cold upper=0 | 0.9263 |
| sf_cold upper=1 | 1.1442 |
| sf_hot upper=0 | 3.8533 |
| sf_hot upper=1 | 7.0582 |
| ss_bcs_cold upper=0 | 0.8469 |
| ss_bcs_cold upper=1 | 1.0208 |

signoff's own table of the rows on settle at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling to 0.05% of full scale after a 32-unit step into 2 pF per side | at most 20 | 7.106 | us | fs_hot upper=1 | 0.8469 | 7.106 | met on the schematic |

## loop

| corner | pm_cm_deg | pm_dm_deg | pm_vcm_deg |
|---|---|---|---|
| ff_lowv_hot upper=0 | 86.49 | 83.14 | 76.12 |
| ff_lowv_hot upper=1 | 86.74 | 81.48 | 76.12 |
| ff_wcs_hot upper=0 | 90.35 | 89.7 | 73.61 |
| ff_wcs_hot upper=1 | 90.53 | 88.65 | 73.61 |
| fs_cold upper=0 | 93.07 | 95.21 | 61.13 |
| fs_cold upper=1 | 93.35 | 94.12 | 61.13 |
| fs_hot upper=0 | 88.39 | 83.95 | 75.54 |
| fs_hot upper=1 | 88.66 | 81.21 | 75.54 |
| sf_cold upper=0 |  |  |  |
| sf_cold upper=1 | 93 | 93.15 | 62.26 |
| sf_hot upper=0 | 88.34 | 84.37 | 75.88 |
| sf_hot upper=1 | 88.63 | 82.02 | 75.88 |
| ss_bcs_cold upper=0 | 90.45 | 91.22 | 69.71 |
| ss_bcs_cold upper=1 | 90.66 | 89.81 | 70.2 |

No figure from sf_cold upper=0: loop: operating point is not the settled mid-scale state: the output common mode is +134.0 mV from VCM; SUMP is +134.3 mV from VCM; SUMN is +134.3 mV from VCM; v(outp) moves +302.3 mV in the transient; v(outn) moves +302.3 mV in the transient; v(sump) moves +301.7 mV in the transient; v(sumn) moves +301.7 mV in the transient; v(vcm) moves +440.6 mV in the transient

signoff's own table of the rows on loop at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop phase margin | at least 55 |  | deg |  |  |  | not measured |
| common-mode loop phase margin | at least 50 |  | deg |  |  |  | not measured |
| bandgap error amplifier loop phase margin | at least 50 |  | deg |  |  |  | not measured |

## startup

| corner | t_bias_us | t_outcm_us | t_vbp_us | t_vbpc_us | t_vcm_us | vcm_final_v |
|---|---|---|---|---|---|---|
| ff_lowv_hot | 12.784 | 9.1243 | 10.371 | 12.784 | 8.9165 | 0.59573 |
| ff_wcs_hot | 11.8 | 8.6372 | 9.4348 | 11.8 | 8.3733 | 0.60074 |
| fs_cold |  |  |  |  |  |  |
| fs_hot | 13.723 | 10.87 | 10.766 | 13.723 | 10.595 | 0.59669 |
| sf_cold | 10.888 | 7.826 | 8.9861 | 10.888 | 7.5981 | 0.60208 |
| sf_hot | 14.266 | 8.5801 | 11.336 | 14.266 | 8.3446 | 0.59638 |
| ss_bcs_cold | 12.213 | 8.4569 | 10.117 | 12.213 | 8.2424 | 0.60059 |

No figure from fs_cold: Error: incomplete or empty netlist

signoff's own table of the rows on startup at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias settled after enable | at most 50 |  | us |  |  |  | not measured |

## carry

| corner | error_lsb | span_error_pct |
|---|---|---|
| ff_lowv_hot | -0.0085844 | 0.046698 |
| ff_wcs_hot | -0.0024995 | 0.15615 |
| fs_cold | 0.00050962 | -0.10753 |
| fs_hot | -0.011167 | 0.1918 |
| sf_cold | -0.00017849 | -0.13379 |
| sf_hot | -0.012841 | 0.11679 |
| ss_bcs_cold | 0.0051031 | -0.094071 |

signoff's own table of the rows on carry at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fine span against 2 mean MSB steps without mismatch, every corner | at least -0.27, at most 0.27 | 0.1918 | % | fs_hot | -0.13379 | 0.1918 | met on the schematic |
| fine-array error at its major carry without mismatch, every corner | at least -0.05, at most 0.05 | -0.012841 | fine steps | sf_hot | -0.012841 | 0.0051031 | met on the schematic |

## dc

| corner | cm_error_mv | cm_error_signed_mv | fs_vpp | iv_inl_lsb | iv_inl_signed_lsb |
|---|---|---|---|---|---|
| ff_lowv_hot upper=0 | 8.436 | -8.436 | 0.32601 | 0.0093 | -0.0093 |
| ff_lowv_hot upper=1 | 8.578 | -8.578 | 0.65081 | 0.0084 | -0.0084 |
| ff_wcs_hot upper=0 | 3.655 | -3.655 | 0.40587 | 0.0044 | -0.0044 |
| ff_wcs_hot upper=1 | 3.793 | -3.793 | 0.811 | 0.0036 | -0.0036 |
| fs_cold upper=0 | 1.581 | -1.581 | 0.34728 | 0.0009 | -0.0009 |
| fs_cold upper=1 | 1.593 | -1.593 | 0.69246 | 0.0005 | 0.0005 |
| fs_hot upper=0 | 7.146 | -7.146 | 0.3629 | 0.0049 | 0.0049 |
| fs_hot upper=1 | 7.234 | -7.234 | 0.72348 | 0.0046 | -0.0046 |
| sf_cold upper=0 | 2.24 | -2.24 | 0.34598 | 0.0008 | -0.0008 |
| sf_cold upper=1 | 2.253 | -2.253 | 0.69023 | 0.001 | -0.001 |
| sf_hot upper=0 | 7.951 | -7.951 | 0.35648 | 0.0036 | 0.0036 |
| sf_hot upper=1 | 8.022 | -8.022 | 0.71118 | 0.0037 | 0.0037 |
| ss_bcs_cold upper=0 | 2.928 | -2.928 | 0.31359 | 0.0013 | 0.0013 |
| ss_bcs_cold upper=1 | 2.958 | -2.958 | 0.61835 | 0.0007 | 0.0007 |

signoff's own table of the rows on dc at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| upper-range full scale, differential | at least 0.55 | 0.61835 | V p-p | ss_bcs_cold upper=1 | 0.61835 | 0.811 | met on the schematic |
| output common mode error from 0.6 V over all codes | at most 25 | 8.578 | mV | ff_lowv_hot upper=1 | 1.581 | 8.578 | met on the schematic |
| current-to-voltage bend over the ADC span, endpoint fit, no mismatch (budget line of the 0.4 LSB model row) | at most 0.04 | 0.0093 | LSB | ff_lowv_hot upper=0 | 0.0005 | 0.0093 | met on the schematic |
