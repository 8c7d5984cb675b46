"""An estimate of the area of the blocks that are not drawn yet, from their schematics.

    python3 doc/area_estimate.py [spice/ota.spice ...]

Per block (one file, one .subckt): MIM capacitors take their footprint, (w + 2)(l + 2)
um2 each, where a cap_mim_m3_2 stacked over a cap_mim_m3_1 shares its footprint (the
larger of the two sums counts); a MOSFET takes 4 W (L + 0.5) um2 (diffusion, contacts and
spacing around the gate), an own static gate that for each input's nfet and pfet; a poly resistor 3 w l; a kit standard cell its SIZE in the kit's
LEF (sky130_fd_sc_hd, read at run time). The sum is doubled for
wiring and guard rings. It is an estimate, stated as one; the drawn core's area comes from
its layout (capcore.area_um2), the logic's from the flow. Prints `area_BLOCK_um2 = N`.
Fails on a file with no subcircuit or a device line it cannot read.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["spice/bias.spice", "spice/ota.spice", "spice/comparator.spice", "spice/clkgen.spice"]
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


class AreaError(Exception):
    pass


def params(line):
    return {k.lower(): float(v) for k, v in re.findall(r"\b(\w+)=([0-9.eE+-]+)", line)}


def kit_cell_areas(lef_text):
    """{cell: um2} from a LEF's MACRO ... SIZE x BY y."""
    out = {}
    for name, x, y in re.findall(r"(?ms)^MACRO\s+sky130_fd_sc_hd__(\w+)\s.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef_text):
        out.setdefault(name, float(x) * float(y))
    if not out:
        raise AreaError("the kit's LEF gives no cell size")
    return out


def block_area(text, cell_area):
    """The estimate of one block's schematic, um2."""
    if not re.search(r"(?im)^\.subckt\s", text):
        raise AreaError("no subcircuit")
    mim1 = mim2 = fet = res = cells = 0.0
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] in "*.+":
            continue
        if not line[0].upper() == "X":
            continue
        p = params(line)
        if "cap_mim_m3_1" in line or "cap_mim_m3_2" in line:
            if "w" not in p or "l" not in p:
                raise AreaError(f"a MIM without w and l: {line}")
            a = (p["w"] + 2) * (p["l"] + 2)
            if "cap_mim_m3_1" in line:
                mim1 += a
            else:
                mim2 += a
        elif re.search(r"sky130_fd_pr__[np]fet", line):
            if re.search(r"\bw=\{", line):
                continue                # inside an own gate: its instances count below
            if "w" not in p or "l" not in p:
                raise AreaError(f"a MOSFET without w and l: {line}")
            fet += 4 * p["w"] * (p["l"] + 0.5)
        elif "sky130_fd_pr__res" in line:
            if "w" not in p or "l" not in p:
                raise AreaError(f"a resistor without w and l: {line}")
            res += 3 * p["w"] * p["l"]
        elif "wn" in p and "wp" in p:
            # an own static gate (wn, wp: one input's summed fingers, L = 0.15): each
            # input has its nfet and pfet; the nodes are the inputs, y, vdd and vss
            nodes = [t for t in line.split()[1:] if "=" not in t][:-1]
            n_in = max(1, len(nodes) - 3)
            fet += 4 * (p["wn"] + p["wp"]) * (0.15 + 0.5) * n_in
        else:
            m = re.search(r"sky130_fd_sc_hd__(\w+)", line)
            if m:
                if m.group(1) not in cell_area:
                    raise AreaError(f"no area for the kit cell {m.group(1)}")
                cells += cell_area[m.group(1)]
    return 2 * (max(mim1, mim2) + fet + res + cells)


def main(argv):
    paths = argv[1:] or [os.path.join(ROOT, b) for b in BLOCKS]
    try:
        lef = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_LEF)
        cell_area = kit_cell_areas(open(lef).read())
        for path in paths:
            name = os.path.splitext(os.path.basename(path))[0]
            print(f"area_{name}_um2 = {block_area(open(path).read(), cell_area):.0f}")
    except (OSError, AreaError) as e:
        print(f"area_estimate: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
