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
        pytest.skip("Icarus Verilog is not on PATH")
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
         "cp_b2": 0.1e-12, "temp_c": 27.0, "ota_vx": [-1e-4, 1e-4], "ota_vo": [-1.0, 1.0],
         "flip_vin": [-0.93, -0.5, -0.25, 0.25, 0.5, 0.91],
         "flip_vo": [v + 0.001 * v ** 3 for v in (-0.93, -0.5, -0.25, 0.25, 0.5, 0.91)],
         "pd_offset_v": 1e-5,
         "vref_flip": 1.004}
    run.write_par(p, str(tmp_path / "ok.par"), noise=False)
    text = (tmp_path / "ok.par").read_text()
    assert "cpe1 5.000000000e-14" in text           # (Cpa + Cpb)/4
    assert "vref 1.004" in text                      # what the caps hold after REF
    # the FLIP table: vo = v + 0.001 v^3 turned into charge over Ci, vo plus (Ci + Cx)/Ci
    # g(vo) with g = 1e-4 vo: at 0.5 V, 0.500125 * (1 + 8.3/8 * 1e-4) = 0.500176888; the
    # cubic fit holds it exactly, tabulated from -1.1 V every 50 mV (0.5 V is row 33)
    rows = text.split("samp 45\n")[1].splitlines()
    assert float(rows[32].split()[0]) == pytest.approx(0.5)
    assert float(rows[32].split()[1]) == pytest.approx(0.500176888, abs=1e-9)
    assert float(rows[0].split()[0]) == pytest.approx(-1.1)
    for k in ("c1", "ota_vo", "pd_offset_v", "flip_vo", "vref_flip"):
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
