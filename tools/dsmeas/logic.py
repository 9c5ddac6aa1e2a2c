"""Controller benches in Icarus: the self-checking logic bench and the reset test.

A compile error, a simulator that stops with an error, or a summary line that is
missing, repeated or garbled ends the run with exit code 1 and no figure.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONTROLLER = "rtl/ds_controller.sv"
RANDOM_PACKAGE = "model/ds_random_pkg.sv"
STIMULUS_MODEL = "model/ds_stimulus_model.sv"
ADC_MODEL = "model/ds_adc_model.sv"
IDEAL_PARAMETERS = "tests/cases/model_ideal.txt"
BENCH = "verify/tb_logic.sv"
LATENCIES = (0, 1, 2)

# The unit that is made 10% high in the second parameter set, and how much
HIGH_UNIT = 5
HIGH_FACTOR = 1.10

# One run with ADC noise, where only the cycle-by-cycle reference can judge the decisions
NOISE_LSB = 0.25
NOISE_SEED = 7

BENCH_SUMMARY = re.compile(r"^logic L=(\d+) (\S+): (\d+) checks, (\d+) failed$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^reset: (\d+) samples, (\d+) unknown output bits$", re.MULTILINE)


class LogicError(Exception):
    pass


def compile_image(sources, top, image, parameters=None):
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image]
    for name, value in (parameters or {}).items():
        command += ["-P", f"{top}.{name}={value}"]
    command += sources
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise LogicError(f"{top} does not compile:\n{result.stdout}{result.stderr}")


def run_image(image, plusargs=(), log=None):
    result = subprocess.run(["vvp", "-n", image, *plusargs], cwd=ROOT, capture_output=True, text=True)
    if log:
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{image}: exit code {result.returncode}\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def parse_bench(text, latency, label):
    """Checks and failures from the one summary line of a logic bench run."""
    found = [match for match in BENCH_SUMMARY.finditer(text)]
    if len(found) != 1:
        raise LogicError(f"logic L={latency} {label}: {len(found)} summary lines, 1 expected")
    match = found[0]
    if int(match[1]) != latency or match[2] != label:
        raise LogicError(f"logic L={latency} {label}: summary is for L={match[1]} {match[2]}")
    checks, failures = int(match[3]), int(match[4])
    if checks == 0:
        raise LogicError(f"logic L={latency} {label}: no checks made")
    if failures > checks:
        raise LogicError(f"logic L={latency} {label}: more failures than checks")
    return checks, failures


def parse_reset(text):
    """Samples and unknown output bits from the one summary line of a reset test run."""
    found = [match for match in RESET_SUMMARY.finditer(text)]
    if len(found) != 1:
        raise LogicError(f"reset: {len(found)} summary lines, 1 expected")
    samples, unknowns = int(found[0][1]), int(found[0][2])
    if samples == 0:
        raise LogicError("reset: no samples taken")
    return samples, unknowns


def unit_high_parameters(source, target, unit=HIGH_UNIT, factor=HIGH_FACTOR):
    """Copy of the model's parameter file with one thermometer unit scaled by factor."""
    key = f"unit{unit}"
    written = 0
    with open(source) as handle:
        lines = handle.readlines()
    with open(target, "w") as handle:
        for line in lines:
            fields = line.split()
            if fields and fields[0] == key:
                if len(fields) != 2:
                    raise LogicError(f"{source}: line '{line.strip()}' is not '{key} VALUE'")
                try:
                    value = float(fields[1])
                except ValueError:
                    raise LogicError(f"{source}: {key} is not a number") from None
                line = f"{key} {value * factor:.9e}\n"
                written += 1
            handle.write(line)
    if written != 1:
        raise LogicError(f"{source}: {written} lines for {key}, 1 expected")


def logic_bench(rtl, work):
    """Every latency against the ideal parameters and the set with one unit high, and one noisy run."""
    ideal = os.path.join(ROOT, IDEAL_PARAMETERS)
    if not os.path.exists(ideal):
        raise LogicError(f"{IDEAL_PARAMETERS}: missing")
    unit_high = os.path.join(work, "model_unit_high.txt")
    unit_high_parameters(ideal, unit_high)
    sources = [rtl, RANDOM_PACKAGE, STIMULUS_MODEL, ADC_MODEL, BENCH]
    runs = []
    for latency in LATENCIES:
        image = os.path.join(work, f"tb_logic_L{latency}.vvp")
        compile_image(sources, "tb_logic", image, {"ADC_LATENCY": latency})
        runs.append((latency, "ideal", image, [f"+stimulus={ideal}", "+adc_noise_lsb=0", "+stimulus_quiet"]))
        runs.append((latency, "unit_high", image, [f"+stimulus={unit_high}", "+adc_noise_lsb=0", "+stimulus_quiet"]))
        if latency == 1:
            runs.append((latency, "noise", image, [f"+stimulus={ideal}", f"+adc_noise_lsb={NOISE_LSB}",
                                                   f"+adc_seed={NOISE_SEED}"]))
    checks = failures = 0
    for latency, label, image, plusargs in runs:
        log = os.path.join(work, f"tb_logic_L{latency}_{label}.log")
        text = run_image(image, [*plusargs, f"+label={label}"], log)
        run_checks, run_failures = parse_bench(text, latency, label)
        print(f"latency {latency}, {label}: {run_checks} checks, {run_failures} failed ({log})")
        checks += run_checks
        failures += run_failures
    return {"checks": checks, "failures": failures}


def first_measurement(rtl, work, latency=0):
    """The logic bench's first quick measurement alone, against the ideal parameters: a short run
    for the tests, as (checks, failures)."""
    image = os.path.join(work, f"tb_logic_first_L{latency}.vvp")
    compile_image([rtl, RANDOM_PACKAGE, STIMULUS_MODEL, ADC_MODEL, BENCH], "tb_logic", image,
                  {"ADC_LATENCY": latency})
    text = run_image(image, [f"+stimulus={os.path.join(ROOT, IDEAL_PARAMETERS)}", "+adc_noise_lsb=0",
                             "+stimulus_quiet", "+first_only", "+label=first"])
    return parse_bench(text, latency, "first")


def reset_test(rtl, work):
    image = os.path.join(work, "tb_reset.vvp")
    compile_image([rtl, "verify/tb_reset.sv"], "tb_reset", image)
    text = run_image(image, log=os.path.join(work, "tb_reset.log"))
    samples, unknowns = parse_reset(text)
    return {"samples": samples, "unknowns": unknowns}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dsmeas.logic")
    parser.add_argument("test", choices=["bench", "reset"])
    parser.add_argument("--rtl", default=CONTROLLER, help="controller source, relative to the project root")
    parser.add_argument("--work", help="folder for images and logs (default: SIGNOFF_DIR, else build/logic)")
    options = parser.parse_args(argv)

    work = options.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    rtl = os.path.abspath(os.path.join(ROOT, options.rtl))
    try:
        if not os.path.exists(rtl):
            raise LogicError(f"{options.rtl}: missing")
        figures = logic_bench(rtl, work) if options.test == "bench" else reset_test(rtl, work)
    except (LogicError, OSError) as error:
        print(f"dsmeas.logic {options.test}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
