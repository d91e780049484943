#!/usr/bin/env python3
"""Tap weights of the equalizer from impulse pairs, held at the ADC sampling capacitors."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402

COLUMNS = ("time", "v(adcap)", "v(adcan)", "v(adcbp)", "v(adcbn)")
HOLD_NS = stimulus.HOLD_NS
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
    # The record ends at the last held sample, so allow the grid's rounding there
    if not table[0, 0] <= time <= table[-1, 0] + 1e-12:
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
        # signoff sim --at passes the half as 0.0 or 1.0
        half = os.environ.get("SIGNOFF_CODE_HALF")
        try:
            number = float(half)
        except (TypeError, ValueError):
            number = None
        if number not in (0.0, 1.0):
            raise MeasurementError(f"SIGNOFF_CODE_HALF is {half!r}, expected 0 or 1")
        return stimulus.full_sets(int(number))
    if bench == "taps":
        return stimulus.CORNER_SETS
    raise MeasurementError(f"unknown bench {bench!r}")


def parse_codes(words):
    """Four tap codes from -15 to 15, where '-0' is negative zero."""
    try:
        codes = tuple(word if word == "-0" else int(word) for word in words)
        for code in codes:
            stimulus.bits(code)
    except ValueError as error:
        raise MeasurementError(f"codes {' '.join(words)}: {error}") from None
    if len(codes) != stimulus.TAPS:
        raise MeasurementError(f"{len(codes)} codes given, expected {stimulus.TAPS}")
    return codes


def print_sim(gain, rows):
    """The asked-for set beside its ideal weights from the common full-scale gain."""
    print(f"common full-scale gain {gain:.4f} V/V (mean of the four taps at code 15)")
    print("tap  code  weight V/V  ideal V/V  error %FS")
    for index, tap, code, normalized, error in rows:
        if index == 1:
            print(f"{tap:3d}  {code:+4d}  {normalized * gain / 15:+10.4f}  {code * gain / 15:+9.4f}  {error:9.2f}")


def main(argv):
    bench = argv[1] if len(argv) > 1 else None
    count = 6 if bench == "sim" else 2
    if len(argv) not in (count, count + 1):
        print("usage: weights.py taps|taps_full [taps.dat] | weights.py sim C0 C1 C2 C3 [taps.dat]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sets = stimulus.sim_sets(parse_codes(argv[2:6])) if bench == "sim" else sets_for(bench)
        table = read_wrdata(argv[count] if len(argv) == count + 1 else folder / "taps.dat")
        gain, rows = errors(weights(table, sets))
    except MeasurementError as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1
    if bench == "sim":
        print_sim(gain, rows)
        return 0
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
