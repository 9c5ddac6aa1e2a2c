import os
import tempfile
import unittest

from dsmeas import benchadc

CASE = os.path.join(os.path.dirname(__file__), "cases", "bench_adc_inl.txt")


def write(text):
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        handle.write(text)
    return handle.name


class BenchAdcTest(unittest.TestCase):
    def test_case_has_a_large_midscale_inl(self):
        points = benchadc.read_inl(CASE)
        transitions = [benchadc.transition(points, k, 0.5) for k in (1, 512, 1023)]
        self.assertGreaterEqual(benchadc.endpoint_inl(*transitions, 512), 1.5)

    def test_straight_line_has_zero_inl(self):
        points = [(0, 0.0), (1023, 0.0)]
        transitions = [benchadc.transition(points, k, 0.5) for k in (1, 512, 1023)]
        self.assertAlmostEqual(benchadc.endpoint_inl(*transitions, 512), 0.0, places=9)
        self.assertAlmostEqual(transitions[1], -0.25 + 512 * 0.5 / 1024, places=12)

    def test_known_bow(self):
        # INL 3 LSB at 512 and zero at both ends; the fit through T_1 (3/512 LSB high) takes 0.003 off
        points = [(0, 0.0), (512, 3.0), (1023, 0.0)]
        transitions = [benchadc.transition(points, k, 0.5) for k in (1, 512, 1023)]
        self.assertAlmostEqual(benchadc.endpoint_inl(*transitions, 512), 2.997, delta=0.001)

    def test_negative_bow_keeps_its_sign(self):
        points = [(0, 0.0), (512, -2.0), (1023, 0.0)]
        transitions = [benchadc.transition(points, k, 0.25) for k in (1, 512, 1023)]
        self.assertLess(benchadc.endpoint_inl(*transitions, 512), -1.9)

    def test_model_is_the_inverse_of_the_transitions(self):
        text = benchadc.spice_model([(0, 0.0), (512, 2.0), (1023, 0.0)])
        self.assertIn("x_array=[0.000000 514.000000 1023.000000]", text)
        self.assertIn("y_array=[0.0 512.0 1023.0]", text)

    def test_missing_file_fails(self):
        with self.assertRaises(benchadc.BenchAdcError):
            benchadc.read_inl("/nonexistent/inl.txt")

    def test_garbled_line_fails(self):
        with self.assertRaises(benchadc.BenchAdcError):
            benchadc.read_inl(write("0 0\n512 two\n1023 0\n"))

    def test_short_range_fails(self):
        with self.assertRaises(benchadc.BenchAdcError):
            benchadc.read_inl(write("0 0\n512 1\n"))

    def test_folding_transfer_fails(self):
        with self.assertRaises(benchadc.BenchAdcError):
            benchadc.read_inl(write("0 0\n100 0\n101 -2\n1023 0\n"))

    def test_inverted_endpoints_fail(self):
        with self.assertRaises(benchadc.BenchAdcError):
            benchadc.endpoint_inl(1.0, 0.5, 0.0, 512)


if __name__ == "__main__":
    unittest.main()
