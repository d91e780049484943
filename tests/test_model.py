"""Known answers of the model's equations and its fit"""

import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import baytap_model as model  # noqa: E402
import fit  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ideal(**changes):
    """An ideal array: unit follower, bits of n/30 with no settling loss, no residue, 3.125 mV trim steps."""
    feedback = 30 * 5e-15
    params = model.Parameters(
        corner="tt", temp_c=27.0, vdd=1.2,
        follower_gain=1.0, follower_cubic=0.0, follower_cm_v=0.35,
        bit_gain=[bits / 30 for bits in model.BITS], tap_factor=[1.0] * 4, residue=0.0,
        offset_v=[0.0, 0.0], tap_unit_f=5e-15, trim_unit_f=2.5e-15, feedback_f=feedback,
        trim_level_v=0.1, trim_charge_lsb_c=3.125e-3 * feedback,
        amplify_noise_v=0.0, comparator_noise_v=0.0)
    return replace(params, **changes)


def test_ideal_array_gives_exact_taps():
    params = ideal()
    assert model.tap_vector(params, (15, -8, 4, -2)) == pytest.approx([0.5, -8 / 30, 4 / 30, -2 / 30], abs=1e-12)
    assert model.tap_weight(params, 0, "-0") == 0.0
    assert model.tap_errors(params) == pytest.approx(0.0, abs=1e-9)
    assert model.full_scale(params) == pytest.approx(0.5)


def test_follower_gain_and_a_short_bit_show_in_the_taps():
    params = ideal(follower_gain=0.85)
    assert model.tap_weight(params, 2, 15) == pytest.approx(0.425)
    short = ideal(bit_gain=[4 / 30, 4 / 30, 2 / 30, 1 / 30])
    # code 8 reads 4 of 15 units, normalized to a full scale of 11
    assert model.tap_errors(short) == pytest.approx(100 * abs(4 / 11 * 15 - 8) / 15, rel=1e-6)


def test_residue_adds_the_previous_output():
    params = ideal(residue=0.1)
    response = model.impulse_response(params, (15, 0, 0, 0))
    assert response[:3] == pytest.approx([0.5, 0.05, 0.005])


def test_tap_factor_scales_its_own_tap_only():
    params = ideal(tap_factor=[1.0, 1.0, 0.98, 1.0])
    taps = model.tap_vector(params, (15, 15, 15, 15))
    assert taps == pytest.approx([0.5, 0.5, 0.49, 0.5])


def test_known_offset_gives_known_spur():
    # 40 mV between the OTAs is a 20 mV tone against the 200 mV peak
    assert model.spur_dbc(0.04) == pytest.approx(-20.0)
    assert model.spur_dbc(-0.04) == pytest.approx(-20.0)
    assert model.spur_dbc(0.004) == pytest.approx(-40.0)


def test_trim_steps_and_mid_code():
    params = ideal()
    lsb = model.trim_lsb(params)
    assert lsb == pytest.approx(3.125e-3)
    assert model.trim_output(params, 32) == pytest.approx(lsb / 2)
    assert model.trim_output(params, 33) - model.trim_output(params, 32) == pytest.approx(lsb)
    assert model.trim_output(params, 63) - model.trim_output(params, 0) == pytest.approx(63 * lsb)
    with pytest.raises(model.ModelError):
        model.trim_output(params, 64)


def test_known_noise_gives_integrated_noise():
    params = ideal()
    kt = model.BOLTZMANN * 300.15
    sampled = math.sqrt(2 * kt * 60 * 5e-15) / 150e-15
    node = 150e-15 + 63 * 2.5e-15 + 55e-15
    reset = math.sqrt(2 * kt * node) / 150e-15
    assert model.output_noise_v(params) == pytest.approx(math.hypot(sampled, reset), rel=1e-9)
    louder = ideal(amplify_noise_v=300e-6)
    assert model.output_noise_v(louder) == pytest.approx(math.sqrt(sampled ** 2 + reset ** 2 + 9e-8), rel=1e-9)


@pytest.mark.parametrize("offsets, codes", [((-0.010, 0.010), (34, 28)), ((0.010, -0.010), (28, 34))])
def test_search_ends_at_the_largest_code_below_the_threshold(offsets, codes):
    params = ideal(offset_v=list(offsets))
    found = model.calibrate(params, model.nominal_draw(params), noise=False)
    assert found[:2] == codes
    residual = model.residual_offsets(params, model.nominal_draw(params), found[:2])
    assert np.all(np.abs(residual) <= model.trim_lsb(params))
    # PP high at release puts the first decision at edge 12 and READY at edge 57
    assert found[2] == 61.5


def test_search_follows_either_phase_at_release():
    params = ideal(offset_v=[-0.010, 0.010])
    first = model.calibrate(params, model.nominal_draw(params), noise=False, first_pp=1)
    second = model.calibrate(params, model.nominal_draw(params), noise=False, first_pp=0)
    assert first[:2] == second[:2] == (34, 28)
    assert (first[2], second[2]) == (61.5, 60.5)


def test_trim_moves_only_in_the_searched_otas_reset():
    params = ideal(offset_v=[-0.010, 0.010])
    for first_pp in (1, 0):
        trace = []
        model.calibrate(params, model.nominal_draw(params), noise=False, first_pp=first_pp, trace=trace)
        for cycle in range(1, len(trace)):
            pp = (first_pp + cycle) % 2
            if trace[cycle][0] != trace[cycle - 1][0]:
                assert pp == 1, f"code A changed for period {cycle}, which OTA A does not amplify"
            if trace[cycle][1] != trace[cycle - 1][1]:
                assert pp == 0, f"code B changed for period {cycle}, which OTA B does not amplify"
        changes = [cycle for cycle in range(1, len(trace)) if trace[cycle] != trace[cycle - 1]]
        assert len(changes) == 12
        assert changes[1] - changes[0] == 2


def test_comparator_offset_is_common_to_both_otas():
    params = ideal(offset_v=[-0.010, 0.010], comparator_offset_v=0.0066)
    sample = model.nominal_draw(params)
    codes = model.calibrate(params, sample, noise=False)
    residual = model.residual_offsets(params, sample, codes[:2])
    assert abs(residual[0] - residual[1]) <= model.trim_lsb(params)
    assert residual.mean() == pytest.approx(0.0066, abs=model.trim_lsb(params))
    opposite = replace(params, comparator_offset_v=-0.0066)
    sample = model.nominal_draw(opposite)
    codes = model.calibrate(opposite, sample, noise=False)
    residual = model.residual_offsets(opposite, sample, codes[:2])
    assert abs(residual[0] - residual[1]) <= model.trim_lsb(params)
    assert residual.mean() == pytest.approx(-0.0066, abs=model.trim_lsb(params))


class ForcedStrobes:
    """Stands in for the noise source: every third strobe the search can read is forced,
    alternately high and low, as the trace bench does with +disturb=1."""

    def __init__(self):
        self.strobes = 0

    def normal(self, mean, sigma):
        index = self.strobes
        self.strobes += 1
        if index % 3 != 1:
            return 0.0
        return 10.0 if (index // 3) % 2 == 0 else -10.0


@pytest.fixture(scope="module")
def trace_bench(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is needed to run the calibration logic"
    binary = tmp_path_factory.mktemp("cal_sar") / "trace.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "cal_sar_trace.sv"),
                            str(ROOT / "rtl" / "cal_sar.sv")], capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    return binary


def run_trace_bench(binary, offsets_uv, first_pp, disturb):
    """Codes of every period, the DONE time in cycles from release and the final codes, from Icarus."""
    run = subprocess.run(["vvp", "-n", str(binary), f"+offset_a={offsets_uv[0]}", f"+offset_b={offsets_uv[1]}",
                          f"+first_pp={first_pp}", f"+disturb={disturb}"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = [line.split() for line in run.stdout.splitlines()]
    assert ["release", "pp", str(first_pp)] in lines, run.stdout
    trace = [(int(fields[2]), int(fields[3])) for fields in lines if fields and fields[0] == "cycle"]
    assert [int(fields[1]) for fields in lines if fields and fields[0] == "cycle"] == list(range(len(trace)))
    done = [float(fields[1]) for fields in lines if fields and fields[0] == "done"]
    codes = [(int(fields[1]), int(fields[2])) for fields in lines if fields and fields[0] == "codes"]
    assert len(done) == 1 and len(codes) == 1, run.stdout
    return trace, done[0], codes[0]


@pytest.mark.parametrize("first_pp", [1, 0])
@pytest.mark.parametrize("offsets_uv, codes", [
    ((12000, -23000), (27, 38)),
    ((-47300, 3100), (46, 30)),
    ((-1562, -1563), (31, 32)),
    ((120000, -120000), (0, 63)),
    ((-96000, 97000), (62, 0)),
    ((12000, -23000), None),
    ((-1562, 3100), None),
])
def test_search_follows_the_logic_cycle_by_cycle(trace_bench, offsets_uv, codes, first_pp):
    disturb = int(codes is None)
    bench_trace, bench_done, bench_codes = run_trace_bench(trace_bench, offsets_uv, first_pp, disturb)
    print(f"offsets {offsets_uv} uV, PP {first_pp} at release: Icarus {bench_codes} at {bench_done} cycles")

    params = ideal(offset_v=[offset * 1e-6 for offset in offsets_uv])
    trace = []
    found = model.calibrate(params, model.nominal_draw(params), rng=ForcedStrobes() if disturb else None,
                            noise=bool(disturb), first_pp=first_pp, trace=trace)
    print(f"  model {found[:2]} at {found[2]} cycles")

    assert len(trace) == len(bench_trace)
    for cycle, (ours, theirs) in enumerate(zip(trace, bench_trace)):
        assert ours == theirs, f"period {cycle}: model {ours}, logic {theirs}"
    assert found[:2] == bench_codes
    assert found[2] == pytest.approx(bench_done, abs=0.01)
    assert found[2] == (61.5 if first_pp else 60.5)
    if codes is not None:
        assert bench_codes == codes


def test_spectrum_of_a_cubic_follower():
    # a3 x^3 gives a third harmonic of a3 A^3 / 4 and takes 3 a3 A^3 / 4 off the carrier
    params = ideal(follower_cubic=-0.5)
    freq, dbc, carrier = model.spectrum(params, (15, 0, 0, 0), model.nominal_draw(params), cycles=101, length=1000)
    amplitude = 0.2 / 0.5
    third = 0.5 * amplitude ** 3 / 4
    expected = 20 * math.log10(third / (amplitude - 3 * third))
    assert dbc[3 * carrier] == pytest.approx(expected, abs=0.3)
    assert model.sfdr_db(dbc, carrier) == pytest.approx(-expected, abs=0.3)


def test_offset_difference_shows_at_half_the_sample_rate():
    params = ideal(offset_v=[0.002, -0.002])
    freq, dbc, carrier = model.spectrum(params, (15, 0, 0, 0), model.nominal_draw(params), cycles=101, length=1000)
    assert freq[-1] == pytest.approx(100e6)
    assert dbc[-1] == pytest.approx(20 * math.log10(0.002 / 0.2), abs=0.05)


def test_figures_are_read_and_garbled_ones_fail():
    figures = fit.read_figures("title\ngain = 0.85\nnoise_uv = 1.4e2\n  dm_dc               =  2.548381e+01\n")
    assert figures == {"gain": 0.85, "noise_uv": 140.0, "dm_dc": pytest.approx(25.48381)}
    with pytest.raises(fit.FitError):
        fit.read_figures("gain = 0.8.5\n")
    with pytest.raises(fit.FitError):
        fit.figure({"loop": {}}, "loop", "dm_dc")


def test_follower_fit_known_answer_and_short_record():
    times = np.arange(0, 320e-9, 0.5e-9)
    levels = np.full(times.shape, -0.24)
    for step, end in enumerate(fit.FOLLOWER_LEVELS_NS):
        levels[times > (end - 7.5) * 1e-9] = -0.24 + 0.06 * step
    out = 0.85 * levels - 0.3 * levels ** 3 + 0.002
    table = np.column_stack([times, levels, out, np.full(times.shape, 0.35)])
    a1, a3, cm = fit.follower_fit(table)
    assert a1 == pytest.approx(0.85, rel=1e-6)
    assert a3 == pytest.approx(-0.3, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.follower_fit(table[times < 300e-9])
    with pytest.raises(fit.FitError):
        fit.follower_fit(np.column_stack([times, levels, 2 * levels, levels]))


def synthetic_path(bits, tap_factor, residue, offsets, height=0.17, sets=((8, 4, 2, 1), (4, 2, 1, 8))):
    """Held outputs of the path run's schedule from known bit gains, as the ADC columns hold them."""
    import stimulus
    count = len(sets)
    periods = stimulus.last_period(count) + 3
    drive = np.zeros(periods)
    for index in range(count):
        drive[stimulus.impulse_period(index)] = height
        drive[stimulus.impulse_period(index) + stimulus.PAIR_GAP] = -height
    output = np.zeros(periods)
    for n in range(periods):
        total = offsets[n % 2]
        for tap in range(4):
            m = n - 1 - tap
            if m >= 0 and drive[m]:
                code = sets[stimulus.code_set(m, count)][tap]
                magnitude = [code >> shift & 1 for shift in (3, 2, 1, 0)]
                total += tap_factor[tap] * np.dot(magnitude, bits) * drive[m]
        output[n] = total + (residue * (output[n - 1] - offsets[(n - 1) % 2]) if n else 0)
    times = np.arange(0, (periods + 1) * 5e-9, 0.25e-9)
    period_of = np.floor((times * 1e9 - 0.5) / 5).astype(int) - 1
    held = np.where(period_of >= 0, output[np.clip(period_of, 0, periods - 1)], 0)
    acquiring = np.floor((times * 1e9 - 0.5) / 5).astype(int)
    buffer = np.where(acquiring >= 0, drive[np.clip(acquiring, 0, periods - 1)], 0)
    return np.column_stack([times, held / 2, -held / 2, held / 2, -held / 2, buffer]), sets


def test_path_fit_recovers_known_bits_residue_and_offsets():
    bits = [0.26, 0.131, 0.066, 0.0327]
    factors = [1.01, 1.0, 0.99, 1.0]
    table, sets = synthetic_path(bits, factors, 0.004, (0.002, -0.003))
    found_bits, found_factors, residue, offsets, gain = fit.path_fit(table, list(sets))
    scale = np.prod(factors) ** 0.25
    assert np.array(found_bits) == pytest.approx(np.array(bits) * scale, rel=2e-3)
    assert np.array(found_factors) == pytest.approx(np.array(factors) / scale, rel=2e-3)
    assert residue == pytest.approx(0.004, abs=2e-4)
    assert offsets == pytest.approx([0.002, -0.003], abs=1e-6)
    assert gain == pytest.approx(0.17 / 0.2)


def test_path_fit_fails_on_a_dead_or_short_record():
    table, sets = synthetic_path([0.26, 0.131, 0.066, 0.0327], [1] * 4, 0.0, (0, 0))
    dead = table.copy()
    dead[:, 5] = 0
    with pytest.raises(fit.FitError):
        fit.path_fit(dead, list(sets))
    import weights
    with pytest.raises(weights.MeasurementError):
        fit.path_fit(table[table[:, 0] < 300e-9], list(sets))


def test_path_sets_that_leave_taps_and_bits_tied_fail():
    table, sets = synthetic_path([0.26, 0.131, 0.066, 0.0327], [1] * 4, 0.0, (0, 0), sets=((8, 4, 2, 1), (1, 2, 4, 8)))
    with pytest.raises(fit.FitError):
        fit.path_fit(table, list(sets))


def test_yield_summary_counts_the_share_at_the_limit():
    import calibration_yield
    spurs = np.array([-50.0, -45.0, -38.0, -37.9, -60.0])
    found = calibration_yield.summary(spurs, np.array([True, True, True, True, False]))
    assert found["share_pct"] == pytest.approx(80.0)
    assert found["spur_dbc"]["worst"] == pytest.approx(-37.9)
    assert found["spur_dbc"]["median"] == pytest.approx(-45.0)
    assert found["in_span_pct"] == pytest.approx(80.0)
    reordered = calibration_yield.summary(spurs[::-1], np.ones(5, dtype=bool))
    assert reordered["spur_dbc"]["worst"] == pytest.approx(-37.9)


def test_yield_draws_are_fixed_and_a_garbled_fit_fails(tmp_path):
    import calibration_yield
    import report
    params = ideal(offset_sigma_v=0.017, amplify_noise_v=300e-6, comparator_noise_v=100e-6)
    first = calibration_yield.spur_distribution(params, 20)[0]
    second = calibration_yield.spur_distribution(params, 20)[0]
    assert np.array_equal(first, second)
    broken = tmp_path / "fit.json"
    broken.write_text('{"corner": "tt", "follower_gain": "high"')
    with pytest.raises(ValueError):
        report.load(broken)
    assert calibration_yield.main(["yield", str(tmp_path / "out.json"), str(broken)]) == 1
