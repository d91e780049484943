import re
import shutil
import subprocess
from pathlib import Path

import pytest

import logic_power

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
REPORTS = [CASES / f"logic_power_{corner}.rpt" for corner in ("typ", "slow", "fast")]


def read_cases(paths=REPORTS):
    return [logic_power.read_report(path, corner) for path, corner in zip(paths, ("typ", "slow", "fast"))]


def edit(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def written_supply(tmp_path):
    path = tmp_path / "logic_supply.sp"
    assert logic_power.main(["logic_power.py", "write", *map(str, REPORTS), str(path)]) == 0
    return path


def test_reports_give_known_figures():
    print("600 uW at 1.2 V, 0.216 uW of leakage at 1.08 V, 0.132 uW at 1.32 V")
    values = logic_power.figures(*read_cases())
    assert values["logic_power_typ_uw"] == pytest.approx(600, rel=1e-6)
    assert values["logic_current_typ_ua"] == pytest.approx(500, rel=1e-6)
    assert values["logic_leakage_slow_ua"] == pytest.approx(0.2, rel=1e-6)
    assert values["logic_leakage_fast_ua"] == pytest.approx(0.1, rel=1e-6)
    assert values["logic_leakage_bound_ua"] == pytest.approx(2.4, rel=1e-6)


def test_figures_print_as_name_and_number(capsys):
    print("figures from the command line")
    assert logic_power.main(["logic_power.py", "figures", *map(str, REPORTS)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["logic_power_typ_uw"]) == pytest.approx(600, rel=1e-3)
    assert float(printed["logic_leakage_slow_ua"]) == pytest.approx(0.2, rel=1e-3)
    assert float(printed["logic_leakage_fast_ua"]) == pytest.approx(0.1, rel=1e-3)
    assert float(printed["logic_leakage_bound_ua"]) == pytest.approx(2.4, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 2, 1), (1, 0, 2), (0, 1, 0)])
def test_reports_in_the_wrong_places_fail(order):
    print(f"reports in the order {order}")
    with pytest.raises(logic_power.MeasurementError):
        read_cases([REPORTS[index] for index in order])


def test_garbled_report_fails():
    print("report with its leakage column lost")
    with pytest.raises(logic_power.MeasurementError):
        logic_power.read_report(CASES / "logic_power_garbled.rpt", "typ")
    assert logic_power.main(["logic_power.py", "figures", str(CASES / "logic_power_garbled.rpt"),
                             *map(str, REPORTS[1:])]) == 1


def test_missing_report_fails(tmp_path):
    print("missing report")
    assert logic_power.main(["logic_power.py", "figures", str(tmp_path / "power_typ.rpt"), *map(str, REPORTS[1:])]) == 1


@pytest.mark.parametrize("corner, old, new", [
    ("typ", "voltage_v = 1.2\n", ""),
    ("typ", "activity = operation", "activity = idle"),
    ("typ", "Total                4.900000e-04", "Total                5.900000e-04"),
    ("typ", "Total                4.900000e-04", "Total                nan"),
    ("slow", "0.000000e+00 0.000000e+00 2.160000e-07 2.160000e-07", "0.000000e+00 1.000000e-07 2.160000e-07 3.160000e-07"),
    ("slow", "voltage_v = 1.08", "voltage_v = 1080"),
    ("fast", "Group ", "Cell "),
    ("fast", "Total ", "Sum "),
])
def test_damaged_report_fails(tmp_path, corner, old, new):
    print(f"{corner} report with '{old.strip()}' made '{new.strip()}'")
    path = edit(tmp_path, CASES / f"logic_power_{corner}.rpt", old, new)
    with pytest.raises(logic_power.MeasurementError):
        logic_power.read_report(path, corner)


def test_written_supply_names_its_generator_and_corners(tmp_path):
    print("first lines of the written supply")
    lines = written_supply(tmp_path).read_text().splitlines()
    assert "scripts/logic_power.py" in lines[0] and "Do not edit" in lines[1]
    head = "\n".join(lines[:7])
    for liberty in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        assert f"sg13g2_stdcell_{liberty}.lib" in head
    assert "ff, 1.32 V, 85 C" in head and "bound" in head


def test_written_supply_holds_the_currents(tmp_path):
    print("source currents of the written supply")
    values = logic_power.read_supply(written_supply(tmp_path))
    assert values["logic_operation_source_ua"] == pytest.approx(500, rel=1e-3)
    assert values["logic_leakage_bound_source_ua"] == pytest.approx(2.4, rel=1e-3)


def test_written_supply_agrees_with_its_reports(tmp_path):
    print("check right after write")
    path = written_supply(tmp_path)
    assert logic_power.main(["logic_power.py", "check", *map(str, REPORTS), str(path)]) == 0


@pytest.mark.parametrize("pattern", [r"ilogic vdd vss dc ([0-9.]+)u\n\.ends logic_operation",
                                     r"ilogic vdd vss dc ([0-9.]+)u\n\.ends logic_leakage_bound",
                                     r"logic_leakage_fast_ua = ([0-9.]+)",
                                     r"logic_power_typ_uw = ([0-9.]+)"])
@pytest.mark.parametrize("factor, agrees", [(1.03, False), (0.97, False), (1.01, True), (0.99, True)])
def test_stale_supply_fails_either_way(tmp_path, pattern, factor, agrees):
    print(f"'{pattern}' scaled by {factor}")
    path = written_supply(tmp_path)
    text = path.read_text()
    match = re.search(pattern, text)
    scaled = f"{float(match[1]) * factor:.6g}"
    path.write_text(text[:match.start(1)] + scaled + text[match.end(1):])
    assert logic_power.main(["logic_power.py", "check", *map(str, REPORTS), str(path)]) == (0 if agrees else 1)


def test_missing_or_foreign_supply_fails(tmp_path):
    print("no supply file, a supply without its title, and one without a figure")
    assert logic_power.main(["logic_power.py", "check", *map(str, REPORTS), str(tmp_path / "none.sp")]) == 1
    path = written_supply(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[1:]))
    assert logic_power.main(["logic_power.py", "check", *map(str, REPORTS), str(path)]) == 1
    path.write_text("".join(line for line in lines if "logic_leakage_slow_ua" not in line))
    assert logic_power.main(["logic_power.py", "check", *map(str, REPORTS), str(path)]) == 1


def test_committed_supply_holds_its_own_figures():
    print("spice/logic_supply.sp against its own header")
    values = logic_power.read_supply(ROOT / "spice" / "logic_supply.sp")
    assert values["logic_current_typ_ua"] == pytest.approx(values["logic_power_typ_uw"] / 1.2, rel=2e-3)
    assert values["logic_operation_source_ua"] == pytest.approx(values["logic_current_typ_ua"], rel=1e-9)
    assert values["logic_leakage_bound_ua"] == pytest.approx(12 * values["logic_leakage_slow_ua"], rel=2e-3)
    assert values["logic_leakage_bound_source_ua"] == pytest.approx(values["logic_leakage_bound_ua"], rel=1e-9)


def test_supply_draws_from_vdd_in_ngspice(tmp_path):
    print("operating point of both sources on a 1.2 V supply")
    assert shutil.which("ngspice"), "ngspice is needed to read the supply file"
    supply = written_supply(tmp_path)
    deck = tmp_path / "draw.sp"
    deck.write_text(f"draw: both logic sources on one supply\n.include {supply}\nvdd vdd 0 1.2\n"
                    "xoperation vdd 0 logic_operation\nvpd pd 0 1.2\nxbound pd 0 logic_leakage_bound\n"
                    ".control\nop\nlet operation = -i(vdd)*1e6\nlet bound = -i(vpd)*1e6\n"
                    "echo \"operation_ua = $&operation\"\necho \"bound_ua = $&bound\"\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if re.match(r"\w+_ua = ", line))
    assert float(printed["operation_ua"]) == pytest.approx(500, rel=1e-3)
    assert float(printed["bound_ua"]) == pytest.approx(2.4, rel=1e-3)
