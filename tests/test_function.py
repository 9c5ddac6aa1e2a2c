import contextlib
import io
import os
import tempfile
import unittest

from dsmeas import benchadc, function

VDD = 1.2
NAMES = ["time", "v(adc_case)"] + [f"v(k{bit})" for bit in range(10)] + [f"v(sum{bit})" for bit in range(18)] + ["v(done)", "v(clip)"]


def row(time, k, total, done, clip, case=0):
    bits = [VDD * ((k >> bit) & 1) for bit in range(10)] + [VDD * ((total >> bit) & 1) for bit in range(18)]
    return [time, case] + bits + [VDD * done, VDD * clip]


def write(rows, names=NAMES):
    with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
        handle.write(" ".join(names) + "\n")
        for values in rows:
            handle.write(" ".join(f"{value:g}" for value in values) + "\n")
    return handle.name


def measurement(k, pair_codes, start_time, clip_after=None, finish=True):
    rows, total, clip = [row(start_time, k, 0, 0, 0)], 0, 0
    for index, code in enumerate(pair_codes):
        total += code
        clip = clip or (clip_after is not None and index >= clip_after)
        rows.append(row(start_time + index + 1, k, total, 0, clip))
    rows.append(row(start_time + 10, k, total, int(finish), clip))
    return rows


class FunctionTest(unittest.TestCase):
    def test_three_clean_measurements(self):
        rows = measurement(1, [440] * 4, 0) + measurement(512, [1170] * 4, 20) + measurement(1023, [1900] * 4, 40)
        stretches = function.measurements(function.read_logic(write(rows), VDD))
        self.assertEqual([s["k"] for s in stretches], [1, 512, 1023])
        self.assertEqual([s["found"] for s in stretches], [4, 4, 4])
        self.assertEqual([s["sum"] for s in stretches], [1760, 4680, 7600])
        self.assertTrue(all(s["done"] for s in stretches))

    def test_clip_stops_the_count(self):
        rows = measurement(1, [440, 0, 440, 440], 0, clip_after=1)
        stretch = function.measurements(function.read_logic(write(rows), VDD))[0]
        self.assertEqual(stretch["found"], 1)

    def test_unfinished_measurement_is_not_done(self):
        rows = measurement(512, [1170, 1170], 0, finish=False)
        stretch = function.measurements(function.read_logic(write(rows), VDD))[0]
        self.assertFalse(stretch["done"])
        self.assertEqual(stretch["found"], 2)

    def test_unsettled_rows_are_skipped(self):
        rows = measurement(1, [440] * 4, 0)
        half = row(0.5, 1, 0, 0, 0)
        half[13] = VDD / 2
        rows.insert(1, half)
        self.assertEqual(len(function.read_logic(write(rows), VDD)), len(rows) - 1)

    def test_inl_error_of_an_exact_estimate_is_zero(self):
        points = [(0, 0.0), (512, 2.0), (1023, 0.0)]
        sums = {k: 1000.0 * benchadc.transition(points, k, 0.5) for k in (1, 512, 1023)}
        error, estimate, truth = function.inl_error(sums, points)
        self.assertAlmostEqual(error, 0.0, places=9)
        self.assertGreater(truth, 1.9)

    def test_inl_error_sign_and_size(self):
        points = [(0, 0.0), (512, 2.0), (1023, 0.0)]
        truth_sums = {k: benchadc.transition(points, k, 0.5) for k in (1, 512, 1023)}
        lsb = (truth_sums[1023] - truth_sums[1]) / 1022
        high = {**truth_sums, 512: truth_sums[512] + 0.5 * lsb}
        low = {**truth_sums, 512: truth_sums[512] - 1.5 * lsb}
        self.assertAlmostEqual(function.inl_error(high, points)[0], 0.5, places=6)
        self.assertAlmostEqual(function.inl_error(low, points)[0], -1.5, places=6)

    def test_a_flat_stimulus_gives_a_large_error(self):
        # A stuck stimulus finds the same code for every k: no line to fit, so it must fail
        points = [(0, 0.0), (512, 2.0), (1023, 0.0)]
        with self.assertRaises(benchadc.BenchAdcError):
            function.inl_error({1: 100, 512: 100, 1023: 100}, points)

    def test_printed_error_is_the_magnitude(self):
        # Estimate 0.5 LSB against the case's 1.998: the signed error is -1.498, printed as 1.498
        rows = (measurement(1, [250] * 4, 0) + measurement(512, [13037, 13037, 13038, 13038], 20)
                + measurement(1023, [25800] * 4, 40))
        case = os.path.join(os.path.dirname(__file__), "cases", "bench_adc_inl.txt")
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            os.environ["SIGNOFF_VDD"] = str(VDD)
            status = function.main([case, write(rows)])
        self.assertEqual(status, 0)
        printed = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertEqual(printed["found"], "12")
        self.assertAlmostEqual(float(printed["inl_estimate_lsb"]), 0.5, places=3)
        self.assertAlmostEqual(float(printed["inl_error_lsb"]), 1.498, places=3)

    def test_case_column_picks_the_case(self):
        # The same sums against the missing-code case: its INL at 512 is -0.5 LSB, not the bow's 2
        rows = (measurement(1, [250] * 4, 0) + measurement(512, [13037, 13037, 13038, 13038], 20)
                + measurement(1023, [25800] * 4, 40))
        rows = [values[:1] + [1] + values[2:] for values in rows]
        cases = [os.path.join(os.path.dirname(__file__), "cases", name)
                 for name in ("bench_adc_inl.txt", "bench_adc_missing_code.txt")]
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            os.environ["SIGNOFF_VDD"] = str(VDD)
            status = function.main([*cases, write(rows)])
        self.assertEqual(status, 0)
        printed = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertEqual(printed["adc_case"], "1")
        self.assertAlmostEqual(float(printed["inl_true_lsb"]), -0.5, delta=0.01)
        self.assertAlmostEqual(float(printed["inl_error_lsb"]), 1.0, delta=0.01)

    def test_case_outside_the_list_fails(self):
        rows = [values[:1] + [2] + values[2:] for values in measurement(1, [440] * 4, 0)]
        with self.assertRaises(function.FunctionError):
            function.read_case(write(rows), 2)

    def test_changing_case_fails(self):
        rows = measurement(1, [440] * 4, 0)
        rows[-1][1] = 1
        with self.assertRaises(function.FunctionError):
            function.read_case(write(rows), 2)

    def test_missing_case_column_fails(self):
        rows = [values[:1] + values[2:] for values in measurement(1, [440] * 4, 0)]
        with self.assertRaises(function.FunctionError):
            function.read_case(write(rows, NAMES[:1] + NAMES[2:]), 2)

    def test_too_many_pairs_fail(self):
        rows = measurement(1, [440] * 5, 0)
        with self.assertRaises(function.FunctionError):
            function.measurements(function.read_logic(write(rows), VDD))

    def test_missing_file_fails(self):
        with self.assertRaises(function.FunctionError):
            function.read_logic("/nonexistent/function.dat", VDD)

    def test_missing_column_fails(self):
        rows = [values[:-1] for values in measurement(1, [440] * 4, 0)]
        with self.assertRaises(function.FunctionError):
            function.read_logic(write(rows, NAMES[:-1]), VDD)

    def test_garbled_number_fails(self):
        path = write(measurement(1, [440] * 4, 0))
        with open(path, "a") as handle:
            handle.write("7 " + "x " * (len(NAMES) - 1) + "\n")
        with self.assertRaises(function.FunctionError):
            function.read_logic(path, VDD)


if __name__ == "__main__":
    unittest.main()
