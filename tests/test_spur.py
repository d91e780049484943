import numpy as np
import pytest

import spur
from weights import MeasurementError

T = spur.PERIOD_NS * 1e-9


def record(offset_a=0.004, offset_b=-0.006, amplitude=0.2, cal_ns=52.0, done_ns=600.0, periods=160, vdd=1.2):
    """Held ADC samples of two OTAs with offsets, a 3 fs/32 signal after DONE, and CAL and DONE edges.

    The supply ramps up first with DONE and CAL at half of it, as an undefined logic output does."""
    rows = [(time * 1e-9, vdd * time / 4, 0, 0, 0, 0, vdd * time / 8, vdd * time / 8) for time in (0.0, 1.0, 2.0, 3.0)]
    for period in range(periods):
        time = (period + 1) * T + spur.HOLD_NS * 1e-9
        signal = amplitude * np.cos(2 * np.pi * 3 / 32 * period + 0.3) if time > done_ns * 1e-9 else 0.0
        y = signal + (offset_a if period % 2 == 0 else offset_b)
        a = y if period % 2 == 0 else 0.1
        b = y if period % 2 else -0.1
        for shift in (-1e-9, 0.0, 1e-9):
            at = time + shift
            rows.append((at, vdd, 0.45 + a / 2, 0.45 - a / 2, 0.45 + b / 2, 0.45 - b / 2,
                         vdd * (at > cal_ns * 1e-9), vdd * (at > done_ns * 1e-9)))
    return np.array(rows)


def test_offset_difference_sets_both_tones():
    table = record(offset_a=0.004, offset_b=-0.006, done_ns=400)
    expected = 20 * np.log10(0.005 / 0.2)
    assert spur.before(table) == pytest.approx(expected, abs=0.01)
    tone, swing = spur.after(table)
    assert tone == pytest.approx(20 * np.log10(0.005 / 0.2), abs=0.01)
    assert swing == pytest.approx(0.4, rel=1e-6)


def test_a_factor_of_two_in_the_offset_is_six_db():
    small = spur.after(record(offset_a=0.002, offset_b=0.0, done_ns=400))[0]
    large = spur.after(record(offset_a=0.004, offset_b=0.0, done_ns=400))[0]
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_equal_offsets_leave_no_tone():
    assert spur.after(record(offset_a=0.003, offset_b=0.003, done_ns=400))[0] < -150


@pytest.mark.parametrize("a, b", [(0.01, 0.002), (0.002, 0.01)])
def test_offsets_in_both_orders(a, b):
    assert spur.before(record(offset_a=a, offset_b=b, done_ns=400)) == pytest.approx(20 * np.log10(0.004 / 0.2), abs=0.01)


def test_window_follows_done():
    early = record(offset_a=0.01, offset_b=0.0, done_ns=400)
    assert spur.after(early)[1] == pytest.approx(0.4, rel=1e-6)


def test_supply_ramp_is_not_an_edge():
    table = record(done_ns=400, cal_ns=52)
    assert spur.rise(table, 6) == pytest.approx(52e-9, abs=1.1e-9)
    assert spur.rise(table, 7) == pytest.approx(400e-9, abs=1.1e-9)


def test_no_done_fails():
    with pytest.raises(MeasurementError):
        spur.after(record(done_ns=5000))


def test_record_ending_too_soon_fails():
    with pytest.raises(MeasurementError):
        spur.after(record(done_ns=700, periods=150))


def write(path, table, header=" ".join(spur.COLUMNS)):
    path.write_text("\n".join([header] + [" ".join(f"{v:.9e}" for v in row) for row in table]) + "\n")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        spur.read_table(tmp_path / "spur.dat")
    write(tmp_path / "spur.dat", record())
    (tmp_path / "spur.dat").write_text((tmp_path / "spur.dat").read_text().replace("e-", "#-", 5))
    with pytest.raises(MeasurementError):
        spur.read_table(tmp_path / "spur.dat")


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / "spur.dat", record(done_ns=400))
    assert spur.main(["spur.py", str(tmp_path / "spur.dat")]) == 0
    out = capsys.readouterr().out
    assert "cal_dbc = -32.04" in out
    assert "before_dbc = -32.04" in out
