#!/usr/bin/env python3
"""Project tests: measurement code (unittest) and the controller's Icarus testbench at three ADC latencies."""

import os
import re
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LATENCIES = (0, 1, 2)


def python_tests():
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    suite = unittest.defaultTestLoader.discover(os.path.join(ROOT, "tests"))
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors)
    return result.testsRun - failed, failed


def controller_tests():
    passed = failed = 0
    build = os.path.join(ROOT, "build", "tests")
    os.makedirs(build, exist_ok=True)
    for latency in LATENCIES:
        image = os.path.join(build, f"tb_ds_controller_L{latency}.vvp")
        compile_step = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-P", f"tb_ds_controller.ADC_LATENCY={latency}", "-o", image,
             "rtl/ds_controller.sv", "tests/controller/tb_ds_controller.sv"],
            cwd=ROOT, capture_output=True, text=True)
        if compile_step.returncode != 0:
            print(compile_step.stdout + compile_step.stderr)
            print(f"FAIL controller L={latency}: does not compile")
            failed += 1
            continue
        try:
            run = subprocess.run(["vvp", "-n", image], cwd=ROOT, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            print(f"FAIL controller L={latency}: vvp timed out")
            failed += 1
            continue
        print(run.stdout.strip())
        summary = re.search(r"controller L=\d+: (\d+) checks, (\d+) failed", run.stdout)
        if not summary or run.returncode != 0 and int(summary[2]) == 0:
            print(f"FAIL controller L={latency}: no summary, or exit code {run.returncode}")
            failed += 1
            continue
        failed += int(summary[2])
        passed += int(summary[1]) - int(summary[2])
    return passed, failed


def lint():
    """The controller must pass Verilator's lint and map in Yosys (it is synthesisable RTL)."""
    checks = [
        ["verilator", "--lint-only", "-Wall", "rtl/ds_controller.sv"],
        ["yosys", "-q", "-p", "read_slang rtl/ds_controller.sv; synth -top ds_controller; check -assert"],
    ]
    passed = failed = 0
    for command in checks:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
        if run.returncode == 0:
            passed += 1
        else:
            print(run.stdout + run.stderr)
            print(f"FAIL {command[0]} on rtl/ds_controller.sv")
            failed += 1
    return passed, failed


def main():
    totals = [python_tests(), controller_tests(), lint()]
    passed, failed = sum(p for p, _ in totals), sum(f for _, f in totals)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
