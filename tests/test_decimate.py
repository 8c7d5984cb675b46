"""Short tests of the decimation and spectrum measurement (model/decimate.py)."""
import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest
import scipy.signal as sps

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "model", "decimate.py")
spec = importlib.util.spec_from_file_location("decimate", SCRIPT)
dec = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dec)

N = 65536                      # undecimated record
K = 1031                       # its tone's bin: 9.68 kHz
A3 = 10 ** (-3 / 20)           # -3 dBFS amplitude, V
LSB = 2.0 / 4096
T = np.arange(N)


def tone(k=K, amp=A3, n=N, phase=0.3):
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def quantise(v):
    """The codes of an ideal 12-bit quantiser of +/-1 V."""
    return np.clip(np.floor((v + 1.0) / LSB), 0, 4095)


# --- the filter and the window

def test_filter_band_and_stopband():
    w, h = sps.freqz(dec.lowpass(), worN=2 ** 18, fs=dec.FS)
    db = 20 * np.log10(np.abs(h) + 1e-30)
    assert dec.FB == pytest.approx(30769.23, abs=0.01)
    assert np.max(np.abs(db[w <= dec.FB])) < 1e-4          # flat to fs/20
    assert np.max(db[w >= dec.F_STOP]) < -99.8              # >= 90 dB (99.9) from 31.54 kHz
    assert db[np.argmin(np.abs(w - 2 * dec.FB))] < -90      # a band edge twice too high fails


def test_window_sidelobes():
    m = 4096
    spec_ = np.abs(np.fft.fft(dec.bh7(m), 16 * m))
    spec_ /= spec_.max()
    assert sum(dec.BH7) == pytest.approx(1.0, abs=1e-12)
    assert 20 * np.log10(spec_[16 * (dec.LOBE - 1):8 * m].max()) < -160


# --- SNDR, level, frequency

def test_white_noise_sndr_known():
    sigma = 1e-4                                # in band: sigma^2 / 10
    rng = np.random.default_rng(11)
    v = tone() + sigma * rng.standard_normal(N)
    f = dec.spectrum_figures(v, K, -3.0)
    expect = 10 * math.log10((A3 ** 2 / 2) / (sigma ** 2 / 10))      # 83.99 dB
    assert f["sndr_db"] == pytest.approx(expect, abs=0.5)
    assert f["signal_dbfs"] == pytest.approx(-3.0, abs=0.01)
    assert f["signal_hz"] == pytest.approx(K * dec.FS / N, abs=1.0)
    assert f["sfdr_dbc"] > f["sndr_db"] + 10


def test_ideal_quantiser_osr10():
    """12-bit, -3 dBFS, OSR 10: 6.02*12 + 1.76 - 3 + 10 = 81.0 dB; a factor of 2 in the
    band's edge or the decimation ratio moves it by 3 dB."""
    k = 601
    v = tone(k)
    vq = dec.codes_to_volts(quantise(v))
    f = dec.spectrum_figures(vq, k, -3.0)
    theory = 10 * math.log10((A3 ** 2 / 2) / (LSB ** 2 / 12 / 10))
    assert theory == pytest.approx(81.0, abs=0.05)
    assert f["sndr_db"] == pytest.approx(theory, abs=0.5)
    # and against this record's own error in band
    own = 10 * math.log10((A3 ** 2 / 2) / dec.inband_rms(vq - v) ** 2)
    assert f["sndr_db"] == pytest.approx(own, abs=0.2)


def test_dc_offset_is_left_out():
    sigma = 1e-4
    rng = np.random.default_rng(12)
    v = tone() + sigma * rng.standard_normal(N)
    base = dec.spectrum_figures(v, K, -3.0)["sndr_db"]
    with_dc = dec.spectrum_figures(v + 50 * LSB, K, -3.0)["sndr_db"]
    assert with_dc == pytest.approx(base, abs=0.05)


@pytest.mark.parametrize("off", [1, -1, 7])
def test_tone_in_wrong_bin_fails(off):
    rng = np.random.default_rng(13)
    v = tone(K + off) + 1e-4 * rng.standard_normal(N)
    with pytest.raises(dec.MeasureError):
        dec.spectrum_figures(v, K, -3.0)


def test_wrong_bin_in_a_short_record_fails():
    n = dec.min_length()
    v = tone(K // 4 + 1, n=n)
    dec.spectrum_figures(v, K // 4 + 1, -3.0)          # the right bin passes
    with pytest.raises(dec.MeasureError):
        dec.spectrum_figures(v, K // 4, -3.0)


@pytest.mark.parametrize("scale,expected", [(2.0, -9.0), (0.5, -3.0)])
def test_tone_scaled_by_two_fails(scale, expected):
    amp = 10 ** (-9 / 20) if expected == -9.0 else A3
    v = tone(amp=amp * scale)
    with pytest.raises(dec.MeasureError):
        dec.spectrum_figures(v, K, expected)
    dec.spectrum_figures(tone(amp=amp), K, expected)   # unscaled passes


def test_largest_tone_elsewhere_fails():
    v = tone(amp=0.05) + tone(2000, amp=0.5)
    with pytest.raises(dec.MeasureError):
        dec.spectrum_figures(v, K, -26.0, tol_db=30)


def test_bin_outside_band_fails():
    k = int(N / 20) + 50                       # above fs/20
    with pytest.raises(dec.MeasureError):
        dec.spectrum_figures(tone(k), k, -3.0)
    with pytest.raises(dec.MeasureError):     # inside DC's bins
        dec.spectrum_figures(tone(3), 3, -3.0)


# --- SFDR: the larger spur picked in both orders

@pytest.mark.parametrize("first,second", [(-85.0, -95.0), (-95.0, -85.0)])
def test_sfdr_worst_spur_in_both_orders(first, second):
    rng = np.random.default_rng(14)
    v = (tone() + tone(1700, A3 * 10 ** (first / 20), phase=1.0)
         + tone(2600, A3 * 10 ** (second / 20), phase=2.0) + 1e-5 * rng.standard_normal(N))
    f = dec.spectrum_figures(v, K, -3.0)
    assert f["sfdr_dbc"] == pytest.approx(85.0, abs=0.3)


def test_spur_counts_in_sndr():
    # a -70 dBc spur and noise at -90 dB in band: SNDR 69.96 dB
    sigma = A3 / math.sqrt(2) * 10 ** (-90 / 20) * math.sqrt(10)
    rng = np.random.default_rng(15)
    v = tone() + tone(2200, A3 * 10 ** (-70 / 20)) + sigma * rng.standard_normal(N)
    f = dec.spectrum_figures(v, K, -3.0)
    assert f["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -7 + 10 ** -9), abs=0.3)
    assert f["sfdr_dbc"] == pytest.approx(70.0, abs=0.3)


# --- in-band rms of an error sequence

def test_inband_rms_white():
    sigma = 3e-4
    x = np.random.default_rng(16).standard_normal(N) * sigma + 1e-3     # mean removed
    assert dec.inband_rms(x) == pytest.approx(sigma / math.sqrt(10), rel=0.03)


def test_inband_rms_tones():
    f_in = 20e3                                  # in band: amplitude / sqrt(2)
    x = 1e-3 * np.sin(2 * np.pi * f_in / dec.FS * T)
    assert dec.inband_rms(x) == pytest.approx(1e-3 / math.sqrt(2), rel=0.005)
    for f_out in (45e3, 100e3):                  # out of band (45 kHz is inside 2 x fs/20)
        x = 1e-3 * np.sin(2 * np.pi * f_out / dec.FS * T)
        assert dec.inband_rms(x) < 1e-3 * 1e-4


def test_short_or_bad_sequence_fails():
    with pytest.raises(dec.MeasureError):
        dec.inband_rms(np.zeros(dec.min_length() - 1))
    x = np.zeros(N)
    x[100] = np.nan
    with pytest.raises(dec.MeasureError):
        dec.inband_rms(x)


# --- the command line on model records

NREC = 20000
KREC = 311


def record(path, codes, cols=None, header=None):
    cols = cols or {}
    names = ["code", *cols]
    lines = header if header is not None else ["# model record written by the tests",
                                                f"# columns: {' '.join(names)}"]
    extra = [np.asarray(x) for x in cols.values()]
    rows = [" ".join([str(int(c))] + [f"{x[i]:.9e}" for x in extra])
            for i, c in enumerate(codes)]
    path.write_text("\n".join(lines + rows) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True,
                          text=True, timeout=120)


def good_codes():
    return quantise(tone(KREC, n=NREC))


def test_cli_known_record(tmp_path):
    rng = np.random.default_rng(17)
    sigma = 1e-4
    p = record(tmp_path / "rec.txt", good_codes(),
               {"e_samp": sigma * rng.standard_normal(NREC), "e_dac": np.zeros(NREC)})
    r = run(p, "--bin", KREC, "--level", -3)
    assert r.returncode == 0, r.stderr
    out = dict(line.split(" = ") for line in r.stdout.strip().splitlines())
    assert set(out) == {"sndr_db", "sfdr_dbc", "signal_dbfs", "signal_hz",
                        "e_samp_inband_uv", "e_dac_inband_uv"}
    assert float(out["sndr_db"]) == pytest.approx(81.0, abs=1.0)
    assert float(out["signal_dbfs"]) == pytest.approx(-3.0, abs=0.05)
    assert float(out["e_samp_inband_uv"]) == pytest.approx(1e6 * sigma / math.sqrt(10), rel=0.05)
    assert float(out["e_dac_inband_uv"]) == 0.0


def test_cli_other_code_column(tmp_path):
    codes = good_codes()
    p = tmp_path / "rec.txt"
    p.write_text("# columns: e_samp q\n" + "".join(f"0.0 {int(c)}\n" for c in codes))
    r = run(p, "--bin", KREC, "--column", "q")
    assert r.returncode == 0, r.stderr
    assert "e_samp_inband_uv = 0.0000" in r.stdout


def assert_fails(r):
    assert r.returncode != 0
    assert "sndr_db" not in r.stdout and "=" not in r.stdout


def test_cli_missing_file(tmp_path):
    assert_fails(run(tmp_path / "none.txt", "--bin", KREC))


def test_cli_garbled_line(tmp_path):
    p = record(tmp_path / "rec.txt", good_codes(), {"e_samp": np.zeros(NREC)})
    lines = p.read_text().splitlines()
    lines[500] = lines[500] + " 7"                      # one field too many
    p.write_text("\n".join(lines) + "\n")
    assert_fails(run(p, "--bin", KREC))
    lines = record(p, good_codes(), {"e_samp": np.zeros(NREC)}).read_text().splitlines()
    lines[600] = "2048 0.0x"                            # not a number
    p.write_text("\n".join(lines) + "\n")
    assert_fails(run(p, "--bin", KREC))


@pytest.mark.parametrize("bad", ["4096", "-1", "2047.5", "nan", "abc"])
def test_cli_bad_code(tmp_path, bad):
    p = record(tmp_path / "rec.txt", good_codes())
    lines = p.read_text().splitlines()
    lines[1000] = bad
    p.write_text("\n".join(lines) + "\n")
    assert_fails(run(p, "--bin", KREC))


def test_cli_missing_column(tmp_path):
    p = record(tmp_path / "rec.txt", good_codes(), {"e_samp": np.zeros(NREC)})
    assert_fails(run(p, "--bin", KREC, "--column", "codes"))
    p = record(tmp_path / "rec2.txt", good_codes(), header=["# no columns line"])
    assert_fails(run(p, "--bin", KREC))


def test_cli_short_record(tmp_path):
    n = dec.min_length() - 10
    p = record(tmp_path / "rec.txt", quantise(tone(61, n=n)))
    assert_fails(run(p, "--bin", 61))
    p.write_text("# columns: code\n")
    assert_fails(run(p, "--bin", 61))


def test_cli_wrong_bin_and_level(tmp_path):
    p = record(tmp_path / "rec.txt", good_codes())
    assert_fails(run(p, "--bin", KREC + 1))
    assert_fails(run(p, "--bin", KREC, "--level", -9))


# --- the spectrum plot (model/plot_spectrum.py)

PLOT = os.path.join(ROOT, "model", "plot_spectrum.py")


def test_spectrum_plot(tmp_path):
    rng = np.random.default_rng(18)
    e = 2 * LSB * rng.standard_normal(NREC + 2)
    v = tone(KREC, n=NREC)
    shaped = record(tmp_path / "shaped.txt", quantise(v + e[2:] - 2 * e[1:-1] + e[:-2]))
    unshaped = record(tmp_path / "unshaped.txt", quantise(v + e[2:]))
    out = tmp_path / "spectrum.png"
    r = subprocess.run([sys.executable, PLOT, shaped, unshaped, "--bin", str(KREC),
                        "--out", out], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    png = out.read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(png[16:20], "big"), int.from_bytes(png[20:24], "big")
    assert (width, height) == (700, 400)
    assert b"model/plot_spectrum.py" in png
    sndr = {line.split(":")[0]: float(line.split("sndr_db = ")[1].split(",")[0])
            for line in r.stdout.splitlines() if "sndr_db" in line}
    assert sndr["shaped"] > sndr["unshaped"] + 10        # 2 LSB white: about 64 dB


def test_spectrum_plot_fails_without_a_record(tmp_path):
    good = record(tmp_path / "shaped.txt", good_codes())
    out = tmp_path / "spectrum.png"
    r = subprocess.run([sys.executable, PLOT, good, tmp_path / "none.txt", "--bin", str(KREC),
                        "--out", out], capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and not out.exists()
