#!/usr/bin/env python3
"""Planted bugs are tests/faults/ctrl_*.patch, and the second line of each
names the case of the controller bench that must fail with it. Patches are
applied to a copy of the RTL in the build folder.
"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = "rtl/cupcal_ctrl.sv"
BENCH = ["model/cupcal_model.sv", "tests/ctrl/cupcal_ctrl_tb.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
CASE_NAME = re.compile(r"must fail its case (\w+)")

# the sweep is shortened for these runs, a subset that still has to fail
QUICK = ["+sweep_points=200"]

# Planted bugs that the bench no longer catches. Each stays in, is run and
# printed, and does not fail the run; signoff/pending lists it too.
KNOWN_MISSES = {
    "ctrl_truncated_mean": "with the half-step element both passes round, so a truncating and a "
                           "rounding mean differ only in how a tie between the passes breaks",
}

STIMULI = [
    ("cmp_unknown", "conversion"),
    ("cmp_unknown", "calibration_sweep"),
    ("cmp_unknown", "unknown_outputs"),
    ("cmp_stuck", "conversion"),
    ("cmp_stuck", "calibration_sweep"),
    ("cmp_stuck", "reset_restart"),
    ("clock_stop", "conversion"),
]


def compile_bench(rtl, output):
    command = ["iverilog", "-g2012", "-o", str(output), str(rtl)] + [str(ROOT / f) for f in BENCH]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stderr)
    return result.returncode == 0


def run_bench(vvp, arguments):
    try:
        result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        return {}, None, ["timed out"]
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    verdicts = {}
    for line in lines:
        match = re.match(r"^(\w+): (pass|fail), ", line)
        if match:
            verdicts[match.group(1)] = match.group(2)
    summary = SUMMARY.match(lines[-1]) if lines else None
    return verdicts, summary, lines


def expect_failure(label, vvp, case, arguments, known_miss=None):
    verdicts, summary, lines = run_bench(vvp, ["+only=" + case] + arguments)
    caught = summary is not None and int(summary.group(2)) > 0 and verdicts.get(case) == "fail"
    detail = next((line for line in lines if line.startswith(case + ":")), "no verdict for " + case)
    verdict = "caught" if caught else "known miss" if known_miss else "MISSED"
    print(f"{verdict:10s} {label:32s} {detail}")
    if known_miss and not caught:
        print(f"{'':10s} {'':32s} ({known_miss})")
    return caught


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/ctrl/checks")
    options = parser.parse_args()
    build = ROOT / options.build
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)

    failures = 0
    misses = []
    clean = build / "clean.vvp"
    if not compile_bench(ROOT / RTL, clean):
        print("the bench does not compile")
        return 1

    # known answers of the bench's own helpers and model
    _, summary, lines = run_bench(clean, ["+selftest"])
    for line in lines:
        if "self-test failed" in line:
            print(line.strip())
    if summary is None or int(summary.group(1)) == 0 or int(summary.group(2)) != 0:
        print("FAILED  self-test: " + (lines[-1] if lines else "no output"))
        failures += 1
    else:
        print(f"passed  self-test: {lines[-1]}")

    # wrong stimuli on the clean RTL
    for fault, case in STIMULI:
        if not expect_failure(f"stimulus {fault}", clean, case, ["+fault=" + fault] + QUICK):
            failures += 1

    # planted bugs
    patches = sorted((ROOT / "tests/faults").glob("ctrl_*.patch"))
    if not patches:
        print("no planted bugs found")
        failures += 1
    for patch in patches:
        text = patch.read_text()
        match = CASE_NAME.search("\n".join(text.splitlines()[:3]))
        if not text.startswith("deliberate test bug") or match is None:
            print(f"MISSED  {patch.name}: header does not name the case")
            failures += 1
            continue
        copy = build / patch.stem
        (copy / "rtl").mkdir(parents=True)
        shutil.copy(ROOT / RTL, copy / RTL)
        applied = subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)],
                                 capture_output=True, text=True)
        if applied.returncode != 0:
            print(f"MISSED  {patch.name}: patch does not apply\n{applied.stdout}{applied.stderr}")
            failures += 1
            continue
        vvp = copy / "bench.vvp"
        if not compile_bench(copy / RTL, vvp):
            print(f"MISSED  {patch.name}: mutant does not compile")
            failures += 1
            continue
        known_miss = KNOWN_MISSES.get(patch.stem)
        if not expect_failure(patch.stem, vvp, match.group(1), QUICK, known_miss):
            if known_miss:
                misses.append(patch.stem)
            else:
                failures += 1

    checks = 1 + len(STIMULI) + len(patches) - len(misses)
    print(f"{checks - failures} passed, {failures} failed")
    if misses:
        print("known misses, listed in signoff/pending: " + " ".join(misses))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
