#!/usr/bin/env python3
"""Tap weights of the equalizer from impulse pairs, held at the ADC sampling capacitors."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402

COLUMNS = ("time", "v(adcap)", "v(adcan)", "v(adcbp)", "v(adcbn)")
HOLD_NS = 2.5       # into the next period, where the sample is held on the ADC capacitor
MIN_FULL_SCALE = 0.05


class MeasurementError(Exception):
    pass


def read_wrdata(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if tuple(names) != tuple(columns):
        raise MeasurementError(f"{path}: columns {names}, expected {list(columns)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(columns) or len(table) < 2:
        raise MeasurementError(f"{path}: not a table of {len(columns)} columns")
    if np.any(np.diff(table[:, 0]) <= 0) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: time does not rise or a value is not finite")
    return table


def output(table, period):
    """Differential output of the OTA that amplified in the period (A in even periods), as held by its ADC."""
    time = (period + 1) * stimulus.PERIOD_NS * 1e-9 + HOLD_NS * 1e-9
    if not table[0, 0] <= time <= table[-1, 0]:
        raise MeasurementError(f"period {period} lies outside the record ({table[-1, 0] * 1e9:.1f} ns)")
    pair = (1, 2) if period % 2 == 0 else (3, 4)
    return float(np.interp(time, table[:, 0], table[:, pair[0]]) - np.interp(time, table[:, 0], table[:, pair[1]]))


def weights(table, sets):
    """Rows (set, tap, code, weight): half the difference of the + and - responses over the impulse."""
    found = []
    for index, tap, code, plus, minus in stimulus.samples(sets):
        weight = (output(table, plus) - output(table, minus)) / (2 * stimulus.IMPULSE_V)
        found.append((index, tap, code, weight))
    return found


def errors(found):
    """Common full-scale gain from the first (full-scale) set, and each weight's error in % of full scale."""
    full = [weight / code for index, tap, code, weight in found if index == 0]
    if len(full) != stimulus.TAPS or any(abs(abs(code) - 15) > 0 for index, tap, code, weight in found if index == 0):
        raise MeasurementError("the first code set must put full scale on every tap")
    gain = float(np.mean(full))
    if not gain * 15 > MIN_FULL_SCALE:
        raise MeasurementError(f"full-scale gain {gain * 15:.4g} is below {MIN_FULL_SCALE}: no impulse reached the output, or a sign or an output pair is swapped")
    rows = [(index, tap, code, weight / gain, 100 * abs(weight / gain - code) / 15) for index, tap, code, weight in found]
    return gain * 15, rows


def sets_for(bench):
    if bench == "taps_full":
        half = os.environ.get("SIGNOFF_CODE_HALF")
        if half not in ("0", "1"):
            raise MeasurementError(f"SIGNOFF_CODE_HALF is {half!r}, expected 0 or 1")
        return stimulus.full_sets(int(half))
    if bench == "taps":
        return stimulus.CORNER_SETS
    raise MeasurementError(f"unknown bench {bench!r}")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: weights.py taps|taps_full [taps.dat]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sets = sets_for(argv[1])
        table = read_wrdata(argv[2] if len(argv) == 3 else folder / "taps.dat")
        gain, rows = errors(weights(table, sets))
    except MeasurementError as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1
    worst = max(rows, key=lambda row: row[4])
    for index, tap, code, normalized, error in rows:
        print(f"* set {index:2d} tap {tap} code {code:+3d} weight {normalized:+7.3f} error {error:5.2f} %FS")
    print(f"gain = {gain:.5g}")
    print(f"worst_tap = {worst[1]}")
    print(f"worst_code = {worst[2]}")
    print(f"error_pct = {worst[4]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
