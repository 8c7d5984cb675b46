"""DC error of the converter after endpoint offset and gain removal.

Reads the `code_N = C` and `vin_N = V` lines that benches/convert.sp prints (from
$SIGNOFF_DIR/run.log, or the file named as the first argument) and prints
  err_lsb    = worst |code - endpoint line| over the inputs, in LSB
  offset_lsb = the endpoint line at vin = 0 less the ideal mid-scale code 2047.5, in LSB
The ideal transfer: full scale +/-1.0 V differential, LSB = 2 V / 4096, code c covering
vin from (c - 2048) LSB to (c - 2047) LSB, so its centre is at (c - 2047.5) LSB.
The endpoint line runs through the codes of the lowest and the highest input; each
input's error is its code less that line at its input. Exits non-zero (and prints no
figure) on a missing, repeated, garbled or out-of-range entry.
"""
import os
import re
import sys

FS_V = 1.0                       # full scale: +/-1.0 V differential
NBITS = 12
LSB_V = 2 * FS_V / 2 ** NBITS    # 488.28 uV
MID = 2 ** (NBITS - 1) - 0.5     # ideal code at vin = 0 (centre of the transition 2047/2048)

LINE = re.compile(r"^\s*(code|vin)_(\d+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def parse(text):
    """Return [(vin, code), ...] ordered by index; raise MeasureError on any defect."""
    found = {"code": {}, "vin": {}}
    for line in text.splitlines():
        if not re.match(r"^\s*(code|vin)_", line):
            continue
        m = LINE.match(line)
        if not m:
            raise MeasureError(f"garbled line: {line.strip()!r}")
        kind, idx, val = m.group(1), int(m.group(2)), m.group(3)
        try:
            x = float(val)
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()!r}")
        if x != x or x in (float("inf"), float("-inf")):
            raise MeasureError(f"not a finite number: {line.strip()!r}")
        if idx in found[kind]:
            raise MeasureError(f"{kind}_{idx} printed twice")
        found[kind][idx] = x
    codes, vins = found["code"], found["vin"]
    if set(codes) != set(vins):
        raise MeasureError(f"codes {sorted(codes)} and inputs {sorted(vins)} do not pair")
    n = len(codes)
    if n < 3:
        raise MeasureError(f"{n} inputs: at least 3 are needed")
    if sorted(codes) != list(range(1, n + 1)):
        raise MeasureError(f"inputs numbered {sorted(codes)}, not 1..{n}")
    pts = []
    for i in range(1, n + 1):
        c = codes[i]
        if c != int(c) or not 0 <= c <= 2 ** NBITS - 1:
            raise MeasureError(f"code_{i} = {c} is no {NBITS}-bit code")
        if abs(vins[i]) > 2 * FS_V:
            raise MeasureError(f"vin_{i} = {vins[i]} V is far outside full scale")
        pts.append((vins[i], int(c)))
    return pts


def endpoint_errors(pts):
    """Errors in LSB against the line through the lowest and the highest input's codes."""
    lo = min(pts, key=lambda p: p[0])
    hi = max(pts, key=lambda p: p[0])
    if hi[0] - lo[0] < 10 * LSB_V:
        raise MeasureError("the endpoint inputs are too close to set a gain")
    slope = (hi[1] - lo[1]) / (hi[0] - lo[0])          # codes per volt
    if slope <= 0:
        raise MeasureError("codes fall as the input rises: no gain to remove")

    def line(v):
        return lo[1] + slope * (v - lo[0])

    errs = [c - line(v) for v, c in pts]
    offset = line(0.0) - MID
    return errs, offset, slope * LSB_V


def measure(text):
    pts = parse(text)
    errs, offset, gain = endpoint_errors(pts)
    worst = max(errs, key=abs)
    return abs(worst), offset, gain


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("dcerr: no run.log named and SIGNOFF_DIR unset", file=sys.stderr)
            return 2
        path = os.path.join(d, "run.log")
    try:
        with open(path) as f:
            text = f.read()
        err, offset, gain = measure(text)
    except (OSError, MeasureError) as e:
        print(f"dcerr: {e}", file=sys.stderr)
        return 1
    print(f"err_lsb = {err:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_rel = {gain:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
