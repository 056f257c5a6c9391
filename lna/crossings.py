"""Crossings run"""

import argparse
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BASE = "signoff/lna.toml"
CONFIG = "build/crossings/crossings.toml"
OUT = "build/crossings"
RESULTS = "build/crossings/results.json"
DOC = "doc/crossings.rst"
WORKERS = 4

# Crossings that the locked corners leave out. The sf and fs crossings leave
# the passives typical, so that they show the transistor skew alone.
CROSSINGS = [
    ("slow_hot", "ss", 1.08, 85, "wcs"),
    ("fast_cold", "ff", 1.32, -40, "bcs"),
    ("fast_hot_low", "ff", 1.08, 85, "bcs"),
    ("sf_low_cold", "sf", 1.08, -40, None),
    ("fs_low_cold", "fs", 1.08, -40, None),
    ("sf_high_hot", "sf", 1.32, 85, None),
    ("fs_high_hot", "fs", 1.32, 85, None),
    ("slow_cold_bcs", "ss", 1.08, -40, "bcs"),
    ("fast_hot_wcs", "ff", 1.32, 85, "wcs"),
]

# Run the shortest bench of each block, then the whole-LNA benches, then the
# device probes, which need the schematic view.
BENCHES = ["rf", "startup", "supply", "iip3", "function", "stability", "powerdown", "devices"]
SCHEMATIC_ONLY = {"devices"}
LONGEST_FIRST = ["iip3", "function", "startup", "powerdown", "stability", "rf", "supply", "devices"]

COPIED = ("vars", "spice", "corner", "cell", "bench", "spec")
PAIR = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
EXTRACTED = re.compile(r"^\* ([A-Za-z0-9_]+), extracted by (.+)$")
ROW = re.compile(r"^row ([A-Za-z0-9_]+), ([^:]+): (.*) at ([A-Za-z0-9_]+)$")


# Configuration writer

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"cannot write {value!r} to TOML")


def table_lines(header, table):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return lines + [""]


def crossing_corners():
    corners = []
    for name, process, vdd, temp, passives in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if passives:
            corner.update(res=passives, cap=passives, hbt=passives)
        corners.append(corner)
    return corners


def write_config(base, path):
    """Crossing corners on the benches, cells and rows of the base configuration."""
    source = tomllib.loads((ROOT / base).read_text())
    lines = [f"# written by lna/crossings.py from {base}", ""]
    includes = source.get("include", [])
    lines += [f"include = {toml_value(includes)}", ""]
    for key in COPIED:
        if key not in source:
            continue
        value = source[key]
        if isinstance(value, list):
            for table in value:
                lines += table_lines(f"[[{key}]]", table)
        else:
            lines += table_lines(f"[{key}]", value)

    # A crossing that the base already has as a corner is run as it is.
    known = {corner["name"]: corner for corner in source.get("corner", [])}
    for corner in crossing_corners():
        if corner["name"] in known:
            if known[corner["name"]] != corner:
                raise SystemExit(f"{base}: corner {corner['name']} differs from the crossing of that name")
            continue
        lines += table_lines("[[corner]]", corner)
    path = ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return source


def binding_rows(base):
    """Rows that hold at every corner, locked and the project's own."""
    rows = {}
    source = tomllib.loads((ROOT / base).read_text())
    includes = source.get("include", [])
    for path in ([includes] if isinstance(includes, str) else includes) + [base]:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if "corners" in row or "samples" in row or row.get("stretch"):
                continue
            rows[row["name"]] = {"figure": row["figure"], "min": row.get("min"), "max": row.get("max"),
                                 "unit": row.get("unit", "")}
    return rows


# Runs

def parse_run(bench, corner, stdout, returncode, stderr="", cells=""):
    """Figures, row verdicts and view of one signoff sim, as signoff printed them."""
    lines = stdout.splitlines()
    figures = {}
    verdicts = {}
    view = ""
    summary = lines[0] if lines else ""
    prefix = f"{bench} {corner}: "
    if summary.startswith(prefix):
        for pair in summary.removeprefix(prefix).split(", "):
            match = PAIR.match(pair)
            if not match:
                figures = {}
                break
            figures[match.group(1)] = float(match.group(2))
    for line in lines:
        match = ROW.match(line.strip())
        if match and match.group(4) == corner:
            verdicts[match.group(1)] = match.group(2)
        if line.startswith("Not a sign-off."):
            view = line.removeprefix("Not a sign-off.").split(";")[0].strip()

    # signoff names only the schematic cells, so add those the run extracted
    parts = [view] if view else []
    for line in cells.splitlines():
        match = EXTRACTED.match(line)
        if match:
            parts.append(f"{match.group(1)} extracted by {match.group(2)}")
    view = "; ".join(parts)

    # A missed row also ends signoff with a non-zero code, so a run counts as
    # failed only when it printed no figures or nothing missed to explain it.
    missed = any(not verdict.startswith("met") for verdict in verdicts.values())
    failed = not figures or (returncode != 0 and not missed)
    message = summary or (stderr.strip().splitlines() or ["no output"])[-1]
    return {"bench": bench, "corner": corner, "figures": figures, "verdicts": verdicts,
            "view": view, "failed": failed, "message": message}


def run_one(bench, corner):
    out = f"{OUT}/{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    if bench in SCHEMATIC_ONLY:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    cells = ROOT / out / "spec" / bench / corner / "cells.spice"
    cells_text = cells.read_text(errors="replace") if cells.is_file() else ""
    return parse_run(bench, corner, result.stdout, result.returncode, result.stderr, cells_text)


def run_all():
    jobs = [(bench, corner[0]) for bench in LONGEST_FIRST if bench in BENCHES for corner in CROSSINGS]
    results = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_one, bench, corner): (bench, corner) for bench, corner in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            bench, corner = futures[future]
            result = future.result()
            state = "failed" if result["failed"] else f"{len(result['figures'])} figures"
            print(f"[{done}/{len(jobs)}] {bench} at {corner}: {state}", flush=True)
            results.append(result)
    return results


# Document

def git_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit} with uncommitted changes" if dirty else commit


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def simple_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    return lines + [rule, ""]


def write_doc(run, rows, path):
    corners = [corner[0] for corner in CROSSINGS]
    results = run["results"]
    by_run = {(result["bench"], result["corner"]): result for result in results}
    rows_of = {}
    for name, row in rows.items():
        rows_of.setdefault(row["figure"], []).append(name)
    views = {}
    for result in results:
        benches = views.setdefault(result["view"] or "no view reported", [])
        if result["bench"] not in benches:
            benches.append(result["bench"])

    lines = [f".. Written by make crossings ({run['command']}). Do not edit by hand.", "",
             "Crossings", "=========", ""]
    lines += [
        "The crossings run simulates the LNA once at each crossing of process, supply, temperature "
        "and passives that the locked corners leave out. At every crossing it runs each block's "
        "shortest testbench (rf for lna_core, startup for lna_bias, supply for lna_decap), the iip3, "
        "function, stability and powerdown testbenches, and the devices testbench on the schematic, with no "
        "mismatch. Each row is met or missed as signoff judged it, against the locked limits and the "
        "project's own rows that hold at every corner. You regenerate this page with "
        f"``make crossings`` (``{run['command']}``), which runs outside CI. The run below took "
        f"{run['minutes']:.0f} minutes with {WORKERS} simulations at once.",
        "",
        f"The figures below come from the netlists at commit {run['commit']}. The runs reported "
        "these views:",
        "",
    ]
    lines += [f"- {view}: {', '.join(benches)}" for view, benches in sorted(views.items())]
    lines += [
        "",
        "Corners", "-------", "",
        "The sf and fs crossings keep the passives typical, so that they show the transistor skew alone.",
        "",
    ]
    corner_rows = [[name, process, f"{vdd:g} V", f"{temp:g} C", passives or "typical"]
                   for name, process, vdd, temp, passives in CROSSINGS]
    lines += simple_table(["Crossing", "Process", "Supply", "Temperature", "Passives"], corner_rows)

    # one table row for each figure that any run printed
    lines += ["Figures", "-------", "",
              "A value marked *miss* missed its row. A testbench that failed at a crossing shows "
              "*failed* there, and the reason is listed below.", ""]
    figure_rows = []
    misses = []
    for bench in BENCHES:
        names = []
        for corner in corners:
            for name in by_run[(bench, corner)]["figures"]:
                if name not in names:
                    names.append(name)
        for name in names or ["(none)"]:
            figure = f"{bench}.{name}"
            judged = rows_of.get(figure, [])
            cells = [figure, ", ".join(judged), ", ".join(limit_text(rows[row]) for row in judged)]
            for corner in corners:
                result = by_run[(bench, corner)]
                value = result["figures"].get(name)
                if value is None:
                    cells.append("*failed*" if result["failed"] else "")
                    continue
                text = f"{value:.4g}"
                for row in judged:
                    verdict = result["verdicts"].get(row)
                    if verdict is None:
                        text += " *not judged*"
                        misses.append(f"{row} ({figure}) at {corner}: {value:.4g}, with no verdict from signoff")
                    elif not verdict.startswith("met"):
                        text += " *miss*"
                        misses.append(f"{row} ({figure}) at {corner}: {value:.4g} {rows[row]['unit']}, "
                                      f"{verdict} against {limit_text(rows[row])}")
                cells.append(text)
            figure_rows.append(cells)
    lines += simple_table(["Figure", "Row", "Limit"] + corners, figure_rows)

    # list the misses and the failed runs
    failures = [f"{result['bench']} at {result['corner']}: the run failed ({result['message']})"
                for result in sorted(results, key=lambda item: (item["bench"], item["corner"]))
                if result["failed"]]
    lines += ["Misses and failed runs", "----------------------", ""]
    if misses or failures:
        lines += [f"- {item}" for item in misses + failures]
    else:
        lines.append("No row was missed, and every run printed its figures.")
    (ROOT / path).write_text("\n".join(lines) + "\n")
    return misses, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every bench once at each crossing")
    parser.add_argument("--base", default=BASE)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--from-results", action="store_true",
                        help=f"write the page again from {RESULTS}, without simulating")
    arguments = parser.parse_args(argv)
    rows = binding_rows(arguments.base)

    if arguments.from_results:
        print(f"reading {RESULTS}")
        run = json.loads((ROOT / RESULTS).read_text())
    else:
        command = "python3 -m lna.crossings"
        if arguments.base != BASE:
            command += f" --base {arguments.base}"
        print(f"writing {CONFIG} from {arguments.base}")
        write_config(arguments.base, CONFIG)
        commit = git_state()
        print(f"running {len(BENCHES)} benches at {len(CROSSINGS)} crossings, {WORKERS} at once")
        start = time.monotonic()
        results = run_all()
        run = {"command": command, "commit": commit, "minutes": (time.monotonic() - start) / 60,
               "results": results}
        (ROOT / RESULTS).write_text(json.dumps(run, indent=1))

    misses, failures = write_doc(run, rows, arguments.doc)
    print(f"wrote {arguments.doc}: {len(misses)} misses, {len(failures)} failed runs")
    for item in misses + failures:
        print(f"  {item}")

    # A failed run is recorded first, then fails the command.
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
