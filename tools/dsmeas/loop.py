"""Phase margin of a loop gain written by ngspice's wrdata.

Each file holds frequency, real and imaginary part of the loop gain T, defined so
that negative feedback gives a positive T at low frequency. The margin is read at
the first frequency where |T| falls through 1. The operating point that the AC runs
linearise about is read from op.dat beside the first file, and the end of the bench's
short transient from that point from settled.dat; no margin is printed unless the
point is the settled mid-scale state.

    python3 -m dsmeas.loop NAME FILE [NAME FILE ...]
"""

import math
import os
import sys

import numpy as np

from dsmeas.rundata import load_numbers, read_table, run_file

NODES = ("v(outp)", "v(outn)", "v(sump)", "v(sumn)", "v(vcm)")

# mid-scale: outputs together at VCM, summing nodes together and near VCM, in volts
OUTPUTS_APART = 0.005
OUTPUTS_TO_VCM = 0.010
SUMMING_APART = 0.003
SUMMING_TO_VCM = 0.020
SETTLED = 0.002


class LoopError(Exception):
    pass


def read_loop(path):
    path = run_file(path)
    data = load_numbers(path, 3, 3, LoopError, "frequency, real and imaginary loop gain")
    frequency = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequencies must be positive and rising")
    return frequency, gain


def phase_margin(frequency, gain):
    """Return (margin in degrees, unity-gain frequency)."""
    magnitude = np.abs(gain)
    if gain[0].real <= 0:
        raise LoopError("loop gain is not positive at the lowest frequency (positive feedback or wrong sign)")
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency: no crossing")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls below 1: no crossing")
    k = below[0]

    # log-frequency interpolation between the two points around the crossing
    phase = np.unwrap(np.angle(gain))
    m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    fraction = m0 / (m0 - m1)
    log_f = math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(crossing_phase), math.exp(log_f)


def read_point(path):
    """The node voltages of the one-row wrdata file that ngspice writes after op."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise LoopError(f"{path}: expected a header and one row")
    try:
        values = dict(zip(rows[0], map(float, rows[1])))
    except ValueError:
        raise LoopError(f"{path}: not a number") from None
    missing = [node for node in NODES if node not in values]
    if missing:
        raise LoopError(f"{path}: no {', '.join(missing)}")
    return {node: values[node] for node in NODES}


def read_settled(path):
    """The node voltages at the end of the transient."""
    try:
        table = read_table(path, LoopError)
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    missing = [node for node in NODES if node not in table]
    if missing:
        raise LoopError(f"{path}: no {', '.join(missing)}")
    return {node: table[node][-1] for node in NODES}


def check_point(point, settled):
    """Raise LoopError unless the point is the settled mid-scale state."""
    outp, outn, sump, sumn, vcm = (point[node] for node in NODES)
    problems = []
    if abs(outp - outn) > OUTPUTS_APART:
        problems.append(f"OUTP - OUTN is {1e3 * (outp - outn):+.1f} mV")
    if abs((outp + outn) / 2 - vcm) > OUTPUTS_TO_VCM:
        problems.append(f"the output common mode is {1e3 * ((outp + outn) / 2 - vcm):+.1f} mV from VCM")
    if abs(sump - sumn) > SUMMING_APART:
        problems.append(f"SUMP - SUMN is {1e3 * (sump - sumn):+.1f} mV")
    for name, value in (("SUMP", sump), ("SUMN", sumn)):
        if abs(value - vcm) > SUMMING_TO_VCM:
            problems.append(f"{name} is {1e3 * (value - vcm):+.1f} mV from VCM")
    for node in NODES:
        if abs(point[node] - settled[node]) > SETTLED:
            problems.append(f"{node} moves {1e3 * (settled[node] - point[node]):+.1f} mV in the transient")
    if problems:
        raise LoopError("operating point is not the settled mid-scale state: " + "; ".join(problems))


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print("usage: python3 -m dsmeas.loop NAME FILE [NAME FILE ...]", file=sys.stderr)
        return 2
    folder = os.path.dirname(run_file(argv[1]))
    try:
        point = read_point(os.path.join(folder, "op.dat"))
        check_point(point, read_settled(os.path.join(folder, "settled.dat")))
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("# operating point: " + ", ".join(f"{node} = {point[node]:.4f} V" for node in NODES), file=sys.stderr)
    status = 0
    for name, path in zip(argv[0::2], argv[1::2]):
        try:
            margin, unity = phase_margin(*read_loop(path))
        except LoopError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {margin:.2f}")
        print(f"# {name}: unity gain at {unity:.4g} Hz", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
