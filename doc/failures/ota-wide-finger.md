# Wide single-finger PMOS carried a tenth of its current

The class-A load of ds_ota was first drawn as one 40/1 um PMOS finger mirrored from a 4/1 um diode, for a 10:1 ratio (20 uA). The operating point check at tt gave 0.78 uA in the load, and a separate check confirmed it: at the same gate voltage a 40 um single finger of sg13_lv_pmos carried 0.75 uA against 2 uA for 4 um, while 40 um drawn as 8 fingers carried 19.6 uA. Width scaling of the kit's models is far from linear for single fingers above a few micrometres, for NMOS too (10/1 um carried 35 uA against 4.8 uA for 2/1 um).

Every mirror in ds_ota now uses 2 um fingers, and ratios are set by the finger count (ng), so that the reference and its copies have the same finger width. The range switches in ds_feedback use 5 um fingers.
