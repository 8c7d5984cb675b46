"""Short tests of model/params.py: ngspice output, the figures of each deck, the netlist's
MIM instances and the kit's mismatch formula, each with a known answer."""
import importlib.util
import math
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
spec = importlib.util.spec_from_file_location("params", os.path.join(ROOT, "model", "params.py"))
params = importlib.util.module_from_spec(spec)
spec.loader.exec_module(params)
ParamError = params.ParamError


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---------------------------------------------------------------- ngspice output

def test_dump_log_figures_and_sign():
    figs = params.parse_figures(case("params_dump.log"))
    r = params.dump_figures(figs)
    assert r["left_1v_pct"] == pytest.approx(-0.00283938)
    assert r["left_diff_pct"] == pytest.approx(0.00226284)
    # zero run: a1 - b1 = xn - xp = +0.4 uV, so xp - xn = -0.4 uV (not +0.4, not 0.4 V)
    assert r["pd_offset_v"] == pytest.approx(-0.4e-6)
    # dVo(dp) - dVo(dm) = 2 e1: e1 is half of it, in volts, each cap its own
    assert r["dump_e1_1_v"] == pytest.approx(-28.7e-6)
    assert r["dump_e1_2_v"] == pytest.approx(6.3e-6)


def test_dump_caps_are_not_swapped():
    text = case("params_dump.log").replace("dpdm_seq_c1_uv = -57.4", "dpdm_seq_c1_uv = 12.6x")
    text = text.replace("dpdm_seq_c2_uv = 12.6", "dpdm_seq_c2_uv = -57.4").replace("12.6x", "12.6")
    r = params.dump_figures(params.parse_figures(text))
    assert r["dump_e1_1_v"] == pytest.approx(6.3e-6)
    assert r["dump_e1_2_v"] == pytest.approx(-28.7e-6)


def test_log_with_only_warnings_is_clean():
    assert params.log_errors(case("params_dump.log")) == []


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xbpd pdi 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2",
    "doAnalyses: TRAN:  Timestep too small; time = 1.55e-07, timestep = 6.25e-22",
    "tran simulation(s) aborted",
    "Warning: source stepping failed",
    "Error: measure  tx  :  failed!",
])
def test_error_lines_void_the_run(line):
    assert params.log_errors("Circuit: * x\n" + line + "\nleft_1v_pct = 1\n") != []


@pytest.mark.parametrize("text", [
    "left_1v_pct = 0.0.1\n",          # garbled
    "left_1v_pct = nan\n",            # not finite
    "left_1v_pct = \n",               # empty
    "left_1v_pct = 1\nleft_1v_pct = 2\n",   # printed twice
    "left_31mv_pct = 1\n",            # missing
])
def test_bad_or_missing_figure_fails(text):
    with pytest.raises(ParamError):
        params.figure(params.parse_figures(text), "left_1v_pct")


@pytest.mark.parametrize("line", ["zero_uv = 0.4\n", "dpdm_seq_c2_uv = 12.6\n"])
def test_dump_missing_figure_fails(line):
    text = case("params_dump.log").replace(line, "")
    with pytest.raises(ParamError):
        params.dump_figures(params.parse_figures(text))


def test_print_format_of_eleven_digits_is_read():
    figs = params.parse_figures("cap_a1_b1 = 2.0611500000e-12\nsamp_vs = -9.299887235e-01\n")
    assert params.figure(figs, "cap_a1_b1") == 2.06115e-12
    assert params.figure(figs, "samp_vs") == pytest.approx(-0.9299887235, abs=1e-12)


# ---------------------------------------------------------------- caps

def caps_log(c, tot, swap=()):
    """A caps.sp log from a symmetric coupling table c[(i, j)] and totals tot[i]."""
    lines = []
    for d in params.CAP_NODES:
        for m in params.CAP_NODES:
            if d == m:
                v = -tot[d]
            else:
                v = c.get((d, m), c.get((m, d), 1e-15))
            if (d, m) in swap:
                v *= 1.01
            lines.append(f"cap_{d}_{m} = {v:.10e}")
    return "\n".join(lines) + "\n"


def caps_case():
    c = {("a1", "b1"): 2.0e-12, ("a2", "b2"): 2.002e-12,
         ("xn", "op"): 8.0e-12, ("xp", "on"): 8.1e-12}
    tot = {"a1": 2.1e-12, "b1": 2.2e-12, "a2": 2.3e-12, "b2": 2.4e-12,
           "xp": 8.3e-12, "xn": 8.25e-12, "op": 8.5e-12, "on": 8.6e-12}
    return c, tot


def test_caps_known_matrix():
    c, tot = caps_case()
    r = params.caps_figures(params.parse_figures(caps_log(c, tot)))
    assert r["c1"] == pytest.approx(2.0e-12)
    assert r["c2"] == pytest.approx(2.002e-12)
    assert r["ci_p"] == pytest.approx(8.0e-12)      # xn - op, not xp - on
    assert r["ci_m"] == pytest.approx(8.1e-12)
    assert r["cp_a1"] == pytest.approx(0.1e-12)
    assert r["cp_b2"] == pytest.approx(2.4e-12 - 2.002e-12)
    assert r["cx_p"] == pytest.approx(8.3e-12 - 8.1e-12)   # xp less its Ci- (on)
    assert r["cx_n"] == pytest.approx(8.25e-12 - 8.0e-12)  # xn less its Ci+ (op)
    # C1 < C2: alpha negative, -0.05 %
    assert r["alpha_meas"] == pytest.approx(-0.002e-12 / 4.002e-12)
    # every other coupling 1 fF: nothing couples onto a held cap's difference
    assert r["kd"] == pytest.approx(0.0, abs=1e-20)
    assert r["ko1"] == pytest.approx(0.0, abs=1e-20)


def test_caps_coupling_onto_the_held_cap():
    # like plates 9 and 11.6 fF, unlike 6 and 6.5 fF: kd = 9 + 11.6 - 6 - 6.5 = 8.1 fF;
    # C1's plates to the outer plates: a1 1.8 op 0.7 on, b1 0.2 op 2.1 on: ko1 = 1.1 + 1.9 = 3 fF
    c, tot = caps_case()
    c.update({("a1", "a2"): 9e-15, ("b1", "b2"): 11.6e-15, ("a1", "b2"): 6e-15,
              ("b1", "a2"): 6.5e-15, ("a1", "op"): 1.8e-15, ("a1", "on"): 0.7e-15,
              ("b1", "op"): 0.2e-15, ("b1", "on"): 2.1e-15})
    r = params.caps_figures(params.parse_figures(caps_log(c, tot)))
    assert r["kd"] == pytest.approx(8.1e-15)
    assert r["ko1"] == pytest.approx(3.0e-15)
    assert r["ko2"] == pytest.approx(0.0, abs=1e-20)
    # op and on swapped: the sign follows
    c[("a1", "op")], c[("a1", "on")] = c[("a1", "on")], c[("a1", "op")]
    c[("b1", "op")], c[("b1", "on")] = c[("b1", "on")], c[("b1", "op")]
    r = params.caps_figures(params.parse_figures(caps_log(c, tot)))
    assert r["ko1"] == pytest.approx(-3.0e-15)


def test_caps_swapped_caps_give_opposite_alpha():
    c, tot = caps_case()
    c[("a1", "b1")], c[("a2", "b2")] = c[("a2", "b2")], c[("a1", "b1")]
    r = params.caps_figures(params.parse_figures(caps_log(c, tot)))
    assert r["alpha_meas"] == pytest.approx(+0.002e-12 / 4.002e-12)


def test_caps_non_reciprocal_read_fails():
    c, tot = caps_case()
    with pytest.raises(ParamError):
        params.caps_figures(params.parse_figures(caps_log(c, tot, swap={("a1", "b1")})))


def test_caps_missing_entry_fails():
    c, tot = caps_case()
    text = caps_log(c, tot).replace("cap_xp_on", "cap_xp_om")
    with pytest.raises(ParamError):
        params.caps_figures(params.parse_figures(text))


# ---------------------------------------------------------------- ota_dc and sample

def ota_log(gain=7000.0, n=113, flip=None):
    lines = ["az_vo_v = 1e-12"]
    for k in range(n):
        vo = -1.12 + 2.24 * k / (n - 1)
        vx = vo / gain
        if flip == k:
            vo = -vo
        lines.append(f"ota_vx = {vx:.10e}")
        lines.append(f"ota_vo = {vo:.10e}")
    return "\n".join(lines) + "\n"


def test_ota_gain_known():
    r = params.ota_dc_figures(params.parse_figures(ota_log(7000.0)))
    assert r["ota_gain_db"] == pytest.approx(20 * math.log10(7000.0), abs=1e-6)
    assert len(r["ota_vx"]) == 113
    assert r["ota_vo_max"] == pytest.approx(1.12)


def test_ota_not_increasing_fails():
    with pytest.raises(ParamError):
        params.ota_dc_figures(params.parse_figures(ota_log(flip=80)))


def test_ota_short_table_fails():
    with pytest.raises(ParamError):
        params.ota_dc_figures(params.parse_figures(ota_log(n=50)))


def samp_log(vins, g=1.001, off=1e-4, vref=(1.004, 1.006)):
    out = []
    for v in vins:
        out += [f"samp_vin = {v:.10e}", f"samp_vs = {g * v + off:.10e}"]
        if vref:
            out += [f"samp_vref1 = {vref[0]:.10e}", f"samp_vref2 = {vref[1]:.10e}"]
    return "\n".join(out) + "\n"


def test_sample_gain_and_offset_known():
    r = params.sample_figures(params.parse_figures(samp_log(params.SAMP_VIN)))
    assert r["samp_gain"] == pytest.approx(1.001, abs=1e-9)
    assert r["samp_offset_v"] == pytest.approx(1e-4, abs=1e-12)
    assert r["vref_eff"] == pytest.approx(1.005, abs=1e-12)


def test_sample_reference_missing_or_far_fails():
    with pytest.raises(ParamError):
        params.sample_figures(params.parse_figures(samp_log(params.SAMP_VIN, vref=None)))
    with pytest.raises(ParamError):
        params.sample_figures(params.parse_figures(samp_log(params.SAMP_VIN, vref=(0.5, 1.0))))


def test_sample_reordered_inputs_fail():
    with pytest.raises(ParamError):
        params.sample_figures(params.parse_figures(samp_log(params.SAMP_VIN[::-1])))


def test_sample_missing_point_fails():
    with pytest.raises(ParamError):
        params.sample_figures(params.parse_figures(samp_log(params.SAMP_VIN[:5])))


# ---------------------------------------------------------------- MIM mismatch

def test_mim_instances_of_the_core_only():
    inst = params.mim_instances(case("params_mim_two.spice"))
    names = [i[0] for i in inst]
    assert names == ["X1", "X2", "X3", "X4"]          # X9 is in another cell
    x2 = inst[1]
    assert (x2[1], x2[2], x2[3], x2[4], x2[5]) == ("b2", "a2", "sky130_fd_pr__cap_mim_m3_2", 10.0, 10.0)


def test_sigma_alpha_two_instances():
    # one 10 x 10 um instance a cap, dw 0.15 um: sigma(C)/C = 4.7e-3/10.15 each;
    # sigma(alpha) = sqrt(2) sigma(C)/(2 C) = 4.7e-3/10.15/sqrt(2)
    inst = params.mim_instances(case("params_mim_two.spice"))
    sa, n1, n2 = params.sigma_alpha(inst, 4.7e-3, 1.5e-7)
    assert (n1, n2) == (1, 1)
    assert sa == pytest.approx(4.7e-3 / 10.15 / math.sqrt(2), rel=1e-9)


def test_sigma_alpha_over_measured_total():
    # wiring doubles the total: half the sigma
    inst = params.mim_instances(case("params_mim_two.spice"))
    ca = 2e-15
    cmim = 2 * ca * 10.15 ** 2
    sa, _, _ = params.sigma_alpha(inst, 4.7e-3, 1.5e-7, c_total=2 * cmim, ca=ca)
    assert sa == pytest.approx(4.7e-3 / 10.15 / math.sqrt(2) / 2, rel=1e-9)


def test_sigma_alpha_unequal_caps():
    # C1 one unit of 10 x 10, C2 one of 20 x 20 (dw 0): var = (100 s1)^2 + (400 s2)^2,
    # s1 = mm/10, s2 = mm/20, total 500
    inst = [("X1", "a1", "b1", "m", 10.0, 10.0, 1.0, 1.0), ("X2", "b2", "a2", "m", 20.0, 20.0, 1.0, 1.0)]
    sa, _, _ = params.sigma_alpha(inst, 1e-2, 0.0)
    want = math.sqrt((100 * 1e-3) ** 2 + (400 * 5e-4) ** 2) / 500
    assert sa == pytest.approx(want, rel=1e-12)
    inst_r = [("X1", "a1", "b1", "m", 20.0, 20.0, 1.0, 1.0), ("X2", "b2", "a2", "m", 10.0, 10.0, 1.0, 1.0)]
    assert params.sigma_alpha(inst_r, 1e-2, 0.0)[0] == pytest.approx(want, rel=1e-12)


def test_sigma_alpha_without_c2_fails():
    inst = [i for i in params.mim_instances(case("params_mim_two.spice")) if i[0] != "X2"]
    with pytest.raises(ParamError):
        params.sigma_alpha(inst, 4.7e-3, 1.5e-7)


def test_netlist_without_core_fails():
    with pytest.raises(ParamError):
        params.mim_instances(case("params_mim_two.spice"), cell="nocell")


KIT = os.path.join(CASES, "params_kit")


def header(tmp_path, cf="1"):
    """A header in the form signoff writes, on the typed kit files of tests/cases."""
    h = tmp_path / "header.spice"
    h.write_text("* ss_hot\n"
                 f".param corner_factor={cf}\n"
                 f".include {os.path.join(KIT, 'parameters_cap_high.spice')}\n"
                 f".include {os.path.join(KIT, 'models_global.spice')}\n"
                 ".temp 105\n")
    return h.read_text()


def test_kit_figures_from_the_header(tmp_path):
    k = params.kit_mim_figures(header(tmp_path), "high")
    assert k["mm"] == pytest.approx(4.0e-3)
    assert k["dw"] == pytest.approx(2.5e-7)           # 1.5e-7 + 1 x 1e-7
    assert k["ca"] == pytest.approx(2.25e-15)
    k0 = params.kit_mim_figures(header(tmp_path, cf="0"), "high")
    assert k0["dw"] == pytest.approx(1.5e-7)


def test_kit_file_of_another_corner_fails(tmp_path):
    # the header includes parameters_cap_high, SIGNOFF_CAP = typ names parameters_cap_nom
    with pytest.raises(ParamError):
        params.kit_mim_figures(header(tmp_path), "typ")


def test_unknown_cap_corner_fails(tmp_path):
    with pytest.raises(ParamError):
        params.kit_mim_figures(header(tmp_path), "nokit")


# ---------------------------------------------------------------- composing decks

def test_kit_cell_copied_when_the_netlist_lacks_it():
    deck = "Xb a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\nXi a 0 0 vdd vdd z sky130_fd_sc_hd__inv_1\n"
    net = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    out = params.kit_cell_defs(deck, net, os.path.join(CASES, "params_cells.spice"))
    assert ".subckt sky130_fd_sc_hd__buf_2" in out
    assert "sky130_fd_sc_hd__inv_1 A" not in out


def test_kit_cell_missing_from_library_fails():
    deck = "Xb a 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1\n"
    with pytest.raises(ParamError):
        params.kit_cell_defs(deck, "", os.path.join(CASES, "params_cells.spice"))


def test_missing_environment_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert params.main(["--set", "agree"]) == 1


def test_compose_order(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d: a deck\nXb a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\n.end\n")
    out = params.compose("d", str(deck), "/h/header.spice", "/n/cells.spice", "",
                         os.path.join(CASES, "params_cells.spice")).splitlines()
    assert out[0] == "* d: a deck"
    assert out[1] == ".include /h/header.spice"
    assert out[2] == ".include /n/cells.spice"
    assert out.index(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X") < out.index(".end")
    assert out.count("* d: a deck") == 1


IDLE_DECK = ("* d: a deck\nVa a 0 1\n* idle: begin\nXcore vdda 0 0 capcore\n+ 0 vdda\n"
             "* idle: end\nXdut a 0 comparator\n.end\n")


def test_compose_leaves_the_idle_part_out_only_without_mismatch(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text(IDLE_DECK)
    kit = os.path.join(CASES, "params_cells.spice")
    corner = params.compose("d", str(deck), "/h", "/n", "", kit, mismatch=False).splitlines()
    sample = params.compose("d", str(deck), "/h", "/n", "", kit, mismatch=True).splitlines()
    assert corner[3:] == ["Va a 0 1", "Xdut a 0 comparator", ".end"]
    # at a sample every line stays, in its order: the idle blocks draw before the measured
    assert sample[3:] == IDLE_DECK.splitlines()[1:]
    assert sample.index("Xcore vdda 0 0 capcore") < sample.index("Xdut a 0 comparator")


@pytest.mark.parametrize("lines", [
    ["* idle: begin\n", "Xa 1 0 x\n"],                       # never ended
    ["Xa 1 0 x\n", "* idle: end\n"],                         # ended, never begun
    ["* idle: begin\n", "* idle: begin\n", "* idle: end\n"],  # begun twice
])
def test_idle_markers_out_of_pair_fail(lines):
    with pytest.raises(ParamError):
        params.drop_idle(lines)


def test_a_deck_without_idle_part_is_unchanged():
    lines = ["Va a 0 1\n", "* idle blocks: none here\n", ".end\n"]
    assert params.drop_idle(lines) == lines


CG_NET = """.subckt clkgen vddd vssd s2in ref ref_b
XRs2 s2in ns2 vssd sky130_fd_pr__res_high_po w=0.35 l=37
Xrfb s2 ref_b vddd vssd clkgen_inv wn=2.6 wp=4
Xrfi ref_b ref vddd vssd clkgen_inv wn=1.3
+ wp=2
.ends clkgen
"""


def test_clkgen_copies_with_the_same_sizes_pass():
    body = ("XRs2 s2in ns2 0 sky130_fd_pr__res_high_po w=0.35 l=37\n"
            "Xrfb s2 ref_b vdda 0 clkgen_inv wn=2.6 wp=4\n"
            "Xrfi ref_b ref vdda 0 clkgen_inv WN=1.3 wp=2\n"
            "Xother a b vdda 0 clkgen_inv wn=9 wp=9\n")
    params.check_clkgen_copies(body, CG_NET)


@pytest.mark.parametrize("line", [
    "Xrfb s2 ref_b vdda 0 clkgen_inv wn=5.2 wp=4",           # another width
    "Xrfb s2 ref_b vdda 0 clkgen_inv wn=2.6",                # a size left out
    "XRs2 s2in ns2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=37",  # another device
    "Xsib s2 smp_in_b vdda 0 clkgen_inv wn=5.2 wp=8",        # not in the netlist's clkgen
])
def test_clkgen_copy_that_differs_fails(line):
    with pytest.raises(ParamError):
        params.check_clkgen_copies(line + "\n", CG_NET)


def test_clkgen_copy_without_clkgen_in_netlist_fails():
    with pytest.raises(ParamError):
        params.check_clkgen_copies("Xrfi ref_b ref vdda 0 clkgen_inv wn=1.3 wp=2\n", "")


def test_project_decks_copy_the_clock_generator():
    with open(os.path.join(ROOT, "spice", "clkgen.spice")) as f:
        net = f.read()
    for name in ("flip", "sample"):
        with open(os.path.join(ROOT, "model", "decks", name + ".sp")) as f:
            body = f.read()
        assert "Xrfi" in body and "Xsii" in body
        params.check_clkgen_copies(body, net)


def test_header_against_environment():
    h = "* ss_hot\n.temp 105\n.param vdd=1.71\n"
    params.check_header(h, 1.71, 105.0)
    with pytest.raises(ParamError):
        params.check_header(h, 1.8, 105.0)          # another supply
    with pytest.raises(ParamError):
        params.check_header(h, 1.71, 27.0)          # another temperature
    with pytest.raises(ParamError):
        params.check_header("* x\n.param vdd=1.71\n", 1.71, 105.0)   # no .temp


# ---------------------------------------------------------------- flip.sp

def flip_log(vins, g=1.004, vref=(1.007, 1.009)):
    out = []
    for v in vins:
        out += [f"flip_vin = {v:.10e}", f"flip_vo = {g * v:.10e}"]
        if vref:
            out += [f"flip_vref1 = {vref[0]:.10e}", f"flip_vref2 = {vref[1]:.10e}"]
    return "\n".join(out) + "\n"


def test_flip_known():
    r = params.flip_figures(params.parse_figures(flip_log(params.SAMP_VIN)))
    assert r["flip_gain"] == pytest.approx(1.004, abs=1e-9)
    assert r["vref_flip"] == pytest.approx(1.008, abs=1e-12)
    assert r["flip_vo"][0] == pytest.approx(1.004 * params.SAMP_VIN[0])


def test_flip_bad_inputs_fail():
    with pytest.raises(ParamError):                     # a point missing
        params.flip_figures(params.parse_figures(flip_log(params.SAMP_VIN[:5])))
    with pytest.raises(ParamError):                     # inputs in another order
        params.flip_figures(params.parse_figures(flip_log(params.SAMP_VIN[::-1])))
    with pytest.raises(ParamError):                     # output of the wrong sign
        params.flip_figures(params.parse_figures(flip_log(params.SAMP_VIN, g=-1.0)))
    with pytest.raises(ParamError):                     # no references
        params.flip_figures(params.parse_figures(flip_log(params.SAMP_VIN, vref=None)))


CMP = "cmp_flips1 = 1\ncmp_flips2 = 1\ncmp_thr_uv = 1693.3\ncmp_os_v = -0.0016933\n"


def test_cmp_offset_sign_and_unit():
    # the threshold +1693.3 uV: q flips where the input is +1.69 mV, so the model's
    # offset, added to the input, is -1.69 mV (not +, not uV)
    r = params.cmp_offset_figures(params.parse_figures(CMP))
    assert r["cmp_os_v"] == pytest.approx(-1.6933e-3)


@pytest.mark.parametrize("text", [
    CMP.replace("cmp_flips2 = 1", "cmp_flips2 = 3"),         # q flipped back and forth
    CMP.replace("cmp_flips1 = 1", "cmp_flips1 = 0"),         # no flip
    CMP.replace("cmp_os_v = -0.0016933", "cmp_os_v = 0.0016933"),   # sign against thr
    CMP.replace("cmp_os_v = -0.0016933\n", ""),               # missing
    CMP.replace("1693.3", "15693.3").replace("-0.0016933", "-0.0156933"),  # off the ramp
])
def test_cmp_offset_bad_log_fails(text):
    with pytest.raises(ParamError):
        params.cmp_offset_figures(params.parse_figures(text))


AZ = "x1_uv = 6.5\nx2_uv = -3.0\nx3_uv = -4.5\nx4_uv = -4.5\n"


def test_ota_az_first_and_later_conversions():
    # the first conversion's own, and the mean of the later three (not their largest, not
    # the first's): 6.5 uV and -4.0 uV, in volts
    r = params.ota_az_figures(params.parse_figures(AZ))
    assert r["az_first_v"] == pytest.approx(6.5e-6)
    assert r["az_rest_v"] == pytest.approx(-4.0e-6)
    r = params.ota_az_figures(params.parse_figures(
        "x1_uv = -4.0\nx2_uv = 6.5\nx3_uv = 6.5\nx4_uv = 6.5\n"))
    assert r["az_first_v"] == pytest.approx(-4.0e-6)
    assert r["az_rest_v"] == pytest.approx(6.5e-6)


@pytest.mark.parametrize("text", [AZ.replace("x3_uv = -4.5\n", ""),
                                  AZ.replace("x1_uv = 6.5", "x1_uv = 6.5e4")])
def test_ota_az_bad_log_fails(text):
    with pytest.raises(ParamError):
        params.ota_az_figures(params.parse_figures(text))


def test_caps_small_coupling_read_within_rounding():
    # a 9 fF coupling read 1.8 aF apart both ways (an AC solve's rounding on 2.2 pF nodes)
    # is taken; 0.3 fF apart (3 %) is not
    c, tot = caps_case()
    c[("a1", "a2")] = 9e-15
    text = caps_log(c, tot).replace(f"cap_a2_a1 = {9e-15:.10e}", f"cap_a2_a1 = {9.0018e-15:.10e}")
    r = params.caps_figures(params.parse_figures(text))
    assert r["kd"] == pytest.approx(9.0009e-15 + 1e-15 - 2e-15)
    text = caps_log(c, tot).replace(f"cap_a2_a1 = {9e-15:.10e}", f"cap_a2_a1 = {9.3e-15:.10e}")
    with pytest.raises(ParamError):
        params.caps_figures(params.parse_figures(text))


NOISE = ("az_rms_uv = 300\naux_ratio = 0.069\ndump_rms_uv = 20\nhold_rms_uv = 140\n"
         "flicker_inband_uv = 3\naz_inband_uv = 23\ntau_a_ns = 91.5\ncaux_pf = 13.2\n"
         "cout_pf = 3.3\n")


def test_ota_noise_carry_and_sigma():
    # share 13.2/(13.2 + 3.3) = 0.8, times exp(-91.5/91.5) = 0.2943; the AZ error at the
    # main input 300 uV * 0.069 = 20.7 uV (not the storage's 300)
    r = params.ota_noise_figures(params.parse_figures(NOISE))
    assert r["az_carry"] == pytest.approx(0.8 * math.exp(-1.0))
    assert r["az_sigma_v"] == pytest.approx(20.7e-6)
    # a slower loop carries more on
    r2 = params.ota_noise_figures(params.parse_figures(NOISE.replace("91.5\n", "183\n")))
    assert r2["az_carry"] == pytest.approx(0.8 * math.exp(-0.5))
    # a heavier output takes a larger share of the storage's charge at the rejoin:
    # 13.2/(13.2 + 6.6) = 2/3, and a lighter one a smaller: 13.2/(13.2 + 1.1) = 0.923
    r3 = params.ota_noise_figures(params.parse_figures(NOISE.replace("cout_pf = 3.3", "cout_pf = 6.6")))
    assert r3["az_carry"] == pytest.approx(2 / 3 * math.exp(-1.0))
    r4 = params.ota_noise_figures(params.parse_figures(NOISE.replace("cout_pf = 3.3", "cout_pf = 1.1")))
    assert r4["az_carry"] == pytest.approx(13.2 / 14.3 * math.exp(-1.0))


@pytest.mark.parametrize("text", [NOISE.replace("tau_a_ns = 91.5\n", ""),
                                  NOISE.replace("caux_pf = 13.2", "caux_pf = -13.2"),
                                  NOISE.replace("cout_pf = 3.3\n", ""),
                                  NOISE.replace("cout_pf = 3.3", "cout_pf = -0.4"),
                                  NOISE.replace("cout_pf = 3.3", "cout_pf = x")])
def test_ota_noise_bad_log_fails(text):
    with pytest.raises(ParamError):
        params.ota_noise_figures(params.parse_figures(text))


def test_caps_charge_model_asymmetry_is_read_as_the_mean():
    # the kit's transcapacitances leave a 9 fF coupling read as 9.043 and 9.0 fF (ff_hot):
    # accepted, and the mean taken; 0.3 fF apart is no model asymmetry and fails
    c, tot = caps_case()
    text = caps_log(c, tot).replace("cap_a1_a2 = 1.0000000000e-15", "cap_a1_a2 = 9.043e-15")
    text = text.replace("cap_a2_a1 = 1.0000000000e-15", "cap_a2_a1 = 9.0e-15")
    r = params.caps_figures(params.parse_figures(text))
    assert r["kd"] == pytest.approx(9.0215e-15 - 1e-15, rel=1e-9)
    bad = text.replace("cap_a2_a1 = 9.0e-15", "cap_a2_a1 = 8.74e-15")
    with pytest.raises(ParamError):
        params.caps_figures(params.parse_figures(bad))


# ---------------------------------------------------------------- block runs kept by key
KEY_ARGS = dict(header="/a/model/tt/header.spice", netlist="/a/model/tt/cells.spice",
                header_text="* tt\n.temp 27\n", netlist_text="* cells of model\n.subckt x a\nR1 a 0 1\n.ends\n",
                spiceinit="set num_threads=1\n", version="ngspice-45")


def key_of(**kw):
    a = dict(KEY_ARGS, **kw)
    text = kw.get("text", f".title\n.include {a['header']}\n.include {a['netlist']}\nV1 a 0 1\n")
    return params.run_key(text, a["header"], a["netlist"], a["header_text"], a["netlist_text"],
                          a["spiceinit"], a["version"])


def test_run_key_ignores_paths_and_comments_only():
    base = key_of()
    # another bench's folder and its comment lines: the same runs
    assert key_of(header="/a/convert/tt/header.spice", netlist="/a/convert/tt/cells.spice") == base
    assert key_of(netlist_text="* cells of convert\n.subckt x a\nR1 a 0 1\n.ends\n") == base
    # anything ngspice reads otherwise: another key
    assert key_of(netlist_text="* cells of model\n.subckt x a\nR1 a 0 2\n.ends\n") != base
    assert key_of(header_text="* tt\n.temp 28\n") != base
    assert key_of(spiceinit="set num_threads=2\n") != base
    assert key_of(version="ngspice-44") != base
    assert key_of(text=".title\n.include /a/model/tt/header.spice\n.include /a/model/tt/cells.spice\nV1 a 0 2\n") != base


def test_run_kept_runs_once_then_reads(tmp_path, monkeypatch):
    calls = []

    def fake_run(name, text, workdir):
        calls.append(name)
        return "x_v = 1.5\n", 2.0

    monkeypatch.setattr(params, "run_deck", fake_run)
    w1, w2, store = tmp_path / "w1", tmp_path / "w2", tmp_path / "store"
    w1.mkdir()
    w2.mkdir()
    out1, dt1, read1 = params.run_kept("dump", "deck", str(w1), "k1", store=str(store))
    out2, dt2, read2 = params.run_kept("dump", "deck", str(w2), "k1", store=str(store))
    assert (out1, dt1, read1) == ("x_v = 1.5\n", 2.0, False)
    assert out2 == out1 and read2 and calls == ["dump"]
    assert (w2 / "dump.log").read_text() == out1 and (w2 / "dump.cir").read_text() == "deck"
    # another key runs again
    params.run_kept("dump", "deck", str(w2), "k2", store=str(store))
    assert calls == ["dump", "dump"]


def test_run_kept_keeps_nothing_of_a_failed_run(tmp_path, monkeypatch):
    def failing(name, text, workdir):
        raise ParamError("dump: ngspice exit 1")

    monkeypatch.setattr(params, "run_deck", failing)
    with pytest.raises(ParamError):
        params.run_kept("dump", "deck", str(tmp_path), "k1", store=str(tmp_path / "store"))
    assert not (tmp_path / "store" / "k1.log").exists()


def test_run_kept_refuses_a_kept_log_with_errors(tmp_path):
    store = tmp_path / "store"
    store.mkdir()
    (store / "k1.log").write_text("Error: no such vector x\n")
    with pytest.raises(ParamError):
        params.run_kept("dump", "deck", str(tmp_path), "k1", store=str(store))


def test_jobs_below_one_is_refused():
    assert params.main(["--set", "agree", "--jobs", "0"]) == 2
