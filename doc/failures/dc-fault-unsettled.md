# The planted common-mode fault that the dc bench could not read

In the clean-clone CI run of 62939f9 the planted fault F1 (the CMFB error amplifier's inputs swapped in ds_ota) was not caught. Five of the six dc runs of its copy read the output common mode near 580 mV off, but at fast on the upper range V_diff on stair 65 still moved 4.85 uV in its last 2 us against the 1 uV bound. The dc measurement then failed the whole run, so output_cm had no value there, and signoff does not count a row without a value as one that went from pass to fail.

## Cause

The measurement judged every figure on one settling test, that of V_diff, which only the full scale and the I-to-V bend need: the bend is read to 0.04 LSB, 10 uV on the lower range. The common mode is read against 25 mV. With the common-mode loop inverted, both outputs sit near a rail and V_diff creeps, but the common mode is steady and its error is plain.

## Fix

`tools/dsmeas/dc.py` now reads each stair's drift of V_diff and of the common mode. A stair whose common mode moves more than 25 uV (a thousandth of the output_cm row) in its last 2 us still fails the run. A stair whose V_diff moves more than the 1 uV bound leaves fs_vpp and iv_inl_lsb unprinted, with the reason on the run's log; signoff reports both rows as not measured, so a design whose staircase does not settle still fails the full-scale and bend rows. Nothing was eased: the 1 uV bound, the deck's hold of an unsettled stair and the 25 mV row are unchanged, and the planted fault is the same patch.
