# le_stage: current-reuse stage, its 1/8 replica and the reference diode, on the kit's PCells
# run: $PYTHON_EXE layout/le_stage.py build/gds/le_stage.gds
#
# One row a device pair, bottom to top: MFN (+MFREF), MN (+MREF), a p+ strip, MP, MSP, MSHW x3,
# MHW x3, MH | MSH. Each replica unit sits at its row's centre among eight main units of the
# same finger, dummies at the row ends; in the MP and MSP rows every unit has an n-well island
# of its own, all alike. Source and drain strips reach Metal2 bands over the Activ, Metal3
# straps join the rows; gates are joined by a poly bar, main gates above the row, diode and GR
# gates below it.
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 -- registers SG13_dev

POLY, CONT, M1, VIA1, M2, VIA2, M3 = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, TGO, PSD = (31, 0), (44, 0), (14, 0)
PIN = {M2: (10, 2), M3: (30, 2)}
TXT = {M2: (10, 25), M3: (30, 25)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("le_stage")


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def cuts(layer, x1, y1, x2, y2, size=0.19, pitch=0.48):
    # a centred grid of cuts inside the box (enclosures already taken off)
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    x0, y0 = round(x0 / 0.005) * 0.005, round(y0 / 0.005) * 0.005     # on the 5 nm grid
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def place(pcell, params, x, y):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# Metal2 pieces with their nets: (net, [x1, y1, x2, y2], row, may grow sideways to a strap)
m2 = []
U = "%gu"


class Unit:
    # one PCell instance; strips alternate source/drain from the left
    def __init__(self, pcell, w, l, ng, s, d, g, well=None, dummy=False, diode=False, low=False):
        self.pcell, self.w, self.l, self.ng = pcell, w, l, ng
        self.s, self.d, self.g, self.well = s, d, g, well
        self.dummy, self.diode, self.low = dummy, diode, low
        self.pitch = l + 0.38                  # the PCell's finger pitch
        self.width = ng * self.pitch + 0.3     # Activ length


def row(idx, y, units, bands, wide=False, taps="ptap1", hv=False, centred=None, islands=False, split=None):
    """Units left to right, the first `centred` of them centred on x = 0 (or the gap after the
    first `split` of them on x = 0);
    bands: [(net, y1, y2, grows)] over the Activ; islands: a well and tie for each unit."""
    gaps = [2.6 if (a.well != b.well or islands) else 0.4 for a, b in zip(units, units[1:])]
    n = centred or len(units)
    x = -(sum(u.width for u in units[:n]) + sum(gaps[:n - 1])) / 2
    if split:
        x = -(sum(u.width for u in units[:split]) + sum(gaps[:split - 1]) + gaps[split - 1] / 2)
    x_first = x
    strips = []          # (x centre, net, y1, y2) of each source/drain strip
    gates = {}           # net -> gate bar Metal1 boxes above the row
    sections = []        # (well net, x1, x2): one tie rail each
    wells = []           # (x1, x2) of each well island and tie
    h = max(u.w / u.ng for u in units)
    for k, u in enumerate(units):
        fw = u.w / u.ng
        y0 = y + h - fw                     # a shorter finger sits at the row's top
        place(u.pcell, {"w": U % u.w, "l": U % u.l, "ng": str(u.ng)}, x, y0)
        if sections and sections[-1][0] == u.well:
            sections[-1][2] = x + u.width
        else:
            sections.append([u.well, x, x + u.width])
        if islands or not wells or units[k - 1].well != u.well:
            wells.append([x, x + u.width])
        else:
            wells[-1][1] = x + u.width
        xs = [x + 0.15 + i * u.pitch for i in range(u.ng + 1)]
        g0, g1 = x + 0.34, x + 0.34 + (u.ng - 1) * u.pitch + u.l
        below = u.dummy or u.diode or u.low
        # gate bar: poly, contacts on each finger, Metal1 over them
        py = (y0 - 0.48, y0 - 0.10) if below else (y + h + 0.10, y + h + 0.48)
        box(POLY, g0 - 0.1, py[0], g1 + 0.1, py[1])
        for i in range(u.ng):
            gx = x + 0.34 + i * u.pitch + u.l / 2
            cy = py[0] + (0.07 if below else 0.15)
            box(CONT, gx - 0.08, cy, gx + 0.08, cy + 0.16)
        my = (py[0] + 0.02, py[1] - 0.10) if below else (py[0] + 0.10, py[1] - 0.02)
        if below:
            # under the row the bar runs from the first strip to the last
            box(M1, xs[0] - 0.08, my[0], xs[-1] + 0.08, my[1])
        else:
            box(M1, min(g0 - 0.1, (g0 + g1) / 2 - 0.2), my[0], max(g1 + 0.1, (g0 + g1) / 2 + 0.2), my[1])
        if u.dummy:
            # every strip and the gate to the tie below: LVS drops it as shorted
            for sx in xs:
                box(M1, sx - 0.08, y0 - 1.2, sx + 0.08, y0)
        else:
            for i, sx in enumerate(xs):
                net = u.s if i % 2 == 0 else u.d
                strips.append((sx, net, y0, y0 + fw))
                box(M1, sx - 0.12, y0, sx + 0.12, y0 + fw)    # 0.24 um: 1 mA/um with margin
                if u.diode and net == u.g:
                    box(M1, sx - 0.08, my[0], sx + 0.08, y0)
            if not below:
                gates.setdefault(u.g, []).append((g0 - 0.1, my[0], g1 + 0.1, my[1]))
            elif u.low:
                # a gate apart from the row's: its own Metal2 in the channel under the row
                cuts(VIA1, xs[0] + 0.06, my[0] + 0.035, xs[-1] - 0.06, my[1] - 0.035, pitch=1.0)
                m2.append((u.g, [xs[0] - 0.08, y0 - 0.7, xs[-1] + 0.08, y0 - 0.15], idx, True))
        x += u.width + (gaps[k] if k < len(gaps) else 0)
    # source/drain strips to their bands
    for net, b1, b2, grows in bands:
        hits = [sx for sx, n, s1, s2 in strips if n == net and s1 <= y + b1 and y + b2 <= s2]
        if not hits:
            raise SystemExit("row %d: no strip of %s under its band" % (idx, net))
        vy1, vy2 = y + b1 + 0.06, y + b2 - 0.06
        for sx in hits:
            n = cuts(VIA1, sx - 0.095, vy1, sx + 0.095, vy2)
            box(M1, sx - 0.105, vy1 - 0.05, sx + 0.105, vy2 + 0.05)
        m2.append((net, [min(hits) - 0.3, y + b1, max(hits) + 0.3, y + b2], idx, grows))
    # gate bars to a Metal2 track above the row
    for net, bars in gates.items():
        for x1, y1, x2, y2 in bars:
            cuts(VIA1, x1 + 0.06, y1 + 0.035, x2 - 0.06, y2 - 0.035, pitch=1.0)
        m2.append((net, [min(b[0] for b in bars) - 0.1, y + h + 0.15, max(b[2] for b in bars) + 0.1,
                         y + h + 0.75], idx, not wide))
    # ties under the row, one strip a well (or the whole row), with a Metal2 rail
    ty = y - 1.9
    for well, x1, x2 in sections:
        m2.append((well, [x1 + 0.2, ty + 0.15, x2 - 0.2, ty + 0.85], idx, False))
    for x1, x2 in wells:
        place(taps, {"w": U % round(x2 - x1, 3), "l": "1u"}, x1, ty)
        cuts(VIA1, x1 + 0.3, ty + 0.3, x2 - 0.3, ty + 0.7)
        if taps == "ntap1":
            # one pSD over the section's devices, so neighbours' implants merge
            box(PSD, x1 - 0.18, y - 0.4, x2 + 0.18, y + h + 0.4)
        if taps == "ntap1" and not hv:
            box(NWELL, x1 - 0.31, ty - 0.31, x2 + 0.31, y + h + 0.31)
    return x_first, x


# ---- devices: finger W/L as the schematic; 8 main units to 1 replica unit ----
def nm(w, l, ng, s, d, g, **k):
    return Unit("nmos", w, l, ng, s, d, g, well="VSS", **k)


def pm(w, l, ng, s, d, g, well, **k):
    return Unit("pmos", w, l, ng, s, d, g, well=well, **k)


def hp(ng, s, d, g, **k):
    return Unit("pmosHV", 5.0 * ng, 0.45, ng, s, d, g, well="VDD", **k)


def line(main, rep, n=4, centre=None):
    return main(dummy=True) + [main() for _ in range(n)] + (centre or [rep()]) + \
        [main() for _ in range(n)] + main(dummy=True)


ROWS = []
y = 0.0
# R0: MFN 8 x 3 x 10/0.13 with MFNR, MFREF 3 x 5/0.13 at the right end
mfn = [nm(20, 0.13, 2, "VSS", "VSS", "VSS", dummy=True)] + \
    [nm(30, 0.13, 3, "VSS", "NS", "RUN") for _ in range(4)] + [nm(30, 0.13, 3, "VSS", "NSR", "RUN")] + \
    [nm(30, 0.13, 3, "VSS", "NS", "RUN") for _ in range(4)] + \
    [nm(20, 0.13, 2, "VSS", "VSS", "VSS", dummy=True), nm(15, 0.13, 3, "VSS", "NSREF", "RUN")]
ROWS.append(row(0, y, mfn, [("NS", 0.3, 2.3, True), ("NSR", 2.7, 4.5, True),
                            ("VSS", 5.3, 7.4, True), ("NSREF", 7.8, 9.8, True)], centred=11))
y += 13.4
# R1: MN 16 x 3 x 10/0.5, MNR split about MREF, a unit like theirs
mn = [nm(20, 0.5, 2, "VSS", "VSS", "VSS", dummy=True)] + \
    [nm(30, 0.5, 3, "NS", "OUT", "IN") for _ in range(8)] + \
    [nm(30, 0.5, 3, "NSR", "VMR", "VMR", diode=True), nm(30, 0.5, 3, "NSREF", "VREF", "VREF", diode=True),
     nm(30, 0.5, 3, "VMR", "NSR", "VMR", diode=True)] + \
    [nm(30, 0.5, 3, "OUT", "NS", "IN") for _ in range(8)] + [nm(20, 0.5, 2, "VSS", "VSS", "VSS", dummy=True)]
ROWS.append(row(1, y, mn, [("NS", 0.1, 1.4, True), ("OUT", 1.75, 3.05, True), ("NSR", 3.4, 4.7, True),
                           ("VMR", 5.05, 6.35, True), ("NSREF", 6.7, 8.0, True),
                           ("VREF", 8.35, 9.65, True)]))
# a p+ strip between MN's top and the MP wells: it spans the ring, whose sides it meets
PSTRIP = y + 11.3
y += 15.4
# R2: MP 8 x 9 x 10/0.35 on PS wells, MPR on its own PSR well
mp = [pm(20, 0.35, 2, "PS", "PS", "PS", "PS", dummy=True)] + \
    [pm(90, 0.35, 9, "PS", "OUT", "IN", "PS") for _ in range(4)] + \
    [pm(90, 0.35, 9, "PSR", "VMR", "VMR", "PSR", diode=True)] + \
    [pm(90, 0.35, 9, "PS", "OUT", "IN", "PS") for _ in range(4)] + \
    [pm(20, 0.35, 2, "PS", "PS", "PS", "PS", dummy=True)]
ROWS.append(row(2, y, mp, [("PS", 0.3, 2.6, True), ("OUT", 3.0, 5.3, True), ("PSR", 5.7, 7.4, True),
                           ("VMR", 7.8, 9.7, True)], taps="ntap1", islands=True))
y += 14.6
# R3: MSP 8 x 12 x 10/0.13 on VDDS wells, MSPR on the VDDR well
msp = [pm(20, 0.13, 2, "VDDS", "VDDS", "VDDS", "VDDS", dummy=True)] + \
    [pm(120, 0.13, 12, "VDDS", "PS", "RUN_B", "VDDS") for _ in range(4)] + \
    [pm(120, 0.13, 12, "VDDR", "PSR", "RUN_B", "VDDR")] + \
    [pm(120, 0.13, 12, "VDDS", "PS", "RUN_B", "VDDS") for _ in range(4)] + \
    [pm(20, 0.13, 2, "VDDS", "VDDS", "VDDS", "VDDS", dummy=True)]
ROWS.append(row(3, y, msp, [("VDDS", 0.3, 2.6, True), ("PS", 3.0, 5.3, True), ("VDDR", 5.7, 7.4, True),
                            ("PSR", 7.8, 9.7, True)], taps="ntap1", islands=True))
y += 15.0
HV0 = y
# R4..R6: MSHW 3 x 3 units of 21 x 5/0.45, MSRW in the middle
for k in range(3):
    centre = k == 1
    units = [hp(2, "VDD", "VDD", "VDD", dummy=True), hp(21, "HDRW", "VDDS", "WIDE_B"),
             hp(21, "HDRRW", "VDDR", "WIDE_B") if centre else hp(21, "HDRW", "VDDS", "WIDE_B"),
             hp(21, "HDRW", "VDDS", "WIDE_B"), hp(2, "VDD", "VDD", "VDD", dummy=True)]
    bands = [("HDRW", 0.1, 1.0, True), ("VDDS", 1.35, 2.25, True), ("HDRRW", 2.6, 3.5, True),
             ("VDDR", 3.85, 4.85, True)] if centre else [("HDRW", 0.1, 2.2, True), ("VDDS", 2.6, 4.85, True)]
    ROWS.append(row(4 + k, y, units, bands,
                    taps="ntap1", hv=True))
    y += 8.4
# R7..R9: MHW 3 x 3 units of 21 x 5/0.45, MHRW in the middle on GR
for k in range(3):
    centre = k == 1
    units = [hp(2, "VDD", "VDD", "VDD", dummy=True), hp(21, "VDD", "HDRW", "G"),
             hp(21, "VDD", "HDRRW", "GR", low=True) if centre else hp(21, "VDD", "HDRW", "G"),
             hp(21, "VDD", "HDRW", "G"), hp(2, "VDD", "VDD", "VDD", dummy=True)]
    bands = [("VDD", 0.1, 1.5, True), ("HDRW", 1.85, 3.25, True), ("HDRRW", 3.6, 4.85, True)] if centre \
        else [("VDD", 0.1, 2.2, True), ("HDRW", 2.6, 4.85, True)]
    ROWS.append(row(7 + k, y, units, bands, taps="ntap1", hv=True))
    y += 8.4
# R10: MH | MSH about x = 0, 8 x 5 and 8 x 3 x 5/0.45 with MHR (on GR), MSR at each half's centre
half_h = [hp(2, "VDD", "VDD", "VDD", dummy=True)] + [hp(5, "VDD", "HDR", "G") for _ in range(4)] + \
    [hp(5, "VDD", "HDRR", "GR", low=True)] + [hp(5, "VDD", "HDR", "G") for _ in range(4)] + \
    [hp(2, "VDD", "VDD", "VDD", dummy=True)]
half_s = [hp(2, "VDD", "VDD", "VDD", dummy=True)] + [hp(3, "HDR", "VDDS", "RUN_B") for _ in range(4)] + \
    [hp(3, "HDRR", "VDDR", "RUN_B")] + [hp(3, "HDR", "VDDS", "RUN_B") for _ in range(4)] + \
    [hp(2, "VDD", "VDD", "VDD", dummy=True)]
ROWS.append(row(10, y, half_h + half_s, [("VDD", 0.1, 1.0, False), ("VDDS", 0.1, 1.0, False),
                                         ("HDR", 1.35, 2.25, True), ("HDRR", 2.6, 3.5, True),
                                         ("VDDR", 3.85, 4.85, True)], wide=True, taps="ntap1", hv=True,
                split=len(half_h)))
HV1 = y + 5.0
# the hv zone: one VDD n-well and one thick-oxide area
xl = min(r[0] for r in ROWS[4:]) - 0.62
xr = max(r[1] for r in ROWS[4:]) + 0.62
box(NWELL, xl, HV0 - 2.55, xr, HV1 + 0.62)
box(TGO, xl, HV0 - 2.55, xr, HV1 + 0.62)

# ---- substrate ring: ptap1 strips around the whole, Metal1 joined; VSS's straps reach its foot ----
core = top.dbbox()
RX1, RY1, RX2, RY2 = core.left - 2.0, core.bottom - 2.0, core.right + 2.0, core.top + 2.0
for x in (RX1, RX2 - 1.0):
    place("ptap1", {"w": "1u", "l": U % round(RY2 - RY1, 3)}, x, RY1)
for yy in (RY1, RY2 - 1.0):
    place("ptap1", {"w": U % round(RX2 - RX1 - 2.8, 3), "l": "1u"}, RX1 + 1.4, yy)
    box(M1, RX1 + 0.2, yy + 0.2, RX2 - 0.2, yy + 0.8)
place("ptap1", {"w": U % round(RX2 - RX1 - 2.8, 3), "l": "0.8u"}, RX1 + 1.4, PSTRIP)
box(M1, RX1 + 0.2, PSTRIP + 0.15, RX2 - 0.2, PSTRIP + 0.65)
cuts(VIA1, RX1 + 1.7, RY1 + 0.3, RX2 - 1.7, RY1 + 0.7)
m2.append(("VSS", [RX1 + 1.6, RY1 + 0.15, RX2 - 1.6, RY1 + 0.85], 0, False))

# ---- Metal3 straps: (net, x, width, first row, last row); mirrored about x = 0 unless centre ----
SIDE = [("VSS", 5.0, 0, 1), ("RUN_B", 5.0, 3, 10),
        ("NS", 7.6, 0, 1), ("WIDE_B", 7.6, 4, 6), ("G", 7.6, 7, 10),
        ("OUT", 10.2, 1, 2), ("VDDS", 10.2, 3, 10),
        ("IN", 12.8, 1, 2), ("HDRW", 12.8, 4, 9),
        ("PS", 15.4, 2, 3), ("VDD", 15.4, 4, 10),
        ("VSS", 18.0, 0, 1), ("VDDS", 18.0, 3, 10),
        ("NS", 20.6, 0, 1), ("VDD", 20.6, 4, 10),
        ("OUT", 23.2, 1, 2), ("HDRW", 23.2, 4, 9),
        ("PS", 25.8, 2, 3), ("VDD", 28.4, 4, 10)]
CENTRE = [("VMR", -3.0, 1, 2), ("NSR", -1.5, 0, 1), ("VDDR", -1.5, 3, 10), ("PSR", 0.0, 2, 3),
          ("NSREF", 1.5, 0, 1), ("HDRRW", 1.5, 5, 8), ("VREF", 3.0, 1, 1), ("GR", 0.0, 8, 10)]
straps = [(n, s * x, 1.6, a, b) for n, x, a, b in SIDE for s in (-1, 1)] + \
    [(n, x, 0.8, a, b) for n, x, a, b in CENTRE]

# Metal2 grows sideways to the straps of its net that cross its row
for net, x, w, a, b in straps:
    for n, r, i, grows in m2:
        if n == net and a <= i <= b and grows:
            r[0], r[2] = min(r[0], x - w / 2 - 0.1), max(r[2], x + w / 2 + 0.1)
for n, r, i, grows in m2:
    box(M2, *r)

ext = {"VMR": RY1, "VREF": RY1}              # port ends at the cell's foot
ends = {}
for net, x, w, a, b in straps:
    on = [(r, i) for n, r, i, g in m2 if n == net and a <= i <= b and r[0] <= x - w / 2 and x + w / 2 <= r[2]]
    hit, rows_hit = [r for r, i in on], {i for r, i in on}
    if len(rows_hit) < (1 if a == b else 2):
        continue                             # a mirror with nothing to join on its side
    y1, y2 = min(r[1] for r in hit), max(r[3] for r in hit)
    if net in ext:
        y1 = ext[net]
    box(M3, x - w / 2, y1, x + w / 2, y2)
    for r in hit:
        cuts(VIA2, x - w / 2 + 0.06, r[1] + 0.06, x + w / 2 - 0.06, r[3] - 0.06)
    ends.setdefault(net, (x, w, y1, y2))


# ---- ports: text and pin box on the strap's (or track's) metal ----
def port(name, layer, x1, y1, x2, y2):
    box(PIN[layer], x1, y1, x2, y2)
    top.shapes(ly.layer(*TXT[layer])).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


for net in ("IN", "OUT", "VDD", "VSS", "VDDS", "G", "GR", "VMR", "VREF", "RUN_B", "WIDE_B"):
    x, w, y1, y2 = ends[net]
    port(net, M3, x - w / 2, y1, x + w / 2, y1 + 1.0)
run = [r for n, r, i, g in m2 if n == "RUN"][0]
port("RUN", M2, run[0], run[1], run[0] + 1.0, run[3])

bb = top.dbbox()
print("le_stage: %.1f x %.1f um" % (bb.width(), bb.height()))
ly.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/le_stage.gds")
