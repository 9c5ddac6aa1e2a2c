"""Settling time of the differential output after each control edge.

The wrdata file holds three (time, value) column pairs: the differential output,
the control signal whose edges start each step, and the nominal full scale. Each
window runs from an edge to the next one (or to the end of the data), less a 0.5%
guard before the next edge. Its final value is the mean of the last 2% of the
window, and the output is settled once it stays within 0.05% of full scale of
that value. The longest settling time is printed.

    python3 -m dsmeas.settle NAME FILE
"""

import sys

import numpy as np

from dsmeas.rundata import load_numbers, run_file

BAND_FRACTION = 5e-4
TAIL_FRACTION = 0.02
GUARD_FRACTION = 0.005
MIN_STEP_BANDS = 10


class SettleError(Exception):
    pass


def read_waveform(path):
    path = run_file(path)
    data = load_numbers(path, 10, 6, SettleError, "time/output, time/control, time/full-scale columns")
    time, output, control, full_scale = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if np.any(np.diff(time) < 0):
        raise SettleError(f"{path}: time is not rising")
    return time, output, control, full_scale


def control_edges(time, control):
    threshold = 0.5 * (control.max() + control.min())
    high = control > threshold
    edges = []
    for k in np.nonzero(high[1:] != high[:-1])[0]:
        v0, v1 = control[k] - threshold, control[k + 1] - threshold
        edges.append(time[k] + (time[k + 1] - time[k]) * v0 / (v0 - v1))
    return edges


def settling_times(time, output, control, full_scale):
    """Return the settling time after every control edge, in seconds."""
    if control.max() - control.min() <= 0:
        raise SettleError("control signal has no edge")
    edges = control_edges(time, control)
    if not edges:
        raise SettleError("control signal has no edge")
    band = BAND_FRACTION * abs(float(np.median(full_scale)))
    if band <= 0:
        raise SettleError("full scale is zero")
    bounds = edges + [time[-1]]
    results = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        # the next edge couples into the output before its midpoint, so stop short of it
        stop -= GUARD_FRACTION * (stop - start)
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise SettleError(f"window at {start:.4g} s has too few samples")
        t, v = time[inside], output[inside]
        tail = t >= stop - TAIL_FRACTION * (stop - start)
        final = float(np.mean(v[tail]))
        initial = float(np.interp(start, time, output))
        if abs(final - initial) < MIN_STEP_BANDS * band:
            raise SettleError(f"no output step after the edge at {start:.4g} s")
        error = np.abs(v - final)
        if np.any(error[tail] > band):
            raise SettleError(f"output never settles into the band after the edge at {start:.4g} s")
        outside = np.nonzero(error > band)[0]
        if outside.size == 0:
            results.append(0.0)
            continue
        k = outside[-1]
        e0, e1 = error[k] - band, error[k + 1] - band
        results.append(t[k] + (t[k + 1] - t[k]) * e0 / (e0 - e1) - start)
    return results


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dsmeas.settle NAME FILE", file=sys.stderr)
        return 2
    name, path = argv
    try:
        times = settling_times(*read_waveform(path))
    except SettleError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for index, value in enumerate(times):
        print(f"# {name}: edge {index}: {value * 1e6:.3f} us", file=sys.stderr)
    print(f"{name} = {max(times) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
