"""Block simulations for the stimulus model, at the run's own corner and mismatch sample.

    python3 -m dsmeas.blocks FOLDER      writes FOLDER/stimulus.txt and prints its figures

The header and the cells come from SIGNOFF_HEADER and SIGNOFF_NETLIST. Every figure is simulated
in this call, and a failed simulation or a missing figure ends it with exit code 1.
"""

import os
import re
import shutil
import string
import subprocess
import sys

import numpy as np

from dsmeas import stairs
from dsmeas.dc import ADC_SPAN
from dsmeas.rundata import read_table
from dsmeas.stairs import number

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECKS = os.path.join(ROOT, "model", "blocks")
KIT = "ihp-sg13g2"
FAILURES = ("timestep too small", "simulation(s) aborted", "doanalyses:", "no such vector", "error on line",
            "could not find", "unknown model", "fatal")


UNITS = 64
DITHER_GROUPS = 3
FINE_BITS = 6
FINE_ELEMENTS = 64
UNIT_CURRENT = 250e-9
ELEMENT_CURRENT = 2 * UNIT_CURRENT / FINE_ELEMENTS

# transimpedance stage: a settled staircase of I_diff over the widest code (73 units, +-18.25 uA)
# and more, first read after the start-up. A bound of 1 uV leaves at most 0.6 uV a point.
STAIR_CURRENTS = np.linspace(-20e-6, 20e-6, 33)
STAIR_FIRST = 80e-6
STAIR_DWELL = 12e-6
STAIR_BOUND = 1e-6
STAIR_LONGEST = 40e-6
COMMON_MODE = 0.6
COMMON_MODE_SPREAD = 0.05

# Stimulus noise, from the reciprocal of one full T_k measurement (1536 cycles of 50 kHz) to
# 1 GHz, because the ADC's sampler sees the stage's noise up to its own bandwidth. Below it the
# noise is a drift over a whole test (about 32 s), given to the model in six bands.
NOISE_LOW = 1.0 / (1536 * 20e-6)
NOISE_HIGH = 1e9
DRIFT_EDGES = (0.03, 0.1, 0.3, 1.0, 3.0, 10.0, NOISE_LOW)
NOISE_START = 0.01
NOISE_STOP = 2e9
NOISE_PER_DECADE = 20
NOISE_CODE = {"msb": 56, "dither": 3, "fine": 16}
STIMULUS = os.path.join(ROOT, "spice", "ds_stimulus.spice")
FINE_STATIC = os.path.join(ROOT, "benches", "fine_static.sp")

# nodes of the transfer deck that are also nodes of the noise deck's top level
TOP_NODES = ("vdd", "en", "iref", "range", "outp", "outn", "ready")
TRANSFER_ONLY = ("en_source", "stair")


class BlockError(Exception):
    pass


def kit_init():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set")
    path = os.path.join(root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.exists(path):
        raise BlockError(f"{path}: missing")
    return path


def fill(template, folder, name, values):
    """The deck model/blocks/TEMPLATE with its $names filled in, written as FOLDER/NAME.sp."""
    try:
        with open(os.path.join(DECKS, template)) as handle:
            text = handle.read()
    except OSError as problem:
        raise BlockError(f"{template}: {problem.strerror}") from None
    try:
        text = string.Template(text).substitute(values)
    except (KeyError, ValueError) as problem:
        raise BlockError(f"{template}: no value for {problem}") from None
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    return deck


def ngspice(deck, folder, outputs):
    """Runs one deck on one thread in its folder, after removing the outputs that it must write."""
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    log = os.path.splitext(deck)[0] + ".log"
    shutil.copy(kit_init(), os.path.join(folder, ".spiceinit"))
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    finished = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, env=environment,
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError:
        raise BlockError(f"{deck}: ngspice left no log") from None
    if finished.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {finished.returncode} (see {log})")
    text = "\n".join(without_pauses(text.lower().splitlines()))
    for failure in FAILURES:
        if failure in text:
            raise BlockError(f"{deck}: ngspice reports '{failure}' (see {log})")


def without_pauses(lines):
    """The log without the lines that a settled staircase's loop makes each time it stops the
    transient: 'doanalyses:' with the reason, then 'simulation interrupted'. At the first stop
    the reason is left over from the operating point's gmin stepping, so it reads as a failure
    although the transient goes on."""
    kept, waiting = [], None
    for line in lines:
        if not line.strip():
            continue
        if waiting is not None:
            if line.strip().endswith("simulation interrupted"):
                waiting = None
                continue
            kept.append(waiting)
            waiting = None
        if line.startswith("doanalyses:"):
            waiting = line
        else:
            kept.append(line)
    if waiting is not None:
        kept.append(waiting)
    return kept


def table(path, columns, min_rows=10, scale="time"):
    try:
        data = read_table(path, BlockError, min_rows=min_rows, scale=scale)
    except OSError as problem:
        raise BlockError(f"{path}: {problem.strerror}") from None
    for column in columns:
        if column not in data:
            raise BlockError(f"{path}: no column {column}")
    return data


# Arrays

def array_controls():
    return ([f"t{unit}" for unit in range(UNITS)] + [f"d{group}" for group in range(DITHER_GROUPS)]
            + [f"e{element}" for element in range(FINE_ELEMENTS)])


def write_array_controls(path, vdd):
    """Control k of array_controls() is high at SELECT = k + 1 alone."""
    lines = ["* Generated by tools/dsmeas/blocks.py; do not edit"]
    for point, name in enumerate(array_controls(), start=1):
        lines.append(f"b{name} {name} 0 v = abs(v(select) - {point}) < 0.5 ? {number(vdd)} : 0")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(array_controls())


def read_sweep(path, columns, points):
    """A DC sweep written by wrdata with wr_singlescale and wr_vecnames, one row per point."""
    data = table(path, columns, min_rows=points, scale="v-sweep")
    if len(data["v-sweep"]) != points or not np.allclose(data["v-sweep"], np.arange(points)):
        raise BlockError(f"{path}: sweep points are not exactly 0 to {points - 1}")
    return data


def array_currents(data):
    """Each unit's, group's and fine element's current from the step of (I_P - I_N) / 2 against the
    first point, the fine array's unsteered current from the first point itself, and the arrays'
    total current."""
    controls = array_controls()
    difference = {name: data[f"i(v{name}p)"] - data[f"i(v{name}n)"] for name in ("msb", "fine", "dither")}
    total = sum(data[f"i(v{name}{side})"][0] for name in ("msb", "fine", "dither") for side in "pn")
    array_of = {"t": "msb", "d": "dither", "e": "fine"}
    currents = {}
    for point, control in enumerate(controls, start=1):
        steps = difference[array_of[control[0]]]
        currents[control] = (steps[point] - steps[0]) / 2.0
    units = np.array([currents[f"t{unit}"] for unit in range(UNITS)])
    dither = np.array([currents[f"d{group}"] for group in range(DITHER_GROUPS)])
    elements = np.array([currents[f"e{element}"] for element in range(FINE_ELEMENTS)])

    # With every element low, I_P - I_N of the fine array is -(sum of elements) - unsteered
    unsteered = -difference["fine"][0] - elements.sum()
    check_currents(units, dither, elements, unsteered)
    return {"units": units, "dither": dither, "elements": elements, "unsteered": unsteered, "total": total}


def check_currents(units, dither, elements, unsteered):
    """Each unit and dither group within a factor of 1.5 of its design value, so a wrong slot or
    sign fails. A fine element may read anything from zero to 1.5 times its design value, and the
    unsteered current anything up to the whole feed, because an element whose switch is wired to
    SUMN steers nothing and must reach the model as it is. The fine array's whole current must
    still be within a factor of 1.5 of two units."""
    expected = ([("unit", UNIT_CURRENT, value) for value in units]
                + [(f"dither{group}", UNIT_CURRENT * 2 ** group, value) for group, value in enumerate(dither)])
    for name, design, value in expected:
        if not np.isfinite(value) or not design / 1.5 < value < design * 1.5:
            raise BlockError(f"{name} current {value:.4g} A, design value {design:.4g} A")
    # a tenth of an element below zero covers leakage and the solver's tolerance
    floor = -0.1 * ELEMENT_CURRENT
    for element, value in enumerate(elements):
        if not np.isfinite(value) or not floor < value < 1.5 * ELEMENT_CURRENT:
            raise BlockError(f"fine element {element} current {value:.4g} A, outside 0 to "
                             f"{1.5 * ELEMENT_CURRENT:.4g} A")

    # Each element is read with the others in SUMN, and its current moves a little with its own
    # switch's mismatch, so the 64 readings can add up to a nanoampere more than the all-low
    # total (-1.2 nA at slow in mismatch samples). One element's current below zero allows it.
    if not np.isfinite(unsteered) or not -ELEMENT_CURRENT < unsteered < 2 * UNIT_CURRENT:
        raise BlockError(f"fine unsteered current {unsteered:.4g} A, outside {-ELEMENT_CURRENT:.4g} to "
                         f"{2 * UNIT_CURRENT:.4g} A")
    feed = elements.sum() + unsteered
    if not 2 * UNIT_CURRENT / 1.5 < feed < 2 * UNIT_CURRENT * 1.5:
        raise BlockError(f"fine array current {feed:.4g} A, design value {2 * UNIT_CURRENT:.4g} A")


def simulate_arrays(folder, header, netlist, vdd):
    last = write_array_controls(os.path.join(folder, "controls.spice"), vdd)
    deck = fill("arrays.sp", folder, "arrays", {"header": header, "netlist": netlist, "last": last})
    ngspice(deck, folder, ["arrays.dat"])
    columns = [f"i(v{name}{side})" for name in ("msb", "fine", "dither") for side in "pn"]
    return array_currents(read_sweep(os.path.join(folder, "arrays.dat"), columns, last + 1))


# Transimpedance stage

def staircase(path):
    """Half of each I_diff into SUMP and half out of SUMN, following v(stair), and a last stair at
    zero, whose settled nodes start the noise deck's operating point."""
    currents = list(STAIR_CURRENTS) + [0.0]
    lines = ["* Generated by tools/dsmeas/blocks.py; do not edit"]
    lines += stairs.settle_header(len(currents), STAIR_FIRST, STAIR_DWELL, STAIR_BOUND, STAIR_LONGEST,
                                  stairs.longest_run(len(currents), STAIR_FIRST, STAIR_LONGEST))
    for name, node, sign in (("idiffp", "sump", 0.5), ("idiffn", "sumn", -0.5)):
        lines += stairs.stair_source(name, "0", [sign * current for current in currents], logic=False, kind="i",
                                     reference=node)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def transfer_curve(data):
    """V_diff of every stair once settled, each read with the outputs' common mode at 0.6 V."""
    try:
        readings, _ = stairs.settled_readings(data, len(STAIR_CURRENTS) + 1, STAIR_BOUND)
    except stairs.SettleError as problem:
        raise BlockError(str(problem)) from None
    readings = readings[:len(STAIR_CURRENTS)]
    voltages = readings[:, 0] - readings[:, 1]
    stray = np.abs(readings.mean(axis=1) - COMMON_MODE) > COMMON_MODE_SPREAD
    if np.any(stray):
        raise BlockError(f"the outputs' common mode is off 0.6 V at {np.count_nonzero(stray)} stairs, "
                         f"the first at I_diff = {STAIR_CURRENTS[np.argmax(stray)]:.4g} A")
    if not np.all(np.diff(voltages) > 0):
        raise BlockError("V_diff does not rise with every stair of I_diff")
    return voltages


# Starts of the transfer deck, tried in turn: full supply with EN high from time zero, then a 10 us
# supply ramp. At slow the first one's operating point fails in some mismatch samples and the
# second one stalled as the power-on reset released in others (model bench at slow: sample 18 with
# the first start, sample 15 with the second), and the stairs are read after 80 us either way.
TRANSFER_STARTS = (
    ("full", "{vdd}", "{common}"),
    ("ramp", "pwl(0 0 10u {vdd})", "pwl(0 0 10u {common})"),
)


def simulate_transfer(folder, header, netlist, upper, common):
    """The range's curve, and the settled nodes at I_diff = 0 as .nodeset lines."""
    staircase(os.path.join(folder, "staircase.spice"))
    name = f"transfer_{'upper' if upper else 'lower'}"
    nodes = os.path.join(folder, f"{name}.nodes")
    problems = []
    for start, supply, feed in TRANSFER_STARTS:
        deck = fill("transfer.sp", folder, name if start == "full" else f"{name}_{start}", {
            "header": header, "netlist": netlist, "upper": upper, "nodes": os.path.basename(nodes),
            "supply": supply, "feed": feed.format(common=number(common))})
        try:
            ngspice(deck, folder, ["transfer.dat", nodes])
            break
        except BlockError as problem:
            problems.append(f"{start} start: {problem}")
    else:
        raise BlockError("; ".join(problems))
    data = table(os.path.join(folder, "transfer.dat"), ["v(stair)", "v(outp)", "v(outn)"])
    os.replace(os.path.join(folder, "transfer.dat"), os.path.join(folder, f"{name}.dat"))
    try:
        with open(nodes) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise BlockError(f"{nodes}: not written") from None
    nodeset = [line.replace(".ic ", ".nodeset ", 1) for line in lines if line.startswith(".ic ")]
    if len(nodeset) < 10:
        raise BlockError(f"{nodes}: {len(nodeset)} node voltages")
    with open(nodes + ".spice", "w") as handle:
        handle.write("\n".join(nodeset) + "\n")
    return transfer_curve(data), nodes + ".spice"


# Stimulus noise

def read_spectrum(path):
    """Frequency and output noise density of a wrdata file of onoise_spectrum."""
    data = table(path, ["onoise_spectrum"], min_rows=20, scale="frequency")
    return data["frequency"], data["onoise_spectrum"]


def band_rms(frequency, density, low, high):
    """RMS of an amplitude density (unit per root hertz) from low to high. Between neighbouring
    points the power density is taken as a power law, so a flat or a 1/f spectrum is integrated
    exactly, and a band edge between points is interpolated the same way."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise BlockError("noise spectrum: not numbers") from None
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise BlockError("noise spectrum: frequency and density are not two rows of equal length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise BlockError("noise spectrum: non-finite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BlockError("noise spectrum: frequencies do not rise from above zero")
    if np.any(density <= 0):
        raise BlockError("noise spectrum: density not positive")
    if not 0 < low < high:
        raise BlockError(f"noise band {low:.4g} to {high:.4g} Hz is empty")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise BlockError(f"noise spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                         f"{low:.4g} to {high:.4g} Hz")

    start, stop = max(low, frequency[0]), min(high, frequency[-1])
    inside = frequency[(frequency > start) & (frequency < stop)]
    points = np.concatenate(([start], inside, [stop]))
    log_power = np.interp(np.log(points), np.log(frequency), 2 * np.log(density))
    log_ratio = np.diff(np.log(points))
    exponent = np.diff(log_power) / log_ratio + 1
    scaled = exponent * log_ratio
    safe = np.where(np.abs(scaled) < 1e-9, 1.0, exponent)
    growth = np.where(np.abs(scaled) < 1e-9, log_ratio * (1 + scaled / 2), np.expm1(scaled) / safe)
    return float(np.sqrt(np.sum(np.exp(log_power[:-1]) * points[:-1] * growth)))


def drift_bands(frequency, density):
    """(low, high, rms) of each band between DRIFT_EDGES."""
    return [(low, high, band_rms(frequency, density, low, high))
            for low, high in zip(DRIFT_EDGES[:-1], DRIFT_EDGES[1:])]


def write_noise_code(path, vdd):
    on = {f"t{unit}": unit < NOISE_CODE["msb"] for unit in range(UNITS)}
    on.update({f"d{group}": (NOISE_CODE["dither"] >> group) & 1 for group in range(DITHER_GROUPS)})
    on.update({f"f{bit}": (NOISE_CODE["fine"] >> bit) & 1 for bit in range(FINE_BITS)})
    lines = ["* Generated by tools/dsmeas/blocks.py; do not edit"]
    lines += [f"v{name} {name} 0 {number(vdd) if high else 0}" for name, high in on.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stimulus_nodeset(source, path):
    """The transfer deck's .nodeset lines with its nodes named as in the noise deck, where every
    block sits inside the stimulus instance xstim."""
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise BlockError(f"{source}: not written") from None
    moved = []
    for line in lines:
        match = re.fullmatch(r"\.nodeset v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match:
            raise BlockError(f"{source}: unread line {line!r}")
        node, value = match.groups()
        if node in TRANSFER_ONLY:
            continue
        moved.append(f".nodeset v({node if node in TOP_NODES else 'xstim.' + node}) = {value}")
    with open(path, "w") as handle:
        handle.write("\n".join(moved) + "\n")
    return path


def simulate_stimulus_noise(folder, header, netlist, upper, nodeset, vdd):
    """Output noise density of V(OUTP, OUTN) of the whole stimulus on one range."""
    name = f"stimulus_noise_{'upper' if upper else 'lower'}"
    write_noise_code(os.path.join(folder, "code.spice"), vdd)
    deck = fill("stimulus_noise.sp", folder, name, {
        "header": header, "netlist": netlist, "stimulus": STIMULUS, "fine_static": FINE_STATIC,
        "upper": upper, "name": name,
        "nodeset": stimulus_nodeset(nodeset, os.path.join(folder, f"{name}.nodeset.spice")),
        "per_decade": NOISE_PER_DECADE, "low": number(NOISE_START), "high": number(NOISE_STOP)})
    ngspice(deck, folder, [f"{name}.op", f"{name}.dat"])
    check_operating_point(os.path.join(folder, f"{name}.op"), upper)
    return read_spectrum(os.path.join(folder, f"{name}.dat"))


def check_operating_point(path, upper):
    """Outputs about 0.6 V, V_diff near the top of the ADC span and the summing nodes together:
    the settled state, not a stray one."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            values = dict(zip(header, (float(field) for field in handle.readline().split())))
    except (OSError, ValueError):
        raise BlockError(f"{path}: no operating point") from None
    try:
        outp, outn = values["v(outp)"], values["v(outn)"]
        sump, sumn = (values[f"v(xstim.{node})"] for node in ("sump", "sumn"))
    except KeyError:
        raise BlockError(f"{path}: operating point lacks a node") from None
    span = ADC_SPAN[upper]
    if (abs((outp + outn) / 2 - COMMON_MODE) > COMMON_MODE_SPREAD or abs(sump - sumn) > 0.01
            or not 0.25 * span < outp - outn < 0.75 * span):
        raise BlockError(f"{path}: operating point OUTP {outp:.4f}, OUTN {outn:.4f}, SUMP {sump:.4f}, SUMN {sumn:.4f} V")


def stimulus_noise(frequency, density):
    """Noise from NOISE_LOW to NOISE_HIGH, the drift bands and the whole drift, in volts rms."""
    return {"noise": band_rms(frequency, density, NOISE_LOW, NOISE_HIGH),
            "bands": drift_bands(frequency, density),
            "drift": band_rms(frequency, density, DRIFT_EDGES[0], DRIFT_EDGES[-1])}


# Parameter file of ds_stimulus_model

def parameter_text(currents, curves, noise, source):
    lines = [f"# Stimulus parameters from the block simulations of {source}; generated by tools/dsmeas/blocks.py",
             "# currents in A, curves as I_diff in A against V_diff in V, noise and drift as V_diff in V rms",
             "# (estimates from .noise), each drift line over one band from F_LOW to F_HIGH in Hz"]
    lines += [f"unit{unit} {value:.9e}" for unit, value in enumerate(currents["units"])]
    lines += [f"dither{group} {value:.9e}" for group, value in enumerate(currents["dither"])]
    lines += [f"element{element} {value:.9e}" for element, value in enumerate(currents["elements"])]
    lines.append(f"fine_unsteered {currents['unsteered']:.9e}")
    lines.append(f"noise_upper {noise[1]['noise']:.6e}")
    lines.append(f"noise_lower {noise[0]['noise']:.6e}")
    for upper, name in ((1, "drift_upper"), (0, "drift_lower")):
        lines += [f"{name} {low:.6g} {high:.6g} {rms:.6e}" for low, high, rms in noise[upper]["bands"]]
    for upper, name in ((1, "curve_upper"), (0, "curve_lower")):
        lines += [f"{name} {current:.9e} {voltage:.9e}" for current, voltage in zip(STAIR_CURRENTS, curves[upper])]
    return "\n".join(lines) + "\n"


def noise_lsb(noise, upper):
    return noise / (ADC_SPAN[upper] / 1024)


def run_blocks(folder, header=None, netlist=None, vdd=None):
    """Every block simulation into folder; returns the path of the parameter file and the figures.
    header, netlist and vdd default to SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    vdd = vdd if vdd is not None else os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or vdd is None:
        raise BlockError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    for path in (header, netlist):
        if not os.path.exists(path):
            raise BlockError(f"{path}: missing")
    vdd = float(vdd)
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)

    currents = simulate_arrays(folder, header, netlist, vdd)
    common = currents["total"] / 2
    curves, noise = {}, {}
    for upper in (1, 0):
        curves[upper], nodeset = simulate_transfer(folder, header, netlist, upper, common)
        noise[upper] = stimulus_noise(*simulate_stimulus_noise(folder, header, netlist, upper, nodeset, vdd))

    path = os.path.join(folder, "stimulus.txt")
    with open(path, "w") as handle:
        handle.write(parameter_text(currents, curves, noise, os.environ.get("SIGNOFF_CORNER", header)))
    units = currents["units"]
    figures = {
        "unit_mean_na": units.mean() * 1e9,
        "unit_sigma_pct": 100 * units.std(ddof=1) / units.mean(),
        "fine_span_pct": 100 * ((currents["elements"].sum() + currents["unsteered"]) / (2 * units.mean()) - 1),
        "fine_elements_span_pct": 100 * (currents["elements"].sum() / (2 * units.mean()) - 1),
        "fine_element_sigma_pct": 100 * currents["elements"].std(ddof=1) / currents["elements"].mean(),
        "noise_upper_lsb": noise_lsb(noise[1]["noise"], 1),
        "noise_lower_lsb": noise_lsb(noise[0]["noise"], 0),
        "drift_upper_lsb": noise_lsb(noise[1]["drift"], 1),
        "drift_lower_lsb": noise_lsb(noise[0]["drift"], 0),
    }
    return path, figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m dsmeas.blocks FOLDER", file=sys.stderr)
        return 2
    try:
        path, figures = run_blocks(arguments[0])
    except (BlockError, OSError) as problem:
        print(f"blocks: {problem}", file=sys.stderr)
        return 1
    print(f"parameters: {path}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
