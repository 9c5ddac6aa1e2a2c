import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from dsmeas import flow

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow")
LOG_FILES = ["5_2_route.json", "6_report.json", "1_synth.log", "5_2_route.log"]
REPORT_FILES = ["6_corner_slack.rpt", "6_drc.lyrdb"]


class FlowTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = self.folder.name
        self.logs = os.path.join(self.work, "logs", flow.STEPS)
        self.reports = os.path.join(self.work, "reports", flow.STEPS)
        os.makedirs(self.logs)
        os.makedirs(self.reports)
        for name in LOG_FILES:
            shutil.copy(os.path.join(CASE, name), self.logs)
        for name in REPORT_FILES:
            shutil.copy(os.path.join(CASE, name), self.reports)

    def tearDown(self):
        self.folder.cleanup()

    def write_corners(self, text):
        with open(os.path.join(self.reports, "6_corner_slack.rpt"), "w") as handle:
            handle.write(text)

    def edit_metrics(self, name, **changes):
        path = os.path.join(self.logs, name)
        with open(path) as handle:
            metrics = json.load(handle)
        for key, value in changes.items():
            if value is None:
                del metrics[key]
            else:
                metrics[key] = value
        with open(path, "w") as handle:
            json.dump(metrics, handle)

    def test_known_case(self):
        figures = flow.measure(self.work)
        # 3 routing, 1 antenna net, 2 slew, 1 fanout and 2 DRC items outside the density rules
        self.assertEqual(figures["violations"], 9)
        self.assertEqual(figures["route_drc"], 3)
        self.assertEqual(figures["antenna_nets"], 1)
        self.assertEqual(figures["drv_violations"], 3)
        self.assertEqual(figures["drc_items"], 2)
        self.assertEqual(figures["drc_density_items"], 2)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.25)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.05)
        self.assertAlmostEqual(figures["setup_slack_fast_ns"], 1.75)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.40)
        self.assertEqual(figures["cells"], 412)
        self.assertAlmostEqual(figures["area_um2"], 5120.5)
        self.assertAlmostEqual(figures["step_wall_s"], 2.5 + 3665.0)
        self.assertAlmostEqual(figures["step_cpu_s"], 2.25 + 7030.0)

    def test_worst_corner_both_orders(self):
        self.edit_metrics("6_report.json", finish__timing__setup__ws=-0.6, finish__timing__hold__ws=0.02)
        self.write_corners("slow setup -0.6000\nslow hold 0.3000\nfast setup 0.3000\nfast hold 0.0200\n")
        slow_worst = flow.measure(self.work)
        self.assertAlmostEqual(slow_worst["setup_slack_ns"], -0.6)
        self.assertAlmostEqual(slow_worst["hold_slack_ns"], 0.02)
        self.assertAlmostEqual(slow_worst["setup_slack_slow_ns"], -0.6)
        self.write_corners("fast hold 0.3000\nfast setup -0.6000\nslow setup 0.3000\nslow hold 0.0200\n")
        fast_worst = flow.measure(self.work)
        self.assertAlmostEqual(fast_worst["setup_slack_ns"], -0.6)
        self.assertAlmostEqual(fast_worst["hold_slack_ns"], 0.02)
        self.assertAlmostEqual(fast_worst["setup_slack_fast_ns"], -0.6)
        self.assertAlmostEqual(fast_worst["hold_slack_slow_ns"], 0.02)

    def test_negative_hold_stays_negative(self):
        self.edit_metrics("6_report.json", finish__timing__hold__ws=-0.125)
        self.write_corners("slow setup -0.2500\nslow hold 0.4000\nfast setup 1.7500\nfast hold -0.1250\n")
        self.assertAlmostEqual(flow.measure(self.work)["hold_slack_ns"], -0.125)

    def test_metrics_disagree_with_corners(self):
        self.edit_metrics("6_report.json", finish__timing__setup__ws=0.25)
        with self.assertRaises(flow.MeasurementError):
            flow.measure(self.work)

    def test_missing_reports(self):
        for folder, name in [(self.logs, name) for name in LOG_FILES[:2]] + \
                            [(self.reports, name) for name in REPORT_FILES]:
            with self.subTest(name=name):
                path = os.path.join(folder, name)
                os.rename(path, path + ".away")
                with self.assertRaises(flow.MeasurementError):
                    flow.measure(self.work)
                os.rename(path + ".away", path)

    def test_missing_or_garbled_metric(self):
        for name, key in [("5_2_route.json", "detailedroute__route__drc_errors"),
                          ("5_2_route.json", "detailedroute__antenna__violating__nets"),
                          ("6_report.json", "finish__timing__hold__ws"),
                          ("6_report.json", "finish__timing__drv__max_cap")]:
            with self.subTest(key=key):
                original = os.path.join(CASE, name)
                self.edit_metrics(name, **{key: None})
                with self.assertRaises(flow.MeasurementError):
                    flow.measure(self.work)
                self.edit_metrics(name, **{key: "n/a"})
                with self.assertRaises(flow.MeasurementError):
                    flow.measure(self.work)
                shutil.copy(original, self.logs)

    def test_negative_count_fails(self):
        self.edit_metrics("5_2_route.json", detailedroute__route__drc_errors=-1)
        with self.assertRaises(flow.MeasurementError):
            flow.measure(self.work)

    def test_corner_report_faults(self):
        for text in ["slow setup -0.2500\nslow hold 0.4000\nfast setup 1.7500\n",
                     "slow setup -0.2500\nslow hold 0.4000\nfast setup 1.7500\nfast hold INF\n",
                     "slow setup -0.2500\nslow hold 0.4000\nfast setup 1.7500\nfast hold 1e30\n",
                     "slow setup -0.2500\nslow hold 0.4000\nfast setup 1.7500\nfast hold 0.0500\nfast hold 0.0500\n",
                     "slow setup -0.2500 ns\nslow hold 0.4000\nfast setup 1.7500\nfast hold 0.0500\n",
                     "typical setup -0.2500\nslow hold 0.4000\nfast setup 1.7500\nfast hold 0.0500\n",
                     ""]:
            with self.subTest(text=text):
                self.write_corners(text)
                with self.assertRaises(flow.MeasurementError):
                    flow.measure(self.work)

    def test_drc_report_faults(self):
        path = os.path.join(self.reports, "6_drc.lyrdb")
        with open(path) as handle:
            original = handle.read()
        for text in [original.replace("layout cell: ds_controller", "layout cell: nokit_top"),
                     original.replace("<category>'V1.a'</category>", "<category>'V9.z'</category>"),
                     original[:len(original) // 2]]:
            with self.subTest(text=text[:60]):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(flow.MeasurementError):
                    flow.measure(self.work)

    def test_step_log_without_time(self):
        with open(os.path.join(self.logs, "3_3_place_gp.log"), "w") as handle:
            handle.write("Running global_place.tcl, stage 3_3_place_gp\n")
        with self.assertRaises(flow.MeasurementError):
            flow.measure(self.work)

    def test_script_fails_without_reports(self):
        os.remove(os.path.join(self.reports, "6_corner_slack.rpt"))
        environment = dict(os.environ, PYTHONPATH=os.path.join(os.path.dirname(__file__), "..", "tools"))
        result = subprocess.run([sys.executable, "-m", "dsmeas.flow", self.work], env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("slack", result.stdout)
        self.assertNotIn("violations", result.stdout)

    def test_script_prints_known_case(self):
        environment = dict(os.environ, PYTHONPATH=os.path.join(os.path.dirname(__file__), "..", "tools"))
        result = subprocess.run([sys.executable, "-m", "dsmeas.flow", self.work], env=environment,
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("violations = 9\n", result.stdout)
        self.assertIn("setup_slack_ns = -0.25\n", result.stdout)
        self.assertIn("hold_slack_ns = 0.05\n", result.stdout)


if __name__ == "__main__":
    unittest.main()
