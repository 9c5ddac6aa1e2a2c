import os
import tempfile
import unittest

from dsmeas import sweep


def make_runs(values, figure="cm_error_signed_mv"):
    """A bench folder with one run a (name, value); value None leaves a failed run."""
    root = tempfile.mkdtemp()
    for name, value in values:
        folder = os.path.join(root, name)
        os.makedirs(folder)
        if value is None:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write("doAnalyses: TRAN:  Timestep too small\n")
        else:
            with open(os.path.join(folder, "post.log"), "w") as handle:
                handle.write(f"{figure} = {value}\ncm_error_mv = {abs(value)}\n")
    return root


class RunNameTest(unittest.TestCase):
    def test_corner_parameters_and_sample(self):
        self.assertEqual(sweep.parse_run_name("slow_upper_1.0_sample_12"), ("slow", {"upper": 1.0}, 12))
        self.assertEqual(sweep.parse_run_name("ff_lowv_hot_upper_0"), ("ff_lowv_hot", {"upper": 0.0}, None))
        self.assertEqual(sweep.parse_run_name("tt"), ("tt", {}, None))


class SeedsTest(unittest.TestCase):
    def test_known_statistics(self):
        worst, mean, sigma = sweep.statistics([1.0, -3.0, 2.0])
        self.assertEqual(worst, -3.0)
        self.assertAlmostEqual(mean, 0.0)
        self.assertAlmostEqual(sigma, (14 / 2) ** 0.5)

    def test_worst_keeps_its_sign_in_both_orders(self):
        self.assertEqual(sweep.statistics([-4.0, 2.0])[0], -4.0)
        self.assertEqual(sweep.statistics([2.0, -4.0])[0], -4.0)
        self.assertEqual(sweep.statistics([4.0, -2.0])[0], 4.0)
        self.assertEqual(sweep.statistics([-2.0, 4.0])[0], 4.0)

    def test_report_names_the_worst_seed_and_the_verdict(self):
        runs = sweep.collect(make_runs([("tt_upper_1_sample_1", 3.0), ("tt_upper_1_sample_2", -30.0),
                                        ("slow_upper_1_sample_1", 2.0), ("slow_upper_1_sample_2", 1.0)]))
        text = sweep.seeds_report(runs, "cm_error_signed_mv", 25, "make cm-seeds")
        self.assertIn("| tt upper=1 | 2 | 2 | -30.000 | -13.500 |", text)
        self.assertIn("| 2 | missed |", text)
        self.assertIn("| slow upper=1 | 2 | 2 | +2.000 | +1.500 | 0.707 | 1 | met |", text)

    def test_a_failed_run_is_listed_and_misses(self):
        runs = sweep.collect(make_runs([("tt_upper_0_sample_1", 1.0), ("tt_upper_0_sample_2", None)]))
        text = sweep.seeds_report(runs, "cm_error_signed_mv", 25, "make cm-seeds")
        self.assertIn("| tt upper=0 | 2 | 1 | +1.000 |", text)
        self.assertIn("missed", text)
        self.assertIn("tt upper=0 seed 2: doAnalyses: TRAN:  Timestep too small", text)

    def test_runs_without_mismatch_do_not_count(self):
        runs = sweep.collect(make_runs([("tt_upper_1", 9.0), ("tt_upper_1_sample_1", 1.0)]))
        text = sweep.seeds_report(runs, "cm_error_signed_mv", 25, "make cm-seeds")
        self.assertIn("| tt upper=1 | 1 | 1 | +1.000 |", text)
        with self.assertRaises(sweep.SweepError):
            sweep.seeds_report(sweep.collect(make_runs([("tt_upper_1", 9.0)])), "cm_error_signed_mv", 25, "make")

    def test_garbled_figure_fails(self):
        root = make_runs([("tt_sample_1", 1.0)])
        with open(os.path.join(root, "tt_sample_1", "post.log"), "a") as handle:
            handle.write("cm_error_signed_mv = 1.2.3\n")
        with self.assertRaises(sweep.SweepError):
            sweep.collect(root)

    def test_missing_folder_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.collect("/nonexistent/spec/dc")
        self.assertEqual(sweep.main(["seeds", "/nonexistent", "x", "25", os.devnull, "make"]), 1)


class CrossingsTest(unittest.TestCase):
    def test_every_figure_and_every_failure(self):
        spec = tempfile.mkdtemp()
        bench = make_runs([("sf_hot_upper_1", 4.0), ("fs_cold_upper_1", None)], figure="t_settle_us")
        os.rename(bench, os.path.join(spec, "settle"))
        text = sweep.crossings_report([spec], "make crossings")
        self.assertIn("| sf_hot upper=1 | 4 | 4 |", text)
        self.assertIn("No figure from fs_cold upper=1: doAnalyses: TRAN:  Timestep too small", text)

    def test_empty_spec_folder_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.crossings_report([tempfile.mkdtemp()], "make crossings")


if __name__ == "__main__":
    unittest.main()
