import numpy as np
import pytest

import stimulus
import weights

T = stimulus.PERIOD_NS * 1e-9


def active_set(period, count):
    """The code set that a sample taken in this period was weighted with."""
    index = 0
    while index + 1 < count and period >= stimulus.impulse_period(index) + stimulus.PAIR_GAP + stimulus.TAPS:
        index += 1
    return index


def synthetic(sets, gain=0.0283, offset_a=0.0, offset_b=0.0, tap_scale=None, baseline=0.0):
    """Held ADC samples of an ideal equalizer with per-OTA offsets and code-dependent baselines."""
    tap_scale = tap_scale or {}
    last = stimulus.impulse_period(len(sets) - 1) + stimulus.PAIR_GAP + stimulus.TAPS + 2
    drive = np.zeros(last + 1)
    for index in range(len(sets)):
        drive[stimulus.impulse_period(index)] = stimulus.IMPULSE_V
        drive[stimulus.impulse_period(index) + stimulus.PAIR_GAP] = -stimulus.IMPULSE_V
    rows = []
    for period in range(last):
        y = offset_a if period % 2 == 0 else offset_b
        for tap in range(stimulus.TAPS):
            sample = period - 1 - tap
            if sample < 0:
                continue
            index = active_set(sample, len(sets))
            code = stimulus.value(sets[index][tap])
            scale = tap_scale.get((tap, code), 1.0)
            y += gain * scale * code * drive[sample] + baseline * code
        time = (period + 1) * T + weights.HOLD_NS * 1e-9
        a = y if period % 2 == 0 else 0.3
        b = y if period % 2 else -0.2
        rows.append((time, 0.45 + a / 2, 0.45 - a / 2, 0.45 + b / 2, 0.45 - b / 2))
    return np.array(rows)


def test_ideal_equalizer_has_no_error_and_its_gain():
    gain, rows = weights.errors(weights.weights(synthetic(stimulus.CORNER_SETS), stimulus.CORNER_SETS))
    assert gain == pytest.approx(15 * 0.0283, rel=1e-9)
    assert max(row[4] for row in rows) < 1e-9


def test_unequal_ota_offsets_cancel_in_pairs():
    table = synthetic(stimulus.CORNER_SETS, offset_a=0.020, offset_b=-0.013, baseline=0.001)
    gain, rows = weights.errors(weights.weights(table, stimulus.CORNER_SETS))
    assert max(row[4] for row in rows) < 1e-9


def test_half_weight_on_one_code_is_caught():
    table = synthetic(stimulus.CORNER_SETS, tap_scale={(1, 2): 0.5})
    gain, rows = weights.errors(weights.weights(table, stimulus.CORNER_SETS))
    worst = max(rows, key=lambda row: row[4])
    assert worst[1] == 1 and worst[2] == 2
    assert worst[4] == pytest.approx(100 * 1 / 15, rel=1e-6)


@pytest.mark.parametrize("first, second", [((0, 8), (3, 8)), ((3, 8), (0, 8))])
def test_worst_of_two_unequal_errors_in_both_orders(first, second):
    sets = [(15, 15, 15, 15), (8, 4, 2, 8)]
    table = synthetic(sets, tap_scale={first: 1.02, second: 1.05})
    gain, rows = weights.errors(weights.weights(table, sets))
    worst = max(rows, key=lambda row: row[4])
    assert worst[1] == second[0]


def test_swapped_output_pair_fails():
    table = synthetic(stimulus.CORNER_SETS)
    table[:, [1, 2, 3, 4]] = table[:, [2, 1, 4, 3]]
    with pytest.raises(weights.MeasurementError):
        weights.errors(weights.weights(table, stimulus.CORNER_SETS))


def test_ota_parity_matters():
    table = synthetic(stimulus.CORNER_SETS)
    table[:, [1, 2, 3, 4]] = table[:, [3, 4, 1, 2]]
    with pytest.raises(weights.MeasurementError):
        weights.errors(weights.weights(table, stimulus.CORNER_SETS))


def test_one_period_late_read_is_caught():
    table = synthetic(stimulus.CORNER_SETS)
    table[:, 0] += T
    gain_rows = None
    try:
        gain_rows = weights.errors(weights.weights(table, stimulus.CORNER_SETS))
    except weights.MeasurementError:
        return
    assert max(row[4] for row in gain_rows[1]) > 20


def test_record_too_short_fails():
    table = synthetic(stimulus.CORNER_SETS)[:100]
    with pytest.raises(weights.MeasurementError):
        weights.weights(table, stimulus.CORNER_SETS)


def write(path, table, header=" ".join(weights.COLUMNS)):
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_round_trip(tmp_path):
    table = synthetic(stimulus.CORNER_SETS)
    write(tmp_path / "taps.dat", table)
    assert np.allclose(weights.read_wrdata(tmp_path / "taps.dat"), table)


def test_missing_file_fails(tmp_path):
    with pytest.raises(weights.MeasurementError):
        weights.read_wrdata(tmp_path / "taps.dat")


def test_garbled_file_fails(tmp_path):
    table = synthetic(stimulus.CORNER_SETS)
    write(tmp_path / "taps.dat", table)
    text = (tmp_path / "taps.dat").read_text().replace("e-", "x-", 3)
    (tmp_path / "taps.dat").write_text(text)
    with pytest.raises(weights.MeasurementError):
        weights.read_wrdata(tmp_path / "taps.dat")


def test_wrong_columns_fail(tmp_path):
    write(tmp_path / "taps.dat", synthetic(stimulus.CORNER_SETS), header="time v(outap) v(outan) v(outbp) v(outbn)")
    with pytest.raises(weights.MeasurementError):
        weights.read_wrdata(tmp_path / "taps.dat")


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write(tmp_path / "taps.dat", synthetic(stimulus.CORNER_SETS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert weights.main(["weights.py", "taps"]) == 0
    out = capsys.readouterr().out
    assert "error_pct = 0" in out or "error_pct = " in out
    assert "gain = 0.4245" in out


def test_main_fails_without_half(tmp_path, monkeypatch):
    write(tmp_path / "taps.dat", synthetic(stimulus.CORNER_SETS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CODE_HALF", raising=False)
    assert weights.main(["weights.py", "taps_full"]) == 1


def test_full_sweep_covers_every_code_of_every_tap():
    seen = {tap: set() for tap in range(stimulus.TAPS)}
    for half in (0, 1):
        for codes in stimulus.full_sets(half):
            for tap, code in enumerate(codes):
                seen[tap].add(stimulus.value(code))
    assert all(seen[tap] == set(range(-15, 16)) for tap in seen)


def test_sets_visit_every_slot_and_both_otas():
    for sets in (stimulus.CORNER_SETS, stimulus.full_sets(0), stimulus.full_sets(1)):
        residues = {stimulus.impulse_period(index) % 10 for index in range(len(sets))}
        assert residues == set(range(10))


def test_committed_stimulus_is_current(tmp_path):
    stimulus.main(tmp_path)
    for name in ("taps_full_stim.inc", "taps_stim.inc"):
        committed = (stimulus.Path(__file__).resolve().parents[1] / "tb" / name).read_text()
        assert (tmp_path / name).read_text() == committed
