import numpy as np
import pytest

import wake
from weights import MeasurementError

GAIN = 0.2 * 0.85 / 30      # V held output per code unit for a 0.2 V input step
PATTERN = np.array([-9, 21, 5, 13, 9, 9, -21, -5, -13, -9]) * GAIN
EN_NS, BIASOK_NS, CAL_NS, SEL_NS = 12.35, 180.45, 197.55, 480.05


def record(done_ns=702.55, end_ns=870.0, late=(), tail=(), codes_a=((0, 32),), codes_b=((0, 32),), vdd=1.2):
    """A wake on a 0.1 ns grid: zero output until the last period that ends before DONE, then the 10-period pattern.

    late holds (parity, last period, deviation in V): that output is off by the deviation until that period.
    tail holds (period, deviation in V) added to single samples. codes are (time in ns, code) from that time on."""
    time = np.arange(0.0, end_ns, 0.1) * 1e-9
    rows = np.zeros((len(time), len(wake.COLUMNS)))
    rows[:, 0] = time
    rows[:, 1] = np.minimum(time / 10e-9, 1.0) * vdd
    for column, edge in ((2, EN_NS), (3, BIASOK_NS), (4, CAL_NS), (5, SEL_NS), (6, done_ns)):
        rows[:, column] = np.where(time > edge * 1e-9, vdd, 0.0)
    rows[time < 10e-9, 6] = rows[time < 10e-9, 1] / 2
    rows[time > (done_ns - 10) * 1e-9, 4] = 0.0

    # Hold each period's output from its end until the end of the same OTA's next period
    done_period = int(np.ceil(done_ns / wake.PERIOD_NS))
    for period in range(int(end_ns / wake.PERIOD_NS)):
        value = PATTERN[period % 10] if period >= done_period - 2 else 0.0
        for parity, last, deviation in late:
            if period % 2 == parity and period <= last:
                value += deviation
        value += sum(deviation for at, deviation in tail if at == period)
        start = (period + 1) * wake.PERIOD_NS + 0.3
        inside = (time >= start * 1e-9) & (time < (start + 2 * wake.PERIOD_NS) * 1e-9)
        pair = (7, 8) if period % 2 == 0 else (9, 10)
        rows[inside, pair[0]] = 0.45 + value / 2
        rows[inside, pair[1]] = 0.45 - value / 2

    # Trim bits from the code steps
    for offset, steps in ((11, codes_a), (17, codes_b)):
        for at, code in steps:
            later = time >= at * 1e-9
            for index, bit in enumerate(range(5, -1, -1)):
                rows[later, offset + index] = vdd * ((code >> bit) & 1)
    return wake.Record(rows, wake.COLUMNS)


def test_settled_output_is_ready_at_done():
    figures = wake.ready(record())
    assert figures["done_ns"] == pytest.approx(702.55 - EN_NS, abs=1e-6)
    assert figures["biasok_ns"] == pytest.approx(BIASOK_NS - EN_NS, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(700 - EN_NS, abs=1e-6)
    assert figures["ready_ns"] == pytest.approx(702.55 - EN_NS, abs=1e-6)
    assert figures["pattern_change_mv"] == pytest.approx(0.0, abs=1e-9)


def test_deviation_inside_the_band_is_settled():
    figures = wake.ready(record(late=((0, 150, 0.0039),)))
    assert figures["ready_ns"] == pytest.approx(702.55 - EN_NS, abs=1e-6)


@pytest.mark.parametrize("parity, last", [(0, 150), (1, 151)])
def test_one_late_output_sets_ready(parity, last):
    figures = wake.ready(record(late=((parity, last, 0.0042),)))
    assert figures["ready_ns"] == pytest.approx((last + 2) * 5 - EN_NS, abs=1e-6)


@pytest.mark.parametrize("last", [147, 158, 163])
def test_ready_at_the_end_of_the_first_settled_period(last):
    # The output of the period after the last one outside the band is the first settled one, valid at its end
    figures = wake.ready(record(end_ns=1000.0, tail=((last, 0.0045),)))
    assert figures["settle_ns"] == pytest.approx((last + 2) * wake.PERIOD_NS - EN_NS, abs=1e-6)
    assert figures["ready_ns"] == pytest.approx((last + 2) * wake.PERIOD_NS - EN_NS, abs=1e-6)


@pytest.mark.parametrize("last_a, last_b, expected", [(150, 145, 760), (144, 151, 765)])
def test_the_later_output_wins_in_both_orders(last_a, last_b, expected):
    figures = wake.ready(record(late=((0, last_a, -0.006), (1, last_b, 0.006))))
    assert figures["ready_ns"] == pytest.approx(expected - EN_NS, abs=1e-6)


def test_one_slot_phase_late_sets_ready():
    figures = wake.ready(record(end_ns=1000.0, tail=((153, 0.005),)))
    assert figures["ready_ns"] == pytest.approx(155 * 5 - EN_NS, abs=1e-6)


def test_last_two_patterns_must_agree():
    last = wake.last_period(record())
    figures = wake.ready(record(tail=((last - 3, 0.0008),)))
    assert figures["pattern_change_mv"] == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(MeasurementError):
        wake.ready(record(tail=((last - 3, 0.0015),)))
    with pytest.raises(MeasurementError):
        wake.ready(record(tail=((last - 13, -0.0015),)))


def test_record_ending_within_two_patterns_of_done_fails():
    with pytest.raises(MeasurementError):
        wake.ready(record(end_ns=795.0))


def test_zero_pattern_fails():
    table = record()
    table.table[:, 7:11] = 0.45
    with pytest.raises(MeasurementError):
        wake.ready(table)


@pytest.mark.parametrize("columns", [(7, 8), (9, 10)])
def test_one_output_stuck_at_zero_fails(columns):
    table = record()
    table.table[:, columns[0]:columns[1] + 1] = 0.45
    with pytest.raises(MeasurementError):
        wake.ready(table)


def test_odd_pattern_is_refused():
    with pytest.raises(ValueError):
        wake.ready(record(), 5)


def test_no_done_fails():
    with pytest.raises(MeasurementError):
        wake.ready(record(done_ns=2000.05))


def test_search_lists_every_code_change():
    steps_a = ((0, 32), (215.35, 48), (235.35, 40), (255.35, 44))
    steps_b = ((0, 32), (490.35, 16), (510.35, 24))
    start, steps, ends = wake.search(record(codes_a=steps_a, codes_b=steps_b))
    assert start == pytest.approx(CAL_NS * 1e-9, abs=1e-12)
    assert ends["a"] == pytest.approx(SEL_NS * 1e-9, abs=1e-12)
    assert ends["b"] == pytest.approx((702.55 - 10) * 1e-9, abs=1e-12)
    assert [code for time, code in steps["a"]] == [32, 48, 40, 44]
    assert [code for time, code in steps["b"]] == [32, 16, 24]
    assert steps["a"][1][0] == pytest.approx(215.4e-9, abs=1e-12)
    assert steps["b"][2][0] == pytest.approx(510.4e-9, abs=1e-12)


def test_codes_caught_mid_transition_are_left_out():
    steps_a = ((0, 32), (215.35, 48), (235.35, 32), (235.45, 40), (255.35, 44), (255.45, 46), (255.55, 44))
    start, steps, ends = wake.search(record(codes_a=steps_a))
    assert [code for time, code in steps["a"]] == [32, 48, 40, 44]
    assert steps["a"][2][0] == pytest.approx(235.5e-9, abs=1e-12)


def write(path, table, header=" ".join(wake.COLUMNS)):
    path.write_text("\n".join([header] + [" ".join(f"{v:.9e}" for v in row) for row in table]) + "\n")


def test_missing_and_garbled_files_fail(tmp_path):
    assert wake.main(["wake.py", str(tmp_path / "wake.dat")]) == 1
    write(tmp_path / "wake.dat", record().table[::10])
    (tmp_path / "wake.dat").write_text((tmp_path / "wake.dat").read_text().replace("e-", "x-", 7))
    assert wake.main(["wake.py", str(tmp_path / "wake.dat")]) == 1
    write(tmp_path / "wake.dat", record().table[::10], header=" ".join(wake.COLUMNS[1:]))
    assert wake.main(["wake.py", str(tmp_path / "wake.dat")]) == 1


def test_record_padded_with_zeros_fails(tmp_path):
    table = record().table
    table[-20:, 1:] = 0.0
    write(tmp_path / "wake.dat", table)
    with pytest.raises(MeasurementError):
        wake.read_record(tmp_path / "wake.dat")


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / "wake.dat", record(codes_a=((0, 32), (215.35, 48)), codes_b=((0, 32), (490.35, 17))).table)
    assert wake.main(["wake.py", str(tmp_path / "wake.dat")]) == 0
    out = capsys.readouterr().out
    assert "ready_ns = 690.2" in out
    assert "done_ns = 690.2" in out
    assert "trima = 48" in out
    assert "trimb = 17" in out
