"""Unit-current mismatch of the dither array from its three group currents."""
import sys

import numpy as np

from dsmeas.rundata import read_table, run_folder_file
from dsmeas.unit import slot_levels

GROUP_UNITS = np.array([1, 2, 4])


def group_currents(time, sump):
    """Slot 0 has every group in SUMN, slot k + 1 steers group k (D0, D1, D2) alone into SUMP."""
    levels = slot_levels(time, sump, len(GROUP_UNITS) + 1)
    groups = levels[1:] - levels[0]
    unit = groups.sum() / GROUP_UNITS.sum()
    ratios = groups / (GROUP_UNITS * unit)
    if not np.all(np.isfinite(ratios)) or unit <= 0 or np.any(np.abs(ratios - 1.0) > 0.25):
        raise ValueError("group currents out of the 1:2:4 ratio: "
                         + ", ".join(f"D{k} {value:.3g} A" for k, value in enumerate(groups)))
    return groups


def sigma_pct(groups):
    """Unit sigma estimated from the groups' deviations from the mean unit, with two degrees of
    freedom: a group of n units deviates by sigma / sqrt(n)."""
    groups = np.asarray(groups, dtype=float)
    if groups.size != GROUP_UNITS.size:
        raise ValueError(f"{groups.size} group currents, expected {GROUP_UNITS.size}")
    unit = groups.sum() / GROUP_UNITS.sum()
    ratios = groups / (GROUP_UNITS * unit)
    return 100.0 * np.sqrt(np.sum(GROUP_UNITS * (ratios - 1.0) ** 2) / (GROUP_UNITS.size - 1))


def main():
    table = read_table(run_folder_file("dither.dat", ValueError))
    groups = group_currents(table["time"], table["i(vsump)"])
    unit = groups.sum() / GROUP_UNITS.sum()
    print(f"sigma_pct = {sigma_pct(groups):.5g}")
    print(f"unit_na = {unit * 1e9:.5g}")
    print(f"worst_group_pct = {100.0 * np.max(np.abs(groups / (GROUP_UNITS * unit) - 1.0)):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"dither: {error}", file=sys.stderr)
        sys.exit(1)
