# le_fbbank: shunt-feedback resistor bank and its two NMOS switches, on the kit's PCells
# run: $PYTHON_EXE layout/le_fbbank.py build/gds/le_fbbank.gds
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 -- registers SG13_dev

POLY, CONT, M1, M1PIN, M1TXT, VIA1, M2 = (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (19, 0), (10, 0)

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("le_fbbank")


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def place(pcell, params, x, y):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def port(name, x1, y1, x2, y2):
    box(M1PIN, x1, y1, x2, y2)
    top.shapes(ly.layer(*M1TXT)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def via_pair(xc, yc):
    # two Via1 side by side, 0.5 um apart; the M1 and M2 around them are drawn by the caller
    for x in (xc - 0.25, xc + 0.25):
        box(VIA1, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)


# ---- resistor row: dummy, R50, R200_1..4, dummy; equal 550 Ohm units, 3 um pitch ----
P = 3.0                       # 2 um body, 1 um gap (SalBlock space)
UNIT = {"w": "2u", "l": "4u", "b": "0"}
for i in range(7):
    place("rppd", UNIT, i * P, 0.0)


def head(i, top_end):
    # a unit's Metal1 contact head (the PCell's), in cell coordinates
    y1, y2 = (4.13, 4.43) if top_end else (-0.43, -0.13)
    return i * P + 0.02, y1, i * P + 1.98, y2


# R50 runs up (OUT at its foot), R200 zigzags from OUT at R200_1's top to R200_S at R200_4's top,
# so both switch-side ends face the switches above the row
for i, top_end in ((2, False), (3, True), (4, False)):   # n1, n2, n3: unit i to unit i + 1
    x1, y1, _, y2 = head(i, top_end)
    box(M1, x1, y1, head(i + 1, top_end)[2], y2)
# OUT: R50's foot to R200_1's top through the gap between them
box(M1, 4.98 - 0.5, -0.43, 5.65, -0.13)
box(M1, 5.35, -0.43, 5.65, 4.43)
box(M1, 5.35, 4.13, 6.02 + 0.5, 4.43)
port("OUT", 5.35, 1.5, 5.65, 2.5)

# ---- substrate ties: a ring of ptap1 strips around the row, another around the switches ----
XL, XR = -1.8, 21.0           # vertical strips, 0.8 um wide
YB, YM, YT = -2.0, 5.4, 19.3  # horizontal strips: foot, between the groups, top
STRIP = 0.8
GAP = 0.4                     # strip ends apart: pSD space 0.31
place("ptap1", {"w": "0.8u", "l": "%gu" % (YT + STRIP - YB)}, XL, YB)
place("ptap1", {"w": "0.8u", "l": "%gu" % (YT + STRIP - YB)}, XR, YB)
for y in (YB, YM, YT):
    place("ptap1", {"w": "%gu" % (XR - GAP - (XL + STRIP + GAP)), "l": "0.8u"}, XL + STRIP + GAP, y)
    box(M1, XL + 0.15, y + 0.15, XR + STRIP - 0.15, y + STRIP - 0.15)   # strips' Metal1 joined
port("VSS", XL + 0.15, 8.0, XL + STRIP - 0.15, 9.0)

# dummies: both heads on VSS, so LVS drops them as shorted
for i in (0, 6):
    box(M1, i * P + 0.02, YB + 0.5, i * P + 1.98, -0.13)
    box(M1, i * P + 0.02, 4.13, i * P + 1.98, YM + 0.3)

# ---- switches: 10 um fingers, IN on the inner (odd) strips, gates joined by a poly bar ----
YS = 7.6                      # Activ foot of both switches
PITCH = 0.51                  # the PCell's finger pitch


def switch(x0, ng, gate_left, gate_name):
    w = 10.0 * ng
    place("nmos", {"w": "%gu" % w, "l": "0.13u", "ng": str(ng)}, x0, YS)
    width = ng * PITCH + 0.3
    strips = [x0 + 0.07 + k * PITCH for k in range(ng + 1)]
    # R*_S: even strips down, across the gate bar, to a bar under the device
    for k in range(0, ng + 1, 2):
        box(M1, strips[k], YS - 1.0, strips[k] + 0.16, YS)
    box(M1, strips[0], YS - 1.0, strips[-1] + 0.16, YS - 0.7)
    # IN: odd strips up to a bar over the device
    for k in range(1, ng + 1, 2):
        box(M1, strips[k], YS + 10.0, strips[k] + 0.16, YS + 10.7)
    # gate bar under the Activ, contacted beyond its end
    fingers = (x0 + 0.34, x0 + width - 0.34)
    if gate_left:
        box(POLY, x0 - 0.62, YS - 0.48, fingers[1], YS - 0.15)
        cx = x0 - 0.55
        pad = (x0 - 0.8, YS - 0.55, x0 - 0.3, YS - 0.05)
    else:
        box(POLY, fingers[0], YS - 0.48, x0 + width + 0.62, YS - 0.15)
        cx = x0 + width + 0.39
        pad = (x0 + width + 0.3, YS - 0.55, x0 + width + 0.8, YS - 0.05)
    box(CONT, cx, YS - 0.395, cx + 0.16, YS - 0.235)
    box(M1, *pad)
    port(gate_name, *pad)
    return strips


ms50 = switch(2.0, 16, True, "S50")       # 160/0.13: 13 Ohm at ss_cold
ms200 = switch(14.8, 4, False, "S200")    # 40/0.13: 35 Ohm at ss_cold
box(M1, ms50[1], YS + 10.4, ms200[-2] + 0.16, YS + 10.7)
port("IN", ms50[1] + 2.0, YS + 10.4, ms50[1] + 3.0, YS + 10.7)

# R50_S and R200_S: Metal2 over the tie strip between the groups
for xc in (1 * P + 1.0, 5 * P + 1.0):      # over R50 and R200_4
    box(M2, xc - 0.5, 4.13, xc + 0.5, YS - 0.7)
    via_pair(xc, 4.28)
    via_pair(xc, YS - 0.85)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/le_fbbank.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print("le_fbbank: %.2f x %.2f um" % (top.dbbox().width(), top.dbbox().height()))
