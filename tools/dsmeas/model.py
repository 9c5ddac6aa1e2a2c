"""Model bench: block simulations, then the controller searching every transition through the
stimulus model against the ADC model on both ranges, and the error of the INL estimate.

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
RANGES = (1, 0)
RANGE_NAMES = {1: "upper", 0: "lower"}
DRIFT_BANDS = 6
FINE_ELEMENTS = 64


class ModelError(Exception):
    pass


def fine_bit(place):
    """Fine bit that place p of the static order serves, floor(log2(p + 1)), or None for place 63,
    the remainder, which always flows into SUMN."""
    if not 0 <= place < FINE_ELEMENTS:
        raise ModelError(f"fine place {place} outside 0 to {FINE_ELEMENTS - 1}")
    return None if place == FINE_ELEMENTS - 1 else (place + 1).bit_length() - 1


def fine_elements(code, configuration=0):
    """E[63:0] as an integer for fine code F under configuration j: element e takes place
    (e - 8j) mod 64 of the static order."""
    if not 0 <= code < 64 or not 0 <= configuration < 8:
        raise ModelError(f"fine code {code} or configuration {configuration} out of range")
    mask = 0
    for element in range(FINE_ELEMENTS):
        bit = fine_bit((element - 8 * configuration) % FINE_ELEMENTS)
        if bit is not None and (code >> bit) & 1:
            mask |= 1 << element
    return mask


def measurement_list():
    """Each mode measures every inner transition once, in rising order, and the pair T_1, T_1023
    eight times: before the first, after the last and at six even intervals between, so that the
    endpoints see the drift of the whole test. Full mode first, then quick."""
    inner = list(range(FIRST + 1, LAST))
    blocks = ENDPOINT_REPEATS - 1
    entries = []
    for quick in (0, 1):
        for index in range(ENDPOINT_REPEATS):
            entries += [(FIRST, quick), (LAST, quick)]
            if index < blocks:
                chunk = inner[len(inner) * index // blocks:len(inner) * (index + 1) // blocks]
                entries += [(k, quick) for k in chunk]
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


def compile_model(folder, top="tb_model", sources=SOURCES):
    """tb_model, or another top over the given sources, in Verilator, built in folder on one thread."""
    os.makedirs(folder, exist_ok=True)
    build = os.path.join(folder, "verilator")
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", top, "-Mdir", build, "-o", top,
         "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
         *[os.path.join(ROOT, source) for source in sources]], folder, "verilator")
    image = os.path.join(build, top)
    if not os.path.exists(image):
        raise ModelError(f"{image}: not built")
    return image


def run_measurements(command, folder, name, entries, plusargs):
    """tb_model over a list of (k, quick), with command the image or a list that runs it; returns its
    sums and clipped count as read_sums does."""
    measurements = os.path.join(folder, f"measurements_{name}.txt")
    with open(measurements, "w") as handle:
        handle.write("".join(f"{k} {quick}\n" for k, quick in entries))
    out = os.path.join(folder, f"sums_{name}.txt")
    if os.path.exists(out):
        os.remove(out)
    command = [command] if isinstance(command, str) else list(command)
    stdout = run([*command, f"+measurements={measurements}", f"+out={out}", *plusargs], folder, f"model_{name}")
    if f"tb_model: {len(entries)} measurements" not in stdout:
        raise ModelError(f"model_{name}: the run did not report every measurement")
    return read_sums(out)


def run_profile(image, folder, parameters, profile, name, upper, adc_seed, stimulus_seed, plusargs=()):
    arguments = [f"+stimulus={parameters}", f"+adc_profile={profile}", f"+adc_seed={adc_seed}",
                 f"+stimulus_seed={stimulus_seed}", *plusargs]
    if not upper:
        arguments.append("+lower")
    return run_measurements(image, folder, f"{name}_{RANGE_NAMES[upper]}", measurement_list(), arguments)


def profile_errors(sums, points):
    """Worst full-mode and quick-mode errors of one profile."""
    truth = true_inl(points)
    full = worst_error(estimate_inl(sums[0]), truth)
    quick = worst_error(estimate_inl(sums[1]), truth)
    return full, quick


def seeds(base, index, upper):
    """ADC and stimulus noise seeds of one profile and range, apart for every sample, profile and range."""
    first = 1000 * base + 4 * index + (1 if upper else 3)
    return first, first + 1


def model_errors(image, folder, parameters, profiles, base, plusargs=()):
    """Worst full and quick errors of each profile on each range, as (name, upper, full, quick), and
    the clipped searches, for one seed."""
    results, clipped = [], 0
    for index, (path, points) in enumerate(profiles):
        name = os.path.splitext(os.path.basename(path))[0]
        for upper in RANGES:
            adc_seed, stimulus_seed = seeds(base, index, upper)
            sums, clips = run_profile(image, folder, parameters, path, name, upper, adc_seed, stimulus_seed, plusargs)
            full, quick = profile_errors(sums, points)
            results.append((name, upper, full, quick))
            clipped += clips
    return results, clipped


def worst_of(results, upper=None, quick=False):
    """The error of largest size, with its sign, over the results of one range or both."""
    errors = [(quick_result if quick else full)[0]
              for _, result_upper, full, quick_result in results if upper is None or result_upper == upper]
    if not errors:
        raise ModelError("no results to take the worst of")
    return max(errors, key=abs)


def read_noise(parameters):
    """noise_upper and noise_lower in V rms, and the drift bands of each range as {upper: [(low, high, rms)]},
    from a parameter file of ds_stimulus_model."""
    noise, drift = {}, {1: [], 0: []}
    with open(parameters) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] in ("noise_upper", "noise_lower", "drift_upper", "drift_lower"):
                upper = 1 if fields[0].endswith("upper") else 0
                try:
                    values = [float(field) for field in fields[1:]]
                except ValueError:
                    raise ModelError(f"{parameters}:{number}: garbled {fields[0]}") from None
                if fields[0].startswith("noise") and len(values) == 1:
                    if upper in noise:
                        raise ModelError(f"{parameters}:{number}: {fields[0]} given twice")
                    noise[upper] = values[0]
                elif fields[0].startswith("drift") and len(values) == 3 and 0 < values[0] < values[1]:
                    drift[upper].append(tuple(values))
                else:
                    raise ModelError(f"{parameters}:{number}: garbled {fields[0]}")
    if set(noise) != {0, 1}:
        raise ModelError(f"{parameters}: no noise_upper and noise_lower")
    for upper, bands in drift.items():
        if len(bands) != DRIFT_BANDS:
            raise ModelError(f"{parameters}: {len(bands)} drift_{RANGE_NAMES[upper]} bands, not {DRIFT_BANDS}")
    return noise, drift


def drift_rms(bands):
    """rms of the drift term, the root of the bands' summed power."""
    return float(np.sqrt(sum(rms ** 2 for _, _, rms in bands)))


def evaluate_codes(parameters, codes, folder):
    """V_diff of ds_stimulus_model without noise at each code (range, T and E as 64-bit integers, D)."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tb_codes.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("ds_random_pkg.sv", "ds_stimulus_model.sv", "tb_codes.sv")]
    run(["iverilog", "-g2012", "-s", "tb_codes", "-o", image, *sources], folder, "tb_codes_compile")
    listing, out = os.path.join(folder, "codes.txt"), os.path.join(folder, "codes_out.txt")
    if os.path.exists(out):
        os.remove(out)
    with open(listing, "w") as handle:
        handle.write("".join(f"{r} {t:016x} {e:016x} {d}\n" for r, t, e, d in codes))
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

    _, drift = read_noise(parameters)
    start = child_cpu()
    results, clipped = model_errors(image, folder, parameters, profiles, base)
    model_cpu = child_cpu() - start

    for name, upper, (error, k), (quick_error, quick_k) in results:
        print(f"{name} {RANGE_NAMES[upper]}: worst error {error:+.4f} LSB at k = {k}, "
              f"quick {quick_error:+.4f} LSB at k = {quick_k}")
    worst = worst_of(results)
    print(f"inl_error_lsb = {abs(worst):.4f}")
    print(f"inl_error_signed_lsb = {worst:+.4f}")
    for upper in RANGES:
        print(f"inl_error_{RANGE_NAMES[upper]}_lsb = {abs(worst_of(results, upper)):.4f}")
    print(f"quick_inl_error_lsb = {abs(worst_of(results, quick=True)):.4f}")
    for upper in RANGES:
        print(f"quick_inl_error_{RANGE_NAMES[upper]}_lsb = {abs(worst_of(results, upper, quick=True)):.4f}")
    print(f"clipped_searches = {clipped}")
    for name in ("noise_upper_lsb", "noise_lower_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    for upper in RANGES:
        rms = drift_rms(drift[upper])
        print(f"drift_{RANGE_NAMES[upper]}_uv = {rms * 1e6:.2f}")
        print(f"drift_{RANGE_NAMES[upper]}_lsb = {noise_lsb(rms, upper):.4f}")
    for name in ("unit_sigma_pct", "fine_span_pct", "fine_elements_span_pct", "fine_element_sigma_pct"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"compile_cpu_s = {compile_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")


def noise_floor(parameters, count, record, command, arguments):
    """The model over count noise seeds with one parameter file, on both ranges, recorded as a table."""
    folder = os.path.join(os.path.dirname(os.path.abspath(parameters)), "noise_floor")
    os.makedirs(folder, exist_ok=True)
    profiles = [(os.path.abspath(path), read_inl(path)) for path in arguments]
    noise, drift = read_noise(parameters)
    image = compile_model(folder)
    rows, columns = [], None
    for base in range(1, count + 1):
        results, clipped = model_errors(image, folder, os.path.abspath(parameters), profiles, base)
        columns = [f"{name.replace('model_adc_', '')} {RANGE_NAMES[upper]}" for name, upper, _, _ in results]
        rows.append((base, [full[0] for _, _, full, _ in results], clipped))
        print(f"seed {base}: " + " ".join(f"{error:+.3f}" for error in rows[-1][1]), flush=True)
    with open(record, "w") as handle:
        handle.write(noise_floor_record(rows, columns, noise, drift, command))


def noise_floor_record(rows, columns, noise, drift, command):
    worst = [max(errors, key=abs) for _, errors, _ in rows]
    figures = {upper: (noise[upper], drift_rms(drift[upper])) for upper in RANGES}
    described = [f"{white * 1e6:.1f} uV rms ({noise_lsb(white, upper):.3f} LSB) per sample and {slow * 1e6:.1f} uV rms "
                 f"({noise_lsb(slow, upper):.3f} LSB) of drift on the {RANGE_NAMES[upper]} range"
                 for upper, (white, slow) in figures.items()]
    text = [
        "# Model noise floor",
        "",
        f"The model bench's search was run over {len(rows)} noise seeds on both ranges with one set of block",
        "parameters, those of one run at the slow corner without mismatch, with ds_msb_array as extracted and",
        "the other blocks as schematics. The table therefore shows the estimate's error from ADC noise",
        "(0.25 LSB rms), stimulus noise, drift and fine quantization, with only the systematic errors of the",
        "blocks beside them. The stimulus noise of these parameters, an estimate from .noise, is",
        f"{described[0]}, and {described[1]}.",
        "Each entry is the largest error of size over the 1023 transitions, with its sign, in LSB.",
        "",
        f"Made by {command}.",
        "",
        "| seed | " + " | ".join(columns) + " | clipped searches |",
        "|---|" + "---|" * len(columns) + "---|",
        *[f"| {seed} | " + " | ".join(f"{error:+.3f}" for error in errors) + f" | {clipped} |"
          for seed, errors, clipped in rows],
        "",
        f"The worst of all is {max(abs(value) for value in worst):.3f} LSB, and the mean of the per-seed worst",
        f"is {np.mean(np.abs(worst)):.3f} LSB.",
        "",
    ]
    return "\n".join(text)


# Fine rotation record

STATIC_FROM = "place = 6'(element) - config_start(config_index);"
STATIC_TO = "place = 6'(element);"
HIGH_ELEMENT = 40
HIGH_FACTOR = 1.05
IDEAL_PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_ideal.txt")


def static_controller(folder):
    """A copy of the controller whose fine elements keep the static order under every configuration."""
    with open(os.path.join(ROOT, "rtl", "ds_controller.sv")) as handle:
        text = handle.read()
    if text.count(STATIC_FROM) != 1:
        raise ModelError(f"rtl/ds_controller.sv: the fine rotation line occurs {text.count(STATIC_FROM)} times, not once")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "ds_controller_static.sv")
    with open(path, "w") as handle:
        handle.write(text.replace(STATIC_FROM, STATIC_TO))
    return path


def read_elements(parameters):
    """{element: current}, the unsteered current and the mean unit current of a parameter file."""
    elements, units, unsteered = {}, [], None
    with open(parameters) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            name = fields[0]
            if name.startswith("element") or name.startswith("unit") or name == "fine_unsteered":
                try:
                    (value,) = (float(field) for field in fields[1:])
                except ValueError:
                    raise ModelError(f"{parameters}:{number}: garbled {name}") from None
                if name == "fine_unsteered":
                    unsteered = value
                elif name.startswith("unit"):
                    units.append(value)
                elif name[len("element"):].isdigit() and int(name[len("element"):]) not in elements:
                    elements[int(name[len("element"):])] = value
                else:
                    raise ModelError(f"{parameters}:{number}: garbled or repeated {name}")
    if sorted(elements) != list(range(FINE_ELEMENTS)) or unsteered is None or len(units) != 64:
        raise ModelError(f"{parameters}: {len(elements)} fine elements, {len(units)} units, "
                         f"fine_unsteered {'missing' if unsteered is None else 'given'}")
    return elements, unsteered, float(np.mean(units))


def fine_span_pct(parameters):
    elements, unsteered, unit = read_elements(parameters)
    return 100 * ((sum(elements.values()) + unsteered) / (2 * unit) - 1)


def edited_elements(parameters, target, scale=None, element=None, factor=1.0):
    """A copy of a parameter file with the fine array scaled so that its elements and unsteered
    current add up to exactly two mean units (scale="span"), or with one element times factor."""
    elements, unsteered, unit = read_elements(parameters)
    ratio = 2 * unit / (sum(elements.values()) + unsteered) if scale == "span" else 1.0
    with open(parameters) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        for line in lines:
            fields = line.split()
            if fields and fields[0].startswith("element"):
                index = int(fields[0][len("element"):])
                value = elements[index] * ratio * (factor if index == element else 1.0)
                line = f"{fields[0]} {value:.9e}"
            elif fields and fields[0] == "fine_unsteered":
                line = f"fine_unsteered {unsteered * ratio:.9e}"
            handle.write(line + "\n")
    return target


def fine_inl_steps(parameters):
    """Largest fine INL of size in fine steps, static (configuration 0 alone), rotated over the full
    mode's 8 configurations and over the quick mode's 0, 2, 4 and 6. The fine residue of a
    transition is nearly the same under every pair, so the estimate carries the fine array's output
    averaged over the configurations; its INL is taken against the line through codes 0 and 63,
    so that the span error is left out."""
    elements, _, _ = read_elements(parameters)
    current = np.array([elements[index] for index in range(FINE_ELEMENTS)])

    def worst(configurations):
        output = np.array([np.mean([sum(current[e] for e in range(FINE_ELEMENTS) if fine_elements(code, j) >> e & 1)
                                    for j in configurations]) for code in range(64)])
        step = (output[63] - output[0]) / 63
        return float(np.max(np.abs(output - output[0] - step * np.arange(64))) / step)

    return {"static": worst((0,)), "rotated": worst(range(8)), "quick": worst((0, 2, 4, 6))}


def sample_folders(run):
    """{sample: blocks/stimulus.txt} of a model bench run over samples at one corner."""
    found = {}
    try:
        names = os.listdir(run)
    except OSError as problem:
        raise ModelError(f"{run}: {problem.strerror}") from None
    for name in names:
        head, _, number = name.rpartition("_sample_")
        if head and number.isdigit():
            path = os.path.join(run, name, "blocks", "stimulus.txt")
            if not os.path.exists(path):
                raise ModelError(f"{path}: missing, so that sample's block simulations did not finish")
            found[int(number)] = os.path.abspath(path)
    if not found:
        raise ModelError(f"{run}: no sample folders")
    return dict(sorted(found.items()))


def fine_rotation(run, record, command, arguments):
    """The model over the samples of a model bench run, with the rotation and without it, with the
    fine span as built and made ideal, each sample's fine INL as the estimate sees it, and the ideal
    stimulus with one element 5% high."""
    folder = os.path.join(os.path.abspath(run), "fine_rotation")
    os.makedirs(folder, exist_ok=True)
    profiles = [(os.path.abspath(path), read_inl(path)) for path in arguments]
    images = {"rotated": compile_model(os.path.join(folder, "rotated")),
              "static": compile_model(os.path.join(folder, "static"), sources=[
                  static_controller(os.path.join(folder, "static")), *SOURCES[1:]])}

    rows = []
    for sample, parameters in sample_folders(run).items():
        ideal_span = edited_elements(parameters, os.path.join(folder, f"span_ideal_{sample}.txt"), scale="span")
        row = {"sample": sample, "span_pct": fine_span_pct(parameters), "inl": fine_inl_steps(parameters)}
        for name, path in (("built", parameters), ("span_ideal", ideal_span)):
            for order, image in images.items():
                results, _ = model_errors(image, os.path.join(folder, order), path, profiles, sample)
                row[f"{order}_{name}"] = {upper: worst_of(results, upper) for upper in RANGES}
        rows.append(row)
        print(f"sample {sample}: " + " ".join(f"{key} {max(value.values(), key=abs):+.3f}"
                                              for key, value in row.items() if isinstance(value, dict)), flush=True)

    # One element 5% high in the ideal stimulus, with the ADC's noise alone
    high = edited_elements(IDEAL_PARAMETERS, os.path.join(folder, "element_high.txt"), element=HIGH_ELEMENT,
                           factor=HIGH_FACTOR)
    single = {"inl": fine_inl_steps(high)}
    for name, path in (("ideal", IDEAL_PARAMETERS), ("high", high)):
        for order, image in images.items():
            results, _ = model_errors(image, os.path.join(folder, order), path, profiles, 1)
            single[f"{order}_{name}"] = {upper: worst_of(results, upper) for upper in RANGES}
    with open(record, "w") as handle:
        handle.write(fine_rotation_record(rows, single, command, len(profiles)))


KEYS = ("rotated_built", "static_built", "rotated_span_ideal", "static_span_ideal")


def fine_rotation_record(rows, single, command, profile_count):
    def worst(values):
        return max(values.values(), key=abs)

    def mean_worst(key):
        return float(np.mean([abs(worst(row[key])) for row in rows]))

    text = [
        "# Fine rotation in the model",
        "",
        "The fine array's 64 elements each have their own steering pair. Under configuration j, element e",
        "takes place (e - 8j) mod 64 of the static order, and place p serves fine bit floor(log2(p + 1)),",
        "so over the eight configurations every element serves every bit. Without the rotation each fine",
        "bit keeps its own elements, and its error is the same under all 64 pairs. Here we run the model",
        "bench's search over the same block simulations with the product controller and with a copy in",
        "build/ whose elements keep the static order, to show what the rotation buys.",
        "",
        f"Made by {command}.",
        "",
        f"The block simulations are those of the model bench at the slow corner over {len(rows)} mismatch",
        "samples, each block simulated as the target's configuration gives it (as extracted where it",
        "has a layout key), and each sample's search uses the bench's own noise seeds. Each entry is the largest error of",
        f"size of the INL estimate over the 1023 transitions, {profile_count} ADC profiles and both ranges, with",
        "its sign, in LSB, full mode. The span is the fine array's whole current against two mean MSB",
        "units. For the ideal span the elements and the unsteered current are scaled together until",
        "they are exactly two mean MSB units, which leaves the elements' own mismatch in place.",
        "",
        "| sample | fine span (%) | rotated | static | rotated, ideal span | static, ideal span |",
        "|---|---|---|---|---|---|",
        *[f"| {row['sample']} | {row['span_pct']:+.3f} | " + " | ".join(f"{worst(row[key]):+.3f}" for key in KEYS) + " |"
          for row in rows],
        "| mean of size | | " + " | ".join(f"{mean_worst(key):.3f}" for key in KEYS) + " |",
        "",
        "The same search on the lower and upper range apart, worst of the samples:",
        "",
        "| range | rotated | static | rotated, ideal span | static, ideal span |",
        "|---|---|---|---|---|",
        *[f"| {RANGE_NAMES[upper]} | " + " | ".join(f"{max((row[key][upper] for row in rows), key=abs):+.3f}"
                                                  for key in KEYS) + " |"
          for upper in RANGES],
        "",
        "The noise sets most of these figures, so we also take the fine array's INL as the estimate sees",
        "it from each sample's element currents alone. The fine residue of a transition is nearly the",
        "same under every pair, so the estimate carries the fine output averaged over the configurations",
        "that the mode runs. Its INL is taken against the line through fine codes 0 and 63, which",
        "leaves the span error out, and is given in fine steps (one fine step is 0.70 ADC LSB).",
        "",
        "| sample | static | rotated, full mode | rotated, quick mode |",
        "|---|---|---|---|",
        *[f"| {row['sample']} | {row['inl']['static']:.3f} | {row['inl']['rotated']:.3f} | {row['inl']['quick']:.3f} |"
          for row in rows],
        "",
        f"One element 5% high: the ideal stimulus (tests/cases/model_ideal.txt) with element {HIGH_ELEMENT} at",
        f"{HIGH_FACTOR:.2f} times its current, with the ADC's noise and without stimulus noise. Its fine INL is",
        f"{single['inl']['static']:.3f} fine steps in the static order, {single['inl']['rotated']:.3f} rotated over the full mode "
        f"and {single['inl']['quick']:.3f} over",
        "the quick mode. The worst errors of the estimate are:",
        "",
        "| stimulus | rotated | static |",
        "|---|---|---|",
        *[f"| {label} | {worst(single['rotated_' + name]):+.3f} | {worst(single['static_' + name]):+.3f} |"
          for name, label in (("ideal", "ideal"), ("high", f"element {HIGH_ELEMENT} 5% high"))],
        "",
    ]
    return "\n".join(text)


def main(arguments):
    try:
        if arguments[:1] == ["--noise-floor"] and len(arguments) >= 6:
            parameters, count, record, command = arguments[1], int(arguments[2]), arguments[3], arguments[4]
            noise_floor(parameters, count, record, command, arguments[5:])
        elif arguments[:1] == ["--fine-rotation"] and len(arguments) >= 5:
            fine_rotation(arguments[1], arguments[2], arguments[3], arguments[4:])
        elif arguments and not arguments[0].startswith("-"):
            bench(arguments)
        else:
            print("usage: python3 -m dsmeas.model PROFILE [PROFILE ...]\n"
                  "       python3 -m dsmeas.model --noise-floor PARAMETERS SEEDS RECORD COMMAND PROFILE [PROFILE ...]\n"
                  "       python3 -m dsmeas.model --fine-rotation RUN RECORD COMMAND PROFILE [PROFILE ...]",
                  file=sys.stderr)
            return 2
    except (ModelError, BlockError, BenchAdcError, OSError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
