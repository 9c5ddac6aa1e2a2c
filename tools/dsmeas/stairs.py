"""Control sources of the dc, power and unit benches, written as ngspice PWL sources, and the
staircases that a deck advances once each stair has settled.

    python3 -m dsmeas.stairs dc|power|unit OUTPUT
"""

import sys

import numpy as np

EDGE = 5e-9
DRIVER = "2k"
UNITS = 64
WIDTH = 100

# Settled staircases. The deck reads V_diff one SETTLE_INTERVAL before a stair's scheduled end
# and at the end, and moves to the next stair once the two readings agree within its bound. For
# a settling time constant up to the interval (a closed loop down to 80 kHz) the error left in
# the reading is at most e^-1 / (1 - e^-1), 0.58 times the bound. A stair that has not settled
# after its longest time is still left, and the measurement fails it.
SETTLE_INTERVAL = 2e-6

# v(stair) is a PWL source with every stair scheduled a dwell after the last, each edge
# STAIR_EDGE long, and the loop holds a stair that has not settled by moving the whole
# schedule one SETTLE_INTERVAL later through the source's delay (td). Every corner is thus
# known in advance and is a breakpoint. A stair source whose own points were altered in the
# paused transient, or any fast edge off a breakpoint, stopped the dc deck with 'timestep too
# small'.
STAIR_EDGE = 5e-9
STAIR_FLAT = 0.01

# dc staircase: every MSB code up and down, first read after the start-up and every other code
# after 12 us at the least. A bound of 1 uV leaves at most 0.6 uV, 0.0024 LSB of the lower
# range against the 0.04 LSB bend row. At tt a stair settles in 10 to 16 us; each stair held
# one more interval costs a restart of the time step, so a 12 us dwell ran the dc deck in 7183
# time points against 15090 with an 8 us dwell and a second stop a check (doc/failures/
# bench-run-time.md).
DC_FIRST = 80e-6
DC_DWELL = 12e-6
DC_BOUND = 1e-6
DC_LONGEST = 40e-6
DC_STEP = "0.2u"
DC_MAX_STEP = "1u"

# power: quick-mode search steps at 50 kHz, each step two cycles
POWER_START = 60e-6
POWER_STEP = 40e-6
POWER_MSB_TRIALS = [32, 16, 24, 20, 22, 21]
POWER_FINE_TRIALS = [32, 16, 24, 28, 30, 31]
POWER_CONFIGURATIONS = [0, 2]

# unit: one unit into SUMP per slot, after a first slot with every unit in SUMN
UNIT_SLOT = 1e-6
UNIT_EDGE = 10e-9


def number(value):
    return f"{value:.9g}"


def level(state):
    """A logic level, 0 or the supply."""
    return "{vdd}" if state else "0"


def wrap(words):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > WIDTH:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def source(name, node, changes, logic=True, edge=EDGE):
    """A PWL source holding each value until the next change, with ramps of the given edge.
    changes is a list of (time, value) in time order, the first at time 0."""
    show = level if logic else number
    start, state = changes[0]
    if start != 0:
        raise ValueError(f"{name}: the first value must be at time 0")
    words = [f"{name} {node} 0 pwl(0", show(state)]
    for time, value in changes[1:]:
        if value == state:
            continue
        words += [number(time), show(state), number(time + edge), show(value)]
        state = value
    words[-1] += ")"
    return wrap(words)


def schedule(steps, names):
    """Per-control changes from a list of (time, {control: value}) that each give the whole state."""
    changes = {name: [] for name in names}
    for time, state in steps:
        for name in names:
            changes[name].append((time, state[name]))
    return changes


def thermometer(code, start=0):
    """Unit u is on when (u - start) mod 64 < code."""
    return {f"T{unit}": int((unit - start) % UNITS < code) for unit in range(UNITS)}


def binary(name, code, bits):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(bits)}


def drivers(names):
    return [f"r{name.lower()} {name}_drive {name} {DRIVER}" for name in names]


# Settled staircases

class SettleError(ValueError):
    pass


def stair_table(values):
    """pwl() arguments against v(stair) for one value a stair. Each change ramps exactly while
    v(stair) moves from the stair before to its own, so that its corners fall on the stair
    source's breakpoints."""
    points = [(-1.0, values[0])]
    for stair in range(1, len(values)):
        if values[stair] != values[stair - 1]:
            if points[-1][0] != stair - 1:
                points.append((float(stair - 1), values[stair - 1]))
            points.append((float(stair), values[stair]))
    if points[-1][0] != len(values):
        points.append((float(len(values)), values[-1]))
    return [f"{number(where)}, {number(value)}" for where, value in points]


def stair_source(name, node, values, logic=True, kind="v", reference="0"):
    """A behavioural source from node to reference that follows v(stair): a logic level (0 or the
    supply) or a number, a voltage or a current."""
    scale = "{vdd} * " if logic else ""
    words = [f"b{name} {node} {reference} {kind} = {scale}pwl(v(stair),"] + [pair + "," for pair in stair_table(values)]
    words[-1] = words[-1][:-1] + ")"
    return wrap(words)


# The deck moves on at this share of the bound that settled_readings then judges, because the
# deck compares two paused readings while the measurement interpolates the saved samples, and a
# stair that only just passed the first could fail the second.
DECK_SHARE = 0.8


def settle_header(stairs, first, dwell, bound, longest, stop):
    """The staircase's constants for the deck's control loop, the stair source and the .tran
    line. Stair k > 0 is scheduled at first + (k - 1) dwell, before the loop delays it. stop
    only bounds the transient, which the loop ends once the last stair is read."""
    words = ["vstair stair 0 pwl(0 0"]
    for stair in range(1, stairs):
        edge = first + (stair - 1) * dwell
        words += [number(edge), str(stair - 1), number(edge + STAIR_EDGE), str(stair)]
    words[-1] += ") td=0"
    return [
        f".csparam stairs = {stairs}",
        f".csparam first = {number(first)}",
        f".csparam dwell = {number(dwell)}",
        f".csparam interval = {number(SETTLE_INTERVAL)}",
        f".csparam bound = {number(bound * DECK_SHARE)}",
        f".csparam longest = {number(longest)}",
        f".csparam most = {int(round(stop / SETTLE_INTERVAL))}",
    ] + wrap(words) + [f".tran {DC_STEP} {number(stop)} 0 {DC_MAX_STEP}"]


def longest_run(stairs, first, longest):
    """The transient's stop time, past the end of a staircase in which no stair settles."""
    return first + stairs * (longest + 2 * SETTLE_INTERVAL)


def stair_readings(data, stairs, signals=("v(outp)", "v(outn)"), interval=SETTLE_INTERVAL):
    """Each stair's last sample of the signals, from a transient with time and v(stair) columns,
    and each signal's signed change over the stair's last interval. Returns the readings and the
    changes, both as (stairs, signals) arrays; nothing is judged here."""
    try:
        time, stair = np.asarray(data["time"], dtype=float), np.asarray(data["v(stair)"], dtype=float)
        values = np.array([np.asarray(data[name], dtype=float) for name in signals])
    except KeyError as missing:
        raise SettleError(f"transient lacks {missing}") from None
    if time.size < 2 or values.shape[1] != time.size or stair.size != time.size:
        raise SettleError("transient columns differ in length or are empty")
    readings, changes = np.zeros((stairs, len(signals))), np.zeros((stairs, len(signals)))
    for index in range(stairs):
        inside = np.flatnonzero(np.abs(stair - index) < STAIR_FLAT)
        if inside.size == 0:
            raise SettleError(f"the transient never reached stair {index}")
        if np.any(np.diff(inside) != 1):
            raise SettleError(f"stair {index} is not one run of samples")
        first, last = inside[0], inside[-1]
        earlier = time[last] - interval
        if earlier < time[first]:
            raise SettleError(f"stair {index} lasted {time[last] - time[first]:.3g} s, less than one interval")
        readings[index] = values[:, last]
        changes[index] = [signal[last] - np.interp(earlier, time[first:last + 1], signal[first:last + 1])
                          for signal in values]
    return readings, changes


def unsettled(drifts, bound, interval=SETTLE_INTERVAL, what="V_diff"):
    """None if every stair's drift is within the bound, else the reason naming the worst stair."""
    worst = int(np.argmax(drifts))
    if drifts[worst] <= bound:
        return None
    return (f"stair {worst} has not settled: {what} moved {drifts[worst] * 1e6:.3g} uV in the last "
            f"{interval * 1e6:.3g} us, bound {bound * 1e6:.3g} uV "
            f"({np.count_nonzero(drifts > bound)} stairs over it)")


def settled_readings(data, stairs, bound, signals=("v(outp)", "v(outn)"), interval=SETTLE_INTERVAL):
    """Each stair's last sample of the signals, from a transient with time and v(stair) columns.
    The stair is judged on the difference of the first two signals against its value one
    interval earlier; the worst stair over the bound fails. Returns the readings as a
    (stairs, signals) array and each stair's drift over the interval in volts."""
    readings, changes = stair_readings(data, stairs, signals, interval)
    drifts = np.abs(changes[:, 0] - changes[:, 1])
    problem = unsettled(drifts, bound, interval)
    if problem:
        raise SettleError(problem)
    return readings, drifts


def dc_steps():
    """Up over every MSB code with fine and dither low, then down with both at their top codes.
    Returns the stairs, each a state with CODE and SWEEP."""
    steps = []
    for code in range(UNITS + 1):
        steps.append({**thermometer(code), "FINE": 0, "DITHER": 0, "CODE": code, "SWEEP": 0})
    for code in range(UNITS, -1, -1):
        steps.append({**thermometer(code), "FINE": 1, "DITHER": 1, "CODE": code, "SWEEP": 1})
    return steps


def power_steps():
    """Parked at mid-scale, then each configuration's six MSB trials at fine code 16 and six fine
    trials at the last MSB trial. Returns the steps and the stop time."""
    def state(msb, fine, dither, start):
        return {**thermometer(msb, start), **binary("F", fine, 6), **binary("D", dither, 3)}

    steps = [(0.0, state(32, 16, 4, 0))]
    time = POWER_START
    for configuration in POWER_CONFIGURATIONS:
        start = 8 * configuration
        for msb in POWER_MSB_TRIALS:
            steps.append((time, state(msb, 16, 0, start)))
            time += POWER_STEP
        for fine in POWER_FINE_TRIALS:
            steps.append((time, state(POWER_MSB_TRIALS[-1], fine, 0, start)))
            time += POWER_STEP
    return steps, time


def dc_deck():
    steps = dc_steps()
    controls = [f"T{unit}" for unit in range(UNITS)] + ["FINE", "DITHER"]
    lines = settle_header(len(steps), DC_FIRST, DC_DWELL, DC_BOUND, DC_LONGEST,
                          longest_run(len(steps), DC_FIRST, DC_LONGEST))
    for name in controls:
        lines += stair_source(name.lower(), f"{name}_drive", [state[name] for state in steps])
    lines += drivers(controls)
    return lines


def power_deck():
    steps, stop = power_steps()
    controls = ([f"T{unit}" for unit in range(UNITS)] + [f"F{bit}" for bit in range(6)]
                + [f"D{bit}" for bit in range(3)])
    changes = schedule(steps, controls)
    lines = []
    for name in controls:
        lines += source(f"v{name.lower()}", f"{name}_drive", changes[name])
    lines += drivers(controls)
    lines.append(f".tran 0.5u {number(stop)} 0 2u")
    return lines


def unit_steps():
    """Slot 0 with every unit low, then unit u alone high in slot u + 1, then all low again."""
    steps = [(slot * UNIT_SLOT, {f"T{unit}": int(unit == slot - 1) for unit in range(UNITS)})
             for slot in range(UNITS + 2)]
    return steps, (UNITS + 1) * UNIT_SLOT


def unit_deck():
    """The unit benches drive the array's controls directly from these sources."""
    steps, _ = unit_steps()
    controls = [f"T{unit}" for unit in range(UNITS)]
    changes = schedule(steps, controls)
    lines = []
    for name in controls:
        lines += source(f"v{name.lower()}", name.lower(), changes[name], edge=UNIT_EDGE)
    return lines


DECKS = {"dc": dc_deck, "power": power_deck, "unit": unit_deck}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in DECKS:
        print("usage: python3 -m dsmeas.stairs dc|power|unit OUTPUT", file=sys.stderr)
        return 2
    kind, path = arguments
    text = [f"* Generated by tools/dsmeas/stairs.py ({kind}); do not edit"] + DECKS[kind]() + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
