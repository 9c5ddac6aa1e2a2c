import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from dsmeas import startup

HEADER = ["time", "v(en)", "v(xdut.vbp)", "v(xdut.vbpc)", "v(xdut.vcm)", "v(outp)", "v(outn)"]


def first_order(time, start, delay, tau, initial, final):
    """Exponential approach that begins delay after start."""
    shifted = np.clip(time - start - delay, 0.0, None)
    return final + (initial - final) * np.exp(-shifted / tau)


def band_time(delay, tau, initial, final):
    """Exact time after start at which a first-order approach enters the settling band."""
    band = max(0.01 * abs(final), 2e-3)
    return delay + tau * np.log(abs(initial - final) / band)


class StartupTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "startup.dat")
        self.time = np.linspace(0.0, 150e-6, 15001)
        self.start = 5e-6

    def tearDown(self):
        self.folder.cleanup()

    def write(self, columns, header=HEADER):
        with open(self.path, "w") as handle:
            handle.write(" ".join(header) + "\n")
            for row in zip(*columns):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")

    def stimulus(self, vbp_tau=4e-6, vcm_tau=1e-6, outp_tau=2e-6, outn_tau=2e-6):
        enable = np.where(self.time < self.start, 0.0, 1.2)
        vbp = first_order(self.time, self.start, 0.0, vbp_tau, 1.2, 0.75)
        vbpc = first_order(self.time, self.start, 0.0, 1e-6, 1.2, 0.45)
        vcm = first_order(self.time, self.start, 0.0, vcm_tau, 0.0, 0.6)
        outp = first_order(self.time, self.start, 0.0, outp_tau, 0.0, 0.62)
        outn = first_order(self.time, self.start, 0.0, outn_tau, 0.0, 0.58)
        return [self.time, enable, vbp, vbpc, vcm, outp, outn]

    def test_known_time(self):
        self.write(self.stimulus())
        figures = startup.measure(self.path)
        self.assertAlmostEqual(figures["t_vbp_us"], band_time(0.0, 4e-6, 1.2, 0.75) * 1e6, delta=0.02)
        self.assertAlmostEqual(figures["t_vcm_us"], band_time(0.0, 1e-6, 0.0, 0.6) * 1e6, delta=0.02)
        self.assertAlmostEqual(figures["t_bias_us"], figures["t_vbp_us"])
        self.assertAlmostEqual(figures["vcm_final_v"], 0.6, places=6)

    def test_counted_from_enable(self):
        self.start = 25e-6
        self.write(self.stimulus())
        figures = startup.measure(self.path)
        self.assertAlmostEqual(figures["t_vbp_us"], band_time(0.0, 4e-6, 1.2, 0.75) * 1e6, delta=0.02)

    def test_latest_signal_wins_both_orders(self):
        self.write(self.stimulus(vbp_tau=2e-6, vcm_tau=6e-6))
        slow_vcm = startup.measure(self.path)
        self.assertAlmostEqual(slow_vcm["t_bias_us"], slow_vcm["t_vcm_us"])
        self.assertGreater(slow_vcm["t_vcm_us"], slow_vcm["t_vbp_us"])
        self.write(self.stimulus(vbp_tau=6e-6, vcm_tau=2e-6))
        slow_vbp = startup.measure(self.path)
        self.assertAlmostEqual(slow_vbp["t_bias_us"], slow_vbp["t_vbp_us"])
        self.assertGreater(slow_vbp["t_vbp_us"], slow_vbp["t_vcm_us"])

    def test_common_mode_averages_outputs(self):
        # OUTP slow and OUTN fast in opposite directions: the average must follow the mean
        columns = self.stimulus()
        outp = first_order(self.time, self.start, 0.0, 8e-6, 0.0, 0.62)
        outn = first_order(self.time, self.start, 0.0, 8e-6, 0.0, 0.58)
        columns[5], columns[6] = outp, outn
        self.write(columns)
        figures = startup.measure(self.path)
        self.assertAlmostEqual(figures["t_outcm_us"], band_time(0.0, 8e-6, 0.0, 0.6) * 1e6, delta=0.02)
        self.assertAlmostEqual(figures["t_bias_us"], figures["t_outcm_us"])

    def test_late_glitch_counts(self):
        columns = self.stimulus()
        vcm = columns[4].copy()
        vcm[(self.time > 60e-6) & (self.time < 61e-6)] += 0.05
        columns[4] = vcm
        self.write(columns)
        figures = startup.measure(self.path)
        self.assertAlmostEqual(figures["t_vcm_us"], 61.0 - 5.0, delta=0.05)

    def test_absolute_band_for_small_signals(self):
        # a 0.1 V final value settles to 2 mV, not to 1 mV
        columns = self.stimulus()
        columns[3] = first_order(self.time, self.start, 0.0, 1e-6, 1.2, 0.1)
        self.write(columns)
        figures = startup.measure(self.path)
        self.assertAlmostEqual(figures["t_vbpc_us"], band_time(0.0, 1e-6, 1.2, 0.1) * 1e6, delta=0.02)

    def test_never_settles(self):
        columns = self.stimulus()
        columns[2] = 0.75 + 0.1 * np.sin(2 * np.pi * self.time / 10e-6)
        self.write(columns)
        with self.assertRaises(startup.MeasurementError):
            startup.measure(self.path)

    def test_missing_file(self):
        with self.assertRaises(startup.MeasurementError):
            startup.measure(os.path.join(self.folder.name, "absent.dat"))

    def test_garbled_file(self):
        self.write(self.stimulus())
        with open(self.path, "a") as handle:
            handle.write("1.5e-4 1.2 0.75 garbage 0.6 0.62 0.58\n")
        with self.assertRaises(startup.MeasurementError):
            startup.measure(self.path)

    def test_missing_column(self):
        columns = self.stimulus()
        self.write(columns[:6], HEADER[:6])
        with self.assertRaises(startup.MeasurementError):
            startup.measure(self.path)

    def test_enable_high_from_start_counts_from_zero(self):
        self.start = 0.0
        columns = self.stimulus()
        columns[1] = np.full_like(self.time, 1.2)
        self.write(columns)
        figures = startup.measure(self.path)
        self.assertAlmostEqual(figures["t_vbp_us"], band_time(0.0, 4e-6, 1.2, 0.75) * 1e6, delta=0.02)

    def test_enable_high_then_low_fails(self):
        columns = self.stimulus()
        columns[1] = np.where(self.time < 50e-6, 1.2, 0.0)
        columns[1][-1] = 1.2
        self.write(columns)
        with self.assertRaises(startup.MeasurementError):
            startup.measure(self.path)

    def test_common_mode_errors_known(self):
        # a stage settled at the wrong point: VCM at 0.27 V and the outputs at 0.37 and 0.41 V
        columns = self.stimulus()
        columns[4] = first_order(self.time, self.start, 0.0, 1e-6, 0.0, 0.27)
        columns[5] = first_order(self.time, self.start, 0.0, 2e-6, 0.0, 0.37)
        columns[6] = first_order(self.time, self.start, 0.0, 2e-6, 0.0, 0.41)
        self.write(columns)
        figures = startup.measure(self.path)
        self.assertAlmostEqual(figures["vcm_error_mv"], 330.0, delta=0.01)
        self.assertAlmostEqual(figures["outcm_error_mv"], 210.0, delta=0.01)

    def test_common_mode_error_above_and_below(self):
        for vcm, error in ((0.61, 10.0), (0.58, 20.0)):
            columns = self.stimulus()
            columns[4] = first_order(self.time, self.start, 0.0, 1e-6, 0.0, vcm)
            self.write(columns)
            self.assertAlmostEqual(startup.measure(self.path)["vcm_error_mv"], error, delta=0.01)

    def test_enable_never_rises(self):
        columns = self.stimulus()
        columns[1] = np.zeros_like(self.time)
        self.write(columns)
        with self.assertRaises(startup.MeasurementError):
            startup.measure(self.path)

    def test_script_fails_without_data(self):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name,
                           PYTHONPATH=os.path.join(os.path.dirname(__file__), "..", "tools"))
        result = subprocess.run([sys.executable, "-m", "dsmeas.startup"], env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("t_bias_us", result.stdout)


if __name__ == "__main__":
    unittest.main()
