import unittest

import numpy as np

from dsmeas import carry

STEP = 500e-9 / 64


def levels(bits, unit_current=250e-9, remainder=None):
    """Fine and MSB ammeter levels for codes 0, 31, 32 and 63 from bit currents."""
    bits = np.asarray(bits, dtype=float)
    remainder = bits[0] if remainder is None else remainder
    total = bits.sum() + remainder
    fine_p = np.array([sum(bits[b] for b in range(6) if code >> b & 1) for code in carry.CODES])
    fine_n = total - fine_p
    msb_n = np.full(4, 64 * unit_current)
    return fine_p, fine_n, np.zeros(4), msb_n


class CarryTest(unittest.TestCase):
    def test_ideal(self):
        error, span = carry.carry_figures(*levels(STEP * 2.0 ** np.arange(6)))
        self.assertAlmostEqual(error, 0.0, places=9)
        self.assertAlmostEqual(span, 0.0, places=9)

    def test_heavy_and_light_top_bit(self):
        bits = STEP * 2.0 ** np.arange(6)
        for extra, sign in ((0.5 * STEP, 1.0), (-0.5 * STEP, -1.0)):
            heavy = bits.copy()
            heavy[5] += extra
            error, _ = carry.carry_figures(*levels(heavy))
            # the endpoint step grows by extra / 63
            expected = (STEP + extra) / (STEP + extra / 63.0) - 1.0
            self.assertAlmostEqual(error, expected, places=9)
            self.assertAlmostEqual(np.sign(error), sign)
            self.assertAlmostEqual(abs(error), 0.49, delta=0.02)

    def test_span_sign(self):
        bits = STEP * 2.0 ** np.arange(6)
        _, high = carry.carry_figures(*levels(bits * 1.01))
        _, low = carry.carry_figures(*levels(bits * 0.99))
        self.assertAlmostEqual(high, 1.0, places=6)
        self.assertAlmostEqual(low, -1.0, places=6)

    def test_span_against_units(self):
        bits = STEP * 2.0 ** np.arange(6)
        _, span = carry.carry_figures(*levels(bits, unit_current=125e-9))
        self.assertAlmostEqual(span, 100.0, places=6)

    def test_falling_array_fails(self):
        fine_p, fine_n, msb_p, msb_n = levels(STEP * 2.0 ** np.arange(6))
        with self.assertRaises(ValueError):
            carry.carry_figures(fine_p[::-1], fine_n, msb_p, msb_n)

    def test_total_moving_with_code_fails(self):
        fine_p, fine_n, msb_p, msb_n = levels(STEP * 2.0 ** np.arange(6))
        total = fine_p[0] + fine_n[0]
        for change in (-0.005, 0.005):
            lost = fine_n.copy()
            lost[2] += change * total
            with self.assertRaises(ValueError):
                carry.carry_figures(fine_p, lost, msb_p, msb_n)
        small = fine_n.copy()
        small[1] += 2e-4 * total
        _, span = carry.carry_figures(fine_p, small, msb_p, msb_n)
        self.assertAlmostEqual(span, 0.005, places=4)

    def test_missing_levels_fail(self):
        fine_p, fine_n, msb_p, msb_n = levels(STEP * 2.0 ** np.arange(6))
        with self.assertRaises(ValueError):
            carry.carry_figures(fine_p[:3], fine_n, msb_p, msb_n)
        fine_p[1] = np.nan
        with self.assertRaises(ValueError):
            carry.carry_figures(fine_p, fine_n, msb_p, msb_n)
        with self.assertRaises(ValueError):
            carry.carry_figures(*levels(STEP * 2.0 ** np.arange(6), unit_current=0.0))


if __name__ == "__main__":
    unittest.main()
