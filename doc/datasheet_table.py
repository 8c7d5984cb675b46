"""Writes the performance table of doc/datasheet.md from a signoff run's values.

    python3 doc/datasheet_table.py RUN_NAME [build/signoff/adc/spec/values.csv ...]

Reads each values.csv (row, where, value, unit, netlist: one line a row, corner or
mismatch sample) that `signoff run` leaves, and replaces the part of doc/datasheet.md
between the lines '<!-- table: begin -->' and '<!-- table: end -->' with one table: a line
a row, a column a corner, the mismatch samples' worst, and where the figure comes from
(model, schematic or extracted core, as signoff's netlist column says, and the bench).
RUN_NAME names the run in the table's heading. Fails on a missing file, a garbled line, or
a row that the table lists and the run does not hold.
"""
import csv
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc", "datasheet.md")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BEGIN, END = "<!-- table: begin -->", "<!-- table: end -->"

# (row, words, limit, source bench, True where a larger figure is worse)
ROWS = [
    ("model_sndr", "SNDR, OSR 10, -3 dBFS, shaped, alpha = max(0.1 %, 3 sigma)", ">= 74 dB", "model", False),
    ("model_sndr_unshaped", "SNDR with shaping off (reported)", "-", "model", False),
    ("model_sfdr", "SFDR in band (stretch)", ">= 85 dBc", "model", False),
    ("model_agree", "model against transistor codes, 8 DC inputs", "<= 2 LSB", "convert", True),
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
]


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
        nets = sorted({x[2] for x in per.values()})
        source = "model" if bench == "model" else "/".join(nets)
        lines.append(f"| {words} ({unit}) | {limit} | " + " | ".join(cells) +
                     f" | {worst} | {source}, {bench} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    paths = argv[2:] or [os.path.join(ROOT, "build", "signoff", "adc", "spec", "values.csv")]
    try:
        t = table(read_values(paths), argv[1])
        text = open(DOC).read()
        m = re.search(re.escape(BEGIN) + r".*?" + re.escape(END), text, re.S)
        if not m:
            raise TableError(f"{DOC} has no table markers")
        text = text[:m.start()] + BEGIN + "\n" + t + END + text[m.end():]
        with open(DOC, "w") as f:
            f.write(text)
    except (OSError, TableError) as e:
        print(f"datasheet_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
