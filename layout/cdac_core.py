# cdac_core: layout of the CDAC core from the kit's PCells
# Two mirrored N x N arrays of 1.2 um cap_cmim units in rings of VSS dummies (TOP's, and the hold array on REFH);
# between them the attenuation capacitors and the top switch with its twin. TOP on TopMetal1 pads and TopMetal2
# strips over every unit; bit plates down through Metal4 to Metal3 lines and Metal2 trunks (design-failures C16).
# Usage: $PYTHON_EXE layout/cdac_core.py [OUT.gds] [N] [CELL]   (N = units a side: 32, or 8 to try the flow)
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

OUT = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/cdac_core.gds'
N = int(sys.argv[2]) if len(sys.argv) > 2 else 32
CELL = sys.argv[3] if len(sys.argv) > 3 else 'cdac_core'

PX = 4.0         # unit pitch across columns: a TopMetal2 strip a column, 2 um wide and 2 um apart (TM2.a, TM2.b)
PY = 3.6         # unit pitch across rows: 1.9 um TopMetal1 pads 1.7 um apart (TM1.b), plates 0.24 um apart (M5.e)
XC = 22.0        # half-width of the centre column (switches and attenuation caps)
W0 = 1.75        # bit line of a full column; the centre columns' six lines, 0.24 um apart (M3.e), fill their Metal4
M4E = 0.7        # edge columns' Metal4 this much nearer the ring: their units' TOP wiring as the inner columns' (C16)
LOG = N.bit_length() - 1
TOPBIT = 2 * LOG - 1   # 9 for 1024 units

L = dict(act=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0),
         v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), tv2=(133, 0), tm2=(134, 0))
TEXT = {'m2': (10, 25), 'm3': (30, 25), 'm5': (67, 25), 'tm2': (134, 25)}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1', 'tm2']
VIAS = {'m1': ('v1', 0.19, 0.29, 0.05), 'm2': ('v2', 0.19, 0.29, 0.05), 'm3': ('v3', 0.19, 0.29, 0.05),
        'm4': ('v4', 0.19, 0.29, 0.05), 'm5': ('tv1', 0.42, 0.42, 0.42), 'tm1': ('tv2', 0.9, 1.06, 0.5)}

ly = db.Layout()
ly.dbu = 0.001


def pcell(name, **params):
    """One PCell variant, made once; instances of it are placed."""
    return ly.create_cell(name, 'SG13_dev', params)


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*L[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(cell, lower, x1, y1, x2, y2, enc=None):
    """The via array from metal `lower` to the next one up, filling the box less its enclosure."""
    via, size, space, e = VIAS[lower]
    enc = e if enc is None else enc
    x1, x2, y1, y2 = min(x1, x2) + enc, max(x1, x2) - enc, min(y1, y2) + enc, max(y1, y2) - enc
    nx, ny = int((x2 - x1 + space) / (size + space) + 1e-6), int((y2 - y1 + space) / (size + space) + 1e-6)
    ox, oy = x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2, y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = round(ox + i * (size + space), 3), round(oy + j * (size + space), 3)
            box(cell, via, x, y, x + size, y + size)


def stack(cell, lo, hi, x1, y1, x2, y2):
    """Plates of every metal from lo to hi over the box, with full via arrays between them."""
    for m in METALS[METALS.index(lo):METALS.index(hi) + 1]:
        box(cell, m, x1, y1, x2, y2)
        if m != hi:
            vias(cell, m, x1, y1, x2, y2)


def label(cell, layer, text, x, y):
    cell.shapes(ly.layer(*TEXT[layer])).insert(db.DText(text, x, y))


# --- The bit of every unit: columns in mirrored pairs about the array's centre (common centroid) ---
def bit_of(c, r):
    """Net of the active unit in column c, row r (1..N). Pair k holds columns N/2-k and N/2+1+k."""
    k = c - N // 2 - 1 if c > N // 2 else N // 2 - c
    if k:  # whole columns: the ruler sequence spreads each bit over the array (9 8 9 7 9 8 9 6 ...)
        return 'BP%d' % (TOPBIT - ((k & -k).bit_length() - 1))
    i, a, h = r - 1, c == N // 2, N // 2   # the centre pair holds bits LOG..0 and the dummy unit in row bands,
    if not N // 4 <= i < 3 * N // 4:        # the smaller bits nearer the middle (their lines short: C16)
        return 'BP%d' % LOG
    for j in range(1, LOG - 1):
        w = N >> (j + 2)
        if h - 2 * w <= i < h - w or h + w <= i < h + 2 * w:
            return 'BP%d' % (LOG - j)
    return {(True, h - 1): 'BP1', (True, h): 'BP0', (False, h - 1): 'BP10', (False, h): 'BP1'}[(a, i)]


NETS = ['BP%d' % b for b in range(TOPBIT, -1, -1)] + ['BP10']   # trunks from the array down


# --- One array: units, plates, lines, trunks, TOP strips and ladder (placed twice, the second mirrored) ---
def array():
    cell = ly.create_cell('cdac_array')
    unit = pcell('cmim', w='1.2u', l='1.2u')
    for c in range(N + 2):
        for r in range(N + 2):
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(c * PX, r * PY)))
    ring = N + 1
    right, top = ring * PX, ring * PY
    # Dummy ring: Metal5 plates joined into a ring, TopMetal1 strips joined into a ring, tied by TopVia1s.
    for x1, y1, x2, y2 in [(0, 0, ring, 0), (0, ring, ring, ring), (0, 0, 0, ring), (ring, 0, ring, ring)]:
        for m in ('m5', 'm4'):
            box(cell, m, x1 * PX - 0.6, y1 * PY - 1.3, x2 * PX + 1.8, y2 * PY + 2.06)
        box(cell, 'tm1', x1 * PX - 0.22, y1 * PY - 0.22, x2 * PX + 1.42, y2 * PY + 1.42)
    for g in range(2, N, 4):   # TopVia1s in the gaps between dummy units, over 1.17 um from their Vmim
        gx, gy = g * PX + 0.6 + PX / 2, g * PY + 0.6 + PY / 2
        for x, y in [(gx, 0.6), (gx, top + 0.6), (0.6, gy), (right + 0.6, gy)]:
            box(cell, 'tv1', x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            box(cell, 'v4', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # Active columns: each unit's Metal5 plate has a wider Metal4 copy under it (Via4); a Metal3 line a net under
    # the column takes a Via3 from each of its units' Metal4. The extraction couples a line to TOP by its area in
    # the array, wherever it runs: each line's width is in proportion to its units over its run (C16).
    ybus = {net: -3.0 - 1.6 * i for i, net in enumerate(NETS)}   # trunk tops, 1.2 um wide, 0.4 um apart
    for c in range(1, N + 1):
        nets = [bit_of(c, r) for r in range(1, N + 1)]
        used = sorted(set(nets), key=NETS.index)
        slot, a = {}, -1.2
        for n in used:   # the run: rows up to the net's top unit, and the ring's row
            t = max(r for r in range(1, N + 1) if nets[r - 1] == n)
            w = max(0.2, round(W0 * nets.count(n) * (N + 1) / N / (t + 1), 2))
            slot[n], a = (round(a, 3), round(a + w, 3)), round(a + w + 0.24, 3)
        x = c * PX
        for r in range(1, N + 1):   # every unit its own plate, none joined, 0.24 um apart: all see the same gaps
            box(cell, 'm5', x - 0.6, r * PY - 1.3, x + 1.8, r * PY + 2.06)
            box(cell, 'm4', x - 1.2 - M4E * (c == 1), r * PY - 1.3, x + 2.4 + M4E * (c == N), r * PY + 2.06)
            vias(cell, 'm4', x + 0.1, r * PY - 1.25, x + 1.1, r * PY - 0.96, 0.005)   # in the tab, 1 um from the MIM
        for n in used:
            a, b = slot[n]
            rows = [r for r in range(1, N + 1) if nets[r - 1] == n]
            box(cell, 'm3', x + a, ybus[n] - 1.2, x + b, max(rows) * PY - 0.96)
            vias(cell, 'm2', x + a, ybus[n] - 1.155, x + b, ybus[n] - 0.045, 0.005)
            for r in rows:
                vias(cell, 'm3', x + a, r * PY - 1.25, x + b, r * PY - 0.96, 0.005)
    for n in NETS:
        box(cell, 'm2', -4.6, ybus[n] - 1.2, right + 1.8, ybus[n])
    box(cell, 'm5', -0.6, ybus[NETS[-1]] - 1.6, right + 1.8, -1.3)   # VSS over the lines and trunks below
    # TOP: a 1.9 um TopMetal1 pad on each unit, a TopVia2 on it, and a TopMetal2 strip a column over them. The
    # TopMetal2 ladder covers the dummy ring too, so the edge units have the same metal above them as the others.
    for c in range(1, N + 1):
        for r in range(1, N + 1):
            x, y = c * PX, r * PY
            box(cell, 'tm1', x - 0.35, y - 0.35, x + 1.55, y + 1.55)
            box(cell, 'tv2', x + 0.15, y + 0.15, x + 1.05, y + 1.05)
    for c in range(N + 2):
        box(cell, 'tm2', c * PX - 0.4, -0.4, c * PX + 1.6, top + 1.6)
    for y in (0, top):
        box(cell, 'tm2', -0.4, y - 0.4, right + 1.6, y + 1.6)
    return cell, ybus


# --- Top cell ---
core = ly.create_cell(CELL)
arr, ybus = array()
XA = -XC - (N + 1) * PX - 1.8         # main array's origin: its right plate edge at x = -XC
core.insert(db.DCellInstArray(arr.cell_index(), db.DTrans(XA, 0)))
core.insert(db.DCellInstArray(arr.cell_index(), db.DTrans(db.DTrans.M90, -XA, 0)))


def both(layer, x1, y1, x2, y2):
    """A box on the TOP side and its mirror image on the REFH side."""
    box(core, layer, x1, y1, x2, y2)
    box(core, layer, -x1, y1, -x2, y2)


# Top switch (TOP-VCM) and its twin (REFH-VCM): 72/0.13 um, 24 fingers of 3 um, mirrored about x = 0.
YS = 15.0                                         # active 15..18; source bar below, drain bar above
sw = pcell('nmos', w='72u', l='0.13u', ng='24')
for t in (db.DTrans(db.DTrans.M90, -1.0, YS), db.DTrans(1.0, YS)):   # twin at x 1..13.54, top switch mirrored
    core.insert(db.DCellInstArray(sw.cell_index(), t))
for k in range(25):                               # S/D strips at 1.15 + 0.51 k from the axis: even = VCM, odd = TOP
    x = 1.0 + 0.15 + 0.51 * k
    ys = (15.25, 15.75) if k % 2 == 0 else (17.15, 17.65)
    both('m1', x - 0.105, ys[0] - 0.145, x + 0.105, ys[1] + 0.145)
    for y in ys:
        both('v1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
box(core, 'm2', -13.54, 15.1, 13.54, 16.1)        # source bars, joined across the axis: VCM
both('m2', 1.0, 16.9, 13.54, 17.9)                # drain bars
both('poly', 1.25, 18.1, 13.29, 18.6)              # gate bars over the finger ends, contacted at each finger
for k in range(24):
    x = 1.0 + 0.405 + 0.51 * k
    both('cont', x - 0.08, 18.3, x + 0.08, 18.46)
box(core, 'm1', -13.3, 18.25, 13.3, 18.51)      # gate line of both switches: PHI_TOP
box(core, 'v1', -0.095, 18.285, 0.095, 18.475)
box(core, 'm2', -0.3, 18.2, 0.3, 18.56)
box(core, 'v2', -0.095, 18.285, 0.095, 18.475)
box(core, 'm3', -0.3, -27.0, 0.3, 18.56)          # PHI_TOP down to the block's lower edge
box(core, 'm2', -0.5, -27.0, 0.5, 15.1)           # VCM down beside it
# Drains up to TopMetal2: TOP to the main array's ladder and the attenuation caps; REFH likewise.
both('m2', 5.27, 16.9, 9.27, 25.0)
stack(core, 'm2', 'tm2', -9.27, 21.5, -5.27, 25.0)
stack(core, 'm2', 'tm2', 5.27, 21.5, 9.27, 25.0)
both('tm2', 5.27, 21.5, XC + 0.4, 25.0)
# Substrate ties above and below the pair (LU.b), run out under the dummy columns to the rings' Metal5.
tie = pcell('ptap1', w='%gu' % (2 * XC + 4), l='0.78u')
for yt in (3 * PY + 2.01, 5 * PY + 2.01):   # in the gaps between dummy rows
    core.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(-XC - 2.0, yt)))
    for s in (-1, 1):
        stack(core, 'm1', 'm5', s * (XC + 0.8), yt + 0.09, s * (XC + 1.6), yt + 0.69)
# Attenuation capacitors: two 16 x 20 um cmim a side, TopMetal2 over them with TopVia2s, Metal5 to the ring.
att = pcell('cmim', w='16u', l='20u')
for y in (30.0, 52.0):
    core.insert(db.DCellInstArray(att.cell_index(), db.DTrans(-19.0, y)))
    core.insert(db.DCellInstArray(att.cell_index(), db.DTrans(db.DTrans.M90, 19.0, y)))
    for i in range(4):
        for j in range(5):
            x, yv = 3.0 + 1.5 + 3.5 * i, y + 2.0 + 3.8 * j
            both('tv2', x, yv, x + 0.9, yv + 0.9)
both('tm2', 3.0, 29.5, 19.0, 72.5)
both('tm2', 5.27, 25.0, 9.27, 29.5)
both('m5', 19.6, 29.4, XC, 72.6)
# Hold return: the HB trunks joined at the hold array's outer end, down to the 20 ohm rppd, its far end on VSS.
XO = -XA + 4.6                                    # outer end of the hold array's trunks
box(core, 'm3', XO - 1.0, ybus['BP10'] - 1.2, XO, -3.0)
for n in NETS:
    vias(core, 'm2', XO - 1.0, ybus[n] - 1.2, XO, ybus[n])
res = pcell('rppd', w='16u', l='1u', b='0')
YR = ybus['BP10'] - 6.0
core.insert(db.DCellInstArray(res.cell_index(), db.DTrans(XO - 17.0, YR)))
box(core, 'm3', XO - 1.0, YR + 1.0, XO, ybus['BP10'] - 1.2)
stack(core, 'm1', 'm3', XO - 5.0, YR + 1.13, XO - 1.02, YR + 1.43)
box(core, 'm3', XO - 5.0, YR + 1.13, XO, YR + 1.43)
stack(core, 'm1', 'm5', XO - 17.0 + 0.02, YR - 0.43, XO - 13.0, YR - 0.13)
box(core, 'm5', XO - 17.0 + 0.02, YR - 0.43, XO - 14.0, -1.3)   # up to the hold ring's Metal5
# Ports, in the schematic's order: BP0..BP10 at the main trunks' outer end, TOP REFH VCM PHI_TOP VSS.
for n in sorted(NETS, key=lambda n: int(n[2:])):
    label(core, 'm2', n, XA - 4.1, ybus[n] - 0.6)
label(core, 'tm2', 'TOP', -XC - 1.0, 23.0)
label(core, 'tm2', 'REFH', XC + 1.0, 23.0)
label(core, 'm2', 'VCM', 0, -26.0)
label(core, 'm3', 'PHI_TOP', 0, -26.5)
label(core, 'm5', 'VSS', XA + 0.6, -0.6)

os.makedirs(os.path.dirname(OUT) or '.', exist_ok=True)
ly.write(OUT)
print('%s: %s, %d x %d units an array, %.1f x %.1f um' % (OUT, CELL, N, N, core.dbbox().width(), core.dbbox().height()))
