#!/usr/bin/env python3
# Part-limit sweep on the scale library

import argparse
import concurrent.futures
import hashlib
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import generate  # noqa: E402

ROOT = generate.ROOT
ONE_PART = 1000000
REDUCED_PLAN = ["temperatures=4", "voltages=2", "voltage_step=0", "refine_limit=0"]
COLUMNS = ["plan", "copies", "cells", "limit", "parts", "largest_part", "transistors", "states", "points",
           "wall_s", "cpu_s", "peak_mb", "cpu_s_per_1000", "note"]
HEADINGS = ["plan", "copies", "cells", "limit", "parts", "largest part", "deck transistors", "states",
            "operating points", "wall s", "ngspice CPU s", "peak MB", "CPU s per 1000 transistors"]

PART_LINE = re.compile(r"^part (\d+): (\d+) transistors in (\d+) cells?:((?: \S+)+)$")
RUN_LINE = re.compile(r"^characterise: run (\S+) simulated, (\d+) points in ([0-9.]+) s, ngspice ([0-9.]+) s CPU "
                      r"and ([0-9.]+) MB at peak, table \S+$")

lock = threading.Lock()


class SweepError(Exception):
    pass


def say(line):
    with lock:
        print(f"sweep: {line}", flush=True)


def read_parts(text):
    """Parts from omleak's `part K: N transistors in M cells: ...` lines"""
    parts = []
    for line in text.splitlines():
        found = PART_LINE.match(line)
        if not found:
            continue
        number, transistors, count, names = int(found[1]), int(found[2]), int(found[3]), found[4].split()
        if number != len(parts) + 1:
            raise SweepError(f"part {number} comes after part {len(parts)}")
        if count != len(names):
            raise SweepError(f"part {number} names {len(names)} cells, not {count}")
        parts.append({"transistors": transistors, "cells": names})
    if not parts:
        raise SweepError("omleak listed no part")
    return parts


def read_run(text, run):
    """Points, wall s, CPU s and peak MB from omleak's line for one run"""
    found = [match for match in map(RUN_LINE.match, text.splitlines()) if match and match[1] == run]
    if len(found) != 1:
        raise SweepError(f"run {run}: expected one 'characterise: run {run} simulated' line, found {len(found)}")
    match = found[0]
    return {"points": int(match[2]), "wall_s": float(match[3]), "cpu_s": float(match[4]),
            "peak_mb": float(match[5])}


def summarise(parts, results, states_of):
    """One row of the table from a combination's parts and their runs"""
    if len(results) != len(parts):
        raise SweepError(f"{len(results)} runs for {len(parts)} parts")
    transistors = sum(part["transistors"] for part in parts)
    cpu = sum(result["cpu_s"] for result in results)
    return {"parts": len(parts), "largest_part": max(part["transistors"] for part in parts),
            "transistors": transistors,
            "states": sum(states_of[name] for part in parts for name in part["cells"]),
            "points": sum(result["points"] for result in results),
            "wall_s": round(sum(result["wall_s"] for result in results), 1), "cpu_s": round(cpu, 1),
            "peak_mb": max(result["peak_mb"] for result in results),
            "cpu_s_per_1000": round(1000 * cpu / transistors, 2)}


def cell_text(column, value):
    if value is None:
        return "-"
    if column == "peak_mb":
        return f"{value:.0f}"
    return str(value)


def markdown(rows):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    notes = []
    for row in rows:
        if row["note"]:
            notes.append(f"{row['plan']} plan, {row['copies']} copies, limit {row['limit']}: {row['note']}")
            if row["parts"] is None:
                continue
        lines.append("| " + " | ".join(cell_text(column, row[column]) for column in COLUMNS[:-1]) + " |")
    return "\n".join(lines) + "\n" + "".join(f"\n{note}." for note in notes) + ("\n" if notes else "")


def tsv(rows, header):
    lines = [f"# {line}" for line in header] + ["\t".join(COLUMNS)]
    for row in rows:
        lines.append("\t".join(cell_text(column, row[column]) if column != "note" else row["note"]
                               for column in COLUMNS))
    return "\n".join(lines) + "\n"


def run_inputs(combination, number):
    """Hash of what decides a part's run: its configuration less comments, its cells' files, and omleak"""
    digest = hashlib.sha256()
    config = Path(ROOT / combination["common"][4]).read_text()
    digest.update("\n".join(line for line in config.splitlines() if not line.startswith("#")).encode())
    for name in combination["parts_list"][number - 1]["cells"]:
        for suffix in (".spice", ".v"):
            text = (combination["folder"] / "cells" / f"{name}{suffix}").read_text()
            digest.update("\n".join(line for line in text.splitlines()
                                    if not line.startswith(("* Generated", "// Generated"))).encode())
    digest.update(Path(combination["common"][0]).read_bytes())
    return digest.hexdigest() + "\n"


def run_omleak(arguments, output):
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise SweepError(f"{' '.join(arguments)} failed (see {output}):\n{tail}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="Characterise every part of tt of the scale library per size and "
                                                 "part limit, and tabulate ngspice's wall time, CPU time and peak")
    parser.add_argument("--sizes", type=int, nargs="+", default=[1, 2, 4, 8], help="copies of the nine cells")
    parser.add_argument("--limits", type=int, nargs="+", default=[150, 300, 600, 1200],
                        help="part limits in deck transistors; one part per section is always added")
    parser.add_argument("--default-plan-sizes", type=int, nargs="*", default=[1],
                        help="sizes run with config/library.toml's plan as well")
    parser.add_argument("--max-part", type=int, default=4000,
                        help="skip a combination whose largest part holds more deck transistors")
    parser.add_argument("--jobs", type=int, default=2, help="omleak runs at once, one ngspice each")
    parser.add_argument("--out", default="build/scale")
    parser.add_argument("--omleak", default="build/cmake/omleak")
    parser.add_argument("--reuse", action="store_true",
                        help="take a part's earlier run when its configuration, cells and omleak are unchanged")
    arguments = parser.parse_args()
    command = "tests/scale/sweep.py " + " ".join(sys.argv[1:])
    out = ROOT / arguments.out
    omleak = str(ROOT / arguments.omleak)
    limits = arguments.limits + [ONE_PART]
    label = {limit: ("one part" if limit == ONE_PART else str(limit)) for limit in limits}

    # Generate the libraries and list each combination's parts
    combinations = []
    plans = [("reduced", REDUCED_PLAN, size) for size in arguments.sizes]
    plans += [("default", [], size) for size in arguments.default_plan_sizes]
    for plan, overrides, size in plans:
        folder = out / plan / f"{size}x"
        say(f"generating {size}x with the {plan} plan in {folder}")
        cells = generate.generate(ROOT / "config/library.toml", ROOT / "spec/leakage.toml", folder, size, limits,
                                  overrides, "tt", f"tests/scale/sweep.py (via generate.py --copies {size})")
        states_of = {cell["name"]: 2 ** len(cell["inputs"]) for cell in cells}
        seen = {}
        for limit in limits:
            config = folder / f"library-{limit}.toml"
            common = [omleak, "-j", "1", "--config", str(config.relative_to(ROOT)), "--bounds",
                      str((folder / "bounds.toml").relative_to(ROOT)), "--out",
                      str((folder / f"out-{limit}").relative_to(ROOT))]
            listing = run_omleak(common + ["characterise", "--section", "tt", "--slurm"], folder / f"parts-{limit}.out")
            parts = read_parts(listing)
            combination = {"plan": plan, "copies": size, "cells": len(cells), "limit": label[limit], "note": "",
                           "parts_list": parts, "common": common, "folder": folder, "states_of": states_of,
                           "runs": []}
            key = tuple(tuple(part["cells"]) for part in parts)
            largest = max(part["transistors"] for part in parts)
            if key in seen:
                combination["note"] = f"same parts as limit {seen[key]}, not run again"
            elif largest > arguments.max_part:
                combination["note"] = (f"skipped, because its largest part holds {largest} deck transistors, "
                                       f"more than --max-part {arguments.max_part}")
            else:
                seen[key] = label[limit]
            say(f"{plan} {size}x limit {label[limit]}: {len(parts)} parts, largest {largest} transistors"
                + (f", {combination['note']}" if combination["note"] else ""))
            combinations.append(combination)

    # Run every part, largest first, at most --jobs at once
    tasks = [(combination, number) for combination in combinations if not combination["note"]
             for number in range(1, len(combination["parts_list"]) + 1)]
    tasks.sort(key=lambda task: -task[0]["parts_list"][task[1] - 1]["transistors"])
    done, reused = [0], [0]

    def run_part(task):
        combination, number = task
        run = f"tt-{number}"
        name = f"{combination['plan']} {combination['copies']}x limit {combination['limit']} {run}"
        output = combination["folder"] / f"run-{combination['limit'].replace(' ', '-')}-{run}.out"
        stamp = output.with_suffix(".inputs")
        inputs = run_inputs(combination, number)

        # Take a finished run of the same inputs when asked to
        if arguments.reuse and stamp.exists() and stamp.read_text() == inputs and output.exists():
            result = read_run(output.read_text(), run)
            with lock:
                reused[0] += 1
            say(f"{name}: taken from {output.relative_to(ROOT)}")
            return combination, number, result

        say(f"{name}: {combination['parts_list'][number - 1]['transistors']} transistors started")
        stamp.unlink(missing_ok=True)
        text = run_omleak(combination["common"] + ["characterise", "--section", "tt", "--run-section", run], output)
        result = read_run(text, run)
        stamp.write_text(inputs)
        with lock:
            done[0] += 1
            count = done[0]
        say(f"{name}: {result['wall_s']} s, ngspice {result['cpu_s']} s CPU, {result['peak_mb']:.0f} MB "
            f"({count} of {len(tasks)} runs)")
        return combination, number, result

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for combination, number, result in pool.map(run_part, tasks):
            combination["runs"].append((number, result))

    # Tabulate per combination and per part
    rows, part_rows = [], []
    for combination in combinations:
        row = {column: None for column in COLUMNS}
        row.update({key: combination[key] for key in ("plan", "copies", "cells", "limit", "note")})
        if not combination["note"]:
            results = [result for _, result in sorted(combination["runs"], key=lambda entry: entry[0])]
            row.update(summarise(combination["parts_list"], results, combination["states_of"]))
            for number, (part, result) in enumerate(zip(combination["parts_list"], results), 1):
                part_rows.append("\t".join(str(value) for value in (
                    combination["plan"], combination["copies"], combination["limit"], f"tt-{number}",
                    part["transistors"], len(part["cells"]), result["points"], result["wall_s"], result["cpu_s"],
                    f"{result['peak_mb']:.0f}")))
        rows.append(row)
    commit = generate.source_commit()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    header = [f"Generated by {command} at commit {commit}{' with uncommitted changes' if dirty else ''}, "
              f"{arguments.jobs} omleak runs at once (omleak -j 1 each) on a machine with {os.cpu_count()} cores",
              f"reduced plan: {' '.join(REDUCED_PLAN)}; default plan: config/library.toml's [plan]"]
    if reused[0]:
        header.append(f"{reused[0]} of {len(tasks)} part runs were taken from an earlier sweep of the same inputs")
    (out / "sweep.tsv").write_text(tsv(rows, header))
    (out / "parts.tsv").write_text("\n".join([f"# {line}" for line in header] + [
        "plan\tcopies\tlimit\trun\ttransistors\tcells\tpoints\twall_s\tcpu_s\tpeak_mb"] + part_rows) + "\n")
    (out / "sweep.md").write_text(f"{header[0]}.\n\n" + markdown(rows))
    say(f"table {out / 'sweep.tsv'}, {out / 'sweep.md'}, parts {out / 'parts.tsv'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, generate.GenerateError, OSError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        sys.exit(1)
