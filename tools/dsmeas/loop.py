"""Phase margin of a loop gain written by ngspice's wrdata.

Each file holds frequency, real and imaginary part of the loop gain T, defined so
that negative feedback gives a positive T at low frequency. The margin is read at
the first frequency where |T| falls through 1.

    python3 -m dsmeas.loop NAME FILE [NAME FILE ...]
"""

import math
import sys

import numpy as np

from dsmeas.rundata import load_numbers, run_file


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


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print("usage: python3 -m dsmeas.loop NAME FILE [NAME FILE ...]", file=sys.stderr)
        return 2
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
