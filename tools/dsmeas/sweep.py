"""Reports of the sweeps outside CI: the output common mode over mismatch seeds, and the crossings.

Both read the run folders that `signoff sim ... --out DIR` leaves, DIR/spec/BENCH/RUN/post.log,
where RUN is the corner, then _NAME_VALUE for each parameter and _sample_N for a mismatch sample.

    python3 -m dsmeas.sweep seeds BENCH_DIR FIGURE LIMIT OUT.md COMMAND
    python3 -m dsmeas.sweep crossings OUT.md COMMAND SPEC_DIR [SPEC_DIR ...]
"""

import math
import os
import re
import sys

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^(.+)_([a-z]\w*?)_(-?\d+(?:\.\d+)?)$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class SweepError(ValueError):
    pass


def parse_run_name(name):
    """(corner, {parameter: value}, sample or None) from a run folder's name."""
    sample = None
    match = SAMPLE.match(name)
    if match:
        name, sample = match[1], int(match[2])
    parameters = {}
    while True:
        match = PARAMETER.match(name)
        if not match:
            break
        name, parameters[match[2]] = match[1], float(match[3])
    if not name:
        raise SweepError("a run folder with no corner in its name")
    return name, dict(sorted(parameters.items())), sample


def read_figures(path):
    """Figures printed as 'name = number'. Other lines are kept as messages, because a post script
    that failed says why there; a figure whose value is not a number is an error."""
    figures, messages = {}, []
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match:
                if line.strip():
                    messages.append(line.strip())
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise SweepError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise SweepError(f"{path}: {match[1]} is not finite")
            figures[match[1]] = value
    return figures, messages


def collect(bench_dir):
    """Every run of one bench: corner, parameters, sample, figures, and the problem if it gave none."""
    if not os.path.isdir(bench_dir):
        raise SweepError(f"{bench_dir}: no such run folder")
    runs = []
    for name in sorted(os.listdir(bench_dir)):
        folder = os.path.join(bench_dir, name)
        if not os.path.isdir(folder):
            continue
        corner, parameters, sample = parse_run_name(name)
        run = {"corner": corner, "parameters": parameters, "sample": sample, "figures": {}, "problem": None}
        post = os.path.join(folder, "post.log")
        if os.path.exists(post):
            run["figures"], messages = read_figures(post)
            if not run["figures"]:
                run["problem"] = messages[-1] if messages else "the post script printed nothing"
        else:
            run["problem"] = last_error(os.path.join(folder, "run.log"))
        runs.append(run)
    if not runs:
        raise SweepError(f"{bench_dir}: no runs")
    return runs


def last_error(log):
    """The simulator's last error line, or why there is none to show."""
    try:
        with open(log, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError:
        return "no post.log and no run.log: the run did not start"
    errors = [line.strip() for line in lines if re.search(r"error|abort|too small", line, re.I)]
    return errors[-1] if errors else "no post.log: the simulation did not finish"


def where(run):
    return run["corner"] + "".join(f" {name}={value:g}" for name, value in run["parameters"].items())


def statistics(values):
    """Worst (largest size, signed), mean and sample sigma."""
    if not values:
        raise SweepError("no values")
    worst = max(values, key=abs)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return worst, mean, sigma


def seeds_report(runs, figure, limit, command):
    groups = {}
    for run in runs:
        if run["sample"] is not None:
            groups.setdefault(where(run), []).append(run)
    if not groups:
        raise SweepError("no mismatch samples among the runs")
    lines = [
        f"# Output common mode over mismatch seeds",
        "",
        f"Made by `{command}`, which runs the dc bench on the schematics over fixed mismatch seeds "
        f"(seed N is sample N) and reads `{figure}` from each run. The limit is {limit:g} mV "
        "of the output common mode from 0.6 V over every code, the specification's.",
        "",
        "| corner and range | runs | with a figure | worst (mV) | mean (mV) | sigma (mV) | worst seed | verdict |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for label, members in groups.items():
        measured = [(run["figures"][figure], run["sample"]) for run in members if figure in run["figures"]]
        failures += [(label, run) for run in members if figure not in run["figures"]]
        if measured:
            worst, mean, sigma = statistics([value for value, _ in measured])
            seed = next(sample for value, sample in measured if value == worst)
            verdict = "met" if abs(worst) <= limit and len(measured) == len(members) else "missed"
            lines.append(f"| {label} | {len(members)} | {len(measured)} | {worst:+.3f} | {mean:+.3f} | "
                         f"{sigma:.3f} | {seed} | {verdict} |")
        else:
            lines.append(f"| {label} | {len(members)} | 0 | | | | | missed |")
    lines.append("")
    if failures:
        lines += ["Runs that gave no figure:", ""]
        lines += [f"- {label} seed {run['sample']}: {run['problem']}" for label, run in failures]
    else:
        lines.append("Every run gave its figure.")
    return "\n".join(lines) + "\n"


def crossings_report(spec_dirs, command):
    lines = [
        "# Crossings",
        "",
        f"Made by `{command}`, which runs the short benches once on the schematics without "
        "mismatch, at crossings of process, supply, temperature and passives that the locked corners "
        "do not cover. Every figure that each run printed is listed, and every run that printed none.",
        "",
    ]
    for spec_dir in spec_dirs:
        if not os.path.isdir(spec_dir):
            raise SweepError(f"{spec_dir}: no such run folder")
        benches = sorted(name for name in os.listdir(spec_dir) if os.path.isdir(os.path.join(spec_dir, name)))
        if not benches:
            raise SweepError(f"{spec_dir}: no bench folders")
        for bench in benches:
            lines += bench_section(bench, collect(os.path.join(spec_dir, bench)))
        table = os.path.join(spec_dir, "table.md")
        if os.path.exists(table):
            with open(table) as handle:
                lines += [f"signoff's own table of the rows on {', '.join(benches)} at these corners:", "",
                          handle.read().strip(), ""]
    return "\n".join(lines)


def bench_section(bench, runs):
    names = sorted({name for run in runs for name in run["figures"]})
    lines = [f"## {bench}", "", "| corner | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for run in runs:
        cells = [f"{run['figures'][name]:.5g}" if name in run["figures"] else "" for name in names]
        lines.append(f"| {where(run)} | " + " | ".join(cells) + " |")
    lines.append("")
    failed = [run for run in runs if run["problem"]]
    lines += [f"No figure from {where(run)}: {run['problem']}" for run in failed]
    return lines + [""] if failed else lines


def main(arguments):
    try:
        if arguments[:1] == ["seeds"] and len(arguments) == 6:
            _, bench_dir, figure, limit, out, command = arguments
            text = seeds_report(collect(bench_dir), figure, float(limit), command)
        elif arguments[:1] == ["crossings"] and len(arguments) >= 4:
            _, out, command, *spec_dirs = arguments
            text = crossings_report(spec_dirs, command)
        else:
            print(__doc__.split("\n\n")[-1], file=sys.stderr)
            return 2
    except (OSError, SweepError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
