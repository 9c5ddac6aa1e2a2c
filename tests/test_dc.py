import tempfile
import unittest

from dsmeas import dc


def sweep(step=0.0109375, common=0.6, bow=None):
    rows = []
    for code in range(65):
        diff = (code - 32) * step
        cm = common + (bow(code) if bow else 0.0)
        rows.append((float(code), cm + diff / 2, cm - diff / 2))
    return rows


def write(rows, header="v-sweep v(outp) v(outn)"):
    with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return handle.name


class DcTest(unittest.TestCase):
    def test_full_scale_of_the_upper_range(self):
        self.assertAlmostEqual(dc.full_scale(dc.read_sweep(write(sweep()))), 0.7, places=6)

    def test_inverted_output_reads_negative(self):
        self.assertAlmostEqual(dc.full_scale(sweep(step=-0.0109375)), -0.7, places=6)

    def test_common_mode_error_is_the_largest_size(self):
        high = sweep(bow=lambda code: 0.010 if code == 3 else 0.0)
        low = sweep(bow=lambda code: -0.030 if code == 60 else 0.0)
        self.assertAlmostEqual(dc.common_mode_error([high, low]), -0.030, places=9)
        self.assertAlmostEqual(dc.common_mode_error([low, high]), -0.030, places=9)
        lower = sweep(bow=lambda code: -0.005 if code == 10 else 0.0)
        self.assertAlmostEqual(dc.common_mode_error([lower, high]), 0.010, places=9)

    def test_offset_common_mode(self):
        self.assertAlmostEqual(dc.common_mode_error([sweep(common=0.55)]), -0.05, places=9)

    def test_straight_transfer_has_no_bend(self):
        self.assertAlmostEqual(dc.transfer_nonlinearity(sweep(), 0.5), 0.0, places=9)

    def test_known_bend_in_lsb(self):
        # A 0.488 mV (1 upper-range LSB) bump at mid-scale, on the differential output
        def bump(code):
            return 0.5 * 0.5 / 1024 if code == 32 else 0.0
        rows = [(c, p + bump(c), n - bump(c)) for c, p, n in sweep()]
        self.assertAlmostEqual(dc.transfer_nonlinearity(rows, 0.5), 1.0, places=6)
        self.assertAlmostEqual(dc.transfer_nonlinearity(rows, 0.25), 2.0, places=6)

    def test_bend_keeps_the_larger_of_either_sign(self):
        def shape(up, down):
            return lambda code: up if code == 30 else -down if code == 36 else 0.0
        for up, down in ((0.0002, 0.0005), (0.0005, 0.0002)):
            bend = shape(up, down)
            rows = [(c, p + bend(c), n - bend(c)) for c, p, n in sweep()]
            expected = (up if up > down else -down) * 2 / (0.5 / 1024)
            self.assertAlmostEqual(dc.transfer_nonlinearity(rows, 0.5), expected, places=6)

    def test_only_codes_inside_the_adc_span_count(self):
        # A bend at code 2 (-0.33 V) lies outside the +-0.25 V span
        rows = [(c, p + (0.01 if c == 2 else 0.0), n) for c, p, n in sweep()]
        self.assertAlmostEqual(dc.transfer_nonlinearity(rows, 0.5), 0.0, places=9)

    def test_inverted_transfer_fails_the_bend(self):
        with self.assertRaises(dc.DcError):
            dc.transfer_nonlinearity(sweep(step=-0.0109375), 0.5)

    def test_missing_file_fails(self):
        with self.assertRaises(dc.DcError):
            dc.read_sweep("/nonexistent/dc.dat")

    def test_short_sweep_fails(self):
        with self.assertRaises(dc.DcError):
            dc.read_sweep(write(sweep()[:40]))

    def test_garbled_row_fails(self):
        path = write(sweep())
        with open(path, "a") as handle:
            handle.write("65 0.6\n")
        with self.assertRaises(dc.DcError):
            dc.read_sweep(path)


if __name__ == "__main__":
    unittest.main()
