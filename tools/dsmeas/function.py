"""Function bench: sums of the three searches, searches found, and the INL estimate's error."""

import os
import re
import sys

from dsmeas import benchadc

PAIRS_QUICK = 4
KS = (1, 512, 1023)
UPPER_SPAN = 0.5


class FunctionError(ValueError):
    pass


def read_logic(path, vdd):
    """Rows of (K, SUM, DONE, CLIP) from a wrdata file with a header, where every bit is settled."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise FunctionError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise FunctionError(f"{path}: no data")
    names = lines[0].split()

    def columns(pattern):
        found = {}
        for index, name in enumerate(names):
            match = re.fullmatch(pattern, name, re.I)
            if match:
                found[int(match[1]) if match.groups() and match[1] else 0] = index
        return found

    k_bits, sum_bits = columns(r"(?:v\()?k(\d+)\)?"), columns(r"(?:v\()?sum(\d+)\)?")
    done, clip = columns(r"(?:v\()?done()\)?"), columns(r"(?:v\()?clip()\)?")
    if sorted(k_bits) != list(range(10)) or sorted(sum_bits) != list(range(18)) or not done or not clip:
        raise FunctionError(f"{path}: header lacks K0..K9, SUM0..SUM17, DONE or CLIP: {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise FunctionError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != len(names):
            raise FunctionError(f"{path}:{number}: {len(values)} values for {len(names)} names")
        logic = [values[index] for index in [*k_bits.values(), *sum_bits.values(), done[0], clip[0]]]
        if any(0.25 * vdd < value < 0.75 * vdd for value in logic):
            continue
        level = lambda index: int(values[index] > vdd / 2)
        k = sum(level(index) << bit for bit, index in k_bits.items())
        total = sum(level(index) << bit for bit, index in sum_bits.items())
        rows.append((values[0], k, total, level(done[0]), level(clip[0])))
    if not rows:
        raise FunctionError(f"{path}: no settled logic levels")
    return rows


def read_case(path, count):
    """The bench ADC case that the run used, from its constant adc_case column."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise FunctionError(f"{path}: {error.strerror}") from None
    names = [name.lower() for name in lines[0].split()] if lines else []
    if "v(adc_case)" not in names and "adc_case" not in names:
        raise FunctionError(f"{path}: no adc_case column, so the bench ADC's case is unknown")
    index = names.index("v(adc_case)" if "v(adc_case)" in names else "adc_case")
    values = set()
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values.add(float(words[index]))
        except (IndexError, ValueError):
            raise FunctionError(f"{path}:{number}: no adc_case value in {line!r}") from None
    cases = {round(value) for value in values}
    if len(cases) != 1 or any(abs(value - round(value)) > 1e-6 for value in values):
        raise FunctionError(f"{path}: adc_case is not one whole number: {sorted(values)}")
    case = cases.pop()
    if not 0 <= case < count:
        raise FunctionError(f"{path}: adc_case {case} names none of the {count} cases given")
    return case


def measurements(rows, pairs=PAIRS_QUICK):
    """For each stretch of constant K: the final SUM with DONE high, and the searches found.

    A pair ends where SUM rises. It counts as found when CLIP is still low after it, so a
    search after the first clip of the same measurement counts as not found."""
    stretches = []
    for _, k, total, done, clip in rows:
        if not stretches or stretches[-1]["k"] != k:
            stretches.append({"k": k, "last": total, "found": 0, "pairs": 0})
        stretch = stretches[-1]
        if total > stretch["last"]:
            stretch["pairs"] += 1
            stretch["found"] += int(not clip)
            if stretch["pairs"] > pairs:
                raise FunctionError(f"k = {k}: more than {pairs} pairs ended")
        stretch["last"], stretch["done"], stretch["sum"] = total, done, total
    return stretches


def inl_error(sums, points, span=UPPER_SPAN):
    """Estimated minus true endpoint-corrected INL at 512, both by the endpoint fit of T_1 and T_1023."""
    estimate = benchadc.endpoint_inl(sums[1], sums[512], sums[1023], 512)
    truth = benchadc.endpoint_inl(*(benchadc.transition(points, k, span) for k in KS), 512)
    return estimate - truth, estimate, truth


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m dsmeas.function INL_CASE [INL_CASE ...] WRDATA", file=sys.stderr)
        return 2
    cases, data = arguments[:-1], arguments[-1]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("function: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        case = read_case(data, len(cases))
        points = benchadc.read_inl(cases[case])
        print(f"adc_case = {case}")
        stretches = [s for s in measurements(read_logic(data, vdd)) if s["k"] in KS]
        found = sum(max(s["found"] for s in stretches if s["k"] == k) for k in KS if any(s["k"] == k for s in stretches))
        print(f"found = {found}")
        sums = {}
        for k in KS:
            done = [s for s in stretches if s["k"] == k and s["done"]]
            if not done:
                raise FunctionError(f"k = {k}: no measurement reached DONE")
            sums[k] = done[-1]["sum"]
            print(f"sum_k{k} = {sums[k]}")
        error, estimate, truth = inl_error(sums, points)
    except (FunctionError, benchadc.BenchAdcError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    print(f"inl_estimate_lsb = {estimate:.4f}")
    print(f"inl_true_lsb = {truth:.4f}")
    print(f"inl_error_lsb = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
