import unittest

import numpy as np

from dsmeas import agree

STEP = {1: 2 * 250e-9 * 21875.0, 0: 2 * 250e-9 * 10937.5}


def units(code):
    return code.msb + code.dither + code.fine / 32.0


def outputs(fine_scale=1.0, carry_shift=0.0, errors=None):
    """Ideal outputs of every scheduled code; the fine array scaled, its top bit shifted by
    carry_shift fine steps, and errors[(range, index)] added in volts."""
    result = {}
    for upper, index, code in agree.schedule_codes():
        fine = code.fine * fine_scale + (carry_shift if code.fine >= 32 else 0.0)
        volts = (code.msb + code.dither + fine / 32.0 - 36.5) * STEP[upper]
        result[(upper, index)] = volts + (errors or {}).get((upper, index), 0.0)
    return result


def table(values, moving=None):
    """A transient as the bench writes it: each stair an unsettled sample, then its final value
    over its last 3 us; moving maps stairs to the volts by which V_diff still moves there."""
    rows, time = [], 0.0
    for stair, (upper, index, _) in enumerate(agree.schedule_codes()):
        final = values[(upper, index)]
        for offset, vdiff in ((0.0, 0.3), (1e-6, final - (moving or {}).get(stair, 0.0)), (4e-6, final)):
            rows.append((time + offset, stair, 0.6 + vdiff / 2, 0.6 - vdiff / 2))
        time += 4.001e-6
    time_points, stair, outp, outn = (np.array(column) for column in zip(*rows))
    return {"time": time_points, "v(stair)": stair, "v(outp)": outp, "v(outn)": outn}


class AgreeTest(unittest.TestCase):
    def test_schedule_rises_and_covers_the_widest_code(self):
        levels = [units(code) for code in agree.CODES]
        self.assertEqual(len(agree.CODES), 16)
        self.assertTrue(all(b > a for a, b in zip(levels, levels[1:])))
        self.assertLess(levels[0], 1.0)
        self.assertGreater(levels[-1], 72.9)
        self.assertEqual(len(agree.schedule_codes()), 2 * 20)

    def test_staircase_controls(self):
        steps = agree.transistor_steps()
        self.assertEqual(len(steps), 40)
        first = steps[0]
        self.assertEqual(first["RANGE"], 1)
        self.assertEqual(sum(first[f"T{unit}"] for unit in range(64)), 0)
        # code 9 of the table: MSB 41 under configuration 1 starts at unit 8
        state = steps[9]
        self.assertEqual(sum(state[f"T{unit}"] for unit in range(64)), 41)
        self.assertEqual((state["T7"], state["T8"], state["T48"], state["T49"]), (0, 1, 1, 0))
        self.assertEqual([state[f"F{bit}"] for bit in range(6)], [1, 1, 0, 1, 0, 0])
        self.assertEqual(steps[20]["RANGE"], 0)

    def test_sources_follow_the_stairs(self):
        text = " ".join(line[2:] if line.startswith("+ ") else "\n" + line for line in agree.transistor_sources())
        self.assertIn(".csparam stairs = 40", text)
        self.assertIn(".csparam bound = 2e-07", text)
        source = next(line for line in text.splitlines() if line.startswith("brange RANGE_drive 0 v = {vdd} * pwl("))
        self.assertIn("pwl(v(stair), -1, 1, 19, 1, 20, 0, 40, 0)", source)
        self.assertIn("rrange RANGE_drive RANGE 2k", text)

    def test_each_slot_takes_its_last_sample(self):
        values = outputs()
        read = agree.last_samples(table(values))
        self.assertEqual(set(read), set(values))
        for key in values:
            self.assertAlmostEqual(read[key], values[key], places=12)

    def test_stage_off_its_common_mode_fails(self):
        data = table(outputs())
        data["v(outp)"] = data["v(outp)"] - 0.3
        data["v(outn)"] = data["v(outn)"] - 0.3
        with self.assertRaisesRegex(agree.AgreeError, "common mode"):
            agree.last_samples(data)

    def test_missing_stair_fails(self):
        data = table(outputs())
        keep = data["v(stair)"] < 39
        cut = {name: column[keep] for name, column in data.items()}
        with self.assertRaisesRegex(agree.AgreeError, "never reached stair 39"):
            agree.last_samples(cut)
        with self.assertRaises(agree.AgreeError):
            agree.last_samples({"time": data["time"], "v(stair)": data["v(stair)"]})

    def test_unsettled_code_fails(self):
        # 0.5 uV still moving at the carry's F = 31 on the lower range, against a 0.25 uV bound
        with self.assertRaisesRegex(agree.AgreeError, "stair 37 has not settled"):
            agree.last_samples(table(outputs(), moving={37: 0.5e-6}))
        for moving, worst in (((0.3e-6, 0.6e-6), 30), ((0.6e-6, 0.3e-6), 3)):
            with self.assertRaisesRegex(agree.AgreeError, f"stair {worst} has not settled"):
                agree.last_samples(table(outputs(), moving=dict(zip((3, 30), moving))))
        read = agree.last_samples(table(outputs(), moving={37: 0.2e-6}))
        self.assertAlmostEqual(read[(0, 17)], outputs()[(0, 17)], places=12)

    def test_error_in_percent_of_each_range(self):
        model = outputs(errors={(1, 3): 0.35e-3, (0, 5): 0.35e-3})
        values = agree.figures(model, outputs())
        self.assertAlmostEqual(values["error_upper_pct"], 0.05, places=9)
        self.assertAlmostEqual(values["error_lower_pct"], 0.1, places=9)
        self.assertAlmostEqual(values["error_pct"], 0.1, places=9)

    def test_larger_negative_error_wins_in_both_orders(self):
        for negative, positive in (((1, 2), (1, 12)), ((1, 12), (1, 2))):
            model = outputs(errors={negative: -0.6e-3, positive: 0.4e-3})
            values = agree.figures(model, outputs())
            self.assertAlmostEqual(values["error_signed_pct"], -0.6e-3 / 0.7 * 100, places=9)
            self.assertAlmostEqual(values["error_pct"], 0.6e-3 / 0.7 * 100, places=9)

    def test_fine_array_two_percent_high_fails_the_span_but_not_the_output(self):
        # a fine array 2% off moves the output by under 0.1% of full scale and still shows as
        # a 2% span error and a carry error of about 0.6 fine step
        model = outputs(fine_scale=1.02)
        values = agree.figures(model, outputs())
        self.assertLess(values["error_pct"], 0.1)
        self.assertAlmostEqual(values["fine_span_error_pct"], 2.0, places=6)
        self.assertAlmostEqual(values["carry_error_steps"], 0.02, places=6)

    def test_carry_error_in_fine_steps_with_its_sign(self):
        for shift in (0.05, -0.03):
            values = agree.figures(outputs(carry_shift=shift), outputs())
            self.assertAlmostEqual(values["carry_error_steps"], shift, places=6)
            self.assertAlmostEqual(values["fine_span_error_pct"], 100 * shift / 63, places=6)

    def test_model_gets_the_static_fine_order(self):
        seen = []
        original = agree.model.evaluate_codes
        agree.model.evaluate_codes = lambda parameters, codes, folder: seen.extend(codes) or [0.0] * len(codes)
        try:
            agree.model_outputs("/nonexistent", "parameters.txt")
        finally:
            agree.model.evaluate_codes = original
        self.assertEqual(len(seen), 40)
        # code 3 of the table: MSB 13 under configuration 3, fine 58
        upper, therm, elements, dither = seen[3]
        self.assertEqual((upper, bin(therm).count("1"), dither), (1, 13, 3))
        self.assertEqual(elements, agree.model.fine_elements(58, 0))
        self.assertNotEqual(elements, agree.model.fine_elements(58, 3))

    def test_falling_fine_span_fails(self):
        with self.assertRaises(agree.AgreeError):
            agree.figures(outputs(), outputs(fine_scale=-1.0))


if __name__ == "__main__":
    unittest.main()
