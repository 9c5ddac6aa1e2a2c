import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "ds_random_pkg.sv"), os.path.join(ROOT, "model", "ds_adc_model.sv"), os.path.join(ROOT, "tests", "model", "tb_adc_model.sv")]
MISSING = os.path.join(ROOT, "tests", "cases", "model_adc_missing_code.txt")


class AdcModelTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def run_adc(self, latency, plusargs):
        image = os.path.join(self.folder, f"tb_adc_L{latency}.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-P", f"tb_adc_model.LATENCY={latency}", "-o", image,
                        *SOURCES], check=True, capture_output=True)
        result = subprocess.run(["vvp", "-n", image, "+adc_noise_lsb=0", *plusargs], capture_output=True,
                                text=True)
        return result.returncode, result.stdout + result.stderr

    def test_ideal_codes_at_each_latency(self):
        for latency in (0, 1, 2):
            code, text = self.run_adc(latency, [])
            self.assertEqual(code, 0, text)
            self.assertIn(f"adc L={latency}: 0 failed", text)

    def test_missing_code_profile(self):
        code, text = self.run_adc(1, [f"+adc_profile={MISSING}", "+missing=700"])
        self.assertIn("adc L=1: 0 failed", text)

    def test_profile_moves_the_codes(self):
        code, text = self.run_adc(1, [f"+adc_profile={MISSING}"])
        self.assertNotIn("adc L=1: 0 failed", text)

    def test_garbled_profile_fails(self):
        for text in ("0 0.0\n512 x\n1023 0.0\n", "0 0.0\n600 0.0\n500 0.0\n1023 0.0\n", "0 0.0\n512 0.0\n",
                     "0 0.0\n511 0.9\n512 -1.2\n1023 0.0\n"):
            path = os.path.join(self.folder, "profile.txt")
            with open(path, "w") as handle:
                handle.write(text)
            code, output = self.run_adc(1, [f"+adc_profile={path}"])
            self.assertTrue(code != 0 or "FATAL" in output.upper(), output)
        code, output = self.run_adc(1, [f"+adc_profile={self.folder}/none.txt"])
        self.assertTrue(code != 0 or "FATAL" in output.upper(), output)


if __name__ == "__main__":
    unittest.main()
