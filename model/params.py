#!/usr/bin/env python3
"""params: the real-number model's parameters at one corner, from transistor-level runs.

Runs the block decks (one ngspice thread each, --jobs of them at once) on the models, corner
and cells that signoff hands a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST), writes
$SIGNOFF_DIR/params.json and prints every figure as `name = number`.

    python3 model/params.py --set agree   caps, ota_dc, sample, dump, flip, cmp_offset,
                                          ota_az
    python3 model/params.py --set model   caps, ota_dc, sample, dump, flip, ota_noise,
                                          cmp_noise, switches, strobe_noise
    --jobs N                              up to N decks at once (default 1), each one
                                          ngspice thread; figures are read in the set's order

Decks: model/decks/caps.sp, ota_dc.sp, sample.sp (own); benches/dump.sp, ota_noise.sp,
cmp_noise.sp, switches.sp rerun as they stand. A deck is composed as its title, the
header, the netlist, any kit standard cell it names that the netlist lacks (copied from
the kit's library), then its lines after the title; ngspice runs it in batch in
$SIGNOFF_DIR/params/, unless another bench of the same tree ran the same deck on the same
models and cells: then its log is read from build/blockruns/ (BLOCKRUNS, below). At a corner
(no mismatch drawn) a deck's idle part, between IDLE_BEGIN and IDLE_END, is left out. Any ngspice error, a missing, repeated or non-numeric figure, a
figure out of its physical range, or a header whose vdd, temperature or capacitor file is
not the environment's corner exits non-zero, and no params.json is left.

Keys of params.json (SI units unless the name says otherwise), each from:
  corner, temp_c, vdd            the environment (SIGNOFF_CORNER, _TEMP, _VDD)
  c1 c2 ci_p ci_m cp_a1 cp_b1 cp_a2 cp_b2 cx_p cx_n alpha_meas kd ko1 ko2
                                 caps.sp: the capacitance matrix of a1 b1 a2 b2 xp xn op on
                                 (kd, ko1, ko2: what a dump couples onto the held cap,
                                 model/adc_model.sv)
  sigma_alpha                    the kit's MIM mismatch formula on the MIM instances
                                 between a1 and b1 and between a2 and b2 in the netlist
                                 (mim_mm, mim_dw_m, mim_units: the figures used)
  ota_vx ota_vo ota_gain_db      ota_dc.sp (ota_vo_min, ota_vo_max: where the table ends)
  samp_vin samp_vs samp_gain     sample.sp (samp_offset_v: the intercept of the same fit)
  vref_eff                       sample.sp: what C1 and C2 hold once REF has opened, mean
  flip_vin flip_vo flip_gain vref_flip
                                 flip.sp: the output after SMP and FLIP with the OTA and
                                 bias, at each vin; what C1 and C2 hold then, mean
  left_1v_pct left_31mv_pct zero_uv left_diff_pct pd_offset_v dump_e1_1_v dump_e1_2_v
                                 benches/dump.sp (dump_e1_K_v: the polarity part of cap K's
                                 dump, half of dpdm_seq_cK_uv)
  cmp_os_v                       model/decks/cmp_offset.sp (agree only): the comparator's
                                 offset at the sample
  az_first_v az_rest_v           benches/ota_az.sp (agree only): the settled xp - xn of the
                                 first conversion after wake and of the later ones
  az_rms_uv aux_ratio dump_rms_uv hold_rms_uv flicker_inband_uv az_inband_uv az_sigma_v
  tau_a_ns caux_pf cout_pf       benches/ota_noise.sp (model only; az_carry: the share of a
  az_carry                       conversion's auto-zero error the next one keeps, estimate)
  cmp_vn_v cmp_latch_v           benches/cmp_noise.sp (model only): vn_uv, vn_latch_uv
  strobe_v strobe_gain           model/decks/strobe_noise.sp (model only): the OTA in hold
                                 and the preamp together, at the comparator input
  leak_plate_a ron_samp_ohm      benches/switches.sp (model only)
  t_<deck>_s, t_total_s          the wall time of each deck and of all of them
"""
import argparse
import concurrent.futures
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The .spiceinit of signoff's own deck runs; the last line is filled with the root.
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

# deck name -> path from the project's root
DECKS = {
    "caps": "model/decks/caps.sp",
    "ota_dc": "model/decks/ota_dc.sp",
    "sample": "model/decks/sample.sp",
    "dump": "benches/dump.sp",
    "ota_noise": "benches/ota_noise.sp",
    "cmp_noise": "benches/cmp_noise.sp",
    "switches": "benches/switches.sp",
    "strobe_noise": "model/decks/strobe_noise.sp",
    "flip": "model/decks/flip.sp",
    "cmp_offset": "model/decks/cmp_offset.sp",
    "ota_az": "benches/ota_az.sp",
}
SETS = {
    "agree": ["caps", "ota_dc", "sample", "dump", "flip", "cmp_offset", "ota_az"],
    "model": ["caps", "ota_dc", "sample", "dump", "flip", "ota_noise", "cmp_noise",
              "switches", "strobe_noise"],
}

# the two-part auto-zero (spice/ota.spice): its slow part lasts the SMP's 124.5 ns of az
# less the 33 ns fast part
AZ_SLOW_S = 91.5e-9
# the nodes of the capacitance matrix, as caps.sp names them
CAP_NODES = ["a1", "b1", "a2", "b2", "xp", "xn", "op", "on"]
# the inputs of sample.sp, in its order
SAMP_VIN = [-0.93, -0.5, -0.25, 0.25, 0.5, 0.91]
# the kit's standard-cell library, for cells a deck names that the netlist lacks
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# SIGNOFF_CAP -> the kit's capacitor parameter file
CAP_FILES = {"typ": "parameters_cap_nom.spice", "nom": "parameters_cap_nom.spice",
             "high": "parameters_cap_high.spice", "low": "parameters_cap_low.spice"}
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


class ParamError(Exception):
    """A run or a figure that cannot be trusted."""


# ---------------------------------------------------------------- ngspice output

# lines that void a run: ngspice's errors, aborted analyses, failed measures
LOG_ERRORS = re.compile(
    r"(^|\W)error\b|aborted|timestep too small|failed!|no such vector|"
    r"singular matrix|can't find|cannot find|unknown subckt|not converge|"
    r"source stepping failed",
    re.IGNORECASE)
# "name = value", where ngspice's print, echo and meas write figures
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")


def log_errors(text):
    """The lines of an ngspice log that void the run (warnings of a redefined kit cell
    and of gmin or source stepping that then converged are not among them)."""
    bad = []
    for line in text.splitlines():
        if "redefinition of .subckt" in line:
            continue
        if LOG_ERRORS.search(line):
            bad.append(line.strip())
    return bad


def parse_figures(text):
    """Every `name = value` line of an ngspice log: name -> list of the value strings,
    in the order printed (a name printed once per point gives a list)."""
    out = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            out.setdefault(m.group(1), []).append(m.group(2))
    return out


def to_number(name, s):
    """A printed value as a finite float; anything else raises."""
    try:
        x = float(s)
    except ValueError:
        raise ParamError(f"{name}: '{s}' is not a number") from None
    if not math.isfinite(x):
        raise ParamError(f"{name}: {s} is not finite")
    return x


def figure(figs, name):
    """The one value printed as name."""
    vals = figs.get(name)
    if not vals:
        raise ParamError(f"{name}: not printed")
    if len(vals) != 1:
        raise ParamError(f"{name}: printed {len(vals)} times, once expected")
    return to_number(name, vals[0])


def series(figs, name):
    """Every value printed as name, in order."""
    vals = figs.get(name)
    if not vals:
        raise ParamError(f"{name}: not printed")
    return [to_number(name, v) for v in vals]


# ---------------------------------------------------------------- figures of each deck

def caps_figures(figs):
    """caps.sp: cap_D_M is Im(I of node M's source)/w with node D driven: C(D, M) for
    M != D, -Ctot(D) for M = D. Each coupling is the mean of its two reads. The kit's
    charge model is not quite reciprocal: an off switch's transcapacitances leave C(D, M)
    and C(M, D) apart by up to 43 aF on 9 fF couplings at ff_hot (0.5 %), the same at 1, 10
    and 100 MHz, so it is no conductance. The two reads must agree within 1e-6 of the larger
    read or of the smaller node's total (2 aF on a plate's 2.2 pF), plus 0.1 fF for that
    asymmetry; a read of the wrong node or a garbled entry misses by far more (1 % of a
    2 pF cap is 20 fF)."""
    c = {}
    for d in CAP_NODES:
        for m in CAP_NODES:
            c[d, m] = figure(figs, f"cap_{d}_{m}")
    tot = {}
    for d in CAP_NODES:
        tot[d] = -c[d, d]
        if tot[d] <= 0:
            raise ParamError(f"caps: node {d} total capacitance {tot[d]:g} F is not positive")

    def cc(i, j):
        a, b = c[i, j], c[j, i]
        if abs(a - b) > 1e-6 * max(abs(a), abs(b), min(tot[i], tot[j])) + 1e-16:
            raise ParamError(f"caps: C({i},{j}) = {a:g} and C({j},{i}) = {b:g} differ")
        return 0.5 * (a + b)

    r = {}
    r["c1"] = cc("a1", "b1")
    r["c2"] = cc("a2", "b2")
    r["ci_p"] = cc("xn", "op")
    r["ci_m"] = cc("xp", "on")
    r["cp_a1"] = tot["a1"] - r["c1"]
    r["cp_b1"] = tot["b1"] - r["c1"]
    r["cp_a2"] = tot["a2"] - r["c2"]
    r["cp_b2"] = tot["b2"] - r["c2"]
    r["cx_p"] = tot["xp"] - r["ci_m"]
    r["cx_n"] = tot["xn"] - r["ci_p"]
    for k, v in r.items():
        if v <= 0:
            raise ParamError(f"caps: {k} = {v:g} F is not positive")
    r["alpha_meas"] = (r["c1"] - r["c2"]) / (r["c1"] + r["c2"])
    # what a dump couples onto the held cap's difference (the model's header): the dumped
    # cap's plates (kd) and the outer plates, which follow the outputs (ko1, ko2)
    r["kd"] = cc("a1", "a2") + cc("b1", "b2") - cc("a1", "b2") - cc("b1", "a2")
    r["ko1"] = cc("a1", "op") - cc("a1", "on") - cc("b1", "op") + cc("b1", "on")
    r["ko2"] = cc("a2", "op") - cc("a2", "on") - cc("b2", "op") + cc("b2", "on")
    return r


def ota_dc_figures(figs):
    """ota_dc.sp: the table vo(vx), vo increasing; the gain at vo = 0 from the two points
    either side of the point nearest 0 (central difference); where the table ends."""
    vx = series(figs, "ota_vx")
    vo = series(figs, "ota_vo")
    if len(vx) != len(vo):
        raise ParamError(f"ota_dc: {len(vx)} vx against {len(vo)} vo")
    if len(vo) < 100:
        raise ParamError(f"ota_dc: {len(vo)} points, at least 100 expected")
    for k in range(1, len(vo)):
        if not (vo[k] > vo[k - 1] and vx[k] > vx[k - 1]):
            raise ParamError(f"ota_dc: the table does not increase at point {k} "
                             f"(vx {vx[k - 1]:g} -> {vx[k]:g}, vo {vo[k - 1]:g} -> {vo[k]:g})")
    j = min(range(len(vo)), key=lambda k: abs(vo[k]))
    if j == 0 or j == len(vo) - 1:
        raise ParamError("ota_dc: vo = 0 is at an end of the table")
    gain = (vo[j + 1] - vo[j - 1]) / (vx[j + 1] - vx[j - 1])
    if gain <= 0:
        raise ParamError(f"ota_dc: gain {gain:g} at vo = 0 is not positive")
    return {
        "ota_vx": vx, "ota_vo": vo,
        "ota_gain_db": 20 * math.log10(gain),
        "ota_vo_min": vo[0], "ota_vo_max": vo[-1],
        "az_vo_v": figure(figs, "az_vo_v"),
    }


def fit_line(x, y):
    """Least-squares slope and intercept."""
    n = len(x)
    if n < 2 or n != len(y):
        raise ParamError("fit: needs two or more pairs")
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise ParamError("fit: every x is the same")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return slope, my - slope * mx


def input_sweep(figs, deck, prefix, out):
    """A deck's runs over SAMP_VIN (sample.sp, flip.sp): the inputs, the outputs named
    PREFIX_OUT, and the mean of what C1 and C2 hold after REF (PREFIX_vref1, _vref2)."""
    vin = series(figs, f"{prefix}_vin")
    vo = series(figs, f"{prefix}_{out}")
    if len(vin) != len(SAMP_VIN) or len(vo) != len(SAMP_VIN):
        raise ParamError(f"{deck}: {len(vin)} vin and {len(vo)} {out}, {len(SAMP_VIN)} expected")
    for a, b in zip(vin, SAMP_VIN):
        if abs(a - b) > 1e-9:
            raise ParamError(f"{deck}: vin {a:g} where {b:g} expected")
    vr = series(figs, f"{prefix}_vref1") + series(figs, f"{prefix}_vref2")
    if len(vr) != 2 * len(SAMP_VIN) or not all(0.9 < v < 1.1 for v in vr):
        raise ParamError(f"{deck}: the DAC caps hold {vr} after REF, not near 1 V")
    return vin, vo, sum(vr) / len(vr)


def sample_figures(figs):
    """sample.sp: the sampled difference at each vin, and the line through them."""
    vin, vs, vref = input_sweep(figs, "sample", "samp", "vs")
    gain, off = fit_line(vin, vs)
    if not 0.9 < gain < 1.1:
        raise ParamError(f"sample: gain {gain:g} is not near 1")
    return {"samp_vin": vin, "samp_vs": vs, "samp_gain": gain, "samp_offset_v": off,
            "vref_eff": vref}


def dump_figures(figs):
    """benches/dump.sp as printed; pd_offset_v from its zero run. The deck dumps C1 with
    dp1, which puts plate a1 on xn and b1 on xp, so at the end of DUMP a1 - b1 = xn - xp:
    what the zero run leaves (zero_uv = a1 - b1) is the summing-node difference
    xp - xn = -zero."""
    r = {k: figure(figs, k) for k in ("left_1v_pct", "left_31mv_pct", "zero_uv", "left_diff_pct",
                                      "dpdm_seq_c1_uv", "dpdm_seq_c2_uv")}
    r["pd_offset_v"] = -r["zero_uv"] * 1e-6
    # the polarity part of each cap's dump as a conversion's later steps see it (RST and
    # SHARE in front): dVo(dp) - dVo(dm) = 2 e1 at a 0 V step
    for k in (1, 2):
        r[f"dump_e1_{k}_v"] = r[f"dpdm_seq_c{k}_uv"] * 0.5e-6
    return r


def ota_noise_figures(figs):
    """benches/ota_noise.sp as printed; az_sigma_v = the AZ error at the main input."""
    keys = ("az_rms_uv", "aux_ratio", "dump_rms_uv", "hold_rms_uv", "flicker_inband_uv",
            "az_inband_uv")
    r = {k: figure(figs, k) for k in keys}
    for k in keys:
        if r[k] <= 0:
            raise ParamError(f"ota_noise: {k} = {r[k]:g} is not positive")
    r["az_sigma_v"] = r["az_rms_uv"] * 1e-6 * r["aux_ratio"]
    # the share of the last conversion's stored error that the two-part auto-zero carries
    # on (spice/ota.spice): the storage keeps caux/(caux + the outputs' capacitance) of it
    # when it rejoins the aux gates after the fast part, and the slow part, AZ_SLOW_S long,
    # leaves exp(-AZ_SLOW_S/tau_a) of that (an estimate, as the noise itself); cout_pf is
    # the outputs' capacitance a side, which the bench reads from tau_a, gm_aux and Caux
    for k in ("tau_a_ns", "caux_pf", "cout_pf"):
        r[k] = figure(figs, k)
        if r[k] <= 0:
            raise ParamError(f"ota_noise: {k} = {r[k]:g} is not positive")
    share = r["caux_pf"] / (r["caux_pf"] + r["cout_pf"])
    r["az_carry"] = share * math.exp(-AZ_SLOW_S / (r["tau_a_ns"] * 1e-9))
    return r


def cmp_noise_figures(figs):
    vn = figure(figs, "vn_uv")
    if vn <= 0:
        raise ParamError(f"cmp_noise: vn_uv = {vn:g} is not positive")
    latch = figure(figs, "vn_latch_uv")
    if latch <= 0 or latch > vn:
        raise ParamError(f"cmp_noise: vn_latch_uv = {latch:g} is not within (0, vn_uv]")
    return {"cmp_vn_v": vn * 1e-6, "cmp_latch_v": latch * 1e-6}


def cmp_offset_figures(figs):
    """cmp_offset.sp: the comparator's offset, the model's sign (q = 1 when the input plus
    cmp_os_v is above 0). Each of the deck's two ramps must have flipped q exactly once."""
    for k in ("cmp_flips1", "cmp_flips2"):
        n = figure(figs, k)
        if n != 1:
            raise ParamError(f"cmp_offset: {k} = {n:g}, one flip expected")
    os_v = figure(figs, "cmp_os_v")
    thr = figure(figs, "cmp_thr_uv")
    if abs(os_v + thr * 1e-6) > 1e-9:
        raise ParamError(f"cmp_offset: cmp_os_v = {os_v:g} V is not minus cmp_thr_uv = {thr:g} uV")
    if abs(os_v) >= 12e-3:
        raise ParamError(f"cmp_offset: cmp_os_v = {os_v:g} V lies outside the deck's ramp")
    return {"cmp_os_v": os_v}


def ota_az_figures(figs):
    """benches/ota_az.sp: the settled xp - xn of the first conversion after wake (x1) and
    of the later ones (x2 to x4, their mean: the auto-zero's steady state), volts."""
    x = [figure(figs, f"x{k}_uv") for k in (1, 2, 3, 4)]
    for k, v in enumerate(x, 1):
        if abs(v) > 5000:
            raise ParamError(f"ota_az: x{k}_uv = {v:g}: not a residue of a few uV")
    return {"az_first_v": x[0] * 1e-6, "az_rest_v": sum(x[1:]) / 3 * 1e-6}


def flip_figures(figs):
    """flip.sp: the output after SMP and FLIP at each vin, and the references held."""
    vin, vo, vref = input_sweep(figs, "flip", "flip", "vo")
    for a, b in zip(vin, vo):
        if abs(b - a) > 0.05 * abs(a):
            raise ParamError(f"flip: vo = {b:g} at vin = {a:g}: not the sampled input")
    gain, _ = fit_line(vin, vo)
    return {"flip_vin": vin, "flip_vo": vo, "flip_gain": gain, "vref_flip": vref}


def strobe_noise_figures(figs):
    """strobe_noise.sp: the OTA in hold and the preamp together, at the comparator input."""
    v = figure(figs, "strobe_uv")
    g = figure(figs, "strobe_gain")
    if v <= 0 or g <= 1:
        raise ParamError(f"strobe_noise: strobe_uv = {v:g}, strobe_gain = {g:g}")
    return {"strobe_v": v * 1e-6, "strobe_gain": g}


def switches_figures(figs):
    leak = figure(figs, "leak_plate_na")
    ron = figure(figs, "ron_samp_max_ohm")
    if ron <= 0:
        raise ParamError(f"switches: ron_samp_max_ohm = {ron:g} is not positive")
    return {"leak_plate_a": leak * 1e-9, "ron_samp_ohm": ron}


FIGURES = {
    "caps": caps_figures,
    "ota_dc": ota_dc_figures,
    "sample": sample_figures,
    "dump": dump_figures,
    "ota_noise": ota_noise_figures,
    "cmp_noise": cmp_noise_figures,
    "switches": switches_figures,
    "strobe_noise": strobe_noise_figures,
    "flip": flip_figures,
    "cmp_offset": cmp_offset_figures,
    "ota_az": ota_az_figures,
}


# ---------------------------------------------------------------- MIM mismatch

def join_continuations(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    return lines


def subckt_lines(text, name):
    """The lines inside .subckt NAME ... .ends."""
    out, inside, found = [], False, False
    for s in join_continuations(text):
        low = s.lower()
        if low.startswith(".subckt"):
            parts = s.split()
            inside = len(parts) > 1 and parts[1].lower() == name.lower()
            found = found or inside
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside:
            out.append(s)
    if not found:
        raise ParamError(f"netlist: no .subckt {name}")
    return out


def mim_instances(text, cell="capcore"):
    """The MIM instances of a cell: (name, node1, node2, model, w, l, mult), w and l in
    um. An instance with m = k stands for k units that share one draw."""
    out = []
    for s in subckt_lines(text, cell):
        if not s or s[0] not in "xX":
            continue
        toks = s.split()
        params = {}
        plain = []
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
            else:
                plain.append(t)
        if not plain or plain[-1] not in MIM_MODELS:
            continue
        if len(plain) != 3:
            raise ParamError(f"netlist: MIM instance '{s}' has {len(plain) - 1} nodes, 2 expected")
        try:
            w = float(params["w"])
            l = float(params["l"])
            mult = float(params.get("mult", "1"))
            m = float(params.get("m", "1"))
        except (KeyError, ValueError):
            raise ParamError(f"netlist: MIM instance '{s}' lacks a numeric w or l") from None
        out.append((toks[0], plain[0], plain[1], plain[2], w, l, mult, m))
    return out


def kit_param(text, name, corner_factor):
    """A `.param name = {a+corner_factor*b} + ...` of the kit's files at the corner: the
    braced part, evaluated with corner_factor (the rest is the process Monte Carlo term,
    off in the headers used here). A bare number is taken as it stands."""
    m = re.search(r"^\s*\.param\s+" + re.escape(name) + r"\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)",
                  text, re.MULTILINE)
    if not m:
        m = re.search(r"^\s*\+\s*" + re.escape(name) + r"\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)",
                      text, re.MULTILINE)
    if not m:
        raise ParamError(f"kit: no .param {name}")
    expr = m.group(1).strip("{}").replace(" ", "")
    if not re.fullmatch(r"[-+0-9.eE*]*(corner_factor)?[-+0-9.eE*]*", expr):
        raise ParamError(f"kit: {name} = {expr} is not of the form a+corner_factor*b")
    try:
        val = eval(expr, {"__builtins__": {}}, {"corner_factor": corner_factor})
    except Exception:
        raise ParamError(f"kit: {name} = {expr} does not evaluate") from None
    return float(val)


def header_includes(text):
    return re.findall(r"^\s*\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


def header_param(text, name):
    m = re.search(r"^\s*\.param\s+" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*$",
                  text, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise ParamError(f"header: no .param {name}")
    return float(m.group(1))


def check_header(header_text, vdd, temp_c):
    """The header's .param vdd and .temp must be the environment's corner."""
    hv = header_param(header_text, "vdd")
    m = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise ParamError("header: no .temp")
    ht = float(m.group(1))
    if abs(hv - vdd) > 1e-9 or abs(ht - temp_c) > 1e-9:
        raise ParamError(f"header: vdd {hv:g} V, {ht:g} C where the environment says "
                         f"{vdd:g} V, {temp_c:g} C")


def kit_mim_figures(header_text, cap_corner):
    """sw_mm_cmim, sw_cap_mim_dw (m) and sw_cap_mim_ca (F/um2) from the kit files that
    the header includes: the capacitor parameter file of the corner (parameters_cap_*)
    and models_global.spice, where sw_mm_cmim is set."""
    if cap_corner not in CAP_FILES:
        raise ParamError(f"SIGNOFF_CAP = '{cap_corner}' is none of {sorted(CAP_FILES)}")
    want = CAP_FILES[cap_corner]
    inc = header_includes(header_text)
    capf = [p for p in inc if os.path.basename(p).startswith("parameters_cap_")]
    glob = [p for p in inc if os.path.basename(p) == "models_global.spice"]
    if len(capf) != 1 or len(glob) != 1:
        raise ParamError("header: includes no single parameters_cap_* and models_global.spice")
    if os.path.basename(capf[0]) != want:
        raise ParamError(f"header includes {os.path.basename(capf[0])} where SIGNOFF_CAP = "
                         f"{cap_corner} names {want}")
    cf = header_param(header_text, "corner_factor")
    try:
        with open(capf[0]) as f:
            ctext = f.read()
        with open(glob[0]) as f:
            gtext = f.read()
    except OSError as e:
        raise ParamError(f"kit: {e}") from None
    return {
        "mm": kit_param(gtext, "sw_mm_cmim", cf),
        "dw": kit_param(ctext, "sw_cap_mim_dw", cf),
        "ca": kit_param(ctext, "sw_cap_mim_ca", cf),
        "files": (capf[0], glob[0]),
    }


def sigma_alpha(instances, mm, dw, c_total=None, ca=None):
    """sigma of alpha = (C1 - C2)/(C1 + C2) from the kit's MIM mismatch: each instance
    draws sigma(C)/C = mm/sqrt(wc*lc*mult), wc = w + dw*1e6 (um), C = ca*wc*lc (times m
    copies, which share the draw). sigma(alpha) = sqrt(var(C1) + var(C2))/(C1 + C2), to
    first order; C1 + C2 is c_total (F, measured: MIM and wiring) if given, else the MIM
    alone. Returns (sigma_alpha, units of C1, units of C2)."""
    var = {1: 0.0, 2: 0.0}
    cmim = {1: 0.0, 2: 0.0}
    count = {1: 0, 2: 0}
    k = 1.0 if ca is None else ca
    for name, n1, n2, model, w, l, mult, m in instances:
        pair = {n1, n2}
        if pair == {"a1", "b1"}:
            j = 1
        elif pair == {"a2", "b2"}:
            j = 2
        else:
            continue
        wc = w + dw * 1e6
        lc = l + dw * 1e6
        if wc <= 0 or lc <= 0 or mult <= 0 or m <= 0:
            raise ParamError(f"MIM {name}: w, l, mult or m not positive")
        c = k * wc * lc * m
        var[j] += (c * mm / math.sqrt(wc * lc * mult)) ** 2
        cmim[j] += c
        count[j] += 1
    if count[1] == 0 or count[2] == 0:
        raise ParamError(f"netlist: {count[1]} MIM instances between a1 and b1, "
                         f"{count[2]} between a2 and b2")
    if c_total is not None and ca is None:
        raise ParamError("sigma_alpha: a measured total needs ca")
    total = c_total if c_total is not None else cmim[1] + cmim[2]
    return math.sqrt(var[1] + var[2]) / total, count[1], count[2]


# ---------------------------------------------------------------- running decks

def kit_cell_defs(deck_text, netlist_text, kit_lib):
    """Definitions, from the kit's library, of the sky130_fd_sc_hd cells that the deck
    names and neither it nor the netlist defines."""
    defined = set(n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)",
                                                  netlist_text + "\n" + deck_text,
                                                  re.MULTILINE | re.IGNORECASE))
    used = []
    for line in deck_text.splitlines():
        s = line.strip()
        if s.startswith("*") or not s:
            continue
        for n in re.findall(r"\b(sky130_fd_sc_hd__\w+)", s):
            if n.lower() not in defined and n not in used:
                used.append(n)
    if not used:
        return ""
    try:
        with open(kit_lib) as f:
            lib = f.read()
    except OSError as e:
        raise ParamError(f"kit cells {used}: {e}") from None
    out = [f"* kit cells that this deck uses, from {kit_lib}"]
    for n in used:
        m = re.search(r"^\.subckt\s+" + re.escape(n) + r"\s.*?^\.ends.*?$", lib,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not m:
            raise ParamError(f"kit cell {n} not in {kit_lib}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


# the clock generator's instances that a block deck copies (pad 2 and the smp_in and ref
# drivers: model/decks/flip.sp, sample.sp); each copy must name the same model or subckt
# with the same sizes as the netlist's clkgen, so that the deck opens the switches as the
# converter does
CLKGEN_COPIES = ("XRs2", "XCs2", "Xds2", "Xsib", "Xsii", "Xrfb", "Xrfi")


def instance_sizes(line):
    """(model or subckt, {param: value}) of an instance line: the last token without '='
    and the key=value tokens, keys in lower case."""
    toks = line.split()
    plain = [t for t in toks[1:] if "=" not in t]
    if not plain:
        raise ParamError(f"instance line without a model: {line}")
    kv = {}
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            kv[k.lower()] = v
    return plain[-1].lower(), kv


def check_clkgen_copies(body, netlist_text):
    """Each CLKGEN_COPIES instance in a deck's body against the netlist's clkgen."""
    deck = {ln.split()[0]: ln for ln in join_continuations(body)
            if ln and ln.split()[0] in CLKGEN_COPIES}
    if not deck:
        return
    cg = {ln.split()[0]: ln for ln in subckt_lines(netlist_text, "clkgen") if ln}
    for name, line in sorted(deck.items()):
        if name not in cg:
            raise ParamError(f"{name}: copied from the clock generator, not in its netlist")
        if instance_sizes(line) != instance_sizes(cg[name]):
            raise ParamError(f"{name}: {line!r} is not the clock generator's {cg[name]!r}")


# the marker lines around a block deck's idle instances: blocks that sit idle, tied to the
# rails, only so that at a mismatch sample the measured blocks draw the same deviations as
# in the converter (model/decks/cmp_offset.sp, ota_dc.sp)
IDLE_BEGIN = "* idle: begin"
IDLE_END = "* idle: end"


def drop_idle(lines):
    """The deck's lines without those from IDLE_BEGIN to IDLE_END, both included: for a
    run without mismatch, where the idle blocks draw nothing and are tied to the rails
    apart from the measured circuit. Markers out of pair fail."""
    out, inside = [], False
    for line in lines:
        s = line.strip()
        if s == IDLE_BEGIN:
            if inside:
                raise ParamError(f"'{IDLE_BEGIN}' inside an idle part")
            inside = True
        elif s == IDLE_END:
            if not inside:
                raise ParamError(f"'{IDLE_END}' without '{IDLE_BEGIN}'")
            inside = False
        elif not inside:
            out.append(line)
    if inside:
        raise ParamError(f"'{IDLE_BEGIN}' without '{IDLE_END}'")
    return out


def compose(name, deck_path, header, netlist, netlist_text, kit_lib, mismatch=True):
    """The deck as run: its title, the header, the netlist, kit cells it needs, then its
    lines after the title; without mismatch (a corner), the idle part left out."""
    with open(deck_path) as f:
        lines = f.read().splitlines(keepends=True)
    if not lines:
        raise ParamError(f"{deck_path} is empty")
    body = lines[1:]
    body = "".join(body if mismatch else drop_idle(body))
    title = lines[0].rstrip("\n")
    check_clkgen_copies(body, netlist_text)
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            + kit_cell_defs(body, netlist_text, kit_lib) + body)


def run_deck(name, text, workdir):
    """ngspice in batch on one deck in workdir; returns its log and the wall time."""
    cir = os.path.join(workdir, name + ".cir")
    log = os.path.join(workdir, name + ".log")
    with open(cir, "w") as f:
        f.write(text)
    t0 = time.monotonic()
    try:
        with open(log, "w") as f:
            p = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=workdir,
                               stdout=f, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ParamError("ngspice not found") from None
    dt = time.monotonic() - t0
    with open(log) as f:
        out = f.read()
    bad = log_errors(out)
    if p.returncode != 0 or bad:
        shown = "; ".join(bad[:5]) or "no error line"
        raise ParamError(f"{name}: ngspice exit {p.returncode}: {shown} (log {log})")
    return out, dt


# Block runs shared by the benches of one run: the model and convert benches at a corner run
# five of the same decks (caps, ota_dc, sample, dump, flip) on the same models and cells. A
# deck's log is kept in BLOCKRUNS under a key, the SHA-256 of all that ngspice reads for it
# (the composed deck with the header's and netlist's paths left out, the header's and the
# netlist's lines other than comments, .spiceinit and ngspice's version); a run that finds
# the key reads that log in place of running the same deck again. Another bench's run of the
# key in progress is waited for (a lock on the key), and a run that fails keeps no log.
BLOCKRUNS = os.path.join(ROOT, "build", "blockruns")


def uncommented(text):
    """The lines of a netlist that are not comments (a '*' in the first column)."""
    return "\n".join(ln for ln in text.splitlines() if not ln.startswith("*"))


def run_key(text, header, netlist, header_text, netlist_text, spiceinit, version):
    """The key of a composed deck: equal where ngspice reads the same deck, models and cells
    under other paths or comments."""
    body = text.replace(f".include {header}\n", ".include HEADER\n", 1)
    body = body.replace(f".include {netlist}\n", ".include NETLIST\n", 1)
    h = hashlib.sha256()
    for part in (body, uncommented(header_text), uncommented(netlist_text), spiceinit, version):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def ngspice_version():
    """ngspice's own version line, part of every key."""
    try:
        p = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ParamError(f"ngspice -v: {e}") from None
    lines = [ln.strip() for ln in p.stdout.splitlines() if "ngspice" in ln.lower() and ln.strip()]
    if p.returncode != 0 or not lines:
        raise ParamError(f"ngspice -v printed no version (exit {p.returncode})")
    return lines[0]


def run_kept(name, text, workdir, key, store=None):
    """run_deck, or the log kept under key by an earlier run of the same deck; returns the
    log, the time taken here and whether the log was read."""
    store = store or BLOCKRUNS
    os.makedirs(store, exist_ok=True)
    kept = os.path.join(store, key + ".log")
    t0 = time.monotonic()
    with open(os.path.join(store, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(kept):
            with open(kept) as f:
                out = f.read()
            bad = log_errors(out)
            if bad:
                raise ParamError(f"{name}: the kept log {kept} has errors: {bad[0]}")
            with open(os.path.join(workdir, name + ".cir"), "w") as f:
                f.write(text)
            with open(os.path.join(workdir, name + ".log"), "w") as f:
                f.write(out)
            return out, time.monotonic() - t0, True
        out, dt = run_deck(name, text, workdir)
        with open(kept + ".tmp", "w") as f:
            f.write(out)
        os.replace(kept + ".tmp", kept)
        return out, dt, False


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        raise ParamError(f"{name} is not set")
    return v


def fmt(x):
    return f"{x:.10g}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--set", choices=sorted(SETS), required=True)
    ap.add_argument("--jobs", type=int, default=1,
                    help="decks run at once, each one ngspice thread (default 1)")
    args = ap.parse_args(argv)
    if args.jobs < 1:
        print("params: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        header = env("SIGNOFF_HEADER")
        netlist = env("SIGNOFF_NETLIST")
        outdir = env("SIGNOFF_DIR")
        res = {"corner": env("SIGNOFF_CORNER"),
               "temp_c": to_number("SIGNOFF_TEMP", env("SIGNOFF_TEMP")),
               "vdd": to_number("SIGNOFF_VDD", env("SIGNOFF_VDD"))}
        cap_corner = env("SIGNOFF_CAP")
        kit_lib = os.path.join(env("PDK_ROOT"), KIT_CELLS)
        out_json = os.path.join(outdir, "params.json")
        if os.path.exists(out_json):
            os.remove(out_json)
        with open(header) as f:
            header_text = f.read()
        with open(netlist) as f:
            netlist_text = f.read()
        check_header(header_text, res["vdd"], res["temp_c"])
        # a mismatch sample draws deviations (the kit's MC_MM_SWITCH = 1); a corner does not
        mismatch = header_param(header_text, "MC_MM_SWITCH") != 0
        kit = kit_mim_figures(header_text, cap_corner)
        mims = mim_instances(netlist_text)

        workdir = os.path.join(outdir, "params")
        os.makedirs(workdir, exist_ok=True)
        spiceinit = "\n".join(SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write(spiceinit)
        version = ngspice_version()

        def one(name):
            text = compose(name, os.path.join(ROOT, DECKS[name]), header, netlist,
                           netlist_text, kit_lib, mismatch)
            key = run_key(text, header, netlist, header_text, netlist_text, spiceinit, version)
            return (key,) + run_kept(name, text, workdir, key)

        # the decks are independent of each other: up to --jobs of them at once, each one
        # ngspice thread; their figures are read in the set's order
        names = SETS[args.set]
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
        try:
            runs = [pool.submit(one, name) for name in names]
            done = [r.result() for r in runs]
        finally:
            # a deck that failed leaves the ones not yet started unstarted
            pool.shutdown(wait=True, cancel_futures=True)

        t_all = 0.0
        for name, (key, out, dt, read) in zip(names, done):
            if read:
                print(f"note: {name}: the log of the same deck, models and cells run by "
                      f"another bench of this tree, read from {BLOCKRUNS}/{key}.log", flush=True)
            figs = FIGURES[name](parse_figures(out))
            res.update(figs)
            res[f"t_{name}_s"] = dt
            t_all += dt
            print(f"t_{name}_s = {dt:.1f}", flush=True)
        res["t_total_s"] = t_all

        sa, n1, n2 = sigma_alpha(mims, kit["mm"], kit["dw"],
                                 c_total=res["c1"] + res["c2"], ca=kit["ca"])
        res["sigma_alpha"] = sa
        res["mim_mm"] = kit["mm"]
        res["mim_dw_m"] = kit["dw"]
        res["mim_units"] = float(n1 + n2)
    except ParamError as e:
        print(f"params: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"params: {e}", file=sys.stderr)
        return 1

    print(f"note: sigma_alpha from sigma(C)/C = {kit['mm']:g}/sqrt(wc*lc um2) per MIM "
          f"instance (sw_mm_cmim, {kit['files'][1]}), wc = w + {kit['dw'] * 1e6:g} um "
          f"(sw_cap_mim_dw, {kit['files'][0]}), {n1} + {n2} instances, over the measured "
          f"c1 + c2")
    for k, v in res.items():
        if isinstance(v, list):
            if k in ("samp_vin", "samp_vs"):
                for i, x in enumerate(v, 1):
                    print(f"{k}_{i} = {fmt(x)}")
            continue
        if isinstance(v, str):
            continue
        print(f"{k} = {fmt(v)}")
    print(f"ota_points = {len(res['ota_vo'])}")
    with open(out_json, "w") as f:
        json.dump(res, f, indent=1)
        f.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
