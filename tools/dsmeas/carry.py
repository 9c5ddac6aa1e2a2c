"""Fine-array carry error and span from the carry bench's transient."""
import sys

import numpy as np

from dsmeas.rundata import read_table, run_folder_file
from dsmeas.unit import slot_levels

CODES = (0, 31, 32, 63)
UNITS = 64
# the span is taken from the fine total, which every code must keep
TOTAL_SPREAD = 1e-3


def carry_figures(fine_p, fine_n, msb_p, msb_n):
    """Per-slot levels in code order 0, 31, 32, 63; returns (error_lsb, span_error_pct)."""
    fine_p, fine_n, msb_p, msb_n = (np.asarray(x, dtype=float) for x in (fine_p, fine_n, msb_p, msb_n))
    for name, levels in (("fine SUMP", fine_p), ("fine SUMN", fine_n), ("MSB SUMP", msb_p), ("MSB SUMN", msb_n)):
        if levels.shape != (len(CODES),) or not np.all(np.isfinite(levels)):
            raise ValueError(f"{name}: expected {len(CODES)} finite levels, got {levels}")
    mean_step = (fine_p[3] - fine_p[0]) / 63.0
    if mean_step <= 0:
        raise ValueError(f"fine array does not rise with the code: {fine_p}")
    carry_step = fine_p[2] - fine_p[1]
    error_lsb = carry_step / mean_step - 1.0

    # the MSB array here keeps every unit in SUMN
    totals = fine_p + fine_n
    fine_total = np.mean(totals)
    if fine_total <= 0 or np.ptp(totals) > TOTAL_SPREAD * fine_total:
        raise ValueError(f"fine total moves with the code, so a bit's current leaves the summing nodes: {totals}")
    mean_unit = np.mean(msb_p + msb_n) / UNITS
    if mean_unit <= 0:
        raise ValueError(f"no MSB current: {msb_p + msb_n}")
    span_error_pct = 100.0 * (fine_total / (2.0 * mean_unit) - 1.0)
    return error_lsb, span_error_pct


def main():
    table = read_table(run_folder_file("carry.dat", ValueError))
    levels = [slot_levels(table["time"], table[name], len(CODES))
              for name in ("i(vfinep)", "i(vfinen)", "i(vmsbp)", "i(vmsbn)")]
    error_lsb, span_error_pct = carry_figures(*levels)
    print(f"error_lsb = {error_lsb:.5g}")
    print(f"span_error_pct = {span_error_pct:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"carry: {error}", file=sys.stderr)
        sys.exit(1)
