from pathlib import Path

import pytest

import trim

CASES = Path(__file__).resolve().parent / "cases"
CODES = [0, 63] + list(range(24, 41))


def linear(lsb=0.0032, offset=0.0, codes=CODES):
    return {code: offset + (code - 31.5) * lsb for code in codes}


def write(path, outputs):
    rows = [" code            output"] + [f" {code:.8e}  {value:.8e}" for code, value in outputs.items()]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_ideal_trim_gives_its_span_lsb_and_no_dnl():
    print("ideal 3.2 mV trim")
    span, lsb, step, dnl = trim.figures(linear(offset=0.011))
    assert lsb == pytest.approx(0.0032, rel=1e-9)
    assert span == pytest.approx(31 * 0.0032, rel=1e-9)
    assert step == pytest.approx(0.0032, rel=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


def test_span_is_the_smaller_half_in_either_order():
    print("half-spans about code 32")
    short_top = linear()
    short_top[63] -= 0.010
    short_bottom = linear()
    short_bottom[0] += 0.010
    assert trim.figures(short_top)[0] == pytest.approx(31 * 0.0032 - 0.010, rel=1e-9)
    assert trim.figures(short_bottom)[0] == pytest.approx(32 * 0.0032 - 0.010, rel=1e-9)


def test_major_carry_error_reads_as_dnl_and_step():
    print("0.3 LSB wide step at the major carry")
    outputs = linear()
    for code in range(32, 41):
        outputs[code] += 0.3 * 0.0032
    outputs[63] += 0.3 * 0.0032
    span, lsb, step, dnl = trim.figures(outputs)
    assert lsb == pytest.approx((63 * 0.0032 + 0.3 * 0.0032) / 63, rel=1e-9)
    assert dnl == pytest.approx(1.3 * 0.0032 / lsb - 1, rel=1e-6)
    assert step == pytest.approx(1.3 * 0.0032, rel=1e-9)


@pytest.mark.parametrize("small, large", [(25, 38), (38, 25)])
def test_worst_dnl_wins_in_either_order(small, large):
    print(f"DNL of 0.1 LSB after code {small}, -0.25 LSB after code {large}")
    outputs = linear()
    for code in range(small + 1, 41):
        outputs[code] += 0.1 * 0.0032
    for code in range(large + 1, 41):
        outputs[code] -= 0.25 * 0.0032
    assert trim.figures(outputs)[3] == pytest.approx(0.25, abs=1e-3)


def test_falling_output_fails():
    print("trim wired the wrong way round")
    outputs = {code: -value for code, value in linear().items()}
    with pytest.raises(trim.MeasurementError):
        trim.figures(outputs)


def test_bench_record_reads_and_prints(capsys):
    print("record in the bench's format")
    assert trim.main(["trim.py", str(CASES / "trim_ideal.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["span_mv"]) == pytest.approx(99.2, rel=1e-3)
    assert float(printed["lsb_mv"]) == pytest.approx(3.2, rel=1e-3)
    assert float(printed["step_max_mv"]) == pytest.approx(3.2, rel=1e-3)
    assert float(printed["dnl_lsb"]) == pytest.approx(0, abs=1e-3)


def test_garbled_record_fails():
    print("garbled record")
    assert trim.main(["trim.py", str(CASES / "trim_garbled.dat")]) == 1


def test_missing_record_fails(tmp_path):
    print("missing record")
    assert trim.main(["trim.py", str(tmp_path / "trim.dat")]) == 1


def test_missing_code_fails(tmp_path):
    print("code 33 not measured")
    outputs = linear()
    del outputs[33]
    with pytest.raises(trim.MeasurementError):
        trim.read_outputs(write(tmp_path / "trim.dat", outputs))


def test_repeated_code_and_wrong_columns_fail(tmp_path):
    print("repeated code, wrong header")
    path = write(tmp_path / "trim.dat", linear())
    path.write_text(path.read_text() + " 2.40000000e+01  0.00000000e+00\n")
    with pytest.raises(trim.MeasurementError):
        trim.read_outputs(path)
    path = write(tmp_path / "other.dat", linear())
    path.write_text(path.read_text().replace("output", "v(outap)"))
    with pytest.raises(trim.MeasurementError):
        trim.read_outputs(path)
