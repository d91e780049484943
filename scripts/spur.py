#!/usr/bin/env python3
"""fs/2 spur before and after calibration, and the wake time, from one calibration run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from weights import MeasurementError  # noqa: E402
from wake import (HOLD_NS, OUTPUT_COLUMNS, PERIOD_NS, TRIM_COLUMNS, crossing, held, last_period, read_record,  # noqa: E402, F401
                  ready, trajectory)

FULL_SCALE_PEAK = 0.2       # V differential, half of 400 mVpp
RECORD = 10                 # outputs in which each OTA sees every phase of the input at fs/5 once
SIGNAL_BIN = 2              # the input lies at fs/5
COMPARED = 2                # patterns of RECORD outputs after DONE that the wake figure compares
WAIT_PERIODS = 12           # the logic's wait from CAL's rise to the first decision
WAIT_WINDOW = (6, 12)       # periods after CAL rises, the end of the wait
DECISIONS = 6
SAME_SLOTS = 10             # periods after which one OTA reads the same slots again
SETTLED_NS = 0.1            # before the strobe, where the common mode is read
RAW_COLUMNS = ("v(outap)", "v(outan)", "v(outbp)", "v(outbn)")
REFERENCE_COLUMNS = ("v(xdut.xcore.vtrh)", "v(xdut.xcore.vtrl)", "v(xdut.xcore.vocm)")
COLUMNS = (("time", "v(vdd)", "v(en)", "v(xdut.biasok)") + OUTPUT_COLUMNS + ("v(xdut.cal)", "v(done)") + RAW_COLUMNS
           + TRIM_COLUMNS + REFERENCE_COLUMNS)


def read_table(path):
    return read_record(path, COLUMNS)


def before(record):
    """Tone from the two OTAs' offset difference at the end of the wait, in dBc of full scale."""
    first = int(np.ceil(crossing(record, "v(xdut.cal)") * 1e9 / PERIOD_NS))
    periods = range(first + WAIT_WINDOW[0], first + WAIT_WINDOW[1])
    even = np.mean([held(record, n) for n in periods if n % 2 == 0])
    odd = np.mean([held(record, n) for n in periods if n % 2 == 1])
    return 20 * np.log10(max(abs(even - odd) / 2, 1e-12) / FULL_SCALE_PEAK)


def window(record):
    """First and last period read after DONE: two input periods from the second period after DONE."""
    first = int(np.ceil(crossing(record, "v(done)") * 1e9 / PERIOD_NS)) + 1
    last = first + COMPARED * RECORD - 1
    missing = last - last_period(record)
    if missing > 0:
        raise MeasurementError(f"the record ends at {record.end * 1e9:.1f} ns, {missing} output(s) short of "
                               f"{COMPARED} input periods after DONE (period {last}, held at "
                               f"{(last + 1) * PERIOD_NS + HOLD_NS:.1f} ns)")
    return first, last


def after(record):
    """Tone at fs/2 against the signal at fs/5, from the last pattern of the window; and the signal's peak-to-peak."""
    last = window(record)[1]
    samples = np.array([held(record, n) for n in range(last - RECORD + 1, last + 1)])
    spectrum = np.fft.rfft(samples) / RECORD
    signal = 2 * abs(spectrum[SIGNAL_BIN])
    tone = abs(spectrum[RECORD // 2])
    if signal < 1e-6:
        raise MeasurementError("no signal at fs/5 after calibration")
    return 20 * np.log10(max(tone, 1e-12) / signal), 2 * signal


def steps(record):
    """Each OTA's trim step at the end of its search, in V of held output per code, and its final code.

    The two trial codes of the last two decisions differ by one code, and one of them is the final code or its
    neighbour. The step between them is the mean change of the held output between periods 10 apart, so that both
    outputs of a pair come from the same OTA and the same slots. A code reaches the trims inside its OTA's reset
    period, so each output is taken from an amplify period that started at its code."""
    start = crossing(record, "v(xdut.cal)")
    end = crossing(record, "v(xdut.cal)", rising=False, after=start)
    found = {}
    for parity, ota in enumerate(("a", "b")):
        path = [(time, code) for time, code in trajectory(record, ota, start) if time <= end]
        if len(path) < DECISIONS:
            raise MeasurementError(f"OTA {ota.upper()} took {len(path)} trial codes before CAL fell, expected {DECISIONS}")
        trials = [code for time, code in path[:DECISIONS]]
        if abs(trials[-1] - trials[-2]) != 1:
            raise MeasurementError(f"OTA {ota.upper()}'s last two trial codes {trials[-2]} and {trials[-1]} are not one code apart")
        clean = []
        for index in (DECISIONS - 2, DECISIONS - 1):
            applied = path[index][0]
            following = path[index + 1][0] if index + 1 < len(path) else end
            clean.append([n for n in range(int(applied * 1e9 / PERIOD_NS) + 1, int(following * 1e9 / PERIOD_NS))
                          if n % 2 == parity])
        pairs = [(n, m) for n in clean[0] for m in clean[1] if (m - n) % SAME_SLOTS == 0]
        if not pairs:
            raise MeasurementError(f"OTA {ota.upper()} has no outputs at codes {trials[-2]} and {trials[-1]} from the same slots")
        change = np.mean([held(record, m) - held(record, n) for n, m in pairs])
        found[ota] = (change / (trials[-1] - trials[-2]), path[-1][1])
    return found


def references(record):
    """Smallest and largest VTRH - VTRL and VOCM over the search, from the end of the wait to CAL's fall."""
    start = crossing(record, "v(xdut.cal)")
    end = crossing(record, "v(xdut.cal)", rising=False, after=start)
    inside = (record.time >= start + WAIT_PERIODS * PERIOD_NS * 1e-9) & (record.time <= end)
    if not inside.any():
        raise MeasurementError("CAL fell before the end of the wait")
    span = record["v(xdut.xcore.vtrh)"][inside] - record["v(xdut.xcore.vtrl)"][inside]
    common = record["v(xdut.xcore.vocm)"][inside]
    return float(span.min()), float(span.max()), float(common.min()), float(common.max())


def common_mode(record):
    """Each OTA's output common mode at its first decision against VOCM, and its change against VOCM from then to
    its last code change, in V, for the OTA whose common mode changes most.

    A decision's strobe is the rising edge before the trial code that it sets, which reaches the trims in the
    low half of the period that the strobe starts. The common mode is read just before that strobe."""
    start = crossing(record, "v(xdut.cal)")
    end = crossing(record, "v(xdut.cal)", rising=False, after=start)
    against_vocm, drift = [], []
    for ota in ("a", "b"):
        path = [(time, code) for time, code in trajectory(record, ota, start) if time <= end + PERIOD_NS * 1e-9]
        if len(path) < DECISIONS:
            raise MeasurementError(f"OTA {ota.upper()} took {len(path)} trial codes by the end of its search, expected {DECISIONS}")
        levels = []
        for time, code in (path[1], path[-1]):
            strobe = np.floor(time * 1e9 / PERIOD_NS) * PERIOD_NS * 1e-9 - SETTLED_NS * 1e-9
            positive = np.interp(strobe, record.time, record[f"v(out{ota}p)"])
            negative = np.interp(strobe, record.time, record[f"v(out{ota}n)"])
            vocm = np.interp(strobe, record.time, record["v(xdut.xcore.vocm)"])
            levels.append(((positive + negative) / 2, vocm))
        (first, vocm_first), (last, vocm_last) = levels
        against_vocm.append(first - vocm_first)
        drift.append((first - vocm_first) - (last - vocm_last))
    worst = max(range(2), key=lambda index: abs(drift[index]))
    return against_vocm[worst], drift[worst]


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "spur.dat"
    print(f"spur: reading {path}")
    try:
        record = read_table(path)
        tone_before = before(record)
        tone_after, swing = after(record)
        trims = steps(record)
        span_min, span_max, common_min, common_max = references(record)
        cm_vocm, cm_drift = common_mode(record)
        figures = ready(record, RECORD)
    except MeasurementError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    print(f"before_dbc = {tone_before:.4g}")
    print(f"cal_dbc = {tone_after:.4g}")
    print(f"signal_mvpp = {swing * 1000:.4g}")
    for ota in ("a", "b"):
        step, code = trims[ota]
        print(f"trim{ota} = {code}")
        print(f"step_{ota}_mv = {step * 1000:.4g}")
    print(f"trim_span_min_mv = {span_min * 1000:.4g}")
    print(f"trim_span_max_mv = {span_max * 1000:.4g}")
    print(f"vocm_min_v = {common_min:.4g}")
    print(f"vocm_max_v = {common_max:.4g}")
    print(f"cm_vocm_mv = {cm_vocm * 1000:.4g}")
    print(f"cm_error_mv = {abs(cm_drift) * 1000:.4g}")
    for name in ("biasok_ns", "done_ns", "settle_ns", "ready_ns", "pattern_change_mv"):
        print(f"{name} = {figures[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
