import math
import os
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from dsmeas import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.txt")
DRIFT = os.path.join(ROOT, "tests", "cases", "model_drift.txt")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("ds_random_pkg.sv", "ds_stimulus_model.sv", "tb_codes.sv")]
DRIFT_SOURCES = ["model/ds_random_pkg.sv", "model/ds_stimulus_model.sv", "tests/model/tb_drift.sv"]
EDGES = (0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 32.6)


def edited(lines, noise=None, drift=None):
    """Parameter lines with noise_RANGE and the drift_RANGE bands replaced: noise as {upper: V},
    drift as {upper: {band: V}}, every band not given at zero."""
    result = []
    for line in lines:
        fields = line.split()
        if noise is not None and fields and fields[0] in ("noise_upper", "noise_lower"):
            line = f"{fields[0]} {noise.get(fields[0] == 'noise_upper', 0.0):.6e}"
        elif drift is not None and fields and fields[0] in ("drift_upper", "drift_lower"):
            band = EDGES.index(float(fields[1]))
            line = f"{fields[0]} {fields[1]} {fields[2]} {drift.get(fields[0] == 'drift_upper', {}).get(band, 0.0):.6e}"
        result.append(line)
    return result


def time_constant(band):
    return 1 / (2 * math.pi * math.sqrt(EDGES[band] * EDGES[band + 1]))


def deviations(path):
    """V_diff of a tb_drift run less the mean at each of its two codes."""
    data = np.loadtxt(path)
    values = data[:, 2].copy()
    for code in (16, 17):
        chosen = data[:, 1] == code
        values[chosen] -= values[chosen].mean()
    return values


def correlation(values, lag):
    return float(np.mean(values[:-lag] * values[lag:]) / np.mean(values * values))

# range, T, fine code F, configuration j, D and the ideal V_diff: 21.875 kOhm (upper) or 10.9375 kOhm
# (lower) times I_diff
CODES = [
    (1, "00000000ffffffff", 16, 0, 4, 0.0),
    (1, "0000000000000000", 0, 0, 0, -73 * 250e-9 * 21.875e3),
    (1, "ffffffffffffffff", 63, 0, 7, (73 - 2 / 32) * 250e-9 * 21.875e3),
    (0, "ffffffffffffffff", 63, 0, 7, (73 - 2 / 32) * 250e-9 * 10.9375e3),
    (1, "00000000ffffffff", 17, 0, 4, 2 * 7.8125e-9 * 21.875e3),
    (1, "00000001ffffffff", 0, 0, 4, 250e-9 * 21.875e3),
    (1, "80000000ffffffff", 16, 0, 5, 4 * 250e-9 * 21.875e3),
    (1, "00000000ffffffff", 17, 3, 4, 2 * 7.8125e-9 * 21.875e3),
    (1, "ffffffffffffffff", 63, 5, 7, (73 - 2 / 32) * 250e-9 * 21.875e3),
    (0, "00000000ffffffff", 1, 2, 4, -30 * 7.8125e-9 * 10.9375e3),
]


class StimulusModelTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.image = os.path.join(self.folder, "tb_codes.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_codes", "-o", self.image, *SOURCES], check=True,
                       capture_output=True)
        self.codes = os.path.join(self.folder, "codes.txt")
        with open(self.codes, "w") as handle:
            handle.write("".join(f"{r} {t} {model.fine_elements(f, j):016x} {d}\n" for r, t, f, j, d, _ in CODES))

    def run_model(self, parameters):
        out = os.path.join(self.folder, "out.txt")
        result = subprocess.run(["vvp", "-n", self.image, f"+stimulus={parameters}", f"+codes={self.codes}",
                                 f"+out={out}", "+stimulus_quiet"], capture_output=True, text=True)
        failed = result.returncode != 0 or "FATAL" in (result.stdout + result.stderr).upper()
        if failed:
            return failed, []
        with open(out) as handle:
            return failed, [float(line.split()[-1]) for line in handle]

    def test_ideal_known_voltages(self):
        failed, voltages = self.run_model(IDEAL)
        self.assertFalse(failed)
        self.assertEqual(len(voltages), len(CODES))
        for (_, _, _, _, _, expected), found in zip(CODES, voltages):
            self.assertAlmostEqual(found, expected, delta=1e-7)

    def test_one_element_high_follows_the_rotation(self):
        # element 16 is place 0 (bit 0) under configuration 2 and place 16 (bit 4) under 0, so at
        # fine code 1 it is in SUMP under the first and in SUMN under the second
        path = self.garbled(lambda lines: [line.replace("7.8125e-09", "8.203125e-09") if line.startswith("element16 ")
                                           else line for line in lines])
        with open(self.codes, "w") as handle:
            handle.write("".join(f"1 00000000ffffffff {model.fine_elements(1, j):016x} 4\n" for j in (2, 0)))
        failed, (rotated, static) = self.run_model(path)
        self.assertFalse(failed)
        self.assertAlmostEqual((rotated - static) / (2 * 0.05 * 7.8125e-9 * 21.875e3), 1.0, delta=1e-6)

    def garbled(self, edit):
        with open(IDEAL) as handle:
            lines = handle.read().splitlines()
        path = os.path.join(self.folder, "garbled.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(edit(lines)) + "\n")
        return path

    def test_short_or_garbled_file_fails(self):
        edits = [
            lambda lines: [line for line in lines if not line.startswith("unit63 ")],
            lambda lines: lines + ["fine2 1e-9"],
            lambda lines: [line for line in lines if not line.startswith("element63 ")],
            lambda lines: lines + ["element64 7.8e-9"],
            lambda lines: lines + ["element12 7.8e-9"],
            lambda lines: [line for line in lines if not line.startswith("fine_unsteered ")],
            lambda lines: [line.replace("element5 ", "element05 ") for line in lines],
            lambda lines: [line.replace("unit7 ", "unit7x ") for line in lines],
            lambda lines: [line.replace("2.5e-07", "2.5e-07 3") if line.startswith("unit9 ") else line
                           for line in lines],
            lambda lines: [line for line in lines if not line.startswith("curve_lower")],
            lambda lines: lines[:20],
            lambda lines: [line for line in lines if not line.startswith("drift_lower 1 3 ")],
            lambda lines: lines + ["drift_upper 0.3 1 0"],
            lambda lines: [line.replace("drift_upper 3 10 ", "drift_upper 10 3 ") for line in lines],
            lambda lines: [line.replace("drift_upper 0.03 0.1 ", "drift_upper 30 100 ") for line in lines],
            lambda lines: [line.replace("drift_lower 10 32.6 0", "drift_lower 10 32.6") for line in lines],
            lambda lines: [line.replace("drift_lower 0.1 0.3 0", "drift_lower 0.1 0.3 0 1") for line in lines],
            lambda lines: [line.replace("drift_upper 0.3 1 0", "drift_upper 0.3 1 -1e-6") for line in lines],
            lambda lines: [line.replace("drift_upper 1 3 0", "drift_upper 1 3 x") for line in lines],
            lambda lines: [line.replace("drift_upper ", "drift_middle ") for line in lines],
        ]
        for edit in edits:
            failed, _ = self.run_model(self.garbled(edit))
            self.assertTrue(failed)
        failed, _ = self.run_model(os.path.join(self.folder, "missing.txt"))
        self.assertTrue(failed)


class DriftTest(unittest.TestCase):
    """The noise terms in time, in the Verilator build that the model bench uses."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.image = model.compile_model(cls.folder, "tb_drift", DRIFT_SOURCES)
        with open(IDEAL) as handle:
            cls.lines = handle.read().splitlines()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def parameters(self, name, noise=None, drift=None):
        path = os.path.join(self.folder, f"{name}.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(edited(self.lines, noise, drift)) + "\n")
        return path

    def run_drift(self, parameters, samples, step_us, seed=1, image=None, extra=()):
        out = os.path.join(self.folder, f"drift_{seed}.txt")
        if os.path.exists(out):
            os.remove(out)
        command = ["vvp", "-n", image] if image else [self.image]
        result = subprocess.run([*command, f"+stimulus={parameters}", f"+out={out}", f"+samples={samples}",
                                 f"+step_us={step_us}", f"+stimulus_seed={seed}", *extra],
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in text.upper() or f"tb_drift: {samples} samples" not in text:
            return None
        return out

    def test_fast_band_variance_and_time_constant(self):
        # 3 to 10 Hz: tau = 29.1 ms, sampled every 1 ms for 60 s; the lower range holds another band
        path = self.parameters("fast_band", drift={1: {4: 100e-6}, 0: {0: 300e-6}})
        values = deviations(self.run_drift(path, 60000, 1000))
        self.assertAlmostEqual(np.var(values) / 1e-8, 1.0, delta=0.15)
        lag = round(time_constant(4) / 1e-3)
        self.assertAlmostEqual(correlation(values, lag), math.exp(-1), delta=0.07)

    def test_slow_band_on_the_lower_range(self):
        # 0.03 to 0.1 Hz: tau = 2.91 s, sampled every 20 ms for 4000 s
        path = self.parameters("slow_band", drift={0: {0: 50e-6}, 1: {5: 300e-6}})
        values = deviations(self.run_drift(path, 200000, 20000, extra=["+lower"]))
        self.assertAlmostEqual(np.var(values) / 2.5e-9, 1.0, delta=0.2)
        lag = round(time_constant(0) / 20e-3)
        self.assertAlmostEqual(correlation(values, lag), math.exp(-1), delta=0.08)

    def test_bands_add_in_power(self):
        rms = {band: (10 + 5 * band) * 1e-6 for band in range(6)}
        path = self.parameters("all_bands", drift={1: rms})
        values = deviations(self.run_drift(path, 200000, 20000))
        total = sum(value ** 2 for value in rms.values())
        self.assertAlmostEqual(np.var(values) / total, 1.0, delta=0.15)

    def test_fast_noise_is_fresh_each_sample(self):
        path = self.parameters("white", noise={1: 100e-6})
        values = deviations(self.run_drift(path, 20000, 20))
        self.assertAlmostEqual(np.std(values) / 100e-6, 1.0, delta=0.05)
        self.assertLess(abs(correlation(values, 1)), 0.05)

    def test_seeds_differ_and_off_switches(self):
        first = np.loadtxt(self.run_drift(DRIFT, 2000, 1000, seed=1))
        second = np.loadtxt(self.run_drift(DRIFT, 2000, 1000, seed=2))
        self.assertGreater(np.std(first[:, 2] - second[:, 2]), 1e-5)
        path = self.parameters("drift_only", drift={1: {band: 20e-6 for band in range(6)}})
        first = deviations(self.run_drift(path, 2000, 1000, seed=1))
        second = deviations(self.run_drift(path, 2000, 1000, seed=2))
        self.assertGreater(np.std(first - second), 5e-6)
        for extra in (["+stimulus_no_drift"], ["+stimulus_quiet"]):
            self.assertLess(np.max(np.abs(deviations(self.run_drift(path, 2000, 1000, extra=extra)))), 1e-15)

    def test_icarus_gives_the_same_draws(self):
        image = os.path.join(self.folder, "tb_drift.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_drift", "-o", image,
                        *[os.path.join(ROOT, source) for source in DRIFT_SOURCES]], check=True, capture_output=True)
        icarus = [np.loadtxt(self.run_drift(DRIFT, 2000, 1000, seed=seed, image=image)) for seed in (1, 2)]
        verilator = np.loadtxt(self.run_drift(DRIFT, 2000, 1000, seed=1))
        self.assertGreater(np.std(icarus[0][:, 2] - icarus[1][:, 2]), 1e-5)
        np.testing.assert_allclose(icarus[0][:, 2], verilator[:, 2], rtol=0, atol=1e-12)

    def test_missing_or_garbled_drift_fails(self):
        self.assertIsNotNone(self.run_drift(IDEAL, 10, 1000))
        for name, edit in (("missing", lambda line: not line.startswith("drift_upper 10 ")),
                           ("garbled", lambda line: True)):
            lines = [line for line in self.lines if edit(line)]
            if name == "garbled":
                lines = [line.replace("drift_lower 0.3 1 0", "drift_lower 0.3 1") for line in lines]
            path = os.path.join(self.folder, f"{name}.txt")
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            self.assertIsNone(self.run_drift(path, 10, 1000))


if __name__ == "__main__":
    unittest.main()
