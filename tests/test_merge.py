import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
SCHEMATIC_DEVICES = {"ota": 25, "cmfb": 22}


def instances(path):
    elements = merge.read(path)[2]
    return [element for element in elements if isinstance(element, merge.Instance)]


def schematic(cell):
    """Transistors and MIM capacitors of a schematic netlist, as (line words, parameters)."""
    path = BUILD / "cells" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make all"
    devices = []
    for line in path.read_text().split("\n"):
        if line.startswith("X"):
            words = [word for word in line.split() if "=" not in word]
            parameters = dict(word.split("=", 1) for word in line.split() if "=" in word)
            devices.append((words, {key: merge.value(text) for key, text in parameters.items()}))
    return devices


def built(cell):
    extracted, merged = BUILD / "extracted" / f"{cell}.spice", BUILD / "merged" / f"{cell}.spice"
    for path in (extracted, merged):
        assert path.is_file(), f"{path} is missing: run make all"
    assert extracted.read_text().startswith(f"* {cell}, extracted by Magic"), f"{extracted} is not Magic's own netlist"
    return instances(extracted), instances(merged)


def key(nodes, model):
    drain, gate, source, bulk = (node.lower() for node in nodes)
    return model, gate, bulk, frozenset((drain, source))


# Real cells
@pytest.mark.parametrize("cell", ["ota", "cmfb"])
def test_merged_cell_has_the_schematic_widths(cell):
    print(f"{cell}: merged devices and widths against the schematic")
    _, merged = built(cell)
    transistors = [device for device in merged if device.is_mos]
    wanted = [(words, parameters) for words, parameters in schematic(cell) if words[-1] in merge.MOS_MODELS]
    assert len(transistors) == len(wanted) == SCHEMATIC_DEVICES[cell]

    width = defaultdict(float)
    for device in transistors:
        width[key(device.nodes, device.model) + (device.numbers["l"],)] += device.numbers["w"] * device.count
    for words, parameters in wanted:
        found = width.pop(key(words[1:5], words[5]) + (parameters["l"],), 0.0)
        assert found == pytest.approx(parameters["w"] * parameters.get("m", 1), rel=0.01, abs=0), words[0]
    assert not width


def test_merged_cmfb_keeps_every_mim_unit():
    print("cmfb: MIM units against the schematic")
    extracted, merged = built("cmfb")
    units = defaultdict(int)
    for device in merged:
        if device.model == "cap_cmim":
            units[tuple(node.lower() for node in device.nodes)] += round(device.numbers.get("m", 1))
    wanted = {tuple(node.lower() for node in words[1:3]): round(parameters["m"])
              for words, parameters in schematic("cmfb") if words[-1] == "cap_cmim"}
    assert dict(units) == wanted
    assert sum(wanted.values()) == sum(1 for device in extracted if device.model == "cap_cmim")


@pytest.mark.parametrize("cell", ["ota", "cmfb"])
def test_merged_cell_keeps_wiring_and_junctions(cell):
    print(f"{cell}: wiring capacitors and junction areas against Magic's netlist")
    extracted, merged = built(cell)
    wiring = [(device.name, *device.nodes, device.value) for device in extracted if device.kind == "C"]
    assert wiring
    assert sorted(wiring) == sorted((device.name, *device.nodes, device.value) for device in merged if device.kind == "C")

    totals = []
    for devices in (extracted, merged):
        area = defaultdict(float)
        for device in devices:
            if device.is_mos and device.nodes[0] != device.nodes[2]:
                area[device.nodes[0]] += device.count * device.numbers["ad"]
                area[device.nodes[2]] += device.count * device.numbers["as"]
        totals.append(area)
    assert totals[1].keys() == totals[0].keys()
    for node, total in totals[0].items():
        assert totals[1][node] == pytest.approx(total, rel=1e-6, abs=0), node


# Hand-written netlists
def test_fingers_merge_with_areas_on_their_nodes(tmp_path, capsys):
    print("three fingers, one swapped, a narrower one and two dummies")
    target = tmp_path / "pair.spice"
    assert merge.main(["merge.py", str(CASES / "merge_fingers.spice"), str(target)]) == 0
    output = capsys.readouterr().out
    assert "6 fingers in, 2 devices out, 2 shorted dummies dropped, 2 wiring capacitors kept" in output
    assert "warning: dropped X4 loaded OUT" in output
    assert "X3" not in output

    devices = {device.name: device for device in instances(target)}
    assert sorted(devices) == ["Cw0", "Cw1", "X0", "X5", "X6"]
    wide = devices["X0"]
    assert wide.nodes == ["OUT", "IN", "TAIL", "VSS"] and wide.count == 3
    assert wide.numbers["ad"] == pytest.approx(2.5e-12 / 3, rel=1e-6, abs=0)
    assert wide.numbers["as"] == pytest.approx(7e-12 / 3, rel=1e-6, abs=0)
    assert wide.numbers["pd"] == pytest.approx(11e-6 / 3, rel=1e-6, abs=0)
    assert wide.numbers["ps"] == pytest.approx(22e-6 / 3, rel=1e-6, abs=0)
    assert wide.numbers["w"] == pytest.approx(2e-6, rel=1e-6, abs=0) and devices["X5"].count == 1
    assert devices["X6"].numbers["m"] == 2
    assert target.read_text().split("\n")[:3] == [
        "* pair, written by hand in the form of Magic's extraction",
        "* parallel fingers merged and shorted dummies dropped by layout/merge.py",
        ".subckt pair IN OUT TAIL VDD VSS",
    ]


@pytest.mark.parametrize("case, message", [
    ("merge_garbled.spice", "line 4: a transistor needs four nodes"),
    ("merge_dummies.spice", "no transistor is left to write"),
    ("merge_missing.spice", "no such file"),
])
def test_bad_netlist_fails(tmp_path, capsys, case, message):
    print(f"{case} must fail")
    target = tmp_path / "pair.spice"
    assert merge.main(["merge.py", str(CASES / case), str(target)]) == 1
    assert message in capsys.readouterr().err
    assert not target.exists()


def test_garbled_netlist_stops_the_script():
    print("merge.py on a garbled netlist exits non-zero")
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(CASES / "merge_garbled.spice"),
                          "/dev/null"], capture_output=True, text=True)
    assert run.returncode == 1
    assert "sg13_lv_nmos" in run.stderr and not run.stdout
