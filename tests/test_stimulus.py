import re
from pathlib import Path

import pytest

import stimulus

TB = Path(__file__).resolve().parents[1] / "tb"
CM = 0.85

# Schedules typed from the bench plan: + impulses, each - impulse 10 periods later, and the record's end
TAPS_PLUS = [44, 49, 66, 71, 88, 93, 110, 115, 132, 137]
FULL_PLUS = [44, 49, 66, 71, 88, 93, 110, 115, 132, 137, 154, 159, 176, 181, 198, 203, 220]
TAPS_STOP_NS = 762.5
FULL_STOP_NS = 1177.5

LEVEL = re.compile(r"^(?:(-?[\d.]+)|\{vdd\}|\{vdd\*\((\d)\*\(1-code_half\)\+(\d)\*code_half\)\})$")


def level(text, half):
    """Value of a PWL level with vdd = 1."""
    match = LEVEL.match(text)
    if not match:
        raise AssertionError(f"unknown PWL level {text!r}")
    if match.group(1) is not None:
        return float(match.group(1))
    if match.group(2) is None:
        return 1.0
    return float(match.group(3) if half else match.group(2))


def sources(name, half=0):
    """PWL points (ns, V) of every source of a committed stimulus file, and its tstop."""
    found, stop = {}, None
    for line in (TB / name).read_text().split("\n"):
        if line.startswith(".param tstop="):
            stop = float(line.split("=")[1].rstrip("n"))
        match = re.match(r"^(v\w+) \w+ 0 pwl\((.*)\)$", line)
        if not match:
            continue
        words = match.group(2).split()
        assert len(words) % 2 == 0, f"{match.group(1)}: odd number of PWL words"
        times = [float(word.rstrip("n")) for word in words[0::2]]
        assert all(word.endswith("n") for word in words[0::2]), f"{match.group(1)}: a time without its unit"
        found[match.group(1)] = list(zip(times, (level(word, half) for word in words[1::2])))
    return found, stop


def at(points, time):
    """PWL value at a time in ns."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def edges(points):
    """Start times of every ramp between two different levels."""
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def code(found, tap, time):
    """Signed code that the bit sources hold at a time."""
    bits = [round(at(found[f"vc{tap}{name}"], time)) for name in ("s", "m3", "m2", "m1", "m0")]
    magnitude = 8 * bits[1] + 4 * bits[2] + 2 * bits[3] + bits[4]
    return "-0" if bits[0] and not magnitude else (-magnitude if bits[0] else magnitude)


def acquired(found, tap, period):
    """Code at the end of a period's acquisition, just before its sampling edge."""
    return code(found, tap, (period + 1) * stimulus.PERIOD_NS - 0.05)


CASES = [
    ("taps_stim.inc", 0, TAPS_PLUS, TAPS_STOP_NS, stimulus.CORNER_SETS),
    ("taps_full_stim.inc", 0, FULL_PLUS, FULL_STOP_NS, stimulus.full_sets(0)),
    ("taps_full_stim.inc", 1, FULL_PLUS, FULL_STOP_NS, stimulus.full_sets(1)),
]


@pytest.mark.parametrize("name", ["taps_stim.inc", "taps_full_stim.inc"])
def test_pwl_times_rise_in_every_source(name):
    found, stop = sources(name)
    assert len(found) == 4 * 5 + 2
    for source, points in found.items():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), f"{name} {source}: times do not rise"
        assert times[-1] < stop, f"{name} {source}: a point after the record's end"


@pytest.mark.parametrize("name, half, plus, stop, sets", CASES)
def test_impulses_sit_where_the_schedule_puts_them(name, half, plus, stop, sets):
    found, record_end = sources(name, half)
    assert record_end == pytest.approx(stop, abs=1e-6)
    assert len(plus) == len(sets)
    for side, sign in (("vinp", 1), ("vinn", -1)):
        points = found[side]
        rises = [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == pytest.approx(CM) and sign * (v1 - v0) > 0]
        falls = [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == pytest.approx(CM) and sign * (v1 - v0) < 0]
        assert rises == pytest.approx([5 * period + 0.5 for period in plus], abs=1e-6)
        assert falls == pytest.approx([5 * (period + 10) + 0.5 for period in plus], abs=1e-6)
        for period in plus:
            assert at(points, 5 * period + 3) == pytest.approx(CM + sign * 0.1, abs=1e-9)
            assert at(points, 5 * period + 10 * 5 + 3) == pytest.approx(CM - sign * 0.1, abs=1e-9)
            assert at(points, 5 * period - 2) == pytest.approx(CM, abs=1e-9)
            assert at(points, 5 * period + 8) == pytest.approx(CM, abs=1e-9)


@pytest.mark.parametrize("name, half, plus, stop, sets", CASES)
def test_each_impulse_is_acquired_with_its_codes(name, half, plus, stop, sets):
    found, _ = sources(name, half)
    for period, codes in zip(plus, sets):
        for tap, expected in enumerate(codes):
            assert acquired(found, tap, period) == expected
            assert acquired(found, tap, period + 10) == expected


@pytest.mark.parametrize("name, half, plus, stop, sets", CASES)
def test_codes_repeat_around_both_halves_of_a_pair(name, half, plus, stop, sets):
    found, _ = sources(name, half)
    for period in plus:
        for tap in range(stimulus.TAPS):
            for shift in range(-3, 4):
                assert acquired(found, tap, period + shift) == acquired(found, tap, period + 10 + shift)


@pytest.mark.parametrize("name", ["taps_stim.inc", "taps_full_stim.inc"])
@pytest.mark.parametrize("half", [0, 1])
def test_code_edges_fall_inside_zero_input_periods(name, half):
    found, _ = sources(name, half)
    plus = TAPS_PLUS if name == "taps_stim.inc" else FULL_PLUS
    impulses = set(plus) | {period + 10 for period in plus}
    for source, points in found.items():
        if not source.startswith("vc"):
            continue
        for time in edges(points):
            period, offset = divmod(time, 5)
            assert offset == pytest.approx(1.0, abs=1e-6), f"{source}: edge at {time} ns"
            assert int(period) not in impulses and int(period) - 1 not in impulses


def test_known_code_set_in_the_corner_stimulus():
    found, _ = sources("taps_stim.inc")
    assert [acquired(found, tap, 93) for tap in range(4)] == [7, -11, 13, -14]
    assert [acquired(found, tap, 110) for tap in range(4)] == [-7, 11, -13, 14]
    assert [acquired(found, tap, 44) for tap in range(4)] == [15, 15, 15, 15]
    assert [acquired(found, tap, 54) for tap in range(4)] == [15, 15, 15, 15]
    assert [acquired(found, tap, 49) for tap in range(4)] == [8, -4, 2, -1]


def test_negative_zero_reaches_the_last_set():
    found, _ = sources("taps_full_stim.inc", 1)
    assert [acquired(found, tap, 220) for tap in range(4)] == ["-0"] * 4
    found, _ = sources("taps_full_stim.inc", 0)
    assert [acquired(found, tap, 220) for tap in range(4)] == [stimulus.value(code) for code in stimulus.rotation(15)]


def test_schedule_matches_the_typed_periods():
    assert [stimulus.impulse_period(index) for index in range(17)] == FULL_PLUS
    assert stimulus.stop_ns(10) == TAPS_STOP_NS
    assert stimulus.stop_ns(17) == FULL_STOP_NS


def test_full_sweep_covers_every_code_of_every_tap():
    seen = {tap: set() for tap in range(stimulus.TAPS)}
    for half in (0, 1):
        for codes in stimulus.full_sets(half):
            for tap, code_ in enumerate(codes):
                seen[tap].add(stimulus.value(code_))
    assert all(seen[tap] == set(range(-15, 16)) for tap in seen)


def test_sets_visit_every_slot_and_both_otas():
    for sets in (stimulus.CORNER_SETS, stimulus.full_sets(0), stimulus.full_sets(1)):
        residues = {stimulus.impulse_period(index) % 10 for index in range(len(sets))}
        assert residues == set(range(10))


def test_responses_of_different_impulses_never_share_a_period():
    for count in (2, 10, 17):
        read = [period for row in stimulus.samples([(1,) * 4] * count) for period in row[3:]]
        assert len(read) == len(set(read))


def test_sim_stimulus_holds_full_scale_then_the_codes(tmp_path):
    path = tmp_path / "sim_stim.inc"
    assert stimulus.main(["stimulus.py", "--sim", "15", "-8", "-0", "3", str(path)]) == 0
    text = path.read_text()
    found = {}
    for line in text.split("\n"):
        match = re.match(r"^(v\w+) \w+ 0 pwl\((.*)\)$", line)
        if match:
            words = match.group(2).split()
            found[match.group(1)] = list(zip((float(w.rstrip("n")) for w in words[0::2]), (level(w, 0) for w in words[1::2])))
    assert [acquired(found, tap, 44) for tap in range(4)] == [15] * 4
    assert [acquired(found, tap, 49) for tap in range(4)] == [15, -8, "-0", 3]
    assert [acquired(found, tap, 59) for tap in range(4)] == [15, -8, "-0", 3]
    assert ".param tstop=322.5n" in text


@pytest.mark.parametrize("codes", [["16", "0", "0", "0"], ["1", "2", "x", "3"]])
def test_sim_stimulus_rejects_bad_codes(tmp_path, codes):
    with pytest.raises(ValueError):
        stimulus.main(["stimulus.py", "--sim", *codes, str(tmp_path / "sim_stim.inc")])


def test_committed_stimulus_is_current(tmp_path):
    assert stimulus.main(["stimulus.py", str(tmp_path)]) == 0
    for name in ("taps_full_stim.inc", "taps_stim.inc"):
        assert (tmp_path / name).read_text() == (TB / name).read_text()


@pytest.mark.parametrize("deck", ["taps.sp", "taps_full.sp", "sim.sp"])
def test_decks_end_at_the_last_held_sample_with_the_largest_step(deck):
    lines = (TB / deck).read_text().split("\n")
    assert [line for line in lines if line.startswith(".tran")] == [".tran 50p {tstop} 0 0.5n uic"]


def test_power_window_lies_inside_the_taps_record():
    found, stop = sources("taps_stim.inc")
    text = (TB / "taps.sp").read_text()
    match = re.search(r"^meas tran power_w avg supply_w from=([\d.]+)n to=([\d.]+)n$", text, re.M)
    assert match, "taps.sp has no power window"
    start, end = float(match.group(1)), float(match.group(2))
    assert 5 * TAPS_PLUS[0] <= start < end <= stop
    assert (end - start) % 50 == 0
