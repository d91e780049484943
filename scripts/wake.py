#!/usr/bin/env python3
"""Enable to a calibrated and settled output."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from weights import MeasurementError, read_wrdata  # noqa: E402

PERIOD_NS = 5.0
HOLD_NS = 2.5               # into the next period, where the ADC capacitor holds the sample
PATTERN = 10                # periods of the input pattern, so the output repeats every 50 ns
BAND = 0.004                # 1 %FS of 400 mVpp differential
AGREEMENT = 0.001           # largest change between the last two patterns
TRIM_BITS = 6
GLITCH_NS = 0.5             # a trim code held for less is a transition between codes
OTAS = ("a", "b")
TRIM_COLUMNS = tuple(f"v(xdut.trim{ota}{bit})" for ota in OTAS for bit in range(TRIM_BITS - 1, -1, -1))
OUTPUT_COLUMNS = ("v(adcap)", "v(adcan)", "v(adcbp)", "v(adcbn)")
COLUMNS = ("time", "v(vdd)", "v(en)", "v(xdut.biasok)", "v(xdut.cal)", "v(xdut.sel)", "v(done)") + OUTPUT_COLUMNS + TRIM_COLUMNS


class Record:
    """A wrdata table read by column name."""

    def __init__(self, table, columns):
        self.table = table
        self.columns = tuple(columns)

    def __getitem__(self, name):
        return self.table[:, self.columns.index(name)]

    @property
    def time(self):
        return self.table[:, 0]

    @property
    def end(self):
        return float(self.table[-1, 0])


def read_record(path, columns=COLUMNS):
    record = Record(read_wrdata(path, columns), columns)
    if not supply_up(record)[-1]:
        raise MeasurementError(f"{path}: the supply is down at the end of the record")
    return record


def supply_up(record):
    supply = record["v(vdd)"]
    return supply > 0.99 * supply.max()


def crossing(record, name, rising=True, after=0.0):
    """First crossing of half the supply once the supply is up and the signal has been on the other side.

    A logic output sits at half the supply while it is undefined, so the ramp itself is never taken for an edge."""
    level = record[name] - record["v(vdd)"] / 2
    if not rising:
        level = -level
    usable = supply_up(record) & (record.time >= after)
    low = np.nonzero(usable & (level < 0))[0]
    if not len(low):
        raise MeasurementError(f"{name} is never {'low' if rising else 'high'} once the supply is up")
    above = np.nonzero(usable[low[0]:] & (level[low[0]:] > 0))[0]
    if not len(above):
        raise MeasurementError(f"{name} never {'rises' if rising else 'falls'}")
    index = low[0] + above[0] - 1
    time = record.time
    return float(time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index]))


def held(record, period):
    """Differential output of the period's OTA (A in even periods) as held by its ADC."""
    time = ((period + 1) * PERIOD_NS + HOLD_NS) * 1e-9
    # The record may end at the last held sample, so allow the grid's rounding there
    if not record.time[0] <= time <= record.end + 1e-12:
        raise MeasurementError(f"period {period} lies outside the record ({record.end * 1e9:.1f} ns)")
    positive, negative = ("v(adcap)", "v(adcan)") if period % 2 == 0 else ("v(adcbp)", "v(adcbn)")
    return float(np.interp(time, record.time, record[positive]) - np.interp(time, record.time, record[negative]))


def last_period(record):
    """Last period whose held output lies inside the record."""
    return int(np.floor((record.end * 1e9 - HOLD_NS) / PERIOD_NS + 1e-9)) - 1


def codes(record, ota):
    """Trim code of OTA a or b at every point of the record, offset binary."""
    half = record["v(vdd)"] / 2
    code = np.zeros(len(record.time), dtype=int)
    for bit in range(TRIM_BITS - 1, -1, -1):
        code = 2 * code + (record[f"v(xdut.trim{ota}{bit})"] > half)
    return code


def trajectory(record, ota, start):
    """Codes of one OTA from time start on, as (time, code) at the start and at every change.

    The bits of a new code cross half the supply a few ps apart, so a code held for less than GLITCH_NS is a
    transition and is left out."""
    code = codes(record, ota)
    first = np.searchsorted(record.time, start)
    if first >= len(code):
        raise MeasurementError(f"the record ends before {start * 1e9:.1f} ns")
    changes = list(first + 1 + np.nonzero(np.diff(code[first:]))[0])
    path = [(float(record.time[first]), int(code[first]))]
    for index, following in zip(changes, changes[1:] + [None]):
        lasting = (record.time[following] if following is not None else np.inf) - record.time[index]
        if lasting >= GLITCH_NS * 1e-9 and code[index] != path[-1][1]:
            path.append((float(record.time[index]), int(code[index])))
    return path


def ready(record, pattern=PATTERN):
    """Wake figures in ns from EN: BIASOK, DONE, the last exit from the band, ready, and the tail's agreement in mV.

    pattern is the input's period in clock periods, which the held outputs repeat. It must be even, so that each
    phase of the input stays on one OTA."""
    if pattern % 2:
        raise ValueError(f"an input period of {pattern} clock periods alternates its phases between the OTAs")
    enable = crossing(record, "v(en)")
    biasok = crossing(record, "v(xdut.biasok)", after=enable)
    done = crossing(record, "v(done)", after=enable)
    first = int(np.ceil(enable * 1e9 / PERIOD_NS - 1e-9))
    last = last_period(record)
    compared = last - 2 * pattern + 1
    if compared * PERIOD_NS * 1e-9 < done:
        raise MeasurementError(f"the record ends {(record.end - done) * 1e9:.1f} ns after DONE, short of two whole patterns")
    periods = np.arange(first, last + 1)
    samples = np.array([held(record, period) for period in periods])

    # Reference each output and phase of the input to its last sample
    final = {period % pattern: sample for period, sample in zip(periods[-pattern:], samples[-pattern:])}
    for parity, ota in enumerate(OTAS):
        if max(abs(value) for phase, value in final.items() if phase % 2 == parity) <= BAND:
            raise MeasurementError(f"OTA {ota.upper()}'s output lies within the band around zero in every phase, so nothing settles")
    change = float(np.max(np.abs(samples[-pattern:] - samples[-2 * pattern:-pattern])))
    if change > AGREEMENT:
        raise MeasurementError(f"the last two patterns differ by {change * 1000:.3f} mV, more than {AGREEMENT * 1000:g} mV")

    # Find the last held sample outside the band
    # The next period's output is the first settled one, and it is valid only at the end of that period.
    outside = [period for period, sample in zip(periods, samples) if abs(sample - final[period % pattern]) > BAND]
    exit_time = (outside[-1] + 2) * PERIOD_NS * 1e-9 if outside else enable
    return {
        "biasok_ns": (biasok - enable) * 1e9,
        "done_ns": (done - enable) * 1e9,
        "settle_ns": (exit_time - enable) * 1e9,
        "ready_ns": (max(done, exit_time) - enable) * 1e9,
        "pattern_change_mv": change * 1000,
    }


def search(record):
    """Each OTA's trim code against time from CAL's rise, and the ends of the two searches (SEL's rise, CAL's fall)."""
    start = crossing(record, "v(xdut.cal)", after=crossing(record, "v(en)"))
    steps = {ota: trajectory(record, ota, start) for ota in OTAS}
    ends = {"a": crossing(record, "v(xdut.sel)", after=start), "b": crossing(record, "v(xdut.cal)", rising=False, after=start)}
    return start, steps, ends


def print_search(record, start, steps, ends):
    enable = crossing(record, "v(en)")
    print(f"search from CAL's rise at {(start - enable) * 1e9:.1f} ns after EN, trim codes offset binary (32 is zero)")
    print("  ota  decision  time_ns  code")
    for ota in OTAS:
        path = [(time, code) for time, code in steps[ota] if time <= ends[ota] + PERIOD_NS * 1e-9]
        for decision, (time, code) in enumerate(path[1:], 1):
            print(f"  {ota.upper():>3}  {decision:8d}  {(time - enable) * 1e9:7.1f}  {code:4d}")
        print(f"  {ota.upper():>3}  {'end':>8}  {(ends[ota] - enable) * 1e9:7.1f}  {path[-1][1]:4d}")


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.dat"
    print(f"wake: reading {path}")
    try:
        record = read_record(path)
        start, steps, ends = search(record)
        figures = ready(record)
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print_search(record, start, steps, ends)
    for name in ("biasok_ns", "done_ns", "settle_ns", "ready_ns", "pattern_change_mv"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"trima = {steps['a'][-1][1]}")
    print(f"trimb = {steps['b'][-1][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
