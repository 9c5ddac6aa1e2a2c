import contextlib
import io
import os
import tempfile
import unittest
from unittest import mock

from dsmeas import dc


def sweep(step=0.0109375, common=0.6, bow=None):
    rows = []
    for code in range(65):
        diff = (code - 32) * step
        cm = common + (bow(code) if bow else 0.0)
        rows.append((float(code), cm + diff / 2, cm - diff / 2))
    return rows


def staircase(sweeps, unsettled=None, common_moving=None):
    """wrdata text of the settled transient staircase: each stair starts with an unsettled sample
    and holds its final value over the last 2 us, except that unsettled maps stairs to the volts
    by which V_diff still moves there (OUTP alone moves, so the common mode moves by half), and
    common_moving to the volts by which both outputs move together. Odd sweeps run down the codes,
    as in the bench, and the transient ends at the first code that a sweep lacks."""
    lines, time = ["time v(stair) v(outp) v(outn)"], 0.0
    order = [(sweep, code) for sweep in range(len(sweeps))
             for code in (range(64, -1, -1) if sweep % 2 else range(65))]
    for stair, (sweep, code) in enumerate(order):
        if code >= len(sweeps[sweep]):
            break
        _, outp, outn = sweeps[sweep][code]
        moving = (unsettled or {}).get(stair, 0.0)
        together = (common_moving or {}).get(stair, 0.0)
        for offset, (high, low) in ((0.0, (0.0, 1.2)), (1e-6, (outp - moving - together, outn - together)),
                                    (3e-6, (outp, outn))):
            lines.append(f"{time + offset:.9g} {stair} {high:.9g} {low:.9g}")
        lines.append(f"{time + 3.001e-6:.9g} {stair + 0.5} 0 0")
        time += 3.002e-6
    return "\n".join(lines) + "\n"


def write(text):
    with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
        handle.write(text)
    return handle.name


class DcTest(unittest.TestCase):
    def test_full_scale_of_the_upper_range(self):
        sweeps, drifts, cm_drifts = dc.read_staircase(write(staircase([sweep()] * 2)))
        self.assertLess(max(drifts), 1e-9)
        self.assertLess(max(cm_drifts), 1e-9)
        self.assertEqual(len(sweeps), 2)
        self.assertAlmostEqual(dc.full_scale(sweeps[0]), 0.7, places=6)

    def test_each_code_takes_its_last_sample(self):
        sweeps, _, _ = dc.read_staircase(write(staircase([sweep(), sweep(common=0.61)])))
        self.assertAlmostEqual(dc.common_mode_error(sweeps), 0.01, places=9)
        self.assertEqual([len(rows) for rows in sweeps], [65] * 2)

    def test_downward_sweep_keeps_code_order(self):
        sweeps, _, _ = dc.read_staircase(write(staircase([sweep(), sweep(step=0.005)])))
        self.assertEqual([row[0] for row in sweeps[1]], [float(code) for code in range(65)])
        self.assertAlmostEqual(dc.full_scale(sweeps[1]), 0.32, places=6)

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
            dc.read_staircase("/nonexistent/dc.dat")

    def test_short_sweep_fails(self):
        with self.assertRaises(dc.DcError):
            dc.read_staircase(write(staircase([sweep(), sweep()[:40]])))

    def test_missing_sweep_fails(self):
        with self.assertRaises(dc.DcError):
            dc.read_staircase(write(staircase([sweep()])))

    def test_garbled_row_fails(self):
        path = write(staircase([sweep()] * 2) + "7 0 0.6\n")
        with self.assertRaises(dc.DcError):
            dc.read_staircase(path)

    def test_drifts_of_each_stair(self):
        # stair 70 is code 59 of the downward sweep; OUTP alone moves, so the common mode moves by half
        _, drifts, cm_drifts = dc.read_staircase(write(staircase([sweep()] * 2, unsettled={70: 5e-6})))
        self.assertAlmostEqual(drifts[70], 5e-6, delta=1e-12)
        self.assertAlmostEqual(cm_drifts[70], 2.5e-6, delta=1e-12)
        self.assertEqual(int(drifts.argmax()), 70)
        _, drifts, cm_drifts = dc.read_staircase(write(staircase([sweep()] * 2, common_moving={4: 40e-6})))
        self.assertLess(drifts[4], 1e-9)
        self.assertAlmostEqual(cm_drifts[4], 40e-6, delta=1e-12)

    def run_main(self, text, upper="1"):
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_UPPER": upper}), contextlib.redirect_stdout(output), \
                contextlib.redirect_stderr(errors):
            status = dc.main([write(text)])
        printed = dict(line.split(" = ") for line in output.getvalue().splitlines())
        return status, printed, errors.getvalue()

    def test_unsettled_stair_leaves_full_scale_and_bend_unmeasured(self):
        status, printed, errors = self.run_main(staircase([sweep()] * 2, unsettled={70: 5e-6}))
        self.assertEqual(status, 0)
        self.assertEqual(sorted(printed), ["cm_error_mv", "cm_error_signed_mv", "settle_drift_uv"])
        self.assertAlmostEqual(float(printed["settle_drift_uv"]), 5.0, places=3)
        self.assertIn("stair 70 has not settled: V_diff moved 5 uV", errors)
        for moving, worst in (((3e-6, 8e-6), 100), ((8e-6, 3e-6), 3)):
            status, printed, errors = self.run_main(staircase([sweep()] * 2, unsettled=dict(zip((3, 100), moving))))
            self.assertNotIn("fs_vpp", printed)
            self.assertRegex(errors, f"stair {worst} has not settled.*2 stairs over it")
        status, printed, errors = self.run_main(staircase([sweep()] * 2, unsettled={3: 0.4e-6, 100: 0.7e-6}))
        self.assertAlmostEqual(float(printed["settle_drift_uv"]), 0.7, places=3)
        self.assertIn("iv_inl_lsb", printed)
        self.assertIn("fs_vpp", printed)

    def test_unsettled_common_mode_fails_the_command(self):
        status, printed, errors = self.run_main(staircase([sweep()] * 2, common_moving={12: 40e-6}))
        self.assertEqual(status, 1)
        self.assertEqual(printed, {})
        self.assertIn("stair 12 has not settled: the common mode moved 40 uV", errors)
        status, printed, _ = self.run_main(staircase([sweep()] * 2, common_moving={12: 20e-6}))
        self.assertEqual(status, 0)
        self.assertIn("fs_vpp", printed)

    def test_creeping_collapsed_output_still_reads_its_common_mode(self):
        # An inverted common-mode loop: both outputs near 25 mV and V_diff still creeping
        flat = [(float(code), 0.025 - 1e-5 * code, 0.026) for code in range(65)]
        status, printed, errors = self.run_main(staircase([flat] * 2, unsettled={65: 4.85e-6}))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(printed["cm_error_signed_mv"]), -574.8, delta=0.1)
        self.assertNotIn("fs_vpp", printed)
        self.assertIn("has not settled", errors)


class UpperTest(unittest.TestCase):
    def test_upper_written_as_integer_or_real(self):
        for text, span in (("1", 0.5), ("1.0", 0.5), ("0", 0.25), ("0.0", 0.25)):
            self.assertEqual(dc.adc_span(text), span)

    def test_other_values_fail(self):
        for text in ("2", "0.5", "upper", "", "nan", None):
            with self.assertRaises(dc.DcError):
                dc.adc_span(text)

    def test_command_line(self):
        path = write(staircase([sweep()] * 2))
        with mock.patch.dict(os.environ, {"SIGNOFF_UPPER": "1.0"}):
            self.assertEqual(dc.main([path]), 0)
        with mock.patch.dict(os.environ, {"SIGNOFF_UPPER": "0.5"}):
            self.assertEqual(dc.main([path]), 1)
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(dc.main([path]), 1)

    def test_collapsed_output_prints_common_mode_without_a_bend(self):
        # Both outputs near 25 mV at every code, as with the common-mode loop inverted
        flat = [(float(code), 0.025 - 1e-5 * code, 0.026) for code in range(65)]
        path = write(staircase([flat] * 2))
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_UPPER": "1"}), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            self.assertEqual(dc.main([path]), 0)
        printed = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertAlmostEqual(float(printed["cm_error_signed_mv"]), -574.8, delta=0.1)
        self.assertAlmostEqual(float(printed["fs_vpp"]), -0.00064, delta=1e-5)
        self.assertNotIn("iv_inl_lsb", printed)
        self.assertIn("no I-to-V bend", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
