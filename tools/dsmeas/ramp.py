"""Supply-ramp bench: bias settling after the ramp, and trials applied before the controller's idle wait.

VBP, VBPC, VCM and the outputs' common mode are held to the startup bench's bands, counted
from the end of the ramp, against their values at the end of the quiet window. That window
ends at the first trial, or at the edge on which the idle wait ends if a trial comes earlier.
A trial is any change of T, E or D to a code other than the parked one, and a change counts
as early when it comes before the (2 + IDLE_CYCLES)th rising CLK edge after READY's last rise.
"""

import sys

import numpy as np

from dsmeas import startup
from dsmeas.rundata import read_table, run_folder_file

FILE_NAME = "ramp.dat"

# The controller's default; a test holds it to the RTL
IDLE_CYCLES = 4
SYNCHRONISER_EDGES = 2

# The ramp ends where VDD first reaches this share of its final value
RAMP_FRACTION = 0.999

# Line changes closer together than this are one trial (the bridges' edges are 2 ns)
MERGE_S = 0.1e-6

# Outside this band around 0.6 V the stage has not started (the output common-mode limit)
COMMON_MODE_V = startup.COMMON_MODE_V
COMMON_MODE_BAND_V = 0.025

SUPPLY = "v(vdd)"
CLOCK = "v(clk)"
READY = "v(xdut.ready)"
SIGNALS = [
    ("t_vbp_us", ["v(xdut.xstimulus.vbp)"]),
    ("t_vbpc_us", ["v(xdut.xstimulus.vbpc)"]),
    ("t_vcm_us", ["v(xdut.xstimulus.vcm)"]),
    ("t_outcm_us", ["v(outp)", "v(outn)"]),
]
CODE_LINES = ([f"v(xdut.t{unit})" for unit in range(64)] + [f"v(xdut.e{element})" for element in range(64)]
              + [f"v(xdut.d{bit})" for bit in range(3)])

# Parked code: units 0 to 31 on, fine 16 in the static order (elements 15 to 30), dither 4
PARKED = np.array([1] * 32 + [0] * 32 + [0] * 15 + [1] * 16 + [0] * 33 + [0, 0, 1], dtype=bool)


class MeasurementError(Exception):
    pass


def crossings(time, signal, level):
    """Interpolated times and directions (+1 rising, -1 falling) of every crossing of level."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def ramp_end(time, supply):
    final = supply[-1]
    if final <= 0 or supply[0] > 0.1 * final:
        raise MeasurementError("VDD does not ramp up from zero")
    reached = np.nonzero(supply >= RAMP_FRACTION * final)[0]
    index = reached[0]
    if index == 0:
        return time[0]
    level = RAMP_FRACTION * final
    fraction = (level - supply[index - 1]) / (supply[index] - supply[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def ready_rise(time, ready, level):
    """Time of READY's last rise; READY must end high."""
    if ready[-1] <= level:
        raise MeasurementError("READY is low at the end of the run")
    times, directions = crossings(time, ready, level)
    rises = times[directions > 0]
    if len(rises) == 0:
        raise MeasurementError("READY never rises")
    return rises[-1]


def idle_end(time, clock, level, start):
    """The rising CLK edge on which the idle wait after start ends."""
    times, directions = crossings(time, clock, level)
    rises = times[(directions > 0) & (times > start)]
    edges = SYNCHRONISER_EDGES + IDLE_CYCLES
    if len(rises) < edges:
        raise MeasurementError(f"{len(rises)} CLK edges after READY, {edges} needed")
    return rises[edges - 1]


def trial_times(time, codes, ready_time):
    """Times at which a code other than the parked one is applied, from the first parked sample on."""
    parked = np.all(codes == PARKED, axis=1)
    first = np.nonzero(parked & (time < ready_time))[0]
    if len(first) == 0:
        raise MeasurementError("the arrays are never parked before READY rises")
    changed = np.any(codes[1:] != codes[:-1], axis=1) & ~parked[1:]
    index = np.nonzero(changed)[0] + 1
    index = index[index > first[0]]
    trials = []
    for moment in time[index]:
        if not trials or moment - trials[-1] > MERGE_S:
            trials.append(moment)
    return np.array(trials)


def measure(path):
    columns = startup.read_wrdata(path)
    for name in [SUPPLY, CLOCK, READY] + [n for _, names in SIGNALS for n in names] + CODE_LINES:
        if name not in columns:
            raise MeasurementError(f"{path}: no column {name}")
    time = columns["time"]
    supply = columns[SUPPLY]
    level = 0.5 * supply[-1]

    start = ramp_end(time, supply)
    ready_time = ready_rise(time, columns[READY], level)
    deadline = idle_end(time, columns[CLOCK], level, ready_time)
    codes = np.column_stack([columns[name] > level for name in CODE_LINES])
    trials = trial_times(time, codes, ready_time)
    early = int(np.sum(trials < deadline))
    late = trials[trials >= deadline]
    if len(late) == 0:
        raise MeasurementError("no trial after the idle wait, so the controller never started")
    window_end = min(deadline, trials[0])
    if window_end <= start:
        raise MeasurementError("the quiet window ends before the ramp does")

    quiet = time <= window_end
    figures = {}
    finals = {}
    for figure, names in SIGNALS:
        signal = np.mean([columns[name] for name in names], axis=0)
        try:
            figures[figure] = startup.settle_time(time[quiet], signal[quiet], start) * 1e6
        except startup.MeasurementError as error:
            raise MeasurementError(f"{figure[2:-3]}: {error}") from None
        finals[figure] = signal[quiet][-1]
    for figure, name in [("t_vcm_us", "VCM"), ("t_outcm_us", "the outputs' common mode")]:
        if abs(finals[figure] - COMMON_MODE_V) > COMMON_MODE_BAND_V:
            raise MeasurementError(f"{name} rests at {finals[figure]:.3f} V, so the stage has not started")

    figures["t_settle_us"] = max(figures[figure] for figure, _ in SIGNALS)
    figures["early_trials"] = early
    figures["t_ready_us"] = (ready_time - start) * 1e6
    figures["t_first_trial_us"] = (late[0] - start) * 1e6
    figures["outcm_final_v"] = finals["t_outcm_us"]
    figures["vcm_final_v"] = finals["t_vcm_us"]
    return figures


def main():
    try:
        path = run_folder_file(sys.argv[1] if len(sys.argv) > 1 else FILE_NAME, MeasurementError)
        figures = measure(path)
    except (MeasurementError, startup.MeasurementError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
