import os
import tempfile
import unittest

import numpy as np

from dsmeas import unit


def staircase(units, period=unit.PERIOD, points=50, base=3e-9):
    """SUMP current of the unit bench: a base level, then each unit alone."""
    time = np.linspace(0.0, (len(units) + 1) * period, (len(units) + 1) * points + 1)
    slot = np.minimum((time / period).astype(int), len(units))
    current = base + np.where(slot > 0, np.asarray(units)[np.maximum(slot - 1, 0)], 0.0)
    return time, current


class UnitTest(unittest.TestCase):
    def test_known_sigma(self):
        units = 250e-9 * (1.0 + 0.01 * np.tile([1.0, -1.0], 32))
        time, current = staircase(units)
        found = unit.unit_currents(time, current)
        np.testing.assert_allclose(found, units, rtol=1e-9)
        expected = 100.0 * np.std(units, ddof=1) / np.mean(units)
        self.assertAlmostEqual(unit.sigma_pct(found), expected, places=6)
        self.assertAlmostEqual(unit.sigma_pct(found), 1.0079, places=3)

    def test_order_and_offset(self):
        rising = 250e-9 + 1e-9 * np.arange(64)
        for units in (rising, rising[::-1]):
            time, current = staircase(units, base=-40e-9)
            found = unit.unit_currents(time, current)
            self.assertAlmostEqual(found[0], units[0], delta=1e-15)
            self.assertAlmostEqual(found[-1], units[-1], delta=1e-15)

    def test_dead_unit_fails(self):
        units = np.full(64, 250e-9)
        units[17] = 0.0
        time, current = staircase(units)
        with self.assertRaises(ValueError):
            unit.unit_currents(time, current)

    def test_short_transient_fails(self):
        time, current = staircase(np.full(64, 250e-9))
        keep = time < 40e-6
        with self.assertRaises(ValueError):
            unit.unit_currents(time[keep], current[keep])

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            unit.sigma_pct(np.full(63, 250e-9))

    def test_missing_and_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "unit.dat")
            with self.assertRaises(OSError):
                unit.read_table(path)
            with open(path, "w") as handle:
                handle.write("time i(vsump)\n0 1e-9\n1e-6 nonsense\n")
            with self.assertRaises(ValueError):
                unit.read_table(path)
            with open(path, "w") as handle:
                handle.write("")
            with self.assertRaises(ValueError):
                unit.read_table(path)


if __name__ == "__main__":
    unittest.main()
