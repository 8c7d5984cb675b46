"""Writes the tables of doc/mismatch.md from the 20-sample record's runs.

    python3 doc/mismatch_table.py RUN_NAME [build/signoff]

Reads the spec/values.csv that `signoff run mismatch/mismatch20.toml` and `signoff run
mismatch/reverse.toml` leave (build/signoff/mismatch20, build/signoff/reverse) and
rewrites two parts of doc/mismatch.md, each between '<!-- NAME: begin -->' and
'<!-- NAME: end -->':
  samples  a line a sample: dc_err, offset, the auto-zero rows, agree and wake_code, each
           marked where it misses its limit; then the worst of each column and how many
           samples meet dc_err's 3 LSB and 2 LSB
  reverse  dc_err with the 8 inputs in reverse order at each place that run holds, beside
           the bench's order at the same place (tt from signoff/adc.toml's run, read from
           build/signoff/adc)
RUN_NAME names the runs in each part's heading. Fails on a missing file, row or sample, or
a garbled line.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_table import TableError, read_values as read_records  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc", "mismatch.md")

# (row, column heading, limit as (min, max), decimals)
COLUMNS = [
    ("dc_err_mismatch", "dc_err, LSB", (None, 3.0), 2),
    ("offset_mismatch", "offset, LSB", (-4.0, 4.0), 2),
    ("az_first", "az_first, uV", (None, 30.0), 1),
    ("az_rest", "az_rest, uV", (None, 30.0), 1),
    ("az_same", "az_same, uV", (None, 20.0), 1),
    ("model_agree_mismatch", "agree, LSB", (None, 2.0), 0),
    ("wake_code", "wake_code, LSB", (None, 2.0), 0),
]
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


def read_values(path):
    """{row: {where: value}} from a signoff values.csv (datasheet_table's reader; signoff
    names a sample 'tt sample N', kept here as tt_sample_N)."""
    return {row: {w.replace(" ", "_"): rec[0] for w, rec in per.items()}
            for row, per in read_records([path]).items()}


def samples_of(per_row):
    """The sample numbers that a row holds, in order."""
    return sorted(int(m.group(1)) for w in per_row for m in [SAMPLE.match(w)] if m)


def misses(v, lim):
    lo, hi = lim
    return (lo is not None and v < lo) or (hi is not None and v > hi)


def worst(vals):
    """The sample of the largest |value|: every limit here bounds a magnitude (an upper
    limit on a figure that is not negative, or the symmetric -4 to +4 LSB)."""
    return max(vals, key=lambda k: abs(vals[k]))


def samples_table(values, run_name):
    for row, _, _, _ in COLUMNS:
        if row not in values:
            raise TableError(f"the record holds no row {row}")
    ns = samples_of(values["dc_err_mismatch"])
    if not ns:
        raise TableError("dc_err_mismatch holds no sample")
    for row, _, _, _ in COLUMNS:
        have = samples_of(values[row])
        if have != ns:
            raise TableError(f"{row} holds samples {have}, dc_err_mismatch {ns}")
    lines = [f"Every sample of {run_name}; a figure in bold misses its limit.", "",
             "| sample | " + " | ".join(h for _, h, _, _ in COLUMNS) + " |",
             "|---|" + "---|" * len(COLUMNS)]
    for n in ns:
        cells = []
        for row, _, lim, dec in COLUMNS:
            v = values[row][f"tt_sample_{n}"]
            t = f"{v:.{dec}f}"
            cells.append(f"**{t}**" if misses(v, lim) else t)
        lines.append(f"| {n} | " + " | ".join(cells) + " |")
    cells = []
    for row, _, _, dec in COLUMNS:
        vals = {n: values[row][f"tt_sample_{n}"] for n in ns}
        w = worst(vals)
        cells.append(f"{vals[w]:.{dec}f} ({w})")
    lines.append("| worst (sample) | " + " | ".join(cells) + " |")
    lims = []
    for _, _, (lo, hi), _ in COLUMNS:
        lims.append(f"{lo:g} to {hi:g}" if lo is not None else f"<= {hi:g}")
    lines.append("| limit | " + " | ".join(lims) + " |")
    dc = [values["dc_err_mismatch"][f"tt_sample_{n}"] for n in ns]
    wk = [values["wake_code"][f"tt_sample_{n}"] for n in ns]
    lines += ["",
              f"dc_err within 3 LSB: {sum(v <= 3.0 for v in dc)} of {len(ns)} samples; within "
              f"2 LSB: {sum(v <= 2.0 for v in dc)} of {len(ns)}. wake_code within 2 LSB: "
              f"{sum(v <= 2.0 for v in wk)} of {len(ns)}."]
    bad = [f"{row} at sample {n}" for row, _, lim, _ in COLUMNS for n in ns
           if misses(values[row][f"tt_sample_{n}"], lim)]
    lines.append("Misses: " + (", ".join(bad) if bad else "none") + ".")
    return "\n".join(lines) + "\n"


def reverse_table(rev, fwd_samples, fwd_tt, run_name):
    """dc_err in reverse order at tt and each sample that the reverse run holds, against
    the bench's order (the record's samples, the adc run's tt)."""
    if "dc_err_reverse" not in rev:
        raise TableError("the reverse run holds no row dc_err_reverse")
    r = dict(rev["dc_err_reverse"])
    ns = samples_of(r)
    # the typical corner without mismatch has a row of its own (dc_err_reverse_tt)
    if "tt" in rev.get("dc_err_reverse_tt", {}):
        r["tt"] = rev["dc_err_reverse_tt"]["tt"]
    if "tt" not in r:
        raise TableError("the reverse run holds no dc_err_reverse at tt")
    lines = [f"dc_err with the 8 inputs in reverse order ({run_name}), beside the bench's order.",
             "", "| where | bench's order, LSB | reverse order, LSB | difference, LSB |",
             "|---|---|---|---|",
             f"| tt | {fwd_tt:.2f} | {r['tt']:.2f} | {r['tt'] - fwd_tt:+.2f} |"]
    for n in ns:
        k = f"tt_sample_{n}"
        if k not in fwd_samples:
            raise TableError(f"the record holds no dc_err_mismatch at sample {n}")
        lines.append(f"| sample {n} | {fwd_samples[k]:.2f} | {r[k]:.2f} | "
                     f"{r[k] - fwd_samples[k]:+.2f} |")
    return "\n".join(lines) + "\n"


def replace(text, tag, body):
    b, e = f"<!-- {tag}: begin -->", f"<!-- {tag}: end -->"
    if text.count(b) != 1 or text.count(e) != 1:
        raise TableError(f"doc/mismatch.md: one '{b}' and one '{e}' expected")
    i, j = text.index(b) + len(b), text.index(e)
    return text[:i] + "\n" + body + text[j:]


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run_name = argv[1]
    base = argv[2] if len(argv) == 3 else os.path.join(ROOT, "build", "signoff")
    try:
        rec = read_values(os.path.join(base, "mismatch20", "spec", "values.csv"))
        rev = read_values(os.path.join(base, "reverse", "spec", "values.csv"))
        adc = read_values(os.path.join(base, "adc", "spec", "values.csv"))
        if "tt" not in adc.get("dc_err", {}):
            raise TableError("the adc run holds no dc_err at tt")
        text = open(DOC).read()
        text = replace(text, "samples", samples_table(rec, run_name))
        text = replace(text, "reverse", reverse_table(rev, rec["dc_err_mismatch"],
                                                      adc["dc_err"]["tt"], run_name))
    except (TableError, OSError) as e:
        print(f"mismatch_table: {e}", file=sys.stderr)
        return 1
    with open(DOC, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
