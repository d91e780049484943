import numpy as np
import pytest

import stimulus
import weights

T = stimulus.PERIOD_NS * 1e-9


def synthetic(sets, gain=0.0283, offset_a=0.0, offset_b=0.0, tap_scale=None, baseline=0.0):
    """Held ADC samples of an ideal equalizer with per-OTA offsets and code-dependent baselines."""
    tap_scale = tap_scale or {}
    last = stimulus.last_period(len(sets)) + 2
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
            index = stimulus.code_set(sample, len(sets))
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
    write(tmp_path / "taps.dat", synthetic(stimulus.CORNER_SETS, tap_scale={(2, -13): 0.9}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert weights.main(["weights.py", "taps"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert "gain = 0.4245" in lines
    assert "worst_tap = 2" in lines
    assert "worst_code = -13" in lines
    assert "error_pct = 8.667" in lines


def test_main_prints_an_ideal_run_as_zero(tmp_path, capsys, monkeypatch):
    write(tmp_path / "taps.dat", synthetic(stimulus.CORNER_SETS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert weights.main(["weights.py", "taps"]) == 0
    error = [line for line in capsys.readouterr().out.split("\n") if line.startswith("error_pct = ")]
    assert len(error) == 1
    assert float(error[0].split("=")[1]) < 1e-6


def test_sim_prints_each_tap_beside_its_ideal_weight(tmp_path, capsys):
    codes = (15, -8, 4, -2)
    write(tmp_path / "taps.dat", synthetic(stimulus.sim_sets(codes), gain=0.03, tap_scale={(1, -8): 1.05}))
    assert weights.main(["weights.py", "sim", "15", "-8", "4", "-2", str(tmp_path / "taps.dat")]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert "common full-scale gain 0.4500 V/V" in lines[0]
    rows = [line.split() for line in lines[2:6]]
    assert [row[:2] for row in rows] == [["0", "+15"], ["1", "-8"], ["2", "+4"], ["3", "-2"]]
    assert [float(row[3]) for row in rows] == pytest.approx([0.45, -0.24, 0.12, -0.06])
    assert [float(row[2]) for row in rows] == pytest.approx([0.45, -0.252, 0.12, -0.06])
    assert [float(row[4]) for row in rows] == pytest.approx([0, 100 * 0.4 / 15, 0, 0], abs=0.006)


def test_sim_sign_error_on_one_tap_is_caught(tmp_path, capsys):
    write(tmp_path / "taps.dat", synthetic(stimulus.sim_sets((3, 5, -7, 9)), tap_scale={(3, 9): -1.0}))
    assert weights.main(["weights.py", "sim", "3", "5", "-7", "9", str(tmp_path / "taps.dat")]) == 0
    rows = [line.split() for line in capsys.readouterr().out.split("\n")[2:6]]
    assert float(rows[3][4]) == pytest.approx(100 * 18 / 15, rel=1e-6)
    assert max(float(row[4]) for row in rows[:3]) < 1e-6


@pytest.mark.parametrize("codes", [["15", "-8", "4"], ["15", "-8", "4", "16"], ["15", "x", "4", "2"]])
def test_sim_rejects_bad_codes(tmp_path, codes):
    write(tmp_path / "taps.dat", synthetic(stimulus.sim_sets((15, -8, 4, -2))))
    assert weights.main(["weights.py", "sim", *codes, str(tmp_path / "taps.dat")]) != 0


def test_main_fails_without_half(tmp_path, monkeypatch):
    write(tmp_path / "taps.dat", synthetic(stimulus.CORNER_SETS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CODE_HALF", raising=False)
    assert weights.main(["weights.py", "taps_full"]) == 1


def test_plot_reads_the_listing_that_main_prints(tmp_path, capsys, monkeypatch):
    import plot_taps

    write(tmp_path / "taps.dat", synthetic(stimulus.CORNER_SETS, tap_scale={(3, -8): 1.03}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert weights.main(["weights.py", "taps"]) == 0
    (tmp_path / "post.log").write_text(capsys.readouterr().out)
    rows = plot_taps.read([tmp_path / "post.log"])
    assert len(rows) == 4 * len(stimulus.CORNER_SETS)
    assert (3, -8, pytest.approx(-8.24, abs=1e-3), pytest.approx(1.6, abs=0.01)) in rows
    plot_taps.main(["plot_taps.py", str(tmp_path / "taps.png"), str(tmp_path / "post.log")])
    assert (tmp_path / "taps.png").stat().st_size > 1000


def test_plot_fails_without_weight_rows(tmp_path):
    import plot_taps

    (tmp_path / "post.log").write_text("gain = 0.42\nerror_pct = 0.5\n")
    with pytest.raises(SystemExit):
        plot_taps.read([tmp_path / "post.log"])
    with pytest.raises(FileNotFoundError):
        plot_taps.read([tmp_path / "missing.log"])


@pytest.mark.parametrize("half, first", [("0", 15), ("1", -15), ("1.0", -15), ("0.0", 15)])
def test_code_half_picks_its_sets(monkeypatch, half, first):
    monkeypatch.setenv("SIGNOFF_CODE_HALF", half)
    assert weights.sets_for("taps_full")[0] == (first,) * 4


@pytest.mark.parametrize("half", ["0.5", "2", "", "x"])
def test_other_code_halves_fail(monkeypatch, half):
    monkeypatch.setenv("SIGNOFF_CODE_HALF", half)
    with pytest.raises(weights.MeasurementError):
        weights.sets_for("taps_full")
