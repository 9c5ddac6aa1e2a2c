import unittest

import numpy as np

from dsmeas import blocks

import casefiles


def sweep_data(units, dither, fine, remainder, leak=1e-12):
    """Ammeter currents of the arrays deck: the first point with every control low, then each
    control high alone, in the order of blocks.array_controls()."""
    controls = blocks.array_controls()
    value = {**{f"t{u}": units[u] for u in range(64)}, **{f"d{g}": dither[g] for g in range(3)},
             **{f"f{b}": fine[b] for b in range(6)}}
    data = {"v-sweep": np.arange(len(controls) + 1, dtype=float)}
    for name, prefix, extra in (("msb", "t", 0.0), ("dither", "d", 0.0), ("fine", "f", remainder)):
        total = sum(current for control, current in value.items() if control[0] == prefix) + extra
        high = np.array([0.0] + [value[c] if c[0] == prefix else 0.0 for c in controls])
        data[f"i(v{name}p)"] = leak + high
        data[f"i(v{name}n)"] = total - high
    return data


class ArrayCurrentTest(unittest.TestCase):
    def setUp(self):
        self.units = 250e-9 * (1 + 0.004 * np.sin(np.arange(64)))
        self.dither = np.array([251e-9, 499e-9, 1003e-9])
        self.fine = 7.8e-9 * 2.0 ** np.arange(6)
        self.remainder = 7.7e-9

    def test_known_currents(self):
        found = blocks.array_currents(sweep_data(self.units, self.dither, self.fine, self.remainder))
        np.testing.assert_allclose(found["units"], self.units, rtol=1e-6)
        np.testing.assert_allclose(found["dither"], self.dither, rtol=1e-6)
        np.testing.assert_allclose(found["fine"], self.fine, rtol=1e-6)
        self.assertAlmostEqual(found["remainder"], self.remainder, delta=1e-12)
        total = self.units.sum() + self.dither.sum() + self.fine.sum() + self.remainder
        self.assertAlmostEqual(found["total"], total, delta=1e-11)

    def test_swapped_sides_fail(self):
        data = sweep_data(self.units, self.dither, self.fine, self.remainder)
        data["i(vmsbp)"], data["i(vmsbn)"] = data["i(vmsbn)"], data["i(vmsbp)"]
        with self.assertRaises(blocks.BlockError):
            blocks.array_currents(data)

    def test_half_fine_bit_fails(self):
        fine = self.fine.copy()
        fine[5] /= 2
        with self.assertRaises(blocks.BlockError):
            blocks.array_currents(sweep_data(self.units, self.dither, fine, self.remainder))


class SweepFileTest(unittest.TestCase):
    def write(self, text):
        return casefiles.write_text(self, text, ".dat")

    def test_reads_and_rejects(self):
        good = " v-sweep i(va)\n 0 1e-6\n 1 2e-6\n"
        self.assertEqual(blocks.read_sweep(self.write(good), ["i(va)"], 2)["i(va)"][1], 2e-6)
        for text in (" v-sweep i(va)\n 0 1e-6\n", " v-sweep i(vb)\n 0 1\n 1 2\n", " v-sweep i(va)\n 0 x\n 1 2\n",
                     " v-sweep i(va)\n 0 1\n 2 2\n"):
            with self.assertRaises(blocks.BlockError):
                blocks.read_sweep(self.write(text), ["i(va)"], 2)
        with self.assertRaises(blocks.BlockError):
            blocks.read_sweep("/nonexistent/arrays.dat", ["i(va)"], 2)


class TransferTest(unittest.TestCase):
    def test_reads_each_stair_end(self):
        ends = blocks.stair_ends()
        time = np.linspace(0, ends[-1] + 1e-6, 20001)
        index = np.searchsorted(ends, time)
        current = blocks.STAIR_CURRENTS[np.minimum(index, len(ends) - 1)]
        data = {"time": time, "v(outp)": 0.6 + current * 11e3, "v(outn)": 0.6 - current * 11e3}
        np.testing.assert_allclose(blocks.transfer_curve(data), blocks.STAIR_CURRENTS * 22e3, atol=1e-9)
        data["v(outp)"], data["v(outn)"] = data["v(outn)"], data["v(outp)"]
        with self.assertRaises(blocks.BlockError):
            blocks.transfer_curve(data)

    def test_stray_common_mode_fails(self):
        # a stage that starts with its outputs near 0.27 V and reaches 0.6 V only after 10 stairs
        ends = blocks.stair_ends()
        time = np.linspace(0, ends[-1] + 1e-6, 20001)
        index = np.searchsorted(ends, time)
        current = blocks.STAIR_CURRENTS[np.minimum(index, len(ends) - 1)]
        common = np.where(index < 10, 0.27, 0.6)
        data = {"time": time, "v(outp)": common + current * 11e3, "v(outn)": common - current * 11e3}
        with self.assertRaisesRegex(blocks.BlockError, "10 stairs"):
            blocks.transfer_curve(data)

    def test_short_transient_fails(self):
        time = np.linspace(0, blocks.stair_ends()[-2], 1000)
        with self.assertRaises(blocks.BlockError):
            blocks.transfer_curve({"time": time, "v(outp)": time, "v(outn)": -time})


class NoiseTest(unittest.TestCase):
    def test_white_density(self):
        frequency = np.logspace(0, 8, 161)
        rms = blocks.integrated_rms(frequency, np.full(frequency.size, 2e-9), 10.0, 1e6)
        self.assertAlmostEqual(rms, 2e-9 * np.sqrt(1e6 - 10.0), delta=1e-12)

    def test_first_order_roll_off(self):
        # 1 uV/rtHz through a 1 kHz pole, integrated far beyond it: pi/2 times the pole
        frequency = np.logspace(-2, 8, 2001)
        density = 1e-6 / np.sqrt(1 + (frequency / 1e3) ** 2)
        rms = blocks.integrated_rms(frequency, density, 0.01, 1e8)
        self.assertAlmostEqual(rms, 1e-6 * np.sqrt(np.pi / 2 * 1e3), delta=1e-8)

    def test_short_spectrum_fails(self):
        frequency = np.logspace(2, 6, 81)
        with self.assertRaises(blocks.BlockError):
            blocks.integrated_rms(frequency, np.ones(81), 10.0, 1e6)

    def test_array_noise_through_transimpedance(self):
        frequency = np.logspace(1, 8, 141)
        stage = (frequency, np.full(141, 30e-9), np.full(141, 20e3))
        arrays = (frequency, np.full(141, 2e-12))
        expected = np.hypot(30e-9, 2e-12 * 20e3) * np.sqrt(blocks.NOISE_HIGH - blocks.NOISE_LOW)
        self.assertAlmostEqual(blocks.stimulus_noise(arrays, stage), expected, delta=expected * 1e-3)

    def test_in_lsb(self):
        self.assertAlmostEqual(blocks.noise_lsb(0.5 / 1024, 1), 1.0)
        self.assertAlmostEqual(blocks.noise_lsb(0.5 / 1024, 0), 2.0)


if __name__ == "__main__":
    unittest.main()
