import os
import shutil
import subprocess
import tempfile
import unittest

from dsmeas import model

import casefiles

DRIFT = os.path.join(model.ROOT, "tests", "cases", "model_drift.txt")
IDEAL = os.path.join(model.ROOT, "tests", "cases", "model_ideal.txt")


def sums_of(transitions, gain=64 * 1.43, offset=20000.0):
    """Sums that a perfect search would give for the transitions (in LSB), one a k."""
    return {k: [offset + gain * value] for k, value in transitions.items()}


class EstimateTest(unittest.TestCase):
    def test_bow_known_answer(self):
        # INL 0.8 LSB at k = 512, and a gain and offset that the endpoint fit must remove
        transitions = {k: 3.0 + 1.02 * k + 0.8 * (1 - ((k - 512) / 511.0) ** 2) for k in range(1, 1024)}
        estimate = model.estimate_inl(sums_of(transitions))
        self.assertAlmostEqual(estimate[512], 0.8 / 1.02, places=6)
        self.assertAlmostEqual(estimate[1], 0.0, places=9)
        self.assertAlmostEqual(estimate[1023], 0.0, places=9)

    def test_endpoints_by_their_means(self):
        transitions = {k: float(k) for k in range(1, 1024)}
        sums = sums_of(transitions, gain=1.0, offset=0.0)
        sums[1] = [0.0, 2.0]
        sums[1023] = [1022.0, 1024.0]
        self.assertAlmostEqual(model.estimate_inl(sums)[512], 0.0, places=9)
        sums[1] = [0.0, 4.0]
        self.assertLess(model.estimate_inl(sums)[512], -0.5)

    def test_missing_and_reversed_fail(self):
        transitions = {k: float(k) for k in range(1, 1024)}
        sums = sums_of(transitions)
        del sums[300]
        with self.assertRaises(model.ModelError):
            model.estimate_inl(sums)
        reversed_sums = {k: [-value[0]] for k, value in sums_of(transitions).items()}
        with self.assertRaises(model.ModelError):
            model.estimate_inl(reversed_sums)


class TruthTest(unittest.TestCase):
    def test_gain_error_is_no_inl(self):
        self.assertAlmostEqual(model.true_inl([(0, 0.0), (1023, 2.0)])[700], 0.0, places=9)

    def test_missing_code(self):
        truth = model.true_inl([(0, 0.0), (700, 0.5), (701, -0.5), (1023, 0.0)])
        self.assertAlmostEqual(truth[700], 0.5 - 0.0, delta=0.01)
        self.assertAlmostEqual(truth[701] - truth[700], -1.0, places=6)


class WorstTest(unittest.TestCase):
    def test_sign_and_order(self):
        truth = {1: 0.0, 2: 0.0, 3: 0.0}
        for estimate, expected in (({1: 0.1, 2: -0.3, 3: 0.2}, (-0.3, 2)), ({1: 0.3, 2: -0.2, 3: 0.1}, (0.3, 1))):
            error, k = model.worst_error(estimate, truth)
            self.assertAlmostEqual(error, expected[0])
            self.assertEqual(k, expected[1])

    def test_error_is_estimate_minus_truth(self):
        error, _ = model.worst_error({5: 1.0}, {5: 1.25})
        self.assertAlmostEqual(error, -0.25)


class ListTest(unittest.TestCase):
    def test_every_entry_changes_k_or_mode(self):
        entries = model.measurement_list()
        self.assertTrue(all(a != b for a, b in zip(entries, entries[1:])))
        for quick in (0, 1):
            ks = [k for k, mode in entries if mode == quick]
            self.assertEqual(ks.count(1), 8)
            self.assertEqual(ks.count(1023), 8)
            self.assertEqual(sorted(set(ks)), list(range(1, 1024)))
        self.assertEqual(entries.index((1, 1)), len(entries) // 2)

    def test_endpoints_spread_through_the_test(self):
        entries = model.measurement_list()
        for quick in (0, 1):
            ks = [k for k, mode in entries if mode == quick]
            places = [index for index, k in enumerate(ks) if k == 1]
            self.assertEqual(ks[:2], [1, 1023])
            self.assertEqual(ks[-2:], [1, 1023])
            self.assertTrue(all(ks[place + 1] == 1023 for place in places))
            gaps = [b - a for a, b in zip(places, places[1:])]
            self.assertLessEqual(max(gaps) - min(gaps), 1)
            inner = [k for k in ks if k not in (1, 1023)]
            self.assertEqual(inner, list(range(2, 1023)))


class RangeTest(unittest.TestCase):
    def test_seeds_apart(self):
        seen = [seed for base in (1, 2) for index in range(4) for upper in (1, 0)
                for seed in model.seeds(base, index, upper)]
        self.assertEqual(len(seen), len(set(seen)))

    def test_worst_of_each_range(self):
        results = [("bow", 1, (0.2, 5), (0.5, 7)), ("bow", 0, (-0.3, 9), (0.4, 2)),
                   ("random", 1, (-0.25, 3), (-0.6, 1)), ("random", 0, (0.1, 4), (0.3, 8))]
        self.assertAlmostEqual(model.worst_of(results), -0.3)
        self.assertAlmostEqual(model.worst_of(results, 1), -0.25)
        self.assertAlmostEqual(model.worst_of(results, 0), -0.3)
        self.assertAlmostEqual(model.worst_of(results, quick=True), -0.6)
        self.assertAlmostEqual(model.worst_of(results, 0, quick=True), 0.4)
        swapped = [(name, 1 - upper, full, quick) for name, upper, full, quick in results]
        self.assertAlmostEqual(model.worst_of(swapped, 1), -0.3)
        self.assertAlmostEqual(model.worst_of(swapped, 0), -0.25)
        with self.assertRaises(model.ModelError):
            model.worst_of([], 1)


class NoiseFileTest(unittest.TestCase):
    def test_drift_of_the_case(self):
        noise, drift = model.read_noise(DRIFT)
        self.assertAlmostEqual(noise[1], 1.9531e-4)
        self.assertAlmostEqual(noise[0], 1.6846e-4)
        self.assertAlmostEqual(model.drift_rms(drift[1]) / (0.08 * 0.5 / 1024), 1.0, delta=0.002)
        self.assertAlmostEqual(model.drift_rms(drift[0]) / (0.12 * 0.25 / 1024), 1.0, delta=0.002)

    def test_missing_or_garbled_fails(self):
        with open(DRIFT) as handle:
            lines = handle.read().splitlines()
        for edit in (lambda line: not line.startswith("drift_lower 3 "),
                     lambda line: not line.startswith("noise_upper")):
            with self.assertRaises(model.ModelError):
                model.read_noise(casefiles.write_text(self, "\n".join(filter(edit, lines)) + "\n"))
        for old, new in (("drift_upper 1 3 ", "drift_upper 3 1 "), ("drift_upper 1 3 1.5485e-05", "drift_upper 1 3"),
                         ("noise_lower 1.6846e-04", "noise_lower x")):
            text = "\n".join(line.replace(old, new) for line in lines) + "\n"
            with self.assertRaises(model.ModelError):
                model.read_noise(casefiles.write_text(self, text))


class RecordTest(unittest.TestCase):
    def test_noise_floor_record(self):
        noise, drift = model.read_noise(DRIFT)
        rows = [(1, [0.21, -0.35], 0), (2, [-0.18, 0.30], 1)]
        text = model.noise_floor_record(rows, ["bow upper", "bow lower"], noise, drift, "`make model-noise-floor`")
        self.assertIn("| seed | bow upper | bow lower | clipped searches |", text)
        self.assertIn("| 1 | +0.210 | -0.350 | 0 |", text)
        self.assertIn("The worst of all is 0.350 LSB", text)
        self.assertIn("is 0.325 LSB.", text)
        self.assertIn("39.1 uV rms (0.080 LSB) of drift on the upper range", text)
        self.assertIn("29.3 uV rms (0.120 LSB) of drift on the lower range", text)


class ImageTest(unittest.TestCase):
    """The model image under noise, in Verilator as the model bench builds it and in Icarus."""

    ENTRIES = [(k, 0) for _ in range(8) for k in (1, 1023)]

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.verilator = model.compile_model(cls.folder)
        cls.icarus = os.path.join(cls.folder, "tb_model.vvp")
        subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", cls.icarus,
                        *[os.path.join(model.ROOT, source) for source in model.SOURCES]], check=True,
                       capture_output=True)
        with open(DRIFT) as handle:
            lines = handle.read().splitlines()
        cls.drift_only = os.path.join(cls.folder, "drift_only.txt")
        with open(cls.drift_only, "w") as handle:
            handle.write("\n".join(f"{line.split()[0]} 0" if line.startswith("noise_") else line
                                   for line in lines) + "\n")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def sums(self, image, seeds, plusargs, quick=0):
        entries = [(k, quick) for k, _ in self.ENTRIES]
        command = ["vvp", "-n", image] if image.endswith(".vvp") else [image]
        adc_seed, stimulus_seed = seeds
        sums, _ = model.run_measurements(command, self.folder, f"image_{adc_seed}_{stimulus_seed}", entries,
                                         [f"+adc_seed={adc_seed}", f"+stimulus_seed={stimulus_seed}", *plusargs])
        return sums[quick]

    def assert_varies(self, image, plusargs, quick=0):
        first = self.sums(image, (1, 2), plusargs, quick)
        second = self.sums(image, (3, 4), plusargs, quick)
        self.assertNotEqual(first, second, "two seeds gave the same sums")
        for k in (1, 1023):
            self.assertEqual(len(first[k]), 8)
            self.assertGreater(len(set(first[k])), 1, f"the eight sums of T_{k} are all equal")

    def test_verilator_seeds_and_endpoints_vary(self):
        self.assert_varies(self.verilator, [f"+stimulus={DRIFT}", "+stimulus_no_drift"])

    def test_verilator_adc_noise_alone_varies(self):
        self.assert_varies(self.verilator, [f"+stimulus={DRIFT}", "+stimulus_quiet"])

    def test_verilator_drift_alone_varies(self):
        plusargs = [f"+stimulus={self.drift_only}", "+adc_noise_lsb=0"]
        self.assertNotEqual(self.sums(self.verilator, (1, 2), plusargs), self.sums(self.verilator, (1, 4), plusargs))

    def test_quiet_sums_repeat(self):
        sums = self.sums(self.verilator, (1, 2), [f"+stimulus={DRIFT}", "+stimulus_quiet", "+adc_noise_lsb=0"])
        self.assertEqual(len(set(sums[1])), 1)
        self.assertEqual(len(set(sums[1023])), 1)

    def test_icarus_seeds_and_endpoints_vary(self):
        self.assert_varies(self.icarus, [f"+stimulus={DRIFT}", "+stimulus_no_drift"], quick=1)
        self.assert_varies(self.icarus, [f"+stimulus={DRIFT}", "+stimulus_quiet"], quick=1)


class SumsFileTest(unittest.TestCase):
    def write(self, text):
        return casefiles.write_text(self, text, ".txt")

    def test_reads_and_counts_clips(self):
        sums, clipped = model.read_sums(self.write("1 0 20800 0\n1 0 20810 1\n512 1 4000 0\n"))
        self.assertEqual(sums[0][1], [20800, 20810])
        self.assertEqual(sums[1][512], [4000])
        self.assertEqual(clipped, 1)

    def test_garbled_and_missing_fail(self):
        for text in ("1 0 20800\n", "1 0 x 0\n", "1024 0 5 0\n", "5 2 5 0\n"):
            with self.assertRaises(model.ModelError):
                model.read_sums(self.write(text))
        with self.assertRaises(model.ModelError):
            model.read_sums("/nonexistent/sums.txt")


if __name__ == "__main__":
    unittest.main()
