"""Control sources of the dc, power and unit benches, written as ngspice PWL sources.

    python3 -m dsmeas.stairs dc|power|unit OUTPUT
"""

import sys

EDGE = 5e-9
DRIVER = "2k"
UNITS = 64
WIDTH = 100

# dc staircase
DC_FIRST = 80e-6
DC_DWELL = 5e-6
DC_TURN = 20e-6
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


def dc_steps():
    """Up over every MSB code with fine and dither low, then down with both at their top codes.
    Returns the steps, each (time, state with CODE and SWEEP), and the stop time."""
    steps, time = [], 0.0
    for code in range(UNITS + 1):
        steps.append((time, {**thermometer(code), "FINE": 0, "DITHER": 0, "CODE": code, "SWEEP": 0}))
        time += DC_FIRST if code == 0 else DC_DWELL
    for code in range(UNITS, -1, -1):
        steps.append((time, {**thermometer(code), "FINE": 1, "DITHER": 1, "CODE": code, "SWEEP": 1}))
        time += DC_TURN if code == UNITS else DC_DWELL
    return steps, time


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
    steps, stop = dc_steps()
    controls = [f"T{unit}" for unit in range(UNITS)] + ["FINE", "DITHER"]
    changes = schedule(steps, controls + ["CODE", "SWEEP"])
    lines = []
    for name in controls:
        lines += source(f"v{name.lower()}", f"{name}_drive", changes[name])
    lines += drivers(controls)
    lines += source("vcode", "CODE", changes["CODE"], logic=False)
    lines += source("vsweep", "SWEEP", changes["SWEEP"], logic=False)
    lines.append(f".tran {DC_STEP} {number(stop)} 0 {DC_MAX_STEP}")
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
