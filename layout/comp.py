# comp: layout of the comparator's two leaf cells, comp_pre and comp_latch, from the kit's PCells
# Each cell is mirror-symmetric about y = 0 with its nets swapped (DP/DN, INP/INN, OA/OB, SA/SB, CMP/CMPB):
# one half is drawn by a function and placed again mirrored. The cells abut: comp_pre's right edge meets
# comp_latch's left edge where DP, DN (Metal2) and ACTN (Metal2, on the axis) cross it.
# Wiring: Metal2 stubs up and down from each terminal, Metal3 tracks across, Metal4 between channels.
# Usage: $PYTHON_EXE layout/comp.py [OUTDIR]   (writes OUTDIR/comp_pre.gds and OUTDIR/comp_latch.gds)
import atexit
import os
import shutil
import sys
import tempfile

K = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [K, K + '/pycell4klayout-api/source/python']
import klayout.db as db

# The kit's PCell library writes files of fixed names into the temp folder as it loads: a folder of this run's own,
# so that layouts can be built side by side (the planted faults redraw theirs at once).
tempfile.tempdir = tempfile.mkdtemp(prefix='pcells-')
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else 'build/layout'

L = dict(act=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0),
         v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), nwell=(31, 0))
TEXT = {'m1': (8, 25), 'm2': (10, 25), 'm3': (30, 25), 'm4': (50, 25), 'm5': (67, 25)}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5']
CUT = {'m1': 'v1', 'm2': 'v2', 'm3': 'v3', 'm4': 'v4'}
PAD = 0.38        # via landing pads 0.38 x 0.40: 0.05 round the 0.19 cut, and the 0.144 um2 of Metal2-5 (Mn.d)


class Cell:
    """A top cell; every shape is drawn through `s`, the half's sign, so a half drawn at s = -1 is its mirror."""

    def __init__(self, ly, name):
        self.ly, self.c, self.s = ly, ly.create_cell(name), 1

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.s * y1, self.s * y2
        self.c.shapes(self.ly.layer(*L[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, lower, x, y, upper=None):
        """A stack of single cuts from metal `lower` up to `upper` at (x, y), with landing pads on each metal."""
        upper = upper or METALS[METALS.index(lower) + 1]
        for m in METALS[METALS.index(lower):METALS.index(upper) + 1]:
            self.box(m, x - PAD / 2, y - 0.2, x + PAD / 2, y + 0.2)
            if m != upper:
                self.box(CUT[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def cont(self, x, y):
        """Poly contact: 0.30 poly pad, 0.16 cut, Metal1 0.26 x 0.30 (0.05 end enclosure)."""
        self.box('poly', x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box('cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box('m1', x - 0.165, y - 0.145, x + 0.165, y + 0.145)   # 0.096 um2 (M1.d)

    def inst(self, pc, x, y):
        self.c.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(db.DTrans.M0 if self.s < 0 else db.DTrans.R0,
                                                                   db.DVector(x, self.s * y))))

    def label(self, layer, text, x, y):
        self.c.shapes(self.ly.layer(*TEXT[layer])).insert(db.DText(text, x, self.s * y))


ly = db.Layout()
ly.dbu = 0.001
VARIANTS = {}


def pcell(name, **params):
    """One PCell variant, made once; instances of it are placed."""
    key = (name, tuple(sorted(params.items())))
    if key not in VARIANTS:
        VARIANTS[key] = ly.create_cell(name, 'SG13_dev', params)
    return VARIANTS[key]


class Mos:
    """A MOS PCell placed with its active's lower left at (x, y) (in the half's own y): strips and gates by index."""

    def __init__(self, cell, kind, w, l, ng, x, y):
        self.x, self.y, self.w, self.l, self.ng = x, y, w / ng, l, ng
        self.p = l + 0.38                                  # finger pitch
        cell.inst(pcell(kind, w='%gu' % w, l='%gu' % l, ng='%d' % ng), x, y)
        self.cell = cell

    def sd(self, i):
        return round(self.x + 0.15 + i * self.p, 3)

    def g(self, i):
        return round(self.x + 0.34 + self.l / 2 + i * self.p, 3)

    def top(self):
        return self.y + self.w

    def sd_via(self, i, y, out=0.0):
        """Via1 on source/drain strip i at height y, its Metal1 landing 0.21 wide, `out` longer away from the row."""
        c, x = self.cell, self.sd(i)
        up = y > self.y + self.w / 2
        c.box('m1', x - 0.105, y - 0.145 - out * (not up), x + 0.105, y + 0.145 + out * up)
        c.box('v1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        c.box('m2', x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def gate(self, i, side, reach=0.33):
        """Gate i's poly run out of the active on side +1 (up) or -1 (down) to a contact `reach` past the edge."""
        c, x = self.cell, self.g(i)
        edge = self.top() if side > 0 else self.y
        yc = edge + side * reach
        c.box('poly', x - self.l / 2, edge, x + self.l / 2, yc)
        c.cont(x, yc)
        return x, yc


def write(cell, path):
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    lay = db.Layout()
    lay.dbu = ly.dbu
    top = lay.create_cell(cell.c.name)
    top.copy_tree(cell.c)
    lay.write(path)
    b = cell.c.dbbox()
    print('%s: %s, %.2f x %.2f um' % (path, cell.c.name, b.width(), b.height()))


# ================================ comp_pre ================================
# The input pair: two rows of 30 fingers (2 um x 0.5 um), one a half, the outer finger of each row a dummy tied
# to TS. The 14 drains of a row alternate between the pair's devices by PAT (A: the half's own side, xm1 in the
# top half); the bottom row is the top row mirrored with the devices exchanged, so the two devices share one
# centroid in both directions. Over each row three Metal2 rails: the A drains (outer), TS, the B drains (inner).
# A gates meet in an outer poly bar, B gates in an inner one. DP = top outer rail + bottom inner rail, joined at
# the left end; DN the mirror, joined at the right end. CD1 above the top row on DP, CD2 below on DN.
# Right of the tail, on the axis beyond the n-well: the tail's parking switch and its 10 um keeper.
PAT = 'ABBAABBAABBAAB'
X0 = 3.5                  # the rows' left end
YA = 0.96                 # the rows' inner edge, from the axis
LP = 0.5
PP = LP + 0.38            # finger pitch, 0.88
XE = X0 + 30 * PP + 0.3   # the rows' right end
R_IN, R_TS, R_OUT = YA + 0.35, YA + 1.0, YA + 1.65        # rail centres (0.4 um wide)
B_IN, B_OUT = YA - 0.58, YA + 2.78                        # poly bar centres (0.4 um)
XT = XE + 3.3             # tail
XA = XT + 1.8             # ACTN riser
XS = XA + 1.0             # the tail's parking switch, 0.4 um beyond the n-well (NW.d: 0.31)
XK = XS + 1.11            # its keeper, 10.74 um long
XKG = XK + 5.37           # the keeper's gate contacts
XR = XK + 11.24           # right edge
Y_NT = YA + 3.2           # ntap lower edge (1 um)
Y_PT = Y_NT + 1.0 + 0.24 + 0.45   # ptap lower edge (0.78 um)
X_DPS, X_INP, X_VSS = X0 - 0.7, X0 - 1.4, X0 - 2.79     # left-end risers: DP strap, INP strap, VSS; the
# mirror images through the rows' centre of the DN strap, the INN strap and the tail's left VDD strap
X_DNS, X_INN = XE + 0.7, XE + 1.4       # right-end risers: DN strap, INN strap

pre = Cell(ly, 'comp_pre')


def pre_half(c, s):
    c.s = s
    row = Mos(c, 'pmos', 60, LP, 30, X0, YA)
    # Rails over the row: A drains outer (to the right edge), B drains inner, TS between.
    c.box('m2', X_INP - 0.5, R_OUT - 0.2, XR, R_OUT + 0.2)        # past the INP strap, as the bottom's the INN's
    c.box('m2', X_DPS - 0.3, R_IN - 0.2, X_DNS + 0.3, R_IN + 0.2)
    c.box('m2', X_INP - 0.5, R_TS - 0.2, XT + 0.2, R_TS + 0.2)
    for k in range(31):
        if k % 2 or k in (0, 30):
            row.sd_via(k, R_TS)
        else:
            row.sd_via(k, R_OUT if PAT[(k - 2) // 2] == 'A' else R_IN)
    # Gates: A to the outer bar, B to the inner bar; both bars run from the INP strap (left) to the INN strap.
    for f in range(1, 29):
        x, a = row.g(f), PAT[(f - 1) // 2] == 'A'
        if a:
            c.box('poly', x - LP / 2, YA + 2, x + LP / 2, B_OUT)
        else:
            c.box('poly', x - LP / 2, B_IN, x + LP / 2, YA)
    for yb in (B_OUT, B_IN):
        c.box('poly', X_INP - 0.2, yb - 0.2, X_INN + 0.2, yb + 0.2)
        c.box('m1', X_INP - 0.2, yb - 0.15, X_INN + 0.2, yb + 0.15)
        for f in range(1, 29, 2):
            c.box('cont', row.g(f) - 0.08, yb - 0.08, row.g(f) + 0.08, yb + 0.08)
    # Dummies: gate, source and drain on TS (dropped by LVS as shorted), contacted between the row and the bar.
    for f, k in ((0, 0), (29, 30)):
        x, y = row.gate(f, 1, 0.23)
        c.box('m1', min(x, row.sd(k)) - 0.08, y - 0.145, max(x, row.sd(k)) + 0.08, y + 0.145)
        c.box('m1', row.sd(k) - 0.08, YA + 2, row.sd(k) + 0.08, y)
    # n-well tie along the outer edge, substrate tie beyond it.
    nt = pcell('ntap1', w='%gu' % (XKG + 0.5 - (X_VSS + 0.9)), l='1u')   # on to the keeper's gate
    c.inst(nt, X_VSS + 0.9, Y_NT)
    pt = pcell('ptap1', w='%gu' % (XR - 0.1), l='0.78u')
    c.inst(pt, 0.1, Y_PT)
    # The reset of the A side (xmr1 in the top half): above the substrate tie at the right, its drain up from R_OUT.
    yr = Y_PT + 0.78 + 0.45
    xr = XT + 0.44                                    # its drain riser between the tail's VDD strap and ACTN's
    mr = Mos(c, 'nmos', 1, 0.13, 1, xr, yr)
    mr.sd_via(1, yr + 0.5)
    c.box('m1', mr.sd(0) - 0.08, Y_PT + 0.4, mr.sd(0) + 0.08, yr)          # source down onto the tie
    x, y = mr.gate(0, 1, 0.45)
    c.via('m1', x, y, 'm2')
    c.box('m2', x - 0.19, y - 0.2, XA + 0.19, y + 0.2)
    c.via('m2', XA, y, 'm3')
    c.box('m3', mr.sd(1) - 0.1, R_OUT, mr.sd(1) + 0.1, yr + 0.5)             # DP riser, Metal3
    c.via('m2', mr.sd(1), R_OUT, 'm3')
    c.via('m2', mr.sd(1), yr + 0.5, 'm3')
    # The integration capacitor of the A side: its top plate (TopMetal1) to DP through a TopVia1 beside it.
    yc = yr + 2.0
    xc = X0 + 1.0
    c.inst(pcell('cmim', w='6u', l='6u'), xc, yc)
    c.box('tm1', xc + 0.48, yc + 2.18, xc + 10.0, yc + 3.82)
    xi, yi = xc + 9.0, yc + 3.0
    c.box('m5', xi - 0.4, yi - 0.4, xi + 0.4, yi + 0.4)
    c.box('tv1', xi - 0.21, yi - 0.21, xi + 0.21, yi + 0.21)
    c.via('m3', xi, yi, 'm5')
    c.box('m3', xi - 0.19, R_OUT, xi + 0.19, yi)
    c.via('m2', xi, R_OUT, 'm3')
    # Its bottom plate (Metal5) down to the substrate tie.
    c.box('m5', xc - 0.6, Y_PT + 0.1, xc + 6.6, yc)
    for xv in (xc + 0.5, xc + 3.0, xc + 5.5):
        c.via('m1', xv, Y_PT + 0.39, 'm5')
    # VDD: the tail's straps reach the n-well tie; VSS: the left riser reaches the substrate tie.
    for xv in (XT - 0.51, XT + 0.51):
        c.box('m3', xv - 0.1, 0, xv + 0.1, Y_NT + 0.5)
        c.via('m1', xv, Y_NT + 0.5, 'm3')
    c.box('m3', X_VSS - 0.19, 0, X_VSS + 0.19, Y_PT + 0.39)
    c.via('m1', X_VSS, Y_PT + 0.39, 'm3')
    # ACTN riser to the reset gate.
    c.box('m3', XA - 0.1, 0, XA + 0.1, y)
    # The well: both rows, the tail and the tie; drawn per half, one region across the axis.
    c.box('nwell', X0 - 0.6, 0, XA + 0.6, Y_NT + 1.24)
    c.box('nwell', XA, Y_NT - 0.24, XKG + 0.74, Y_NT + 1.24)
    # The keeper's gate up to the n-well tie (VDD), its source up to the substrate tie (VSS), on Metal1.
    c.box('poly', XKG - 0.15, 0.2, XKG + 0.15, 0.45)
    c.cont(XKG, 0.45)
    c.box('m1', XKG - 0.1, 0.45, XKG + 0.1, Y_NT + 0.5)
    c.box('m1', XK + 10.49, 0, XK + 10.69, Y_PT + 0.39)
    c.s = 1


for s in (1, -1):
    pre_half(pre, s)


def strap(x, y1, y2, lower):
    """A Metal3 strap across the axis at x, down to metal `lower` at both ends."""
    pre.box('m3', x - 0.1, y1, x + 0.1, y2)
    pre.via(lower, x, y1, 'm3')
    pre.via(lower, x, y2, 'm3')


# Straps across the axis: DP at the left end (top outer rail to bottom inner rail), DN at the right (the mirror).
strap(X_DPS, R_OUT, -R_IN, 'm2')
strap(X_DNS, R_IN, -R_OUT, 'm2')
# INP: top outer bar to bottom inner bar at the left end; INN: the mirror at the right end.
strap(X_INP, B_OUT, -B_IN, 'm1')
strap(X_INN, B_IN, -B_OUT, 'm1')
# Tail xmt1, 2 x 2 um x 0.13 um, centred on the axis: VDD | ACTN | TS | ACTN | VDD.
tail = Mos(pre, 'pmos', 4, 0.13, 2, XT - 0.66, -1.0)
for yb in (1.0, -1.0):
    for i in (0, 1):
        pre.box('poly', tail.g(i) - 0.065, yb, tail.g(i) + 0.065, 1.55 * yb)
    pre.box('poly', tail.g(0) - 0.065, 1.25 * yb, XT + 1.15, 1.55 * yb)
    pre.cont(XT + 1.0, 1.4 * yb)
pre.box('m1', XT + 0.855, -1.4, XT + 1.145, 1.4)
pre.via('m1', XT + 1.0, 0, 'm2')
pre.box('m2', XT + 1.0, -0.2, XA, 0.2)
pre.via('m2', XA, 0, 'm3')
for i, (xv, yv) in enumerate(((XT - 0.51, 0.6), (XT, 0), (XT + 0.51, 0.6))):
    tail.sd_via(i, yv)
    pre.via('m2', xv, yv, 'm3')
pre.box('m3', XT - 0.1, -R_TS, XT + 0.1, R_TS)
for yy in (R_TS, -R_TS):
    pre.via('m2', XT, yy, 'm3')
# The tail's parking switch xmts on the axis beyond the n-well, 0.3 x 0.13 um: TS | ACTN | TSK, its gate contacted
# above and below; TS along the axis on Metal4 from the tail, ACTN on Metal3 from its riser round the TS via.
sw = Mos(pre, 'nmos', 0.3, 0.13, 1, XS, -0.15)
pre.via('m3', XT, 0, 'm4')
pre.box('m4', XT, -0.2, sw.sd(0), 0.2)
pre.via('m1', sw.sd(0), 0, 'm4')
XE2 = sw.sd(0) + 0.65                     # ACTN down to Metal2 on the axis, on to the right edge
for side in (1, -1):
    x, y = sw.gate(0, side, 0.5)
    pre.via('m1', x, y, 'm3')
    pre.box('m3', XA - 0.1, y - 0.2, XE2, y + 0.2)
pre.box('m3', XE2 - 0.19, -0.85, XE2 + 0.19, 0.85)
pre.via('m2', XE2, 0, 'm3')
pre.box('m2', XE2, -0.2, XR, 0.2)
# Its keeper xmtk, 0.15 x 10 um (the kit's dogbone device), gate on VDD: TSK | VDD | VSS; TSK joined on Metal1.
pre.inst(pcell('nmos', w='0.15u', l='10u', ng='1'), XK, -0.15)
pre.box('m1', sw.sd(1) - 0.08, -0.1, XK + 0.23, 0.1)
# Ports, in the schematic's order: INP INN ACTN DP DN VDD VSS.
pre.label('m3', 'INP', X_INP, 0.0)
pre.label('m3', 'INN', X_INN, 0.0)
pre.label('m2', 'ACTN', XR - 0.2, 0.0)
pre.label('m2', 'DP', XR - 0.2, R_OUT)
pre.label('m2', 'DN', XR - 0.2, -R_OUT)
pre.label('m1', 'VDD', X0, Y_NT + 0.5)
pre.label('m1', 'VSS', 0.5, Y_PT + 0.39)

write(pre, os.path.join(OUT, 'comp_pre.gds'))


# ================================ comp_latch ================================
# Each half (top: OA, SA, CMPB; bottom: OB, SB, CMP) from the axis out: the substrate tie (shared, on the axis),
# the inner channel (NMOS sources and drains), the NMOS row, the middle channel (gates), the PMOS row, the outer
# channel (PMOS sources and drains), the n-well tie. Every terminal reaches its net's Metal3 track in the
# adjacent channel by a Metal2 stub; a P and an N gate of one net share a stub. Tracks run only as far as their
# net's terminals, and OA's never beside SA's or OB's over the same stretch (their coupling slows the latch).
# The latch pairs xmn3/xmn4, xmp3/xmp4, xmp5/xmp6 and the inverters and NOR gates on OA/OB are mirror images;
# the cross-coupling crosses the axis on Metal4, the latch tail xmt2 sits on the axis under xmn3/xmn4's sources.
# The clock gating is to the right of the symmetric core, in the top half.
IN = [0.9, 1.4, 1.9, 2.4]                 # inner channel tracks
YN = 2.95                                 # NMOS row (lower edge)
MID = [5.3, 5.8, 6.3, 6.8, 7.3, 7.8]      # middle channel tracks
YP = 8.6                                  # PMOS row
OUTT = [11.1, 11.6, 12.1, 12.6, 13.1]     # outer channel tracks
YT = 13.6                                 # n-well tie (1 um)
XM = 5.8                                  # the latch tail xmt2, on the axis
XO = [3.95, 4.75]                         # OA's riser (top half's), OB's (bottom's)
XS = 8.0                                  # SA's and SB's risers
XQ = [11.3, 11.9]                         # CMPB's riser (top), CMP's (bottom)
XCE = 12.05                               # the core's last track end
XV = 12.6                                 # VDD between the halves' n-well ties, Metal4
XG = 13.4                                 # the clock gating
XEND = XG + 10.7                          # the cell's right edge
PDP = 0.33                                # gate contact beyond the active

lat = Cell(ly, 'comp_latch')


def cut(c, layer, x, y):
    """A 0.19 via of `layer` at (x, y) on 0.2 um lines (Metal2 stubs, Metal3 tracks, Metal4 risers)."""
    c.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def m2(c, x, y1, y2):
    c.box('m2', x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def m4(c, x, y1, y2):
    c.box('m4', x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def track(c, y, x1, x2):
    """A Metal3 track from the first to the last of its net's via positions, 0.15 um past each."""
    c.box('m3', x1 - 0.15, y - 0.1, x2 + 0.15, y + 0.1)


def strip(c, dev, i, y):
    """Strip i of dev: Via1 near its end nearest y, and a Metal2 stub to y; Via2 onto the track there."""
    yv = dev.top() - 0.1 if y > dev.top() else dev.y + 0.1
    dev.sd_via(i, yv, 0.16)
    m2(c, dev.sd(i), yv, y)
    cut(c, 'v2', dev.sd(i), y)
    return dev.sd(i)


def tie(c, dev, i, y):
    """Strip i of dev to a tie's Metal1 at y (VDD above the PMOS row, VSS on the axis)."""
    yv = dev.top() - 0.1 if y > dev.top() else dev.y + 0.1
    dev.sd_via(i, yv, 0.16)
    m2(c, dev.sd(i), yv, y)
    c.box('m1', dev.sd(i) - 0.145, y - 0.145, dev.sd(i) + 0.145, y + 0.145)
    cut(c, 'v1', dev.sd(i), y)


def gate(c, dev, i, side, y):
    """Gate i of dev contacted on `side`, Via1 on its pad, a Metal2 stub to the track at y."""
    x, yc = dev.gate(i, side, PDP)
    cut(c, 'v1', x, yc)
    m2(c, x, yc, y)
    cut(c, 'v2', x, y)
    return x


def pn(c, p, i, n, j, y):
    """A P gate and an N gate of one net, one above the other: one stub from pad to pad, Via2 on the track."""
    x, yp = p.gate(i, -1, PDP)
    _, yn = n.gate(j, 1, PDP)
    for yy in (yp, yn):
        cut(c, 'v1', x, yy)
    m2(c, x, yn, yp)
    cut(c, 'v2', x, y)
    return x


def riser(c, x, ys):
    """A Metal4 riser at x with Via3s onto the tracks at ys."""
    m4(c, x, min(ys), max(ys))
    for y in ys:
        cut(c, 'v3', x, y)


def latch_half(c, s):
    c.s = s
    xo, xq = XO[s < 0], XQ[s < 0]
    # xmp5 (DP), 4 x 2 um x 0.2 um: VDD | OA | VDD | OA | VDD; gates joined under the row.
    mp5 = Mos(c, 'pmos', 8, 0.2, 4, 1.0, YP)
    oa_out = [strip(c, mp5, k, OUTT[0]) if k % 2 else tie(c, mp5, k, YT + 0.5) for k in range(5)][1::2]
    for k in range(4):
        mp5.gate(k, -1, PDP)
    c.box('m1', mp5.g(0), YP - PDP - 0.145, mp5.g(3), YP - PDP + 0.145)
    c.box('poly', mp5.g(0), YP - PDP - 0.15, mp5.g(3), YP - PDP + 0.15)
    cut(c, 'v1', mp5.g(1), YP - PDP)
    m2(c, mp5.g(1), YP - PDP, MID[5])
    cut(c, 'v2', mp5.g(1), MID[5])
    # DP (DN) in from the left edge at comp_pre's outer rail, up to its track.
    c.box('m2', 0.0, R_OUT - 0.2, 0.45, R_OUT + 0.2)
    m2(c, 0.35, R_OUT, MID[5])
    cut(c, 'v2', 0.35, MID[5])
    track(c, MID[5], 0.35, mp5.g(1))
    # xmp3 over xmn3, gates on OBx: OA | VDD and OA | LS; LS straight down to xmt2's drain on the axis.
    mn3 = Mos(c, 'nmos', 1.5, 0.75, 1, XM + 0.15 - 1.28, YN)
    mp3 = Mos(c, 'pmos', 1, 0.3, 1, mn3.g(0) - 0.49, YP)
    oa_out.append(strip(c, mp3, 0, OUTT[0]))
    tie(c, mp3, 1, YT + 0.5)
    oa_in = strip(c, mn3, 0, IN[3])
    mn3.sd_via(1, YN + 0.1, 0.16)
    m2(c, mn3.sd(1), YN + 0.1, 0)
    obx = pn(c, mp3, 0, mn3, 0, MID[0])
    # The inverter on OA: SA | VDD over SA | VSS.
    ip = Mos(c, 'pmos', 0.5, 0.13, 1, 6.8, YP)
    inn = Mos(c, 'nmos', 1.5, 0.13, 1, 6.8, YN)
    sa_out = strip(c, ip, 0, OUTT[0])
    tie(c, ip, 1, YT + 0.5)
    sa_in = strip(c, inn, 0, IN[3])
    tie(c, inn, 1, 0.0)
    oa_mid = pn(c, ip, 0, inn, 0, MID[2])
    # The NOR gate on SA and CMPx: VDD | qb_x | Q over VSS | Q (SA) and Q | VSS (CMPx).
    qp = Mos(c, 'pmos', 4, 0.13, 2, 8.6, YP)
    qna = Mos(c, 'nmos', 0.7, 0.13, 1, 8.6, YN)
    qnb = Mos(c, 'nmos', 0.5, 0.13, 1, 10.2, YN)
    tie(c, qp, 0, YT + 0.5)
    q_out = strip(c, qp, 2, OUTT[0])
    tie(c, qna, 0, 0.0)
    q_in = [strip(c, qna, 1, IN[3]), strip(c, qnb, 0, IN[3])]
    tie(c, qnb, 1, 0.0)
    sa_mid = pn(c, qp, 0, qna, 0, MID[1])
    cmpx = [gate(c, qp, 1, -1, MID[3]), gate(c, qnb, 0, 1, MID[3])]
    # Tracks, each from its net's first to its last via, the risers' on both halves included (the same length).
    track(c, OUTT[0], min(oa_out), max(oa_out + list(XO)))
    track(c, IN[3], min(XO), max(XO + [oa_in]))
    track(c, MID[2], min(XO), oa_mid)
    track(c, MID[0], min(XO), obx)
    track(c, OUTT[0], sa_out, XS)
    track(c, IN[3], sa_in, XS)
    track(c, MID[1], XS, sa_mid)
    track(c, OUTT[0], q_out, max(XQ))
    track(c, IN[3], min(q_in), max(XQ))
    track(c, MID[3], min(cmpx), max(XQ))
    # Risers: SA within the half; OA and Q across the axis to the other half's OBx and CMPx tracks.
    riser(c, XS, [OUTT[0], MID[1], IN[3]])
    riser(c, xo, [OUTT[0], MID[2], IN[3]])
    riser(c, xq, [OUTT[0], IN[3]])
    c.s = 1
    riser(c, xo, [s * IN[3], -s * MID[0]])
    riser(c, xq, [s * IN[3], -s * MID[3]])
    c.s = s
    # The n-well tie and the well.
    c.inst(pcell('ntap1', w='%gu' % ((XEND if s > 0 else XV + 0.35) - 0.1), l='1u'), 0.1, YT)
    c.box('nwell', 0.1, YP - 0.6, XEND if s > 0 else XV + 0.35, YT + 1.24)
    c.via('m1', XV, YT + 0.5, 'm4')
    c.s = 1


for s in (1, -1):
    latch_half(lat, s)
m4(lat, XV, -YT - 0.5, YT + 0.5)
# Substrate tie on the axis, either side of the latch tail.
lat.inst(pcell('ptap1', w='%gu' % (XM - 0.5 - 0.1), l='0.78u'), 0.1, -0.39)
lat.inst(pcell('ptap1', w='%gu' % (XEND - XM - 1.3), l='0.78u'), XM + 1.3, -0.39)
# Latch tail xmt2 across the axis: LS | ACT | VSS; its LS strip joins xmn3's and xmn4's sources.
mt2 = Mos(lat, 'nmos', 1, 0.13, 1, XM, -0.5)
mt2.sd_via(0, 0)
lat.box('m1', mt2.sd(1) - 0.08, -0.2, XM + 1.5, 0.2)
for xv in (XM - 0.9, XM + 1.15):          # the two substrate ties joined in metal, over the tail
    lat.via('m1', xv, 0, 'm3')
lat.box('m3', XM - 0.9, -0.2, XM + 1.15, 0.2)
xg, yg = mt2.gate(0, 1, PDP)
lat.box('m1', xg, yg - 0.145, XM + 0.95, yg + 0.145)
cut(lat, 'v1', XM + 0.8, yg)
m2(lat, XM + 0.8, yg, IN[0] + 0.5)      # 0.17 um2 (M2.d)
cut(lat, 'v2', XM + 0.8, IN[0])


def inverter(c, wp, wn, x, out, inn, mid):
    """A static inverter of one finger a side at x: output strip, rail ties, gates joined on track mid."""
    p = Mos(c, 'pmos', wp, 0.13, 1, x, YP)
    n = Mos(c, 'nmos', wn, 0.13, 1, x, YN)
    strip(c, p, 0, out)
    tie(c, p, 1, YT + 0.5)
    strip(c, n, 0, inn)
    tie(c, n, 1, 0.0)
    pn(c, p, 0, n, 0, mid)
    return p, n


def gating(c, x0):
    """Clock gating (top half): ACT = NOR(CLK, ENB), ENB = NAND(CMP_EN, PDB), PDB = NOT PD, ACTN = NOT ACT."""
    pdp, pdn = inverter(c, 0.5, 0.3, x0, OUTT[0], IN[1], MID[0])
    enp = Mos(c, 'pmos', 1, 0.13, 2, x0 + 1.6, YP)
    enn = Mos(c, 'nmos', 1, 0.13, 2, x0 + 1.6, YN)
    strip(c, enp, 0, OUTT[1])
    tie(c, enp, 1, YT + 0.5)
    strip(c, enp, 2, OUTT[1])
    strip(c, enn, 0, IN[2])
    tie(c, enn, 2, 0.0)
    c.box('m1', enn.sd(1) - 0.08, YN - 0.2, enn.sd(1) + 0.08, YN + 0.5)    # en_x: Metal1 area
    pn(c, enp, 0, enn, 0, MID[1])
    pn(c, enp, 1, enn, 1, MID[2])
    norp = Mos(c, 'pmos', 6, 0.13, 4, x0 + 3.6, YP)
    norna = Mos(c, 'nmos', 1, 0.13, 1, x0 + 4.11, YN)
    nornb = Mos(c, 'nmos', 0.5, 0.13, 1, x0 + 5.13, YN)
    for k, y in ((1, OUTT[2]), (2, OUTT[3]), (3, OUTT[2])):
        strip(c, norp, k, y)
    for k in (0, 4):
        tie(c, norp, k, YT + 0.5)
    strip(c, norna, 0, IN[0])
    tie(c, norna, 1, 0.0)
    strip(c, nornb, 0, IN[0])
    tie(c, nornb, 1, 0.0)
    gate(c, norp, 0, -1, MID[3])
    pn(c, norp, 1, norna, 0, MID[4])
    gate(c, norp, 2, -1, MID[4])
    pn(c, norp, 3, nornb, 0, MID[3])
    aip, ain = inverter(c, 2, 2, x0 + 6.7, OUTT[4], IN[3], MID[5])
    # Tracks and risers: PD, CMP_EN, CLK and act_x alone; PDB, ENB, ACT and ACTN across the channels.
    track(c, MID[0], pdp.g(0) - 0.3, pdp.g(0) + 0.3)      # 0.18 um2 (M3.d)
    track(c, MID[1], enp.g(0) - 0.3, enp.g(0) + 0.3)
    track(c, MID[4], norp.g(1), norp.g(2))
    track(c, OUTT[2], norp.sd(1), norp.sd(3))
    xr = [x0 + 8.2, x0 + 8.8, x0 + 9.4, x0 + 10.0]
    for x, ys in zip(xr, ((OUTT[0], MID[2], IN[1]), (OUTT[1], MID[3], IN[2]), (OUTT[3], MID[5], IN[0]),
                          (OUTT[4], IN[3]))):
        riser(c, x, list(ys))
    track(c, OUTT[0], pdp.sd(0), xr[0])
    track(c, MID[2], enp.g(1), xr[0])
    track(c, IN[1], pdn.sd(0), xr[0])
    track(c, OUTT[1], enp.sd(0), xr[1])
    track(c, MID[3], norp.g(0), xr[1])
    track(c, IN[2], enn.sd(0), xr[1])
    track(c, OUTT[3], norp.sd(2), xr[2])
    track(c, MID[5], aip.g(0), xr[2])
    track(c, IN[0], XM + 0.8, xr[2])        # ACT on to the latch tail's gate
    track(c, OUTT[4], aip.sd(0), xr[3])
    track(c, IN[3], ain.sd(0), xr[3])
    # ACTN to the left edge on Metal5 along the axis.
    m4(c, xr[3], 0, IN[3])
    c.via('m4', xr[3], 0, 'm5')
    c.box('m5', 0.2, -0.2, xr[3] + 0.2, 0.2)
    c.box('m2', 0.0, -0.2, 0.6, 0.2)
    c.via('m2', 0.4, 0, 'm5')
    # Ports on the gating tracks.
    c.label('m3', 'CLK', norp.g(1), MID[4])
    c.label('m3', 'CMP_EN', enp.g(0), MID[1])
    c.label('m3', 'PD', pdp.g(0), MID[0])


gating(lat, XG)
# Ports, in the schematic's order: CLK CMP_EN PD (above) DP DN ACTN CMP VDD VSS.
lat.label('m2', 'DP', 0.1, R_OUT)
lat.label('m2', 'DN', 0.1, -R_OUT)
lat.label('m2', 'ACTN', 0.1, 0.0)
lat.label('m3', 'CMP', XQ[1], -IN[3])
lat.label('m1', 'VDD', 5.0, YT + 0.5)
lat.label('m1', 'VSS', 2.0, 0.0)

write(lat, os.path.join(OUT, 'comp_latch.gds'))
