import re
from pathlib import Path

import numpy as np
import pytest

import spur
from wake import Record
from weights import MeasurementError

T = spur.PERIOD_NS * 1e-9
CAL_PERIOD = 11
A_FIRST = CAL_PERIOD + spur.WAIT_PERIODS     # OTA A's first reset period with a trial code
CHANGE_NS = 2.8
EN_NS, BIASOK_NS = 17.35, 47.35
COLUMN = {name: index for index, name in enumerate(spur.COLUMNS)}


def trials(offset, step, first):
    """Trial codes of an ideal search from the given reset period on, as (period, code) in the logic's spacing.

    A decision takes 2 periods, and 6 at the last two bits, whose decisions take three strobes. The last entry
    is the final code, in the period of the last decision, whether or not it differs from the last trial."""
    code, path, period = 32, [], first
    for bit in range(5, -1, -1):
        path.append((period, code))
        period += 6 if bit <= 1 else 2
        if offset + step * (code - 32) > 0:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    path.append((period, code))
    return path


def code_at(path, time):
    """Code at a time, with each new code reaching the trims 2.8 ns into its period, in the low half of LCLK."""
    return [code for period, code in path if period * T + CHANGE_NS * 1e-9 <= time][-1] if path else 32


def edge(at, time, vdd):
    """A logic edge ramped over 8 ns, so that interpolation between the fixture's points finds its crossing exactly."""
    return vdd * np.clip(0.5 + (at - time) / 8e-9, 0.0, 1.0)


def last_read(done_ns):
    """Last period of the two patterns that the script reads after DONE."""
    return int(np.ceil(done_ns / spur.PERIOD_NS)) + spur.COMPARED * spur.RECORD


def record(offset_a=0.004, offset_b=-0.006, residual_a=None, residual_b=None, amplitude=0.2, done_ns=600.0,
           periods=None, vdd=1.2, step_a=0.0031, step_b=0.0035, vtrh=0.7, vtrl=0.59, vocm=0.45, dip=None, slots=None,
           signal_ns=None, late=(), common=((0.0, 0.0), (0.0, 0.0))):
    """Held ADC samples of two OTAs through a wake: wait, search, refill, then a signal at fs/5 from signal_ns.

    The offsets hold during the wait and the search, the residuals after the search, and slots adds an offset of
    its own to each slot phase during the search. A dip (start, stop, depth in V) pulls VTRL and VOCM down over
    those periods, and late holds (period, deviation in V) added to single outputs. common gives each OTA's output
    common mode against VOCM before and after the middle of its search. The signal's phases lie off its zeros, so
    every phase leaves the band around the offsets. The signal starts at DONE unless signal_ns is given, and the
    record ends at the last output that the script reads unless periods is given. The supply ramps up first with
    DONE and CAL at half of it, as an undefined logic output does."""
    residual_a = offset_a if residual_a is None else residual_a
    residual_b = offset_b if residual_b is None else residual_b
    signal_ns = done_ns if signal_ns is None else signal_ns
    periods = periods or last_read(done_ns) + 1
    path_a = [(-1, 32)] + trials(offset_a, step_a, A_FIRST - 2)[1:]
    path_b = [(-1, 32)] + trials(offset_b, step_b, path_a[-1][0] + 3)[1:]
    cal_fall = (path_b[-1][0] + 1) * T + 2.5e-9
    middle = ((A_FIRST + 10) * T, (path_a[-1][0] + 13) * T)
    rows = [(time * 1e-9, vdd * time / 4, 0, vdd * time / 8) + (0,) * 4 + (vdd * time / 8,) * 2 + (0.45,) * 4
            + (0,) * 12 + (vtrh, vtrl, vocm) for time in (0.0, 1.0, 2.0, 3.0)]
    for period in range(periods):
        time = (period + 1) * T + spur.HOLD_NS * 1e-9
        codes = (code_at(path_a, period * T), code_at(path_b, period * T))
        if period * T < cal_fall:
            slot = slots[period % 5] if slots and period > CAL_PERIOD + spur.WAIT_PERIODS else 0.0
            offsets = (offset_a + step_a * (codes[0] - 32) + slot, offset_b + step_b * (codes[1] - 32) + slot)
        else:
            offsets = (residual_a, residual_b)
        signal = amplitude * np.cos(np.pi * spur.SIGNAL_BIN * (2 * period + 1) / spur.RECORD) if time > signal_ns * 1e-9 else 0.0
        y = signal + offsets[period % 2] + sum(deviation for at, deviation in late if at == period)
        a = y if period % 2 == 0 else 0.1
        b = y if period % 2 else -0.1
        low = dip[2] if dip and dip[0] <= period < dip[1] else 0.0
        for shift in (-1e-9, 0.0, 1e-9):
            at = time + shift
            cm_a, cm_b = (vocm - low + levels[at >= bound] for levels, bound in zip(common, middle))
            bits = [vdd * ((code_at(path, at) >> bit) & 1) for path in (path_a, path_b) for bit in range(5, -1, -1)]
            cal = vdd * ((CAL_PERIOD + 0.5) * T < at < cal_fall)
            rows.append((at, vdd, edge(at, EN_NS * 1e-9, vdd), edge(at, BIASOK_NS * 1e-9, vdd),
                         0.45 + a / 2, 0.45 - a / 2, 0.45 + b / 2, 0.45 - b / 2, cal, edge(at, done_ns * 1e-9, vdd),
                         cm_a + a / 2, cm_a - a / 2, cm_b + b / 2, cm_b - b / 2)
                        + tuple(bits) + (vtrh, vtrl - low, vocm - low))
    return Record(np.array(rows), spur.COLUMNS)


def test_offset_difference_sets_both_tones():
    table = record(offset_a=0.004, offset_b=-0.006, done_ns=902.6)
    expected = 20 * np.log10(0.005 / 0.2)
    assert spur.before(table) == pytest.approx(expected, abs=0.01)
    tone, swing = spur.after(table)
    assert tone == pytest.approx(expected, abs=0.01)
    assert swing == pytest.approx(0.4, rel=1e-6)


def test_a_factor_of_two_in_the_offset_is_six_db():
    small = spur.after(record(residual_a=0.002, residual_b=0.0, done_ns=902.6))[0]
    large = spur.after(record(residual_a=0.004, residual_b=0.0, done_ns=902.6))[0]
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_equal_offsets_leave_no_tone():
    assert spur.after(record(residual_a=0.003, residual_b=0.003, done_ns=902.6))[0] < -150


@pytest.mark.parametrize("a, b", [(0.01, 0.002), (0.002, 0.01)])
def test_offsets_in_both_orders(a, b):
    assert spur.before(record(offset_a=a, offset_b=b, done_ns=902.6)) == pytest.approx(20 * np.log10(0.004 / 0.2), abs=0.01)


@pytest.mark.parametrize("done_ns", [902.6, 1013.7])
def test_window_follows_done(done_ns):
    # Mark the outputs just outside the window and just ahead of the tone's pattern, so a window off by one
    # period moves the tone by dBs
    table = record(residual_a=0.003, residual_b=-0.001, done_ns=done_ns)
    first, last = spur.window(table)
    assert first == int(np.ceil(done_ns / spur.PERIOD_NS)) + 1
    assert last == first + 2 * spur.RECORD - 1 == spur.last_period(table)
    rows = table.table.copy()
    for period in (first - 1, last - spur.RECORD):
        held = ((period + 1) * spur.PERIOD_NS + spur.HOLD_NS) * 1e-9
        near = np.abs(rows[:, 0] - held) < 1.5e-9
        pair = ("v(adcap)", "v(adcan)") if period % 2 == 0 else ("v(adcbp)", "v(adcbn)")
        rows[near, COLUMN[pair[0]]] += 0.02
        rows[near, COLUMN[pair[1]]] -= 0.02
    tone, swing = spur.after(Record(rows, spur.COLUMNS))
    assert tone == pytest.approx(20 * np.log10(0.002 / 0.2), abs=0.01)
    assert swing == pytest.approx(0.4, rel=1e-6)


def test_supply_ramp_is_not_an_edge():
    table = record(done_ns=902.6)
    assert spur.crossing(table, "v(xdut.cal)") == pytest.approx((CAL_PERIOD + 0.5) * T, abs=1.1e-9)
    assert spur.crossing(table, "v(done)") == pytest.approx(902.6e-9, abs=1.1e-9)


def test_no_done_fails():
    with pytest.raises(MeasurementError):
        spur.after(record(done_ns=5000, periods=300))


def test_record_ending_at_the_last_read_output_is_enough():
    # Cut the record at the held instant of the last output read, as the deck ends it
    table = record(done_ns=902.6)
    held = ((last_read(902.6) + 1) * spur.PERIOD_NS + spur.HOLD_NS) * 1e-9
    cut = Record(table.table[table.time <= held + 1e-15], spur.COLUMNS)
    assert cut.end == pytest.approx(held, abs=1e-15)
    assert spur.window(cut)[1] == last_read(902.6)
    assert spur.ready(cut, spur.RECORD)["ready_ns"] == pytest.approx(905 - EN_NS, abs=1e-6)


def test_record_one_output_short_fails(tmp_path, capsys):
    table = record(done_ns=902.6, periods=last_read(902.6))
    with pytest.raises(MeasurementError, match="1 output"):
        spur.window(table)
    with pytest.raises(MeasurementError):
        spur.after(table)
    write(tmp_path / "spur.dat", table.table)
    assert spur.main(["spur.py", str(tmp_path / "spur.dat")]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("step_a, step_b", [(0.0031, 0.0038), (0.0038, 0.0031)])
def test_steps_and_final_codes(step_a, step_b):
    # Each slot phase holds its own offset, which a step taken from any two outputs would carry
    table = record(offset_a=0.0237, offset_b=-0.0411, step_a=step_a, step_b=step_b, done_ns=902.6,
                   slots=(0.0004, -0.0003, 0.0002, 0.0, -0.0005))
    found = spur.steps(table)
    assert found["a"][0] == pytest.approx(step_a, rel=1e-9)
    assert found["b"][0] == pytest.approx(step_b, rel=1e-9)
    assert found["a"][1] == trials(0.0237, step_a, 0)[-1][1]
    assert found["b"][1] == trials(-0.0411, step_b, 0)[-1][1]
    assert found["a"][1] < 32 < found["b"][1]


def test_a_search_cut_short_fails():
    table = record(done_ns=902.6)
    rows = table.table
    bits = slice(COLUMN["v(xdut.trima5)"], COLUMN["v(xdut.trima0)"] + 1)
    late = rows[:, 0] > (CAL_PERIOD + spur.WAIT_PERIODS + 8) * T
    rows[late, bits] = rows[np.nonzero(late)[0][0] - 1, bits]
    with pytest.raises(MeasurementError):
        spur.steps(table)


def test_references_over_the_search_only():
    # A deeper dip before the end of the wait is left out; the one inside the search is seen.
    table = record(done_ns=902.6, dip=(CAL_PERIOD + spur.WAIT_PERIODS + 20, CAL_PERIOD + spur.WAIT_PERIODS + 30, 0.01))
    rows = table.table
    early = (rows[:, 0] > (CAL_PERIOD + 2) * T) & (rows[:, 0] < (CAL_PERIOD + 9) * T)
    rows[early, -2] -= 0.05
    rows[early, -1] -= 0.05
    span_min, span_max, common_min, common_max = spur.references(table)
    assert span_min == pytest.approx(0.11, abs=1e-9)
    assert span_max == pytest.approx(0.12, abs=1e-9)
    assert common_min == pytest.approx(0.44, abs=1e-9)
    assert common_max == pytest.approx(0.45, abs=1e-9)


def write(path, table, header=" ".join(spur.COLUMNS)):
    path.write_text("\n".join([header] + [" ".join(f"{v:.9e}" for v in row) for row in table]) + "\n")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        spur.read_table(tmp_path / "spur.dat")
    write(tmp_path / "spur.dat", record(done_ns=902.6).table)
    (tmp_path / "spur.dat").write_text((tmp_path / "spur.dat").read_text().replace("e-", "#-", 5))
    with pytest.raises(MeasurementError):
        spur.read_table(tmp_path / "spur.dat")
    write(tmp_path / "spur.dat", record(done_ns=902.6).table, header=" ".join(spur.COLUMNS[:-1]))
    with pytest.raises(MeasurementError):
        spur.read_table(tmp_path / "spur.dat")


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / "spur.dat", record(done_ns=902.6).table)
    assert spur.main(["spur.py", str(tmp_path / "spur.dat")]) == 0
    out = capsys.readouterr().out
    assert "cal_dbc = -32.04" in out
    assert "before_dbc = -32.04" in out
    assert "step_a_mv = 3.1" in out
    assert "step_b_mv = 3.5" in out
    assert "trim_span_min_mv = 110" in out
    assert "vocm_max_v = 0.45" in out
    assert "cm_vocm_mv = 0\n" in out
    assert "cm_error_mv = 0\n" in out
    assert "biasok_ns = 30\n" in out
    assert "done_ns = 885.25" in out
    assert "ready_ns = 887.65" in out


def test_main_fails_on_a_missing_file(tmp_path):
    assert spur.main(["spur.py", str(tmp_path / "spur.dat")]) == 1


def test_settled_output_is_ready_at_done():
    figures = spur.ready(record(done_ns=902.6, signal_ns=880.0), spur.RECORD)
    assert figures["biasok_ns"] == pytest.approx(BIASOK_NS - EN_NS, abs=1e-6)
    assert figures["done_ns"] == pytest.approx(902.6 - EN_NS, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(880 - EN_NS, abs=1e-6)
    assert figures["ready_ns"] == pytest.approx(902.6 - EN_NS, abs=1e-6)
    assert figures["pattern_change_mv"] == pytest.approx(0.0, abs=1e-9)


def test_first_settled_output_after_done_sets_ready():
    # Period 179 is held before DONE and carries no signal, so period 180's output, valid at 905 ns, is the first settled one
    figures = spur.ready(record(done_ns=902.6), spur.RECORD)
    assert figures["ready_ns"] == pytest.approx(905 - EN_NS, abs=1e-6)


@pytest.mark.parametrize("period, deviation", [(180, -0.006), (181, 0.006)])
def test_one_late_output_in_one_phase_sets_ready(period, deviation):
    figures = spur.ready(record(done_ns=902.6, signal_ns=880.0, late=((period, deviation),)), spur.RECORD)
    assert figures["ready_ns"] == pytest.approx((period + 2) * spur.PERIOD_NS - EN_NS, abs=1e-6)


@pytest.mark.parametrize("late_a, late_b, expected", [(190, 185, 960), (184, 191, 965)])
def test_the_later_output_wins_in_both_orders(late_a, late_b, expected):
    # One more input period in the record, so the late outputs lie ahead of the two compared
    table = record(done_ns=902.6, signal_ns=880.0, periods=last_read(902.6) + 1 + spur.RECORD,
                   late=((late_a, 0.006), (late_b, -0.006)))
    figures = spur.ready(table, spur.RECORD)
    assert figures["ready_ns"] == pytest.approx(expected - EN_NS, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_band_edge(sign):
    inside = spur.ready(record(done_ns=902.6, signal_ns=880.0, late=((181, sign * 0.0039),)), spur.RECORD)
    outside = spur.ready(record(done_ns=902.6, signal_ns=880.0, late=((181, sign * 0.0041),)), spur.RECORD)
    assert inside["ready_ns"] == pytest.approx(902.6 - EN_NS, abs=1e-6)
    assert outside["ready_ns"] == pytest.approx(915 - EN_NS, abs=1e-6)


def test_last_two_input_periods_must_agree(tmp_path, capsys):
    figures = spur.ready(record(done_ns=902.6, late=((200, 0.0008),)), spur.RECORD)
    assert figures["pattern_change_mv"] == pytest.approx(0.8, abs=1e-6)
    for period, deviation in ((200, 0.0015), (185, -0.0015)):
        with pytest.raises(MeasurementError):
            spur.ready(record(done_ns=902.6, late=((period, deviation),)), spur.RECORD)
    write(tmp_path / "spur.dat", record(done_ns=902.6, late=((200, 0.0015),)).table)
    assert spur.main(["spur.py", str(tmp_path / "spur.dat")]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("dead", [("v(adcap)", "v(adcan)"), ("v(adcbp)", "v(adcbn)")])
def test_an_output_stuck_at_zero_fails(dead):
    table = record(done_ns=902.6)
    for name in dead:
        table.table[:, COLUMN[name]] = 0.45
    with pytest.raises(MeasurementError):
        spur.ready(table, spur.RECORD)


def test_deck_follows_the_window():
    print("tb/spur.sp: input period and record tail against the script's window")
    deck = (Path(__file__).resolve().parents[1] / "tb" / "spur.sp").read_text()
    tail = re.findall(r"^let tail = 5n\*ceil\(crossed/5n\) \+ ([\d.]+)n$", deck, re.MULTILINE)
    frequencies = re.findall(r"^vin[pn] \S+ 0 sin\(0\.85 -?[\d.]+ ([\d.]+)meg ", deck, re.MULTILINE)
    assert len(tail) == 1 and len(frequencies) == 2
    assert float(tail[0]) == (spur.COMPARED * spur.RECORD + 1) * spur.PERIOD_NS + spur.HOLD_NS
    for frequency in frequencies:
        assert 1e3 / float(frequency) == spur.RECORD * spur.PERIOD_NS / spur.SIGNAL_BIN


@pytest.mark.parametrize("common", [((0.003, 0.0005), (0.0002, 0.0002)), ((0.0002, 0.0002), (0.003, 0.0005))])
def test_common_mode_at_the_first_decision_in_both_orders(common):
    against_vocm, drift = spur.common_mode(record(done_ns=902.6, common=common))
    assert against_vocm == pytest.approx(0.003, abs=1e-9)
    assert drift == pytest.approx(0.0025, abs=1e-9)


def test_common_mode_drift_scales_and_keeps_its_sign():
    assert spur.common_mode(record(done_ns=902.6, common=((-0.006, -0.0005), (0.0, 0.0))))[1] == pytest.approx(-0.0055, abs=1e-9)


def test_common_mode_needs_a_search():
    table = record(done_ns=902.6)
    table.table[:, COLUMN["v(xdut.trimb5)"]:COLUMN["v(xdut.trimb0)"] + 1] = table.table[0, COLUMN["v(xdut.trimb5)"]]
    with pytest.raises(MeasurementError):
        spur.common_mode(table)
