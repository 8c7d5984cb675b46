"""Decimation by 10 and the in-band figures of a converter record.

The converter: an 8 MHz clock, 13 clocks a code, fs = 8e6/13 = 615.385 kS/s; OSR 10, so
the band is 0 to fs/20 = 30.769 kHz. Codes are 12-bit offset binary, 0..4095, full scale
+/-1.0 V differential, LSB = 2 V/4096; code c stands for vin = (c - 2047.5) LSB.

Decimation: a linear-phase FIR lowpass (Kaiser-window design, odd length, so its delay is
a whole number of samples), passband flat to fs/20 (ripple under 1e-4 dB), at least
99.9 dB down from fs/10 - 30 kHz = 31.538 kHz up; only the outputs that the whole filter
reaches are kept (its start-up, one filter length, is dropped), then every 10th. The
transition band, 30.769 to 31.538 kHz, folds onto 30.0 to 30.769 kHz of the decimated
record: above the 30 kHz of the specification, yet inside the band measured here, so what
it folds in is counted against the converter.

Spectrum of the decimated record (its whole Nyquist band is the band): a 7-term
Blackman-Harris window (cosine sum; its highest sidelobe is below -160 dB, see the
tests), powers scaled by Parseval, so the sum over bins is the mean square:
  signal   the bins within LOBE of the tone's expected bin, less the noise expected in
           them (the mean noise density of the other bins)
  DC       the bins 0..LOBE, left out of noise and spurs; the noise expected in them is
           added back, as for the signal's bins
  noise    every other bin, plus that estimate: SNDR = signal / noise (harmonics count as
           noise)
  spur     the largest net power (sum less the expected noise) of a window of 2 LOBE + 1
           bins of the noise bins, or the largest noise bin where that is larger (no spur
           above the noise): SFDR = signal / spur
The tone's frequency (the power centroid of its bins) must be within FREQ_TOL bins of
the expected one, the largest bin outside DC must lie in the signal's bins, and the
signal's level must be within the caller's tolerance of the expected level: a tone in
the wrong bin or scaled by 2 raises MeasureError.

inband_rms(x): the rms of a per-conversion sequence (volts) after the same decimation,
its mean removed.

Command line:
  python3 model/decimate.py FILE --bin K [--level -3] [--tol 1] [--column code]
FILE is the model's record: lines starting with '#', one of them '# columns: NAME ...',
then one row a conversion, whitespace-separated. Prints sndr_db, sfdr_dbc, signal_dbfs,
signal_hz of the code column, and NAME_inband_uv for every other column. Exits non-zero,
printing no figure, on a missing file, a garbled or short record, a non-numeric or
out-of-range code or a missing column.
"""
import argparse
import functools
import math
import sys

import numpy as np
import scipy.signal as sps

FCLK = 8e6
CLOCKS = 13
FS = FCLK / CLOCKS               # 615384.6 S/s, one code a conversion
OSR = 10
FB = FS / (2 * OSR)             # the band's edge, 30769.2 Hz
FS_DEC = FS / OSR               # 61538.5 S/s after decimation
F_STOP = FS_DEC - 30e3          # 31538.5 Hz: the transition folds onto 30.0..30.77 kHz
STOP_DB = 100.0                 # Kaiser design target; >= 99.9 dB measured (tests)

NBITS = 12
FS_V = 1.0                      # full scale: +/-1.0 V differential (sine amplitude)
LSB_V = 2 * FS_V / 2 ** NBITS   # 488.28 uV
MID = 2 ** (NBITS - 1) - 0.5    # code 2047.5 stands for 0 V

LOBE = 8                        # 7-term window: main lobe +/-7 bins, one bin spare
FREQ_TOL = 0.3                  # bins; a tone one input bin off is >= 0.67 bins off here
MIN_DEC = 1024                  # shortest decimated record measured
LEVEL_TOL_DB = 1.0              # default tolerance of the signal's level

# 7-term Blackman-Harris cosine-sum coefficients (they add up to 1)
BH7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
       0.01081174209837, 0.00077658482522, 0.00001388721735)


class MeasureError(Exception):
    pass


@functools.lru_cache(maxsize=1)
def lowpass():
    """The decimation filter's taps (odd length, symmetric, unity gain at DC)."""
    width = (F_STOP - FB) / (FS / 2)
    n, beta = sps.kaiserord(STOP_DB, width)
    n |= 1
    h = sps.firwin(n, (FB + F_STOP) / 2, window=("kaiser", beta), fs=FS)
    h.setflags(write=False)
    return h


def min_length():
    """The shortest undecimated record that leaves MIN_DEC decimated samples."""
    return len(lowpass()) - 1 + OSR * MIN_DEC


def decimate(x):
    """Filter, drop the start-up (outputs the whole filter does not reach), keep every 10th."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise MeasureError("a record is one sequence")
    if len(x) < min_length():
        raise MeasureError(f"{len(x)} samples: at least {min_length()} are needed "
                           f"(filter of {len(lowpass())} taps and {MIN_DEC} decimated)")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the record holds a value that is not finite")
    y = sps.fftconvolve(x, lowpass(), mode="valid")
    return y[::OSR]


def bh7(m):
    n = np.arange(m)
    return sum((-1) ** i * a * np.cos(2 * np.pi * i * n / m) for i, a in enumerate(BH7))


def power_bins(y):
    """One-sided powers of a windowed record (V^2 a bin), their sum the mean square, and
    the weight of each bin (1 for DC and Nyquist, 2 for the others)."""
    m = len(y)
    w = bh7(m)
    p = np.abs(np.fft.rfft(y * w)) ** 2 / (m * np.sum(w ** 2))
    c = np.full(len(p), 2.0)
    c[0] = 1.0
    if m % 2 == 0:
        c[-1] = 1.0
    return p * c, c


def dec_bin(k, n):
    """Where bin k of an undecimated record of n samples falls in the decimated spectrum."""
    m = (n - len(lowpass()) + 1 + OSR - 1) // OSR
    return k * OSR * m / n, m


def spectrum_figures(v, k, level_dbfs, tol_db=LEVEL_TOL_DB):
    """SNDR, SFDR, level and frequency of a tone at bin k of the undecimated record v (volts).

    Returns a dict: sndr_db, sfdr_dbc, signal_dbfs, signal_hz. Raises MeasureError when the
    record is short or not finite, when bin k is not in the band, when the largest tone is
    not at bin k or when the level is off the expected one by more than tol_db."""
    v = np.asarray(v, dtype=float)
    n = len(v)
    y = decimate(v)
    m = len(y)
    pos, m_check = dec_bin(k, n)
    assert m_check == m
    nb = m // 2 + 1
    if not (k == int(k) and 2 * LOBE + 1 < pos < nb - 1 - LOBE - 1):
        raise MeasureError(f"bin {k} ({k * FS / n:.1f} Hz) is not a bin inside the band "
                           f"clear of DC's bins and the band's edge")
    p, c = power_bins(y)
    centre = int(round(pos))
    sig = np.arange(centre - LOBE, centre + LOBE + 1)
    dc = np.arange(0, LOBE + 1)
    noise = np.ones(nb, dtype=bool)
    noise[sig] = False
    noise[dc] = False

    peak = LOBE + 1 + int(np.argmax(p[LOBE + 1:]))
    if abs(peak - pos) > 1.0:
        raise MeasureError(f"the largest tone is at {peak * FS_DEC / m:.1f} Hz, not at bin {k} "
                           f"({k * FS / n:.1f} Hz)")
    f_meas = float(np.sum(sig * p[sig]) / np.sum(p[sig]))
    if abs(f_meas - pos) > FREQ_TOL:
        raise MeasureError(f"the tone is at {f_meas * FS_DEC / m:.1f} Hz, not at bin {k} "
                           f"({k * FS / n:.1f} Hz)")

    density = np.sum(p[noise]) / np.sum(c[noise])      # mean noise a unit of weight
    p_sig = np.sum(p[sig]) - density * np.sum(c[sig])
    p_noise = np.sum(p[noise]) + density * (np.sum(c[sig]) + np.sum(c[dc]))
    if p_sig <= 0 or p_noise <= 0:
        raise MeasureError("no signal or no noise to measure")

    # spurs: windows of 2 LOBE + 1 bins of noise bins, each less its expected noise
    q = np.where(noise, p - density * c, 0.0)
    win = np.convolve(q, np.ones(2 * LOBE + 1), mode="same")
    win[~noise] = -np.inf
    # under the noise no window nets anything: then the largest noise bin bounds the spur
    p_spur = max(float(np.max(win)), float(np.max(p[noise])))

    level = 10 * math.log10(p_sig / (FS_V ** 2 / 2))
    if abs(level - level_dbfs) > tol_db:
        raise MeasureError(f"the signal is at {level:.2f} dBFS, not within {tol_db} dB of "
                           f"{level_dbfs} dBFS")
    return {
        "sndr_db": 10 * math.log10(p_sig / p_noise),
        "sfdr_dbc": 10 * math.log10(p_sig / p_spur),
        "signal_dbfs": level,
        "signal_hz": f_meas * FS_DEC / m,
    }


def spectrum_dbfs(v):
    """The decimated record's spectrum for plotting: (Hz, dBFS a bin), scaled so that a
    tone's peak bin reads its level when it falls on a bin."""
    y = decimate(v)
    m = len(y)
    w = bh7(m)
    amp = 2 * np.abs(np.fft.rfft(y * w)) / np.sum(w) / FS_V
    return np.arange(len(amp)) * FS_DEC / m, 20 * np.log10(np.maximum(amp, 1e-12))


def inband_rms(x):
    """The rms in band of a per-conversion sequence (its unit), after decimation, mean removed."""
    y = decimate(x)
    return float(np.sqrt(np.mean((y - np.mean(y)) ** 2)))


def codes_to_volts(codes):
    codes = np.asarray(codes, dtype=float)
    bad = (codes != np.round(codes)) | (codes < 0) | (codes > 2 ** NBITS - 1)
    if np.any(bad):
        i = int(np.argmax(bad))
        raise MeasureError(f"conversion {i + 1}: {codes[i]!r} is no {NBITS}-bit code")
    return (codes - MID) * LSB_V


def read_record(path):
    """Return {column: array} of a model record; raise MeasureError on any defect."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: {e}")
    names = None
    rows = []
    for i, line in enumerate(lines, 1):
        s = line.strip()
        if s.startswith("#"):
            if rows:
                raise MeasureError(f"{path}:{i}: a comment after the first row")
            body = s[1:].strip()
            if body.startswith("columns:"):
                if names is not None:
                    raise MeasureError(f"{path}:{i}: a second columns line")
                names = body[len("columns:"):].split()
                if not names or len(set(names)) != len(names):
                    raise MeasureError(f"{path}:{i}: columns empty or repeated")
            continue
        if not s:
            continue
        if names is None:
            raise MeasureError(f"{path}:{i}: a row before the '# columns:' line")
        parts = s.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{i}: {len(parts)} fields, {len(names)} columns")
        try:
            vals = [float(t) for t in parts]
        except ValueError:
            raise MeasureError(f"{path}:{i}: not a number: {s!r}")
        if not all(math.isfinite(t) for t in vals):
            raise MeasureError(f"{path}:{i}: not a finite number: {s!r}")
        rows.append(vals)
    if names is None:
        raise MeasureError(f"{path}: no '# columns:' line")
    if not rows:
        raise MeasureError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, j] for j, name in enumerate(names)}


def measure_file(path, k, level_dbfs, column="code", tol_db=LEVEL_TOL_DB):
    """The figures of a record: those of spectrum_figures for the code column, and
    NAME_inband_uv for every other column (volts in the file)."""
    rec = read_record(path)
    if column not in rec:
        raise MeasureError(f"{path}: no column {column!r} (columns: {' '.join(rec)})")
    n = len(rec[column])
    if n < min_length():
        raise MeasureError(f"{path}: {n} rows, at least {min_length()} are needed")
    figs = spectrum_figures(codes_to_volts(rec[column]), k, level_dbfs, tol_db)
    for name, x in rec.items():
        if name != column:
            figs[f"{name}_inband_uv"] = inband_rms(x) * 1e6
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description="SNDR and SFDR in band after decimation by 10")
    ap.add_argument("file")
    ap.add_argument("--bin", type=int, required=True,
                    help="the input tone's bin in the undecimated record")
    ap.add_argument("--level", type=float, default=-3.0, help="expected level, dBFS")
    ap.add_argument("--tol", type=float, default=LEVEL_TOL_DB, help="level tolerance, dB")
    ap.add_argument("--column", default="code", help="the column of codes")
    a = ap.parse_args(argv)
    try:
        figs = measure_file(a.file, a.bin, a.level, a.column, a.tol)
    except MeasureError as e:
        print(f"decimate: {e}", file=sys.stderr)
        return 1
    for name, val in figs.items():
        print(f"{name} = {val:.4f}" if name != "signal_hz" else f"{name} = {val:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
