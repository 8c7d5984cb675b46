"""The converter's command benches around the real-number model (model/adc_model.sv).

    python3 model/run.py model     the model bench: block runs at the corner
                                   (model/params.py --set model), then the model on a
                                   -3 dBFS sine at OSR 10, shaped and unshaped
    python3 model/run.py convert   the convert bench: the whole converter at transistor
                                   level on 8 DC inputs (benches/convert.sp), its DC error
                                   (benches/dcerr.py), then the model on the same inputs
                                   with the parameters of short block runs at the same
                                   corner and sample (model/params.py --set agree, run
                                   beside the transistor deck)
    python3 model/run.py convert --reverse
                                   the same with the 8 inputs in reverse order (a record
                                   of how a code follows the loop's history; outside CI)

signoff runs each from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set; everything is written in SIGNOFF_DIR. Figures are printed as
`name = number`. Any failed simulation, missing figure or unreadable file ends the run
with a non-zero exit and no figure for what it could not measure.

The model's parameters (architecture section 6):
  model:   alpha = max(0.1 %, |measured| + 3 sigma), every noise source on, seed fixed
  agree:   the measured signed alpha, noise off, the same reset and input order as the
           transistor deck (R4); nothing is fitted to the transistor codes.
"""
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

FS = 8e6 / 13                    # conversions a second
OSR = 10
AMP = 10 ** (-3 / 20)            # -3 dBFS of the +/-1 V full scale, volts
NREC = 16384                     # recorded conversions of a spectrum (26.6 ms)
SKIP = 64                        # conversions thrown away first (the loop's start)
KBIN = 131                       # the sine's bin: 4.92 kHz, coherent, prime
SEED = 1                         # the Gaussian draws' seed (fixed)
ALPHA_MIN = 1e-3                 # the specification's least alpha for model_sndr
VINS = [-0.9301, -0.5003, -0.2498, -0.0004, 0.0006, 0.2504, 0.4997, 0.9102]


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run under signoff")
    return v


def run(cmd, log, cwd=None, extra_env=None, timeout=3600):
    e = dict(os.environ)
    if extra_env:
        e.update(extra_env)
    with open(log, "w") as f:
        try:
            r = subprocess.run(cmd, cwd=cwd, env=e, stdout=f, stderr=subprocess.STDOUT,
                               timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(cmd)}: timed out after {timeout} s")
    text = open(log).read()
    if r.returncode != 0:
        raise BenchError(f"{' '.join(cmd)} exited {r.returncode} (log {log})")
    return text


FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# what benches/convert.sp echoes, printed on as the bench's own figures
PASS = re.compile(r"^\s*(code_\d+|vin_\d+|cm_mv|cm_peak_mv|p_mw|dump_dx_uv|settle_uv|valid_n|az_first_uv|az_first_sv_uv|az_rest_uv|az_diff_uv)"
                  r"\s*=\s*\S+\s*$")


def figures(text):
    """name = number lines of a log, the last of each name."""
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


# ---------------------------------------------------------------- the model
def build_model(d):
    """Compile the model with the logic as it is in this tree."""
    vvp = os.path.join(d, "adc_model.vvp")
    src = [os.path.join(ROOT, p) for p in
           ("model/adc_model.sv", "rtl/selector.sv", "rtl/adc_ctrl.sv")]
    run(["iverilog", "-g2012", "-o", vvp] + src, os.path.join(d, "iverilog_model.log"))
    return vvp


# block decks that a bench's block runs run at once (model/params.py --jobs), each one
# ngspice thread: the convert bench runs them beside its transistor deck, so that a run
# takes about as long as the longer of the two rather than their sum
PARAM_JOBS = 2


def start_block_runs(d, which, jobs=PARAM_JOBS, nice=0):
    """model/params.py at this corner and sample, started at the scheduling priority nice
    (0: the bench's own); finish_block_runs waits."""
    pd = os.path.join(d, "params")
    os.makedirs(pd, exist_ok=True)
    log = os.path.join(d, f"params_{which}.log")
    e = dict(os.environ)
    e["SIGNOFF_DIR"] = pd
    f = open(log, "w")
    try:
        p = subprocess.Popen([sys.executable, os.path.join(ROOT, "model", "params.py"),
                              "--set", which, "--jobs", str(jobs)],
                             cwd=ROOT, env=e, stdout=f, stderr=subprocess.STDOUT,
                             preexec_fn=(lambda: os.nice(nice)) if nice else None)
    except OSError as err:
        f.close()
        raise BenchError(f"model/params.py did not start: {err}")
    return {"proc": p, "file": f, "log": log, "dir": pd, "which": which}


def stop_block_runs(h):
    """Ends block runs that are no longer wanted (the bench failed before them)."""
    if h["proc"].poll() is None:
        h["proc"].kill()
        h["proc"].wait()
    h["file"].close()


def finish_block_runs(h, timeout=3600):
    """Waits for the block runs; returns params.json and their output. A run that fails,
    times out or leaves no readable params.json fails the bench."""
    p = h["proc"]
    try:
        p.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        stop_block_runs(h)
        raise BenchError(f"block runs ({h['which']}): timed out after {timeout} s")
    h["file"].close()
    with open(h["log"]) as f:
        text = f.read()
    if p.returncode != 0:
        raise BenchError(f"block runs ({h['which']}) exited {p.returncode} (log {h['log']})")
    path = os.path.join(h["dir"], "params.json")
    try:
        with open(path) as f:
            res = json.load(f)
    except (OSError, ValueError) as e:
        raise BenchError(f"block runs wrote no readable params.json: {e}")
    return res, text


def block_runs(d, which, jobs=PARAM_JOBS):
    """model/params.py at this corner and sample; returns its params.json."""
    return finish_block_runs(start_block_runs(d, which, jobs))


def need(p, *keys):
    for k in keys:
        if k not in p:
            raise BenchError(f"params.json has no {k}")
        v = p[k]
        if isinstance(v, list):
            if not v or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in v):
                raise BenchError(f"params.json: {k} is no list of numbers")
        elif not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise BenchError(f"params.json: {k} = {v!r} is no number")


def write_par(p, path, noise, sample=False):
    """The model's +par file from the block runs' figures. sample: the terms that a mismatch
    sample sets (the comparator's offset, the auto-zero residue of the later conversions
    against the first, the polarity part of each cap's dump), from the agree set's block
    runs; without them they are 0, as the corners carry no mismatch."""
    need(p, "c1", "c2", "ci_p", "ci_m", "cx_p", "cx_n", "cp_a1", "cp_b1", "cp_a2", "cp_b2",
         "kd", "ko1", "ko2", "temp_c", "ota_vx", "ota_vo", "flip_vin", "flip_vo",
         "pd_offset_v", "vref_flip")
    ci = (p["ci_p"] + p["ci_m"]) / 2
    cx = (p["cx_p"] + p["cx_n"]) / 2
    lines = [
        f"c {(p['c1'] + p['c2']) / 2:.9e}",
        f"cpe1 {(p['cp_a1'] + p['cp_b1']) / 4:.9e}",
        f"cpe2 {(p['cp_a2'] + p['cp_b2']) / 4:.9e}",
        f"ci {ci:.9e}",
        f"cx {cx:.9e}",
        f"vref {p['vref_flip']:.9e}",
        f"temp_k {p['temp_c'] + 273.15:.6f}",
        f"v_pd {p['pd_offset_v']:.9e}",
        f"kd {p['kd']:.9e}",
        f"ko1 {p['ko1']:.9e}",
        f"ko2 {p['ko2']:.9e}",
    ]
    if sample:
        need(p, "cmp_os_v", "az_first_v", "az_rest_v", "dump_e1_1_v", "dump_e1_2_v")
        lines += [
            f"cmp_os {p['cmp_os_v']:.9e}",
            f"dv_az {p['az_rest_v'] - p['az_first_v']:.9e}",
            f"e1_1 {p['dump_e1_1_v']:.9e}",
            f"e1_2 {p['dump_e1_2_v']:.9e}",
        ]
    else:
        lines.append("cmp_os 0")
    if noise:
        need(p, "az_sigma_v", "flicker_inband_uv", "dump_rms_uv", "strobe_v", "cmp_latch_v",
             "leak_plate_a", "az_carry")
        if not 0 <= p["az_carry"] < 1:
            raise BenchError(f"params.json: az_carry = {p['az_carry']} is not in [0, 1)")
        # flicker after auto-zero: like the AZ error it recurs at every dump; as a white
        # per-conversion draw whose in-band part is ota_noise's figure over its 5.5
        fl = p["flicker_inband_uv"] * 1e-6 * math.sqrt(OSR) / 5.5
        lines += [
            f"az_sigma {math.hypot(p['az_sigma_v'], fl):.9e}",
            f"az_rho {p['az_carry']:.9e}",
            f"dump_sigma {p['dump_rms_uv'] * 1e-6:.9e}",
            # a decision sees the OTA in hold and the preamp through the preamp's band
            # (strobe_noise), and the latch's own noise (cmp_noise); ota_noise's hold_rms
            # and cmp_noise's vn_uv, each over its own band, are printed beside them
            f"hold_sigma {p['strobe_v']:.9e}",
            f"cmp_sigma {p['cmp_latch_v']:.9e}",
            f"leak {abs(p['leak_plate_a']):.9e}",
        ]
    vo, vx = p["ota_vo"], p["ota_vx"]
    if len(vo) != len(vx) or len(vo) < 2:
        raise BenchError("the OTA table's columns differ in length or are too short")
    lines.append(f"ota {len(vo)}")
    lines += [f"{a:.9e} {b:.9e}" for a, b in zip(vo, vx)]
    # the sampler and FLIP as the transistors show them (flip.sp): the output after FLIP
    # at each vin, turned into the island's charge over Ci, which the model's hold
    # equation turns back into that output; a least-squares cubic through the points gives
    # a smooth transfer (straight segments between six points would add kinks, and with
    # them harmonics, that no circuit has), tabulated every 50 mV over +/-1.1 V
    sv, fo = p["flip_vin"], p["flip_vo"]
    if len(sv) != len(fo) or len(sv) < 6:
        raise BenchError("the FLIP table's columns differ in length or hold under 6 points")
    ss = [v + (ci + cx) / ci * interp(v, vo, vx) for v in fo]
    coef = cubic_fit(sv, ss)
    grid = [-1.1 + 0.05 * i for i in range(45)]
    lines.append(f"samp {len(grid)}")
    lines += [f"{v:.9e} {sum(c * v ** k for k, c in enumerate(coef)):.9e}" for v in grid]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def cubic_fit(x, y):
    """Least-squares c0 + c1 x + c2 x^2 + c3 x^3 through the points: [c0, c1, c2, c3]."""
    import numpy as np
    a = np.vander(np.asarray(x, dtype=float), 4, increasing=True)
    c, *_ = np.linalg.lstsq(a, np.asarray(y, dtype=float), rcond=None)
    return [float(t) for t in c]


def interp(x, xs, ys):
    """Piecewise-linear y(x) through the table (xs rising), the end segments extended."""
    i = 1
    while i < len(xs) - 1 and xs[i] < x:
        i += 1
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])


def run_model(vvp, d, name, args):
    out = os.path.join(d, f"{name}.txt")
    text = run(["vvp", "-n", vvp, f"+out={out}"] + args, os.path.join(d, f"{name}.log"),
               cwd=d, timeout=1800)
    if "adc_model:" not in text or not os.path.exists(out):
        raise BenchError(f"model run {name} wrote no record")
    return out


def read_codes(path):
    """The code column of a model record."""
    codes = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            try:
                codes.append(int(line.split()[0]))
            except ValueError:
                raise BenchError(f"{path}: garbled row {line.strip()!r}")
    return codes


def agree(model_codes, circuit_codes):
    """The largest |model code - transistor code| over the inputs (LSB), and each
    difference (model less transistors), in the inputs' order."""
    if len(model_codes) != len(circuit_codes) or not model_codes:
        raise BenchError(f"{len(model_codes)} model codes against {len(circuit_codes)} "
                         "transistor codes")
    for c in list(model_codes) + list(circuit_codes):
        if not isinstance(c, int) or not 0 <= c <= 4095:
            raise BenchError(f"{c!r} is no 12-bit code")
    diffs = [m - c for m, c in zip(model_codes, circuit_codes)]
    return max(abs(x) for x in diffs), diffs


# ---------------------------------------------------------------- benches
def bench_model():
    d = env("SIGNOFF_DIR")
    p, text = block_runs(d, "model")
    sys.stdout.write(text)
    need(p, "alpha_meas", "sigma_alpha")
    alpha = max(ALPHA_MIN, abs(p["alpha_meas"]) + 3 * p["sigma_alpha"])
    vvp = build_model(d)
    par_on = os.path.join(d, "noise.par")
    par_off = os.path.join(d, "quiet.par")
    write_par(p, par_on, noise=True)
    write_par(p, par_off, noise=False)
    common = ["+mode=sine", f"+n={NREC}", f"+bin={KBIN}", f"+amp={AMP:.9f}", f"+skip={SKIP}",
              f"+alpha={alpha:.9e}", f"+seed={SEED}"]
    # the three records at once, each one Icarus thread
    args = {
        "shaped": common + [f"+par={par_on}", "+noise=1", "+shape=1"],
        "unshaped": common + [f"+par={par_on}", "+noise=1", "+shape=0"],
        "quiet": common + [f"+par={par_off}", "+noise=0", "+shape=1"],
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(args)) as pool:
        futs = {k: pool.submit(run_model, vvp, d, k, a) for k, a in args.items()}
        runs = {k: f.result() for k, f in futs.items()}
    import decimate
    res = {k: decimate.measure_file(v, KBIN, level_dbfs=-3.0) for k, v in runs.items()}
    sig_rms = AMP / math.sqrt(2)
    print(f"alpha_used_pct = {alpha * 100:.5f}")
    print(f"sndr_db = {res['shaped']['sndr_db']:.3f}")
    print(f"sfdr_dbc = {res['shaped']['sfdr_dbc']:.3f}")
    print(f"signal_dbfs = {res['shaped']['signal_dbfs']:.3f}")
    print(f"sndr_unshaped_db = {res['unshaped']['sndr_db']:.3f}")
    print(f"sfdr_unshaped_dbc = {res['unshaped']['sfdr_dbc']:.3f}")
    print(f"sndr_quiet_db = {res['quiet']['sndr_db']:.3f}")
    # the in-band noise terms, input-referred, uV (estimates): those that enter the
    # island's charge from the model's own accounting, the quantisation with the shaped
    # mismatch and the distortion from the noiseless run, the comparator's and the hold
    # noise from their sigmas (they enter no charge)
    terms = {
        "quant": sig_rms / 10 ** (res["quiet"]["sndr_db"] / 20) * 1e6,
        "samp": res["shaped"]["e_samp_inband_uv"],
        "dac": res["shaped"]["e_dac_inband_uv"],
        "az": res["shaped"]["e_az_inband_uv"],
        "dump": res["shaped"]["e_dump_inband_uv"],
        "droop": res["shaped"]["e_droop_inband_uv"],
        "strobe": p["strobe_v"] * 1e6 / math.sqrt(OSR),
        "latch": p["cmp_latch_v"] * 1e6 / math.sqrt(OSR),
    }
    for k, v in terms.items():
        print(f"n_{k}_uv = {v:.3f}")
    total = math.sqrt(sum(v * v for v in terms.values()))
    print(f"n_total_uv = {total:.3f}")
    print(f"sndr_budget_db = {20 * math.log10(sig_rms / (total * 1e-6)):.3f}")


def reverse_inputs(lines):
    """The convert deck's lines with its 8 inputs in reverse order: the values of the
    Vinp and Vinn PWL sources (each held from one step to the next, so every value sits
    twice, at a step's start and at the next step's end) and the `set vins` list, each
    reversed; the step times stay. A deck without exactly one of each fails."""
    out, seen = [], {"Vinp": 0, "Vinn": 0, "vins": 0}
    for line in lines:
        m = re.match(r"^(Vinp|Vinn)(\s+\S+\s+\S+\s+pwl\()([^)]*)(\).*)$", line, re.S)
        if m:
            tok = m.group(3).split()
            if len(tok) % 2:
                raise BenchError(f"{m.group(1)}: an odd PWL list")
            pts = [(tok[i], tok[i + 1]) for i in range(0, len(tok), 2)]
            # levels: the first point's, then every second point's (a step's end)
            levels = [pts[0][1]] + [pts[i][1] for i in range(2, len(pts), 2)]
            if len(levels) != 8 or any(pts[i][1] != pts[i - 1][1] for i in range(1, len(pts), 2)):
                raise BenchError(f"{m.group(1)}: not 8 held levels")
            levels.reverse()
            new = [(pts[0][0], levels[0])]
            for i in range(1, len(pts)):
                new.append((pts[i][0], levels[i // 2]))
            line = m.group(1) + m.group(2) + " ".join(f"{t} {v}" for t, v in new) + m.group(4)
            seen[m.group(1)] += 1
        m = re.match(r"^(set vins = \()([^)]*)(\).*)$", line, re.S)
        if m:
            vals = m.group(2).split()
            if len(vals) != 8:
                raise BenchError("set vins: not 8 inputs")
            line = m.group(1) + " " + " ".join(reversed(vals)) + " " + m.group(3)
            seen["vins"] += 1
        out.append(line)
    if any(n != 1 for n in seen.values()):
        raise BenchError(f"the convert deck's inputs are not one Vinp, one Vinn and one "
                         f"vins list: {seen}")
    return out


def compose_convert(d, reverse=False):
    """benches/convert.sp as signoff composes a deck: its title, the corner's header and
    the cells' netlist, then the deck with the project's includes written in; reverse: its
    8 inputs in reverse order."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vvp = os.path.join(d, "adc_cosim.vvp")
    run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, p) for p in
        ("sim/adc_cosim.sv", "rtl/selector.sv", "rtl/adc_ctrl.sv")],
        os.path.join(d, "iverilog_cosim.log"))

    def inline(path, depth=0):
        if depth > 4:
            raise BenchError(f"includes nested too deep at {path}")
        out = []
        for line in open(os.path.join(ROOT, path)):
            m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
            if m and not os.path.isabs(m.group(1)):
                out += inline(m.group(1), depth + 1)
            else:
                out.append(line.replace("$ROOT/build/adc_cosim.vvp", "adc_cosim.vvp"))
        return out

    import params
    body = inline("benches/convert.sp")
    if reverse:
        body = reverse_inputs(body)
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), params.KIT_CELLS)
    try:
        # the kit cells of the top's boundary buffers, which the cells' netlist lacks
        kit = params.kit_cell_defs("".join(body[1:]), open(netlist).read(), lib)
    except (OSError, params.ParamError) as e:
        raise BenchError(f"the kit's standard cells: {e}")
    return "".join([body[0], f".include {header}\n", f".include {netlist}\n", kit] + body[1:])


def ngspice(text, d, name):
    """One deck in batch in the run folder, with the .spiceinit of signoff's own deck runs;
    an ngspice error or a failed analysis voids the run (model/params.py's reading)."""
    import params
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("\n".join(params.SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
    try:
        out, _ = params.run_deck(name, text, d)
    except params.ParamError as e:
        raise BenchError(str(e))
    return out


# block decks of the agree set written as benches (plain decks that print the figures of
# rows): their figures are printed on as the convert bench's, each name behind its deck's
# prefix, so that the rows read them from the run at this corner and sample with no second
# run of the deck
PRINTED_DECKS = (("dump", "dump_"), ("ota_az", "ota_az_"))


def deck_figures(d, deck, prefix):
    """Every `name = number` line of a block deck's log (the agree set's run in
    d/params/params), as `prefix + name = number` lines in the order printed; a missing log
    or one without a figure fails."""
    path = os.path.join(d, "params", "params", f"{deck}.log")
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise BenchError(f"the {deck} deck's log: {e}")
    out = []
    for line in text.splitlines():
        m = FIG.match(line)
        if not m:
            continue
        try:
            x = float(m.group(2))
        except ValueError:
            continue
        if not math.isfinite(x):
            raise BenchError(f"{path}: {m.group(1)} = {m.group(2)} is not finite")
        out.append(f"{prefix}{m.group(1)} = {m.group(2)}")
    if not out:
        raise BenchError(f"{path}: no figure printed")
    return out


# The scheduling priority (nice) of the block runs of a convert run at a mismatch sample.
# signoff starts eight bench runs at a time, the convert bench's four corners and five
# samples first, so the ninth convert run starts only when one of the first eight ends.
# With the samples' block runs yielding the cores, the eight transistor decks and the
# corners' block runs go first, a corner run ends first, and the ninth starts early. Only
# the order in which the processes get the cores changes, none of what they compute.
SAMPLE_NICE = 10


def is_sample(header_text):
    """A header of a mismatch sample (the kit's MC_MM_SWITCH = 1) or of a corner (0)."""
    m = re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*([-+0-9.eE]+)\s*$", header_text,
                  re.MULTILINE | re.IGNORECASE)
    if not m:
        raise BenchError("the header sets no MC_MM_SWITCH: corner or sample unknown")
    return float(m.group(1)) != 0


def bench_convert(reverse=False):
    import dcerr
    d = env("SIGNOFF_DIR")
    try:
        with open(env("SIGNOFF_HEADER")) as f:
            sample = is_sample(f.read())
    except OSError as e:
        raise BenchError(f"the header: {e}")
    # the short block runs at this corner and sample for the model (2. below), started
    # first: they run beside the transistor deck
    h = start_block_runs(d, "agree", nice=SAMPLE_NICE if sample else 0)
    try:
        # 1. the transistors
        text = ngspice(compose_convert(d, reverse), d, "convert")
        for line in text.splitlines():
            if PASS.match(line):
                print(line.strip())
        try:
            pts = dcerr.parse(text)
            err, offset, gain = dcerr.measure(text)
        except dcerr.MeasureError as e:
            raise BenchError(f"the transistor codes: {e}")
    except BaseException:
        stop_block_runs(h)
        raise
    print(f"err_lsb = {err:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_rel = {gain:.6f}")
    # 2. the model on the same inputs, from the block runs
    p, _ = finish_block_runs(h)
    for deck, prefix in PRINTED_DECKS:
        for line in deck_figures(d, deck, prefix):
            print(line)
    need(p, "alpha_meas")
    vvp = build_model(d)
    par = os.path.join(d, "agree.par")
    write_par(p, par, noise=False, sample=True)
    vins = [v for v, _ in pts]
    inp = os.path.join(d, "agree_in.txt")
    with open(inp, "w") as f:
        f.write("\n".join(f"{v:.6f}" for v in vins) + "\n")
    out = run_model(vvp, d, "agree", [f"+par={par}", "+mode=dc", f"+in={inp}", "+noise=0",
                                      "+shape=1", f"+alpha={p['alpha_meas']:.9e}"])
    mcodes = read_codes(out)
    worst, diffs = agree(mcodes, [c for _, c in pts])
    for i, (m, df) in enumerate(zip(mcodes, diffs), 1):
        print(f"model_code_{i} = {m}")
        print(f"agree_diff_{i} = {df}")
    print(f"alpha_meas_ppm = {p['alpha_meas'] * 1e6:.3f}")
    print(f"agree_lsb = {worst}")


def main(argv):
    try:
        if argv[1:] == ["model"]:
            bench_model()
        elif argv[1:] == ["convert"]:
            bench_convert()
        elif argv[1:] == ["convert", "--reverse"]:
            bench_convert(reverse=True)
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except BenchError as e:
        print(f"run.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
