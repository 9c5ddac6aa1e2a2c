# Crossings

Made by `make crossings`, which runs the short benches once on the schematics without mismatch, at crossings of process, supply, temperature and passives that the locked corners do not cover. Every figure that each run printed is listed, and every run that printed none.

## settle

| corner | t_settle_us |
|---|---|
| ff_lowv_hot upper=0 | 9.0617 |
| ff_lowv_hot upper=1 | 9.1216 |
| ff_wcs_hot upper=0 | 13.865 |
| ff_wcs_hot upper=1 | 14.021 |
| fs_cold upper=0 | 10.987 |
| fs_cold upper=1 | 11.131 |
| fs_hot upper=0 | 11.323 |
| fs_hot upper=1 | 11.4 |
| sf_cold upper=0 | 11.071 |
| sf_cold upper=1 | 11.136 |
| sf_hot upper=0 | 11.327 |
| sf_hot upper=1 | 11.398 |
| ss_bcs_cold upper=0 | 8.8429 |
| ss_bcs_cold upper=1 | 8.9409 |

signoff's own table of the rows on settle at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling to 0.05% of full scale after a 32-unit step into 2 pF per side | at most 20 | 14.021 | us | ff_wcs_hot upper=1 | 8.8429 | 14.021 | met on the schematic |

## loop

| corner | pm_cm_deg | pm_dm_deg | pm_vcm_deg |
|---|---|---|---|
| ff_lowv_hot upper=0 | 73.89 | 80.25 | 72.67 |
| ff_lowv_hot upper=1 | 74.06 | 77.19 | 72.67 |
| ff_wcs_hot upper=0 | 79.07 | 85.48 | 69.08 |
| ff_wcs_hot upper=1 | 79.17 | 82.79 | 69.08 |
| fs_cold upper=0 | 79.26 | 90.11 | 55.8 |
| fs_cold upper=1 | 79.39 | 86.22 | 55.8 |
| fs_hot upper=0 | 77.05 | 80.96 | 71.05 |
| fs_hot upper=1 | 77.26 | 77.11 | 71.05 |
| sf_cold upper=0 | 79.01 | 89.68 | 57.22 |
| sf_cold upper=1 | 79.15 | 85.87 | 57.22 |
| sf_hot upper=0 | 77.05 | 80.98 | 71.73 |
| sf_hot upper=1 | 77.28 | 77.16 | 71.73 |
| ss_bcs_cold upper=0 | 76.65 | 86.87 | 60.27 |
| ss_bcs_cold upper=1 | 76.77 | 82.91 | 60.27 |

signoff's own table of the rows on loop at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop phase margin | at least 55 | 77.11 | deg | fs_hot upper=1 | 77.11 | 90.11 | met on the schematic |
| common-mode loop phase margin | at least 50 | 73.89 | deg | ff_lowv_hot upper=0 | 73.89 | 79.39 | met on the schematic |
| bandgap error amplifier loop phase margin | at least 50 | 55.8 | deg | fs_cold upper=0 | 55.8 | 72.67 | met on the schematic |

## startup

| corner | outcm_error_mv | t_bias_us | t_outcm_us | t_vbp_us | t_vbpc_us | t_vcm_us | vcm_error_mv | vcm_final_v |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 3.5769 | 29.759 | 17.397 | 22.631 | 29.759 | 16.934 | 5.266 | 0.59473 |
| ff_lowv_hot_full start=1 | 3.5759 | 0 | 0 | 0 | 0 | 0 | 5.2644 | 0.59474 |
| ff_wcs_hot | 2.2961 | 28.331 | 20.312 | 20.891 | 28.331 | 19.48 | 0.55339 | 0.59945 |
| ff_wcs_hot_full start=1 | 2.2961 | 0 | 0 | 0 | 0 | 0 | 0.55339 | 0.59945 |
| fs_cold | 1.5349 | 19.139 | 16.76 | 14.151 | 19.139 | 16.227 | 2.3638 | 0.60236 |
| fs_cold_full start=1 | 1.5371 | 7.4195 | 3.6425 | 2.4156 | 7.4195 | 3.115 | 2.3663 | 0.60237 |
| fs_hot | 0.51676 | 31.889 | 20.483 | 23.511 | 31.889 | 19.764 | 2.1492 | 0.59785 |
| fs_hot_full start=1 | 0.51682 | 0 | 0 | 0 | 0 | 0 | 2.1493 | 0.59785 |
| sf_cold | 1.5196 | 18.091 | 17.957 | 13.476 | 18.091 | 17.428 | 2.0252 | 0.60203 |
| sf_cold_full start=1 | 1.522 | 7.8333 | 5.53 | 2.8796 | 7.8333 | 5.0391 | 2.0278 | 0.60203 |
| sf_hot | 0.71768 | 31.86 | 21.137 | 23.852 | 31.86 | 20.412 | 3.2533 | 0.59675 |
| sf_hot_full start=1 | 0.71765 | 0 | 0 | 0 | 0 | 0 | 3.2533 | 0.59675 |
| ss_bcs_cold | 1.2511 | 21.584 | 18.152 | 15.114 | 21.584 | 17.703 | 1.0981 | 0.6011 |
| ss_bcs_cold_full start=1 | 1.2511 | 11.419 | 7.5996 | 5.4787 | 11.419 | 7.1508 | 1.0981 | 0.6011 |

signoff's own table of the rows on startup at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias settled after enable | at most 50 | 31.889 | us | fs_hot | 18.091 | 31.889 | met on the schematic |
| bias settled, counted from time zero, when the run starts at full supply with EN high | at most 50 | 11.419 | us | ss_bcs_cold full_start=1 | 0 | 11.419 | met on the schematic |
| output common mode's distance from 0.6 V at the end of the same run (the output common-mode row) | at most 25 | 3.5759 | mV | ff_lowv_hot full_start=1 | 0.51682 | 3.5759 | met on the schematic |

## carry

| corner | error_lsb | span_error_pct |
|---|---|---|
| ff_lowv_hot | 0.00037692 | 0.32053 |
| ff_wcs_hot | 3.7897e-05 | 0.54626 |
| fs_cold | 6.7396e-05 | -0.10766 |
| fs_hot | 0.00056363 | 0.42809 |
| sf_cold | 7.6571e-05 | -0.13399 |
| sf_hot | 0.0006828 | 0.3644 |
| ss_bcs_cold | 0.00035918 | -0.09402 |

signoff's own table of the rows on carry at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fine span against 2 mean MSB steps without mismatch, every corner | at least -0.27, at most 0.27 | 0.54626 | % | ff_wcs_hot | -0.13399 | 0.54626 | missed on the schematic |
| fine-array error at its major carry without mismatch, every corner | at least -0.05, at most 0.05 | 0.0006828 | fine steps | sf_hot | 3.7897e-05 | 0.0006828 | met on the schematic |

## dc

| corner | cm_error_mv | cm_error_signed_mv | fs_vpp | iv_inl_lsb | iv_inl_signed_lsb | settle_drift_uv |
|---|---|---|---|---|---|---|
| ff_lowv_hot upper=0 | 3.828 | -3.828 | 0.31462 | 0.0566 | -0.0566 | 0.718 |
| ff_lowv_hot upper=1 | 4.132 | -4.132 | 0.62822 | 0.0456 | 0.0456 | 0.7995 |
| ff_wcs_hot upper=0 | 2.429 | 2.429 | 0.38814 | 0.0283 | -0.0283 | 0.5391 |
| ff_wcs_hot upper=1 | 2.298 | 2.298 | 0.77573 | 0.022 | -0.022 | 0.7981 |
| fs_cold upper=0 | 1.546 | 1.546 | 0.34506 | 0.003 | 0.003 | 0.7797 |
| fs_cold upper=1 | 1.537 | 1.537 | 0.68804 | 0.0031 | -0.0031 | 0.7841 |
| fs_hot upper=0 | 0.652 | -0.652 | 0.35241 | 0.0225 | -0.0225 | 0.7319 |
| fs_hot upper=1 | 0.83 | -0.83 | 0.70265 | 0.0167 | -0.0167 | 0.7981 |
| sf_cold upper=0 | 1.532 | 1.532 | 0.34504 | 0.0029 | 0.0029 | 0.7835 |
| sf_cold upper=1 | 1.522 | 1.522 | 0.68837 | 0.003 | 0.003 | 0.7938 |
| sf_hot upper=0 | 0.766 | -0.766 | 0.35371 | 0.0075 | -0.0075 | 0.7239 |
| sf_hot upper=1 | 0.834 | -0.834 | 0.70563 | 0.0061 | 0.0061 | 0.7858 |
| ss_bcs_cold upper=0 | 1.272 | 1.272 | 0.31336 | 0.0013 | 0.0013 | 0.6403 |
| ss_bcs_cold upper=1 | 1.251 | 1.251 | 0.61835 | 0.0008 | -0.0008 | 0.7812 |

signoff's own table of the rows on dc at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| upper-range full scale, differential | at least 0.55 | 0.61835 | V p-p | ss_bcs_cold upper=1 | 0.61835 | 0.77573 | met on the schematic |
| output common mode error from 0.6 V over all codes | at most 25 | 4.132 | mV | ff_lowv_hot upper=1 | 0.652 | 4.132 | met on the schematic |
| current-to-voltage bend over the ADC span, endpoint fit, no mismatch (budget line of the 0.4 LSB model row) | at most 0.04 | 0.0566 | LSB | ff_lowv_hot upper=0 | 0.0008 | 0.0566 | missed on the schematic |
