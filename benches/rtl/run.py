#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = os.path.join(ROOT, "rtl", "osc_track.sv")
FIGURE = re.compile(r"(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)")

# name, plusargs
CASES = [(f"lock_{v}v_s{seed}", [f"+volts={v}", f"+seed={seed}", f"+start={start}"])
         for v in (2, 5, 15) for seed, start in ((1, -2000), (2, 2000), (3, -2000))]
CASES += [
    ("untrimmed_2v", ["+volts=2", "+seed=4", "+start=-2000", "+trim=0"]),
    ("noise_step_2v", ["+volts=2", "+seed=5", "+start=-2000", "+noise_step=1.13"]),
    ("removed_15v", ["+volts=15", "+seed=6", "+start=-2000", "+removed"]),
]
KEYS = ("sweep_ms", "acquire_ms", "error_ppm", "bound_ppm", "expected_ppm", "amp_change_pct", "d",
        "d_top", "locked", "case_failures")


def compile_bench(out, bench, jobs):
    source = os.path.join(ROOT, "benches", "rtl", f"{bench}.sv")
    if bench == "tb_reset":
        image = os.path.join(out, f"{bench}.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", image, source, RTL], check=True)
        return ["vvp", "-n", image]

    # the loop bench under Verilator: about twenty times faster than Icarus, with the same
    # $dist_normal draws; the reset test stays in Icarus, whose four-state values show an unknown
    build = os.path.join(out, f"{bench}_verilator")
    log = os.path.join(out, "verilator.log")
    with open(log, "w") as fh:
        code = subprocess.run(["verilator", "--binary", "--timing", "-O3", "-Wno-WIDTH", "-j", str(jobs),
                               "--top-module", bench, "-Mdir", build, source, RTL],
                              stdout=fh, stderr=subprocess.STDOUT).returncode
    if code != 0:
        print(f"verilator failed (exit {code}): {log}", file=sys.stderr)
        sys.exit(1)
    return [os.path.join(build, f"V{bench}"), "+verilator+quiet"]


def run_case(out, command, name, args):
    log = os.path.join(out, f"{name}.log")
    with open(log, "w") as fh:
        code = subprocess.run([*command, *args], stdout=fh, stderr=subprocess.STDOUT).returncode
    with open(log) as fh:
        text = fh.read()
    figures = dict(FIGURE.findall(text))
    return name, code, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reset", action="store_true", help="the reset test in place of the loop bench")
    parser.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("RTL_JOBS", os.cpu_count())))
    parser.add_argument("cases", nargs="*", help="case names (default: all)")
    options = parser.parse_args()

    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rtl")
    os.makedirs(out, exist_ok=True)
    start = time.time()
    command = compile_bench(out, "tb_reset" if options.reset else "tb_osc_track", max(1, options.jobs))

    if options.reset:
        name, code, figures = run_case(out, command, "reset", [])
        if code != 0 or "failures" not in figures:
            print(f"reset bench did not finish (exit {code})", file=sys.stderr)
            return 1
        for key in ("unknown_cycles", "wrong_resets", "locks"):
            if key in figures:
                print(f"{key} = {figures[key]}")
        print(f"failures = {figures['failures']}")
        return 0

    cases = [c for c in CASES if not options.cases or c[0] in options.cases]
    with ThreadPoolExecutor(max(1, options.jobs)) as pool:
        results = list(pool.map(lambda c: run_case(out, command, *c), cases))

    failures, broken = 0, 0
    for name, code, figures in results:
        if code != 0 or "case_failures" not in figures:
            broken += 1
            print(f"{name}: the simulation did not finish (exit {code})", file=sys.stderr)
            continue
        for key in KEYS:
            if key in figures:
                print(f"{name}_{key} = {figures[key]}")
        failures += int(figures["case_failures"])
    print(f"cases = {len(results)}")
    print(f"bench_minutes = {(time.time() - start) / 60:.1f}")
    print(f"failures = {failures + broken}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
