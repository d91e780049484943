import json
import shutil
from pathlib import Path

import matplotlib
import pytest

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_config.toml"
# bench of each deck row, and the cells.spice case of its runs
BENCHES = {"settle": "datasheet_cells_core.spice", "spur": "datasheet_cells_core.spice",
           "taps": "datasheet_cells_core.spice", "inbuf": "datasheet_cells_plain.spice"}


def settings():
    return {"baytap": datasheet.load_config(CONFIG)}


def rows():
    return {row.name: row for row in datasheet.rows_of("baytap", settings()["baytap"])}


def run_folder(tmp_path, values="datasheet_values.csv"):
    """A signoff run folder with the values case and a cells.spice in each bench's runs."""
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    for bench, cells in BENCHES.items():
        for corner in ("tt", "ss_cold", "ff_hot"):
            (folder / "spec" / bench / corner).mkdir(parents=True)
            shutil.copy(CASES / cells, folder / "spec" / bench / corner / "cells.spice")
    return folder


def plots_folder(tmp_path, leave_out=()):
    folder = tmp_path / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    for name, _ in datasheet.PLOTS:
        if name in leave_out:
            continue
        figure, axis = plt.subplots(figsize=(1, 1), dpi=20)
        figure.savefig(folder / name, metadata={"Title": f"Plot {name}", "Description": "Source: test. Run: none."})
        plt.close(figure)
    return folder


def page(tmp_path, folder=None, partial=False, plots=None, yield_path=CASES / "datasheet_yield.json"):
    return datasheet.page(settings(), {"baytap": folder or run_folder(tmp_path)}, datasheet.read_pending(CASES / "datasheet_pending"),
                          yield_path, CASES / "datasheet_crossings.md", plots or plots_folder(tmp_path), partial, out=tmp_path / "plots" / "datasheet.md")


def table_row(text, label):
    found = [line for line in text.split("\n") if line.startswith(f"| {label} |")]
    assert len(found) == 1, f"{label} is in {len(found)} lines"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_values_give_min_typ_max_and_worst():
    values = datasheet.read_values(CASES / "datasheet_values.csv", rows().values())
    settle = datasheet.summary(rows()["settle_error"], values["settle_error"], "tt")
    assert settle == (0.163, 0.163, 0.548, 0.548)
    spur = datasheet.summary(rows()["spur_cal"], values["spur_cal"], "tt")
    assert spur == (-49.8, -42.3, -33.4, -33.4)
    follower = datasheet.summary(rows()["follower_common_mode"], values["follower_common_mode"], "tt")
    assert follower == (0.2817, 0.349, 0.4122, 0.2817)


@pytest.mark.parametrize("low, high, worst", [(0.20, 0.52, 0.52), (0.17, 0.50, 0.17), (0.16, 0.545, 0.545)])
def test_two_sided_row_picks_the_nearer_limit_in_both_orders(low, high, worst):
    row = rows()["follower_common_mode"]
    values = [datasheet.Value("tt", low, "schematic"), datasheet.Value("ss_cold", high, "schematic")]
    assert datasheet.summary(row, values, "tt")[3] == worst
    assert datasheet.summary(row, values[::-1], "tt")[3] == worst


@pytest.mark.parametrize("first, second", [(-42.3, -39.9), (-39.9, -42.3)])
def test_worst_sample_at_tt_is_typ_in_both_orders(first, second):
    row = rows()["spur_cal"]
    values = [datasheet.Value("tt sample 1", first, "schematic"), datasheet.Value("tt sample 2", second, "schematic"),
              datasheet.Value("ss_cold sample 1", -45.0, "schematic")]
    least, typ, greatest, worst = datasheet.summary(row, values, "tt")
    assert (least, typ, greatest, worst) == (-45.0, -39.9, -39.9, -39.9)


def test_page_holds_each_row_with_its_source_and_run(tmp_path):
    text, count, opened = page(tmp_path)
    assert (count, opened) == (7, 3)
    assert table_row(text, "baytap settle_error")[2:] == ["at most 1", "0.163", "0.163", "0.548", "%", "schematic, core extracted",
                                                          "A: settle at tt, ss_cold, ff_hot", "met"]
    assert table_row(text, "baytap follower_common_mode")[2:8] == ["0.15 to 0.55", "0.2817", "0.349", "0.4122", "V", "schematic"]
    assert table_row(text, "baytap logic_bench")[3:8] == ["0", "0", "0", "", "RTL"]
    assert table_row(text, "baytap power")[-1] == "met"


def test_rows_not_met_and_not_measured_carry_the_reason_of_the_open_list(tmp_path):
    text, count, opened = page(tmp_path)
    spur = table_row(text, "baytap spur_cal")
    assert spur[3:6] == ["-49.8", "-42.3", "-33.4"]
    assert spur[-1] == "**not met**, open (1)"
    assert table_row(text, "(1)") == ["(1)", "baytap spur_cal", "-33.4 dBc on the first sample at ss_cold against -38"]
    assert table_row(text, "baytap model_agreement")[-1] == "not measured, open (2)"
    assert table_row(text, "baytap model_agreement")[7] == "model"
    assert table_row(text, "baytap sfdr_fs8")[-1] == "not measured, open (3) (stretch)"
    assert table_row(text, "(3)")[1:] == ["baytap sfdr_fs8", "the Python model and its command bench; rows model_agreement and sfdr_fs8 wait on it"]


def test_page_holds_the_yield_the_crossings_and_the_plots(tmp_path):
    text, count, opened = page(tmp_path)
    assert text.startswith("# baytap datasheet\n\nGenerated by scripts/datasheet.py")
    assert table_row(text, "ss_cold") == ["ss_cold", "-49.5", "-40.1", "-37.6", "-35.2", "99.93 %"]
    assert table_row(text, "trim_span") == ["trim_span", "trim.span_mv", "ff_hot_low_supply (90.85), ss_hot (99.89)"]
    assert "settle_error |" not in text.split("## Crossings")[1]
    assert "![Plot settling.png](settling.png)\n\nPlot settling.png. Source: test. Run: none." in text
    assert "| A | baytap |" in text and "no report.json" in text
    assert not any(key in text for key in datasheet.PLACEHOLDERS)


def test_report_inputs_are_compared_with_the_checkout(tmp_path):
    folder = run_folder(tmp_path)
    inputs = {"tests/cases/datasheet_values.csv": "0" * 64, "tests/cases/datasheet_pending": __import__("hashlib").sha256((CASES / "datasheet_pending").read_bytes()).hexdigest()}
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "not_run": [], "inputs": inputs}))
    text, count, opened = page(tmp_path, folder)
    assert "| A | baytap | " in text
    assert "| OPEN |" in text
    assert "1 of 2 differ: tests/cases/datasheet_values.csv |" in text


def test_missing_values_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        page(tmp_path, folder)


@pytest.mark.parametrize("old, new, message", [
    ("0.548", "0.5x48", "is not a number"),
    ("0.548", "nan", "not finite"),
    ("settle_error,ss_cold", "settle_eror,ss_cold", "in no \\[\\[spec\\]\\]"),
    ("0.548,%", "0.548,mV", "unit"),
    ("0.548,%,schematic", "0.548,%", "4 fields"),
    ("0.548,%,schematic", "0.548,%,drawn", "netlist"),
    ("row,where,value", "row,corner,value", "header"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path, rows().values())


def test_garbled_case_fails():
    with pytest.raises(DatasheetError, match="line 4: value '0.5x48' is not a number"):
        datasheet.read_values(CASES / "datasheet_garbled.csv", rows().values())


def test_row_without_value_or_reason_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith("power,")))
    with pytest.raises(DatasheetError, match="row baytap power has no value"):
        page(tmp_path, folder)
    text, count, opened = page(tmp_path, folder, partial=True)
    assert table_row(text, "baytap power")[-1] == "not in this run"


def test_row_short_of_a_corner_or_a_sample_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("spur_cal,ff_hot sample 3,-44.0,dBc,schematic\n", ""))
    with pytest.raises(DatasheetError, match="row baytap spur_cal has no value at ff_hot"):
        page(tmp_path, folder)


def test_value_at_an_unknown_corner_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("power,tt,", "power,typical,"))
    with pytest.raises(DatasheetError, match="at typical, which is no corner"):
        page(tmp_path, folder)


def test_missing_yield_or_plot_fails(tmp_path):
    with pytest.raises(DatasheetError, match="yield.json is missing; run make yield"):
        page(tmp_path, yield_path=tmp_path / "yield.json")
    with pytest.raises(DatasheetError, match="settling.png is missing"):
        page(tmp_path / "second", plots=plots_folder(tmp_path / "second", leave_out=("settling.png",)))


@pytest.mark.parametrize("change", [
    lambda data: data["corners"].pop("ff_hot"),
    lambda data: data["corners"]["tt"]["spur_dbc"].pop("p999"),
    lambda data: data["corners"]["tt"]["spur_dbc"].update(median=-30.0),
    lambda data: data["corners"]["tt"].update(share_pct=130.0),
    lambda data: data.update(draws="many"),
])
def test_garbled_yield_fails(tmp_path, change):
    data = json.loads((CASES / "datasheet_yield.json").read_text())
    change(data)
    (tmp_path / "yield.json").write_text(json.dumps(data))
    with pytest.raises(DatasheetError):
        datasheet.read_yield(tmp_path / "yield.json", ["tt", "ss_cold", "ff_hot"])
    (tmp_path / "yield.json").write_text("{\"draws\": 10000,")
    with pytest.raises(DatasheetError):
        datasheet.read_yield(tmp_path / "yield.json", ["tt"])


def test_sources_follow_the_netlists_of_each_bench(tmp_path):
    folder = run_folder(tmp_path)
    values = datasheet.read_values(folder / "spec" / "values.csv", rows().values())
    run = datasheet.Run("A", "baytap", folder, values)
    config = settings()["baytap"]
    assert datasheet.source(run, rows()["settle_error"], config) == "schematic, core extracted"
    assert datasheet.source(run, rows()["follower_common_mode"], config) == "schematic"
    assert datasheet.source(run, rows()["logic_bench"], config) == "RTL"
    assert datasheet.source(run, rows()["model_agreement"], config) == "model"
    for value in values["settle_error"]:
        value.netlist = "layout"
    assert datasheet.source(run, rows()["settle_error"], config) == "extracted layout (cmfb, ota)"
    shutil.copy(CASES / "datasheet_cells_plain.spice", folder / "spec" / "settle" / "ff_hot" / "cells.spice")
    with pytest.raises(DatasheetError, match="different netlists"):
        datasheet.source(run, rows()["settle_error"], config)
    (folder / "spec" / "settle" / "ff_hot" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice is missing"):
        datasheet.source(run, rows()["settle_error"], config)


def test_part_mentioning_a_row_name_does_not_open_it():
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    assert datasheet.open_reason(rows()["power"], pending, False, {"taps"}) == (None, "")
    assert datasheet.open_reason(rows()["sfdr_fs8"], pending, False, {"taps"})[0] == "model"
    assert datasheet.open_reason(rows()["sfdr_fs8"], pending, False, {"model"}) == (None, "")


def test_every_row_of_the_configurations_has_a_source_rule():
    pending = datasheet.read_pending()
    for name in datasheet.CONFIGS:
        config = datasheet.load_config(datasheet.ROOT / "signoff" / f"{name}.toml")
        benches = {entry["name"]: entry for entry in config["bench"]}
        for row in datasheet.rows_of(name, config):
            print(f"{name} {row.name}: bench {row.bench}")
            assert row.bench in datasheet.SOURCES or "deck" in benches.get(row.bench, {}) or row.bench in pending


def test_template_holds_each_placeholder_once():
    text = datasheet.TEMPLATE.read_text()
    for key in datasheet.PLACEHOLDERS:
        assert text.count(key) == 1
