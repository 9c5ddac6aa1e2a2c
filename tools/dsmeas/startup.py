"""Bias start-up time after enable, from the startup bench's wrdata file.

Each watched signal must enter a band of 1% of its final value or 2 mV, whichever is larger,
and stay inside it to the end of the run. The final value is the last sample, so a signal
that is still inside its band for less than the last quarter of the run counts as unsettled. The figure is
the latest of the watched signals, counted from EN crossing half of its final level, or from
time zero when EN is high from the start (the bench started at full supply with EN high). A
signal that settles somewhere else is still settled, so the final VCM and output common mode
are also given as their distance from 0.6 V.
"""

import os
import sys

import numpy as np

from dsmeas.rundata import read_table, run_folder_file

FILE_NAME = "startup.dat"
RELATIVE_BAND = 0.01
ABSOLUTE_BAND = 2e-3
# a settled signal must hold its band over at least this share of the run after enable
HOLD_FRACTION = 0.25

# figure name, columns averaged
SIGNALS = [
    ("t_vbp_us", ["v(xdut.vbp)"]),
    ("t_vbpc_us", ["v(xdut.vbpc)"]),
    ("t_vcm_us", ["v(xdut.vcm)"]),
    ("t_outcm_us", ["v(outp)", "v(outn)"]),
]
ENABLE = "v(en)"
# the common mode that VCM and the outputs must reach (the output common-mode row's centre)
COMMON_MODE_V = 0.6


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Columns of the run's wrdata file, with time rising."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: missing")
    columns = read_table(path, MeasurementError, min_rows=3)
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def enable_time(time, enable):
    """First rising crossing of half the final enable level, or the first sample when enable
    is already above it there and stays above it."""
    level = 0.5 * enable[-1]
    if enable[-1] <= 0:
        raise MeasurementError("enable does not rise")
    if enable[0] >= level:
        if np.any(enable < level):
            raise MeasurementError("enable starts high and falls")
        return time[0]
    above = np.nonzero(enable >= level)[0]
    index = above[0]
    fraction = (level - enable[index - 1]) / (enable[index] - enable[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settle_time(time, signal, start):
    """Time after start from which the signal stays within its band of the final value."""
    final = signal[-1]
    band = max(RELATIVE_BAND * abs(final), ABSOLUTE_BAND)
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[-1] - time[last] < HOLD_FRACTION * (time[-1] - start):
        raise MeasurementError("signal never settles inside the run")
    # interpolate the last exit from the band
    target = final + np.sign(signal[last] - final) * band
    step = signal[last + 1] - signal[last]
    fraction = (target - signal[last]) / step if step != 0 else 0.0
    crossing = time[last] + min(max(fraction, 0.0), 1.0) * (time[last + 1] - time[last])
    return max(crossing - start, 0.0)


def measure(path):
    columns = read_wrdata(path)
    for _, names in SIGNALS:
        for name in names + [ENABLE]:
            if name not in columns:
                raise MeasurementError(f"{path}: no column {name}")
    time = columns["time"]
    start = enable_time(time, columns[ENABLE])
    if start >= time[-1] - 1e-9:
        raise MeasurementError("enable rises at the end of the run")
    figures = {}
    for figure, names in SIGNALS:
        signal = np.mean([columns[name] for name in names], axis=0)
        figures[figure] = settle_time(time, signal, start) * 1e6
    figures["t_bias_us"] = max(figures[figure] for figure, _ in SIGNALS)
    figures["vcm_final_v"] = columns["v(xdut.vcm)"][-1]
    figures["vcm_error_mv"] = abs(columns["v(xdut.vcm)"][-1] - COMMON_MODE_V) * 1e3
    figures["outcm_error_mv"] = abs(0.5 * (columns["v(outp)"][-1] + columns["v(outn)"][-1]) - COMMON_MODE_V) * 1e3
    return figures


def main():
    try:
        figures = measure(run_folder_file(sys.argv[1] if len(sys.argv) > 1 else FILE_NAME, MeasurementError))
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
