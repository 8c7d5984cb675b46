"""Short tests of the DC error measurement (benches/dcerr.py)."""
import importlib.util
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
spec = importlib.util.spec_from_file_location("dcerr", os.path.join(ROOT, "benches", "dcerr.py"))
dcerr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcerr)

VINS = [-0.9301, -0.5003, -0.2498, -0.0004, 0.0006, 0.2504, 0.4997, 0.9102]
LSB = 2.0 / 4096


def ideal(v):
    """The code of an ideal 12-bit quantiser of +/-1 V."""
    return min(4095, max(0, int((v + 1.0) // LSB)))


def log(codes, vins=VINS):
    lines = ["Circuit: * convert"]
    for i, (c, v) in enumerate(zip(codes, vins), 1):
        lines.append(f"code_{i} = {c}")
        lines.append(f"vin_{i} = {v}")
    return "\n".join(lines) + "\n"


def test_ideal_codes_within_quantisation():
    err, off, gain = dcerr.measure(log([ideal(v) for v in VINS]))
    assert err <= 1.0
    assert abs(off) <= 1.0
    assert gain == pytest.approx(1.0, abs=2e-3)


def test_known_error_is_not_halved_or_doubled():
    codes = [ideal(v) for v in VINS]
    codes[3] += 5                      # 5 LSB high at -0.4 mV
    err, _, _ = dcerr.measure(log(codes))
    assert 4.0 <= err <= 6.0           # a factor of 2 either way would fail


def test_offset_sign():
    codes = [ideal(v) + 7 for v in VINS]      # every code 7 LSB high
    err, off, _ = dcerr.measure(log(codes))
    assert 6.0 <= off <= 8.0                 # positive, not -7
    assert err <= 1.0                        # a pure offset is removed


def test_gain_is_removed():
    codes = [ideal(v * 1.01) for v in VINS]   # 1 % gain error: 20 LSB at the ends
    err, _, gain = dcerr.measure(log(codes))
    assert err <= 1.0
    assert gain == pytest.approx(1.01, abs=2e-3)


@pytest.mark.parametrize("order", [(2, 5), (5, 2)])
def test_worst_picked_in_both_orders(order):
    codes = [ideal(v) for v in VINS]
    codes[order[0]] += 2
    codes[order[1]] -= 4
    err, _, _ = dcerr.measure(log(codes))
    assert 3.0 <= err <= 5.0


def test_input_order_does_not_matter():
    codes = [ideal(v) for v in VINS]
    codes[6] -= 3
    pairs = list(zip(codes, VINS))[::-1]
    err, _, _ = dcerr.measure(log([c for c, _ in pairs], [v for _, v in pairs]))
    assert 2.0 <= err <= 4.0


def test_missing_code_fails():
    text = log([ideal(v) for v in VINS]).replace("code_4 = ", "cdoe_4 = ")
    with pytest.raises(dcerr.MeasureError):
        dcerr.measure(text)


def test_garbled_value_fails():
    text = log([ideal(v) for v in VINS]).replace("code_2 = ", "code_2 = x")
    with pytest.raises(dcerr.MeasureError):
        dcerr.measure(text)


def test_repeated_entry_fails():
    text = log([ideal(v) for v in VINS]) + "code_3 = 100\n"
    with pytest.raises(dcerr.MeasureError):
        dcerr.measure(text)


def test_non_integer_code_fails():
    codes = [ideal(v) for v in VINS]
    text = log(codes).replace(f"code_5 = {codes[4]}", f"code_5 = {codes[4]}.5")
    with pytest.raises(dcerr.MeasureError):
        dcerr.measure(text)


def test_empty_log_fails_from_the_command_line(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("Circuit: * convert\nno codes here\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dcerr.py"), str(p)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "err_lsb" not in r.stdout


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dcerr.py"),
                        str(tmp_path / "none.log")], capture_output=True, text=True)
    assert r.returncode != 0


def test_case_file():
    """A log with the 8 codes of a run typed in as a case (tests/cases)."""
    with open(os.path.join(HERE, "cases", "convert_codes.log")) as f:
        err, off, _ = dcerr.measure(f.read())
    assert 1.4 <= err <= 2.6           # 2 LSB and up to half an LSB of quantisation
    assert -2.6 <= off <= -1.4
