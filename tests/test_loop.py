import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from dsmeas import loop  # noqa: E402


def two_pole(frequency, dc_gain, pole1, pole2, sign=1.0):
    s = 1j * frequency
    return sign * dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def write(path, frequency, gain):
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))


class PhaseMarginTest(unittest.TestCase):
    def setUp(self):
        self.frequency = np.logspace(1, 9, 801)

    def test_two_pole_loop(self):
        # dominant pole 100 Hz, gain 1e4, second pole at the 1 MHz crossing: about 52 degrees
        gain = two_pole(self.frequency, 1e4, 100.0, 1e6)
        margin, unity = loop.phase_margin(self.frequency, gain)
        magnitude = np.abs(two_pole(np.array([unity]), 1e4, 100.0, 1e6))[0]
        self.assertAlmostEqual(magnitude, 1.0, places=2)
        expected = 180 - 90 - np.degrees(np.arctan(unity / 1e6))
        self.assertAlmostEqual(margin, expected, delta=0.2)
        self.assertGreater(margin, 45)
        self.assertLess(margin, 60)

    def test_single_pole_is_ninety(self):
        gain = two_pole(self.frequency, 1e4, 100.0, 1e12)
        margin, unity = loop.phase_margin(self.frequency, gain)
        self.assertAlmostEqual(margin, 90.0, delta=0.1)
        self.assertAlmostEqual(unity / 1e6, 1.0, delta=0.01)

    def test_lower_second_pole_gives_less_margin(self):
        wide, _ = loop.phase_margin(self.frequency, two_pole(self.frequency, 1e4, 100.0, 1e7))
        narrow, _ = loop.phase_margin(self.frequency, two_pole(self.frequency, 1e4, 100.0, 3e5))
        self.assertGreater(wide, narrow + 20)

    def test_positive_feedback_fails(self):
        gain = two_pole(self.frequency, 1e4, 100.0, 1e6, sign=-1.0)
        with self.assertRaises(loop.LoopError):
            loop.phase_margin(self.frequency, gain)

    def test_no_crossing_fails(self):
        gain = two_pole(self.frequency, 0.5, 100.0, 1e6)
        with self.assertRaises(loop.LoopError):
            loop.phase_margin(self.frequency, gain)
        gain = np.full(self.frequency.shape, 1e3 + 0j)
        with self.assertRaises(loop.LoopError):
            loop.phase_margin(self.frequency, gain)

    def test_files_and_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            good = os.path.join(folder, "good.dat")
            bad = os.path.join(folder, "bad.dat")
            write(good, self.frequency, two_pole(self.frequency, 1e4, 100.0, 1e6))
            with open(bad, "w") as handle:
                handle.write("1 2 3\nnot numbers here\n")
            self.assertEqual(loop.main(["pm_a", good, "pm_b", good]), 0)
            self.assertEqual(loop.main(["pm_a", good, "pm_b", bad]), 1)
            self.assertEqual(loop.main(["pm_a", os.path.join(folder, "missing.dat")]), 1)
            self.assertEqual(loop.main(["pm_a"]), 2)
            with self.assertRaises(loop.LoopError):
                loop.read_loop(bad)


if __name__ == "__main__":
    unittest.main()
