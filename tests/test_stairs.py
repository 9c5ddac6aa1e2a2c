import os
import re
import tempfile
import unittest

import numpy as np

from dsmeas import stairs


def value_at(lines, name, time):
    """Value of a generated PWL source just before the given time, with {vdd} read as 1."""
    text = " ".join(line[2:] if line.startswith("+ ") else "\n" + line for line in lines)
    match = re.search(rf"^{name} \S+ 0 pwl\((.*)\) *$", text, re.MULTILINE)
    words = [1.0 if word == "{vdd}" else float(word) for word in match.group(1).split()]
    points = list(zip(words[0::2], words[1::2]))
    return [value for start, value in points if start < time][-1]


def stair_value(lines, name, stair):
    """Value of a generated stair source at a settled stair, with {vdd} read as 1."""
    text = " ".join(line[2:] if line.startswith("+ ") else "\n" + line for line in lines)
    match = re.search(rf"^b{name} \S+ 0 v = (?:\{{vdd\}} \* )?pwl\(v\(stair\),(.*)\) *$", text, re.MULTILINE)
    words = [float(word) for word in match.group(1).replace(",", " ").split()]
    points = list(zip(words[0::2], words[1::2]))
    return [value for where, value in points if where <= stair][-1]


def settling(stairs, time_constants, levels, step=0.2e-6, length=12e-6):
    """A transient of stairs, each settling from the level before to its own with its own time
    constant over its length, sampled every step."""
    rows = []
    for index in range(stairs):
        start = levels[index - 1] if index else 0.0
        for time in np.arange(0, length + step / 2, step):
            value = levels[index] + (start - levels[index]) * np.exp(-time / time_constants[index])
            rows.append((index * length + time + index * 1e-9, index, 0.6 + value / 2, 0.6 - value / 2))
    time, stair, outp, outn = (np.array(column) for column in zip(*rows))
    return {"time": time, "v(stair)": stair, "v(outp)": outp, "v(outn)": outn}


class SettleTest(unittest.TestCase):
    def test_settled_stairs_are_read_at_their_ends(self):
        levels = [0.01, -0.02, 0.03]
        data = settling(3, [0.5e-6] * 3, levels)
        readings, drifts = stairs.settled_readings(data, 3, 1e-6)
        np.testing.assert_allclose(readings[:, 0] - readings[:, 1], levels, atol=1e-9)
        self.assertLess(max(drifts), 1e-9)

    def test_drift_over_the_last_interval(self):
        # a 10 mV step with a 3 us time constant moves 10 mV (e^-10/3 - e^-4) = 173.6 uV in the
        # last 2 us of a 12 us stair
        data = settling(2, [0.5e-6, 3e-6], [0.0, 0.01])
        with self.assertRaisesRegex(stairs.SettleError, "stair 1 has not settled: V_diff moved 174 uV"):
            stairs.settled_readings(data, 2, 1e-6)
        _, drifts = stairs.settled_readings(data, 2, 1e-3)
        self.assertAlmostEqual(drifts[1], 0.01 * (np.exp(-10 / 3) - np.exp(-4)), delta=1e-8)

    def test_the_worst_stair_is_named_in_either_order(self):
        for constants, worst in (([0.5e-6, 2e-6, 3e-6], 2), ([0.5e-6, 3e-6, 2e-6], 1)):
            data = settling(3, constants, [0.0, 0.01, 0.02])
            with self.assertRaisesRegex(stairs.SettleError, f"stair {worst} has not settled.*2 stairs over it"):
                stairs.settled_readings(data, 3, 1e-6)

    def test_unsettled_then_settled_and_the_reverse(self):
        for constants, worst in (([3e-6, 0.5e-6], 0), ([0.5e-6, 3e-6], 1)):
            with self.assertRaisesRegex(stairs.SettleError, f"stair {worst} has not settled"):
                stairs.settled_readings(settling(2, constants, [0.01, 0.02]), 2, 1e-6)

    def test_missing_short_or_broken_stairs_fail(self):
        data = settling(3, [0.5e-6] * 3, [0.0, 0.01, 0.02])
        with self.assertRaisesRegex(stairs.SettleError, "never reached stair 3"):
            stairs.settled_readings(data, 4, 1e-6)
        short = settling(2, [0.1e-6] * 2, [0.0, 0.01], length=1.5e-6)
        with self.assertRaisesRegex(stairs.SettleError, "less than one interval"):
            stairs.settled_readings(short, 2, 1e-6)
        split = dict(data, **{"v(stair)": np.where(np.arange(data["time"].size) == 70, 0.0, data["v(stair)"])})
        with self.assertRaisesRegex(stairs.SettleError, "not one run"):
            stairs.settled_readings(split, 3, 1e-6)
        with self.assertRaises(stairs.SettleError):
            stairs.settled_readings({key: data[key] for key in ("time", "v(stair)", "v(outp)")}, 3, 1e-6)


class DcStaircaseTest(unittest.TestCase):
    def setUp(self):
        self.steps = stairs.dc_steps()
        self.lines = stairs.dc_deck()

    def test_every_code_up_then_down(self):
        codes = [(state["SWEEP"], state["CODE"]) for state in self.steps]
        self.assertEqual(codes, [(0, code) for code in range(65)] + [(1, code) for code in range(64, -1, -1)])

    def test_fine_and_dither_ends(self):
        for state in self.steps:
            self.assertEqual((state["FINE"], state["DITHER"]), (state["SWEEP"], state["SWEEP"]))

    def test_each_step_moves_one_unit(self):
        for before, after in zip(self.steps, self.steps[1:]):
            moved = sum(before[f"T{unit}"] != after[f"T{unit}"] for unit in range(64))
            self.assertEqual(moved, 0 if after["CODE"] == before["CODE"] else 1)
            self.assertEqual(sum(after[f"T{unit}"] for unit in range(64)), after["CODE"])

    def test_sources_follow_the_stairs(self):
        for index, state in enumerate(self.steps):
            self.assertEqual(stair_value(self.lines, "t5", index), state["T5"])
            self.assertEqual(stair_value(self.lines, "t63", index), state["T63"])
            self.assertEqual(stair_value(self.lines, "fine", index), state["FINE"])

    def test_loop_constants(self):
        constants = dict(re.fullmatch(r"\.csparam (\w+) = (\S+)", line).groups()
                         for line in self.lines if line.startswith(".csparam"))
        self.assertEqual(int(constants["stairs"]), 130)
        self.assertEqual(float(constants["first"]), 80e-6)
        self.assertEqual(float(constants["interval"]), 2e-6)
        self.assertAlmostEqual(float(constants["bound"]), 0.8e-6, places=12)
        stop = float(next(line for line in self.lines if line.startswith(".tran")).split()[2])
        self.assertGreater(stop, 80e-6 + 130 * float(constants["longest"]))

    def test_stair_schedule(self):
        # stair k > 0 is scheduled 12 us after the last, from 80 us, with a 5 ns edge and a delay
        text = " ".join(line[2:] if line.startswith("+ ") else "\n" + line for line in self.lines)
        source = next(line.strip() for line in text.splitlines() if line.startswith("vstair stair 0 pwl("))
        self.assertTrue(source.endswith(") td=0"))
        words = [float(word) for word in source[len("vstair stair 0 pwl("):-len(") td=0")].split()]
        points = list(zip(words[0::2], words[1::2]))
        self.assertEqual(points[:5], [(0.0, 0.0), (80e-6, 0.0), (80.005e-6, 1.0), (92e-6, 1.0), (92.005e-6, 2.0)])
        self.assertEqual(len(points), 1 + 2 * 129)
        self.assertAlmostEqual(points[-1][0], 80e-6 + 128 * 12e-6 + 5e-9, delta=1e-15)
        self.assertEqual(points[-1][1], 129.0)


class PowerStepsTest(unittest.TestCase):
    def test_configuration_two_starts_at_unit_sixteen(self):
        steps, stop = stairs.power_steps()
        self.assertAlmostEqual(stop, 1020e-6, places=12)
        time, state = steps[13]
        self.assertAlmostEqual(time, 540e-6, places=12)
        on = [unit for unit in range(64) if state[f"T{unit}"]]
        self.assertEqual(on, list(range(16, 48)))

    def test_fine_trials_hold_the_last_msb_trial(self):
        steps, _ = stairs.power_steps()
        for _, state in steps[7:13]:
            self.assertEqual(sum(state[f"T{unit}"] for unit in range(64)), 21)
        fine = [sum(state[f"F{bit}"] << bit for bit in range(6)) for _, state in steps[7:13]]
        self.assertEqual(fine, [32, 16, 24, 28, 30, 31])

    def test_parked_at_mid_scale(self):
        steps, _ = stairs.power_steps()
        _, state = steps[0]
        self.assertEqual(sum(state[f"T{unit}"] for unit in range(64)), 32)
        self.assertEqual((state["F4"], state["D2"]), (1, 1))


class UnitTest(unittest.TestCase):
    def test_one_unit_a_slot(self):
        steps, stop = stairs.unit_steps()
        self.assertAlmostEqual(stop, 65e-6)
        self.assertEqual([sum(state.values()) for _, state in steps], [0] + [1] * 64 + [0])
        self.assertEqual(steps[8][1]["T7"], 1)
        self.assertEqual(steps[8][0], 8e-6)

    def test_sources_match_the_slots(self):
        lines = stairs.unit_deck()
        self.assertEqual(lines[0], "vt0 t0 0 pwl(0 0 1e-06 0 1.01e-06 {vdd} 2e-06 {vdd} 2.01e-06 0)")
        self.assertEqual(lines[63], "vt63 t63 0 pwl(0 0 6.4e-05 0 6.401e-05 {vdd} 6.5e-05 {vdd} 6.501e-05 0)")
        self.assertEqual(len(lines), 64)


class CommandTest(unittest.TestCase):
    def test_first_line_says_generated(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "dc_codes.spice")
            self.assertEqual(stairs.main(["dc", path]), 0)
            with open(path) as handle:
                self.assertIn("Generated by tools/dsmeas/stairs.py", handle.readline())

    def test_unknown_bench_fails(self):
        self.assertEqual(stairs.main(["settle", "/tmp/x.spice"]), 2)
        self.assertEqual(stairs.main(["dc"]), 2)


if __name__ == "__main__":
    unittest.main()
