# Crossings

Made by `make crossings (settle, startup, carry and loop; the dc part not run)`, which runs the short benches once on the schematics without mismatch, at crossings of process, supply, temperature and passives that the locked corners do not cover. Every figure that each run printed is listed, and every run that printed none.

## settle

| corner | t_settle_us |
|---|---|
| ff_lowv_hot upper=0 | 9.0822 |
| ff_lowv_hot upper=1 | 9.1658 |
| ff_wcs_hot upper=0 | 13.954 |
| ff_wcs_hot upper=1 | 14.226 |
| fs_cold upper=0 | 11.022 |
| fs_cold upper=1 | 11.199 |
| fs_hot upper=0 | 11.343 |
| fs_hot upper=1 | 11.434 |
| sf_cold upper=0 | 11.099 |
| sf_cold upper=1 | 11.202 |
| sf_hot upper=0 | 11.328 |
| sf_hot upper=1 | 11.395 |
| ss_bcs_cold upper=0 | 8.8687 |
| ss_bcs_cold upper=1 | 8.9748 |

signoff's own table of the rows on settle at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling to 0.05% of full scale after a 32-unit step into 2 pF per side | at most 20 | 14.226 | us | ff_wcs_hot upper=1 | 8.8687 | 14.226 | met on the schematic |

## startup

| corner | t_bias_us | t_outcm_us | t_vbp_us | t_vbpc_us | t_vcm_us | vcm_final_v |
|---|---|---|---|---|---|---|
| ff_lowv_hot | 29.615 | 17.874 | 22.499 | 29.615 | 17.39 | 0.59473 |
| ff_wcs_hot | 28.208 | 20.347 | 20.77 | 28.208 | 19.629 | 0.59944 |
| fs_cold | 19.502 | 16.732 | 14.511 | 19.502 | 16.197 | 0.60236 |
| fs_hot | 31.855 | 20.487 | 23.47 | 31.855 | 19.88 | 0.59785 |
| sf_cold | 18.293 | 18.072 | 13.595 | 18.293 | 17.537 | 0.60203 |
| sf_hot | 31.806 | 21.085 | 23.799 | 31.806 | 20.464 | 0.59675 |
| ss_bcs_cold | 21.943 | 18.051 | 16.343 | 21.943 | 17.59 | 0.6011 |

signoff's own table of the rows on startup at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias settled after enable | at most 50 | 31.855 | us | fs_hot | 18.293 | 31.855 | met on the schematic |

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

## loop

| corner | pm_cm_deg | pm_dm_deg | pm_vcm_deg |
|---|---|---|---|
| ff_lowv_hot upper=0 | 71.25 | 80.06 | 72.67 |
| ff_lowv_hot upper=1 | 71.39 | 79.72 | 72.67 |
| ff_wcs_hot upper=0 | 76.87 | 84.7 | 69.08 |
| ff_wcs_hot upper=1 | 76.94 | 84.77 | 69.08 |
| fs_cold upper=0 | 77.45 | 91.39 | 61.41 |
| fs_cold upper=1 | 77.63 | 92.3 | 55.8 |
| fs_hot upper=0 | 74.74 | 80.47 | 71.05 |
| fs_hot upper=1 | 74.95 | 79.51 | 71.05 |
| sf_cold upper=0 | 77.19 | 90.65 | 63.53 |
| sf_cold upper=1 | 77.38 | 91.43 | 57.22 |
| sf_hot upper=0 | 74.72 | 80.22 | 71.73 |
| sf_hot upper=1 | 75.01 | 79.26 | 71.73 |
| ss_bcs_cold upper=0 | 74.64 | 88.03 | 66.24 |
| ss_bcs_cold upper=1 | 74.81 | 88.4 | 65.1 |

signoff's own table of the rows on loop at these corners:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential loop phase margin | at least 55 | 79.26 | deg | sf_hot upper=1 | 79.26 | 92.3 | met on the schematic |
| common-mode loop phase margin | at least 50 | 71.25 | deg | ff_lowv_hot upper=0 | 71.25 | 77.63 | met on the schematic |
| bandgap error amplifier loop phase margin | at least 50 | 55.8 | deg | fs_cold upper=1 | 55.8 | 72.67 | met on the schematic |
