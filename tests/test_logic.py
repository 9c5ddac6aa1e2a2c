import contextlib
import io
import os
import shutil
import subprocess
import tempfile
import unittest

from dsmeas import logic

ROOT = logic.ROOT
RESET_FAULT = os.path.join(ROOT, "tests", "faults", "reset_misses_register.patch")
CONFIG_FAULT = os.path.join(ROOT, "tests", "faults", "config_start_4j.patch")
READY_FAULT = os.path.join(ROOT, "tests", "faults", "reset_ignores_ready.patch")


def bench_log(latency, label, checks, failed):
    return (f"FAIL L={latency} {label} at 20.0 us: CLIP 0, expected 1\n"
            f"logic L={latency} {label}: 25 measurements, 6487 trials\n"
            f"logic L={latency} {label}: {checks} checks, {failed} failed\n")


class ParseTest(unittest.TestCase):

    def test_bench_summary(self):
        self.assertEqual(logic.parse_bench(bench_log(1, "ideal", 79273, 3), 1, "ideal"), (79273, 3))
        self.assertEqual(logic.parse_bench(bench_log(2, "unit_high", 116707, 0), 2, "unit_high"), (116707, 0))

    def test_bench_summary_of_another_run(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(bench_log(1, "ideal", 100, 0), 2, "ideal")
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(bench_log(1, "ideal", 100, 0), 1, "noise")

    def test_bench_summary_missing_or_garbled(self):
        for text in ["", "logic L=1 ideal: 25 measurements, 6487 trials\n",
                     "logic L=1 ideal: many checks, 0 failed\n",
                     "logic L=1 ideal: 100 checks, 0 failed\nlogic L=1 ideal: 100 checks, 0 failed\n",
                     "logic L=1 ideal: 0 checks, 0 failed\n",
                     "logic L=1 ideal: 10 checks, 11 failed\n"]:
            with self.subTest(text=text), self.assertRaises(logic.LogicError):
                logic.parse_bench(text, 1, "ideal")

    def test_reset_summary(self):
        text = "reset: unknown at 20.0 us: CLIP=x\nreset: 99 samples, 1 unknown output bits\n"
        self.assertEqual(logic.parse_reset(text), (99, 1))
        self.assertEqual(logic.parse_reset("reset: 99 samples, 0 unknown output bits\n"), (99, 0))

    def test_reset_summary_missing_or_garbled(self):
        for text in ["", "reset: 99 samples\n", "reset: 99 samples, x unknown output bits\n",
                     "reset: 0 samples, 0 unknown output bits\n",
                     "reset: 9 samples, 0 unknown output bits\nreset: 9 samples, 0 unknown output bits\n"]:
            with self.subTest(text=text), self.assertRaises(logic.LogicError):
                logic.parse_reset(text)


class UnitHighTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.source = os.path.join(self.folder.name, "ideal.txt")
        self.target = os.path.join(self.folder.name, "high.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.source, "w") as handle:
            handle.write(text)

    def test_one_unit_scaled(self):
        self.write("# units\nunit4 2.5e-07\nunit5 2.5e-07\nunit50 2.5e-07\nrf_upper 21875\n")
        logic.unit_high_parameters(self.source, self.target, unit=5, factor=1.1)
        with open(self.target) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[0], "# units")
        self.assertEqual(lines[1], "unit4 2.5e-07")
        self.assertAlmostEqual(float(lines[2].split()[1]), 2.75e-07, delta=1e-15)
        self.assertEqual(lines[3:], ["unit50 2.5e-07", "rf_upper 21875"])

    def test_unit_missing_or_garbled(self):
        for text in ["unit4 2.5e-07\n", "unit5 high\n", "unit5 1 2\n", "unit5 1e-7\nunit5 1e-7\n"]:
            self.write(text)
            with self.subTest(text=text), self.assertRaises(logic.LogicError):
                logic.unit_high_parameters(self.source, self.target, unit=5)


def patched_copy(folder, patch):
    """The controller copied into folder/rtl/ with patch applied there."""
    os.makedirs(os.path.join(folder, "rtl"))
    shutil.copy(os.path.join(ROOT, logic.CONTROLLER), os.path.join(folder, "rtl"))
    result = subprocess.run(["patch", "-p1", "-s", "-d", folder, "-i", patch], capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    return os.path.join(folder, logic.CONTROLLER)


class ResetTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_controller_has_no_unknowns(self):
        figures = logic.reset_test(os.path.join(ROOT, logic.CONTROLLER), self.folder.name)
        self.assertGreater(figures["samples"], 90)
        self.assertEqual(figures["unknowns"], 0)

    def test_register_left_out_of_reset(self):
        rtl = patched_copy(os.path.join(self.folder.name, "copy"), RESET_FAULT)
        figures = logic.reset_test(rtl, self.folder.name)
        self.assertGreater(figures["unknowns"], 0)

    def test_ready_ignored_with_enable_tied_high(self):
        rtl = patched_copy(os.path.join(self.folder.name, "copy"), READY_FAULT)
        figures = logic.reset_test(rtl, self.folder.name)
        self.assertGreater(figures["unknowns"], 0)

    def test_missing_controller_prints_no_figure(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = logic.main(["reset", "--rtl", os.path.join(self.folder.name, "none.sv"),
                               "--work", self.folder.name])
        self.assertEqual(code, 1)
        self.assertNotIn("=", output.getvalue())

    def test_controller_that_does_not_compile(self):
        rtl = os.path.join(self.folder.name, "broken.sv")
        with open(os.path.join(ROOT, logic.CONTROLLER)) as handle:
            text = handle.read()
        with open(rtl, "w") as handle:
            handle.write(text.replace("endmodule", ""))
        with self.assertRaises(logic.LogicError):
            logic.reset_test(rtl, self.folder.name)

    def test_planted_fault_applies(self):
        rtl = patched_copy(os.path.join(self.folder.name, "copy"), CONFIG_FAULT)
        with open(rtl) as handle:
            self.assertIn("4 * config_index", handle.read())


def edited_copy(folder, old, new):
    """The controller copied into folder with one exact piece of text replaced."""
    with open(os.path.join(ROOT, logic.CONTROLLER)) as handle:
        text = handle.read()
    if text.count(old) != 1:
        raise AssertionError(f"{old!r} occurs {text.count(old)} times in the controller")
    path = os.path.join(folder, "ds_controller.sv")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


class FineRotationTest(unittest.TestCase):
    """The logic bench's first quick measurement against controllers whose E breaks the rule."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_controller_passes(self):
        checks, failures = logic.first_measurement(os.path.join(ROOT, logic.CONTROLLER), self.folder.name)
        self.assertGreater(checks, 300)
        self.assertEqual(failures, 0)

    def test_fine_order_never_rotated(self):
        rtl = edited_copy(self.folder.name, "place = 6'(element) - config_start(config_index);",
                          "place = 6'(element);")
        _, failures = logic.first_measurement(rtl, self.folder.name)
        self.assertGreater(failures, 0)

    def test_wrong_bit_map(self):
        # place 31 moved from bit 5 to bit 4, so bit 5 has 31 elements and bit 4 has 17
        rtl = edited_copy(self.folder.name, "if (place >= 31) return 3'd5;", "if (place >= 32) return 3'd5;")
        _, failures = logic.first_measurement(rtl, self.folder.name)
        self.assertGreater(failures, 0)

    def test_remainder_steered(self):
        rtl = edited_copy(self.folder.name, "order[63] = 1'b0;", "order[63] = code[5];")
        _, failures = logic.first_measurement(rtl, self.folder.name)
        self.assertGreater(failures, 0)

    def test_configuration_start_fault(self):
        rtl = patched_copy(os.path.join(self.folder.name, "copy"), CONFIG_FAULT)
        _, failures = logic.first_measurement(rtl, self.folder.name)
        self.assertGreater(failures, 0)


if __name__ == "__main__":
    unittest.main()
