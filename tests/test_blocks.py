import unittest

import numpy as np

from dsmeas import blocks

import casefiles


def sweep_data(units, dither, elements, unsteered, leak=1e-12):
    """Ammeter currents of the arrays deck: the first point with every control low, then each
    control high alone, in the order of blocks.array_controls()."""
    controls = blocks.array_controls()
    value = {**{f"t{u}": units[u] for u in range(64)}, **{f"d{g}": dither[g] for g in range(3)},
             **{f"e{e}": elements[e] for e in range(64)}}
    data = {"v-sweep": np.arange(len(controls) + 1, dtype=float)}
    for name, prefix, extra in (("msb", "t", 0.0), ("dither", "d", 0.0), ("fine", "e", unsteered)):
        total = sum(current for control, current in value.items() if control[0] == prefix) + extra
        high = np.array([0.0] + [value[c] if c[0] == prefix else 0.0 for c in controls])
        data[f"i(v{name}p)"] = leak + high
        data[f"i(v{name}n)"] = total - high
    return data


class ArrayCurrentTest(unittest.TestCase):
    def setUp(self):
        self.units = 250e-9 * (1 + 0.004 * np.sin(np.arange(64)))
        self.dither = np.array([251e-9, 499e-9, 1003e-9])
        self.elements = 7.8e-9 * (1 + 0.01 * np.cos(np.arange(64)))
        self.unsteered = 0.02e-9

    def currents(self, elements=None, unsteered=None):
        return blocks.array_currents(sweep_data(self.units, self.dither, self.elements if elements is None else elements,
                                                self.unsteered if unsteered is None else unsteered))

    def test_known_currents(self):
        found = self.currents()
        np.testing.assert_allclose(found["units"], self.units, rtol=1e-6)
        np.testing.assert_allclose(found["dither"], self.dither, rtol=1e-6)
        np.testing.assert_allclose(found["elements"], self.elements, rtol=1e-5)
        self.assertAlmostEqual(found["unsteered"], self.unsteered, delta=1e-12)
        total = self.units.sum() + self.dither.sum() + self.elements.sum() + self.unsteered
        self.assertAlmostEqual(found["total"], total, delta=1e-11)

    def test_swapped_sides_fail(self):
        data = sweep_data(self.units, self.dither, self.elements, self.unsteered)
        data["i(vmsbp)"], data["i(vmsbn)"] = data["i(vmsbn)"], data["i(vmsbp)"]
        with self.assertRaises(blocks.BlockError):
            blocks.array_currents(data)
        data = sweep_data(self.units, self.dither, self.elements, self.unsteered)
        data["i(vfinep)"], data["i(vfinen)"] = data["i(vfinen)"], data["i(vfinep)"]
        with self.assertRaises(blocks.BlockError):
            blocks.array_currents(data)

    def test_element_twice_its_size_fails(self):
        elements = self.elements.copy()
        elements[40] *= 2
        with self.assertRaises(blocks.BlockError):
            self.currents(elements)

    def test_element_wired_to_sumn_reaches_the_model(self):
        # eight elements that steer nothing: their current stays in SUMN as the unsteered part
        elements = self.elements.copy()
        elements[31:39] = 0.0
        found = self.currents(elements, self.unsteered + self.elements[31:39].sum())
        np.testing.assert_allclose(found["elements"][31:39], 0.0, atol=1e-15)
        self.assertAlmostEqual(found["unsteered"], self.unsteered + self.elements[31:39].sum(), delta=1e-12)

    def test_fine_array_far_off_fails(self):
        with self.assertRaises(blocks.BlockError):
            self.currents(self.elements * 0.6)
        with self.assertRaises(blocks.BlockError):
            self.currents(unsteered=600e-9)
        with self.assertRaises(blocks.BlockError):
            self.currents(unsteered=-10e-9)

    def test_readings_a_nanoampere_over_the_total_pass(self):
        found = self.currents(unsteered=-1.2e-9)
        self.assertAlmostEqual(found["unsteered"], -1.2e-9, delta=1e-12)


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


def transfer_run(common=None, moving=None):
    """The transfer deck's transient: every stair of I_diff and the last one at zero, each with an
    unsettled sample and then its final V_diff (22 kOhm) over its last 3 us. common gives each
    stair's common mode, and moving maps stairs to the volts by which V_diff still moves."""
    currents = list(blocks.STAIR_CURRENTS) + [0.0]
    rows, time = [], 0.0
    for stair, current in enumerate(currents):
        middle = common(stair) if common else 0.6
        final = current * 22e3
        for offset, value in ((0.0, 0.0), (1e-6, final - (moving or {}).get(stair, 0.0)), (4e-6, final)):
            rows.append((time + offset, stair, middle + value / 2, middle - value / 2))
        time += 4.001e-6
    time_points, stair, outp, outn = (np.array(column) for column in zip(*rows))
    return {"time": time_points, "v(stair)": stair, "v(outp)": outp, "v(outn)": outn}


class TransferTest(unittest.TestCase):
    def test_reads_each_settled_stair(self):
        data = transfer_run()
        np.testing.assert_allclose(blocks.transfer_curve(data), blocks.STAIR_CURRENTS * 22e3, atol=1e-9)
        data["v(outp)"], data["v(outn)"] = data["v(outn)"], data["v(outp)"]
        with self.assertRaises(blocks.BlockError):
            blocks.transfer_curve(data)

    def test_stray_common_mode_fails(self):
        # a stage that starts with its outputs near 0.27 V and reaches 0.6 V only after 10 stairs
        data = transfer_run(common=lambda stair: 0.27 if stair < 10 else 0.6)
        with self.assertRaisesRegex(blocks.BlockError, "10 stairs"):
            blocks.transfer_curve(data)

    def test_unsettled_stair_fails(self):
        with self.assertRaisesRegex(blocks.BlockError, "stair 33 has not settled"):
            blocks.transfer_curve(transfer_run(moving={33: 3e-6}))
        for moving, worst in (((2e-6, 4e-6), 20), ((4e-6, 2e-6), 5)):
            with self.assertRaisesRegex(blocks.BlockError, f"stair {worst} has not settled"):
                blocks.transfer_curve(transfer_run(moving=dict(zip((5, 20), moving))))
        np.testing.assert_allclose(blocks.transfer_curve(transfer_run(moving={5: 0.5e-6})),
                                   blocks.STAIR_CURRENTS * 22e3, atol=1e-9)

    def test_short_transient_fails(self):
        data = transfer_run()
        keep = data["v(stair)"] < 33
        with self.assertRaisesRegex(blocks.BlockError, "never reached stair 33"):
            blocks.transfer_curve({name: column[keep] for name, column in data.items()})

    def test_staircase_follows_the_currents(self):
        path = casefiles.write_text(self, "", ".spice")
        blocks.staircase(path)
        with open(path) as handle:
            text = handle.read().replace("\n+ ", " ")
        self.assertIn(".csparam stairs = 34", text)
        plus = next(line for line in text.splitlines() if line.startswith("bidiffp 0 sump i = pwl(v(stair),"))
        words = [float(word) for word in plus.split("pwl(v(stair),")[1].rstrip(")").replace(",", " ").split()]
        points = list(zip(words[0::2], words[1::2]))
        for stair, current in enumerate(list(blocks.STAIR_CURRENTS) + [0.0]):
            self.assertAlmostEqual([value for where, value in points if where <= stair][-1], current / 2, delta=1e-15)


class TransferStartTest(unittest.TestCase):
    """The ramp start is tried only after the full-supply start fails in ngspice, and a run fails
    when both do."""

    def run_starts(self, outcomes):
        folder = casefiles.make_folder(self)
        decks = []

        def fake_ngspice(deck, where, outputs):
            with open(deck) as handle:
                decks.append(handle.read())
            outcome = outcomes[len(decks) - 1]
            if outcome:
                raise blocks.BlockError(outcome)

        original = blocks.ngspice
        blocks.ngspice = fake_ngspice
        try:
            with self.assertRaises(blocks.BlockError) as caught:
                blocks.simulate_transfer(folder, "header.spice", "cells.spice", 1, 8.8e-6)
        finally:
            blocks.ngspice = original
        return decks, str(caught.exception)

    def test_ramp_follows_a_failed_full_start(self):
        decks, message = self.run_starts(["no operating point", "stalled at 32 us"])
        self.assertEqual(len(decks), 2)
        self.assertIn("vdd vdd 0 {vdd}\n", decks[0])
        self.assertIn("icmp 0 sump 8.8e-06\n", decks[0])
        self.assertIn("vdd vdd 0 pwl(0 0 10u {vdd})", decks[1])
        # ngspice lowercases paths in control commands, so the node file is named without a folder
        self.assertIn("\nwrnodev transfer_upper.nodes\n", decks[0])
        self.assertIn("full start: no operating point", message)
        self.assertIn("ramp start: stalled at 32 us", message)

    def test_full_start_that_runs_is_not_repeated(self):
        decks, message = self.run_starts([None])
        self.assertEqual(len(decks), 1)
        self.assertIn("transfer.dat", message)


class LogTest(unittest.TestCase):
    def test_pauses_are_not_failures(self):
        log = ["4 : condition met: stop  when time > 8e-05", "doanalyses: too many iterations without convergence", "",
               "run simulation interrupted", "doanalyses: pause requested", "simulation interrupted",
               "doanalyses: tran:  timestep too small; time = 1e-05", "tran simulation(s) aborted",
               "doanalyses: too many iterations without convergence"]
        self.assertEqual(blocks.without_pauses(log), [log[0], log[6], log[7], log[8]])
        self.assertEqual(blocks.without_pauses(["doanalyses: pause requested"]), ["doanalyses: pause requested"])


def noise_grid():
    """The frequencies of the noise deck, 20 points a decade from 0.01 Hz to 2 GHz."""
    return blocks.NOISE_START * 10 ** (np.arange(227) / blocks.NOISE_PER_DECADE)


class NoiseTest(unittest.TestCase):
    def test_white_density(self):
        frequency = np.logspace(0, 8, 161)
        rms = blocks.band_rms(frequency, np.full(frequency.size, 2e-9), 10.0, 1e6)
        self.assertAlmostEqual(rms, 2e-9 * np.sqrt(1e6 - 10.0), delta=1e-15)

    def test_flat_density_over_each_drift_band(self):
        # 0.03, 0.3 and 3 Hz fall between grid points, so a band edge taken at a grid point fails
        frequency = noise_grid()
        bands = blocks.drift_bands(frequency, np.full(frequency.size, 1e-6))
        edges = [0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 1 / (1536 * 20e-6)]
        self.assertEqual([(low, high) for low, high, _ in bands], list(zip(edges[:-1], edges[1:])))
        for low, high, rms in bands:
            self.assertAlmostEqual(rms / (1e-6 * np.sqrt(high - low)), 1.0, delta=1e-9)

    def test_flicker_density_over_each_drift_band(self):
        # power density K / f integrates to K ln(high / low) in every band
        frequency = noise_grid()
        flicker = 4e-12
        bands = blocks.drift_bands(frequency, np.sqrt(flicker / frequency))
        for low, high, rms in bands:
            self.assertAlmostEqual(rms ** 2 / (flicker * np.log(high / low)), 1.0, delta=1e-9)
        whole = blocks.stimulus_noise(frequency, np.sqrt(flicker / frequency))
        self.assertAlmostEqual(whole["drift"] ** 2 / (flicker * np.log(blocks.NOISE_LOW / 0.03)), 1.0, delta=1e-9)
        self.assertAlmostEqual(whole["noise"] ** 2 / (flicker * np.log(1e9 / blocks.NOISE_LOW)), 1.0, delta=1e-9)
        self.assertAlmostEqual(whole["drift"] ** 2, sum(rms ** 2 for _, _, rms in bands), delta=1e-18)

    def test_first_order_roll_off(self):
        # 1 uV/rtHz through a 1 kHz pole, integrated far beyond it: pi/2 times the pole
        frequency = np.logspace(-2, 8, 2001)
        density = 1e-6 / np.sqrt(1 + (frequency / 1e3) ** 2)
        rms = blocks.band_rms(frequency, density, 0.01, 1e8)
        self.assertAlmostEqual(rms, 1e-6 * np.sqrt(np.pi / 2 * 1e3), delta=1e-8)

    def test_noise_band_reaches_one_gigahertz(self):
        frequency = noise_grid()
        density = np.where(frequency > 0.999e8, 1e-8, 1e-12)
        rms = blocks.stimulus_noise(frequency, density)["noise"]
        self.assertAlmostEqual(rms, 1e-8 * np.sqrt(9e8), delta=1e-8 * np.sqrt(9e8) * 1e-3)

    def test_spectrum_that_misses_the_band_fails(self):
        frequency = noise_grid()
        for low, high in ((0.03, 32.6), (32.6, 1e9)):
            for cut in (frequency[frequency > low * 1.05], frequency[frequency < high * 0.95]):
                with self.assertRaises(blocks.BlockError):
                    blocks.band_rms(cut, np.ones(cut.size), low, high)

    def test_negative_or_garbled_spectrum_fails(self):
        frequency = noise_grid()
        density = np.full(frequency.size, 1e-7)
        broken = [
            (frequency, np.where(frequency > 1.0, -1e-7, 1e-7)),
            (frequency, np.where(frequency > 1.0, 0.0, 1e-7)),
            (frequency, np.where(frequency > 1.0, np.nan, 1e-7)),
            (frequency[::-1], density),
            (frequency, density[:-1]),
            (np.concatenate(([0.0], frequency)), np.concatenate(([1e-7], density))),
        ]
        for rows, values in broken:
            with self.assertRaises(blocks.BlockError):
                blocks.band_rms(rows, values, 0.03, 32.6)
        with self.assertRaises(blocks.BlockError):
            blocks.band_rms(frequency, density, 32.6, 0.03)

    def test_spectrum_file(self):
        rows = "".join(f" {f:.9e} {1e-7:.9e}\n" for f in noise_grid())
        path = casefiles.write_text(self, " frequency onoise_spectrum\n" + rows, ".dat")
        frequency, density = blocks.read_spectrum(path)
        self.assertEqual(frequency.size, 227)
        self.assertAlmostEqual(blocks.band_rms(frequency, density, 1.0, 10.0), 3e-7, delta=1e-15)
        for text in (" frequency inoise_spectrum\n" + rows, " time onoise_spectrum\n" + rows,
                     " frequency onoise_spectrum\n" + rows.replace("e-07", "x-07", 1),
                     " frequency onoise_spectrum\n" + rows[:200]):
            with self.assertRaises(blocks.BlockError):
                blocks.read_spectrum(casefiles.write_text(self, text, ".dat"))

    def test_in_lsb(self):
        self.assertAlmostEqual(blocks.noise_lsb(0.5 / 1024, 1), 1.0)
        self.assertAlmostEqual(blocks.noise_lsb(0.5 / 1024, 0), 2.0)


class NoiseDeckTest(unittest.TestCase):
    def test_nodeset_moves_into_the_stimulus(self):
        source = casefiles.write_text(self, "\n".join([
            ".nodeset v(vdd) = 1.2", ".nodeset v(en_source) = 1.2", ".nodeset v(sump) = 0.597",
            ".nodeset v(xbias.k0) = 0.2428", ".nodeset v(outp) = 0.6", ".nodeset v(stair) = 33",
            ".nodeset v(ready) = 1.2", ""]), ".spice")
        target = casefiles.write_text(self, "", ".spice")
        blocks.stimulus_nodeset(source, target)
        with open(target) as handle:
            self.assertEqual(handle.read().splitlines(), [
                ".nodeset v(vdd) = 1.2", ".nodeset v(xstim.sump) = 0.597", ".nodeset v(xstim.xbias.k0) = 0.2428",
                ".nodeset v(outp) = 0.6", ".nodeset v(ready) = 1.2"])

    def test_unread_nodeset_line_fails(self):
        source = casefiles.write_text(self, ".nodeset v(vdd) = 1.2\n.ic v(sump) = 0.6\n", ".spice")
        with self.assertRaises(blocks.BlockError):
            blocks.stimulus_nodeset(source, casefiles.write_text(self, "", ".spice"))
        with self.assertRaises(blocks.BlockError):
            blocks.stimulus_nodeset("/nonexistent/transfer.nodes.spice", casefiles.write_text(self, "", ".spice"))

    def operating_point(self, outp, outn, sump=0.6, sumn=0.6):
        text = " v(outp) v(outn) v(xstim.sump) v(xstim.sumn)\n" + f" {outp} {outn} {sump} {sumn}\n"
        return casefiles.write_text(self, text, ".op")

    def test_operating_point_at_the_top_of_the_span(self):
        blocks.check_operating_point(self.operating_point(0.725, 0.475), 1)
        blocks.check_operating_point(self.operating_point(0.6625, 0.5375), 0)
        broken = [(self.operating_point(0.475, 0.725), 1), (self.operating_point(0.6, 0.6), 1),
                  (self.operating_point(0.395, 0.145), 1), (self.operating_point(0.725, 0.475, 0.27, 0.6), 1),
                  (self.operating_point(0.725, 0.475), 0), ("/nonexistent/stimulus_noise.op", 1)]
        for path, upper in broken:
            with self.assertRaises(blocks.BlockError):
                blocks.check_operating_point(path, upper)


class ParameterTextTest(unittest.TestCase):
    def test_noise_and_drift_lines(self):
        currents = {"units": np.full(64, 250e-9), "dither": np.array([250e-9, 500e-9, 1e-6]),
                    "elements": np.full(64, 7.8e-9), "unsteered": 0.0}
        curves = {upper: blocks.STAIR_CURRENTS * 22e3 for upper in (1, 0)}
        frequency = noise_grid()
        noise = {1: blocks.stimulus_noise(frequency, np.full(frequency.size, 1e-6)),
                 0: blocks.stimulus_noise(frequency, np.full(frequency.size, 2e-6))}
        lines = blocks.parameter_text(currents, curves, noise, "tt").splitlines()
        names = [line.split()[0] for line in lines if not line.startswith("#")]
        self.assertEqual([name for name in names if name.startswith("element")], [f"element{e}" for e in range(64)])
        self.assertEqual(names.count("fine_unsteered"), 1)
        fields = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("noise_")}
        self.assertAlmostEqual(float(fields["noise_upper"][0]) / (1e-6 * np.sqrt(1e9 - blocks.NOISE_LOW)), 1.0, delta=1e-6)
        self.assertAlmostEqual(float(fields["noise_lower"][0]) / (2e-6 * np.sqrt(1e9 - blocks.NOISE_LOW)), 1.0, delta=1e-6)
        for name, density in (("drift_upper", 1e-6), ("drift_lower", 2e-6)):
            bands = [line.split()[1:] for line in lines if line.split()[0] == name]
            self.assertEqual([(low, high) for low, high, _ in bands],
                             [("0.03", "0.1"), ("0.1", "0.3"), ("0.3", "1"), ("1", "3"), ("3", "10"), ("10", "32.5521")])
            for low, high, rms in bands:
                self.assertAlmostEqual(float(rms) / (density * np.sqrt(float(high) - float(low))), 1.0, delta=1e-5)


if __name__ == "__main__":
    unittest.main()
