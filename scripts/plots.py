#!/usr/bin/env python3
"""Datasheet plots from the last signoff run, make cal and the model"""

import argparse
import csv
import datetime
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import plot_taps  # noqa: E402
import wake  # noqa: E402
from weights import MeasurementError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = datasheet.ROOT
DOC = ROOT / "doc"
RUN = ROOT / "build" / "signoff" / "baytap"
CAL = ROOT / "build" / "cal"
MODEL = ROOT / "build" / "model"
CORNERS = plot_taps.CORNERS
ZERO_FORCING = (15, -8, 4, -2)
IMPULSE = re.compile(r"^\* tap\s+(\S+)\s+code\s+(\S+)\s+transistor\s+(\S+)\s+model\s+(\S+)\s+ideal\s+(\S+)\s*$")
SETTLE_COLUMNS = ("window_time", "window_out")
SETTLE_START_NS = 220.0       # start of period 44, OTA A's measured amplify phase
SETTLE_MEASURED_NS = 225.0    # end of that period, where error_pct is taken
SETTLE_BAND_PCT = 1.0
# The window's own error may differ from the printed one by ngspice's interpolation onto the grid.
SETTLE_AGREEMENT_PCT = 0.002
SPECTRUM_COLUMNS = ["freq_mhz", "dbc"]
FS_MHZ = 200.0
SFDR_DB = 40
LIMIT_KB = 100
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class PlotError(Exception):
    pass


def stamp(path):
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def save(drawing, name, title, source, run, folder=DOC):
    """Write the figure with its caption as PNG text, which the datasheet reads."""
    path = Path(folder) / name
    description = f"Source: {source}. Run: {run}, plotted at checkout {datasheet.checkout()}."
    drawing.savefig(path, metadata={"Title": title, "Description": description, "Software": "scripts/plots.py"})
    plt.close(drawing)
    size = path.stat().st_size / 1024
    if size > LIMIT_KB:
        raise PlotError(f"{datasheet.show(path)} is {size:.0f} kB, more than {LIMIT_KB} kB")
    print(f"plots: wrote {datasheet.show(path)}, {size:.0f} kB")
    return path


def require(path, how):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{datasheet.show(path)} is missing; {how}")
    return path


def read_table(path, columns):
    """A wrdata table with its column names first, after any leading comment lines."""
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    while lines and lines[0].startswith(("*", "#")):
        lines.pop(0)
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise PlotError(f"{datasheet.show(path)}: columns {lines[0].split() if lines else []}, expected {list(columns)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{datasheet.show(path)}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(columns) or len(table) < 2:
        raise PlotError(f"{datasheet.show(path)}: not a table of {len(columns)} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{datasheet.show(path)}: a value is not finite or the first column does not rise")
    return table


def printed(path):
    """Every 'name = number' line of a bench's log, the last value of each name."""
    found = {}
    for name, word in FIGURE.findall(Path(path).read_text()):
        try:
            found[name] = float(word)
        except ValueError:
            continue
    return found


# tap weights

def tap_logs(run):
    """post.log of taps_full's two halves at tt and of taps at the other corners."""
    halves = sorted((run / "spec" / "taps_full").glob("tt_code_half_*/post.log"))
    if len(halves) != 2:
        raise PlotError(f"{datasheet.show(run / 'spec' / 'taps_full')} holds {len(halves)} post.log of the code halves at tt, expected 2")
    logs = {"tt": halves}
    for corner in CORNERS[1:]:
        logs[corner] = [require(run / "spec" / "taps" / corner / "post.log", "run signoff on signoff/baytap.toml")]
    return logs


def plot_taps_figure(run, folder=DOC):
    logs = tap_logs(run)
    corners = {corner: plot_taps.read(paths) for corner, paths in logs.items()}
    for corner, rows in corners.items():
        print(f"plots: {len(rows)} tap weights at {corner}")
    title = "Tap weights at tt (every code) and at ss_cold and ff_hot (corner code set)"
    drawing = plot_taps.figure(corners, title)
    newest = max((path for paths in logs.values() for path in paths), key=lambda path: path.stat().st_mtime)
    source = source_of(run, "taps_full")
    return save(drawing, "tap_weights.png", title, source,
                f"taps_full (code_half 0 and 1) and taps of {datasheet.show(run)}, newest post.log written {stamp(newest)}", folder)


def source_of(run, bench):
    """Netlists of a bench's first run folder, in the datasheet's words."""
    folders = sorted(path for path in (run / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise PlotError(f"{datasheet.show(run / 'spec' / bench)} holds no runs")
    extracted, plain = datasheet.cells_of(folders[0])
    if set(datasheet.CORE) <= extracted:
        return "schematic, summing core extracted"
    return "schematic" if not extracted else f"schematic, {', '.join(sorted(extracted))} extracted"


# impulse response of the model bench

def read_impulse(path):
    """{tap: (code, transistor, model, ideal)} from the model bench's listing, which must hold the zero-forcing set."""
    path = require(path, "the model bench has not run")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.startswith("* tap"):
            continue
        match = IMPULSE.match(line)
        try:
            if not match:
                raise ValueError("not '* tap R code C transistor W model W ideal W'")
            tap, code = int(match[1]), int(match[2])
            weights = tuple(float(word) for word in match.groups()[2:])
            if not all(map(math.isfinite, weights)):
                raise ValueError("a weight is not finite")
        except ValueError as error:
            raise PlotError(f"{datasheet.show(path)}, line {number}: {error}") from None
        if tap in found:
            raise PlotError(f"{datasheet.show(path)}, line {number}: tap {tap} is listed twice")
        found[tap] = (code, *weights)
    if sorted(found) != list(range(len(ZERO_FORCING))):
        raise PlotError(f"{datasheet.show(path)} lists taps {sorted(found)}, expected 0 to {len(ZERO_FORCING) - 1}")
    codes = tuple(found[tap][0] for tap in sorted(found))
    if codes != ZERO_FORCING:
        raise PlotError(f"{datasheet.show(path)} holds codes {codes}, expected the zero-forcing set {ZERO_FORCING}")
    return found


def model_log(folder):
    """The model bench's output: post.log after a deck, command.log of a command bench."""
    for name in ("post.log", "command.log"):
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    raise PlotError(f"{datasheet.show(folder)} holds neither post.log nor command.log; the model bench has not run")


def plot_impulse(run, folder=DOC):
    corners = {corner: read_impulse(model_log(run / "spec" / "model" / corner)) for corner in CORNERS}
    drawing, axes = plt.subplots(1, len(corners), figsize=(8.6, 3.2), dpi=100, sharey=True)
    for axis, (corner, taps) in zip(axes, corners.items()):
        delay = np.array(sorted(taps)) + 1
        axis.bar(delay, [taps[tap][3] for tap in sorted(taps)], width=0.6, color="0.85", label="ideal FIR")
        axis.plot(delay, [taps[tap][1] for tap in sorted(taps)], "o", color="C0", mfc="none", label="transistors")
        axis.plot(delay, [taps[tap][2] for tap in sorted(taps)], "x", color="C3", label="model")
        axis.axhline(0, color="k", lw=0.5)
        axis.set(xlabel="delay after the input (periods)", title=corner, xticks=delay)
    axes[0].set_ylabel("tap weight (V/V)")
    axes[0].legend(fontsize=7)
    title = "Impulse response of the code set 15 -8 4 -2 at tt, ss_cold and ff_hot"
    drawing.suptitle(title, fontsize=10)
    drawing.tight_layout()
    logs = [model_log(run / "spec" / "model" / corner) for corner in CORNERS]
    return save(drawing, "model_impulse.png", title, "model, against the model bench's own whole-circuit impulse run on transistors",
                f"bench model of {datasheet.show(run)}, written {stamp(max(logs, key=lambda path: path.stat().st_mtime))}", folder)


# summer settling

def read_settle(folder):
    """Time in ns from the start of period 44, the differential output in V, the settled output and the error at the period's end in %.

    The error of the window is checked against the one the deck printed, so the window is the measured phase."""
    folder = Path(folder)
    table = read_table(require(folder / "settle_window.dat", "run the settle bench"), SETTLE_COLUMNS)
    figures = printed(require(folder / "run.log", "run the settle bench"))
    if "error_pct" not in figures:
        raise PlotError(f"{datasheet.show(folder / 'run.log')} prints no error_pct")
    time = table[:, 0] * 1e9 - SETTLE_START_NS
    if abs(time[0]) > 1e-3 or not np.allclose(np.diff(time), time[1] - time[0], atol=1e-3):
        raise PlotError(f"{datasheet.show(folder / 'settle_window.dat')} does not start at {SETTLE_START_NS} ns on an even grid")
    output = table[:, 1]
    settled = output[-1]
    at_end = float(np.interp(SETTLE_MEASURED_NS - SETTLE_START_NS, time, output))
    error = 100 * abs(at_end - settled) / abs(settled)
    if abs(error - figures["error_pct"]) > SETTLE_AGREEMENT_PCT:
        raise PlotError(f"the window gives {error:.4f} % at {SETTLE_MEASURED_NS} ns, the deck printed {figures['error_pct']:.4f} %")
    return time, output, settled, error


def plot_settle(run, folder=DOC):
    corners = {}
    for corner in CORNERS:
        path = run / "spec" / "settle" / corner
        if corner == "tt" or path.is_dir():
            corners[corner] = read_settle(path)
    drawing, (signal, error) = plt.subplots(1, 2, figsize=(8.6, 3.4), dpi=100)
    end = SETTLE_MEASURED_NS - SETTLE_START_NS
    for index, (corner, (time, output, settled, measured)) in enumerate(corners.items()):
        signal.plot(time, output * 1000, color=f"C{index}", lw=1, label=corner)
        error.plot(time, 100 * (output - settled) / abs(settled), color=f"C{index}", lw=1, label=f"{corner}, {measured:.2f} % at {end:g} ns")
        signal.axhspan(1000 * settled * (1 - SETTLE_BAND_PCT / 100), 1000 * settled * (1 + SETTLE_BAND_PCT / 100), color=f"C{index}", alpha=0.15)
    for axis in (signal, error):
        axis.axvline(end, color="k", ls=":", lw=0.8)
    error.axhspan(-SETTLE_BAND_PCT, SETTLE_BAND_PCT, color="0.9", label=f"{SETTLE_BAND_PCT:g} % band")
    signal.set(xlabel="time from the start of period 44 (ns)", ylabel="OUTAP - OUTAN (mV)", title="output, 1 % band shaded")
    error.set(xlabel="time from the start of period 44 (ns)", ylabel="error (% of the settled step)", ylim=(-3, 3),
              title=f"error, period ends at {end:g} ns (dotted)")
    signal.legend(fontsize=7)
    error.legend(fontsize=7, loc="lower right")
    title = f"Summing amplifier settling in its amplify phase at {', '.join(corners)}"
    drawing.suptitle(title, fontsize=10)
    drawing.tight_layout()
    newest = max((run / "spec" / "settle" / corner / "settle_window.dat" for corner in corners), key=lambda path: path.stat().st_mtime)
    return save(drawing, "settling.png", title, source_of(run, "settle"),
                f"settle of {datasheet.show(run)}, settle_window.dat written {stamp(newest)}", folder)


# calibration search of make cal

def cal_conditions(path):
    """Process, temperature and supply of the make cal deck."""
    text = require(path, "run make cal").read_text()
    process = re.search(r"(?m)^\.lib \S*cornerMOSlv\.lib mos_(\w+)$", text)
    temperature = re.search(r"(?m)^\.temp (\S+)$", text)
    supply = re.search(r"(?m)^\.param vdd=(\S+)$", text)
    if not (process and temperature and supply):
        raise PlotError(f"{datasheet.show(path)} names no process, temperature or supply")
    return process[1], float(temperature[1]), float(supply[1])


def search_of(path):
    """EN, the search's times and codes, SEL's rise, CAL's fall and DONE, all in ns from EN."""
    try:
        record = wake.read_record(require(path, "run make cal"))
        start, steps, ends = wake.search(record)
        enable = wake.crossing(record, "v(en)")
        done = wake.crossing(record, "v(done)", after=enable)
    except MeasurementError as error:
        raise PlotError(f"{datasheet.show(path)}: {error}") from None
    shift = lambda time: (time - enable) * 1e9  # noqa: E731
    paths = {ota: [(shift(time), code) for time, code in steps[ota]] for ota in wake.OTAS}
    return shift(start), paths, {ota: shift(time) for ota, time in ends.items()}, shift(done)


def plot_search(cal=CAL, folder=DOC):
    process, temperature, supply = cal_conditions(Path(cal) / "run.sp")
    start, paths, ends, done = search_of(Path(cal) / "wake.dat")
    drawing, axis = plt.subplots(figsize=(7.2, 3.4), dpi=100)
    for index, ota in enumerate(wake.OTAS):
        times = [time for time, code in paths[ota]] + [done + 20]
        codes = [code for time, code in paths[ota]]
        axis.step(times, codes + codes[-1:], where="post", color=f"C{index}", label=f"OTA {ota.upper()}, ends at {codes[-1]}")
    for time, words, style in ((start, "CAL rises", "--"), (ends["a"], "SEL rises", ":"), (ends["b"], "CAL falls", "-."), (done, "DONE", "-")):
        axis.axvline(time, color="0.4", ls=style, lw=0.8, label=f"{words}, {time:.0f} ns")
    axis.axhline(32, color="0.8", lw=0.6)
    axis.set(xlabel="time after EN rises (ns)", ylabel="trim code (offset binary, 32 is zero)", ylim=(0, 63), xlim=(start - 20, done + 20))
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    corner = f"{process}, {temperature:g} C, {supply:g} V"
    title = f"Calibration search of make cal at {corner}"
    axis.set_title(title, fontsize=10)
    drawing.tight_layout()
    return save(drawing, "trim_search.png", title, "schematic of every block, the summing core's included, without extracted wiring",
                f"make cal, {datasheet.show(Path(cal) / 'wake.dat')} written {stamp(Path(cal) / 'wake.dat')}", folder)


# model spectrum

def read_spectrum(path):
    """Frequency in MHz and level in dBc, from the model's spectrum.csv."""
    path = require(path, "run make model")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    table = list(csv.reader(lines))
    if not table or [word.strip() for word in table[0]] != SPECTRUM_COLUMNS:
        raise PlotError(f"{datasheet.show(path)}: the header is not {','.join(SPECTRUM_COLUMNS)}")
    if len(table) < 3 or any(len(fields) != len(SPECTRUM_COLUMNS) for fields in table[1:]):
        raise PlotError(f"{datasheet.show(path)}: not a table of two columns")
    try:
        data = np.array([[float(word) for word in fields] for fields in table[1:]])
    except ValueError as error:
        raise PlotError(f"{datasheet.show(path)}: {error}") from None
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] < 0:
        raise PlotError(f"{datasheet.show(path)}: a value is not finite or the frequency does not rise from 0")
    return data[:, 0], data[:, 1]


def spectrum_file(model):
    """spectrum.csv of make model at tt, at the top of its folder or in the signoff sim folder that make model runs."""
    places = [Path(model) / "tt" / "spectrum.csv", Path(model) / "tt" / "spec" / "model" / "tt" / "spectrum.csv"]
    return next((path for path in places if path.is_file()), places[0])


def plot_spectrum(model=MODEL, folder=DOC):
    path = spectrum_file(model)
    frequency, level = read_spectrum(path)
    drawing, axis = plt.subplots(figsize=(7.2, 3.2), dpi=100)
    axis.plot(frequency, level, color="C0", lw=0.8, label="model output")
    axis.axhline(-SFDR_DB, color="r", lw=0.8, ls="--", label=f"-{SFDR_DB} dBc, the SFDR row")
    axis.axvline(FS_MHZ / 8, color="0.6", lw=0.8, ls=":", label=f"fs/8, {FS_MHZ / 8:g} MHz")
    axis.set(xlabel="frequency (MHz)", ylabel="level (dBc)", xlim=(0, frequency[-1]), ylim=(max(level.min(), -140) - 5, 5))
    axis.legend(fontsize=7, loc="upper right")
    title = "Model output spectrum, input near fs/8, tt"
    axis.set_title(title, fontsize=10)
    drawing.tight_layout()
    return save(drawing, "model_spectrum.png", title, "model", f"model bench, {datasheet.show(path)} written {stamp(path)}", folder)


def check_layout(folder=DOC):
    """The layout plot is layout/plot.py's; it must carry its own caption."""
    path = require(Path(folder) / "sumcore_layout.png", "run make layout")
    text = datasheet.png_text(path)
    if not text.get("Title") or not text.get("Description"):
        raise PlotError(f"{datasheet.show(path)} carries no caption; remake it with layout/plot.py")
    print(f"plots: {datasheet.show(path)} is layout/plot.py's, {path.stat().st_size / 1024:.0f} kB")


PLOTS = {
    "taps": lambda args: plot_taps_figure(args.run, args.out),
    "impulse": lambda args: plot_impulse(args.run, args.out),
    "settle": lambda args: plot_settle(args.run, args.out),
    "search": lambda args: plot_search(args.cal, args.out),
    "spectrum": lambda args: plot_spectrum(args.model, args.out),
    "layout": lambda args: check_layout(args.out),
}


def main(argv):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"plots to make, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", type=Path, default=RUN, help="signoff run folder of signoff/baytap.toml")
    parser.add_argument("--cal", type=Path, default=CAL, help="folder of make cal")
    parser.add_argument("--model", type=Path, default=MODEL, help="folder of make model")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the PNG files")
    args = parser.parse_args(argv[1:])
    if unknown := [name for name in args.plots if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")
    failed = []
    for name in args.plots or PLOTS:
        print(f"plots: {name}")
        try:
            PLOTS[name](args)
        except (PlotError, MeasurementError, datasheet.DatasheetError, SystemExit) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
