from pathlib import Path

import numpy as np
import pytest

import startup

CASE_FILES = Path(__file__).resolve().parent / "cases"

SUPPLY = 1.2
FINALS = {"vcmi": 0.2, "vcms": 0.35, "vocm": 0.45, "vtrh": 0.375, "vtrl": 0.25}
TAU = {"vcmi": 10e-9, "vcms": 12e-9, "vocm": 20e-9, "vtrh": 35e-9, "vtrl": 30e-9}
PULSE = 120e-9                  # EN starts to fall, 50 ps edges
BACK = PULSE + 10.025e-9        # EN's return through half the supply
FIRST_BIASOK = 60e-9


def record(case="ramp", end=330e-9, ramp=10e-9, enable=30e-9, biasok=150e-9, current_tau=25e-9,
           tau=None, ripple=0.0, early_biasok=False, ramp_glitch=False, biasok_fall=None):
    """Start-up record of first-order references after the start, with a clock ripple that is zero at sampling.

    Each step lands exactly on its final value after 8 time constants, so the bench's final value is exact. In the
    pulse case EN is low from PULSE for 10 ns, BIASOK rises at FIRST_BIASOK, falls at biasok_fall (never if None)
    and rises again at biasok, each edge 1 ns long, and the references and currents start from zero at EN's return.
    """
    tau = dict(TAU, **(tau or {}))
    time = np.arange(0, end + 1e-15, 50e-12)
    supply = SUPPLY * np.clip(time / ramp, 0, 1)
    if case == "enable":
        start = enable
        en = SUPPLY * np.clip((time - enable) / 50e-12 + 0.5, 0, 1)
    elif case == "pulse":
        start = BACK
        en = supply * (1 - edge(time, PULSE, 50e-12) + edge(time, PULSE + 10e-9, 50e-12))
    else:
        start = supply_up(ramp)
        en = supply.copy()
    ok = SUPPLY * edge(time, biasok, 1e-9)
    if case == "pulse":
        ok = SUPPLY * edge(time, FIRST_BIASOK, 1e-9)
        if biasok_fall is not None:
            ok += SUPPLY * (edge(time, biasok, 1e-9) - edge(time, biasok_fall, 1e-9))
    if early_biasok:
        ok[(time > 12e-9) & (time < 15e-9)] = SUPPLY
    if ramp_glitch:
        ok[(time > 1e-9) & (time < 3e-9)] = 0.15
    after = np.clip(time - start, 0, None)
    phase = (time % 5e-9) / 5e-9
    wobble = ripple * np.sin(2 * np.pi * (phase + 0.01))
    columns = [time, supply, en, ok]
    for name in startup.REFERENCES:
        columns.append(FINALS[name] * (1 - approach(after, tau[name])) * (1 + wobble))
    current = 10e-6 * (1 - approach(after, current_tau))
    columns += [current, -current]
    return startup.Record(np.column_stack(columns)), start


def approach(after, tau):
    return np.where(after < 8 * tau, np.exp(-after / tau), 0.0)


def edge(time, at, width):
    return np.clip((time - at) / width, 0, 1)


def supply_up(ramp):
    """First point of the 50 ps grid with the supply within 0.1 % of its final value."""
    return np.ceil(round(0.999 * ramp / 50e-12, 6)) * 50e-12


def expected_settling(start, tau, band=0.01):
    """First sampling instant after the 1 % crossing of a first-order step, from the start."""
    crossing = start + tau * np.log(1 / band)
    period = 5e-9
    sample = np.ceil((crossing + 50e-12) / period) * period - 50e-12
    return sample - start


def write(path, rec):
    names = "".join(f"{name:<16}" for name in startup.COLUMNS)
    rows = "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rec.table)
    path.write_text(f" {names}\n{rows}\n")


def test_first_order_settling_and_error_at_biasok():
    print("first-order references after a supply ramp")
    rec, start = record()
    found = startup.figures(rec, "ramp")
    for name in startup.REFERENCES:
        assert found[f"{name}_ns"] == pytest.approx(1e9 * expected_settling(start, TAU[name]), abs=1e-6)
        error = -FINALS[name] * approach(154.95e-9 - start, TAU[name])
        assert found[f"{name}_error_mv"] == pytest.approx(1e3 * error, rel=1e-6, abs=1e-9)
    assert found["current_ns"] == pytest.approx(1e9 * expected_settling(start, 25e-9), abs=1e-6)
    assert found["biasok_ns"] == pytest.approx(1e9 * (150.5e-9 - start), abs=1e-3)
    assert found["vnbias_ua"] == pytest.approx(10, rel=1e-3)


def test_enable_case_counts_from_en():
    print("release from power-down at 30 ns")
    rec, start = record(case="enable", end=350e-9)
    assert start == 30e-9
    found = startup.figures(rec, "enable")
    assert found["vtrh_ns"] == pytest.approx(1e9 * expected_settling(start, 35e-9), abs=1e-6)
    assert found["biasok_ns"] == pytest.approx(120.5, abs=1e-3)


def test_slow_ramp_biasok_before_the_supply_is_up_reads_negative():
    print("BIASOK rises during a 1 us ramp")
    rec, start = record(case="slow", end=1320e-9, ramp=1e-6, biasok=800e-9)
    found = startup.figures(rec, "slow")
    assert start == pytest.approx(999e-9)
    assert found["biasok_ns"] == pytest.approx(-198.5, abs=1e-3)
    assert found["vcmi_error_mv"] == pytest.approx(-200, rel=1e-3)


def test_clock_ripple_between_samples_is_ignored():
    print("2 % ripple that crosses zero at the sampling instant")
    clean = startup.figures(record()[0], "ramp")
    ripple = startup.figures(record(ripple=0.02)[0], "ramp")
    for name in startup.REFERENCES:
        assert ripple[f"{name}_ns"] == clean[f"{name}_ns"]


def test_unsettled_reference_fails():
    print("VTRH still moving at the end of the record")
    with pytest.raises(startup.MeasurementError):
        startup.figures(record(tau={"vtrh": 150e-9})[0], "ramp")


def test_biasok_in_power_down_fails():
    print("BIASOK high while EN is low")
    with pytest.raises(startup.MeasurementError):
        startup.figures(record(case="enable", end=350e-9, early_biasok=True)[0], "enable")


def test_glitch_during_the_ramp_is_reported_not_failed():
    print("BIASOK at 0.15 V while the supply is still under 0.4 V")
    for case in ("ramp", "enable"):
        found = startup.figures(record(case=case, end=350e-9, ramp_glitch=True)[0], case)
        assert found["biasok_early_v"] == pytest.approx(0.15)
    assert startup.figures(record()[0], "ramp")["biasok_early_v"] == pytest.approx(0.0, abs=1e-12)


def test_missing_biasok_and_en_fail():
    print("no BIASOK rise, no EN rise")
    with pytest.raises(startup.MeasurementError):
        startup.figures(record(biasok=400e-9)[0], "ramp")
    rec, _ = record(case="enable", end=350e-9)
    rec.table[:, startup.COLUMNS.index("v(en)")] = 0
    with pytest.raises(startup.MeasurementError):
        startup.figures(rec, "enable")


def pulse_record(fall=PULSE + 1.5e-9, again=BACK + 90e-9, **options):
    """Pulse run whose BIASOK starts to fall and to rise again at the given instants."""
    return record(case="pulse", end=480e-9, biasok=again, biasok_fall=fall, **options)[0]


def case_record(case, **options):
    """A clean run of one case, long enough for the slowest reference to settle."""
    if case == "slow":
        return record(case=case, end=1320e-9, ramp=1e-6, biasok=1150e-9, **options)[0]
    if case == "pulse":
        return pulse_record(**options)
    return record(case=case, end=350e-9, biasok=180e-9 if case == "enable" else 160e-9, **options)[0]


@pytest.mark.parametrize("slow_case", ["ramp", "slow", "pulse"])
def test_worst_case_sets_the_row_in_either_order(tmp_path, capsys, slow_case):
    print(f"slowest current in the {slow_case} run")
    for case in startup.CASES:
        write(tmp_path / f"startup_{case}.dat", case_record(case, current_tau=35e-9 if case == slow_case else 20e-9))
    assert startup.main(["startup.py", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    start = {"ramp": supply_up(10e-9), "slow": supply_up(1e-6), "pulse": BACK}[slow_case]
    assert float(printed["settle_ns"]) == pytest.approx(1e9 * expected_settling(start, 35e-9), rel=1e-3)
    starts = (supply_up(10e-9), 30e-9, supply_up(1e-6), BACK)
    worst = max(expected_settling(start, 35e-9) for start in starts)
    assert float(printed["reference_ns"]) == pytest.approx(1e9 * worst, rel=1e-3)


@pytest.mark.parametrize("late_case", ["ramp", "enable", "pulse"])
def test_reference_error_at_biasok_takes_the_worst_fast_case(tmp_path, capsys, late_case):
    print(f"VTRH at 2 % short of its final value at BIASOK in the {late_case} run")
    starts = {"ramp": supply_up(10e-9), "enable": 30e-9, "pulse": BACK}
    for case in startup.CASES:
        if case == "slow":
            # BIASOK high long before the slow supply is up must not set the figure
            rec, _ = record(case=case, end=1320e-9, ramp=1e-6, biasok=800e-9)
        else:
            # BIASOK rises 1 ns before the clock edge nearest VTRH's 2 % point, where VTRH is then read
            used = np.round((starts[case] + TAU["vtrh"] * np.log(1 / 0.02) + 50e-12) / 5e-9) * 5e-9 - 50e-12
            early = used - 1.5e-9
            late = starts[case] + 8.5 * TAU["vtrh"]
            end = 480e-9 if case == "pulse" else 350e-9
            rec, _ = record(case=case, end=end, biasok=early if case == late_case else late,
                            biasok_fall=PULSE + 1.5e-9)
            if case == late_case:
                expected = 100 * approach(used - starts[case], TAU["vtrh"])
        write(tmp_path / f"startup_{case}.dat", rec)
    assert 1.5 < expected < 2.5
    assert startup.main(["startup.py", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["reference_error_pct"]) == pytest.approx(expected, rel=1e-3)


def test_missing_and_garbled_records_fail(tmp_path):
    print("missing and garbled records")
    assert startup.main(["startup.py", str(tmp_path)]) == 1
    for case in startup.CASES:
        write(tmp_path / f"startup_{case}.dat", record()[0])
    text = (tmp_path / "startup_enable.dat").read_text().split("\n")
    text[50] = text[50].replace("e-", "x-", 1)
    (tmp_path / "startup_enable.dat").write_text("\n".join(text))
    assert startup.main(["startup.py", str(tmp_path)]) == 1


def test_pulse_known_answer():
    print("BIASOK falls 2 ns into a 10 ns EN-low pulse and rises again 90.5 ns after EN returns")
    found = startup.figures(case_record("pulse"), "pulse")
    assert found["en_low_ns"] == pytest.approx(10.0, abs=1e-6)
    assert found["biasok_low_ns"] == pytest.approx(8.025, abs=1e-6)
    assert found["failures"] == 0
    assert found["biasok_ns"] == pytest.approx(90.5, abs=1e-6)
    rise = BACK + 90.5e-9
    used = np.ceil((rise + 50e-12) / 5e-9) * 5e-9 - 50e-12
    for name in startup.REFERENCES:
        assert found[f"{name}_ns"] == pytest.approx(1e9 * expected_settling(BACK, TAU[name]), abs=1e-6)
        error = -FINALS[name] * approach(used - BACK, TAU[name])
        assert found[f"{name}_error_mv"] == pytest.approx(1e3 * error, rel=1e-6, abs=1e-9)
    assert found["current_ns"] == pytest.approx(1e9 * expected_settling(BACK, 25e-9), abs=1e-6)


def test_pulse_low_time_follows_the_fall():
    print("BIASOK falling 1 ns and 6 ns into the pulse")
    early = startup.figures(pulse_record(fall=PULSE + 0.5e-9), "pulse")
    late = startup.figures(pulse_record(fall=PULSE + 5.5e-9), "pulse")
    assert early["biasok_low_ns"] == pytest.approx(9.025, abs=1e-6)
    assert late["biasok_low_ns"] == pytest.approx(4.025, abs=1e-6)


def test_biasok_high_through_the_pulse_fails(tmp_path, capsys):
    print("BIASOK stays high through the pulse, so the logic leaves reset as EN returns")
    for case in ("ramp", "enable", "slow"):
        write(tmp_path / f"startup_{case}.dat", case_record(case))
    write(tmp_path / "startup_pulse.dat", pulse_record(fall=None))
    assert startup.main(["startup.py", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["pulse_failures"] == "1"
    assert float(printed["pulse_biasok_low_ns"]) == 0
    assert float(printed["pulse_biasok_ns"]) == 0
    # read at the first clock edge after EN's return, 4.9 ns into VTRH's restart
    used = np.ceil((BACK + 50e-12) / 5e-9) * 5e-9 - 50e-12
    assert float(printed["reference_error_pct"]) == pytest.approx(100 * approach(used - BACK, TAU["vtrh"]), rel=1e-3)


def test_biasok_falling_after_the_pulse_fails():
    print("BIASOK falls 2 ns after EN returns")
    found = startup.figures(pulse_record(fall=BACK + 1.5e-9), "pulse")
    assert found["failures"] == 1
    assert found["biasok_low_ns"] == 0
    assert found["biasok_ns"] == 0


def test_broken_pulse_records_fail():
    print("no EN pulse, BIASOK low when EN falls, no rise after the pulse")
    rec = case_record("pulse")
    rec.table[:, startup.COLUMNS.index("v(en)")] = rec["v(vdd)"]
    with pytest.raises(startup.MeasurementError):
        startup.figures(rec, "pulse")
    rec = pulse_record()
    rec.table[:, startup.COLUMNS.index("v(biasok)")] = 0
    with pytest.raises(startup.MeasurementError):
        startup.figures(rec, "pulse")
    with pytest.raises(startup.MeasurementError):
        startup.figures(pulse_record(again=500e-9), "pulse")


@pytest.mark.parametrize("name", ["startup_pulse_garbled.dat", "startup_pulse_truncated.dat", None])
def test_missing_and_garbled_pulse_records_fail(tmp_path, name):
    print(f"pulse record {name or 'missing'}")
    for case in ("ramp", "enable", "slow"):
        write(tmp_path / f"startup_{case}.dat", case_record(case))
    if name is not None:
        (tmp_path / "startup_pulse.dat").write_text((CASE_FILES / name).read_text())
    assert startup.main(["startup.py", str(tmp_path)]) == 1
