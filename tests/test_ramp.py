import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from dsmeas import ramp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.08
PERIOD = 20e-6
STEP = 0.05e-6
# first dither line among the code lines, after 64 units and 64 fine elements
DITHER = 128


def first_order(time, start, tau, initial, final):
    shifted = np.clip(time - start, 0.0, None)
    return final + (initial - final) * np.exp(-shifted / tau)


def band_time(tau, initial, final):
    """Exact time after the ramp at which a first-order approach enters the startup band."""
    band = max(0.01 * abs(final), 2e-3)
    return tau * np.log(abs(initial - final) / band)


class RampTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "ramp.dat")
        self.time = np.round(np.arange(0.0, 200e-6 + STEP / 2, STEP), 12)
        self.ramp_end = 10e-6 * ramp.RAMP_FRACTION
        self.ready_edges = [(40e-6, 1)]
        # parked from 5 us, the first trial 3 ns after the sixth edge after READY (150 us)
        self.trials = [150.003e-6, 170.003e-6]
        self.parked_from = 5e-6
        self.taus = {"vbp": 4e-6, "vbpc": 2e-6, "vcm": 6e-6, "outcm": 8e-6}
        self.out_final = 0.6

    def tearDown(self):
        self.folder.cleanup()

    def columns(self):
        time = self.time
        supply = np.minimum(time / 10e-6, 1.0) * VDD
        clock = np.where(((time - 10e-6) % PERIOD < PERIOD / 2) & (time >= 10e-6), VDD, 0.0)
        ready = np.zeros_like(time)
        for moment, value in self.ready_edges:
            ready[time >= moment] = VDD * value
        vbp = first_order(time, 10e-6, self.taus["vbp"], 0.0, 0.75)
        vbpc = first_order(time, 10e-6, self.taus["vbpc"], 0.0, 0.45)
        vcm = first_order(time, 10e-6, self.taus["vcm"], 0.0, 0.6)
        outcm = first_order(time, 10e-6, self.taus["outcm"], 0.0, self.out_final)
        codes = np.zeros((len(time), len(ramp.CODE_LINES)))
        codes[time >= self.parked_from] = ramp.PARKED * VDD
        for number, moment in enumerate(self.trials):
            trial = ramp.PARKED.copy()
            trial[DITHER:] = [number % 2, 0, 0]
            codes[time >= moment] = trial * VDD
        names = ["time", ramp.SUPPLY, ramp.CLOCK, ramp.READY, "v(xdut.xstimulus.vbp)", "v(xdut.xstimulus.vbpc)",
                 "v(xdut.xstimulus.vcm)", "v(outp)", "v(outn)"] + ramp.CODE_LINES
        data = np.column_stack([time, supply, clock, ready, vbp, vbpc, vcm, outcm + 0.02, outcm - 0.02, codes])
        return names, data

    def write(self, names=None, data=None):
        if names is None:
            names, data = self.columns()
        np.savetxt(self.path, data, fmt="%.12e", header=" ".join(names), comments="")

    def test_known_answer(self):
        self.write()
        figures = ramp.measure(self.path)
        self.assertEqual(figures["early_trials"], 0)
        self.assertAlmostEqual(figures["t_outcm_us"], band_time(8e-6, 0.0, 0.6) * 1e6 + 0.01, delta=0.03)
        self.assertAlmostEqual(figures["t_vbp_us"], band_time(4e-6, 0.0, 0.75) * 1e6 + 0.01, delta=0.03)
        self.assertAlmostEqual(figures["t_settle_us"], figures["t_outcm_us"])
        self.assertAlmostEqual(figures["t_ready_us"], 30.01, delta=0.03)
        self.assertAlmostEqual(figures["t_first_trial_us"], 140.06, delta=0.01)
        self.assertAlmostEqual(figures["outcm_final_v"], 0.6, places=4)

    def test_worst_signal_in_both_orders(self):
        self.taus["vbp"], self.taus["outcm"] = 9e-6, 3e-6
        self.write()
        first = ramp.measure(self.path)
        self.assertAlmostEqual(first["t_settle_us"], first["t_vbp_us"])
        self.assertAlmostEqual(first["t_vbp_us"], band_time(9e-6, 0.0, 0.75) * 1e6 + 0.01, delta=0.03)
        self.taus["vbp"], self.taus["outcm"] = 3e-6, 9e-6
        self.write()
        second = ramp.measure(self.path)
        self.assertAlmostEqual(second["t_settle_us"], second["t_outcm_us"])
        self.assertGreater(second["t_outcm_us"], 2 * second["t_vbp_us"])

    def test_early_trials_counted(self):
        # one trial in the idle wait, one on the fifth edge, and the proper one on the sixth
        self.trials = [70.003e-6, 130.003e-6, 150.003e-6, 170.003e-6]
        self.write()
        self.assertEqual(ramp.measure(self.path)["early_trials"], 2)
        self.trials = [130.003e-6, 150.003e-6]
        self.write()
        self.assertEqual(ramp.measure(self.path)["early_trials"], 1)

    def test_wait_counted_from_the_last_rise_of_ready(self):
        self.ready_edges = [(20e-6, 1), (25e-6, 0), (40e-6, 1)]
        self.trials = [140.003e-6, 150.003e-6]
        self.write()
        self.assertEqual(ramp.measure(self.path)["early_trials"], 1)
        # READY rising after the edge at 50 us moves the whole wait by a period
        self.ready_edges = [(55e-6, 1)]
        self.trials = [150.003e-6, 170.003e-6]
        self.write()
        self.assertEqual(ramp.measure(self.path)["early_trials"], 1)

    def test_lines_switching_a_sample_apart_are_one_trial(self):
        names, data = self.columns()
        index = np.searchsorted(self.time, 70e-6)
        data[index, 1 + 8 + DITHER] = VDD
        data[index + 1:index + 5, 1 + 8 + DITHER] = VDD
        data[index + 1:index + 5, 1 + 8 + 63] = VDD
        self.write(names, data)
        self.assertEqual(ramp.measure(self.path)["early_trials"], 1)

    def test_stage_resting_in_the_stray_state(self):
        self.out_final = 0.27
        self.write()
        with self.assertRaisesRegex(ramp.MeasurementError, "has not started"):
            ramp.measure(self.path)

    def test_signal_still_moving_at_the_first_trial(self):
        self.taus["vcm"] = 60e-6
        self.write()
        with self.assertRaises(ramp.MeasurementError):
            ramp.measure(self.path)

    def test_ready_never_rises_or_ends_low(self):
        for edges in [[], [(40e-6, 1), (60e-6, 0)]]:
            self.ready_edges = edges
            self.write()
            with self.subTest(edges=edges), self.assertRaises(ramp.MeasurementError):
                ramp.measure(self.path)

    def test_controller_that_never_starts(self):
        self.trials = []
        self.write()
        with self.assertRaisesRegex(ramp.MeasurementError, "never started"):
            ramp.measure(self.path)

    def test_arrays_never_parked(self):
        self.parked_from = 300e-6
        self.write()
        with self.assertRaisesRegex(ramp.MeasurementError, "never parked"):
            ramp.measure(self.path)

    def test_run_ends_inside_the_wait(self):
        self.time = self.time[self.time < 140e-6]
        self.trials = []
        self.write()
        with self.assertRaises(ramp.MeasurementError):
            ramp.measure(self.path)

    def test_missing_or_garbled_input(self):
        names, data = self.columns()
        self.write(names[:-1], data[:, :-1])
        with self.assertRaisesRegex(ramp.MeasurementError, "no column"):
            ramp.measure(self.path)
        with open(self.path, "w") as handle:
            handle.write(" ".join(names) + "\n1 2 3\n")
        with self.assertRaises(Exception):
            ramp.measure(self.path)
        with self.assertRaises(Exception):
            ramp.measure(os.path.join(self.folder.name, "none.dat"))

    def test_idle_cycles_follow_the_controller(self):
        with open(os.path.join(ROOT, "rtl", "ds_controller.sv")) as handle:
            found = re.search(r"parameter int IDLE_CYCLES = (\d+)", handle.read())
        self.assertIsNotNone(found)
        self.assertEqual(int(found[1]), ramp.IDLE_CYCLES)

    def test_command_without_a_run_prints_no_figure(self):
        environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "tools"))
        environment.pop("SIGNOFF_DIR", None)
        result = subprocess.run([sys.executable, "-m", "dsmeas.ramp"], capture_output=True, text=True,
                                env=environment)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("=", result.stdout)


if __name__ == "__main__":
    unittest.main()
