# capcore layout: the capacitor core of the mismatch-shaping SAR ADC, drawn with klayout.db.
# Writes build/capcore.gds, top cell capcore (architecture section 7).
#
# Array (10 x 4 stacked MIM units inside one ring of dummies): C1/C2 as ABBA over BAAB in
# the middle two rows, Ci- on the left half and Ci+ on the right half. Every unit, bus and
# tab of the array maps onto its counterpart under a 180 degree turn about the array's
# centre (C1 onto C2, a1 onto a2, b1 onto b2, Ci- onto Ci+), so the two DAC caps see the
# same wiring. The two units of a cap in one row (columns c and 9 - c) are drawn alike, so
# the plate that faces Ci- in one faces Ci+ in the other, and each plate of a cap couples
# about alike to the outer Ci nodes on and op, which follow the outputs while the cap
# holds. Units connect by tabs into the channels between rows, buses in metal2 run
# along the channels to trunks at the array's sides, and the trunks come down to the
# switch row under the array, on the side of the summing nodes. The switch row's left
# half (C1, Ci-) mirrors its right half (C2, Ci+). Within each half the plate gates form a
# group that is its own mirror image with plate a and plate b swapped, and each plate's
# track and trunk has the other plate on one side and vcm on the other, so that a and b
# carry the same load and see the same wiring to every drive line (extracted: the same
# coupling to each REF, RST and DUMP line within 2 aF).
# While one cap dumps, the other floats, and what couples between the two caps' plates
# moves the held cap's difference by -Kd*V/(4*Ce), Kd = C(a1,a2) + C(b1,b2) - C(a1,b2) -
# C(b1,a2), Ce = C + (Cpa + Cpb)/4 (benches/capcore_hold.sp). The SHARE gate couples its
# own terminals, a1 to a2 and b1 to b2, by its source/drain strips (about 3 fF a drawn
# half, extracted), so each SHARE half has a crossed twin beside it (a1 to b2, b1 to a2:
# the same strips, standard-Vt, held off). The link tracks that carry the plates across
# the centre to these columns are the mirror image of themselves (a1 <-> a2, b1 <-> b2)
# and lie between vcm shields. Extracted, at tt (model/decks/caps.sp): Kd = 0.16 fF and
# Ko = 0.22 fF (the output's coupling, capcore_hold.sp), against 7.95 and 2.93 fF as first
# drawn.
import os
import klayout.db as db

G = 0.005  # manufacturing grid, um


def q(v):
    return int(round(v / G)) * 5  # nm, on the 5 nm grid (dbu 1 nm)


L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "capm": (89, 44), "cap2m": (97, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
         "met4": (71, 5), "met5": (72, 5)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("capcore")
LI = {k: ly.layer(*v) for k, v in L.items()}
LL = {k: ly.layer(v[0], v[1]) for k, v in LABEL.items()}


class Tr:
    """Local to global: optional mirror of x, rotation by k*90 degrees about (cx, cy),
    then a shift."""

    def __init__(self, dx=0.0, dy=0.0, rot=0, cx=0.0, cy=0.0, mx=False):
        self.dx, self.dy, self.rot, self.cx, self.cy, self.mx = dx, dy, rot % 4, cx, cy, mx

    def pt(self, x, y):
        if self.mx:
            x = 2 * self.cx - x
        x, y = x - self.cx, y - self.cy
        for _ in range(self.rot):
            x, y = -y, x
        return x + self.cx + self.dx, y + self.cy + self.dy


ID = Tr()


def box(layer, x1, y1, x2, y2, t=ID):
    ax, ay = t.pt(x1, y1)
    bx, by = t.pt(x2, y2)
    top.shapes(LI[layer]).insert(db.Box(q(min(ax, bx)), q(min(ay, by)), q(max(ax, bx)), q(max(ay, by))))


def label(layer, text, x, y, t=ID):
    px, py = t.pt(x, y)
    top.shapes(LL[layer]).insert(db.Text(text, db.Trans(db.Vector(q(px), q(py)))))


def cuts(layer, x1, y1, x2, y2, size, space, t=ID):
    """An array of square cuts centred in the box (x1, y1, x2, y2)."""
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-9))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-9))
    ox = x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2
    oy = y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            x = ox + i * (size + space)
            y = oy + j * (size + space)
            box(layer, x, y, x + size, y + size, t)


CUT = {"via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8)}


def via(kind, x1, y1, x2, y2, t=ID):
    s, sp = CUT[kind]
    cuts(kind, x1, y1, x2, y2, s, sp, t)


# ----------------------------------------------------------------------------------------
# Switch transistors: the one device function of this script. Vertical gate fingers of
# width w, length l; the diffusion's lower left corner at (x0, y0) in the column's frame.
# Orientation "n": gate bar below, source/drain strips 0, 2, 4 ... (terminal A) joined by a
# metal1 bar above the device, strips 1, 3 ... (terminal B) by one below. "p" is the same
# flipped upside down (gate bar above, A below). Implants, the low-Vt mark (for a low-Vt
# device) and, for "p", the n-well (drawn for the whole row by the caller) complete it.
SD = 0.30  # width of a source/drain region


def fet_width(l, nf):
    return nf * l + (nf + 1) * SD


def fet(kind, x0, y0, w, l, nf, t, xa, xb, lvt=True):
    """Draws one FET; xa / xb are the x of the A and B lines of the column (metal2).
    Returns the y ranges of the A bar and the B bar, and the gate pad's centre."""
    wd = fet_width(l, nf)
    yc = y0 + w / 2
    ft = Tr(t.dx, t.dy, 0, t.cx, t.cy, t.mx)

    def b(layer, x1, y1, x2, y2):
        if kind == "p":  # flip about the device's centre line
            y1, y2 = 2 * yc - y2, 2 * yc - y1
        box(layer, x1, y1, x2, y2, ft)

    def yy(y):
        return 2 * yc - y if kind == "p" else y

    b("diff", x0, y0, x0 + wd, y0 + w)
    # fingers and the gate bar below, with its contact to the left of the diffusion
    for i in range(nf):
        gx = x0 + SD + i * (l + SD)
        b("poly", gx, y0 - 0.58, gx + l, y0 + w + 0.13)
    b("poly", x0 - 1.05, y0 - 0.58, x0 + wd - SD, y0 - 0.13)
    b("licon", x0 - 0.91, y0 - 0.44, x0 - 0.74, y0 - 0.27)
    b("npc", x0 - 1.01, y0 - 0.58, x0 - 0.64, y0 - 0.17)
    b("li", x0 - 0.955, y0 - 0.52, x0 - 0.695, y0 - 0.19)
    b("mcon", x0 - 0.91, y0 - 0.44, x0 - 0.74, y0 - 0.27)
    b("met1", x0 - 0.97, y0 - 0.50, x0 - 0.68, y0 - 0.21)
    # source/drain strips: licons, li, mcons, metal1
    for j in range(nf + 1):
        sx = x0 + j * (l + SD)
        n = int((w - 0.2 + 0.17) / 0.34)
        oy = y0 + (w - (n * 0.17 + (n - 1) * 0.17)) / 2
        for k in range(n):
            b("licon", sx + 0.065, oy + k * 0.34, sx + 0.235, oy + k * 0.34 + 0.17)
        b("li", sx + 0.065, y0 + 0.02, sx + 0.235, y0 + w - 0.02)
        n = int((w - 0.2 + 0.19) / 0.36)
        oy = y0 + (w - (n * 0.17 + (n - 1) * 0.19)) / 2
        for k in range(n):
            b("mcon", sx + 0.065, oy + k * 0.36, sx + 0.235, oy + k * 0.36 + 0.17)
        if j % 2 == 0:
            b("met1", sx + 0.035, y0 + 0.04, sx + 0.265, y0 + w + 0.7)
        else:
            b("met1", sx + 0.035, y0 - 1.05, sx + 0.265, y0 + w - 0.04)
    last_a = x0 + (nf if nf % 2 == 0 else nf - 1) * (l + SD) + 0.265
    first_b = x0 + (l + SD) + 0.035
    # A bar above (to the A line), B bar below (to the B line)
    b("met1", min(xa, x0) - 0.2, y0 + w + 0.3, max(last_a, xa + 0.2), y0 + w + 0.7)
    b("met1", min(first_b, xb - 0.2), y0 - 1.05, max(xb + 0.2, first_b + 0.3), y0 - 0.65)
    # implants and the low-Vt mark
    b("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x0 + wd + 0.125, y0 + w + 0.125)
    if lvt:
        b("lvtn", x0 - 0.25, y0 - 0.25, x0 + wd + 0.25, y0 + w + 0.25)
    ya = sorted((yy(y0 + w + 0.3), yy(y0 + w + 0.7)))
    yb = sorted((yy(y0 - 1.05), yy(y0 - 0.65)))
    return ya, yb, (x0 - 0.825, yy(y0 - 0.355))


# ----------------------------------------------------------------------------------------
# The switch row
WN = 6.0            # finger width of the gates
NMOS_Y0 = 0.0       # nfet diffusion bottom
PMOS_Y0 = NMOS_Y0 + WN + 1.3
TOP_Y = PMOS_Y0 + WN + 2.4   # the column's lines turn to metal3 here
PTAP_Y = (NMOS_Y0 - 2.0, NMOS_Y0 - 1.5)
NTAP_Y = (PMOS_Y0 + WN + 1.5, PMOS_Y0 + WN + 2.0)
NTRK0 = NMOS_Y0 - 2.6          # first nmos control track (going down)
PTRK0 = TOP_Y + 0.9            # first pmos control track (going up)
TRK_P = 0.6
NCTRL = ["smp_in", "smp_cm", "fb", "ref", "rst", "share", "dpA", "dmA"]
SIG0 = PTRK0 + len(NCTRL) * TRK_P + 1.0   # first signal-channel track
SIG_P = 0.8
# the plate tracks bb and aa lie between vcm and a second vcm track (vc2, joined to vcm at
# the shield trunks), so that a and b have the same neighbours; oo (the outer Ci nodes,
# which swing with the output) lies away from both. The link tracks (la1 ... lb2, each
# plate across the centre to the SHARE halves and their twins) come first, just above the
# switch row, so that the stubs of those columns cross the link group only; each link lies
# between two vcm shields (vl0 ... vl4, strapped to vcm beyond the group's ends), so that
# no two links face each other (side by side over the group, two links coupled about
# 2 fF, extracted).
LINKS = ["vl0", "la1", "vl1", "lb2", "vl2", "lb1", "vl3", "la2", "vl4"]
SIG = LINKS + ["refn", "refp", "xn", "xp", "oo", "vcm", "bb", "aa", "vc2"]

# kinds: ((n w, n l, n fingers), (p w, p l, p fingers[, "std"])); None for an absent
# device; every device low-Vt unless marked "std"
TGS = ((WN, 0.15, 4), (WN, 0.35, 8))
TG = ((WN, 0.15, 2), (WN, 0.35, 4))
TGF = ((WN, 0.15, 8), (WN, 0.35, 16))   # fb: four times TG, against the hold loop's pole
TGH = ((WN, 0.15, 1), (WN, 0.35, 2))    # half of a SHARE gate; the other half is its mirror
# a SHARE half's crossed twin: the same strips, so the same coupling between its terminals,
# standard-Vt (off, it leaks far less than the low-Vt gate) and held off (gates on vssa and
# vdda)
TGD = ((WN, 0.15, 1, "std"), (WN, 0.35, 2, "std"))
RSTH = ((WN, 0.15, 2), (WN, 0.5, 3))    # half of a RST gate (plate a to plate b)
REFT = ((4.0, 0.30, 1), (5.5, 0.18, 2, "std"))   # a plate to its reference
# left half, from the outside in: name, kind, A net, B net, gate track, control nets, drawn
# mirrored. The plate columns form a group that is its own mirror image with a and b
# swapped (and xp/xn, refp/refn): the b column of each pair is drawn mirrored at the mirror
# position of its a twin, so both plates carry the same devices and see the same wiring to
# every drive line. A wider gap sets the group off from its neighbours. Next to the centre,
# the SHARE halves (a1|a2, b1|b2) and their crossed twins (a1|b2, b1|a2).
LEFT = [
    ("in_n", TGS, "on", "vinn", "smp_in", ("smp_in", "smp_in_b"), False),
    ("fb_n", TGF, "on", "outn", "fb", ("fb", "fb_b"), False),
    ("cm_p", TGS, "xp", "vcm", "smp_cm", ("smp_cm", "smp_cm_b"), False),
    ("ref_b1", REFT, "b1", "refn", "ref", ("ref", "ref_b"), True),
    ("dm1_b", TG, "b1", "xn", "dmA", ("dm1", "dm1_b"), True),
    ("dp1_b", TG, "b1", "xp", "dpA", ("dp1", "dp1_b"), True),
    ("rst_ba1", RSTH, "b1", "a1", "rst", ("rst1", "rst1_b"), True),
    ("rst_ab1", RSTH, "a1", "b1", "rst", ("rst1", "rst1_b"), False),
    ("dp1_a", TG, "a1", "xn", "dpA", ("dp1", "dp1_b"), False),
    ("dm1_a", TG, "a1", "xp", "dmA", ("dm1", "dm1_b"), False),
    ("ref_a1", REFT, "a1", "refp", "ref", ("ref", "ref_b"), False),
    ("dx_ab", TGD, "a1", "b2", None, ("vssa", "vdda"), False),
    ("dx_ba", TGD, "b1", "a2", None, ("vssa", "vdda"), False),
    ("sh_b", TGH, "b1", "b2", "share", ("share", "share_b"), False),
    ("sh_a", TGH, "a1", "a2", "share", ("share", "share_b"), False),
]
GROUP = ("ref_b1", "ref_a1")   # the plate group's outer columns, set off by GROUP_GAP
GROUP_GAP = 3.0   # room for the link risers and the shields' strap beside the group
# the mirror image of each left switch on the right half (C1 -> C2, Ci- -> Ci+)
MIR = {"a1": "a2", "b1": "b2", "a2": "a1", "b2": "b1", "xp": "xn", "xn": "xp", "on": "op",
       "vinn": "vinp", "outn": "outp", "vcm": "vcm", "refp": "refp", "refn": "refn",
       "smp_in": "smp_in", "smp_in_b": "smp_in_b", "smp_cm": "smp_cm", "smp_cm_b": "smp_cm_b",
       "fb": "fb", "fb_b": "fb_b", "ref": "ref", "ref_b": "ref_b", "rst1": "rst2",
       "rst1_b": "rst2_b", "dp1": "dm2", "dp1_b": "dm2_b", "dm1": "dp2", "dm1_b": "dp2_b",
       "share": "share", "share_b": "share_b", "vssa": "vssa", "vdda": "vdda", None: None}


def col_width(kind):
    wmax = max(fet_width(d[1], d[2]) for d in kind if d)
    return 2.0 + wmax + 1.4


def sig_y(net):
    key = {"a1": "aa", "a2": "aa", "b1": "bb", "b2": "bb", "on": "oo", "op": "oo"}.get(net, net)
    return SIG0 + SIG.index(key) * SIG_P if key in SIG else None


stubs = []      # (x, net) of each column terminal going up in metal3
gate_pins = []  # (x, y, net, nmos?) gate pads to their control tracks


def switch_column(xl, kind, net_a, net_b, ctl, mirror):
    """One switch at x = xl (left edge of the column's slot, or its right edge when
    mirrored). The A line is metal2 at 0.4-0.7 of the column, the B line at its far side."""
    cw = col_width(kind)
    t = Tr(dx=0, dy=0, mx=mirror, cx=xl)
    x0 = xl + 2.0
    wmax = max(fet_width(d[1], d[2]) for d in kind if d)
    xa = xl + 0.55
    xb = xl + 2.0 + wmax + 0.85
    nd, pd = kind
    ytop = []
    ybot = []
    if nd:
        ya, yb, g = fet("n", x0, NMOS_Y0, nd[0], nd[1], nd[2], t, xa, xb, "std" not in nd)
        gate_pins.append((t.pt(*g)[0], g[1], ctl[0], True))
        ytop.append(ya)
        ybot.append(yb)
    if pd:
        py0 = PMOS_Y0 + (WN - pd[0])
        ya, yb, g = fet("p", x0, py0, pd[0], pd[1], pd[2], t, xa, xb, "std" not in pd)
        gate_pins.append((t.pt(*g)[0], g[1], ctl[1], False))
        ytop.append(ya)
        ybot.append(yb)
    # A: the bars between the two devices, joined, to the A line; B: the outer bars
    a_lo = min(r[0] for r in ytop)
    a_hi = max(r[1] for r in ytop)
    box("met1", xa - 0.2, a_lo, xa + 0.2, a_hi, t)
    if nd and pd:
        # both A bars are drawn; fill between them over the A strips' span
        box("met1", xa - 0.2, ytop[0][0], x0 + 0.3, ytop[1][1], t)
    box("met2", xa - 0.15, a_lo, xa + 0.15, TOP_Y + 0.3, t)
    via("via", xa - 0.15, a_lo + 0.05, xa + 0.15, a_hi - 0.05, t)
    b_lo = min(r[0] for r in ybot)
    box("met2", xb - 0.15, b_lo, xb + 0.15, TOP_Y + 0.3, t)
    for r in ybot:
        via("via", xb - 0.15, r[0] + 0.05, xb + 0.15, r[1] - 0.05, t)
    for xx, net, role in ((xa, net_a, "outer"), (xb, net_b, "inner")):
        box("met2", xx - 0.15, TOP_Y - 0.2, xx + 0.15, TOP_Y + 0.3, t)
        via("via2", xx - 0.15, TOP_Y - 0.15, xx + 0.15, TOP_Y + 0.25, t)
        stubs.append((t.pt(xx, 0)[0], net, role if kind in (TGH, TGD) else "main"))
    return cw


def switch_row():
    """Places the columns, mirrored about x = 0, and returns the row's half width."""
    gap = 0.6
    x = 0.3  # the two share switches sit either side of the centre
    slots = []
    for name, kind, na, nb, trk, ctl, mir in reversed(LEFT):
        cw = col_width(kind)
        if name == GROUP[1]:
            x += GROUP_GAP - gap
        slots.append((x + cw, cw, name, kind, na, nb, trk, ctl, mir))
        x += cw + gap
        if name == GROUP[0]:
            x += GROUP_GAP - gap
    half = x
    for xr, cw, name, kind, na, nb, trk, ctl, mir in slots:
        mctl = (MIR[ctl[0]], MIR[ctl[1]])
        if mir:
            switch_column(-xr + cw, kind, na, nb, ctl, True)
            switch_column(xr - cw, kind, MIR[na], MIR[nb], mctl, False)
        else:
            switch_column(-xr, kind, na, nb, ctl, False)
            switch_column(xr, kind, MIR[na], MIR[nb], mctl, True)
    return half


HALF = switch_row()

# wells, implant rows and taps along the whole row
XL, XR = -HALF - 1.0, HALF + 1.0
box("nwell", XL - 0.5, PMOS_Y0 - 0.5, XR + 0.5, NTAP_Y[1] + 0.4)
for (y1, y2), kind in ((PTAP_Y, "p"), (NTAP_Y, "n")):
    box("tap", XL, y1, XR, y2)
    box("psdm" if kind == "p" else "nsdm", XL - 0.125, y1 - 0.125, XR + 0.125, y2 + 0.125)
    box("li", XL, y1 + 0.08, XR, y2 - 0.08)
    n = int((XR - XL - 0.4) / 0.5)
    for k in range(n):
        xx = XL + 0.2 + k * 0.5
        box("licon", xx, y1 + 0.165, xx + 0.17, y1 + 0.335)
# supply pads at both ends of the row: li to metal1 (and up to metal2)
for side in (ID, Tr(mx=True)):
    for (y1, y2), net in ((PTAP_Y, "vssa"), (NTAP_Y, "vdda")):
        xx = XL - 1.6
        box("li", xx, y1 + 0.08, XL + 0.1, y2 - 0.08, side)
        for k in range(3):
            box("mcon", xx + 0.1 + k * 0.36, y1 + 0.165, xx + 0.27 + k * 0.36, y1 + 0.335, side)
        box("met1", xx, y1 - 0.1, xx + 1.2, y2 + 0.1, side)
        box("met2", xx, y1 - 0.1, xx + 1.2, y2 + 0.1, side)
        via("via", xx + 0.1, y1, xx + 1.1, y2, side)
        label("met1", net, xx + 0.6, (y1 + y2) / 2, side)
VSS_PAD = (XL - 1.6, PTAP_Y[0] - 0.1, XL - 0.4, PTAP_Y[1] + 0.1)

# control tracks: nmos lines below the row, pmos lines above it
ctl_tracks = {}
for x, yg, net, is_n in gate_pins:
    if net in ("vssa", "vdda"):
        # a held-off twin: its gate pad straight onto the tap strip beside it
        if is_n:
            y1, y2, ym = PTAP_Y[0] + 0.08, yg + 0.145, sum(PTAP_Y) / 2
        else:
            y1, y2, ym = yg - 0.145, NTAP_Y[1] - 0.08, sum(NTAP_Y) / 2
        box("met1", x - 0.145, y1, x + 0.145, y2)
        box("mcon", x - 0.085, ym - 0.085, x + 0.085, ym + 0.085)
        continue
    base = net[:-2] if net.endswith("_b") else net
    key = {"rst1": "rst", "rst2": "rst", "dp1": "dpA", "dm2": "dpA", "dm1": "dmA", "dp2": "dmA"}.get(base, base)
    i = NCTRL.index(key)
    yt = NTRK0 - i * TRK_P if is_n else PTRK0 + i * TRK_P
    if is_n:
        box("met1", x - 0.145, yt - 0.25, x + 0.145, yg + 0.145)
    else:
        box("met1", x - 0.145, yg - 0.145, x + 0.145, yt + 0.25)
    via("via", x - 0.145, yt - 0.15, x + 0.145, yt + 0.15)
    ctl_tracks.setdefault((net, yt), []).append(x)
for (net, yt), xs in ctl_tracks.items():
    box("met2", min(xs) - 0.3, yt - 0.15, max(xs) + 0.3, yt + 0.15)
    label("met2", net, min(xs), yt)

# ----------------------------------------------------------------------------------------
# The capacitor array. A unit: metal3 bottom plate W x W, capm 11.2 (m3_1), capm2 10.6
# (m3_2) over it, via3 row of t's contacts along one edge clear of capm2, metal4 = t,
# metal5 over capm2 = b, joined to metal3 in b's tab. Drawn with its tabs down ("D");
# "U" is the unit turned by 180 degrees.
W = 11.48
PX = W + 2.0                 # column pitch
GAP_CH = 6.0                 # channel between two rows that both face it or one that does
GAP_0 = 2.0                  # gap with no tabs
XB_T, XT_T = 2.0, 4.5        # tab centres of b and t in the unit's frame


def unit_core(t):
    box("met3", 0, 0, W, W, t)
    box("capm", 0.14, 0.14, W - 0.14, W - 0.14, t)
    box("met4", 0, 0, W, W, t)
    box("cap2m", 0.44, 0.14, 11.04, 10.74, t)
    for k in range(18):
        xx = 0.6 + k * 0.6
        box("via3", xx, 10.94, xx + 0.2, 11.14, t)
    for xx in (2.34, 4.74, 7.14):
        for yy in (2.14, 4.94, 7.74):
            box("via4", xx + 0.6, yy, xx + 1.4, yy + 0.8, t)
    box("met5", 0.44, 0.14, 11.04, 10.74, t)


def unit(t, yrel_bus):
    """An active unit with its tabs; yrel_bus = (y of t's bus, y of b's bus) in the unit's
    frame, where the channel it faces lies below y = 0."""
    unit_core(t)
    yt, yb = yrel_bus
    # b: metal3 tab with the stack to metal5
    box("met3", XB_T - 0.8, min(-2.9, yb - 0.3), XB_T + 0.8, 0, t)
    box("met4", XB_T - 0.8, -2.9, XB_T + 0.8, -1.3, t)
    for xx in (XB_T - 0.5, XB_T + 0.3):
        box("via3", xx, -2.8, xx + 0.2, -2.6, t)
    box("via4", XB_T - 0.4, -2.5, XB_T + 0.4, -1.7, t)
    box("met5", XB_T - 0.8, -2.9, XB_T + 0.8, 0.5, t)
    via("via2", XB_T - 0.5, yb - 0.2, XB_T + 0.5, yb + 0.2, t)
    # t: metal4 tab, down to a metal3 pad clear of the bottom plate
    box("met4", XT_T - 0.6, -2.9, XT_T + 0.6, 0, t)
    box("met3", XT_T - 0.6, min(-2.9, yt - 0.3), XT_T + 0.6, -1.4, t)
    for xx in (XT_T - 0.3, XT_T + 0.1):
        box("via3", xx, -2.8, xx + 0.2, -2.6, t)
    via("via2", XT_T - 0.4, yt - 0.2, XT_T + 0.4, yt + 0.2, t)


def dummy(t):
    """A dummy unit, both plates on vssa: metal3, metal4 and metal5 joined in a strip on
    its outer side (the unit frame's left), and metal5 joined to the ring."""
    unit_core(t)
    box("met3", -1.9, 0, 0, W, t)
    box("met4", -1.9, 0, 0, W, t)
    box("met5", -1.9, 0, 0.44, W, t)
    for k in range(14):
        yy = 0.5 + k * 0.8
        box("via3", -0.5, yy, -0.3, yy + 0.2, t)
    for yy in (1.0, 4.0, 7.0, 10.0 - 0.8):
        box("via4", -1.5, yy, -0.7, yy + 0.8, t)


NC, NR = 10, 4
# rows' bottoms (active rows 0..3), from the bottom dummy row up
ROW_Y = {}
y = 0.0
ROW_Y[-1] = y
y += W + GAP_0
ROW_Y[0] = y
y += W + GAP_CH
ROW_Y[1] = y
y += W + GAP_CH
ROW_Y[2] = y
y += W + GAP_CH
ROW_Y[3] = y
y += W + GAP_0
ROW_Y[4] = y
ARR_H = y + W
COL_X = {c: (c - NC / 2) * PX + 1.0 for c in range(-1, NC + 1)}   # left edge of a column
ARR_Y0 = SIG0 + len(SIG) * SIG_P + 3.0 + 1.9   # bottom dummies' plates (their strip below)


def cell_origin(c, r):
    return COL_X[c], ARR_Y0 + ROW_Y[r]


# channels (bottom y of the gap) and their tracks, relative to the gap's bottom
CH = {"01": ROW_Y[0] + W, "12": ROW_Y[1] + W, "23": ROW_Y[2] + W}
TRK = [1.875, 2.625, 3.375, 4.125]


def dac_net(c, r):
    """(cap, t net, b net) of a DAC unit at column c, row r, or None. Row 2 reads C2 C1 C1
    C2 (BAAB), row 1 C1 C2 C2 C1 (ABBA); each cap has two units with t on a and two with t
    on b, and the 180 degree turn maps every C1 unit onto a C2 unit with a1 -> a2, b1 -> b2.
    The two units of a cap in one row (columns c and 9 - c) are alike: C1's outer pair
    (columns 3 and 6, row 1) has a1 on metal3/metal5, the outer layers, which face Ci- at
    column 3 and Ci+ at column 6; its inner pair (row 2) has b1 outside, over the Ci buses of
    both halves. With a reversed unit at column 6 (as first drawn), a1 faced only Ci+ and b1
    only Ci-, and the held cap's difference moved by 340 ppm of each output step (caps.sp:
    Ko = 2.9 fF). The outer pair's plate (a) has one more side to the other cap and to Ci
    than the inner pair's (b), which the b1|b2 neighbours in the DAC channel give back: each
    plate then carries about the same load (within 0.5 fF, extracted)."""
    table = {(3, 2): ("C2", "b2", "a2"), (4, 2): ("C1", "a1", "b1"), (5, 2): ("C1", "a1", "b1"),
             (6, 2): ("C2", "b2", "a2"), (3, 1): ("C1", "b1", "a1"), (4, 1): ("C2", "a2", "b2"),
             (5, 1): ("C2", "a2", "b2"), (6, 1): ("C1", "b1", "a1")}
    return table.get((c, r))


def bus_y(ch, net, c):
    """y of a net's bus in a channel: DAC plates a1 b1 b2 a2 from the top of channel 12;
    in channels 23 and 01 the summing node and the outer node, in the turned order."""
    if ch == "12":
        k = {"a1": 3, "b1": 2, "b2": 1, "a2": 0}[net]
    elif ch == "23":
        k = {"xp": 2, "on": 1, "xn": 2, "op": 1}[net]
    else:
        k = {"xp": 1, "on": 2, "xn": 1, "op": 2}[net]
    return ARR_Y0 + CH[ch] + TRK[k]


bus_span = {}   # (channel, net) -> [xmin, xmax]


def note_bus(ch, net, x):
    s = bus_span.setdefault((ch, net), [x, x])
    s[0], s[1] = min(s[0], x), max(s[1], x)


for r in range(NR):
    for c in range(NC):
        x0, y0 = cell_origin(c, r)
        d = dac_net(c, r)
        if d:
            tnet, bnet = d[1], d[2]
            up = r == 1
            ch = "12"
        else:
            left = c < NC / 2
            tnet, bnet = ("xp", "on") if left else ("xn", "op")
            up = r in (0, 2)
            ch = "01" if r in (0, 1) else "23"
        if up:   # tabs up: the unit turned by 180 degrees; its frame's y below 0 is above it
            t = Tr(dx=x0, dy=y0, rot=2, cx=W / 2, cy=W / 2)
            ybt, ybb = bus_y(ch, tnet, c) - y0, bus_y(ch, bnet, c) - y0
            yt, yb = W - ybt, W - ybb
        else:
            t = Tr(dx=x0, dy=y0)
            yt, yb = bus_y(ch, tnet, c) - y0, bus_y(ch, bnet, c) - y0
        unit(t, (yt, yb))
        for xl, net in ((XT_T, tnet), (XB_T, bnet)):
            xg = t.pt(xl, 0)[0]
            note_bus(ch, net, xg - 0.6)
            note_bus(ch, net, xg + 0.6)

# the dummy ring: strips on the outer side
for c in range(-1, NC + 1):
    for r in range(-1, NR + 1):
        if 0 <= c < NC and 0 <= r < NR:
            continue
        x0, y0 = cell_origin(c, r)
        if c == -1:
            rot = 0
        elif c == NC:
            rot = 2
        elif r == -1:
            rot = 1
        else:
            rot = 3
        dummy(Tr(dx=x0, dy=y0, rot=rot, cx=W / 2, cy=W / 2))
# metal5 ring over the dummies (their top plates and strips)
XA0, XA1 = COL_X[-1] - 1.9, COL_X[NC] + W + 1.9
YA0, YA1 = ARR_Y0 + ROW_Y[-1] - 1.9, ARR_Y0 + ROW_Y[NR] + W + 1.9
box("met5", XA0, YA0, XA0 + 1.9 + W, YA1)
box("met5", XA1 - 1.9 - W, YA0, XA1, YA1)
box("met5", XA0, YA0, XA1, YA0 + 1.9 + W)
box("met5", XA0, YA1 - 1.9 - W, XA1, YA1)

# trunks: metal3, outside the ring, from the channels down to the signal channel. From the
# inside out: a vcm shield, b, a, a vcm shield, the outer Ci node, the summing node, so
# that each plate trunk has the other plate on one side and vcm on the other.
TRUNKS = (("vcm", "vcm"), ("b1", "b2"), ("a1", "a2"), ("vcm", "vcm"), ("on", "op"), ("xp", "xn"))
TR_X = {}
SHIELD_X = []
for k, (nl, nr) in enumerate(TRUNKS):
    xl_ = min(XA0, XL - 1.6) - 1.2 - k * 1.0
    xr_ = max(XA1, XR + 1.6) + 1.2 + k * 1.0
    if nl == "vcm":
        SHIELD_X += [xl_, xr_]
    else:
        TR_X[nl], TR_X[nr] = xl_, xr_
tr_top = {}
for (ch, net), (x1, x2) in bus_span.items():
    yb = bus_y(ch, net, 0)
    xt = TR_X[net]
    lo, hi = min(x1, xt) - 0.3, max(x2, xt) + 0.3
    box("met2", lo, yb - 0.2, hi, yb + 0.2)
    via("via2", xt - 0.2, yb - 0.2, xt + 0.2, yb + 0.2)
    tr_top[net] = max(tr_top.get(net, -1e9), yb + 0.25)
# the four plate trunks and the shields all rise to the top of the DAC channel, so that
# a1/b1 run beside each other as far as a2/b2 do
TOP_PLATES = max(tr_top[n] for n in ("a1", "b1", "a2", "b2"))
for net in ("a1", "b1", "a2", "b2"):
    tr_top[net] = TOP_PLATES
for net, xt in TR_X.items():
    ys = sig_y(net)
    box("met3", xt - 0.25, ys - 0.25, xt + 0.25, tr_top[net])
    via("via2", xt - 0.2, ys - 0.2, xt + 0.2, ys + 0.2)
for xt in SHIELD_X:
    box("met3", xt - 0.25, sig_y("vcm") - 0.25, xt + 0.25, TOP_PLATES)
    for key in ("vcm", "vc2"):
        via("via2", xt - 0.2, sig_y(key) - 0.2, xt + 0.2, sig_y(key) + 0.2)

# signal channel: metal2 tracks; column stubs rise in metal3 to their track. Each SHARE
# gate is split in two mirrored halves next to the centre; a half's outer line joins its
# own side's plate track, and a link track (la1 ... lb2) carries each plate across the
# centre to the inner line of the other half.
spans = {}


def to_track(x, key, y0):
    ys = SIG0 + SIG.index(key) * SIG_P if key in SIG else sig_y(key)
    box("met3", x - 0.2, y0, x + 0.2, ys + 0.25)
    via("via2", x - 0.15, ys - 0.15, x + 0.15, ys + 0.15)
    spans.setdefault(key, []).append(x)


LINK_Y = {k: SIG0 + SIG.index(k) * SIG_P for k in LINKS}
LINK_TOP = max(LINK_Y[k] for k in LINKS if not k.startswith("vl"))
for x, net, role in stubs:
    ys = sig_y(net)
    if ys is None:   # a port of one switch only: its stub is its pin
        box("met3", x - 0.2, TOP_Y - 0.2, x + 0.2, SIG0 - 0.4)
        label("met3", net, x, SIG0 - 0.8)
        continue
    if role == "main":
        to_track(x, net, TOP_Y - 0.2)
    else:
        # a SHARE half or its twin: to its link track, the stub rising through the whole
        # link group, so that every such stub crosses every other link once
        key = "l" + net
        box("met3", x - 0.2, TOP_Y - 0.2, x + 0.2, LINK_TOP + 0.25)
        via("via2", x - 0.15, LINK_Y[key] - 0.15, x + 0.15, LINK_Y[key] + 0.15)
        spans.setdefault(key, []).append(x)
# every link track runs over the whole group of link stubs (LINK_END each side), and rises
# to its own plate track just beyond it on its own side: the a link nearer, the b link
# further out, both risers over the whole group's height; the b link passes the a link's
# riser (the same cap). A strap beyond the risers joins the link shields to vcm. The group
# is thus the mirror image of itself with a1 <-> a2, b1 <-> b2 but for the order of the
# tracks, which only shields face.
LINK_END = max(abs(x) for x, net, role in stubs if role in ("outer", "inner")) + 0.6
RISER_P = 0.8
for side, nets in ((-1, ("a1", "b1")), (1, ("a2", "b2"))):
    for i, net in enumerate(nets):
        key = "l" + net
        x = side * (LINK_END + RISER_P * (i + 1))
        y0 = min(LINK_Y[k] for k in LINKS if not k.startswith("vl"))
        box("met3", x - 0.2, y0 - 0.25, x + 0.2, sig_y(net) + 0.25)
        via("via2", x - 0.15, LINK_Y[key] - 0.15, x + 0.15, LINK_Y[key] + 0.15)
        via("via2", x - 0.15, sig_y(net) - 0.15, x + 0.15, sig_y(net) + 0.15)
        spans[key] += [x, -side * LINK_END]
        spans.setdefault(net, []).append(x)
    x = side * (LINK_END + RISER_P * 3)
    yv = [LINK_Y[k] for k in LINKS if k.startswith("vl")]
    box("met3", x - 0.2, min(yv) - 0.25, x + 0.2, sig_y("vcm") + 0.25)
    for y in yv + [sig_y("vcm")]:
        via("via2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    for k in LINKS:
        if k.startswith("vl"):
            spans.setdefault(k, []).append(x)
    spans["vcm"].append(x)
for net, xt in TR_X.items():
    spans.setdefault(net, []).append(xt)
for xt in SHIELD_X:
    spans.setdefault("vcm", []).append(xt)
    spans.setdefault("vc2", []).append(xt)
for key, xs in spans.items():
    ys = SIG0 + SIG.index(key) * SIG_P if key in SIG else sig_y(key)
    box("met2", min(xs) - 0.3, ys - 0.2, max(xs) + 0.3, ys + 0.2)
    if not key.startswith(("l", "vl")) and key != "vc2":
        label("met2", key, (min(xs) + max(xs)) / 2, ys)

# vssa: metal5 from the dummy ring down to the supply pads at both ends of the row
xv = VSS_PAD[0]
for side in (ID, Tr(mx=True)):
    box("met5", xv - 0.4, VSS_PAD[1] - 0.4, xv + 1.9, YA0 + 3.0, side)
    box("met5", xv - 0.4, YA0 + 0.5, XA0 + 3.0, YA0 + 3.0, side)
    box("met2", VSS_PAD[0], VSS_PAD[1], VSS_PAD[2], VSS_PAD[3], side)
    box("met3", xv - 0.4, VSS_PAD[1] - 0.4, xv + 1.9, VSS_PAD[3] + 1.5, side)
    box("met4", xv - 0.4, VSS_PAD[1] - 0.4, xv + 1.9, VSS_PAD[3] + 1.5, side)
    via("via2", VSS_PAD[0] + 0.1, VSS_PAD[1] + 0.05, VSS_PAD[2] - 0.1, VSS_PAD[3] - 0.05, side)
    via("via3", xv - 0.2, VSS_PAD[3] + 0.3, xv + 1.7, VSS_PAD[3] + 1.3, side)
    via("via4", xv + 0.1, VSS_PAD[1] - 0.05, xv + 1.4, VSS_PAD[3] + 1.2, side)
label("met5", "vssa", xv + 0.75, YA0 + 1.0)

out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "capcore.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
bb = top.dbbox()
print("capcore: %.1f x %.1f um" % (bb.width(), bb.height()))
