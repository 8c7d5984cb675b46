"""Tests of flow/figures.py, the flow bench's report reader, on small reports written here
in the formats the flow writes (detailed routing's DRC report, check_antennas's report,
KLayout's report database, OpenSTA's JSON path reports, the final report_power section
and the flow's metrics)."""
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
_spec = importlib.util.spec_from_file_location("figures", os.path.join(ROOT, "flow", "figures.py"))
fig = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fig)

ROUTE_DRC = """  violation type: Short
    srcs: net:n1 net:n2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
  violation type: Metal Spacing
    srcs: net:n3
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2
  violation type: Cut Short
    srcs: net:n4
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer via
"""

ANTENNA = """Net: net12
  Pin:   _301_/A (sky130_fd_sc_hd__inv_1)
    Layer: met3
      Partial area ratio:  410.22
      Required ratio:  400.00 (Gate area) (VIOLATED)

Net: net40
  Pin:   _77_/B (sky130_fd_sc_hd__nand2_1)
    Layer: met2
      Partial area ratio:  420.00
      Required ratio:  400.00 (Gate area) (VIOLATED)

"""


def lyrdb(n):
    items = "".join(f"<item><category>'m1.2'</category><cell>adc_ctrl</cell><values>"
                    f"<value>edge-pair: ({i},0;{i},1)</value></values></item>" for i in range(n))
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><categories><category>'
            f"<name>m1.2</name></category></categories><cells/><items>{items}</items>"
            f"</report-database>")


def checks(*pairs):
    """A report_checks JSON report: (path_type, slack in s) pairs."""
    return {"checks": [{"type": "check", "path_type": k, "slack": s} for k, s in pairs]}


def c2q_json(line, kind, edge, t_edge, t_arr):
    return {"checks": [{
        "type": "output_delay", "path_type": kind, "endpoint": line,
        "source_clock": "clk", "source_clock_edge": edge,
        "source_clock_path": [{"instance": "", "pin": "clk", "arrival": t_edge},
                              {"instance": "clkbuf_0_clk", "pin": "clkbuf_0_clk/A",
                               "arrival": t_edge + 2e-10}],
        "data_arrival_time": t_arr}]}


FINISH = """==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.92e-05   9.59e-07   2.11e-06   3.23e-05   7.6%
----------------------------------------------------------------
Total                  1.78e-04   2.23e-04   2.32e-05   4.25e-04 100.0%
                          42.0%      52.5%       5.5%
Corner: fast
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Total                  2.57e-04   3.31e-04   2.56e-07   5.89e-04 100.0%
"""


# --- single readers: known answers, garbled input ----------------------------------------

def test_route_drc_count():
    assert fig.route_drc_count(ROUTE_DRC, "r") == 3
    assert fig.route_drc_count("", "r") == 0
    with pytest.raises(fig.ReportError):
        fig.route_drc_count("[ERROR DRT-0001] something\n", "r")
    with pytest.raises(fig.ReportError):
        fig.route_drc_count("    srcs: net:n1\n", "r")   # a continuation with no entry


def test_antenna_count():
    assert fig.antenna_count(ANTENNA, "a") == 2
    assert fig.antenna_count("\n", "a") == 0
    with pytest.raises(fig.ReportError):
        fig.antenna_count("Found 3 net violations.\n", "a")


def test_lyrdb_count():
    assert fig.lyrdb_count(lyrdb(0), "d") == 0
    assert fig.lyrdb_count(lyrdb(5), "d") == 5
    with pytest.raises(fig.ReportError):
        fig.lyrdb_count("<report-database><categories/></report-database>", "d")
    with pytest.raises(fig.ReportError):
        fig.lyrdb_count("<report-database><items>", "d")


def test_worst_slacks_picks_the_worst_in_either_order():
    a = checks(("max", 5e-9), ("max", 3e-9), ("min", 2e-10), ("min", 4e-10))
    b = checks(("min", 4e-10), ("min", 2e-10), ("max", 3e-9), ("max", 5e-9))
    assert fig.worst_slacks(a, "s") == pytest.approx((3.0, 0.2))
    assert fig.worst_slacks(b, "s") == pytest.approx((3.0, 0.2))
    # a negative slack stays negative
    assert fig.worst_slacks(checks(("max", 1e-9), ("min", -1.5e-10)), "s")[1] == pytest.approx(-0.15)


def test_worst_slacks_fails_on_missing_parts():
    with pytest.raises(fig.ReportError):
        fig.worst_slacks(checks(("max", 1e-9)), "s")            # no hold paths
    with pytest.raises(fig.ReportError):
        fig.worst_slacks({"checks": [{"path_type": "max"}]}, "s")
    with pytest.raises(fig.ReportError):
        fig.worst_slacks({"checks": []}, "s")


def test_c2q_from_the_edge():
    d = c2q_json("smp", "min", "fall", 62.5e-9, 63.169e-9)
    assert fig.c2q(d, "smp", "min", "fall", "c") == pytest.approx(0.669)
    d = c2q_json("dump_en", "max", "rise", 0.0, 2.278e-9)
    assert fig.c2q(d, "dump_en", "max", "rise", "c") == pytest.approx(2.278)


def test_c2q_fails_on_wrong_edge_line_or_path():
    d = c2q_json("smp", "min", "fall", 62.5e-9, 63.169e-9)
    with pytest.raises(fig.ReportError):
        fig.c2q(d, "smp", "min", "rise", "c")          # launched by the other edge
    with pytest.raises(fig.ReportError):
        fig.c2q(d, "hold", "min", "fall", "c")         # a path to another line
    with pytest.raises(fig.ReportError):
        fig.c2q(d, "smp", "max", "fall", "c")          # the other side
    d["checks"][0]["source_clock_path"] = d["checks"][0]["source_clock_path"][1:]
    with pytest.raises(fig.ReportError):
        fig.c2q(d, "smp", "min", "fall", "c")          # the clk pin missing


def test_power():
    assert fig.power_w(FINISH, "p") == pytest.approx({"slow": 4.25e-4, "fast": 5.89e-4})
    with pytest.raises(fig.ReportError):
        fig.power_w(FINISH.split("Corner: fast")[0], "p")
    with pytest.raises(fig.ReportError):
        fig.power_w(FINISH.replace("Total                  2.57e-04", "Total  x"), "p")
    with pytest.raises(fig.ReportError):
        fig.power_w("nothing here\n", "p")


# --- the whole reader on a work folder ---------------------------------------------------

def write_work(tmp_path, c2q_ns=None, route=ROUTE_DRC, route_metric=3, flow_ws=0.2):
    rpt = tmp_path / "reports" / "sky130hd" / "adc_ctrl" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "adc_ctrl" / "base"
    rpt.mkdir(parents=True)
    logs.mkdir(parents=True)
    (rpt / "5_route_drc.rpt").write_text(route)
    (rpt / "drt_antennas.log").write_text(ANTENNA)
    (rpt / "6_drc.lyrdb").write_text(lyrdb(1))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": route_metric,
        "detailedroute__antenna__violating__nets": 2}))
    (rpt / "7_checks_slow.json").write_text(json.dumps(checks(("max", 6e-9), ("min", 6e-10))))
    (rpt / "7_checks_fast.json").write_text(json.dumps(checks(("max", 8e-9), ("min", 2e-10))))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": 6.0, "finish__timing__hold__ws": flow_ws,
        "finish__design__core__area": 33616.0,
        "finish__design__instance__area__stdcell": 13505.5}))
    (rpt / "6_finish.rpt").write_text(FINISH)
    c2q_ns = c2q_ns or {}
    for line, edge in fig.LINES.items():
        t0 = 62.5e-9 if edge == "fall" else 0.0
        lo, hi = c2q_ns.get(line, (0.1, 0.2) if edge == "rise" else (0.85, 0.95))
        (rpt / f"7_c2q_{line}_min.json").write_text(json.dumps(c2q_json(line, "min", edge, t0, t0 + lo * 1e-9)))
        (rpt / f"7_c2q_{line}_max.json").write_text(json.dumps(c2q_json(line, "max", edge, t0, t0 + hi * 1e-9)))
    return rpt, logs


def as_dict(out):
    return dict(out)


def test_figures_known_answers(tmp_path):
    write_work(tmp_path)
    out, notes, errors = fig.figures(str(tmp_path))
    d = as_dict(out)
    assert errors == [] and notes == []
    assert (d["routing_violations"], d["drc_violations"], d["antenna_violations"]) == (3, 1, 2)
    assert d["violations"] == 6
    assert d["slack_slow_ns"] == pytest.approx(0.6)
    assert d["slack_fast_ns"] == pytest.approx(0.2)
    assert d["setup_fast_ns"] == pytest.approx(8.0)
    assert d["area_um2"] == pytest.approx(33616.0)
    assert d["power_mw"] == pytest.approx(0.589)
    assert d["power_slow_mw"] == pytest.approx(0.425)
    assert d["c2q_min_ns"] == pytest.approx(0.1)
    assert d["c2q_max_ns"] == pytest.approx(0.95)     # smp, from the fall
    assert d["c2q_errors"] == 0 and d["c2q_rule_errors"] == 0


def test_c2q_window_both_ends(tmp_path):
    write_work(tmp_path, c2q_ns={"cand_p": (0.03, 0.2), "smp": (0.9, 58.0), "hold": (0.3, 3.6)})
    out, notes, errors = fig.figures(str(tmp_path))
    d = as_dict(out)
    assert errors == []
    assert d["c2q_min_ns"] == pytest.approx(0.03)
    assert d["c2q_max_ns"] == pytest.approx(58.0)
    assert d["c2q_rule_errors"] == 2                   # cand_p too early, smp too late
    assert d["c2q_errors"] == 3                        # and hold beyond 3.5 ns
    assert any("clkgen_tb" in n for n in notes)


def test_c2q_tested_window_the_routed_figures(tmp_path):
    # the routed figures (0.669 ns at the fast corner, 2.93 ns at the slow one) lie inside
    # the proven 0.05 to 3.5 ns; twice the latest (5.86 ns) is outside the window but
    # inside the architecture's rule
    write_work(tmp_path, c2q_ns={"smp": (0.669, 2.1), "hold": (0.9, 2.93), "rs_en": (0.8, 2.27)})
    d = as_dict(fig.figures(str(tmp_path))[0])
    assert d["c2q_errors"] == 0 and d["c2q_rule_errors"] == 0
    assert d["c2q_max_ns"] == pytest.approx(2.93)
    write_work(tmp_path / "b", c2q_ns={"hold": (0.9, 5.86)})
    d = as_dict(fig.figures(str(tmp_path / "b"))[0])
    assert d["c2q_errors"] == 1 and d["c2q_rule_errors"] == 0


@pytest.mark.parametrize("line", ["smp", "rst_sel"])
def test_c2q_tested_window_each_end(tmp_path, line):
    # just past the late end, and just before the early end, on a line of either edge
    write_work(tmp_path, c2q_ns={line: (0.1, 3.52)})
    d = as_dict(fig.figures(str(tmp_path))[0])
    assert d["c2q_errors"] == 1 and d["c2q_rule_errors"] == 0
    write_work(tmp_path / "b", c2q_ns={line: (0.04, 3.48)})
    d = as_dict(fig.figures(str(tmp_path / "b"))[0])
    assert d["c2q_errors"] == 1 and d["c2q_rule_errors"] == 1


def test_missing_report_fails_without_its_figure(tmp_path, capsys):
    rpt, logs = write_work(tmp_path)
    (rpt / "6_drc.lyrdb").unlink()
    (rpt / "7_checks_fast.json").unlink()
    (rpt / "7_c2q_rs_en_max.json").write_text("{garbled")
    out, notes, errors = fig.figures(str(tmp_path))
    d = as_dict(out)
    assert "drc_violations" not in d and "violations" not in d
    assert "slack_fast_ns" not in d and "slack_slow_ns" in d
    assert "c2q_rs_en_max_ns" not in d and "c2q_errors" not in d
    assert len(errors) == 3
    assert fig.main(["figures.py", str(tmp_path)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert not any(x.startswith(("violations =", "drc_violations =")) for x in printed)
    assert any(x.startswith("routing_violations = 3") for x in printed)


def test_reports_that_disagree_fail(tmp_path):
    write_work(tmp_path, route_metric=0)
    _, _, errors = fig.figures(str(tmp_path))
    assert any("router's metric" in e for e in errors)


def test_flow_slack_must_agree(tmp_path):
    write_work(tmp_path, flow_ws=0.25)
    out, _, errors = fig.figures(str(tmp_path))
    assert any("differs" in e for e in errors)
    write_work(tmp_path / "b", flow_ws=0.2)
    _, _, errors = fig.figures(str(tmp_path / "b"))
    assert errors == []


def test_main_usage():
    assert fig.main(["figures.py"]) == 2


@pytest.mark.parametrize("first,last", [((0.07, 0.2), (0.1, 0.24)), ((0.1, 0.24), (0.07, 0.2))])
def test_c2q_extremes_in_either_order(tmp_path, first, last):
    # the earliest and the latest change on the first rising line or on the last one
    write_work(tmp_path, c2q_ns={"dump_en": first, "pre": last})
    d = as_dict(fig.figures(str(tmp_path))[0])
    assert d["c2q_min_ns"] == pytest.approx(0.07)
    assert d["c2q_max_ns"] == pytest.approx(0.95)    # smp, 0.95 ns after the fall
    assert d["c2q_errors"] == 0
