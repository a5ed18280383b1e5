#!/usr/bin/env python3
"""Crossed-corner and doubled-wire runs"""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.cores import core_slots  # noqa: E402
from scripts.corner_table import corners_plan, wires_plan  # noqa: E402

# The duty bench runs its seeds in two workers, so it takes both slots.
SLOTS = {"duty": 2}

# Benches that hold the machine's core slots themselves; every other run is held here
OWN_SLOTS = {"duty", "word_source_check"}


def held(words):
    return [sys.executable, str(Path(__file__).resolve()), "hold", "--"] + words


def hold(words):
    # Run a command while this process holds one core slot of the machine
    if not words:
        print("corner_runs: hold needs a command", flush=True)
        return 2
    with core_slots():
        return subprocess.run(words).returncode


def command(bench, case, out):
    return ["signoff", "sim", case.config, bench, "--corner", case.corner] + case.at_options() + ["--out", str(out)]


def start(folder, bench, case):
    # Start one signoff sim, its output in BENCH/CASE.log beside its run folder
    place = folder / bench
    place.mkdir(parents=True, exist_ok=True)
    for stale in (place / f"{case.key}.log", place / f"{case.key}.json"):
        stale.unlink(missing_ok=True)
    environment = dict(os.environ, **dict(case.environment))
    words = command(bench, case, place / case.key)
    log = (place / f"{case.key}.log").open("w")
    started = words if bench in OWN_SLOTS else held(words)
    process = subprocess.Popen(started, stdout=log, stderr=subprocess.STDOUT, env=environment)
    print(f"corner_runs: start {bench} at {case.title}", flush=True)
    return process, log, time.monotonic(), words


def revision():
    # Name the commit that was run, since after a merge the last commit on the design paths can be older than the tree
    design = ["xschem", "spice", "benches", "signoff", "corners", "rtl", "model"]
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--"] + design,
                             capture_output=True, text=True)
    name = done.stdout.strip() or "unknown"
    return name + ("-dirty" if changed.stdout.strip() else "")


def finish(folder, bench, case, status, usage, began, words):
    cpu = usage.ru_utime + usage.ru_stime
    exit_code = os.waitstatus_to_exitcode(status)
    record = {"cpu_s": round(cpu, 1), "wall_s": round(time.monotonic() - began, 1), "exit": exit_code,
              "command": " ".join(words), "revision": revision()}
    (folder / bench / f"{case.key}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"corner_runs: done {bench} at {case.title}, exit {exit_code}, {cpu:.0f} CPU s", flush=True)
    return cpu


def run_plan(folder, plan, slots, keep):
    # Keep at most SLOTS simulations going, and take each one's CPU time from wait4
    waiting = [(bench, case) for bench, case in plan
               if not (keep and (folder / bench / f"{case.key}.json").is_file())]
    running = {}
    total = 0.0
    while waiting or running:
        busy = sum(SLOTS.get(item[0], 1) for item in running.values())
        if waiting and busy + min(SLOTS.get(waiting[0][0], 1), slots) <= slots:
            bench, case = waiting.pop(0)
            process, log, began, words = start(folder, bench, case)
            running[process.pid] = (bench, case, process, log, began, words)
            continue
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        bench, case, process, log, began, words = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        total += finish(folder, bench, case, status, usage, began, words)
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["hold"]:
        return hold(argv[2:] if argv[1:2] == ["--"] else argv[1:])

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan", choices=["corners", "wires"])
    parser.add_argument("--runs", type=Path, help="folder of the runs")
    parser.add_argument("--slots", type=int, default=2, help="simulations at once")
    parser.add_argument("--duty", action="store_true", help="add the duty bench with doubled wires")
    parser.add_argument("--only", nargs="*", help="run these benches alone")
    parser.add_argument("--keep", action="store_true", help="keep runs that already finished")
    args = parser.parse_args(argv)

    folder = args.runs or Path(f"build/{args.plan}")
    plan = corners_plan() if args.plan == "corners" else wires_plan(args.duty)
    if args.only:
        plan = [(bench, case) for bench, case in plan if bench in args.only]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"corner_runs: {len(plan)} runs in {folder}, {args.slots} at once", flush=True)
    began = time.monotonic()
    total = run_plan(folder, plan, args.slots, args.keep)
    print(f"corner_runs: {total:.0f} CPU s in the runs, {time.monotonic() - began:.0f} s of wall time", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
