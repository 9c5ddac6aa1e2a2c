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


class FineElementTest(unittest.TestCase):
    def test_bit_of_each_place(self):
        expected = [0] + [1] * 2 + [2] * 4 + [3] * 8 + [4] * 16 + [5] * 32
        self.assertEqual([model.fine_bit(place) for place in range(63)], expected[:63])
        self.assertIsNone(model.fine_bit(63))
        with self.assertRaises(model.ModelError):
            model.fine_bit(64)

    def test_static_order(self):
        self.assertEqual(model.fine_elements(1), 1)
        self.assertEqual(model.fine_elements(2), 0b110)
        self.assertEqual(model.fine_elements(32), ((1 << 32) - 1) << 31)
        self.assertEqual(model.fine_elements(63), (1 << 63) - 1)

    def test_rotation_moves_every_place_by_8j(self):
        self.assertEqual(model.fine_elements(1, 1), 1 << 8)
        self.assertEqual(model.fine_elements(63, 7), ((1 << 64) - 1) ^ (1 << 55))
        for configuration in range(8):
            for code in (1, 17, 32, 63):
                mask = model.fine_elements(code, configuration)
                self.assertEqual(bin(mask).count("1"), code)
                shift = 8 * configuration
                self.assertEqual(((mask >> shift) | (mask << (64 - shift))) & ((1 << 64) - 1), model.fine_elements(code))

    def test_out_of_range(self):
        for code, configuration in ((64, 0), (-1, 0), (5, 8)):
            with self.assertRaises(model.ModelError):
                model.fine_elements(code, configuration)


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


class FineRotationRecordTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        with open(IDEAL) as handle:
            self.lines = handle.read().splitlines()

    def parameters(self, edit):
        return casefiles.write_text(self, "\n".join(edit(line) for line in self.lines) + "\n")

    def read(self, path):
        return model.read_elements(path)

    def test_ideal_span_known_answer(self):
        # every element 1% low and 0.01 nA unsteered: the span is scaled to exactly two units
        path = self.parameters(lambda line: line.replace("7.8125e-09", "7.734375e-09")
                               .replace("fine_unsteered 0", "fine_unsteered 1e-11"))
        self.assertAlmostEqual(model.fine_span_pct(path), 100 * (64 * 7.734375e-9 + 1e-11) / 500e-9 - 100, places=9)
        ideal = model.edited_elements(path, os.path.join(self.folder.name, "span.txt"), scale="span")
        elements, unsteered, unit = self.read(ideal)
        self.assertAlmostEqual(sum(elements.values()) + unsteered, 2 * unit, delta=1e-17)
        self.assertAlmostEqual(elements[7] / elements[8], 1.0, places=9)
        self.assertAlmostEqual(model.fine_span_pct(ideal), 0.0, places=6)

    def test_one_element_high(self):
        high = model.edited_elements(IDEAL, os.path.join(self.folder.name, "high.txt"), element=40, factor=1.05)
        elements, unsteered, _ = self.read(high)
        self.assertAlmostEqual(elements[40], 1.05 * 7.8125e-9, delta=1e-18)
        self.assertEqual([value for index, value in elements.items() if index != 40], [7.8125e-09] * 63)
        self.assertEqual(unsteered, 0.0)

    def test_fine_inl_known_answer(self):
        self.assertLess(max(model.fine_inl_steps(IDEAL).values()), 1e-9)
        # element 0 is bit 0 in the static order: 10% high, code 1 reads 1.1 elements against a
        # line of 63.1 / 63 a code
        high = model.edited_elements(IDEAL, os.path.join(self.folder.name, "high.txt"), element=0, factor=1.1)
        inl = model.fine_inl_steps(high)
        step = 63.1 / 63
        self.assertAlmostEqual(inl["static"], (1.1 - step) / step, places=9)
        self.assertLess(inl["rotated"], inl["static"] / 4)
        self.assertLess(inl["quick"], inl["static"])

    def test_missing_or_garbled_elements_fail(self):
        for edit in (lambda line: "" if line.startswith("element63 ") else line,
                     lambda line: line + "\nelement3 7.8e-9" if line.startswith("element3 ") else line,
                     lambda line: line.replace("element9 7.8125e-09", "element9 x"),
                     lambda line: "" if line.startswith("fine_unsteered") else line,
                     lambda line: line.replace("element12 ", "element_12 ")):
            with self.assertRaises(model.ModelError):
                self.read(self.parameters(edit))

    def test_static_copy_keeps_the_order(self):
        path = model.static_controller(self.folder.name)
        with open(path) as handle:
            text = handle.read()
        self.assertNotIn(model.STATIC_FROM, text)
        self.assertEqual(text.count(model.STATIC_TO), 1)

    def test_sample_folders(self):
        run = self.folder.name
        for sample in (2, 10):
            os.makedirs(os.path.join(run, f"slow_sample_{sample}", "blocks"))
            open(os.path.join(run, f"slow_sample_{sample}", "blocks", "stimulus.txt"), "w").close()
        os.makedirs(os.path.join(run, "fine_rotation"))
        self.assertEqual(list(model.sample_folders(run)), [2, 10])
        os.makedirs(os.path.join(run, "slow_sample_3"))
        with self.assertRaises(model.ModelError):
            model.sample_folders(run)
        with self.assertRaises(model.ModelError):
            model.sample_folders(os.path.join(run, "none"))

    def test_record(self):
        inl = {"static": 0.067, "rotated": 0.0069, "quick": 0.0156}
        rows = [{"sample": 1, "span_pct": -0.12, "rotated_built": {1: 0.2, 0: -0.25}, "static_built": {1: 0.3, 0: 0.28},
                 "rotated_span_ideal": {1: 0.19, 0: 0.2}, "static_span_ideal": {1: -0.31, 0: 0.1}, "inl": inl},
                {"sample": 2, "span_pct": 0.05, "rotated_built": {1: 0.1, 0: 0.15}, "static_built": {1: -0.4, 0: 0.2},
                 "rotated_span_ideal": {1: 0.11, 0: -0.12}, "static_span_ideal": {1: 0.2, 0: 0.3}, "inl": inl}]
        single = {"inl": inl, "rotated_ideal": {1: 0.01, 0: -0.02}, "static_ideal": {1: 0.01, 0: -0.02},
                  "rotated_high": {1: 0.015, 0: -0.02}, "static_high": {1: 0.05, 0: -0.03}}
        text = model.fine_rotation_record(rows, single, "`make fine-rotation`", 4)
        self.assertIn("| 1 | -0.120 | -0.250 | +0.300 | +0.200 | -0.310 |", text)
        self.assertIn("| mean of size | | 0.200 | 0.350 | 0.160 | 0.305 |", text)
        self.assertIn("| lower | -0.250 | +0.280 | +0.200 | +0.300 |", text)
        self.assertIn("| upper | +0.200 | -0.400 | +0.190 | -0.310 |", text)
        self.assertIn("| 2 | 0.067 | 0.007 | 0.016 |", text)
        self.assertIn("| element 40 5% high | -0.020 | +0.050 |", text)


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
