# Crossings

Made by `make crossings`, which runs the short benches once on the schematics without mismatch, at crossings of process, supply, temperature and passives that the locked corners do not cover. Every figure that each run printed is listed, and every run that printed none.

## settle

| corner | t_settle_us |
|---|---|
| ff_lowv_hot upper=0 | 9.0614 |
| ff_lowv_hot upper=1 | 9.1208 |
| ff_wcs_hot upper=0 | 13.865 |
| ff_wcs_hot upper=1 | 14.021 |
| fs_cold upper=0 | 10.988 |
| fs_cold upper=1 | 11.13 |
| fs_hot upper=0 | 11.322 |
| fs_hot upper=1 | 11.399 |
| sf_cold upper=0 | 11.079 |
| sf_cold upper=1 | 11.136 |
| sf_hot upper=0 | 11.327 |
| sf_hot upper=1 | 11.396 |
| ss_bcs_cold upper=0 | 8.842 |
| ss_bcs_cold upper=1 | 8.9393 |

signoff's own table of the rows on settle at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling to 0.05% of full scale after a 32-unit step into 2 pF per side | at most 20 | 14.021 | us | ff_wcs_hot upper=1 | 8.842 | 14.021 | met on the schematic |

## loop

| corner | pm_cm_deg | pm_dm_deg | pm_vcm_deg |
|---|---|---|---|
| ff_lowv_hot upper=0 | 73.87 | 85.17 | 72.67 |
| ff_lowv_hot upper=1 | 74.05 | 84.94 | 72.67 |
| ff_wcs_hot upper=0 | 79.05 | 90.35 | 69.08 |
| ff_wcs_hot upper=1 | 79.16 | 90.64 | 69.08 |
| fs_cold upper=0 | 79.24 | 97.67 | 60.64 |
| fs_cold upper=1 | 79.38 | 98.54 | 55.8 |
| fs_hot upper=0 | 77.04 | 85.79 | 71.05 |
| fs_hot upper=1 | 77.25 | 84.78 | 71.05 |
| sf_cold upper=0 | 78.99 | 96.82 | 61.97 |
| sf_cold upper=1 | 79.13 | 97.56 | 57.22 |
| sf_hot upper=0 | 77.04 | 85.55 | 71.73 |
| sf_hot upper=1 | 77.28 | 84.46 | 71.73 |
| ss_bcs_cold upper=0 | 76.64 | 93.84 | 64.38 |
| ss_bcs_cold upper=1 | 76.76 | 94.18 | 64.75 |

signoff's own table of the rows on loop at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop phase margin | at least 55 | 84.46 | deg | sf_hot upper=1 | 84.46 | 98.54 | met on the schematic |
| common-mode loop phase margin | at least 50 | 73.87 | deg | ff_lowv_hot upper=0 | 73.87 | 79.38 | met on the schematic |
| bandgap error amplifier loop phase margin | at least 50 | 55.8 | deg | fs_cold upper=1 | 55.8 | 72.67 | met on the schematic |

## startup

| corner | outcm_error_mv | t_bias_us | t_outcm_us | t_vbp_us | t_vbpc_us | t_vcm_us | vcm_error_mv | vcm_final_v |
|---|---|---|---|---|---|---|---|---|
| ff_lowv_hot | 3.5774 | 29.762 | 17.4 | 22.633 | 29.762 | 16.936 | 5.266 | 0.59473 |
| ff_lowv_hot_full start=1 | 3.5774 | 0 | 0 | 0 | 0 | 0 | 5.266 | 0.59473 |
| ff_wcs_hot | 2.295 | 28.332 | 20.313 | 20.891 | 28.332 | 19.472 | 0.5534 | 0.59945 |
| ff_wcs_hot_full start=1 | 2.295 | 0 | 0 | 0 | 0 | 0 | 0.55337 | 0.59945 |
| fs_cold | 1.5349 | 19.14 | 16.772 | 14.158 | 19.14 | 16.238 | 2.3638 | 0.60236 |
| fs_cold_full start=1 | 1.5348 | 0 | 0 | 0 | 0 | 0 | 2.3637 | 0.60236 |
| fs_hot | 0.51736 | 31.899 | 20.483 | 23.517 | 31.899 | 19.765 | 2.1492 | 0.59785 |
| fs_hot_full start=1 | 0.51745 | 0 | 0 | 0 | 0 | 0 | 2.1493 | 0.59785 |
| sf_cold |  |  |  |  |  |  |  |  |
| sf_cold_full start=1 | 1.5195 | 0 | 0 | 0 | 0 | 0 | 2.0251 | 0.60203 |
| sf_hot | 0.71836 | 31.859 | 21.139 | 23.85 | 31.859 | 20.413 | 3.2533 | 0.59675 |
| sf_hot_full start=1 | 0.71832 | 0 | 0 | 0 | 0 | 0 | 3.2533 | 0.59675 |
| ss_bcs_cold | 1.2511 | 21.592 | 18.15 | 15.109 | 21.592 | 17.697 | 1.0981 | 0.6011 |
| ss_bcs_cold_full start=1 | 1.2511 | 11.525 | 7.734 | 5.545 | 11.525 | 7.2836 | 1.0981 | 0.6011 |

No figure from sf_cold: no post.log: the simulation did not finish

signoff's own table of the rows on startup at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias settled after enable | at most 50 |  | us |  |  |  | not measured |
| bias settled, counted from time zero, when the run starts at full supply with EN high | at most 50 | 11.525 | us | ss_bcs_cold full_start=1 | 0 | 11.525 | met on the schematic |
| output common mode's distance from 0.6 V at the end of the same run (the output common-mode row) | at most 25 | 3.5774 | mV | ff_lowv_hot full_start=1 | 0.51745 | 3.5774 | met on the schematic |

## carry

| corner | error_lsb | span_error_pct |
|---|---|---|
| ff_lowv_hot | -0.0064205 | 0.067466 |
| ff_wcs_hot | -0.0025835 | 0.17659 |
| fs_cold | 0.00053171 | -0.10763 |
| fs_hot | -0.0087741 | 0.2006 |
| sf_cold | -0.00016461 | -0.13371 |
| sf_hot | -0.011871 | 0.12147 |
| ss_bcs_cold | 0.0051455 | -0.09403 |

signoff's own table of the rows on carry at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fine span against 2 mean MSB steps without mismatch, every corner | at least -0.27, at most 0.27 | 0.2006 | % | fs_hot | -0.13371 | 0.2006 | met on the schematic |
| fine-array error at its major carry without mismatch, every corner | at least -0.05, at most 0.05 | -0.011871 | fine steps | sf_hot | -0.011871 | 0.0051455 | met on the schematic |

## dc

| corner | cm_error_mv | cm_error_signed_mv | fs_vpp | iv_inl_lsb | iv_inl_signed_lsb | settle_drift_uv |
|---|---|---|---|---|---|---|
| ff_lowv_hot upper=0 | 3.829 | -3.829 | 0.31462 | 0.0566 | -0.0566 | 0.7602 |
| ff_lowv_hot upper=1 | 4.134 | -4.134 | 0.62821 | 0.0459 | -0.0459 | 0.7999 |
| ff_wcs_hot upper=0 | 2.426 | 2.426 | 0.38814 | 0.0283 | -0.0283 | 0.5349 |
| ff_wcs_hot upper=1 | 2.295 | 2.295 | 0.77572 | 0.0221 | 0.0221 | 0.7743 |
| fs_cold upper=0 | 1.544 | 1.544 | 0.34506 | 0.0031 | -0.0031 | 0.7895 |
| fs_cold upper=1 | 1.535 | 1.535 | 0.68803 | 0.0031 | -0.0031 | 0.7812 |
| fs_hot upper=0 | 0.653 | -0.653 | 0.35241 | 0.0225 | -0.0225 | 0.71 |
| fs_hot upper=1 | 0.831 | -0.831 | 0.70264 | 0.0165 | 0.0165 | 0.7943 |
| sf_cold upper=0 | 1.53 | 1.53 | 0.34504 | 0.003 | 0.003 | 0.7914 |
| sf_cold upper=1 | 1.52 | 1.52 | 0.68836 | 0.0026 | 0.0026 | 0.7694 |
| sf_hot upper=0 | 0.767 | -0.767 | 0.3537 | 0.0073 | -0.0073 | 0.7444 |
| sf_hot upper=1 | 0.836 | -0.836 | 0.70563 | 0.0069 | -0.0069 | 0.7987 |
| ss_bcs_cold upper=0 | 1.272 | 1.272 | 0.31336 | 0.0013 | 0.0013 | 0.6713 |
| ss_bcs_cold upper=1 | 1.251 | 1.251 | 0.61835 | 0.0009 | -0.0009 | 0.7948 |

signoff's own table of the rows on dc at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| upper-range full scale, differential | at least 0.55 | 0.61835 | V p-p | ss_bcs_cold upper=1 | 0.61835 | 0.77572 | met on the schematic |
| output common mode error from 0.6 V over all codes | at most 25 | 4.134 | mV | ff_lowv_hot upper=1 | 0.653 | 4.134 | met on the schematic |
| current-to-voltage bend over the ADC span, endpoint fit, no mismatch (budget line of the 0.4 LSB model row) | at most 0.04 | 0.0566 | LSB | ff_lowv_hot upper=0 | 0.0009 | 0.0566 | missed on the schematic |
