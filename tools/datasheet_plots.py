#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run.

    python3 tools/datasheet_plots.py SPEC_FOLDER OUTPUT_FOLDER

SPEC_FOLDER is build/signoff/dryspan/spec of a `signoff run`; it needs matplotlib.
"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from dsmeas import benchadc, dc, loop, model, rundata, stairs  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RANGES = {1: "upper range (0.7 V p-p)", 0: "lower range (0.35 V p-p)"}
SIZE = (6.4, 4.0)
DPI = 90


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(SIZE[0], SIZE[1] * (1 if rows == 1 else 0.75 * rows)),
                             sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, folder, name):
    fig.tight_layout()
    path = os.path.join(folder, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def run_folder(spec, bench, corner, upper=None):
    name = corner if upper is None else f"{corner}_upper_{upper}"
    path = os.path.join(spec, bench, name)
    if not os.path.isdir(path):
        raise FileNotFoundError(f"no run folder {path}")
    return path


# DC transfer and its bend
def plot_transfer(spec, folder):
    fig, (top, bottom) = figure(2)
    for upper, label in RANGES.items():
        for corner in CORNERS:
            path = os.path.join(run_folder(spec, "dc", corner, upper), "dc.dat")
            sweeps, diff_drifts, _ = dc.read_staircase(path)
            problem = stairs.unsettled(diff_drifts, stairs.DC_BOUND)
            if problem:
                raise SystemExit(f"datasheet_plots: {path}: {problem}")
            codes = np.array([code for code, _, _ in sweeps[0]])
            vdiff = np.array([outp - outn for _, outp, outn in sweeps[0]])
            if corner == "tt":
                top.plot(codes, vdiff, label=label)
            span = dc.ADC_SPAN[upper]
            inside = np.abs(vdiff) <= span / 2
            first, last = np.flatnonzero(inside)[[0, -1]]
            line = vdiff[first] + (vdiff[last] - vdiff[first]) * (codes - codes[first]) / (codes[last] - codes[first])
            bend = (vdiff - line) / (span / dc.ADC_CODES)
            bottom.plot(codes[inside], bend[inside], label=f"{corner}, {'upper' if upper else 'lower'}")
    top.set_ylabel("OUTP - OUTN (V)")
    top.set_title("DC transfer over the MSB code, tt (fine and dither 0)")
    top.legend()
    top.grid(True)
    bottom.set_ylabel("bend (ADC LSB)")
    bottom.set_xlabel("MSB code")
    bottom.set_title("deviation from the endpoint line inside the ADC span")
    bottom.legend(ncol=3, fontsize="small")
    bottom.grid(True)
    save(fig, folder, "dc_transfer.png")


# Settling step
def plot_settling(spec, folder):
    fig, (axis,) = figure()
    for upper, label in RANGES.items():
        data = rundata.load_numbers(os.path.join(run_folder(spec, "settle", "slow", upper), "settle.dat"),
                                    10, 6, ValueError, "settle waveform")
        axis.plot(data[:, 0] * 1e6, data[:, 1], label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title("32-unit steps into 2 pF per side, slow corner")
    axis.legend()
    axis.grid(True)
    save(fig, folder, "settling.png")


# Loop gain
def plot_loop(spec, folder):
    fig, (magnitude, phase) = figure(2)
    for upper, label in RANGES.items():
        for corner in CORNERS:
            frequency, gain = loop.read_loop(os.path.join(run_folder(spec, "loop", corner, upper), "dm.dat"))
            name = f"{corner}, {'upper' if upper else 'lower'}"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=name)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=name)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("differential loop gain")
    magnitude.legend(ncol=3, fontsize="small")
    magnitude.grid(True)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True)
    save(fig, folder, "loop_gain.png")


# INL estimate against the ADC model's own, one seed and profile
INL_PROFILE = "model_adc_bow"
INL_SAMPLE = "slow_sample_1"


def plot_inl(spec, folder):
    run = run_folder(spec, "model", INL_SAMPLE)
    points = benchadc.read_inl(os.path.join(ROOT, "tests", "cases", f"{INL_PROFILE}.txt"))
    truth = model.true_inl(points)
    codes = np.array(sorted(truth))
    fig, (top, bottom) = figure(2)
    top.plot(codes, [truth[k] for k in codes], label="ADC model, true")
    for name in ("upper", "lower"):
        sums, _ = model.read_sums(os.path.join(run, f"sums_{INL_PROFILE}_{name}.txt"))
        estimate = model.estimate_inl(sums[0])
        top.plot(codes, [estimate[k] for k in codes], linewidth=0.7, label=f"estimate from SUM, {name} range")
        bottom.plot(codes, [estimate[k] - truth[k] for k in codes], linewidth=0.7, label=f"{name} range")
    top.set_ylabel("INL (LSB)")
    top.set_title(f"full mode, {INL_PROFILE.replace('model_adc_', '')} profile, slow corner, sample 1")
    top.legend()
    top.grid(True)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("transition k")
    bottom.legend()
    bottom.grid(True)
    save(fig, folder, "inl_estimate.png")


# Estimation error of every seed
def plot_seeds(spec, folder):
    with open(os.path.join(spec, "values.csv")) as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "model_inl_error"]
    if not rows:
        raise ValueError(f"{spec}/values.csv holds no model_inl_error values")
    samples = [int(row["where"].split()[-1]) for row in rows]
    values = [float(row["value"]) for row in rows]
    fig, (axis,) = figure()
    axis.bar(samples, values, color="tab:blue")
    axis.axhline(0.4, color="tab:red", label="limit 0.4 LSB")
    axis.axhline(0.25, color="tab:orange", linestyle="--", label="stretch 0.25 LSB")
    axis.set_xlabel("mismatch sample (slow corner)")
    axis.set_ylabel("largest |error| over 1023 transitions (LSB)")
    axis.set_title("model: INL estimation error, full mode, worst of four ADC profiles and both ranges", fontsize="medium")
    axis.set_xticks(samples)
    axis.legend()
    axis.grid(True, axis="y")
    save(fig, folder, "inl_error_seeds.png")


PLOTS = [plot_transfer, plot_settling, plot_loop, plot_inl, plot_seeds]


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    spec, folder = arguments
    os.makedirs(folder, exist_ok=True)
    for plot in PLOTS:
        plot(spec, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
