"""Short tests of the datasheet's table writer (doc/datasheet_table.py) on values typed in
here: the worst mismatch sample picked in both orders, a missing row or a garbled value
failing, the model's terms read from its log."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
spec = importlib.util.spec_from_file_location("dt", os.path.join(ROOT, "doc", "datasheet_table.py"))
dt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dt)


def values(tmp_path, rows):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{r},{w},{v},{u},{n}\n" for r, w, v, u, n in rows))
    return dt.read_values([str(p)])


def full(tmp_path, extra=()):
    rows = []
    for name, _, _, bench, _ in dt.ROWS:
        for c in dt.CORNERS:
            rows.append((name, c, 1.0, "x", "extracted"))
    return values(tmp_path, rows + list(extra))


def line_of(text, words):
    return next(l for l in text.splitlines() if l.startswith(f"| {words}"))


def test_worst_sample_in_both_orders(tmp_path):
    # dc_err_mismatch: larger is worse; model_sndr: smaller is worse
    for order in ((2.1, 3.9), (3.9, 2.1)):
        v = full(tmp_path, [("dc_err_mismatch", "s1", order[0], "LSB", "extracted"),
                            ("dc_err_mismatch", "s2", order[1], "LSB", "extracted"),
                            ("model_sndr", "s1", 75.0 if order[0] < 3 else 76.5, "dB", "schematic"),
                            ("model_sndr", "s2", 76.5 if order[0] < 3 else 75.0, "dB", "schematic")])
        t = dt.table(v, "run T")
        assert "| 3.9 (s" in line_of(t, "the same over 5 mismatch samples")
        assert "| 75 (s" in line_of(t, "SNDR, OSR 10")


def test_offset_worst_by_magnitude(tmp_path):
    v = full(tmp_path, [("offset", "s1", 5.0, "LSB", "extracted"),
                        ("offset", "s2", -12.6, "LSB", "extracted")])
    assert "| -12.6 (s2)" in line_of(dt.table(v, "run T"), "offset, untrimmed")


def test_missing_row_or_garbled_value_fails(tmp_path):
    v = values(tmp_path, [("model_sndr", "tt", 75.0, "dB", "schematic")])
    with pytest.raises(dt.TableError):
        dt.table(v, "run T")
    p = tmp_path / "bad.csv"
    p.write_text("row,where,value,unit,netlist\nmodel_sndr,tt,seventy,dB,schematic\n")
    with pytest.raises(dt.TableError):
        dt.read_values([str(p)])
    with pytest.raises(dt.TableError):
        dt.read_values([str(tmp_path / "absent.csv")])


def test_model_terms_read_from_its_log(tmp_path):
    for c in dt.CORNERS:
        d = tmp_path / "model" / c
        d.mkdir(parents=True)
        figs = {f"n_{k}_uv": 10.0 + i for i, (k, _, _) in enumerate(dt.NOISE)}
        figs.update(n_total_uv=80.0, sndr_budget_db=75.9, sndr_db=75.7, sndr_unshaped_db=71.9)
        (d / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()))
    t = dt.noise_table(str(tmp_path), "run T")
    assert "| 10.0 | 10.0 | 10.0 | 10.0 |" in line_of(t, "quantisation")
    assert "| 80.0 |" in line_of(t, "total")
    os.remove(tmp_path / "model" / "ff_hot" / "command.log")
    with pytest.raises(dt.TableError):
        dt.noise_table(str(tmp_path), "run T")
