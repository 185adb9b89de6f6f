# sw_in: layout of the input switches, their bootstrap and the phase generator, and of vin_cap, from the kit's PCells
# One NMOS row over one PMOS row, read left to right: the phase generator, the bootstrap, then the eleven switches
# (the dummy's, bit 0 .. bit 9), each switch's NMOS under its PMOS, MSB at the right edge where cdac_core's trunks
# meet the BP pins (Metal2, at the trunks' pitch and height: cdac_core.py's ybus). Channels of Metal3 tracks, one
# net a track stretch: NMOS sources and drains below their row, NMOS gates above it, PMOS gates below their row,
# PMOS sources and drains above it; Metal2 stubs from each terminal to its track, Metal4 risers between channels.
# The g line is the NMOS gate track along the switches. Cb (28 x 28 um cap_cmim) above the bootstrap, over the
# n-well of xmpc and xmpt, which is tied to cbp. vin_cap: two 50 x 50 um cap_cmim, TopMetal1 VIN, Metal5 VSS.
# Usage: $PYTHON_EXE layout/sw_in.py [OUTDIR]   (writes OUTDIR/sw_in.gds and OUTDIR/vin_cap.gds)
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
         v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), nwell=(31, 0), psd=(14, 0))
TEXT = {'m1': (8, 25), 'm2': (10, 25), 'm3': (30, 25), 'm5': (67, 25), 'tm1': (126, 25)}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5']
CUT = {'m1': 'v1', 'm2': 'v2', 'm3': 'v3', 'm4': 'v4'}
PITCH = 0.5       # Metal3 tracks and Metal4 risers: 0.2 um lines 0.3 um apart
GAP = 0.4         # between neighbouring devices of a row: their edge strips 0.7 um apart
WELLGAP = 3.6     # between the devices of the two n-wells (VDD and cbp): 2.1 um of p-well between them (NW.b1)

# --- The devices, left to right: name, width, fingers, outer strips' net, gate, inner strips' net ---
# (the outer net takes strips 0, 2, ...: the rail or the less sensitive side)
NROW = [
    ('xpdn', 0.5, 1, 'VSS', 'PD', 'pdb'), ('xs1n2', 1, 1, 'VSS', 'pdb', 's1m'), ('xs1n1', 1, 1, 's1m', 'TRK', 's1'),
    ('xs3n3', 4, 1, 'VSS', 'TRK', 's3m2'), ('xs3n2', 4, 1, 's3m2', 'pdb', 's3m1'), ('xs3n1', 4, 1, 's3m1', 'w', 's3'),
    ('xphn', 20, 8, 'VSS', 's3', 'PHI_TOP'), ('xtgn2', 2, 1, 'VSS', 'PHI_TOP', 'tgm'),
    ('xtgn1', 2, 1, 'tgm', 'pdb', 'tgb'), ('xtn', 8, 2, 'VSS', 'tgb', 't'), ('xhn', 4, 1, 'VSS', 't', 'h'),
    ('xhgn', 12, 2, 'VSS', 't', 'hg'), ('xhgk', 5, 1, 'VSS', 'cbn', 'hg'), ('xhcs', 4, 1, 'VSS', 's', 'hcm'),
    ('xhck', 0.5, 1, 'VSS', 'tgb', 'hcm'), ('xhcn', 4, 1, 'hcm', 't', 'hc'), ('xxn3', 6, 2, 'VSS', 'pdb', 'xm2'),
    ('xxn2', 6, 2, 'xm2', 's1', 'xm1'), ('xxn1', 3, 2, 'xm1', 'h', 'x'), ('xyn1', 1.5, 1, 'VSS', 'x', 'y'),
    ('xyn2', 2, 1, 'VSS', 's', 'y'), ('xwn', 4, 1, 'VSS', 'y', 'w'), ('xenn', 8, 2, 'VSS', 'w', 'EN_DRV'),
    # bootstrap: the devices on g last, next to the switches; z's two, side by side under xmpc (z short: S6)
    ('xmnb', 24, 8, 'VSS', 'hc', 'cbn'), ('xmgd', 32, 8, 'VSS', 'hg', 'gx'), ('xmgc', 32, 8, 'gx', 'VDD', 'g'),
    ('xmsn', 2, 1, 's', 'VDD', 'g'), ('xmzk', 2, 1, 'cbn', 't', 'z'), ('xmzf', 0.3, 1, 'cbn', 'g', 'z'),
    ('xmni', 6, 2, 'cbn', 'g', 'VIN'),
]
PROW = [
    ('xpdp', 1, 1, 'VDD', 'PD', 'pdb'), ('xs1p1', 1, 1, 'VDD', 'TRK', 's1'), ('xs1p2', 1, 1, 'VDD', 'pdb', 's1'),
    ('xs3p1', 8, 2, 'VDD', 'TRK', 's3'), ('xs3p2', 1, 1, 'VDD', 'pdb', 's3'), ('xs3p3', 2, 1, 'VDD', 'w', 's3'),
    ('xphp', 12, 4, 'VDD', 's3', 'PHI_TOP'), ('xtgp1', 2, 1, 'VDD', 'PHI_TOP', 'tgb'),
    ('xtgp2', 3, 1, 'VDD', 'pdb', 'tgb'), ('xtp', 4, 1, 'VDD', 'tgb', 't'), ('xhp', 16, 4, 'VDD', 't', 'h'),
    ('xhgh', 0.3, 1, 'VDD', 'h', 'hgm'),
    ('xhgq', 32, 8, 'VDD', 'cbn', 'hgm'), ('xhgp', 32, 8, 'hgm', 't', 'hg'), ('xhcp', 10, 5, 'VDD', 't', 'hc'),
    ('xhcq', 1, 1, 'VDD', 's', 'hc'), ('xxp1', 1, 1, 'VDD', 's1', 'x'), ('xxp2', 1, 1, 'VDD', 'h', 'x'),
    ('xxp3', 1, 1, 'VDD', 'pdb', 'x'), ('xyp1', 6, 2, 'VDD', 'x', 'ym'), ('xyp2', 6, 2, 'ym', 's', 'y'),
    ('xyk', 0.3, 1, 'VDD', 'h', 'ym'),
    ('xwp', 6, 2, 'VDD', 'y', 'w'), ('xenp', 20, 4, 'VDD', 'w', 'EN_DRV'), ('xmzp', 2, 1, 'VDD', 't', 'z'),
    ('xsk', 0.5, 1, 'VDD', 'hc', 's'),
    # the n-well on cbp: the precharge switch and the gate connection of Cb
    ('xmpt', 2, 1, 'cbp', 'g', 'VDD'), ('xmpc', 8, 4, 'cbp', 'z', 'g'),
]
CBPWELL = ('xmpt', 'xmpc')
# The switches, dummy first, MSB last: (bit, NMOS width, fingers, PMOS width, fingers); VIN on the outer strips.
SWITCHES = [(10, 0.15, 1, 0.15, 1), (0, 0.15, 1, 0.15, 1), (1, 0.15, 1, 0.15, 1), (2, 0.2, 1, 0.15, 1),
            (3, 0.4, 1, 0.2, 1), (4, 0.8, 1, 0.4, 1), (5, 1.6, 1, 0.8, 1), (6, 3.2, 1, 1.6, 1),
            (7, 6.4, 2, 3.2, 1), (8, 12.8, 4, 6.4, 2), (9, 25.6, 8, 12.8, 4)]
BUSNETS = ['BP%d' % b for b in range(9, -1, -1)] + ['BP10']
YBUS = {n: -3.0 - 1.6 * i for i, n in enumerate(BUSNETS)}   # cdac_core.py's trunk tops, 1.2 um wide

ly = db.Layout()
ly.dbu = 0.001
VARIANTS = {}


def pcell(name, **params):
    """One PCell variant, made once; instances of it are placed."""
    key = (name, tuple(sorted(params.items())))
    if key not in VARIANTS:
        VARIANTS[key] = ly.create_cell(name, 'SG13_dev', params)
    return VARIANTS[key]


def shapes(cell, layer):
    r = db.Region(cell.begin_shapes_rec(ly.layer(*L[layer])))
    boxes = (p.bbox() for p in r.merged().each())
    return sorted({(round(b.left * ly.dbu, 3), round(b.right * ly.dbu, 3)) for b in boxes})


class Cell:
    def __init__(self, name):
        self.c = ly.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.c.shapes(ly.layer(*L[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, lower, upper, x, y):
        """Single cuts from metal `lower` up to `upper` at (x, y), with 0.38 x 0.40 landing pads (Mn.d area)."""
        for m in METALS[METALS.index(lower):METALS.index(upper) + 1]:
            self.box(m, x - 0.19, y - 0.2, x + 0.19, y + 0.2)
            if m != upper:
                self.cut(CUT[m], x, y)

    def inst(self, pc, x, y):
        self.c.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(x, y)))

    def label(self, layer, text, x, y):
        self.c.shapes(ly.layer(*TEXT[layer])).insert(db.DText(text, x, y))


class Mos:
    """A MOS PCell in a row: strips (x of each source/drain strip) and gates (x of each finger) from the PCell."""

    def __init__(self, name, kind, w, ng, a, g, b, x):
        self.name, self.kind, self.nets = name, kind, (a, g, b)
        self.pc = pcell(kind, w='%gu' % w, l='0.13u', ng='%d' % ng)
        act = db.Region(self.pc.begin_shapes_rec(ly.layer(*L['act']))).bbox().to_dtype(ly.dbu)
        self.wid, self.h = act.width(), act.height()
        self.x = x
        self.strips = [x + (l + r) / 2 for l, r in shapes(self.pc, 'm1')]
        self.gates = [x + (l + r) / 2 for l, r in shapes(self.pc, 'poly')]

    def net(self, i):
        return self.nets[0] if i % 2 == 0 else self.nets[2]


# --- Placement along x ---
def row(devs, kind, x):
    out = []
    for d in devs:
        m = Mos(d[0], kind, *d[1:], x)
        if d[0] == CBPWELL[0] or (out and out[-1].name == CBPWELL[-1]):
            m = Mos(d[0], kind, *d[1:], x + WELLGAP - GAP)
        out.append(m)
        x = m.x + m.wid + GAP
    return out, x


nrow, xn = row(NROW, 'nmos', 0.0)
prow, xp = row(PROW, 'pmos', 0.0)
XSW = max(xn, xp + WELLGAP - GAP)       # the switches start here; the n-well on cbp ends WELLGAP before
x = XSW
cols = []
for bit, wn, ngn, wp, ngp in SWITCHES:
    n = Mos('xn%d' % bit, 'nmos', wn, ngn, 'VIN', 'g', 'BP%d' % bit, x)
    p = Mos('xp%d' % bit, 'pmos', wp, ngp, 'VIN', 'h', 'BP%d' % bit, x)
    nrow.append(n)
    prow.append(p)
    cols.append((bit, n, p))
    x += max(n.wid, p.wid) + GAP + 0.2
XR = x + 1.0                            # right edge: the BP pins
cbp_x = [d.x for d in prow if d.name in CBPWELL] + [d.x + d.wid for d in prow if d.name in CBPWELL]
CBP = (min(cbp_x) - 0.7, max(cbp_x) + 0.7)   # the cbp n-well's extent, its tie and rail
BUSX = {'BP%d' % bit: n.strips[1] - 0.35 for bit, n, p in cols}   # each bus line's left end


def top_rail_net(x):
    return 'cbp' if CBP[0] <= x <= CBP[1] else 'VDD'


# --- Terminals: each channel's (net, x, y-reference, what) ---
term = {c: [] for c in ('NSD', 'NG', 'PG', 'PSD')}
stubs = []   # (channel, net, x, dest): dest 'track', 'railB', 'railT', 'bus'
for d in nrow:
    isw = d.nets[1] == 'g' and d.name.startswith('xn')
    for i, sx in enumerate(d.strips):
        n = d.net(i)
        dest = 'railB' if n == 'VSS' else 'bus' if n.startswith('BP') else 'track'
        stubs.append(('NSD', n, sx, dest, d))
    for gx in (d.gates if isw or len(d.gates) > 4 else [d.gates[len(d.gates) // 2]]):
        stubs.append(('NG', d.nets[1], gx, 'track', d))
for d in prow:
    for i, sx in enumerate(d.strips):
        n = d.net(i)
        stubs.append(('PSD', n, sx, 'railT' if n == top_rail_net(sx) else 'track', d))
    for gx in (d.gates if len(d.gates) > 4 else [d.gates[len(d.gates) // 2]]):
        stubs.append(('PG', d.nets[1], gx, 'track', d))

# --- Risers: one Metal4 line a net that needs two or more places (tracks of channels, rails, bus, Cb) ---
places = {}
for ch, n, sx, dest, d in stubs:
    if dest == 'track':
        places.setdefault(n, {}).setdefault(ch, []).append(sx)
CB_W = 28.0
CBX = (CBP[0] + CBP[1]) / 2 - CB_W / 2          # Cb centred over the cbp n-well
need = {}
for n, chs in places.items():
    extra = {'VDD': ['railT'], 'VSS': ['railM']}.get(n, []) + (['bus'] if n.startswith('BP') else []) + \
        (['plate'] if n == 'cbn' else [])
    if len(chs) + len(extra) >= 2:
        need[n] = list(chs) + extra
risers = {'VSS0': -0.6, 'VSS1': XSW - 1.5}   # the two substrate ties (rails B and M) joined
taken = list(risers.values())


def clear(v, n):
    """No rail stub of the net within 0.5 um of x = v, where the riser's stack lands on the rail."""
    return all(abs(v - s[2]) >= 0.5 for s in stubs if s[1] == n and s[3] in ('railB', 'railT'))


def place_riser(n, pref, lo, hi):
    grid = (round(lo + 0.25 + PITCH * k, 3) for k in range(int((hi - lo) / PITCH)))
    cands = sorted(grid, key=lambda v: abs(v - pref))
    room = 2 * PITCH if n == 'g' else PITCH     # g's riser one pitch clear of its neighbours
    for v in cands:
        if all(abs(v - t) >= room - 1e-6 for t in taken) and clear(v, n):
            taken.append(v)
            return v
    raise SystemExit('no room for the riser of ' + n)


for n in sorted(need, key=lambda n: (n != 'g', not n.startswith('BP'), n)):
    xs = sorted((min(v) + max(v)) / 2 for v in places[n].values())     # each channel's stretch counts once
    lo, hi = -1.0, XR - 0.5
    if n.startswith('BP'):
        lo = BUSX[n] + 0.2
    if n == 'VDD':
        lo = CBP[1] + WELLGAP       # on the VDD tie right of the cbp well
    if n == 'cbn':
        lo, hi = max(CBX + 1.0, CBP[1] + 1.0), CBX + CB_W - 1.0
    risers[n] = place_riser(n, xs[len(xs) // 2], lo, hi)

# --- Tracks: the left-edge packing of each channel's net stretches ---
tracks = {}
for ch in term:
    spans = []
    for n, chs in places.items():
        if ch in chs:
            xs = chs[ch] + ([risers[n]] if n in risers else [])
            a, b = min(xs) - 0.15, max(xs) + 0.15
            if b - a < 0.8:
                a, b = (a + b) / 2 - 0.4, (a + b) / 2 + 0.4
            a, b = int(a / 0.005) * 0.005 - 0.005, int(b / 0.005) * 0.005 + 0.005
            spans.append((a, b, n))
    # g first, on track 1, with tracks 0 and 2 kept clear along it: no net that swings at track start (z, hg, h)
    # runs beside the boosted line, whose dip at track start sets xmpc's drop (design-failures S6)
    used = {}
    for a, b, n in sorted(spans, key=lambda s: (s[2] != 'g', s[0])):
        k = 1 if n == 'g' else 0
        while any(a < e + 0.3 and s < b + 0.3 for s, e in used.get(k, [])):
            k += 1
        for j in ((0, 1, 2) if n == 'g' else (k,)):
            used.setdefault(j, []).append((a, b))
        tracks[(ch, n)] = (k, a, b)
    term[ch] = max(used) + 1

# --- Heights: rails and channels up from the bus ---
HN = max(d.h for d in nrow)
HP = max(d.h for d in prow)
Y_RB = -2.6                                     # the lower substrate tie (0.78 um)
YN = Y_RB + 0.78 + 0.6 + PITCH * (term['NSD'] - 1) + 0.75    # NMOS row's lower edge
YG0 = YN + HN + 1.28                            # NMOS gate channel's first track
Y_RM = YG0 + PITCH * (term['NG'] - 1) + 0.45     # the middle substrate tie (0.78 um)
Y_NW = Y_RM + 0.78 + 0.6                        # n-well's lower edge
YP = Y_NW + 0.5 + PITCH * (term['PG'] - 1) + 1.28   # PMOS row's lower edge
YS0 = YP + HP + 0.75                            # PMOS source/drain channel's first track
Y_RT = YS0 + PITCH * (term['PSD'] - 1) + 0.45    # the n-well ties (1 um)
Y_STRAP = Y_RT + 1.6                            # Metal3 strap joining the two VDD ties over the cbp well
CBY = Y_STRAP + 3.0                             # Cb's lower edge


def track_y(ch, k):
    return {'NSD': YN - 0.75 - PITCH * k, 'NG': YG0 + PITCH * k, 'PG': YP - 1.28 - PITCH * k,
            'PSD': YS0 + PITCH * k}[ch]


sw = Cell('sw_in')
# Devices, their gate bars and contacts (NMOS above the row, PMOS below).
for d in nrow + prow:
    up = d.kind == 'nmos'
    y0 = YN if up else YP
    sw.inst(d.pc, d.x, y0)
    edge = y0 + d.h if up else y0
    s = 1 if up else -1
    yb = edge + s * 0.58                        # gate bar centre
    for gx in d.gates:
        sw.box('poly', gx - 0.065, edge, gx + 0.065, yb)
        sw.box('cont', gx - 0.08, yb - 0.08, gx + 0.08, yb + 0.08)
    sw.box('poly', d.gates[0] - 0.15, yb - 0.2, d.gates[-1] + 0.15, yb + 0.2)
    sw.box('m1', d.gates[0] - 0.165, yb - 0.145, d.gates[-1] + 0.165, yb + 0.145)
    d.yb, d.yv = yb, (y0 + 0.15 if up else y0 + d.h - 0.15)

# Stubs: Via1 on the strip (or the gate bar), Metal2 to the track (Via2), the rail (Via1) or the bus line.
RAIL_Y = {'railB': Y_RB + 0.39, 'railM': Y_RM + 0.39, 'railT': Y_RT + 0.5}
for ch, n, sx, dest, d in stubs:
    gate = ch in ('NG', 'PG')
    y0 = d.yb if gate else d.yv
    if not gate:
        out = -0.16 if ch == 'NSD' else 0.16
        sw.box('m1', sx - 0.105, y0 - 0.145 + min(out, 0), sx + 0.105, y0 + 0.145 + max(out, 0))
    sw.cut('v1', sx, y0)
    if dest == 'track':
        y1 = track_y(ch, tracks[(ch, n)][0])
        sw.cut('v2', sx, y1)
    elif dest == 'bus':
        y1 = YBUS[n] - 0.6
    else:
        y1 = RAIL_Y[dest]
        sw.box('m1', sx - 0.145, y1 - 0.145, sx + 0.145, y1 + 0.145)
        sw.cut('v1', sx, y1)
    sw.box('m2', sx - 0.1, min(y0, y1) - 0.145, sx + 0.1, max(y0, y1) + 0.145)

# Tracks.
for (ch, n), (k, a, b) in tracks.items():
    y = track_y(ch, k)
    sw.box('m3', a, y - 0.1, b, y + 0.1)

# Risers: Via3 on each of the net's tracks, stacks onto the rails and the bus, Via4 onto Cb's tab.
CB_TAB = CBY - 1.4
for n, x in risers.items():
    ys = []
    if n.startswith('VSS') and n != 'VSS':
        for r in ('railB', 'railM'):
            sw.stack('m1', 'm4', x, RAIL_Y[r])
            ys.append(RAIL_Y[r])
    else:
        for p in need[n]:
            if p in term:
                y = track_y(p, tracks[(p, n)][0])
                sw.cut('v3', x, y)
            elif p == 'bus':
                y = YBUS[n] - 0.6
                sw.stack('m2', 'm4', x, y)
            elif p == 'plate':
                y = CB_TAB
                sw.stack('m4', 'm5', x, y)
                sw.box('m5', x - 0.3, y - 0.3, x + 0.3, CBY)
            else:
                y = RAIL_Y[p]
                sw.stack('m1', 'm4', x, y)
            ys.append(y)
    sw.box('m4', x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

# The bus: Metal2 lines at cdac_core's trunk pitch, each from its switch to the right edge.
for n, xl in BUSX.items():
    sw.box('m2', xl, YBUS[n] - 1.2, XR, YBUS[n])

# Ties and wells. Substrate: the lower tie under the logic's NMOS, the middle one over the NMOS gate channel.
XL = -1.0
sw.inst(pcell('ptap1', w='%gu' % (XSW - 1.0 - XL), l='0.78u'), XL, Y_RB)
sw.inst(pcell('ptap1', w='%gu' % (XR - 0.5 - XL), l='0.78u'), XL, Y_RM)
segs = [(XL, CBP[0] - WELLGAP + 0.9, 'VDD'), (CBP[0], CBP[1], 'cbp'), (CBP[1] + WELLGAP - 0.9, XR - 0.5, 'VDD')]
for a, b, n in segs:
    sw.box('nwell', a - 0.3, Y_NW if n == 'VDD' else YP - 0.5, b + 0.3, Y_RT + 1.24)   # cbp's: no more than it needs
    sw.inst(pcell('ntap1', w='%gu' % round(b - a, 3), l='1u'), a, Y_RT)
# pSD over the PMOS row within each well: one implant region, no 0.31 um notches between devices (pSD.b).
for a, b, n in segs:
    ds = [d for d in prow if a <= d.x <= b]
    if ds:
        sw.box('psd', ds[0].x - 0.18, YP - 0.3, ds[-1].x + ds[-1].wid + 0.18, YP + max(d.h for d in ds) + 0.3)
# VDD: the two ties joined over the cbp well by a Metal3 strap.
ends = []
for xs in (CBP[0] - WELLGAP + 0.2, CBP[1] + WELLGAP - 0.2):
    while not clear(xs, 'VDD'):
        xs += 0.1 if xs > CBP[1] else -0.1
    sw.stack('m1', 'm3', xs, RAIL_Y['railT'])
    sw.box('m3', xs - 0.19, RAIL_Y['railT'], xs + 0.19, Y_STRAP + 0.3)
    ends.append(xs)
sw.box('m3', ends[0] - 0.19, Y_STRAP - 0.3, ends[1] + 0.19, Y_STRAP + 0.3)

# Cb: MIM top plate (TopMetal1) on cbp, down through a TopVia1 and a stack to the cbp tie; Metal5 plate on cbn.
sw.inst(pcell('cmim', w='%gu' % CB_W, l='%gu' % CB_W), CBX, CBY)
xc = (CBP[0] + CBP[1]) / 2
while not clear(xc, 'cbp'):
    xc += 0.05
sw.box('tm1', xc - 1.0, CBY - 2.7, xc + 1.0, CBY + 1.0)
sw.box('tv1', xc - 0.21, CBY - 2.2, xc + 0.21, CBY - 1.78)
sw.box('m5', xc - 0.31, CBY - 2.31, xc + 0.31, CBY - 1.67)
sw.box('m5', xc - 0.2, RAIL_Y['railT'], xc + 0.2, CBY - 1.67)
sw.stack('m1', 'm5', xc, RAIL_Y['railT'])

# Ports, in the schematic's order: VIN BP0..BP10 TRK PD PHI_TOP EN_DRV VDD VSS.
def port(n):
    for ch in ('NSD', 'NG', 'PG', 'PSD'):
        if (ch, n) in tracks:
            k, a, b = tracks[(ch, n)]
            sw.label('m3', n, a + 0.2, track_y(ch, k))
            return
    raise SystemExit('no track for the port ' + n)


port('VIN')
for b in range(11):
    sw.label('m2', 'BP%d' % b, XR - 0.3, YBUS['BP%d' % b] - 0.6)
for n in ('TRK', 'PD', 'PHI_TOP', 'EN_DRV'):
    port(n)
sw.label('m1', 'VDD', XR - 1.0, RAIL_Y['railT'])
sw.label('m1', 'VSS', XR - 1.0, RAIL_Y['railM'])

# --- vin_cap: two 50 x 50 um cap_cmim side by side, TopMetal1 joined (VIN), Metal5 joined (VSS) ---
vc = Cell('vin_cap')
cap = pcell('cmim', w='50u', l='50u')
for xv in (0.0, 51.8):
    vc.inst(cap, xv, 0.0)
vc.box('m5', 49.0, -0.6, 52.8, 50.6)
vc.box('tm1', 49.0, 20.0, 52.8, 30.0)
vc.label('tm1', 'VIN', 50.9, 25.0)
vc.label('m5', 'VSS', 50.9, 5.0)


def write(cell, path):
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    lay = db.Layout()
    lay.dbu = ly.dbu
    top = lay.create_cell(cell.c.name)
    top.copy_tree(cell.c)
    lay.write(path)
    b = cell.c.dbbox()
    print('%s: %s, %.2f x %.2f um, %.0f um2' % (path, cell.c.name, b.width(), b.height(), b.width() * b.height()))


write(sw, os.path.join(OUT, 'sw_in.gds'))
write(vc, os.path.join(OUT, 'vin_cap.gds'))
print('tracks: %s; risers: %d' % (', '.join('%s %d' % kv for kv in term.items()), len(risers)))
