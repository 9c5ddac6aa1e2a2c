"""Agree bench: the real-number model's differential output against the transistors' at the same
codes, both ranges, and the fine span and major carry of both at one MSB code."""

import collections
import os
import sys

from dsmeas import blocks, model, rundata, stairs

# Nominal differential span of each range, p-p, against which the error is quoted
FULL_SCALE = {1: 0.7, 0: 0.35}
FINE_STEPS = 63

Code = collections.namedtuple("Code", "msb configuration dither fine")

# 16 codes a range, rising from the bottom of the widest code to its top, each under another
# configuration and dither so that every array and the rotation take part
CODES = [
    Code(0, 0, 0, 5), Code(4, 1, 1, 40), Code(9, 2, 2, 17), Code(13, 3, 3, 58),
    Code(17, 4, 4, 29), Code(21, 5, 5, 3), Code(26, 6, 6, 46), Code(30, 7, 7, 21),
    Code(38, 0, 1, 62), Code(41, 1, 2, 11), Code(45, 2, 3, 35), Code(49, 3, 4, 50),
    Code(53, 4, 5, 8), Code(57, 5, 6, 27), Code(61, 6, 7, 44), Code(64, 7, 7, 63),
]

# Fine span and major carry at mid-scale: fine codes 0, 31, 32 and 63 under MSB 32, dither 4
FINE_CODES = [Code(32, 0, 4, fine) for fine in (0, 31, 32, 63)]

# Transistor staircase: both ranges, upper first, each code read once settled and with the
# outputs' common mode near 0.6 V, so that no figure comes from a stage that has not started.
# A bound of 0.25 uV leaves at most 0.15 uV a reading, under 0.001 fine step of the lower
# range against the 0.02 fine step carry row.
COMMON_MODE = 0.6
COMMON_MODE_SPREAD = 0.05
START = 80e-6
DWELL = 12e-6
BOUND = 0.25e-6
LONGEST = 60e-6
RANGES = (1, 0)


class AgreeError(ValueError):
    pass


def schedule_codes():
    """Every (range, index, code) that the transistors step through, in order; index 0 to 15 are
    CODES and 16 to 19 FINE_CODES."""
    return [(upper, index, code) for upper in RANGES for index, code in enumerate(CODES + FINE_CODES)]


def control_state(code):
    return {**stairs.thermometer(code.msb, 8 * code.configuration), **stairs.binary("F", code.fine, 6),
            **stairs.binary("D", code.dither, 3)}


def transistor_steps():
    """The state of every stair, with RANGE, in the order of schedule_codes()."""
    return [{**control_state(code), "RANGE": upper} for upper, _, code in schedule_codes()]


def transistor_sources():
    """Control sources following v(stair) behind 2 kOhm, with the loop's constants and the .tran line."""
    steps = transistor_steps()
    controls = ([f"T{unit}" for unit in range(stairs.UNITS)] + [f"F{bit}" for bit in range(6)]
                + [f"D{bit}" for bit in range(3)] + ["RANGE"])
    lines = stairs.settle_header(len(steps), START, DWELL, BOUND, LONGEST,
                                 stairs.longest_run(len(steps), START, LONGEST))
    lines += [f".csparam common = {stairs.number(COMMON_MODE)}", f".csparam spread = {stairs.number(COMMON_MODE_SPREAD)}"]
    for name in controls:
        lines += stairs.stair_source(name.lower(), f"{name}_drive", [state[name] for state in steps])
    lines += stairs.drivers(controls)
    return lines


def last_samples(table):
    """Vdiff of each stair once settled, from the columns time, v(stair), v(outp), v(outn) of the
    transient, as {(range, index): volts}; a stair never reached or never settled is an error."""
    schedule = schedule_codes()
    try:
        readings, _ = stairs.settled_readings(table, len(schedule), BOUND)
    except stairs.SettleError as problem:
        raise AgreeError(str(problem)) from None
    result = {}
    for slot, ((upper, index, _), (high, low)) in enumerate(zip(schedule, readings)):
        if abs((high + low) / 2 - COMMON_MODE) > COMMON_MODE_SPREAD:
            raise AgreeError(f"common mode {(high + low) / 2:.3f} V at stair {slot} (range {upper}, code {index})")
        result[(upper, index)] = high - low
    return result


def output_error(modelled, transistors, upper):
    """The error of largest size, model minus transistors, in percent of the range's full scale,
    with its sign, over the 16 codes of one range."""
    errors = []
    for index in range(len(CODES)):
        try:
            errors.append(modelled[(upper, index)] - transistors[(upper, index)])
        except KeyError:
            raise AgreeError(f"no output of code {index} on range {upper}") from None
    return 100.0 * max(errors, key=abs) / FULL_SCALE[upper]


def fine_figures(modelled, transistors, upper):
    """Fine span (F = 0 to 63) of the model against the transistors' in percent, and the model's
    major carry step (F = 31 to 32) less the transistors' in the transistors' mean fine steps."""
    def levels(outputs):
        try:
            return [outputs[(upper, len(CODES) + slot)] for slot in range(len(FINE_CODES))]
        except KeyError:
            raise AgreeError(f"fine codes missing on range {upper}") from None

    model_levels, transistor_levels = levels(modelled), levels(transistors)
    transistor_span = transistor_levels[3] - transistor_levels[0]
    if transistor_span <= 0:
        raise AgreeError(f"the transistors' fine span does not rise: {transistor_levels}")
    model_span = model_levels[3] - model_levels[0]
    span_error_pct = 100.0 * (model_span / transistor_span - 1.0)
    carry_error = ((model_levels[2] - model_levels[1]) - (transistor_levels[2] - transistor_levels[1]))
    return span_error_pct, carry_error / (transistor_span / FINE_STEPS)


def figures(modelled, transistors):
    """The bench's figures from both outputs, each the worse of the two ranges by size."""
    output = [output_error(modelled, transistors, upper) for upper in RANGES]
    fine = [fine_figures(modelled, transistors, upper) for upper in RANGES]
    worst_output = max(output, key=abs)
    worst_span = max((span for span, _ in fine), key=abs)
    worst_carry = max((carry for _, carry in fine), key=abs)
    return {
        "error_pct": abs(worst_output),
        "error_signed_pct": worst_output,
        "error_upper_pct": output[0],
        "error_lower_pct": output[1],
        "fine_span_error_pct": worst_span,
        "carry_error_steps": worst_carry,
    }


def print_figures(values, stream=sys.stdout):
    for name, value in values.items():
        print(f"{name} = {value:.5g}", file=stream)


# Transistor side
def transistor_outputs(folder, header, netlist, root):
    """Runs the stimulus through the staircase in folder and returns {(range, index): Vdiff}."""
    codes = os.path.join(folder, "agree_codes.spice")
    with open(codes, "w") as handle:
        handle.write("\n".join(["* Generated by tools/dsmeas/agree.py; do not edit"] + transistor_sources()) + "\n")
    try:
        template = open(os.path.join(root, "benches", "agree_stimulus.sp")).read()
    except OSError as error:
        raise AgreeError(f"transistor deck: {error.strerror}") from None
    deck = os.path.join(folder, "agree_stimulus.sp")
    with open(deck, "w") as handle:
        handle.write(template.replace("@HEADER@", header).replace("@NETLIST@", netlist)
                     .replace("@ROOT@", root).replace("@CODES@", codes))
    try:
        blocks.ngspice(deck, folder, ["agree.dat"])
        table = rundata.read_table(os.path.join(folder, "agree.dat"), AgreeError)
    except blocks.BlockError as error:
        raise AgreeError(str(error)) from None
    except OSError as error:
        raise AgreeError(f"agree.dat: {error.strerror}") from None
    return last_samples(table)


# Model side
def thermometer_bits(code):
    bits = stairs.thermometer(code.msb, 8 * code.configuration)
    return sum(1 << unit for unit in range(stairs.UNITS) if bits[f"T{unit}"])


def model_outputs(folder, parameters):
    """ds_stimulus_model's output, without its noise term, at every scheduled code. The transistor
    deck drives its fine elements in the static order, so the model gets E of configuration 0."""
    schedule = schedule_codes()
    codes = [(upper, thermometer_bits(code), model.fine_elements(code.fine, 0), code.dither)
             for upper, _, code in schedule]
    voltages = model.evaluate_codes(parameters, codes, os.path.join(folder, "model"))
    return {(upper, index): volts for (upper, index, _), volts in zip(schedule, voltages)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        print("agree: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    root = os.getcwd()
    try:
        parameters, block_figures = blocks.run_blocks(os.path.join(folder, "blocks"))
        modelled = model_outputs(folder, parameters)
        transistors = transistor_outputs(folder, os.path.abspath(header), os.path.abspath(netlist), root)
        values = figures(modelled, transistors)
    except (AgreeError, blocks.BlockError, model.ModelError, OSError) as problem:
        print(f"agree: {problem}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "agree_outputs.txt"), "w") as handle:
        handle.write("# range index model_v transistors_v\n")
        for key in sorted(modelled):
            handle.write(f"{key[0]} {key[1]} {modelled[key]:.9g} {transistors[key]:.9g}\n")
    print_figures(values)
    print_figures({name: block_figures[name]
                   for name in ("noise_upper_lsb", "noise_lower_lsb", "drift_upper_lsb", "drift_lower_lsb")})
    return 0


if __name__ == "__main__":
    sys.exit(main())
