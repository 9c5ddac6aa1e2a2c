import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.txt")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("ds_random_pkg.sv", "ds_stimulus_model.sv", "tb_codes.sv")]

# range, T, F, D and the ideal V_diff: 21.875 kOhm (upper) or 10.9375 kOhm (lower) times I_diff
CODES = [
    (1, "00000000ffffffff", 16, 4, 0.0),
    (1, "0000000000000000", 0, 0, -73 * 250e-9 * 21.875e3),
    (1, "ffffffffffffffff", 63, 7, (73 - 2 / 32) * 250e-9 * 21.875e3),
    (0, "ffffffffffffffff", 63, 7, (73 - 2 / 32) * 250e-9 * 10.9375e3),
    (1, "00000000ffffffff", 17, 4, 2 * 7.8125e-9 * 21.875e3),
    (1, "00000001ffffffff", 0, 4, 250e-9 * 21.875e3),
    (1, "80000000ffffffff", 16, 5, 4 * 250e-9 * 21.875e3),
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
            handle.write("".join(f"{r} {t} {f} {d}\n" for r, t, f, d, _ in CODES))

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
        for (_, _, _, _, expected), found in zip(CODES, voltages):
            self.assertAlmostEqual(found, expected, delta=1e-7)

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
            lambda lines: [line.replace("unit7 ", "unit7x ") for line in lines],
            lambda lines: [line.replace("2.5e-07", "2.5e-07 3") if line.startswith("unit9 ") else line
                           for line in lines],
            lambda lines: [line for line in lines if not line.startswith("curve_lower")],
            lambda lines: lines[:20],
        ]
        for edit in edits:
            failed, _ = self.run_model(self.garbled(edit))
            self.assertTrue(failed)
        failed, _ = self.run_model(os.path.join(self.folder, "missing.txt"))
        self.assertTrue(failed)


if __name__ == "__main__":
    unittest.main()
