"""Model bench: block simulations, then the controller searching every transition through the
stimulus model against the ADC model, and the error of the INL estimate.

    python3 -m dsmeas.model PROFILE [PROFILE ...]

Runs in SIGNOFF_DIR at the corner and mismatch sample of SIGNOFF_HEADER and SIGNOFF_NETLIST, and
seeds the ADC noise and the stimulus noise from SIGNOFF_SEED.
"""

import os
import resource
import subprocess
import sys

import numpy as np

from dsmeas.benchadc import BenchAdcError, inl_at, read_inl
from dsmeas.blocks import BlockError, noise_lsb, run_blocks

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ["rtl/ds_controller.sv", "model/ds_random_pkg.sv", "model/ds_stimulus_model.sv", "model/ds_adc_model.sv", "model/tb_model.sv"]
CODES = 1024
FIRST, LAST = 1, CODES - 1
ENDPOINT_REPEATS = 8


class ModelError(Exception):
    pass


def measurement_list():
    """Each mode measures T_1 and T_1023 eight times, alternating so that K changes every time,
    and every other transition once. Full mode first, then quick."""
    entries = []
    for quick in (0, 1):
        entries += [(k, quick) for _ in range(ENDPOINT_REPEATS) for k in (FIRST, LAST)]
        entries += [(k, quick) for k in range(FIRST + 1, LAST)]
    return entries


def read_sums(path):
    """{quick: {k: [SUM, ...]}} and the count of clipped searches from tb_model's output."""
    sums = {0: {}, 1: {}}
    clipped = 0
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise ModelError(f"{path}: {problem.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            k, quick, total, clip = (int(field) for field in fields)
        except ValueError:
            raise ModelError(f"{path}:{number}: expected 'k quick SUM CLIP', got {line!r}") from None
        if quick not in sums or not FIRST <= k <= LAST or clip not in (0, 1):
            raise ModelError(f"{path}:{number}: out of range: {line!r}")
        sums[quick].setdefault(k, []).append(total)
        clipped += clip
    return sums, clipped


def estimate_inl(sums):
    """INL_k in LSB from the sums by the endpoint fit through the means of T_1 and T_1023."""
    missing = [k for k in range(FIRST, LAST + 1) if k not in sums]
    if missing:
        raise ModelError(f"no sum for k = {missing[0]} and {len(missing) - 1} more")
    first, last = np.mean(sums[FIRST]), np.mean(sums[LAST])
    if last <= first:
        raise ModelError(f"the sum of T_1023 ({last}) does not lie above that of T_1 ({first})")
    lsb = (last - first) / (LAST - FIRST)
    return {k: (np.mean(sums[k]) - first) / lsb - (k - FIRST) for k in range(FIRST, LAST + 1)}


def true_inl(points):
    """The profile's INL_k by the endpoint fit of its own T_1 and T_1023."""
    transition = {k: k + inl_at(points, k) for k in range(FIRST, LAST + 1)}
    lsb = (transition[LAST] - transition[FIRST]) / (LAST - FIRST)
    return {k: (transition[k] - transition[FIRST]) / lsb - (k - FIRST) for k in range(FIRST, LAST + 1)}


def worst_error(estimate, truth):
    """The error of largest size, estimate minus truth, with its k."""
    if set(estimate) != set(truth):
        raise ModelError("estimate and profile cover different transitions")
    k = max(sorted(estimate), key=lambda code: abs(estimate[code] - truth[code]))
    return estimate[k] - truth[k], k


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, what):
    try:
        finished = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as problem:
        raise ModelError(f"{what}: {problem.strerror}") from None
    with open(os.path.join(folder, f"{what}.log"), "w") as handle:
        handle.write(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise ModelError(f"{what}: exit code {finished.returncode} (see {folder}/{what}.log)")
    return finished.stdout


def compile_model(folder):
    """tb_model in Verilator, built in the run's own folder on one thread."""
    build = os.path.join(folder, "verilator")
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "tb_model", "-Mdir", build, "-o", "tb_model",
         "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
         *[os.path.join(ROOT, source) for source in SOURCES]], folder, "verilator")
    image = os.path.join(build, "tb_model")
    if not os.path.exists(image):
        raise ModelError(f"{image}: not built")
    return image


def run_profile(image, folder, parameters, profile, name, adc_seed, stimulus_seed):
    measurements = os.path.join(folder, "measurements.txt")
    if not os.path.exists(measurements):
        with open(measurements, "w") as handle:
            handle.write("".join(f"{k} {quick}\n" for k, quick in measurement_list()))
    out = os.path.join(folder, f"sums_{name}.txt")
    if os.path.exists(out):
        os.remove(out)
    stdout = run([image, f"+stimulus={parameters}", f"+adc_profile={profile}", f"+measurements={measurements}",
                  f"+out={out}", f"+adc_seed={adc_seed}", f"+stimulus_seed={stimulus_seed}"], folder, f"model_{name}")
    if f"tb_model: {len(measurement_list())} measurements" not in stdout:
        raise ModelError(f"model_{name}: the run did not report every measurement")
    return read_sums(out)


def profile_errors(sums, points):
    """Worst full-mode and quick-mode errors of one profile."""
    truth = true_inl(points)
    full = worst_error(estimate_inl(sums[0]), truth)
    quick = worst_error(estimate_inl(sums[1]), truth)
    return full, quick


def seeds(base, index):
    """ADC and stimulus noise seeds of one profile, apart for every sample and profile."""
    return 1000 * base + 2 * index + 1, 1000 * base + 2 * index + 2


def model_errors(image, folder, parameters, profiles, base):
    """Worst full and quick errors of each profile, and the clipped searches, for one seed."""
    results, clipped = [], 0
    for index, (path, points) in enumerate(profiles):
        name = os.path.splitext(os.path.basename(path))[0]
        adc_seed, stimulus_seed = seeds(base, index)
        sums, clips = run_profile(image, folder, parameters, path, name, adc_seed, stimulus_seed)
        full, quick = profile_errors(sums, points)
        results.append((name, full, quick))
        clipped += clips
    return results, clipped


def evaluate_codes(parameters, codes, folder):
    """V_diff of ds_stimulus_model without noise at each code (range, T as a 64-bit integer, F, D)."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tb_codes.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("ds_random_pkg.sv", "ds_stimulus_model.sv", "tb_codes.sv")]
    run(["iverilog", "-g2012", "-s", "tb_codes", "-o", image, *sources], folder, "tb_codes_compile")
    listing, out = os.path.join(folder, "codes.txt"), os.path.join(folder, "codes_out.txt")
    if os.path.exists(out):
        os.remove(out)
    with open(listing, "w") as handle:
        handle.write("".join(f"{r} {t:016x} {f} {d}\n" for r, t, f, d in codes))
    run(["vvp", "-n", image, f"+stimulus={os.path.abspath(parameters)}", f"+codes={listing}", f"+out={out}",
         "+stimulus_quiet"], folder, "tb_codes")
    try:
        with open(out) as handle:
            voltages = [float(line.split()[-1]) for line in handle if line.strip()]
    except (OSError, ValueError, IndexError):
        raise ModelError(f"{out}: no voltages") from None
    if len(voltages) != len(codes):
        raise ModelError(f"{out}: {len(voltages)} voltages for {len(codes)} codes")
    return voltages


def bench(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ModelError("SIGNOFF_DIR is not set")
    base = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    profiles = [(os.path.abspath(path), read_inl(path)) for path in arguments]

    start = child_cpu()
    parameters, figures = run_blocks(os.path.join(folder, "blocks"))
    blocks_cpu = child_cpu() - start

    start = child_cpu()
    image = compile_model(folder)
    compile_cpu = child_cpu() - start

    start = child_cpu()
    results, clipped = model_errors(image, folder, parameters, profiles, base)
    model_cpu = child_cpu() - start

    for name, (error, k), (quick_error, quick_k) in results:
        print(f"{name}: worst error {error:+.4f} LSB at k = {k}, quick {quick_error:+.4f} LSB at k = {quick_k}")
    worst = max((full[0] for _, full, _ in results), key=abs)
    print(f"inl_error_lsb = {abs(worst):.4f}")
    print(f"inl_error_signed_lsb = {worst:+.4f}")
    print(f"quick_inl_error_lsb = {max(abs(quick[0]) for _, _, quick in results):.4f}")
    print(f"clipped_searches = {clipped}")
    for name in ("noise_upper_lsb", "noise_lower_lsb", "unit_sigma_pct", "fine_span_pct", "fine_bits_span_pct"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"compile_cpu_s = {compile_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")


def noise_floor(parameters, count, record, command, arguments):
    """The model over count noise seeds with one parameter file, recorded as a table."""
    folder = os.path.join(os.path.dirname(os.path.abspath(parameters)), "noise_floor")
    os.makedirs(folder, exist_ok=True)
    profiles = [(os.path.abspath(path), read_inl(path)) for path in arguments]
    image = compile_model(folder)
    rows = []
    for base in range(1, count + 1):
        results, clipped = model_errors(image, folder, os.path.abspath(parameters), profiles, base)
        rows.append((base, [full[0] for _, full, _ in results], clipped))
        print(f"seed {base}: " + " ".join(f"{error:+.3f}" for error in rows[-1][1]), flush=True)
    names = [os.path.splitext(os.path.basename(path))[0].replace("model_adc_", "") for path, _ in profiles]
    noise = {}
    with open(parameters) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0] in ("noise_upper", "noise_lower"):
                noise[fields[0]] = float(fields[1])
    if len(noise) != 2:
        raise ModelError(f"{parameters}: no noise_upper and noise_lower")
    with open(record, "w") as handle:
        handle.write(noise_floor_record(rows, names, noise, command))


def noise_floor_record(rows, names, noise, command):
    worst = [max(errors, key=abs) for _, errors, _ in rows]
    upper, lower = noise["noise_upper"], noise["noise_lower"]
    text = [
        "# Model noise floor",
        "",
        f"The model bench's search was run over {len(rows)} noise seeds with one set of block parameters, those",
        "of one run at the slow corner without mismatch, with ds_msb_array as extracted and the other blocks",
        "as schematics. The table therefore shows the estimate's error from ADC noise (0.25 LSB rms), stimulus",
        "noise and fine quantization, with only the systematic errors of the blocks beside them. The stimulus",
        f"noise of these parameters, an estimate from .noise, is {upper * 1e3:.3f} mV rms ({noise_lsb(upper, 1):.3f} LSB)",
        f"on the upper range and {lower * 1e3:.3f} mV rms ({noise_lsb(lower, 0):.3f} LSB) on the lower one. Each",
        "entry is the largest error of size over the 1023 transitions, with its sign, in LSB.",
        "",
        f"Made by {command}.",
        "",
        "| seed | " + " | ".join(names) + " | clipped searches |",
        "|---|" + "---|" * len(names) + "---|",
        *[f"| {seed} | " + " | ".join(f"{error:+.3f}" for error in errors) + f" | {clipped} |"
          for seed, errors, clipped in rows],
        "",
        f"The worst of all is {max(abs(value) for value in worst):.3f} LSB, and the mean of the per-seed worst",
        f"is {np.mean(np.abs(worst)):.3f} LSB.",
        "",
    ]
    return "\n".join(text)


def main(arguments):
    try:
        if arguments[:1] == ["--noise-floor"] and len(arguments) >= 6:
            parameters, count, record, command = arguments[1], int(arguments[2]), arguments[3], arguments[4]
            noise_floor(parameters, count, record, command, arguments[5:])
        elif arguments and not arguments[0].startswith("-"):
            bench(arguments)
        else:
            print("usage: python3 -m dsmeas.model PROFILE [PROFILE ...]\n"
                  "       python3 -m dsmeas.model --noise-floor PARAMETERS SEEDS RECORD COMMAND PROFILE [PROFILE ...]",
                  file=sys.stderr)
            return 2
    except (ModelError, BlockError, BenchAdcError, OSError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
