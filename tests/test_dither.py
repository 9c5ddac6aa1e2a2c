import os
import tempfile
import unittest

import numpy as np

from dsmeas import dither
from dsmeas.unit import PERIOD


def staircase(groups, period=PERIOD, points=50, base=3e-9):
    """SUMP current of the dither bench: a base level, then D0, D1 and D2 alone."""
    time = np.linspace(0.0, (len(groups) + 1) * period, (len(groups) + 1) * points + 1)
    slot = np.minimum((time / period).astype(int), len(groups))
    current = base + np.where(slot > 0, np.asarray(groups)[np.maximum(slot - 1, 0)], 0.0)
    return time, current


class DitherTest(unittest.TestCase):
    def test_known_sigma(self):
        groups = 250e-9 * np.array([1.01, 2 * 0.99, 4 * 1.0])
        time, current = staircase(groups)
        found = dither.group_currents(time, current)
        np.testing.assert_allclose(found, groups, rtol=1e-9)
        self.assertAlmostEqual(dither.sigma_pct(found), 1.1970, places=3)

    def test_equal_units(self):
        self.assertAlmostEqual(dither.sigma_pct(250e-9 * np.array([1.0, 2.0, 4.0])), 0.0, places=9)

    def test_error_in_either_group(self):
        # the same 1% error read in D1 or in D2 weighs by the group's size
        low = dither.sigma_pct(250e-9 * np.array([1.0, 2.02, 4.0]))
        high = dither.sigma_pct(250e-9 * np.array([1.0, 2.0, 4.04]))
        self.assertGreater(high, low)
        self.assertGreater(low, 0.5)

    def test_swapped_groups_fail(self):
        time, current = staircase(250e-9 * np.array([1.0, 4.0, 2.0]))
        with self.assertRaises(ValueError):
            dither.group_currents(time, current)

    def test_doubled_unit_fails(self):
        time, current = staircase(250e-9 * np.array([2.0, 2.0, 4.0]))
        with self.assertRaises(ValueError):
            dither.group_currents(time, current)

    def test_short_transient_fails(self):
        time, current = staircase(250e-9 * np.array([1.0, 2.0, 4.0]))
        keep = time < 2.5e-6
        with self.assertRaises(ValueError):
            dither.group_currents(time[keep], current[keep])

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            dither.sigma_pct(np.full(2, 250e-9))

    def test_missing_and_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "dither.dat")
            with self.assertRaises(OSError):
                dither.read_table(path)
            with open(path, "w") as handle:
                handle.write("time i(vsump)\n0 1e-9\n1e-6 nonsense\n")
            with self.assertRaises(ValueError):
                dither.read_table(path)


if __name__ == "__main__":
    unittest.main()
