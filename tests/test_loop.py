import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

from dsmeas import loop  # noqa: E402

LOOP_DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "loop.sp")


def two_pole(frequency, dc_gain, pole1, pole2, sign=1.0):
    s = 1j * frequency
    return sign * dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def write(path, frequency, gain):
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))


MID_SCALE = {"v(outp)": 0.6012, "v(outn)": 0.6008, "v(sump)": 0.5981, "v(sumn)": 0.5984, "v(vcm)": 0.6010}


def write_point(folder, point=MID_SCALE, settled=MID_SCALE):
    """op.dat as ngspice writes it after op (its first column is the plot's scale), and
    settled.dat, a transient that ends at settled."""
    names = list(loop.NODES)
    with open(os.path.join(folder, "op.dat"), "w") as handle:
        handle.write(" outp " + " ".join(names) + "\n")
        handle.write(f" {point['v(outp)']} " + " ".join(str(point[name]) for name in names) + "\n")
    with open(os.path.join(folder, "settled.dat"), "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for time in (0.0, 25e-6, 50e-6):
            row = point if time == 0 else settled
            handle.write(f"{time} " + " ".join(str(row[name]) for name in names) + "\n")


class PhaseMarginTest(unittest.TestCase):
    def setUp(self):
        self.frequency = np.logspace(1, 9, 801)

    def test_two_pole_loop(self):
        # dominant pole 100 Hz, gain 1e4, second pole at the 1 MHz crossing: about 52 degrees
        gain = two_pole(self.frequency, 1e4, 100.0, 1e6)
        margin, unity = loop.phase_margin(self.frequency, gain)
        magnitude = np.abs(two_pole(np.array([unity]), 1e4, 100.0, 1e6))[0]
        self.assertAlmostEqual(magnitude, 1.0, places=2)
        expected = 180 - 90 - np.degrees(np.arctan(unity / 1e6))
        self.assertAlmostEqual(margin, expected, delta=0.2)
        self.assertGreater(margin, 45)
        self.assertLess(margin, 60)

    def test_single_pole_is_ninety(self):
        gain = two_pole(self.frequency, 1e4, 100.0, 1e12)
        margin, unity = loop.phase_margin(self.frequency, gain)
        self.assertAlmostEqual(margin, 90.0, delta=0.1)
        self.assertAlmostEqual(unity / 1e6, 1.0, delta=0.01)

    def test_lower_second_pole_gives_less_margin(self):
        wide, _ = loop.phase_margin(self.frequency, two_pole(self.frequency, 1e4, 100.0, 1e7))
        narrow, _ = loop.phase_margin(self.frequency, two_pole(self.frequency, 1e4, 100.0, 3e5))
        self.assertGreater(wide, narrow + 20)

    def test_positive_feedback_fails(self):
        gain = two_pole(self.frequency, 1e4, 100.0, 1e6, sign=-1.0)
        with self.assertRaises(loop.LoopError):
            loop.phase_margin(self.frequency, gain)

    def test_no_crossing_fails(self):
        gain = two_pole(self.frequency, 0.5, 100.0, 1e6)
        with self.assertRaises(loop.LoopError):
            loop.phase_margin(self.frequency, gain)
        gain = np.full(self.frequency.shape, 1e3 + 0j)
        with self.assertRaises(loop.LoopError):
            loop.phase_margin(self.frequency, gain)

    def test_files_and_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            good = os.path.join(folder, "good.dat")
            bad = os.path.join(folder, "bad.dat")
            write(good, self.frequency, two_pole(self.frequency, 1e4, 100.0, 1e6))
            write_point(folder)
            with open(bad, "w") as handle:
                handle.write("1 2 3\nnot numbers here\n")
            self.assertEqual(loop.main(["pm_a", good, "pm_b", good]), 0)
            self.assertEqual(loop.main(["pm_a", good, "pm_b", bad]), 1)
            self.assertEqual(loop.main(["pm_a", os.path.join(folder, "missing.dat")]), 1)
            self.assertEqual(loop.main(["pm_a"]), 2)
            with self.assertRaises(loop.LoopError):
                loop.read_loop(bad)


class OperatingPointTest(unittest.TestCase):
    def check(self, **changes):
        point = dict(MID_SCALE)
        for name, shift in changes.items():
            point[f"v({name})"] += shift
        loop.check_point(point, point)

    def test_mid_scale_passes(self):
        self.check()

    def test_each_node_off_by_50_mv_fails(self):
        for name in ("outp", "outn", "sump", "sumn", "vcm"):
            with self.assertRaises(loop.LoopError):
                self.check(**{name: 0.050})
            with self.assertRaises(loop.LoopError):
                self.check(**{name: -0.050})

    def test_output_common_mode_within_its_budget_passes(self):
        self.check(outp=-0.008, outn=-0.008)
        with self.assertRaises(loop.LoopError):
            self.check(outp=-0.012, outn=-0.012)

    def test_summing_nodes_apart_fail(self):
        self.check(sump=0.002)
        with self.assertRaises(loop.LoopError):
            self.check(sump=0.004)

    def test_point_that_moves_in_the_transient_fails(self):
        settled = dict(MID_SCALE, **{"v(outp)": MID_SCALE["v(outp)"] + 0.003})
        with self.assertRaises(loop.LoopError):
            loop.check_point(MID_SCALE, settled)

    def test_command_line_needs_a_settled_point(self):
        frequency = np.logspace(1, 9, 801)
        with tempfile.TemporaryDirectory() as folder:
            good = os.path.join(folder, "dm.dat")
            write(good, frequency, two_pole(frequency, 1e4, 100.0, 1e6))
            self.assertEqual(loop.main(["pm_a", good]), 1)
            write_point(folder)
            self.assertEqual(loop.main(["pm_a", good]), 0)
            write_point(folder, dict(MID_SCALE, **{"v(sump)": 0.6481}))
            self.assertEqual(loop.main(["pm_a", good]), 1)
            write_point(folder, MID_SCALE, dict(MID_SCALE, **{"v(outn)": 0.5508}))
            self.assertEqual(loop.main(["pm_a", good]), 1)
            with open(os.path.join(folder, "op.dat"), "w") as handle:
                handle.write(" outp v(outp) v(outn)\n 0.6 0.6 0.6\n")
            self.assertEqual(loop.main(["pm_a", good]), 1)


# A differential loop of known gain, broken between XP (the forward side, an amplifier's input
# with its own resistance and capacitance) and SUMP (the return side, a Thevenin source behind
# RO, with RC between the two summing nodes so that the differential half sees RC/2). Each
# half: G inverts into R1 || C1, E follows it, RO returns it.
KNOWN_LOOP = {"gm": 1e-3, "r1": 10e6, "c1": 10e-12, "k": 1.0, "ro": 100e3, "rc": 200e3,
              "rin": 10e6, "cin": 0.5e-12}

KNOWN_LOOP_NETLIST = """
rinp XP 0 {rin}
cinp XP 0 {cin}
rinn XN 0 {rin}
cinn XN 0 {cin}
gp AP 0 XP 0 {gm}
gn AN 0 XN 0 {gm}
r1p AP 0 {r1}
c1p AP 0 {c1}
r1n AN 0 {r1}
c1n AN 0 {c1}
ep RP 0 AP 0 {k}
en RN 0 AN 0 {k}
rop RP SUMP {ro}
ron RN SUMN {ro}
rc SUMP SUMN {rc}
"""


def known_loop_gain(frequency, gm, r1, c1, k, ro, rc, rin, cin):
    """Differential loop gain of KNOWN_LOOP with the break loaded as in the circuit."""
    s = 2j * np.pi * frequency
    amplifier = gm * r1 / (1 + s * r1 * c1) * k
    half = rc / 2
    thevenin = half / (ro + half)
    source = ro * half / (ro + half)
    forward = rin / (1 + s * rin * cin)
    return amplifier * thevenin * forward / (forward + source)


def loop_deck_parts():
    """The loop deck's probes at the differential break and its differential double injection."""
    with open(LOOP_DECK) as handle:
        lines = handle.read().splitlines()
    probes = [line for line in lines if re.match(r"^(vmy|iz|vz)[pn]\s", line)]
    start = lines.index("* differential voltage injection")
    end = lines.index("wrdata dm.dat tdm")
    return probes, lines[start:end + 1]


class DoubleInjectionTest(unittest.TestCase):
    """The loop deck's differential probes and its combination of the two injections, run in
    ngspice around KNOWN_LOOP, must give that loop's closed-form gain."""

    def test_deck_gives_the_known_loop_gain(self):
        probes, injection = loop_deck_parts()
        self.assertEqual(len(probes), 6, "the loop deck's six differential probes are not found")
        with tempfile.TemporaryDirectory() as folder:
            deck = ["Known differential loop, probed as the loop deck probes the stage",
                    KNOWN_LOOP_NETLIST.format(**KNOWN_LOOP), *probes, "", ".control", *injection, ".endc", ".end"]
            with open(os.path.join(folder, "known.sp"), "w") as handle:
                handle.write("\n".join(deck) + "\n")
            run = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True, text=True,
                                 timeout=120, env=dict(os.environ, HOME=folder))
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            frequency, gain = loop.read_loop(os.path.join(folder, "dm.dat"))
        expected = known_loop_gain(frequency, **KNOWN_LOOP)
        error = np.max(np.abs(gain / expected - 1))
        self.assertLess(error, 1e-6, f"deck's loop gain is off the closed form by up to {error:.3g} (relative)")
        margin, _ = loop.phase_margin(frequency, gain)
        expected_margin, _ = loop.phase_margin(frequency, expected)
        self.assertAlmostEqual(margin, expected_margin, delta=0.01)

    def test_closed_form_has_a_loaded_break(self):
        # the forward side's loading costs about 40 degrees of margin, so a current ratio of the
        # wrong sign cannot pass unseen
        frequency = np.logspace(1, 9, 641)
        loaded, _ = loop.phase_margin(frequency, known_loop_gain(frequency, **KNOWN_LOOP))
        unloaded, _ = loop.phase_margin(frequency, known_loop_gain(frequency, **dict(KNOWN_LOOP, cin=0.0, rin=1e18)))
        self.assertGreater(unloaded - loaded, 10)


if __name__ == "__main__":
    unittest.main()
