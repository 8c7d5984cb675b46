#!/usr/bin/env python3
"""figures.py: the flow bench's figures, read from the reports of one ORFS run of the logic.

    python3 flow/figures.py WORK        (WORK: the flow's work folder, build/flow)

Prints `name = number` lines:
  routing_violations, drc_violations, antenna_violations and their sum, violations
      detailed routing's DRC report (5_route_drc.rpt, one `violation type:` entry each),
      KLayout's DRC of the final GDS (6_drc.lyrdb, one <item> each) and the antenna check
      after routing (drt_antennas.log, one `Net:` entry each). The routing and antenna
      counts must equal the router's own metrics (5_2_route.json).
  setup_CORNER_ns, hold_CORNER_ns, slack_CORNER_ns (slow and fast)
      the worst path of each path group at that corner, from flow/sta.tcl's reports on the
      routed database with its extracted parasitics and the 5 % derate; slack_ is the
      worse of setup and hold. slack_flow_ns is the flow's own worst over both corners
      (6_report.json), which must agree within 5 ps.
  area_um2 (core), cell_area_um2 (standard cells)   6_report.json
  power_slow_mw, power_fast_mw, power_mw (the larger)
      the flow's report_power at 8 MHz (6_finish.rpt), with its default switching activity
  c2q_LINE_min_ns (fast corner), c2q_LINE_max_ns (slow corner), c2q_min_ns, c2q_max_ns
      from the clk pin's edge (the fall for smp, the rise for the others) to the change of
      each line the clock generator takes, on the routed netlist
  c2q_errors     lines outside the window that benches/clkgen_tb.sp proves the clock
                 generator with: changing 0.05 to 3.5 ns after their edge (smp after the
                 fall, the others after the rise; the bench runs the lines at both ends),
                 which lies inside the architecture's rule below
  c2q_rule_errors  lines outside the architecture's rule alone: no change earlier than
                 0.05 ns after the edge, and stable 5 ns before the next edge of the other
                 sense (62.5 - 5 = 57.5 ns), where a phase first closes a switch
A report that is missing or that it can't parse gives no figure and an error on stderr,
and the exit status is 1.
"""
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

PLATFORM, DESIGN, VARIANT = "sky130hd", "adc_ctrl", "base"
CORNERS = ("slow", "fast")
HALF_PERIOD_NS = 62.5
# lines to the clock generator (pre: the OTA's power-down gate) and their launching edge
LINES = {"smp": "fall", "dump_en": "rise", "cand_p": "rise", "cand_m": "rise",
         "rs_en": "rise", "rst_sel": "rise", "strobe_en": "rise", "hold": "rise",
         "pre": "rise"}
RULE_NS = (0.05, HALF_PERIOD_NS - 5.0)
TESTED_NS = {"rise": (0.05, 3.5), "fall": (0.05, 3.5)}   # benches/clkgen_tb.sp, tline
FLOW_AGREE_NS = 0.005


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"{path}: {e.strerror}") from None


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as e:
        raise ReportError(f"{path}: not JSON ({e})") from None


def metric(data, key, path):
    if key not in data:
        raise ReportError(f"{path}: no {key}")
    v = data[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ReportError(f"{path}: {key} is not a number ({v!r})")
    return v


def route_drc_count(text, path):
    """Entries of detailed routing's DRC report: `  violation type: X` then indented lines."""
    n = 0
    for i, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if re.match(r"\s*violation type:", line):
            n += 1
        elif not line[0].isspace() or n == 0:
            raise ReportError(f"{path}:{i}: unparsed line {line.strip()[:60]!r}")
    return n


def antenna_count(text, path):
    """Nets of check_antennas's report: `Net: NAME`, then indented pin and layer lines."""
    n = 0
    for i, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if re.match(r"Net: \S", line):
            n += 1
        elif not line[0].isspace() or n == 0:
            raise ReportError(f"{path}:{i}: unparsed line {line.strip()[:60]!r}")
    return n


def lyrdb_count(text, path):
    """Items of a KLayout report database (6_drc.lyrdb)."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"{path}: not XML ({e})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a report database ({root.tag})")
    items = root.find("items")
    if items is None or root.find("categories") is None:
        raise ReportError(f"{path}: no categories or items")
    return len(items.findall("item"))


def worst_slacks(data, path):
    """(setup, hold) in ns: the worst max and min path slack over the report's checks."""
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, list) or not checks:
        raise ReportError(f"{path}: no checks")
    worst = {"max": None, "min": None}
    for c in checks:
        kind, s = c.get("path_type"), c.get("slack")
        if kind not in worst or not isinstance(s, (int, float)) or not math.isfinite(s):
            raise ReportError(f"{path}: a check without path_type or slack")
        s *= 1e9
        worst[kind] = s if worst[kind] is None else min(worst[kind], s)
    if worst["max"] is None or worst["min"] is None:
        raise ReportError(f"{path}: setup or hold paths missing")
    return worst["max"], worst["min"]


def c2q(data, line, kind, edge, path):
    """Clock-to-output of one line in ns: data arrival less the clk pin's edge time."""
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, list) or len(checks) != 1:
        raise ReportError(f"{path}: expected one path")
    c = checks[0]
    if c.get("endpoint") != line or c.get("path_type") != kind:
        raise ReportError(f"{path}: path to {c.get('endpoint')} ({c.get('path_type')}), "
                          f"not to {line} ({kind})")
    if c.get("source_clock") != "clk" or c.get("source_clock_edge") != edge:
        raise ReportError(f"{path}: {line} launched by {c.get('source_clock')} "
                          f"{c.get('source_clock_edge')}, not by the {edge} of clk")
    pins = [p for p in c.get("source_clock_path", []) if p.get("pin") == "clk"
            and not p.get("instance")]
    if len(pins) != 1:
        raise ReportError(f"{path}: the clk pin is not on the clock path")
    t_edge, t_arr = pins[0].get("arrival"), c.get("data_arrival_time")
    if not all(isinstance(t, (int, float)) and math.isfinite(t) for t in (t_edge, t_arr)):
        raise ReportError(f"{path}: arrival times missing")
    return (t_arr - t_edge) * 1e9


def power_w(text, path):
    """Total power of each corner in the flow's final report_power section, in W."""
    start = text.find("finish report_power")
    if start < 0:
        raise ReportError(f"{path}: no report_power section")
    out, corner = {}, None
    for line in text[start:].splitlines()[1:]:
        if line.startswith("====="):
            break
        m = re.match(r"Corner: (\S+)", line)
        if m:
            corner = m.group(1)
        elif line.startswith("Total") and corner is not None:
            try:
                internal, switching, leakage, total = (float(x) for x in line.split()[1:5])
                out[corner] = total
            except ValueError:
                raise ReportError(f"{path}: unparsed Total line {line.strip()!r}") from None
            corner = None
    for c in CORNERS:
        if c not in out:
            raise ReportError(f"{path}: no total power at corner {c}")
    return out


def figures(work):
    rpt = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    out, errors = [], []

    def attempt(fn):
        try:
            fn()
        except ReportError as e:
            errors.append(str(e))

    parts = {}

    def routing():
        p, pj = os.path.join(rpt, "5_route_drc.rpt"), os.path.join(logs, "5_2_route.json")
        n, m = route_drc_count(read(p), p), metric(read_json(pj), "detailedroute__route__drc_errors", pj)
        if n != m:
            raise ReportError(f"{p}: {n} violations, the router's metric says {m:g}")
        parts["routing_violations"] = n

    def drc():
        p = os.path.join(rpt, "6_drc.lyrdb")
        parts["drc_violations"] = lyrdb_count(read(p), p)

    def antenna():
        p, pj = os.path.join(rpt, "drt_antennas.log"), os.path.join(logs, "5_2_route.json")
        n = antenna_count(read(p), p)
        m = metric(read_json(pj), "detailedroute__antenna__violating__nets", pj)
        if n != m:
            raise ReportError(f"{p}: {n} nets, the router's metric says {m:g}")
        parts["antenna_violations"] = n

    for fn in (routing, drc, antenna):
        attempt(fn)
    for k in ("routing_violations", "drc_violations", "antenna_violations"):
        if k in parts:
            out.append((k, parts[k]))
    if len(parts) == 3:
        out.append(("violations", sum(parts.values())))

    slack = {}

    def timing(corner):
        p = os.path.join(rpt, f"7_checks_{corner}.json")
        setup, hold = worst_slacks(read_json(p), p)
        out.extend([(f"setup_{corner}_ns", setup), (f"hold_{corner}_ns", hold),
                    (f"slack_{corner}_ns", min(setup, hold))])
        slack[corner] = min(setup, hold)

    for corner in CORNERS:
        attempt(lambda: timing(corner))

    final = os.path.join(logs, "6_report.json")

    def flow_slack():
        d = read_json(final)
        ws = min(metric(d, "finish__timing__setup__ws", final),
                 metric(d, "finish__timing__hold__ws", final))
        out.append(("slack_flow_ns", ws))
        if len(slack) == len(CORNERS) and abs(ws - min(slack.values())) > FLOW_AGREE_NS:
            raise ReportError(f"{final}: the flow's worst slack {ws:.4f} ns differs from "
                              f"the corners' {min(slack.values()):.4f} ns")

    def area():
        d = read_json(final)
        a = metric(d, "finish__design__core__area", final)
        c = metric(d, "finish__design__instance__area__stdcell", final)
        out.extend([("area_um2", a), ("cell_area_um2", c)])

    def power():
        p = os.path.join(rpt, "6_finish.rpt")
        pw = power_w(read(p), p)
        out.extend([(f"power_{c}_mw", pw[c] * 1e3) for c in CORNERS])
        out.append(("power_mw", max(pw[c] for c in CORNERS) * 1e3))

    for fn in (flow_slack, area, power):
        attempt(fn)

    lines = {}

    def line_c2q(line, edge):
        v = {}
        for kind, corner in (("min", "fast"), ("max", "slow")):
            p = os.path.join(rpt, f"7_c2q_{line}_{kind}.json")
            v[kind] = c2q(read_json(p), line, kind, edge, p)
        lines[line] = (v["min"], v["max"])

    for line, edge in LINES.items():
        attempt(lambda: line_c2q(line, edge))
    for line in LINES:
        if line in lines:
            out.extend([(f"c2q_{line}_min_ns", lines[line][0]),
                        (f"c2q_{line}_max_ns", lines[line][1])])
    notes = []
    if len(lines) == len(LINES):
        lo = min(v[0] for v in lines.values())
        hi = max(v[1] for v in lines.values())
        rule = [k for k, v in lines.items() if v[0] < RULE_NS[0] or v[1] > RULE_NS[1]]
        errs = [k for k, v in lines.items() if k in rule
                or v[0] < TESTED_NS[LINES[k]][0] or v[1] > TESTED_NS[LINES[k]][1]]
        out.extend([("c2q_min_ns", lo), ("c2q_max_ns", hi), ("c2q_errors", len(errs)),
                    ("c2q_rule_errors", len(rule))])
        if errs:
            notes.append(
                f"{len(errs)} of {len(LINES)} lines change outside the window that "
                f"benches/clkgen_tb.sp proves the clock generator with "
                f"({TESTED_NS['rise'][0]} to {TESTED_NS['rise'][1]} ns after the rise, smp "
                f"{TESTED_NS['fall'][0]} to {TESTED_NS['fall'][1]} ns after the fall): "
                f"routed, they change "
                f"{lo:.3f} to {hi:.3f} ns after their edge ({' '.join(errs)})")
        if rule:
            notes.append("lines outside 0.05 to 57.5 ns after their edge, the "
                         "architecture's rule: " + " ".join(rule))
    return out, notes, errors


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    out, notes, errors = figures(argv[1])
    for name, v in out:
        print(f"{name} = {v}" if isinstance(v, int) else f"{name} = {v:.4f}")
    for n in notes:
        print(f"note: {n}")
    for e in errors:
        print(f"figures.py: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
