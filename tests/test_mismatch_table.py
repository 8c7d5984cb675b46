"""Short tests of the 20-sample record's table writer (doc/mismatch_table.py) on values
typed in here: the counts within 3 and 2 LSB, a miss marked, the worst sample picked in both
orders and by magnitude, a missing row or sample and a garbled value failing."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
spec = importlib.util.spec_from_file_location("mt", os.path.join(ROOT, "doc", "mismatch_table.py"))
mt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mt)


def csv_of(tmp_path, rows, name="values.csv"):
    p = tmp_path / name
    p.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{r},{w},{v},x,extracted\n" for r, w, v in rows))
    return str(p)


def record(dc, offset=(0.5, -0.5, 0.2)):
    rows = []
    for n, v in enumerate(dc, 1):
        w = f"tt_sample_{n}"
        rows += [("dc_err_mismatch", w, v), ("offset_mismatch", w, offset[n - 1]),
                 ("az_first", w, 10.0), ("az_rest", w, 12.0), ("az_same", w, 3.0),
                 ("model_agree_mismatch", w, 1), ("wake_code", w, 0)]
    return rows


def test_counts_and_miss_marked(tmp_path):
    v = mt.read_values(csv_of(tmp_path, record((1.5, 3.2, 2.4))))
    t = mt.samples_table(v, "run M")
    assert "within 3 LSB: 2 of 3 samples; within 2 LSB: 1 of 3" in t
    assert "| 2 | **3.20** |" in t
    assert "Misses: dc_err_mismatch at sample 2." in t


def test_worst_in_both_orders_and_by_magnitude(tmp_path):
    for dc, want in (((1.1, 2.9, 0.4), "2.90 (2)"), ((2.9, 1.1, 0.4), "2.90 (1)")):
        v = mt.read_values(csv_of(tmp_path, record(dc)))
        assert f"| worst (sample) | {want} |" in mt.samples_table(v, "run M")
    # offset: -3.5 beats +2.0 by magnitude, and a miss beyond -4 is marked
    v = mt.read_values(csv_of(tmp_path, record((1, 1, 1), offset=(2.0, -3.5, 1.0))))
    assert "| -3.50 (2) |" in mt.samples_table(v, "run M")
    v = mt.read_values(csv_of(tmp_path, record((1, 1, 1), offset=(2.0, -4.5, 1.0))))
    assert "**-4.50**" in mt.samples_table(v, "run M")


def test_reverse_against_the_bench_order(tmp_path):
    rev = mt.read_values(csv_of(tmp_path, [("dc_err_reverse", "tt", 2.0),
                                            ("dc_err_reverse", "tt_sample_1", 1.0)], "r.csv"))
    t = mt.reverse_table(rev, {"tt_sample_1": 1.5}, 0.66, "run M")
    assert "| tt | 0.66 | 2.00 | +1.34 |" in t
    assert "| sample 1 | 1.50 | 1.00 | -0.50 |" in t
    with pytest.raises(mt.TableError):
        mt.reverse_table(rev, {}, 0.66, "run M")
    # tt from its own row
    rev = mt.read_values(csv_of(tmp_path, [("dc_err_reverse_tt", "tt", 2.5),
                                            ("dc_err_reverse", "tt_sample_1", 1.0)], "r2.csv"))
    assert "| tt | 0.66 | 2.50 | +1.84 |" in mt.reverse_table(rev, {"tt_sample_1": 1.5}, 0.66, "m")
    rev = mt.read_values(csv_of(tmp_path, [("dc_err_reverse", "tt_sample_1", 1.0)], "r3.csv"))
    with pytest.raises(mt.TableError):
        mt.reverse_table(rev, {"tt_sample_1": 1.5}, 0.66, "m")


def test_missing_row_sample_or_garbled_value_fails(tmp_path):
    rows = [r for r in record((1, 1, 1)) if r[0] != "az_same"]
    with pytest.raises(mt.TableError):
        mt.samples_table(mt.read_values(csv_of(tmp_path, rows)), "run M")
    rows = [r for r in record((1, 1, 1)) if not (r[0] == "wake_code" and r[1] == "tt_sample_3")]
    with pytest.raises(mt.TableError):
        mt.samples_table(mt.read_values(csv_of(tmp_path, rows)), "run M")
    p = tmp_path / "bad.csv"
    p.write_text("row,where,value,unit,netlist\ndc_err_mismatch,tt_sample_1,1.2x,LSB,e\n")
    with pytest.raises(mt.TableError):
        mt.read_values(str(p))


def test_samples_as_signoff_names_them(tmp_path):
    rows = [(r, w.replace("_", " "), v) for r, w, v in record((1.0, 2.5, 0.5))]
    t = mt.samples_table(mt.read_values(csv_of(tmp_path, rows)), "run M")
    assert "| worst (sample) | 2.50 (2) |" in t
