#!/usr/bin/env python3
"""Datasheet from the last signoff runs and the model"""

import argparse
import csv
import dataclasses
import datetime
import hashlib
import json
import math
import os
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("baytap", "sumcore")
TEMPLATE = ROOT / "doc" / "datasheet.in.md"
OUTPUT = ROOT / "doc" / "datasheet.md"
PENDING = ROOT / "signoff" / "pending"
YIELD = ROOT / "build" / "model" / "yield.json"
CROSSINGS = ROOT / "doc" / "crossings.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
# benches whose figures come from no transistor netlist
SOURCES = {"logic": "RTL", "flow": "routed logic", "model": "model"}
CORE = ("ota", "cmfb")
PLOTS = (
    ("tap_weights.png", "taps"),
    ("model_impulse.png", "impulse"),
    ("settling.png", "settle"),
    ("trim_search.png", "search"),
    ("model_spectrum.png", "spectrum"),
    ("sumcore_layout.png", "layout"),
)
PLACEHOLDERS = ("@RUNS@", "@FIGURES@", "@OPEN@", "@PLOTS@", "@YIELD@", "@CROSSINGS@")
PERCENTILES = (("median", "Median"), ("p99", "99 %"), ("p999", "99.9 %"), ("worst", "Worst"))


class DatasheetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    config: str
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def label(self):
        return f"{self.config} {self.name}"

    def margin(self, value):
        """Distance inside the nearer limit, negative outside, as signoff judges a row."""
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0.0)

    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{number(self.min)}" if self.min == self.max else f"{number(self.min)} to {number(self.max)}"
        if self.min is not None:
            return f"at least {number(self.min)}"
        return f"at most {number(self.max)}"


@dataclasses.dataclass
class Value:
    where: str
    value: float
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


@dataclasses.dataclass
class Run:
    key: str
    config: str
    folder: Path
    values: dict
    report: dict = None
    present: bool = True

    def stamp(self):
        path = self.folder / "report.json" if self.report is not None else self.folder / "spec" / "values.csv"
        moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        return moment.strftime("%Y-%m-%d %H:%M UTC")


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# configurations

def load_config(path):
    """A configuration with its included limits, merged as signoff adds them up."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{show(path)}: no such configuration")
    settings = tomllib.loads(path.read_text())
    included = settings.pop("include", None)
    if included:
        other = load_config(ROOT / included)
        for key, value in other.items():
            if isinstance(value, list) and isinstance(settings.get(key), list):
                settings[key] = value + settings[key]
            else:
                settings.setdefault(key, value)
    return settings


def rows_of(name, settings):
    rows = []
    for entry in settings.get("spec", []):
        rows.append(Row(name, entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), entry.get("stretch", False),
                        tuple(entry.get("corners", ())), entry.get("samples", 0)))
    if not rows:
        raise DatasheetError(f"configuration {name} has no [[spec]] rows")
    return rows


def corners_of(settings):
    corners = [corner["name"] for corner in settings.get("corner", [])]
    typical = [corner["name"] for corner in settings.get("corner", []) if corner.get("process") == "tt"]
    if not corners or len(typical) != 1:
        raise DatasheetError("a configuration needs its corners and exactly one of process tt")
    return corners, typical[0]


# signoff's values.csv

def read_values(path, rows):
    """{row name: [Value]} from values.csv. Leading lines that begin with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{show(path)} is missing; run signoff on its configuration first")
    known = {row.name: row for row in rows}
    numbered = [(index, line) for index, line in enumerate(path.read_text().split("\n"), 1) if line.strip()]
    while numbered and numbered[0][1].startswith("#"):
        numbered.pop(0)
    table = [(index, next(csv.reader([line]))) for index, line in numbered]
    if not table or table[0][1] != HEADER:
        raise DatasheetError(f"{show(path)}: the header is not {','.join(HEADER)}")
    found = {}
    for index, fields in table[1:]:
        where = f"{show(path)}, line {index}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{where}: row {name!r} is in no [[spec]] of the configuration")
        if unit != known[name].unit:
            raise DatasheetError(f"{where}: unit {unit!r}, the row's is {known[name].unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        if not place.strip():
            raise DatasheetError(f"{where}: no corner")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: value {text!r} is not finite")
        found.setdefault(name, []).append(Value(place, value, netlist))
    return found


def summary(row, values, typical):
    """Least, typical and greatest value, and the worst by the row's limits. Typ is the worst at the typical corner."""
    numbers = [value.value for value in values]
    worst = min(numbers, key=lambda value: (row.margin(value), value))
    at_typical = [value.value for value in values if value.corner == typical]
    typ = min(at_typical, key=lambda value: (row.margin(value), value)) if at_typical else None
    return min(numbers), typ, max(numbers), worst


def missing_corners(row, values, corners, typical):
    """Corners of the row that values.csv does not hold, and those short of the row's samples."""
    wanted = list(row.corners) or ([typical] if row.samples else corners)
    short = []
    for corner in wanted:
        here = [value for value in values if value.corner == corner]
        if not here or row.samples and len({value.where for value in here}) < row.samples:
            short.append(corner)
    return short


# signoff/pending

def read_pending(path=PENDING):
    """{key: reason}, as signoff reads the list: the first word is the key, the rest of the line its reason."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{show(path)} is missing")
    found = {}
    for line in path.read_text().split("\n"):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        found[words[0]] = (words[1] if len(words) > 1 else "").strip(" \t\r|#")
    return found


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def open_reason(row, pending, measured, benches):
    """The reason of the row's own key in the list, or for an unmeasured row whose bench is not built, that part's."""
    for key, reason in pending.items():
        parts = key.split(":", 2)
        if len(parts) == 3 and parts[1] == "spec" and matches(parts[0], row.config) and matches(parts[2], row.name):
            return key, reason
    if not measured and row.bench not in benches and row.bench in pending:
        return row.bench, pending[row.bench]
    return None, ""


# sources and runs

def cells_of(folder):
    """Cells of one bench run as signoff wrote them, each taken from its extraction or its schematic."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{show(path)} is missing, so the source of its figures is unknown")
    text = path.read_text()
    extracted = set(re.findall(r"(?m)^\* (\w+), extracted by", text))
    named = set(re.findall(r"(?im)^\.subckt (\w+)", text))
    return extracted, named - extracted


def source(run, row, settings):
    if row.bench in SOURCES:
        return SOURCES[row.bench]
    bench = {entry["name"]: entry for entry in settings.get("bench", [])}.get(row.bench)
    if bench is None:
        raise DatasheetError(f"row {row.label} reads bench {row.bench}, which is in no [[bench]] and has no known source")
    if "deck" not in bench:
        raise DatasheetError(f"row {row.label} reads the command bench {row.bench}, which has no known source")
    folders = sorted(path for path in (run.folder / "spec" / row.bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{show(run.folder / 'spec' / row.bench)} holds no runs, so the source of {row.label} is unknown")
    labels = set()
    for folder in folders:
        extracted, plain = cells_of(folder)
        netlists = {value.netlist for value in run.values.get(row.name, [])}
        if netlists == {"layout"}:
            labels.add(f"extracted layout ({', '.join(sorted(extracted))})")
        elif extracted and set(CORE) <= extracted:
            labels.add("schematic, core extracted")
        elif extracted:
            labels.add(f"schematic, {', '.join(sorted(extracted))} extracted")
        else:
            labels.add("schematic")
    if len(labels) > 1:
        raise DatasheetError(f"the runs of bench {row.bench} simulate different netlists: {'; '.join(sorted(labels))}")
    return labels.pop()


def checkout():
    """Short commit of the checkout, and whether it has uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git could not name the checkout: {error}") from None

    # The datasheet and its plots are this script's and plots.py's own output
    changes = [line for line in status.split("\n") if line.strip() and not line[3:].startswith("doc/")]
    return commit + " with uncommitted changes" * bool(changes)


def read_report(folder):
    path = folder / "report.json"
    if not path.exists():
        return None
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{show(path)}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{show(path)}: no verdict")
    return report


def inputs_changed(report):
    """Inputs that report.json lists whose content differs from the checkout's."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def runs_table(runs, commit):
    lines = ["| Run | Configuration | Folder | Verdict | Written | Inputs against this checkout |", "|---|---|---|---|---|---|"]
    for run in runs:
        if not run.present:
            lines.append(f"| {run.key} | {run.config} | {show(run.folder)} | no values.csv, so none of its rows is in this page | | |")
            continue
        if run.report is None:
            verdict, inputs = "no report.json, so not a whole run (signoff sim)", "not recorded"
        else:
            verdict = run.report["verdict"] + (f", not run: {', '.join(run.report['not_run'])}" if run.report.get("not_run") else "")
            changed = inputs_changed(run.report)
            total = len(run.report.get("inputs", {}))
            inputs = f"all {total} equal" if not changed else f"{len(changed)} of {total} differ: {', '.join(changed[:6])}" + " and more" * (len(changed) > 6)
        lines.append(f"| {run.key} | {run.config} | {show(run.folder)} | {verdict} | {run.stamp()} | {inputs} |")
    return (f"The figures come from the runs below. signoff records no commit, so each run is named by its folder and by the time "
            f"its report.json was written (its values.csv for a `signoff sim` run, which writes no report.json). The inputs that "
            f"report.json lists with their hashes are compared with the checkout that generated this page ({commit}).\n\n" + "\n".join(lines))


# the figures table

def figures_table(runs, settings, pending, partial):
    lines = ["| Row | Figure | Limit | Min | Typ | Max | Unit | Source | Run | Status |", "|---|---|---|---|---|---|---|---|---|---|"]
    opened = []
    for run in runs:
        corners, typical = corners_of(settings[run.config])
        benches = {entry["name"] for entry in settings[run.config].get("bench", [])}
        for row in rows_of(run.config, settings[run.config]):
            values = run.values.get(row.name, [])
            key, reason = open_reason(row, pending, bool(values), benches)
            about = (row.about or row.name).replace("|", r"\|")
            if key:
                opened.append((row, key, reason))
            mark = f"open ({len(opened)})"
            if not values:
                if not key and not partial:
                    raise DatasheetError(f"row {row.label} has no value in {show(run.folder / 'spec' / 'values.csv')} and no reason in signoff/pending")
                status = "not in this run" + f", listed {mark}" * bool(key) if partial else f"not measured, {mark}"
                status += " (stretch)" * row.stretch
                lines.append(f"| {row.label} | {about} | {row.limit()} | | | | {row.unit} | {SOURCES.get(row.bench, '')} | | {status} |")
                continue
            if unknown := sorted({value.corner for value in values} - set(corners)):
                raise DatasheetError(f"row {row.label} has values at {', '.join(unknown)}, which is no corner of the configuration")
            short = missing_corners(row, values, corners, typical)
            if short and not partial:
                raise DatasheetError(f"row {row.label} has no value at {', '.join(short)} in {show(run.folder / 'spec' / 'values.csv')}")
            least, typ, greatest, worst = summary(row, values, typical)
            status = "met" if row.margin(worst) >= 0 else "**not met**"
            if key:
                status += f", {mark}" if row.margin(worst) < 0 else f", listed {mark}"
            if row.stretch:
                status += " (stretch)"
            if short:
                status += f", no value at {', '.join(short)} in this run"
            places = sorted({value.corner for value in values}, key=corners.index)
            lines.append(f"| {row.label} | {about} | {row.limit()} | {number(least)} | {'' if typ is None else number(typ)} | {number(greatest)} "
                         f"| {row.unit} | {source(run, row, settings[run.config])} | {run.key}: {row.bench} at {', '.join(places)} | {status} |")
    return "\n".join(lines), opened


def open_table(opened):
    if not opened:
        return "No row is listed open in signoff/pending."
    lines = ["The reasons of the open rows are those of the list of open items (signoff/pending).", "",
             "| | Row | Reason |", "|---|---|---|"]
    for index, (row, key, reason) in enumerate(opened, 1):
        lines.append(f"| ({index}) | {row.label} | {reason.replace('|', '/')} |")
    return "\n".join(lines)


# the model's calibration yield

def read_yield(path, corners):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{show(path)} is missing; run make yield first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{show(path)}: {error}") from None
    try:
        draws, limit, run = int(data["draws"]), float(data["limit_dbc"]), str(data["run"])
        seed = data["seed"]
        table = {}
        for corner in corners:
            entry = data["corners"][corner]
            spur = entry["spur_dbc"]
            table[corner] = [float(spur[key]) for key, _ in PERCENTILES] + [float(entry["share_pct"])]
    except KeyError as error:
        raise DatasheetError(f"{show(path)}: no entry {error}") from None
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{show(path)}: {error}") from None
    if draws < 1 or not all(map(math.isfinite, [value for values in table.values() for value in values])):
        raise DatasheetError(f"{show(path)}: a count or a figure is not a finite number")
    for corner, values in table.items():
        if values[:4] != sorted(values[:4]) or not 0 <= values[4] <= 100:
            raise DatasheetError(f"{show(path)}: the spur figures at {corner} do not rise from median to worst, or the share is no percentage")
    return draws, seed, limit, run, table


def yield_section(path, corners):
    draws, seed, limit, run, table = read_yield(path, corners)
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"The model calibrates {draws} mismatch draws at each corner (seed {seed}) and gives the fs/2 spur left after each calibration. "
             f"The share is that of the draws at or below {number(limit)} dBc. Source: model ({run}; {show(path)} written {moment}).", "",
             "| Corner | " + " | ".join(f"{title} spur (dBc)" for _, title in PERCENTILES) + f" | Share at or below {number(limit)} dBc |",
             "|---" * (len(PERCENTILES) + 2) + "|"]
    for corner, values in table.items():
        lines.append(f"| {corner} | " + " | ".join(number(value) for value in values[:4]) + f" | {number(values[4])} % |")
    return "\n".join(lines)


# doc/crossings.md

def crossing_misses(path):
    """(figure, row, [(crossing, value)]) for every row of the crossings table missed at some crossing."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{show(path)} is missing; run make crossings")
    lines = path.read_text().split("\n")
    start = [index for index, line in enumerate(lines) if line.startswith("| Figure | Row |")]
    if len(start) != 1:
        raise DatasheetError(f"{show(path)}: no figures table")
    names = [word.strip() for word in lines[start[0]].strip("|").split("|")][2:]
    misses = []
    for line in lines[start[0] + 2:]:
        if not line.startswith("|"):
            break
        cells = [word.strip() for word in line.strip().strip("|").split("|")]
        if len(cells) != len(names) + 2:
            raise DatasheetError(f"{show(path)}: the line {line!r} has {len(cells)} columns, expected {len(names) + 2}")
        missed = [(name, cell.removesuffix(" (miss)")) for name, cell in zip(names, cells[2:]) if cell.endswith("(miss)")]
        if missed:
            if not cells[1]:
                raise DatasheetError(f"{show(path)}: {cells[0]} is marked missed but belongs to no row")
            misses.append((cells[0], cells[1], missed))
    return misses


def crossings_section(path, page_folder):
    misses = crossing_misses(path)
    link = os.path.relpath(Path(path).resolve(), Path(page_folder).resolve())
    text = ("The block benches also run on the schematics at six crossings of the supply, temperature, process and passive ranges, "
            f"beyond the three corners above. The page [Block benches at the crossings]({link}) holds every figure. ")
    if not misses:
        return text + "Every row is met at every crossing."
    lines = [text + "The rows missed at a crossing are these (schematic):", "", "| Row | Figure | Missed at |", "|---|---|---|"]
    for figure, row, missed in misses:
        lines.append(f"| {row} | {figure} | {', '.join(f'{name} ({value})' for name, value in missed)} |")
    return "\n".join(lines)


# the plots and their captions

def png_text(path):
    """The tEXt and iTXt entries of a PNG file."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{show(path)} is not a PNG file")
    found, position = {}, 8
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            found[key.decode("latin-1")] = text.decode("latin-1")
        elif kind == b"iTXt":
            key, rest = body.split(b"\0", 1)
            compressed, rest = rest[0], rest[2:]
            text = rest.split(b"\0", 2)[2]
            found[key.decode("latin-1")] = (zlib.decompress(text) if compressed else text).decode("utf-8")
        position += 12 + length
    return found


def plots_section(folder, partial, page_folder):
    lines = []
    for name, target in PLOTS:
        path = Path(folder) / name
        if not path.is_file():
            if partial:
                lines.append(f"{name} is not made yet (plots.py {target}).\n")
                continue
            raise DatasheetError(f"{show(path)} is missing; make it with scripts/plots.py {target}")
        text = png_text(path)
        if partial and not (text.get("Title") and text.get("Description")):
            lines.append(f"{name} carries no caption, so it is left out (plots.py {target}).\n")
            continue
        if not text.get("Title") or not text.get("Description"):
            raise DatasheetError(f"{show(path)} carries no Title and Description; remake it with scripts/plots.py {target}")
        link = os.path.relpath(path.resolve(), Path(page_folder).resolve())
        lines.append(f"![{text['Title']}]({link})\n\n{text['Title']}. {text['Description']}\n")
    return "\n".join(lines).rstrip()


# the page

def render(template, parts, commit):
    text = Path(template).read_text()
    for key in PLACEHOLDERS:
        if text.count(key) != 1:
            raise DatasheetError(f"{show(template)} holds {key} {text.count(key)} times, expected once")
        text = text.replace(key, parts[key])
    title, _, rest = text.partition("\n")
    return (f"{title}\n\nGenerated by scripts/datasheet.py from {show(template)}, the last signoff runs and the model, "
            f"at checkout {commit}; do not edit.\n{rest}")


def page(settings, folders, pending, yield_path=YIELD, crossings=CROSSINGS, plots=ROOT / "doc", partial=False, template=TEMPLATE, out=OUTPUT):
    """The datasheet's text, and the number of rows and of open rows. settings and folders are keyed by configuration."""
    commit = checkout()
    runs = []
    for key, name in zip("ABCDEFGH", settings):
        print(f"datasheet: reading the {name} run in {show(folders[name])}")
        folder = Path(folders[name])
        if partial and not (folder / "spec" / "values.csv").is_file():
            print(f"datasheet: {show(folder / 'spec' / 'values.csv')} is missing, so the {name} rows are marked not in this run")
            runs.append(Run(key, name, folder, {}, present=False))
            continue
        runs.append(Run(key, name, folder, read_values(folder / "spec" / "values.csv", rows_of(name, settings[name])), read_report(folder)))
    figures, opened = figures_table(runs, settings, pending, partial)
    corners, _ = corners_of(next(iter(settings.values())))
    print(f"datasheet: reading {show(yield_path)}, {show(crossings)} and the plots in {show(plots)}")
    parts = {
        "@RUNS@": runs_table(runs, commit),
        "@FIGURES@": figures,
        "@OPEN@": open_table(opened),
        "@PLOTS@": plots_section(plots, partial, Path(out).parent),
        "@YIELD@": yield_section(yield_path, corners),
        "@CROSSINGS@": crossings_section(crossings, Path(out).parent),
    }
    count = sum(len(rows_of(name, settings[name])) for name in settings)
    return render(template, parts, commit), count, len(opened)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last signoff runs and the model.")
    parser.add_argument("--run", action="append", default=[], metavar="NAME=FOLDER", help="run folder of a configuration (default build/signoff/NAME)")
    parser.add_argument("--yield-file", type=Path, default=YIELD, help="the model's calibration yield")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc", help="folder of the plots")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--partial", action="store_true", help="mark rows and plots missing from the runs in place of failing, for a page that is not committed")
    args = parser.parse_args(argv[1:])
    try:
        folders = {name: ROOT / "build" / "signoff" / name for name in CONFIGS}
        for entry in args.run:
            name, _, folder = entry.partition("=")
            if name not in CONFIGS or not folder:
                raise DatasheetError(f"--run takes NAME=FOLDER with NAME one of {', '.join(CONFIGS)}")
            folders[name] = Path(folder).resolve()
        settings = {name: load_config(ROOT / "signoff" / f"{name}.toml") for name in CONFIGS}
        text, count, opened = page(settings, folders, read_pending(), args.yield_file, CROSSINGS, args.plots, args.partial, out=args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: wrote {show(args.out)} with {count} rows, {opened} of them open")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
