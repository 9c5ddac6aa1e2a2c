# Crossings

Made by `make crossings`, which runs the short benches once on the schematics without mismatch, at crossings of process, supply, temperature and passives that the locked corners do not cover. Every figure that each run printed is listed, and every run that printed none.

## settle

| corner | t_settle_us |
|---|---|
| ff_lowv_hot upper=0 | 1.0739 |
| ff_lowv_hot upper=1 | 5.2232 |
| ff_wcs_hot upper=0 | 1.281 |
| ff_wcs_hot upper=1 | 1.4687 |
| fs_cold upper=0 | 0.8545 |
| fs_cold upper=1 | 1.0498 |
| fs_hot upper=0 | 4.0345 |
| fs_hot upper=1 | 7.1755 |
| sf_cold upper=0 | 0.8724 |
| sf_cold upper=1 | 1.0683 |
| sf_hot upper=0 | 3.845 |
| sf_hot upper=1 | 7.0556 |
| ss_bcs_cold upper=0 | 0.7878 |
| ss_bcs_cold upper=1 | 0.9531 |

signoff's own table of the rows on settle at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling to 0.05% of full scale after a 32-unit step into 2 pF per side | at most 20 | 7.1755 | us | fs_hot upper=1 | 0.7878 | 7.1755 | met on the schematic |

## loop

| corner | pm_cm_deg | pm_dm_deg | pm_vcm_deg |
|---|---|---|---|
| ff_lowv_hot upper=0 | 78.81 | 83.06 | 72.44 |
| ff_lowv_hot upper=1 | 79.07 | 81.36 | 72.44 |
| ff_wcs_hot upper=0 | 83.52 | 89.66 | 68.81 |
| ff_wcs_hot upper=1 | 83.71 | 88.62 | 68.81 |
| fs_cold upper=0 | 84.16 | 95.3 | 55.45 |
| fs_cold upper=1 | 84.45 | 94.17 | 55.45 |
| fs_hot upper=0 | 81.4 | 83.68 | 70.81 |
| fs_hot upper=1 | 81.66 | 80.81 | 70.81 |
| sf_cold upper=0 | 83.88 | 94.51 | 56.89 |
| sf_cold upper=1 | 84.17 | 93.27 | 56.89 |
| sf_hot upper=0 | 81.37 | 84.12 | 71.5 |
| sf_hot upper=1 | 81.65 | 81.64 | 71.5 |
| ss_bcs_cold upper=0 | 81.59 | 91.25 | 65.21 |
| ss_bcs_cold upper=1 | 81.82 | 89.75 | 64.38 |

signoff's own table of the rows on loop at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop phase margin | at least 55 | 80.81 | deg | fs_hot upper=1 | 80.81 | 95.3 | met on the schematic |
| common-mode loop phase margin | at least 50 | 78.81 | deg | ff_lowv_hot upper=0 | 78.81 | 84.45 | met on the schematic |
| bandgap error amplifier loop phase margin | at least 50 | 55.45 | deg | fs_cold upper=0 | 55.45 | 72.44 | met on the schematic |

## startup

| corner | t_bias_us | t_outcm_us | t_vbp_us | t_vbpc_us | t_vcm_us | vcm_final_v |
|---|---|---|---|---|---|---|
| ff_lowv_hot | 17.002 | 17.002 | 10.161 | 10.734 | 16.817 | 0.59545 |
| ff_wcs_hot | 16.51 | 16.51 | 9.3074 | 9.2262 | 16.251 | 0.60011 |
| fs_cold | 16.896 | 16.896 | 8.5822 | 9.4403 | 16.772 | 0.60242 |
| fs_hot | 20.065 | 20.065 | 10.756 | 13.952 | 19.843 | 0.59827 |
| sf_cold | 14.271 | 14.271 | 8.6961 | 10.285 | 14.115 | 0.60207 |
| sf_hot | 16.257 | 16.257 | 10.519 | 14.467 | 16.02 | 0.59698 |
| ss_bcs_cold | 15.411 | 15.411 | 11.49 | 14.053 | 15.26 | 0.60113 |

signoff's own table of the rows on startup at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias settled after enable | at most 50 | 20.065 | us | fs_hot | 14.271 | 20.065 | met on the schematic |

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
| ff_lowv_hot upper=0 | 6.73 | -6.73 | 0.32607 | 0.0081 | -0.0081 |
| ff_lowv_hot upper=1 | 6.827 | -6.827 | 0.65088 | 0.0077 | 0.0077 |
| ff_wcs_hot upper=0 | 2.003 | -2.003 | 0.40593 | 0.0035 | -0.0035 |
| ff_wcs_hot upper=1 | 2.097 | -2.097 | 0.81107 | 0.0031 | 0.0031 |
| fs_cold upper=0 | 0.022 | 0.022 | 0.3473 | 0.0009 | -0.0009 |
| fs_cold upper=1 | 0.014 | 0.014 | 0.69248 | 0.0006 | 0.0006 |
| fs_hot upper=0 | 4.159 | -4.159 | 0.36296 | 0.0044 | 0.0044 |
| fs_hot upper=1 | 4.218 | -4.218 | 0.72354 | 0.0045 | -0.0045 |
| sf_cold upper=0 | 0.714 | -0.714 | 0.346 | 0.0009 | -0.0009 |
| sf_cold upper=1 | 0.722 | -0.722 | 0.69026 | 0.0006 | -0.0006 |
| sf_hot upper=0 | 5.691 | -5.691 | 0.35655 | 0.0032 | 0.0032 |
| sf_hot upper=1 | 5.738 | -5.738 | 0.71126 | 0.0038 | 0.0038 |
| ss_bcs_cold upper=0 | 1.412 | -1.412 | 0.31353 | 0.001 | -0.001 |
| ss_bcs_cold upper=1 | 1.433 | -1.433 | 0.61837 | 0.0009 | -0.0009 |

signoff's own table of the rows on dc at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| upper-range full scale, differential | at least 0.55 | 0.61837 | V p-p | ss_bcs_cold upper=1 | 0.61837 | 0.81107 | met on the schematic |
| output common mode error from 0.6 V over all codes | at most 25 | 6.827 | mV | ff_lowv_hot upper=1 | 0.014 | 6.827 | met on the schematic |
| current-to-voltage bend over the ADC span, endpoint fit, no mismatch (budget line of the 0.4 LSB model row) | at most 0.04 | 0.0081 | LSB | ff_lowv_hot upper=0 | 0.0006 | 0.0081 | met on the schematic |
