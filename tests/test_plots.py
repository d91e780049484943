import shutil
from pathlib import Path

import pytest

import datasheet
import plots
import wake
from plots import PlotError
from test_wake import SEL_NS, CAL_NS, EN_NS, record, write

CASES = Path(__file__).resolve().parent / "cases"


def caption(path):
    text = datasheet.png_text(path)
    assert text["Title"] and text["Description"].startswith("Source: ")
    assert path.stat().st_size < plots.LIMIT_KB * 1024
    return text


def cells(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "datasheet_cells_core.spice", folder / "cells.spice")


# tap weights

def tap_run(tmp_path, halves=2):
    run = tmp_path / "run"
    for half in range(halves):
        folder = run / "spec" / "taps_full" / f"tt_code_half_{half}"
        cells(folder)
        shutil.copy(CASES / "plots_taps_post.log", folder / "post.log")
    for corner in ("ss_cold", "ff_hot"):
        cells(run / "spec" / "taps" / corner)
        shutil.copy(CASES / "plots_taps_post.log", run / "spec" / "taps" / corner / "post.log")
    return run


def test_tap_listing_is_read_by_tap_and_code():
    rows = plots.plot_taps.read([CASES / "plots_taps_post.log"])
    assert len(rows) == 8
    assert (0, 8, 8.12, 0.8) in rows
    assert (1, -4, -4.06, 0.4) in rows


def test_tap_plot_takes_both_halves_at_tt_and_the_corner_sets(tmp_path):
    path = plots.plot_taps_figure(tap_run(tmp_path), tmp_path)
    text = caption(path)
    assert "tt (every code)" in text["Title"] and "ss_cold and ff_hot" in text["Title"]
    assert text["Description"].startswith("Source: schematic, summing core extracted. Run: taps_full (code_half 0 and 1)")


def test_tap_plot_fails_without_a_half_or_a_corner(tmp_path):
    with pytest.raises(PlotError, match="1 post.log of the code halves"):
        plots.plot_taps_figure(tap_run(tmp_path, halves=1), tmp_path)
    run = tap_run(tmp_path / "second")
    (run / "spec" / "taps" / "ff_hot" / "post.log").unlink()
    with pytest.raises(PlotError, match="ff_hot/post.log is missing"):
        plots.plot_taps_figure(run, tmp_path)


# impulse response of the model bench

def test_impulse_listing_is_read_tap_by_tap():
    taps = plots.read_impulse(CASES / "plots_model.log")
    assert sorted(taps) == [0, 1, 2, 3]
    assert taps[1] == (-8, -0.2214, -0.2198, -0.22027)
    assert taps[3] == (-2, -0.0562, -0.0549, -0.05507)


def test_garbled_missing_or_other_impulse_listings_fail(tmp_path):
    with pytest.raises(PlotError, match="line 7: could not convert"):
        plots.read_impulse(CASES / "plots_model_garbled.log")
    with pytest.raises(PlotError, match="the model bench has not run"):
        plots.read_impulse(tmp_path / "post.log")
    text = (CASES / "plots_model.log").read_text()
    for old, new, message in (("code -8", "code +8", "zero-forcing set"), ("* tap 3 ", "* tap 2 ", "listed twice"),
                              ("* tap 3 code -2 transistor -0.05620", "* tap 3 code -2 transistor", "not '\\* tap")):
        (tmp_path / "post.log").write_text(text.replace(old, new))
        with pytest.raises(PlotError, match=message):
            plots.read_impulse(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("\n".join(line for line in text.split("\n") if not line.startswith("* tap 2")))
    with pytest.raises(PlotError, match="lists taps \\[0, 1, 3\\]"):
        plots.read_impulse(tmp_path / "post.log")


@pytest.mark.parametrize("name", ["post.log", "command.log"])
def test_impulse_plot_reads_the_model_bench_at_every_corner(tmp_path, name):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        (run / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_model.log", run / "spec" / "model" / corner / name)
    text = caption(plots.plot_impulse(run, tmp_path))
    assert "tt, ss_cold and ff_hot" in text["Title"]
    shutil.rmtree(run / "spec" / "model" / "ss_cold")
    with pytest.raises(PlotError, match="neither post.log nor command.log"):
        plots.plot_impulse(run, tmp_path)


# summer settling

def settle_run(tmp_path, log="plots_settle_run.log"):
    folder = tmp_path / "run" / "spec" / "settle" / "tt"
    cells(folder)
    shutil.copy(CASES / "plots_settle_window.dat", folder / "settle_window.dat")
    shutil.copy(CASES / log, folder / "run.log")
    return folder


def test_settle_window_gives_the_printed_error(tmp_path):
    time, output, settled, error = plots.read_settle(settle_run(tmp_path))
    assert time[0] == pytest.approx(0.0) and time[-1] == pytest.approx(30.0)
    assert settled == pytest.approx(0.2)
    assert error == pytest.approx(0.85, abs=1e-9)
    text = caption(plots.plot_settle(tmp_path / "run", tmp_path))
    assert text["Title"].endswith("at tt")


@pytest.mark.parametrize("old, new, message", [
    ("error_pct = 0.85", "error_pct = 1.7", "the deck printed 1.7000"),
    ("error_pct = 0.85", "error = 0.85", "prints no error_pct"),
])
def test_settle_window_unlike_the_printed_error_fails(tmp_path, old, new, message):
    folder = settle_run(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace(old, new))
    with pytest.raises(PlotError, match=message):
        plots.read_settle(folder)


@pytest.mark.parametrize("old, new, message", [
    ("2.2000000000e-07", "2.1500000000e-07", "does not start at 220"),
    ("1.9950000000e-01", "1.99x0000000e-01", "could not convert"),
    ("window_out", "v(outap)", "columns"),
    ("2.3500000000e-07", "2.2500000000e-07", "does not rise"),
])
def test_garbled_settle_window_fails(tmp_path, old, new, message):
    folder = settle_run(tmp_path)
    (folder / "settle_window.dat").write_text((folder / "settle_window.dat").read_text().replace(old, new, 1))
    with pytest.raises(PlotError, match=message):
        plots.read_settle(folder)
    (folder / "settle_window.dat").unlink()
    with pytest.raises(PlotError, match="settle_window.dat is missing"):
        plots.read_settle(folder)


# calibration search

def test_search_is_read_from_en(tmp_path):
    steps_a = ((0, 32), (215.35, 48), (235.35, 40))
    steps_b = ((0, 32), (490.35, 16), (510.35, 24))
    write(tmp_path / "wake.dat", record(codes_a=steps_a, codes_b=steps_b).table)
    start, paths, ends, done = plots.search_of(tmp_path / "wake.dat")
    assert start == pytest.approx(CAL_NS - EN_NS, abs=1e-6)
    assert ends["a"] == pytest.approx(SEL_NS - EN_NS, abs=1e-6)
    assert done == pytest.approx(702.55 - EN_NS, abs=1e-6)
    assert [code for time, code in paths["a"]] == [32, 48, 40]
    assert paths["b"][1][0] == pytest.approx(490.4 - EN_NS, abs=1e-6)
    shutil.copy(CASES / "plots_cal_run.sp", tmp_path / "run.sp")
    assert plots.cal_conditions(tmp_path / "run.sp") == ("ss", -40.0, 1.08)
    text = caption(plots.plot_search(tmp_path, tmp_path))
    assert text["Title"].endswith("at ss, -40 C, 1.08 V")


def test_search_without_record_or_conditions_fails(tmp_path):
    with pytest.raises(PlotError, match="run.sp is missing; run make cal"):
        plots.plot_search(tmp_path, tmp_path)
    (tmp_path / "run.sp").write_text((CASES / "plots_cal_run.sp").read_text().replace(".temp -40\n", ""))
    with pytest.raises(PlotError, match="names no process"):
        plots.cal_conditions(tmp_path / "run.sp")
    shutil.copy(CASES / "plots_cal_run.sp", tmp_path / "run.sp")
    with pytest.raises(PlotError, match="wake.dat is missing"):
        plots.plot_search(tmp_path, tmp_path)
    write(tmp_path / "wake.dat", record().table[::10], header=" ".join(wake.COLUMNS[1:]))
    with pytest.raises(PlotError, match="columns"):
        plots.plot_search(tmp_path, tmp_path)


# model spectrum

def test_spectrum_is_read_by_frequency(tmp_path):
    frequency, level = plots.read_spectrum(CASES / "plots_spectrum.csv")
    assert len(frequency) == 7
    assert frequency[2] == 25.0 and level[2] == 0.0
    assert level[-1] == -48.5
    (tmp_path / "tt").mkdir()
    shutil.copy(CASES / "plots_spectrum.csv", tmp_path / "tt" / "spectrum.csv")
    assert "tt" in caption(plots.plot_spectrum(tmp_path, tmp_path))["Title"]
    (tmp_path / "tt" / "spectrum.csv").rename(tmp_path / "spectrum.csv")
    (tmp_path / "tt" / "spec" / "model" / "tt").mkdir(parents=True)
    shutil.copy(tmp_path / "spectrum.csv", tmp_path / "tt" / "spec" / "model" / "tt" / "spectrum.csv")
    assert "tt/spec/model/tt/spectrum.csv written" in caption(plots.plot_spectrum(tmp_path, tmp_path))["Description"]


@pytest.mark.parametrize("old, new, message", [
    ("-62.30", "-6x2.30", "could not convert"),
    ("freq_mhz,dbc", "freq,dbc", "header"),
    ("37.5000", "12.5000", "does not rise"),
    ("-88.10", "-88.10,1", "two columns"),
])
def test_garbled_or_missing_spectrum_fails(tmp_path, old, new, message):
    (tmp_path / "spectrum.csv").write_text((CASES / "plots_spectrum.csv").read_text().replace(old, new))
    with pytest.raises(PlotError, match=message):
        plots.read_spectrum(tmp_path / "spectrum.csv")
    with pytest.raises(PlotError, match="run make model"):
        plots.plot_spectrum(tmp_path / "model", tmp_path)


def test_layout_plot_without_caption_fails(tmp_path):
    with pytest.raises(PlotError, match="run make layout"):
        plots.check_layout(tmp_path)
    shutil.copy(CASES / "plots_spectrum.csv", tmp_path / "spectrum.csv")
    (tmp_path / "tt").mkdir()
    shutil.copy(CASES / "plots_spectrum.csv", tmp_path / "tt" / "spectrum.csv")
    plots.plot_spectrum(tmp_path, tmp_path)
    (tmp_path / "model_spectrum.png").rename(tmp_path / "sumcore_layout.png")
    plots.check_layout(tmp_path)
    data = (tmp_path / "sumcore_layout.png").read_bytes()
    (tmp_path / "sumcore_layout.png").write_bytes(data.replace(b"tEXtTitle", b"tEXtTitel"))
    with pytest.raises(PlotError, match="carries no caption"):
        plots.check_layout(tmp_path)


def test_main_names_each_failed_plot(tmp_path, capsys):
    assert plots.main(["plots.py", "spectrum", "--model", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "spectrum.csv is missing; run make model" in capsys.readouterr().err
