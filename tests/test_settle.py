import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from dsmeas import settle  # noqa: E402


def waveform(tau_up, tau_down, full_scale=0.7, step=0.35, end=90e-6):
    """Output steps up at 30 us and down at 60 us with single-pole responses."""
    time = np.linspace(0, end, 90001)
    control = np.where((time >= 30e-6) & (time < 60e-6), 1.2, 0.0)
    output = np.full(time.shape, -0.2)
    up = (time >= 30e-6) & (time < 60e-6)
    output[up] = -0.2 + step * (1 - np.exp(-(time[up] - 30e-6) / tau_up))
    down = time >= 60e-6
    top = output[up][-1]
    output[down] = top + (-0.2 - top) * (1 - np.exp(-(time[down] - 60e-6) / tau_down))
    return time, output, control, np.full(time.shape, full_scale)


def write(path, time, output, control, full_scale):
    np.savetxt(path, np.column_stack([time, output, time, control, time, full_scale]))


class SettleTest(unittest.TestCase):
    def test_single_pole(self):
        # 0.35 V step into a 0.35 mV band: ln(1000) time constants
        times = settle.settling_times(*waveform(1e-6, 1e-6))
        for value in times:
            self.assertAlmostEqual(value * 1e6, np.log(1000.0), delta=0.01)

    def test_band_follows_full_scale(self):
        wide = settle.settling_times(*waveform(1e-6, 1e-6, full_scale=0.7))
        narrow = settle.settling_times(*waveform(1e-6, 1e-6, full_scale=0.35))
        self.assertAlmostEqual((narrow[0] - wide[0]) * 1e6, np.log(2.0), delta=0.01)

    def test_worst_edge_both_orders(self):
        slow_up = settle.settling_times(*waveform(2e-6, 1e-6))
        slow_down = settle.settling_times(*waveform(1e-6, 2e-6))
        self.assertGreater(slow_up[0], slow_up[1])
        self.assertGreater(slow_down[1], slow_down[0])
        for times in (slow_up, slow_down):
            self.assertAlmostEqual(max(times) * 1e6, 2 * np.log(1000.0), delta=0.02)

    def test_never_settles_fails(self):
        # a 10 us time constant is still 0.35 V * exp(-29.4/10) = 18 mV off at the window end
        with self.assertRaises(settle.SettleError):
            settle.settling_times(*waveform(10e-6, 1e-6))

    def test_no_step_fails(self):
        time, output, control, full_scale = waveform(1e-6, 1e-6)
        with self.assertRaises(settle.SettleError):
            settle.settling_times(time, np.zeros_like(output), control, full_scale)
        with self.assertRaises(settle.SettleError):
            settle.settling_times(time, output, np.zeros_like(control), full_scale)

    def test_files_and_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            good = os.path.join(folder, "good.dat")
            bad = os.path.join(folder, "bad.dat")
            write(good, *waveform(1e-6, 2e-6))
            with open(bad, "w") as handle:
                handle.write("0 1\n")
            self.assertEqual(settle.main(["t_settle_us", good]), 0)
            self.assertEqual(settle.main(["t_settle_us", bad]), 1)
            self.assertEqual(settle.main(["t_settle_us", os.path.join(folder, "missing.dat")]), 1)


if __name__ == "__main__":
    unittest.main()
