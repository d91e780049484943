#!/usr/bin/env python3
"""fs/2 spur of the ping-pong outputs before and after calibration."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from weights import MeasurementError, read_wrdata  # noqa: E402

PERIOD_NS = 5.0
HOLD_NS = 2.5
FULL_SCALE_PEAK = 0.2       # V differential, half of 400 mVpp
RECORD = 32                 # samples after calibration
SIGNAL_BIN = 3              # the input lies at 3 fs/32
WAIT_WINDOW = (30, 40)      # periods after CAL rises, the end of the logic's 40-cycle wait
COLUMNS = ("time", "v(vdd)", "v(adcap)", "v(adcan)", "v(adcbp)", "v(adcbn)", "v(xdut.cal)", "v(done)")


def read_table(path):
    return read_wrdata(path, COLUMNS)


def rise(table, column):
    """Time of the first rising crossing of half the supply once the supply is up, from a low level."""
    supply = table[:, 1]
    level = table[:, column] - supply / 2
    up = supply > 0.99 * supply.max()
    low = np.nonzero(up & (level < 0))[0]
    if not len(low):
        raise MeasurementError(f"{COLUMNS[column]} is never low once the supply is up")
    above = np.nonzero(up[low[0]:] & (level[low[0]:] > 0))[0]
    if not len(above):
        raise MeasurementError(f"{COLUMNS[column]} never rises")
    index = low[0] + above[0] - 1
    return float(table[index, 0] - level[index] * (table[index + 1, 0] - table[index, 0]) / (level[index + 1] - level[index]))


def output(table, period):
    """Differential output of the period's OTA (A in even periods) as held by its ADC."""
    time = ((period + 1) * PERIOD_NS + HOLD_NS) * 1e-9
    if time > table[-1, 0]:
        raise MeasurementError(f"period {period} lies past the end of the record")
    pair = (2, 3) if period % 2 == 0 else (4, 5)
    return float(np.interp(time, table[:, 0], table[:, pair[0]]) - np.interp(time, table[:, 0], table[:, pair[1]]))


def before(table):
    """Tone from the two OTAs' offset difference at the end of the wait, in dBc of full scale."""
    first = int(np.ceil(rise(table, 6) * 1e9 / PERIOD_NS))
    periods = range(first + WAIT_WINDOW[0], first + WAIT_WINDOW[1])
    even = np.mean([output(table, n) for n in periods if n % 2 == 0])
    odd = np.mean([output(table, n) for n in periods if n % 2 == 1])
    return 20 * np.log10(max(abs(even - odd) / 2, 1e-12) / FULL_SCALE_PEAK)


def after(table):
    """Tone at fs/2 against the signal at 3 fs/32, from 32 outputs after DONE; and the signal's peak-to-peak."""
    first = int(np.ceil(rise(table, 7) * 1e9 / PERIOD_NS)) + 1
    record = np.array([output(table, n) for n in range(first, first + RECORD)])
    spectrum = np.fft.rfft(record) / RECORD
    signal = 2 * abs(spectrum[SIGNAL_BIN])
    tone = abs(spectrum[RECORD // 2])
    if signal < 1e-6:
        raise MeasurementError("no signal at 3 fs/32 after calibration")
    return 20 * np.log10(max(tone, 1e-12) / signal), 2 * signal


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "spur.dat"
    try:
        table = read_table(path)
        tone_before = before(table)
        tone_after, swing = after(table)
    except MeasurementError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print(f"before_dbc = {tone_before:.4g}")
    print(f"cal_dbc = {tone_after:.4g}")
    print(f"signal_mvpp = {swing * 1000:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
