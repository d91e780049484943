#!/usr/bin/env python3
"""Settling of the bias current and the references, and BIASOK's rise and fall, from the start-up bench's records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from weights import MeasurementError, read_wrdata  # noqa: E402

COLUMNS = ("time", "v(vdd)", "v(en)", "v(biasok)", "v(xdut.vcmi)", "v(xdut.vcms)", "v(xdut.vocm)",
           "v(xdut.vtrh)", "v(xdut.vtrl)", "i(vnbias)", "i(vpbias)")
REFERENCES = ("vcmi", "vcms", "vocm", "vtrh", "vtrl")
CASES = ("ramp", "enable", "slow", "pulse")
FAST_CASES = ("ramp", "enable", "pulse")   # the slow ramp raises BIASOK before the supply is up
PERIOD_NS = 5.0
SAMPLE_NS = 0.05               # before each rising clock edge, where the references are used
BAND = 0.01
FINAL_SAMPLES = 4              # the final value is the mean of the last 20 ns
FLAT_SAMPLES = 8               # and the last 40 ns must lie within a quarter of the band
SUPPLY_FINAL = 0.999


class Record:
    """One run of the start-up bench: time and the columns by name."""

    def __init__(self, table):
        self.table = table
        self.time = table[:, 0]

    def __getitem__(self, name):
        return self.table[:, COLUMNS.index(name)]

    def at(self, name, time):
        return float(np.interp(time, self.time, self[name]))

    @property
    def supply(self):
        return float(self["v(vdd)"][-1])


def read_record(path):
    table = read_wrdata(path, COLUMNS)
    if len(table) < 100:
        raise MeasurementError(f"{path}: not a record of {len(COLUMNS)} columns")
    return Record(table)


def crossings(record, name, rising):
    """Instants at which a column crosses half the final supply in one direction."""
    level = record[name] - record.supply / 2
    above = level > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = level[index] / (level[index] - level[index + 1])
    return record.time[index] + fraction * (record.time[index + 1] - record.time[index])


def pulse_window(record):
    """EN's fall and its return in the pulse case."""
    falls = crossings(record, "v(en)", rising=False)
    if len(falls) != 1:
        raise MeasurementError(f"EN falls {len(falls)} times during the record, expected once")
    returns = crossings(record, "v(en)", rising=True)
    returns = returns[returns > falls[0]]
    if len(returns) == 0:
        raise MeasurementError("EN does not return high after its fall")
    return float(falls[0]), float(returns[0])


def start_time(record, case):
    """Supply at its final value for the ramps, EN's rise for the release from power-down, EN's return after the
    pulse."""
    if case == "enable":
        high = np.nonzero(record["v(en)"] > record.supply / 2)[0]
        if len(high) == 0 or high[0] == 0:
            raise MeasurementError("EN does not rise during the record")
        return float(np.interp(record.supply / 2, record["v(en)"][high[0] - 1:high[0] + 1],
                               record.time[high[0] - 1:high[0] + 1]))
    if case == "pulse":
        return pulse_window(record)[1]
    final = np.nonzero(record["v(vdd)"] >= SUPPLY_FINAL * record.supply)[0]
    return float(record.time[final[0]])


def samples(record, values, start):
    """Values just before each rising clock edge from the start on."""
    period = PERIOD_NS * 1e-9
    first = np.ceil((start + SAMPLE_NS * 1e-9) / period)
    last = np.floor((record.time[-1] + SAMPLE_NS * 1e-9) / period)
    times = np.arange(first, last + 1) * period - SAMPLE_NS * 1e-9
    if len(times) < 2 * FLAT_SAMPLES:
        raise MeasurementError("the record ends too soon after the start")
    return times, np.interp(times, record.time, values)


def settling(times, values, start, name):
    """Time from the start until the samples stay within 1 % of their final value, and that value."""
    final = float(np.mean(values[-FINAL_SAMPLES:]))
    if final == 0:
        raise MeasurementError(f"{name} ends at zero")
    if np.max(np.abs(values[-FLAT_SAMPLES:] - final)) > BAND / 4 * abs(final):
        raise MeasurementError(f"{name} has not settled by the end of the record")
    outside = np.nonzero(np.abs(values - final) > BAND * abs(final))[0]
    settled = times[0] if len(outside) == 0 else times[outside[-1] + 1]
    return settled - start, final


def first_sample_after(time):
    """The first instant just before a rising clock edge at or after the given time."""
    period = PERIOD_NS * 1e-9
    return np.ceil((time + SAMPLE_NS * 1e-9) / period) * period - SAMPLE_NS * 1e-9


def biasok_rise(record):
    """First rise of BIASOK through half the final supply."""
    high = np.nonzero(record["v(biasok)"] > record.supply / 2)[0]
    if len(high) == 0 or high[0] == 0:
        raise MeasurementError("BIASOK does not rise during the record")
    index = high[0]
    return float(np.interp(record.supply / 2, record["v(biasok)"][index - 1:index + 1],
                           record.time[index - 1:index + 1]))


def time_below(record, name, begin, end):
    """Time that a column spends under half the final supply between two instants, on its linear interpolation."""
    inside = (record.time > begin) & (record.time < end)
    times = np.concatenate(([begin], record.time[inside], [end]))
    level = np.interp(times, record.time, record[name]) - record.supply / 2
    total = 0.0
    for left, right, first, second in zip(times[:-1], times[1:], level[:-1], level[1:]):
        if first < 0 and second < 0:
            total += right - left
        elif (first < 0) != (second < 0):
            crossing = left + first / (first - second) * (right - left)
            total += crossing - left if first < 0 else right - crossing
    return float(total)


def pulse_release(record, fall, back):
    """Time BIASOK spends low inside the EN pulse, and the instant the logic leaves reset after it.

    The logic is reset while EN or BIASOK is low, so it leaves reset as EN returns unless BIASOK is low then."""
    if record.at("v(biasok)", fall) < record.supply / 2:
        raise MeasurementError("BIASOK is not high when EN falls")
    low = time_below(record, "v(biasok)", fall, back)
    if record.at("v(biasok)", back) >= record.supply / 2:
        return low, back
    rises = crossings(record, "v(biasok)", rising=True)
    rises = rises[rises > back]
    if len(rises) == 0:
        raise MeasurementError("BIASOK does not rise again after the pulse")
    return low, float(rises[0])


def figures(record, case):
    """Settling times in ns, errors at BIASOK's rise in mV and BIASOK's peak before the start for one run, and for
    the pulse case the time BIASOK spends low inside the pulse.

    A reference's error at BIASOK is read where the circuit uses it, just before the first rising clock edge after
    BIASOK's rise, so the switching ripple between edges does not count. After the pulse it is read at the first
    edge after the logic leaves reset."""
    start = start_time(record, case)
    before = record.time < start
    if case == "enable":
        # Only a supply that is up makes BIASOK a logic level.
        down = before & (record["v(vdd)"] >= 0.9 * record.supply)
        if np.any(record["v(biasok)"][down] > 0.1 * record.supply):
            raise MeasurementError("BIASOK is high in power-down")
    if case == "pulse":
        fall = pulse_window(record)[0]
        low, rise = pulse_release(record, fall, start)
        found = {"en_low_ns": 1e9 * (start - fall), "biasok_low_ns": 1e9 * low, "failures": 0 if low > 0 else 1}
    else:
        rise = biasok_rise(record)
        found = {"biasok_early_v": float(np.max(record["v(biasok)"][before], initial=0.0))}
    used = first_sample_after(rise)
    if used > record.time[-1]:
        raise MeasurementError("the record ends before the first clock edge after BIASOK's rise")
    current = []
    for column in ("i(vnbias)", "i(vpbias)"):
        times, values = samples(record, np.abs(record[column]), start)
        settle, final = settling(times, values, start, column)
        current.append(settle)
        found[f"{column[2:-1]}_ua"] = 1e6 * final
    found["current_ns"] = 1e9 * max(current)
    found["biasok_ns"] = 1e9 * (rise - start)
    for reference in REFERENCES:
        column = f"v(xdut.{reference})"
        times, values = samples(record, record[column], start)
        settle, final = settling(times, values, start, reference)
        found[f"{reference}_ns"] = 1e9 * settle
        error = record.at(column, used) - final
        found[f"{reference}_error_mv"] = 1e3 * error
        found[f"{reference}_error_pct"] = 100 * error / final
    return found


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    try:
        for case in CASES:
            print(f"startup: reading {folder / f'startup_{case}.dat'}")
            results[case] = figures(read_record(folder / f"startup_{case}.dat"), case)
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for case in CASES:
        for name, value in results[case].items():
            if not name.endswith(("_ua", "_pct")):
                print(f"{case}_{name} = {value:.4g}")
    print(f"nbias_ua = {results['enable']['vnbias_ua']:.4g}")
    print(f"pbias_ua = {results['enable']['vpbias_ua']:.4g}")
    print(f"biasok_ns = {max(results[case]['biasok_ns'] for case in CASES):.4g}")
    print(f"reference_ns = {max(results[case][f'{name}_ns'] for case in CASES for name in REFERENCES):.4g}")
    print(f"settle_ns = {max(results[case]['current_ns'] for case in CASES):.4g}")
    worst = max(abs(results[case][f"{name}_error_pct"]) for case in FAST_CASES for name in REFERENCES)
    print(f"reference_error_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
