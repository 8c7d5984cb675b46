"""Short tests of the real-number model (model/adc_model.sv) and of model/run.py's own
measures (the agreement, the parameter file). The model runs in Icarus on parameter files
typed in here: an OTA of 80 dB, no parasitics, no noise, unless a test says otherwise."""
import importlib.util
import os
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
spec = importlib.util.spec_from_file_location("run", os.path.join(ROOT, "model", "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

LSB = 2.0 / 4096
VINS = [-0.9301, -0.5003, -0.2498, -0.0004, 0.0006, 0.2504, 0.4997, 0.9102]


def ideal(v):
    return min(4095, max(0, int((v + 1.0) // LSB)))


def par(path, c=2e-12, cpe=0.0, ci=8e-12, cx=0.0, gain=1e4, v_pd=0.0, extra=()):
    lines = [f"c {c}", f"cpe1 {cpe}", f"cpe2 {cpe}", f"ci {ci}", f"cx {cx}", "vref 1.0",
             "temp_k 300", f"v_pd {v_pd}", "cmp_os 0"] + list(extra)
    vo = [-1.2 + 0.02 * i for i in range(121)]
    lines.append(f"ota {len(vo)}")
    lines += [f"{v:.6e} {v / gain:.6e}" for v in vo]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not on PATH: the model's tests cannot run")
    d = tmp_path_factory.mktemp("model")
    out = d / "adc_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out),
                    os.path.join(ROOT, "model", "adc_model.sv"),
                    os.path.join(ROOT, "rtl", "selector.sv"),
                    os.path.join(ROOT, "rtl", "adc_ctrl.sv")], check=True)
    return str(out)


def convert(vvp, tmp_path, parfile, vins=VINS, args=()):
    inp = tmp_path / "in.txt"
    inp.write_text("\n".join(str(v) for v in vins) + "\n")
    out = tmp_path / "out.txt"
    r = subprocess.run(["vvp", "-n", vvp, f"+par={parfile}", f"+out={out}", "+mode=dc",
                        f"+in={inp}", "+noise=0"] + list(args),
                       capture_output=True, text=True)
    return r, (run.read_codes(str(out)) if out.exists() else None)


def test_ideal_codes(vvp, tmp_path):
    par(tmp_path / "p.par")
    r, codes = convert(vvp, tmp_path, tmp_path / "p.par")
    assert r.returncode == 0, r.stdout + r.stderr
    assert codes == [ideal(v) for v in VINS]


def test_plate_parasitics_make_every_step_larger(vvp, tmp_path):
    # Ce = C + (Cpa + Cpb)/4 = 1.04 C: every step 4 % larger, so the codes' gain is 1/1.04;
    # at -0.9301 V the code lies 0.9301/1.04*0.04 V = 73 LSB nearer mid-scale
    par(tmp_path / "p.par", cpe=0.08e-12)
    r, codes = convert(vvp, tmp_path, tmp_path / "p.par")
    assert r.returncode == 0, r.stdout + r.stderr
    for v, c in zip(VINS, codes):
        want = 2047.5 + v / 1.04 / LSB
        assert abs(c + 0.5 - want) <= 1.0, (v, c, want)


def test_low_gain_loses_charge_at_every_dump(vvp, tmp_path):
    # an OTA of 40 dB: each dump keeps C*vo/A on the cap, so the codes move; at 80 dB not
    par(tmp_path / "p.par", gain=100.0)
    r, codes = convert(vvp, tmp_path, tmp_path / "p.par")
    assert r.returncode == 0
    assert max(abs(c - ideal(v)) for v, c in zip(VINS, codes)) >= 4


def test_per_dump_offset_shifts_codes_by_its_sign(vvp, tmp_path):
    # v_pd = +0.2 mV: the dumped cap keeps 2 Ce v_pd at each of 11 dumps, which lowers the
    # island's charge: about 11 * 0.5 * 0.2 mV = 1.1 mV = 2.3 LSB lower codes
    par(tmp_path / "p.par", v_pd=2e-4)
    r, up = convert(vvp, tmp_path, tmp_path / "p.par")
    par(tmp_path / "m.par", v_pd=-2e-4)
    r2, down = convert(vvp, tmp_path, tmp_path / "m.par")
    assert r.returncode == 0 and r2.returncode == 0
    mid = [ideal(v) for v in VINS]
    assert sum(up) < sum(mid) < sum(down)
    assert 1.5 <= (sum(mid) - sum(up)) / len(VINS) <= 3.5


def ref_code(v, e1=0.0):
    """The non-restoring search by hand: the residue starts at v; step k moves it by
    -p (2^-k - e1), p = +1 where it is above 0; the code from the decisions."""
    r, code = v, 2047.5
    for k in range(1, 13):
        p = 1.0 if r > 0 else -1.0
        code += p * 2.0 ** (12 - k) / 2
        r -= p * (2.0 ** -k - e1)
    return int(code)


def ref_code_held(v, eps=0.0, kap=0.0):
    """The search by hand with both caps at 1 V after REF, 2C/Ci = 1/2: FLIP moves the
    output from 0 to v and the held caps by kap v; dump k moves the output by -p V_k / 2,
    and the held cap by -eps V_k + kap (its step); SHARE halves the held cap's voltage."""
    r, code = v, 2047.5
    vk = 1.0 + kap * v
    for k in range(1, 13):
        p = 1.0 if r > 0 else -1.0
        code += p * 2.0 ** (12 - k) / 2
        dvo = -p * vk / 2
        r += dvo
        vk = (vk - eps * vk + kap * dvo) / 2
    return int(code)


def test_reference_search_matches_the_ideal_codes():
    assert [ref_code(v) for v in VINS] == [ideal(v) for v in VINS]


def test_polarity_term_of_each_cap_follows_the_decisions(vvp, tmp_path):
    # e1 = +/-0.2 mV on both caps: every dump's step takes p e1, so a dump delivers 0.2 mV
    # less (or more) whichever way it goes; near 0 V the later dumps share a polarity and
    # the codes move by several LSB (2048 against 2054 at 2.1 mV by hand), as the search
    # by hand gives them
    vins = [-0.0004, 0.0006, 0.0021, 0.4991]
    got = {}
    for e1 in (2e-4, -2e-4):
        par(tmp_path / "p.par", extra=[f"e1_1 {e1}", f"e1_2 {e1}"])
        r, codes = convert(vvp, tmp_path, tmp_path / "p.par", vins=vins)
        assert r.returncode == 0, r.stdout + r.stderr
        got[e1] = codes
        for v, c in zip(vins, codes):
            assert abs(c - ref_code(v, e1)) <= 1, (v, e1, c, ref_code(v, e1))
    assert got[-2e-4][2] - got[2e-4][2] >= 4


def test_one_cap_polarity_term_acts_alone(vvp, tmp_path):
    # e1 on C1 alone moves the codes less than on both caps, and not at all when it is 0
    par(tmp_path / "a.par", extra=["e1_1 2e-4", "e1_2 0"])
    r, one = convert(vvp, tmp_path, tmp_path / "a.par")
    par(tmp_path / "b.par", extra=["e1_1 2e-4", "e1_2 2e-4"])
    r2, both = convert(vvp, tmp_path, tmp_path / "b.par")
    assert r.returncode == 0 and r2.returncode == 0
    mid = [ideal(v) for v in VINS]
    d1 = sum(abs(a - b) for a, b in zip(one, mid))
    d2 = sum(abs(a - b) for a, b in zip(both, mid))
    assert 0 < d1 < d2


def test_later_conversions_carry_the_auto_zero_difference(vvp, tmp_path):
    # dv_az = +0.2 mV: the first conversion after wake is as without it, the later ones
    # as with v_pd = +0.2 mV (2 Ce dv_az kept at each dump and the threshold moved: codes
    # about 2.7 LSB lower); -0.2 mV the other way
    vins = [0.3004, 0.3004, 0.3004]
    par(tmp_path / "p.par", extra=["dv_az 2e-4"])
    r, up = convert(vvp, tmp_path, tmp_path / "p.par", vins=vins)
    par(tmp_path / "m.par", extra=["dv_az -2e-4"])
    r2, down = convert(vvp, tmp_path, tmp_path / "m.par", vins=vins)
    par(tmp_path / "o.par", v_pd=2e-4)
    r3, offs = convert(vvp, tmp_path, tmp_path / "o.par", vins=vins)
    assert r.returncode == 0 and r2.returncode == 0 and r3.returncode == 0
    assert up[0] == down[0] == ideal(0.3004)
    assert up[1] == up[2] == offs[1]
    assert 1.5 <= ideal(0.3004) - up[1] <= 4
    assert 1.5 <= down[1] - ideal(0.3004) <= 4


def test_alpha_moves_unshaped_codes(vvp, tmp_path):
    # unshaped, C1 dumps at every step: C1 = C(1 + alpha) makes the first step larger, so
    # an input just above 0 (first step subtracts 0.5 V) ends lower with alpha > 0
    par(tmp_path / "p.par")
    r, plus = convert(vvp, tmp_path, tmp_path / "p.par", vins=[0.3], args=["+shape=0", "+alpha=0.01"])
    r2, minus = convert(vvp, tmp_path, tmp_path / "p.par", vins=[0.3], args=["+shape=0", "+alpha=-0.01"])
    assert plus[0] < ideal(0.3) < minus[0]


def test_missing_or_garbled_parameters_fail(vvp, tmp_path):
    p = tmp_path / "bad.par"
    p.write_text("c 2e-12\nci eight\n")
    r, _ = convert(vvp, tmp_path, p)
    assert r.returncode != 0 or "adc_model: garbled" in r.stdout
    p.write_text("c 2e-12\nci 8e-12\n")          # no OTA table
    r, codes = convert(vvp, tmp_path, p)
    assert "no OTA transfer" in r.stdout
    r, codes = convert(vvp, tmp_path, tmp_path / "absent.par")
    assert "cannot open" in r.stdout


def test_agree_picks_the_largest_difference_in_both_orders():
    assert run.agree([100, 205, 300], [101, 200, 300]) == (5, [-1, 5, 0])
    assert run.agree([205, 100, 300], [200, 101, 300]) == (5, [5, -1, 0])
    assert run.agree([100, 195], [101, 200]) == (5, [-1, -5])


def test_agree_rejects_unequal_or_bad_codes():
    with pytest.raises(run.BenchError):
        run.agree([1, 2], [1, 2, 3])
    with pytest.raises(run.BenchError):
        run.agree([], [])
    with pytest.raises(run.BenchError):
        run.agree([4096], [4095])
    with pytest.raises(run.BenchError):
        run.agree([1.5], [1])


def test_parameter_file_needs_every_figure(tmp_path):
    p = {"c1": 2e-12, "c2": 2e-12, "ci_p": 8e-12, "ci_m": 8e-12, "cx_p": 0.3e-12,
         "cx_n": 0.3e-12, "cp_a1": 0.1e-12, "cp_b1": 0.1e-12, "cp_a2": 0.1e-12,
         "cp_b2": 0.1e-12, "kd": 8e-15, "ko1": 3e-15, "ko2": -2e-15, "temp_c": 27.0, "ota_vx": [-1e-4, 1e-4], "ota_vo": [-1.0, 1.0],
         "flip_vin": [-0.93, -0.5, -0.25, 0.25, 0.5, 0.91],
         "flip_vo": [v + 0.001 * v ** 3 for v in (-0.93, -0.5, -0.25, 0.25, 0.5, 0.91)],
         "pd_offset_v": 1e-5,
         "vref_flip": 1.004}
    run.write_par(p, str(tmp_path / "ok.par"), noise=False)
    text = (tmp_path / "ok.par").read_text()
    assert "cpe1 5.000000000e-14" in text           # (Cpa + Cpb)/4
    assert "vref 1.004" in text                      # what the caps hold after REF
    assert "kd 8.000000000e-15" in text and "ko1 3.000000000e-15" in text
    assert "ko2 -2.000000000e-15" in text
    # the FLIP table: vo = v + 0.001 v^3 turned into charge over Ci, vo plus (Ci + Cx)/Ci
    # g(vo) with g = 1e-4 vo: at 0.5 V, 0.500125 * (1 + 8.3/8 * 1e-4) = 0.500176888; the
    # cubic fit holds it exactly, tabulated from -1.1 V every 50 mV (0.5 V is row 33)
    rows = text.split("samp 45\n")[1].splitlines()
    assert float(rows[32].split()[0]) == pytest.approx(0.5)
    assert float(rows[32].split()[1]) == pytest.approx(0.500176888, abs=1e-9)
    assert float(rows[0].split()[0]) == pytest.approx(-1.1)
    for k in ("c1", "ota_vo", "pd_offset_v", "flip_vo", "vref_flip", "kd", "ko2"):
        q = dict(p)
        del q[k]
        with pytest.raises(run.BenchError):
            run.write_par(q, str(tmp_path / "x.par"), noise=False)
    q = dict(p, flip_vo=p["flip_vo"][:5])
    with pytest.raises(run.BenchError):
        run.write_par(q, str(tmp_path / "x.par"), noise=False)
    q = dict(p, ota_vx=[0.0, float("nan")])
    with pytest.raises(run.BenchError):
        run.write_par(q, str(tmp_path / "x.par"), noise=False)
    with pytest.raises(run.BenchError):            # noise on needs the noise figures
        run.write_par(p, str(tmp_path / "x.par"), noise=True)
    q = dict(p, az_sigma_v=2e-5, flicker_inband_uv=3.0, dump_rms_uv=20.0, strobe_v=8e-5,
             cmp_latch_v=2e-5, leak_plate_a=1e-10, az_carry=0.3)
    run.write_par(q, str(tmp_path / "n.par"), noise=True)
    assert "az_rho 3.000000000e-01" in (tmp_path / "n.par").read_text()
    with pytest.raises(run.BenchError):            # a carried share of 1 or more
        run.write_par(dict(q, az_carry=1.0), str(tmp_path / "x.par"), noise=True)


def test_parameter_file_of_a_sample(tmp_path):
    p = {"c1": 2e-12, "c2": 2e-12, "ci_p": 8e-12, "ci_m": 8e-12, "cx_p": 0.3e-12,
         "cx_n": 0.3e-12, "cp_a1": 0.1e-12, "cp_b1": 0.1e-12, "cp_a2": 0.1e-12,
         "cp_b2": 0.1e-12, "kd": 8e-15, "ko1": 3e-15, "ko2": -2e-15, "temp_c": 27.0, "ota_vx": [-1e-4, 1e-4], "ota_vo": [-1.0, 1.0],
         "flip_vin": [-0.93, -0.5, -0.25, 0.25, 0.5, 0.91],
         "flip_vo": [-0.93, -0.5, -0.25, 0.25, 0.5, 0.91], "pd_offset_v": 1e-5,
         "vref_flip": 1.0, "cmp_os_v": -1.5e-3, "az_first_v": 6e-5, "az_rest_v": 1.75e-4,
         "dump_e1_1_v": 4e-5, "dump_e1_2_v": -3e-5}
    run.write_par(p, str(tmp_path / "s.par"), noise=False, sample=True)
    text = (tmp_path / "s.par").read_text()
    assert "cmp_os -1.500000000e-03" in text
    assert "dv_az 1.150000000e-04" in text          # later less first, not the reverse
    assert "e1_1 4.000000000e-05" in text and "e1_2 -3.000000000e-05" in text
    run.write_par(p, str(tmp_path / "c.par"), noise=False)
    assert "cmp_os 0" in (tmp_path / "c.par").read_text()
    assert "dv_az" not in (tmp_path / "c.par").read_text()
    for k in ("cmp_os_v", "az_first_v", "az_rest_v", "dump_e1_1_v", "dump_e1_2_v"):
        q = dict(p)
        del q[k]
        with pytest.raises(run.BenchError):
            run.write_par(q, str(tmp_path / "x.par"), noise=False, sample=True)
    with pytest.raises(run.BenchError):
        run.write_par(dict(p, cmp_os_v=float("nan")), str(tmp_path / "x.par"), noise=False,
                      sample=True)


DECK = [
    "* convert\n",
    "Vinp vinp_s 0 pwl(0n 0.1 10n 0.1 11n 0.2 20n 0.2 21n 0.3 30n 0.3 31n 0.4 40n 0.4 41n 0.5"
    " 50n 0.5 51n 0.6 60n 0.6 61n 0.7 70n 0.7 71n 0.8)\n",
    "Vinn vinn_s 0 pwl(0n 1.8 10n 1.8 11n 1.7 20n 1.7 21n 1.6 30n 1.6 31n 1.5 40n 1.5 41n 1.4"
    " 50n 1.4 51n 1.3 60n 1.3 61n 1.2 70n 1.2 71n 1.1)\n",
    "set vins = ( -1 -2 -3 -4 5 6 7 8 )\n",
]


def test_reverse_inputs_reverses_levels_and_keeps_times():
    out = run.reverse_inputs(DECK)
    assert out[0] == DECK[0]
    assert out[1] == ("Vinp vinp_s 0 pwl(0n 0.8 10n 0.8 11n 0.7 20n 0.7 21n 0.6 30n 0.6 31n 0.5"
                      " 40n 0.5 41n 0.4 50n 0.4 51n 0.3 60n 0.3 61n 0.2 70n 0.2 71n 0.1)\n")
    assert out[2].startswith("Vinn vinn_s 0 pwl(0n 1.1 10n 1.1 11n 1.2 ")
    assert out[2].endswith(" 71n 1.8)\n")
    assert out[3] == "set vins = ( 8 7 6 5 -4 -3 -2 -1 )\n"
    assert run.reverse_inputs(out) == DECK


def test_reverse_inputs_rejects_a_garbled_deck():
    with pytest.raises(run.BenchError):          # no vins list
        run.reverse_inputs(DECK[:3])
    with pytest.raises(run.BenchError):          # two Vinp sources
        run.reverse_inputs(DECK + [DECK[1]])
    with pytest.raises(run.BenchError):          # an odd PWL list
        run.reverse_inputs([DECK[0], DECK[1].replace(" 71n 0.8)", " 71n)"), DECK[2], DECK[3]])
    with pytest.raises(run.BenchError):          # a level that is not held to the next step
        run.reverse_inputs([DECK[0], DECK[1].replace("10n 0.1", "10n 0.15"), DECK[2], DECK[3]])
    with pytest.raises(run.BenchError):          # seven inputs
        run.reverse_inputs(DECK[:3] + ["set vins = ( 1 2 3 4 5 6 7 )\n"])


@pytest.mark.parametrize("extra, eps, kap", [
    (["kd 8e-15"], 1e-3, 0.0),           # Kd/(4 Ce) = 8 fF / 8 pF: 0.1 % off the held cap
    (["kd -8e-15"], -1e-3, 0.0),
    (["ko1 16e-15", "ko2 16e-15"], 0.0, 2e-3),
    (["ko1 -16e-15", "ko2 -16e-15"], 0.0, -2e-3),
])
def test_coupling_onto_the_held_cap(vvp, tmp_path, extra, eps, kap):
    # each later step 0.1 % short: their sum misses the first by about 1 mV, so the codes
    # next to mid-scale widen (-0.8 mV gives 2047, not 2045), as the search by hand gives
    vins = [-0.0008, -0.0003, 0.0004, 0.0009, 0.2504, -0.4997, 0.9102]
    par(tmp_path / "p.par", extra=extra)
    r, codes = convert(vvp, tmp_path, tmp_path / "p.par", vins=vins)
    assert r.returncode == 0, r.stdout + r.stderr
    for v, c in zip(vins, codes):
        assert abs(c - ref_code_held(v, eps, kap)) <= 1, (v, c, ref_code_held(v, eps, kap))


def test_reference_of_the_held_cap_is_sensitive():
    # the cases above must move codes: eps widens the codes next to mid-scale (2046 and
    # 2049 become 2047 and 2048), kap acts as a gain through FLIP (both signs)
    assert ref_code_held(-0.0008) == 2046 and ref_code_held(-0.0008, eps=1e-3) == 2047
    assert ref_code_held(0.0009) == 2049 and ref_code_held(0.0009, eps=1e-3) == 2048
    assert ref_code_held(0.9102, kap=2e-3) <= ref_code_held(0.9102) - 2
    assert ref_code_held(0.9102, kap=-2e-3) >= ref_code_held(0.9102) + 2


def az_column(vvp, tmp_path, rho, n=600):
    """The e_az column of n conversions of one input, with the auto-zero error alone."""
    par(tmp_path / "n.par", extra=["az_sigma 1e-4", f"az_rho {rho}", "dump_sigma 0",
                                   "hold_sigma 0", "cmp_sigma 0"])
    inp = tmp_path / "in.txt"
    inp.write_text("0.3004\n" * n)
    out = tmp_path / "out.txt"
    r = subprocess.run(["vvp", "-n", vvp, f"+par={tmp_path / 'n.par'}", f"+out={out}",
                        "+mode=dc", f"+in={inp}", "+noise=1", "+seed=3"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    rows = [l.split() for l in out.read_text().splitlines() if l and not l.startswith("#")]
    return [float(x[3]) for x in rows[1:]]


def test_auto_zero_error_carried_on_keeps_its_variance(vvp, tmp_path):
    # az_rho = 0.5: neighbouring conversions' errors correlate by 0.5 (0 when it is 0),
    # and the spread stays that of az_sigma
    def stats(e):
        m = sum(e) / len(e)
        v = sum((x - m) ** 2 for x in e) / len(e)
        c = sum((a - m) * (b - m) for a, b in zip(e, e[1:])) / (len(e) - 1)
        return v, c / v
    v0, r0 = stats(az_column(vvp, tmp_path, 0.0))
    v5, r5 = stats(az_column(vvp, tmp_path, 0.5))
    assert abs(r0) < 0.12
    assert 0.38 < r5 < 0.62
    assert 0.75 < v5 / v0 < 1.33


# ---------------------------------------------------------------- block decks' figures
DUMP_LOG = """Circuit: * dump
left_diff_pct = 0.00157952
 dpdm_uv = 17.8818
No. of Data Rows : 15962
xbias.g                               0.594861
e1_c1_v_uv = -2.51237
e1_c1_v_uv = -2.4
note = not a number
"""


def write_deck_log(d, deck, text):
    p = d / "params" / "params"
    p.mkdir(parents=True, exist_ok=True)
    (p / f"{deck}.log").write_text(text)


def test_deck_figures_prefixed_in_order(tmp_path):
    write_deck_log(tmp_path, "dump", DUMP_LOG)
    assert run.deck_figures(str(tmp_path), "dump", "dump_") == [
        "dump_left_diff_pct = 0.00157952", "dump_dpdm_uv = 17.8818",
        "dump_e1_c1_v_uv = -2.51237", "dump_e1_c1_v_uv = -2.4"]


def test_deck_figures_of_a_missing_or_empty_log_fail(tmp_path):
    with pytest.raises(run.BenchError):
        run.deck_figures(str(tmp_path), "ota_az", "ota_az_")
    write_deck_log(tmp_path, "ota_az", "Circuit: * ota_az\nNo. of Data Rows : 12\n")
    with pytest.raises(run.BenchError):
        run.deck_figures(str(tmp_path), "ota_az", "ota_az_")
    write_deck_log(tmp_path, "ota_az", "az_first_uv = nan\n")
    with pytest.raises(run.BenchError):
        run.deck_figures(str(tmp_path), "ota_az", "ota_az_")


def test_printed_decks_are_block_runs_of_the_agree_set():
    import importlib.util as u
    sp = u.spec_from_file_location("params", os.path.join(ROOT, "model", "params.py"))
    params = u.module_from_spec(sp)
    sp.loader.exec_module(params)
    for deck, prefix in run.PRINTED_DECKS:
        assert deck in params.SETS["agree"]
        assert prefix == deck + "_"


# ---------------------------------------------------------------- block runs beside a deck
FAKE_PARAMS = """import json, os, sys, time
mode = os.environ.get("FAKE_MODE", "ok")
if mode == "sleep":
    time.sleep(60)
if mode == "fail":
    print("params: dump: ngspice exit 1", file=sys.stderr)
    sys.exit(1)
print("t_caps_s = 1.0 " + " ".join(sys.argv[1:]))
if mode != "nojson":
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "params.json"), "w") as f:
        json.dump({"alpha_meas": 1e-4, "jobs": sys.argv[-1]}, f)
"""


@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "params.py").write_text(FAKE_PARAMS)
    monkeypatch.setattr(run, "ROOT", str(tmp_path))
    d = tmp_path / "run"
    d.mkdir()
    return d


def test_block_runs_at_a_lower_priority(fake_root, monkeypatch):
    (fake_root.parent / "model" / "params.py").write_text(
        "import json, os\n"
        "with open(os.path.join(os.environ['SIGNOFF_DIR'], 'params.json'), 'w') as f:\n"
        "    json.dump({'nice': os.nice(0)}, f)\n")
    base = os.nice(0)
    p, _ = run.finish_block_runs(run.start_block_runs(str(fake_root), "agree", nice=5))
    assert p["nice"] == min(base + 5, 19)
    p, _ = run.finish_block_runs(run.start_block_runs(str(fake_root), "agree"))
    assert p["nice"] == base


def test_block_runs_started_then_finished(fake_root, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "ok")
    h = run.start_block_runs(str(fake_root), "agree", jobs=2)
    p, text = run.finish_block_runs(h)
    assert p == {"alpha_meas": 1e-4, "jobs": "2"}
    assert "--set agree --jobs 2" in text
    assert (fake_root / "params_agree.log").read_text() == text


@pytest.mark.parametrize("mode", ["fail", "nojson"])
def test_block_runs_that_fail_or_write_nothing_fail_the_bench(fake_root, monkeypatch, mode):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(run.BenchError):
        run.finish_block_runs(run.start_block_runs(str(fake_root), "agree"))


def test_block_runs_past_their_time_are_ended(fake_root, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "sleep")
    h = run.start_block_runs(str(fake_root), "model")
    with pytest.raises(run.BenchError):
        run.finish_block_runs(h, timeout=1)
    assert h["proc"].poll() is not None


def test_sample_or_corner_from_the_header():
    assert run.is_sample("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not run.is_sample("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(run.BenchError):
        run.is_sample("* tt\n.param MC_PR_SWITCH=0\n")
