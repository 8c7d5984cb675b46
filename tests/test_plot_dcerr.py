"""Short tests of the DC error plot (doc/plot_dcerr.py), on tests/cases/convert_codes.log
copied into a run's folder tree in a temporary directory."""
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "doc", "plot_dcerr.py")
CASE = os.path.join(HERE, "cases", "convert_codes.log")
spec = importlib.util.spec_from_file_location("plot_dcerr", SCRIPT)
pd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pd)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def tree(tmp_path, corners=CORNERS, name="run.log", text=None):
    base = tmp_path / "spec" / "convert"
    for corner in corners:
        (base / corner).mkdir(parents=True)
        if text is None:
            shutil.copy(CASE, base / corner / name)
        else:
            (base / corner / name).write_text(text)
    return base


def case_text():
    with open(CASE) as f:
        return f.read()


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True,
                          text=True, timeout=120)


def test_locked_corners_read():
    assert pd.locked_corners() == CORNERS


def test_case_errors_known(tmp_path):
    base = tree(tmp_path)
    errs = pd.corner_errors(str(base), CORNERS)
    assert list(errs) == CORNERS
    series = errs["tt"]
    assert [v for v, _ in series] == sorted(v for v, _ in series)
    by_vin = dict(series)
    assert 1.4 <= by_vin[0.0006] <= 2.6             # input 5: 2 LSB high, not 1 or 4
    assert all(abs(e) <= 1.0 for v, e in series if v != 0.0006)
    assert by_vin[-0.9301] == pytest.approx(0.0, abs=1e-9)   # the endpoints are the line


@pytest.mark.parametrize("line,low", [("code_3 = 1534", "code_3 = 1531"),
                                      ("code_7 = 3069", "code_7 = 3066")])
def test_worst_per_corner_in_both_orders(tmp_path, line, low):
    """A 3 LSB low input before, then after, the +2 LSB of input 5."""
    base = tree(tmp_path, ["tt"])
    (base / "ss_cold").mkdir()
    (base / "ss_cold" / "run.log").write_text(case_text().replace(line, low))
    r = run("--spec", base, "--corners", "tt,ss_cold", "--out", tmp_path / "a.png")
    assert r.returncode == 0, r.stderr
    out = dict(line.split(" = ") for line in r.stdout.splitlines() if " = " in line)
    assert 1.4 <= float(out["err_lsb_tt"]) <= 2.6
    assert 2.4 <= float(out["err_lsb_ss_cold"]) <= 3.6        # |-3| beats +2


def test_command_log_taken_when_run_log_has_none(tmp_path):
    base = tree(tmp_path, name="command.log")
    for corner in CORNERS:
        (base / corner / "run.log").write_text("Circuit: * convert\nno codes here\n")
    errs = pd.corner_errors(str(base), CORNERS)
    assert 1.4 <= max(abs(e) for _, e in errs["ff_hot"]) <= 2.6


def test_logs_that_disagree_fail(tmp_path):
    base = tree(tmp_path)
    (base / "tt" / "command.log").write_text(case_text().replace("code_8 = 3910", "code_8 = 3900"))
    with pytest.raises(pd.PlotError):
        pd.corner_errors(str(base), CORNERS)


def test_png_written(tmp_path):
    base = tree(tmp_path)
    out = tmp_path / "dcerr.png"
    r = run("--spec", base, "--out", out)
    assert r.returncode == 0, r.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    for corner in CORNERS:
        assert f"err_lsb_{corner} = " in r.stdout


def test_missing_corner_folder_fails(tmp_path):
    base = tree(tmp_path, ["tt", "ss_cold", "ff_hot"])
    out = tmp_path / "dcerr.png"
    r = run("--spec", base, "--out", out)
    assert r.returncode != 0 and "ss_hot" in r.stderr
    assert "err_lsb" not in r.stdout and not out.exists()


def test_log_without_codes_fails(tmp_path):
    base = tree(tmp_path)
    (base / "ss_hot" / "run.log").write_text("Circuit: * convert\nno codes here\n")
    out = tmp_path / "dcerr.png"
    r = run("--spec", base, "--out", out)
    assert r.returncode != 0 and not out.exists()


def test_garbled_code_fails(tmp_path):
    base = tree(tmp_path)
    (base / "tt" / "run.log").write_text(case_text().replace("code_2 = 1021", "code_2 = 1x21"))
    with pytest.raises(pd.PlotError):
        pd.corner_errors(str(base), CORNERS)


def test_missing_spec_folder_fails(tmp_path):
    r = run("--spec", tmp_path / "none", "--out", tmp_path / "x.png")
    assert r.returncode != 0
