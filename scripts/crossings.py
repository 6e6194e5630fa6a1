#!/usr/bin/env python3
"""Record of the corner crossings: reads what the signoff sim calls of make crossings left and writes doc/crossings.rst."""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Bench plan: one signoff sim call a bench and crossing, ranges swept where a bench has them
@dataclass(frozen=True)
class Bench:
    name: str
    ranges: tuple = ()
    typical_only: bool = False

    def covers(self, crossing):
        return not self.typical_only or crossing["process"] == "tt"


PLAN = (
    Bench("cmp"),
    Bench("ac", ranges=(0, 5)),
    Bench("startup"),
    Bench("idd"),
    Bench("step", ranges=(0, 5)),
    Bench("channel", typical_only=True),
)


# figures shown for each bench, with units. A run that lacks any of them counts as failed.
FIGURES = {
    "startup": (("ibias_ua", "uA"), ("cm_error_mv", "mV")),
    "ac": (("bw_mhz", "MHz"), ("zmid_kohm", "kOhm"), ("peaking_db", "dB")),
    "step": (("overshoot_pct", "%"), ("gain_ratio", "")),
    "cmp": (("vos_mv", "mV"),),
    "idd": (("iavdd_ma", "mA"), ("ipd_ua", "uA")),
    "channel": (("trim_code", ""), ("vod_trimmed_mv", "mV"), ("pulse_kohm", "kOhm")),
}

TITLES = {
    "startup": "Bias start-up (caetia_bias)",
    "ac": "Closed-loop transimpedance (core)",
    "step": "Step response (core)",
    "cmp": "Comparator (caetia_cmp)",
    "idd": "Supply current (whole channel)",
    "channel": "Self-trim and pulse (whole channel with caetia_ctrl)",
}


class RecordError(Exception):
    pass


# Configuration

def read_config(path, root=ROOT):
    """The crossings (the file's own corners, with the comment line above each), every row, and the process of
    each corner of the included files."""
    path = Path(root, path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    text = path.read_text()
    try:
        own = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None

    reasons, comment = [], ""
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("#"):
            comment = stripped.lstrip("# ").strip()
        elif stripped == "[[corner]]":
            reasons.append(comment)
            comment = ""
        elif stripped:
            comment = ""
    crossings = [dict(corner, reason=reason) for corner, reason in zip(own.get("corner", []), reasons)]

    # rows and locked corners of the included files
    rows, processes, seen = list(own.get("spec", [])), {}, {path}
    data = own
    while "include" in data:
        included = Path(root, data["include"])
        if included in seen or not included.is_file():
            raise RecordError(f"{included} is missing or included twice")
        seen.add(included)
        try:
            data = tomllib.loads(included.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{included}: {error}") from None
        rows.extend(data.get("spec", []))
        processes.update((corner["name"], corner.get("process")) for corner in data.get("corner", []))
    return crossings, rows, processes


# What the runs printed

@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    error: str = ""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")


def run_key(corner, at):
    return corner, tuple(sorted((name, float(value)) for name, value in at.items()))


def parse_log(text, bench, corners):
    """Runs of one signoff sim log, keyed by corner and at-values: figures, or the reason the run failed."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, body = line[len(bench) + 1:].split(": ", 1)
        words = where.split()
        if not words or words[0] not in corners:
            continue
        at, garbled = {}, False
        for word in words[1:]:
            name, _, value = word.partition("=")
            try:
                at[name] = float(value)
            except ValueError:
                garbled = True
        if garbled:
            continue
        key = run_key(words[0], at)

        run = Run()
        for piece in body.split(", "):
            match = FIGURE.fullmatch(piece.strip())
            if not match:
                looks_like_figure = re.fullmatch(r"\w+=\S*", piece.strip())
                run = Run(error=f"unreadable figure {piece.strip()}" if looks_like_figure else body.strip())
                break
            low = float(match.group(2))
            high = float(match.group(3)) if match.group(3) else low
            if not (math.isfinite(low) and math.isfinite(high)):
                run = Run(error=f"{match.group(1)} is not finite")
                break
            run.figures[match.group(1)] = (min(low, high), max(low, high))
        if key in runs:
            run = Run(error="signoff printed this run twice")
        runs[key] = run
    return runs


def netlist_note(text):
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            note = line.removeprefix("Not a sign-off.").strip()
            return note.split("; runs in")[0].strip()
    return ""


def read_times(path):
    """Wall and CPU seconds from the bash time line that the Makefile leaves beside each log."""
    try:
        words = Path(path).read_text().split()
        wall, user, system = (float(word) for word in words[-3:])
    except (OSError, ValueError):
        return None
    return wall, user + system


def pins(crossing):
    """The crossing's own temperature and supplies, given to --at so that no row moves a run off the crossing."""
    return {"temp": float(crossing["temp"]), "vdd": float(crossing["vdd"]),
            "dvdd": float(crossing.get("params", {}).get("dvdd", crossing["vdd"]))}


def calls(crossings):
    """Run folder and signoff sim arguments of every call, one a line, for the Makefile's loop."""
    lines = []
    for bench in PLAN:
        for crossing in crossings:
            if not bench.covers(crossing):
                continue
            options = [bench.name, "--corner", crossing["name"], "--samples", "0"]
            options += [f"--at {name}={value:g}" for name, value in pins(crossing).items()]
            if bench.ranges:
                options.append("--at rsel=" + ",".join(str(value) for value in bench.ranges))
            lines.append(f"{bench.name}_{crossing['name']} " + " ".join(options))
    return lines


# Limits

def corner_value(crossing, name):
    return pins(crossing).get(name)


def listed(value):
    items = value if isinstance(value, list) else [value]
    return [float(item) if isinstance(item, (int, float)) else item for item in items]


def applies(row, crossing, at, locked_processes):
    """Whether a row's limit holds at this run. Rows of a mismatch run or stretch rows are left out, and a row
    that the lock sets at fewer corners counts at the crossings of the same process."""
    if row.get("stretch") or row.get("samples"):
        return False
    if "corners" in row:
        processes = {locked_processes.get(name) for name in row["corners"]}
        if crossing["process"] not in processes:
            return False
    wanted = row.get("at", {})
    for name, values in wanted.items():
        value = at.get(name, corner_value(crossing, name))
        if value is None or value not in listed(values):
            return False
    # a run moved off its crossing's temperature or supplies answers only rows that ask for that
    return all(name in wanted or value == corner_value(crossing, name)
               for name, value in at.items() if name in pins(crossing))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def within(row, value):
    low, high = value
    return ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])


# The record

@dataclass
class Cell:
    text: str
    status: str = ""


@dataclass
class Table:
    bench: str
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    limits: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    runs: int = 0
    met: int = 0


def number(value):
    return f"{value:.4g}"


def figure_text(value):
    low, high = value
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def at_text(at):
    return " ".join(f"{name}={value:g}" for name, value in sorted(at.items())) or "own"


def moved(crossing, at):
    """The at-values of a run less those that only repeat its crossing."""
    own = pins(crossing)
    return {name: value for name, value in at.items() if own.get(name) != value}


def build_tables(crossings, rows, runs_folder, locked_processes):
    names = [crossing["name"] for crossing in crossings]
    tables = {}
    for bench in PLAN:
        table = tables.setdefault(bench.name, Table(bench.name))
        for crossing in crossings:
            if not bench.covers(crossing):
                continue
            name = crossing["name"]
            log_path = Path(runs_folder, f"{bench.name}_{name}.log")
            text = log_path.read_text(errors="replace") if log_path.is_file() else None
            runs = parse_log(text, bench.name, names) if text is not None else {}
            if text is not None and (note := netlist_note(text)):
                table.notes.setdefault(note, []).append(name)
            last_line = text.strip().splitlines()[-1] if text and text.strip() else ""
            if last_line.startswith("Not a sign-off."):
                last_line = ""

            # the runs asked for, then any that a row of its own added
            wanted = [pins(crossing) | ({"rsel": float(value)} if bench.ranges else {}) for value in bench.ranges or (None,)]
            keys = [run_key(name, at) for at in wanted]
            keys += [key for key in runs if key[0] == name and key not in keys]
            for key in keys:
                at = dict(key[1])
                table.runs += 1
                add_line(table, bench.name, crossing, at, runs.get(key), rows, locked_processes,
                         missing=f"no log {log_path.name}: the run is missing" if text is None else
                         "signoff printed no result for this run" + (f" (last line: {last_line})" if last_line else ""))
    return tables


def add_line(table, bench, crossing, at, run, rows, locked_processes, missing):
    shown = moved(crossing, at)
    where = crossing["name"] if not shown else f"{crossing['name']} {at_text(shown)}"
    if run is None:
        reason = missing
    elif run.error:
        reason = run.error
    else:
        absent = [figure for figure, _ in FIGURES[bench] if figure not in run.figures]
        reason = "printed no " + ", ".join(absent) if absent else ""

    cells = []
    for figure, unit in FIGURES[bench]:
        if run is None or run.error or figure not in run.figures:
            cells.append(Cell("failed", "failed"))
            continue
        value = run.figures[figure]
        status = ""
        for row in rows:
            if row.get("figure") != f"{bench}.{figure}" or not applies(row, crossing, at, locked_processes):
                continue
            table.limits.setdefault(figure, {})[row["name"]] = limit_text(row)
            if within(row, value):
                status = status or "met"
            else:
                status = "missed"
                table.misses.append(f"{where}: {figure} {figure_text(value)} {unit} against "
                                    f"{limit_text(row)} ({row['name']})".replace("  ", " "))
        if status == "met":
            table.met += 1
        cells.append(Cell(figure_text(value), status))
    if reason:
        table.failures.append(f"{where}: {reason}")
    table.lines.append((crossing["name"], shown, cells))


def simple_table(header, body):
    widths = [max(len(str(line[column])) for line in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def row(line):
        return "  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip()

    return [rule, row(header), rule, *(row(line) for line in body), rule]


def render(crossings, tables, stamp, times, folders):
    lines = [".. Generated by ``make crossings`` from scripts/crossings.py. Do not edit: rerun the target.", ""]
    lines += ["Corner crossings", "================", ""]

    commit = stamp.get("commit") or "an unknown commit"
    changed = stamp.get("changed_files")
    state = "" if changed == 0 else (" with uncommitted changes to the tracked files" if changed is None
                                     else f" with uncommitted changes to {changed} tracked files")
    lines.append(
        "Each block's shortest testbench runs once at the corner crossings below. They lie inside the "
        "specification's ranges of 1.62 to 1.98 V and -20 to 85 C and outside the five locked corners, "
        "so CI never runs them.")
    lines.append("")
    timing = ""
    if times:
        wall = sum(value[0] for value in times.values())
        cpu = sum(value[1] for value in times.values())
        timing = f" It took {wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} CPU-minutes."
    if missing_times := [folder for folder in folders if folder not in times]:
        timing += f" No time was recorded for {len(missing_times)} of {len(folders)} calls."
    lines.append(f"This record comes from the run started on {stamp.get('started', 'an unknown date')} "
                 f"on commit {commit}{state}.{timing}")
    lines.append("")
    lines.append(
        "A figure is compared with the limit of its row, locked or the project's own, where that row holds at "
        "the crossing. A row that the lock sets at fewer corners is compared at the crossings of the same "
        "process, and stretch rows and rows of mismatch runs are left out. ``--at rsel=0,5`` replaces each "
        "row's own range, so a figure at rsel 5 meets only the rows that cover that range. A run that failed, "
        "or lacks one of its figures, is listed under its table and counts as failed. The netlists are "
        "signoff's own note for each call: a cell that it does not list as a schematic is simulated from its "
        "extracted layout.")
    lines.append("")

    lines += ["Crossings", "---------", ""]
    body = []
    for crossing in crossings:
        rc = crossing.get("res", "typical")
        rc = rc if crossing.get("cap", "typical") == rc else f"R {rc}, C {crossing.get('cap', 'typical')}"
        dvdd = crossing.get("params", {}).get("dvdd", crossing["vdd"])
        body.append((crossing["name"], crossing["process"], f"{crossing['vdd']:.2f}", f"{dvdd:.2f}",
                     f"{crossing['temp']:g}", rc, crossing["reason"]))
    lines += simple_table(("Crossing", "Process", "avdd (V)", "dvdd (V)", "Temp (C)", "R and C", "Why"), body)
    lines.append("")

    lines += ["Summary", "-------", ""]
    body = [(bench, table.runs, table.met, len(table.misses), len(table.failures)) for bench, table in tables.items()]
    lines += simple_table(("Bench", "Runs", "Figures met", "Figures missed", "Runs failed"), body)
    lines.append("")

    for bench, table in tables.items():
        title = f"{bench}: {TITLES.get(bench, bench)}"
        lines += [title, "-" * len(title), ""]
        has_at = any(at for _, at, _ in table.lines)
        header = ["Crossing"] + (["At"] if has_at else [])
        header += [f"{figure} ({unit})" if unit else figure for figure, unit in FIGURES[bench]]
        body = []
        for name, at, cells in table.lines:
            line = [name] + ([at_text(at)] if has_at else [])
            line += [f"{cell.text} {cell.status}" if cell.status and cell.status != "failed" else cell.text for cell in cells]
            body.append(line)
        lines += simple_table(header, body)
        lines.append("")
        if len(table.notes) == 1:
            lines += [f"Netlists: {next(iter(table.notes))}.", ""]
        elif table.notes:
            notes = [f"{note} at {', '.join(names)}" for note, names in table.notes.items()]
            lines += ["Netlists: " + "; ".join(notes) + ".", ""]
        if table.limits:
            limits = [f"``{figure}`` {text} ({name})" for figure, by_row in table.limits.items() for name, text in by_row.items()]
            lines += ["Limits: " + "; ".join(limits) + ".", ""]
        for heading, items in (("Missed", table.misses), ("Failed", table.failures)):
            if items:
                lines += [f"{heading}:", ""] + [f"- {item}" for item in items] + [""]
    return "\n".join(lines).rstrip() + "\n"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def stamp(runs_folder):
    changed = git("status", "--porcelain", "--untracked-files=no")
    state = {
        "commit": git("rev-parse", "--short", "HEAD"),
        "changed_files": None if changed is None else len(changed.splitlines()),
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    Path(runs_folder, "stamp.json").write_text(json.dumps(state) + "\n")


def record(runs_folder, output, config="crossings/crossings.toml", root=ROOT):
    crossings, rows, locked_processes = read_config(config, root)
    if not crossings:
        raise RecordError(f"{config} defines no crossing")

    try:
        started = json.loads(Path(runs_folder, "stamp.json").read_text())
    except (OSError, ValueError):
        started = {}
    folders = [line.split()[0] for line in calls(crossings)]
    times = {folder: value for folder in folders
             if (value := read_times(Path(runs_folder, folder + ".time"))) is not None}

    tables = build_tables(crossings, rows, runs_folder, locked_processes)
    Path(output).write_text(render(crossings, tables, started, times, folders))
    return tables


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    calls_command = commands.add_parser("calls", help="list the signoff sim calls")
    calls_command.add_argument("--config", default="crossings/crossings.toml")
    stamp_command = commands.add_parser("stamp", help="note the commit and the clock before the runs")
    stamp_command.add_argument("runs")
    record_command = commands.add_parser("record", help="write the record from the runs")
    record_command.add_argument("runs")
    record_command.add_argument("output")
    record_command.add_argument("--config", default="crossings/crossings.toml")
    options = parser.parse_args(arguments)

    if options.command == "stamp":
        stamp(options.runs)
        return 0
    try:
        if options.command == "calls":
            print("\n".join(calls(read_config(options.config)[0])))
            return 0
        tables = record(options.runs, options.output, options.config)
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    met = sum(table.met for table in tables.values())
    missed = sum(len(table.misses) for table in tables.values())
    failed = sum(len(table.failures) for table in tables.values())
    print(f"crossings: {met} figures met, {missed} missed, {failed} runs failed; see {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
