"""Writes the performance table of doc/datasheet.md from a signoff run's values.

    python3 doc/datasheet_table.py RUN_NAME [build/signoff/adc/spec]

Reads what `signoff run signoff/adc.toml` leaves in its spec folder and rewrites three
parts of doc/datasheet.md, each between '<!-- NAME: begin -->' and '<!-- NAME: end -->':
  table  the performance table from values.csv (row, where, value, unit, netlist: one line
         a row, corner or mismatch sample): a line a row, a column a corner, the mismatch
         samples' worst, and where the figure comes from (the model, or the schematic or
         extracted netlist as signoff's netlist column says, and the bench)
  noise  the model bench's in-band terms at each corner (model/CORNER/command.log)
  power  power at tt by block from the blocks' own benches and the converter's
  area   the drawn core's (signoff/capcore.toml's values.csv beside), the logic's from
         the flow bench, the other blocks estimated from their schematics
RUN_NAME names the run in each heading. Fails on a missing file or figure, a garbled
line, or a row that the table lists and the run does not hold.
"""
import csv
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc", "datasheet.md")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# (row, words, limit, source bench, True where a larger figure is worse)
ROWS = [
    ("model_sndr", "SNDR, OSR 10, -3 dBFS, shaped, alpha = max(0.1 %, 3 sigma)", ">= 74 dB", "model", False),
    ("model_sndr_unshaped", "SNDR with shaping off (reported)", "-", "model", False),
    ("model_sfdr", "SFDR in band (stretch)", ">= 85 dBc", "model", False),
    ("model_agree", "model against transistor codes (extracted core), 8 DC inputs", "<= 2 LSB", "convert", True),
    ("dc_err", "DC error, 8 inputs, endpoint offset and gain removed", "<= 6 LSB (3 at tt)", "convert", True),
    ("dc_err_mismatch", "the same over 5 mismatch samples at tt", "<= 3 LSB", "convert", True),
    ("offset", "offset, untrimmed (reported)", "-", "convert", True),
    ("cm_dev", "integrator output CM from its target", "<= 20 mV", "convert", True),
    ("power", "active power, converting", "<= 2.4 mW at tt", "convert", True),
    ("pd_current", "power-down current, analog blocks", "<= 2 uA at ff_hot", "pd", True),
    ("wake_time", "power-down release to the first sampling", "<= 1.5 us", "wake", True),
    ("wake_code", "first code after wake against a settled one", "<= 2 LSB", "wake", True),
    ("ota_gain", "OTA DC gain", ">= 70 dB", "ota_ac", False),
    ("gain_swing", "OTA gain at +/-0.3 V a side", ">= 70 dB", "ota_ac", False),
    ("ota_pm", "OTA phase margin, lowest of DUMP, hold, AZ", ">= 60 deg", "ota_ac", False),
    ("ota_cm_pm", "OTA CM loop phase margin", ">= 45 deg", "ota_ac", False),
    ("cmp_noise", "comparator input noise (estimate)", "<= 150 uV", "cmp_noise", True),
    ("az_inband", "auto-zero residue in band (estimate)", "<= 30 uV", "ota_noise", True),
    ("bias_startup", "bias current after a slow ramp", ">= 2 uA", "startup", False),
    # the project's own rows at the mismatch samples (R25 to R32)
    ("az_first", "auto-zeroed offset held, first conversion after wake", "<= 30 uV", "convert", True),
    ("az_rest", "the same, conversions 2 to 8, the largest", "<= 30 uV", "convert", True),
    ("az_same", "conversions 2 to 8 against the first", "<= 20 uV", "convert", True),
    ("offset_mismatch", "offset, untrimmed, at the samples", "-4 to +4 LSB", "convert", True),
    ("model_agree_mismatch", "model against transistor codes at the samples", "<= 2 LSB", "convert", True),
    ("dump_match", "a 1 V DUMP against a 31 mV one, the charge left (own row)", "<= 0.01 %", "dump", True),
    ("dump_dpdm", "a DUMP's dp set against its dm set, the largest 2 e1 in magnitude", "<= 25 uV", "dump", True),
]


# where a bench's figure comes from: the converter's benches simulate the extracted core
# with the other blocks' schematics (signoff's netlist column names them schematic, after
# the blocks that stay so); convert's model_agree compares the model with them
SOURCE = {"model": "model", "convert": "extracted core", "wake": "extracted core",
          "pd": "extracted core", "dump": "extracted core", "switches": "extracted core"}


class TableError(Exception):
    pass


def read_values(paths):
    """{row: {where: (value, unit, netlist)}}"""
    out = {}
    for path in paths:
        try:
            with open(path, newline="") as f:
                rd = csv.DictReader(f)
                if rd.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(rd.fieldnames):
                    raise TableError(f"{path}: not a values.csv (columns {rd.fieldnames})")
                for i, r in enumerate(rd, 2):
                    try:
                        v = float(r["value"])
                    except (TypeError, ValueError):
                        raise TableError(f"{path}:{i}: value {r['value']!r} is no number")
                    out.setdefault(r["row"], {})[r["where"]] = (v, r["unit"], r["netlist"])
        except OSError as e:
            raise TableError(str(e))
    return out


def fmt(v):
    return f"{v:.4g}"


def table(values, run_name):
    lines = [f"Figures of {run_name} (spec/values.csv of `signoff run signoff/adc.toml`); "
             "'-' where the row is not judged there.", "",
             "| figure | limit | " + " | ".join(CORNERS) + " | mismatch samples, worst | source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row, words, limit, bench, larger_worse in ROWS:
        if row not in values:
            raise TableError(f"the run holds no row {row}")
        per = values[row]
        cells = [fmt(per[c][0]) if c in per else "-" for c in CORNERS]
        samples = {w: x for w, x in per.items() if w not in CORNERS}
        if samples:
            pick = max if larger_worse else min
            w = pick(samples, key=lambda k: abs(samples[k][0]) if larger_worse else samples[k][0])
            worst = f"{fmt(samples[w][0])} ({w})"
        else:
            worst = "-"
        unit = next(iter(per.values()))[1]
        source = SOURCE.get(bench, "schematic")
        lines.append(f"| {words} ({unit}) | {limit} | " + " | ".join(cells) +
                     f" | {worst} | {source}, {bench} |")
    return "\n".join(lines) + "\n"


NOISE = [("quant", "quantisation, shaped mismatch residue (alpha 0.1 %) and distortion: the noiseless run", 48),
         ("samp", "sampling kT/C on Ci", 11),
         ("dac", "DAC kT/C: REF, RST, SHARE", 40),
         ("az", "auto-zero error, drawn a conversion, at every dump", 30),
         ("dump", "OTA noise frozen on each dumped cap", 22),
         ("droop", "droop of held plates (leakage)", 5),
         ("strobe", "OTA in hold and comparator preamp at the strobe", 17),
         ("latch", "comparator latch", 19)]


def bench_log(spec, bench, corner):
    """The log of one bench run of a signoff run: command.log (command benches) or
    run.log (decks)."""
    for name in ("command.log", "run.log"):
        path = os.path.join(spec, bench, corner, name)
        if os.path.exists(path):
            return open(path).read()
    raise TableError(f"no log of {bench} at {corner} under {spec}")


def log_figure(text, name, where):
    vals = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not vals:
        raise TableError(f"{where}: no figure {name}")
    try:
        return float(vals[-1])
    except ValueError:
        raise TableError(f"{where}: {name} = {vals[-1]!r} is no number")


def noise_table(spec, run_name):
    """The model's in-band terms at each corner against the plan's budget (uV)."""
    logs = {c: bench_log(spec, "model", c) for c in CORNERS}
    lines = [f"In-band terms at OSR 10, input-referred, uV rms (model bench of {run_name}; "
             "estimates from .noise and kT/C at each corner, architecture section 4's budget "
             "at 105 C beside them).", "",
             "| term | budget | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for key, words, budget in NOISE:
        vals = [log_figure(logs[c], f"n_{key}_uv", f"model {c}") for c in CORNERS]
        lines.append(f"| {words} | {budget} | " + " | ".join(f"{v:.1f}" for v in vals) + " |")
    tot = [log_figure(logs[c], "n_total_uv", f"model {c}") for c in CORNERS]
    lines.append("| total (power sum) | 78 | " + " | ".join(f"{v:.1f}" for v in tot) + " |")
    for name, words in (("sndr_budget_db", "SNDR from the total, dB"),
                        ("sndr_db", "SNDR of the model's record, dB"),
                        ("sndr_unshaped_db", "the same with shaping off, dB")):
        vals = [log_figure(logs[c], name, f"model {c}") for c in CORNERS]
        lines.append(f"| {words} | | " + " | ".join(f"{v:.2f}" for v in vals) + " |")
    return "\n".join(lines) + "\n"


def power_table(spec, flow_log, run_name):
    """Power at tt by block, from each block's own bench of the same run (schematic), the
    whole converter's from convert (extracted core); what is left is bias and core."""
    vdd = 1.8
    total = log_figure(bench_log(spec, "convert", "tt"), "p_mw", "convert tt")
    ota = vdd * log_figure(bench_log(spec, "ota_ac", "tt"), "idd_ma", "ota_ac tt")
    cmp_ = vdd * 1e-3 * log_figure(bench_log(spec, "cmp_tran", "tt"), "i_ua", "cmp_tran tt")
    clk = log_figure(bench_log(spec, "clkgen_tb", "tt"), "p_mw", "clkgen_tb tt")
    rest = total - ota - cmp_ - clk
    logic = log_figure(open(flow_log).read(), "power_mw", "flow") if flow_log else None
    lines = [f"Power at tt, 1.8 V, converting, mW ({run_name}):", "",
             "| block | mW | budget | from |", "|---|---|---|---|",
             f"| OTA | {ota:.3f} | 1.5 | ota_ac, idd_ma (schematic) |",
             f"| comparator | {cmp_:.3f} | 0.25 | cmp_tran, i_ua (schematic) |",
             f"| clock generator | {clk:.3f} | 0.2 | clkgen_tb, p_mw (schematic) |",
             f"| bias, core and boundary buffers (the rest) | {rest:.3f} | 0.1 | convert less the above (estimate) |",
             f"| whole converter, analog and clock | {total:.3f} | 2.05 (limit 2.4) | convert, p_mw (extracted core) |"]
    if logic is not None:
        lines.append(f"| logic (reported apart) | {logic:.3f} | 0.2 | the flow's estimate, default activity |")
    return "\n".join(lines) + "\n"


def area_table(spec, flow_log, run_name):
    """The drawn core's area (capcore configuration's values.csv beside the adc's), the
    logic's from the flow, the other blocks estimated from their schematics."""
    import importlib.util
    core_csv = os.path.join(os.path.dirname(os.path.dirname(spec)), "capcore", "spec", "values.csv")
    core = read_values([core_csv]).get("core_area", {})
    if not core:
        raise TableError(f"{core_csv} holds no core_area")
    core_um2 = next(iter(core.values()))[0]
    flow = open(flow_log).read() if flow_log else None
    if flow is None:
        raise TableError("no log of the flow bench")
    logic_core = log_figure(flow, "area_um2", "flow")
    logic_cells = log_figure(flow, "cell_area_um2", "flow")
    sp = importlib.util.spec_from_file_location("area_estimate", os.path.join(ROOT, "doc", "area_estimate.py"))
    ae = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(ae)
    lef = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), ae.KIT_LEF)
    cells = ae.kit_cell_areas(open(lef).read())
    est = {b: ae.block_area(open(os.path.join(ROOT, f"spice/{b}.spice")).read(), cells)
           for b in ("ota", "comparator", "bias", "clkgen")}
    total = core_um2 + logic_core + sum(est.values())
    lines = [f"Area, um2 ({run_name}; estimates marked):", "",
             "| block | um2 | from |", "|---|---|---|",
             f"| capacitor core (C1, C2, Ci+, Ci-, switches), drawn | {core_um2:.0f} | capcore.area_um2, signoff/capcore.toml |",
             f"| logic, placed and routed (core area; cells {logic_cells:.0f}) | {logic_core:.0f} | the flow bench (sky130hd, 35 % utilisation) |"]
    for b, words in (("ota", "OTA with its auto-zero and CMFB caps"), ("comparator", "comparator"),
                     ("bias", "bias reference"), ("clkgen", "clock generator")):
        lines.append(f"| {words} | {est[b]:.0f} | estimate from the schematic (doc/area_estimate.py) |")
    lines.append(f"| total | {total:.0f} | estimate: the sum, before floorplanning |")
    return "\n".join(lines) + "\n"


def replace(text, tag, body):
    b, e = f"<!-- {tag}: begin -->", f"<!-- {tag}: end -->"
    m = re.search(re.escape(b) + r".*?" + re.escape(e), text, re.S)
    if not m:
        raise TableError(f"{DOC} has no {tag} markers")
    return text[:m.start()] + b + "\n" + body + e + text[m.end():]


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec = argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", "signoff", "adc", "spec")
    flow_log = os.path.join(spec, "flow", "tt", "command.log")
    try:
        text = open(DOC).read()
        text = replace(text, "table", table(read_values([os.path.join(spec, "values.csv")]), argv[1]))
        text = replace(text, "noise", noise_table(spec, argv[1]))
        fl = flow_log if os.path.exists(flow_log) else None
        text = replace(text, "power", power_table(spec, fl, argv[1]))
        text = replace(text, "area", area_table(spec, fl, argv[1]))
        with open(DOC, "w") as f:
            f.write(text)
    except (OSError, TableError) as e:
        print(f"datasheet_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
