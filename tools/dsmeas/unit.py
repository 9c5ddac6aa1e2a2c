"""Unit-current mismatch of the 64-unit array from the unit bench's transient."""
import sys

import numpy as np

from dsmeas.rundata import read_table, run_folder_file

UNITS = 64
PERIOD = 1e-6
WINDOW = (0.6e-6, 0.95e-6)


def slot_levels(time, current, slots, period=PERIOD, window=WINDOW):
    """Mean current over the settled window of each slot."""
    if time[-1] < slots * period - (period - window[1]) * 0.5:
        raise ValueError(f"transient ends at {time[-1]:.3g} s, {slots} slots need {slots * period:.3g} s")
    levels = []
    for slot in range(slots):
        start, stop = slot * period + window[0], slot * period + window[1]
        mask = (time >= start) & (time <= stop)
        if mask.sum() < 2:
            raise ValueError(f"slot {slot}: no samples between {start:.3g} and {stop:.3g} s")
        t, i = time[mask], current[mask]
        levels.append(np.sum((i[1:] + i[:-1]) * np.diff(t)) / (2.0 * (t[-1] - t[0])))
    return np.array(levels)


def unit_currents(time, sump):
    """Slot 0 has every unit in SUMN, slot k + 1 steers unit k alone into SUMP."""
    levels = slot_levels(time, sump, UNITS + 1)
    units = levels[1:] - levels[0]
    median = np.median(units)
    if not np.all(np.isfinite(units)) or median <= 0 or np.any(units < 0.5 * median):
        raise ValueError(f"unit currents out of range: min {units.min():.3g}, median {median:.3g} A")
    return units


def sigma_pct(units):
    units = np.asarray(units, dtype=float)
    if units.size != UNITS:
        raise ValueError(f"{units.size} unit currents, expected {UNITS}")
    return 100.0 * units.std(ddof=1) / units.mean()


def main():
    table = read_table(run_folder_file("unit.dat", ValueError))
    units = unit_currents(table["time"], table["i(vsump)"])
    print(f"sigma_pct = {sigma_pct(units):.5g}")
    print(f"mean_na = {units.mean() * 1e9:.5g}")
    print(f"spread_pct = {100.0 * (units.max() - units.min()) / units.mean():.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"unit: {error}", file=sys.stderr)
        sys.exit(1)
