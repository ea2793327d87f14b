# erita_ptat layout: places the PTAT cell with the kit's PCells and draws its wiring (klayout -zz -r).
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/erita_ptat.py -rd out=GDS
# Floor plan (um): npn array, summing diode, rppd serpentine and VN bus below; a channel of M2 tracks,
# one a net; cascodes, PMOS quad, MF, start-up leg, RG and the MIM cap above. Every terminal drops or
# rises to its net's track on its own Metal3 line. doc/layout.md has the plan and the reasons.
import sys
import pya

OUT = globals().get("out") or "build/layout/erita_ptat.gds"

LIB = pya.Library.library_by_name("SG13_dev")
if LIB is None:
    sys.stderr.write("error: the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)\n")
    sys.exit(1)

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("erita_ptat")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "EmWind": (33, 0),
}
L = {k: ly.layer(*v) for k, v in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# every wire drawn here, by layer and net: the script refuses to write a layout with a short
drawn = {}


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(box)
    if net is not None:
        drawn.setdefault(layer, []).append((box, net))


def hwire(layer, x1, x2, y, w, net):
    rect(layer, x1, y - w / 2, x2, y + w / 2, net)


def vwire(layer, x, y1, y2, w, net):
    rect(layer, x - w / 2, y1, x + w / 2, y2, net)


def via(x, y, lo, hi, net):
    """A stack of vias from metal lo to hi (1..5) with 0.4 um pads: 0.105 um around the 0.19 um via."""
    for m in range(lo, hi + 1):
        rect(METALS[m - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    for m in range(lo, hi):
        rect(VIAS[m - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(name, params, x, y):
    pid = LIB.layout().pcell_id(name)
    cell = ly.cell(ly.add_pcell_variant(LIB, pid, params))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# every npn13G2 unit drawn, with its terminal nets: written out beside the GDS (model/gradient.py)
NPN_UNITS = []


def npn(unit, c, b, e, x, y):
    """An npn13G2 unit of the kit's PCell at (x, y), recorded with its collector, base and emitter nets."""
    cell = pcell("npn13G2", NPN, x, y)
    NPN_UNITS.append((unit, c, b, e, cell, pya.DTrans(x, y)))
    return cell


def write_npn_positions(path):
    """Each npn13G2 unit's nets and the centre of its drawn emitter window (um), as CSV; every
    npn13G2 instance in the cell must be one of the recorded units."""
    placed = [i for i in top.each_inst() if i.cell.name.lower().startswith("npn13g2")]
    if len(placed) != len(NPN_UNITS):
        sys.stderr.write("error: %d npn13G2 instances drawn, %d recorded\n" % (len(placed), len(NPN_UNITS)))
        sys.exit(1)
    with open(path, "w") as f:
        f.write("# npn13G2 units of erita_ptat as drawn: nets and emitter-window centre (um), from layout/erita_ptat.py\n")
        f.write("unit,collector,base,emitter,x_um,y_um\n")
        for unit, c, b, e, cell, trans in NPN_UNITS:
            win = pya.Region(cell.begin_shapes_rec(L["EmWind"]))
            if win.is_empty():
                sys.stderr.write("error: npn13G2 unit %s has no emitter window\n" % unit)
                sys.exit(1)
            centre = trans * win.bbox().to_dtype(ly.dbu).center()
            f.write("%s,%s,%s,%s,%.3f,%.3f\n" % (unit, c, b, e, centre.x, centre.y))


def poly_contact(x, y, net, lo_stack=1, hi_stack=1):
    """A contact on a poly pad at (x, y): 0.16 um cut, poly and Metal1 0.4 um around it."""
    rect("GatPoly", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    if hi_stack > 1:
        via(x, y, 1, hi_stack, net)


def tie(x, y, w, h, net, well=False):
    """A substrate (p+) or n-well (n+) tie strip: contacts every 0.5 um along its middle, Metal1 over them."""
    rect("Activ", x, y, x + w, y + h)
    if not well:
        rect("pSD", x - 0.1, y - 0.1, x + w + 0.1, y + h + 0.1)
    along_x = w >= h
    n = int(((w if along_x else h) - 0.56) / 0.5) + 1
    for k in range(n):
        cx = x + 0.28 + 0.5 * k if along_x else x + w / 2
        cy = y + h / 2 if along_x else y + 0.28 + 0.5 * k
        rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if along_x:
        rect("Metal1", x + 0.15, y + h / 2 - 0.25, x + w - 0.15, y + h / 2 + 0.25, net)
    else:
        rect("Metal1", x + w / 2 - 0.25, y + 0.15, x + w / 2 + 0.25, y + h - 0.15, net)


def label(layer, x, y, text):
    top.shapes(L[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


# ---- channel: one Metal2 track a net; each terminal's Metal3 line ends on its track ------------
TRACKS = ["VSS", "E8", "C8", "C1", "VB", "VC", "GA", "OUTB", "SA", "SB", "GF", "VP"]
TRACK_Y = {n: 54.0 + 0.7 * k for k, n in enumerate(TRACKS)}
track_x = {n: [] for n in TRACKS}


def drop(net, x, y):
    """Metal3 from a via stack at (x, y) to its net's track, with the via onto the track."""
    ty = TRACK_Y[net]
    vwire("Metal3", x, min(y, ty) - 0.15, max(y, ty) + 0.15, 0.3, net)
    via(x, ty, 2, 3, net)
    track_x[net].append(x)


# ================================================================================================
# Lower region: npn array (unit device in the centre of eight), summing diode, rppd, VN bus
# ================================================================================================
NPN = {"Nx": 1, "le": "0.9u", "we": "0.07u"}
AX = [16.0, 25.0, 34.0]          # 9 um pitch: 2.3 um between the devices' pSD rings
AY = [9.0, 20.0, 31.0]           # 11 um pitch: room for a C bus and the next row's B bus
B_OFF, C_OFF = -4.3, 4.85        # B bus below a row, C bus above it (Metal1, 0.5 um wide)
X_VB, X_C8L, X_E8L, X_C8R, X_E8R = 10.0, 11.0, 12.0, 38.0, 39.0   # trunks beside the array
X_GAP = (AX[1] + AX[2]) / 2      # Q1's collector and emitter leave in the gap, not over a Q8 unit

for i, yc in enumerate(AY):
    for j, xc in enumerate(AX):
        centre = (i == 1 and j == 1)
        if centre:
            npn("Q1", "C1", "VB", "VN", xc, yc)
        else:
            npn("Q8" + "ABCDEFGH"[3 * i + j - (1 if 3 * i + j > 4 else 0)], "C8", "VB", "E8", xc, yc)
        # base strap down to the row's B bus, collector strap up to its C bus
        rect("Metal1", xc - 0.3, yc + B_OFF, xc + 0.3, yc - 1.02, "VB")
        rect("Metal1", xc - 0.3, yc + 1.01, xc + 0.3, yc + C_OFF, "C1" if centre else "C8")
    # B bus: all bases on VB (row 1's runs on to the summing diode at x = 5)
    hwire("Metal1", 5.0 if i == 1 else X_VB - 0.2, AX[2] + 0.975, yc + B_OFF, 0.5, "VB")
    via(X_VB, yc + B_OFF, 1, 3, "VB")
    # C bus: C8 from trunk to trunk, but the middle row's centre is Q1's collector C1
    yC = yc + C_OFF
    if i == 1:
        hwire("Metal1", X_C8L - 0.2, AX[0] + 0.975, yC, 0.5, "C8")
        hwire("Metal1", AX[1] - 0.975, X_GAP + 0.2, yC, 0.5, "C1")
        hwire("Metal1", AX[2] - 0.975, X_C8R + 0.2, yC, 0.5, "C8")
        via(X_GAP, yC, 1, 3, "C1")
        drop("C1", X_GAP, yC)
    else:
        hwire("Metal1", X_C8L - 0.2, X_C8R + 0.2, yC, 0.5, "C8")
    via(X_C8L, yC, 1, 3, "C8")
    via(X_C8R, yC, 1, 3, "C8")
    # emitters on Metal2 through the device centres; the centre device's is VN, taken down on Metal3
    if i == 1:
        hwire("Metal2", X_E8L - 0.2, AX[0], yc, 0.4, "E8")
        hwire("Metal2", AX[2], X_E8R + 0.2, yc, 0.4, "E8")
        hwire("Metal2", AX[1] - 0.3, X_GAP + 0.2, yc, 0.4, "VN")
        via(X_GAP, yc, 2, 3, "VN")
    else:
        hwire("Metal2", X_E8L - 0.2, X_E8R + 0.2, yc, 0.4, "E8")
    via(X_E8L, yc, 2, 3, "E8")
    via(X_E8R, yc, 2, 3, "E8")

for x, net, y0 in [(X_VB, "VB", AY[0] + B_OFF), (X_C8L, "C8", AY[0] + C_OFF), (X_C8R, "C8", AY[0] + C_OFF),
                   (X_E8L, "E8", AY[0]), (X_E8R, "E8", AY[0])]:
    vwire("Metal3", x, y0 - 0.15, AY[2] + (B_OFF if net == "VB" else C_OFF if net == "C8" else 0.0), 0.3, net)
    drop(net, x, AY[2] + (B_OFF if net == "VB" else C_OFF if net == "C8" else 0.0))

# Q1's emitter (VN) down to the VN bus
VN_Y = 1.2
vwire("Metal3", X_GAP, VN_Y - 0.15, AY[1] + 0.15, 0.3, "VN")
via(X_GAP, VN_Y, 2, 3, "VN")

# summing diode QS (base and collector on VB, emitter on VN), left of the array
QX, QY = 5.0, AY[1]
npn("QS", "VB", "VB", "VN", QX, QY)
rect("Metal1", QX - 0.3, AY[1] + B_OFF, QX + 0.3, QY - 1.02, "VB")
rect("Metal1", QX + 0.6, QY - 1.26, QX + 0.9, QY + 1.25, "VB")       # base to collector
vwire("Metal2", QX, VN_Y, QY, 0.4, "VN")

# substrate ties around the npn devices (LU.b): a ring of ptap on three sides and one between
# the array and the resistor, all on VSS through Metal3 at x = 14
for (x, y, w, h) in [(0.0, 3.0, 41.0, 1.0), (0.0, 37.3, 41.0, 1.0), (0.0, 4.0, 1.0, 33.3), (40.0, 4.0, 1.0, 33.3)]:
    tie(x, y, w, h, "VSS")
for x in (0.5, 40.5):
    vwire("Metal1", x, 3.5, 37.8, 0.5, "VSS")
via(14.0, 37.8, 1, 3, "VSS")
drop("VSS", 14.0, 37.8)

# R: 109 kohm of rppd, w = 2 um, as one serpentine of the kit's PCell: 19 stripes of 41.775 um,
# 18 bends at 0.18 um poly space (the model's leff = 836 um, as the schematic's device), with a
# dummy stripe at each side tied to VSS at both ends.
RX, RY = 46.0, 5.0
pcell("rppd", {"w": "2u", "l": "41.775u", "b": "18", "ps": "0.18u"}, RX, RY)
# the first stripe's foot on VN, the last stripe's head on E8
via(RX + 1.0, RY - 0.28, 1, 2, "VN")
vwire("Metal2", RX + 1.0, VN_Y, RY - 0.28, 0.4, "VN")
hwire("Metal2", 2.0, RX + 1.2, VN_Y, 0.4, "VN")
xe, ye = RX + 40.24, RY + 46.285
via(xe, ye, 1, 3, "E8")
drop("E8", xe, ye)
r_top = RY + 45.995
for xd in (RX - 4.0, RX + 43.44):
    pcell("rppd", {"w": "2u", "l": "45.74u", "b": "0"}, xd, RY)
    via(xd + 1.0, RY - 0.28, 1, 2, "VSS")
    via(xd + 1.0, r_top, 1, 2, "VSS")
    vwire("Metal2", xd + 1.0, RY - 0.28, r_top, 0.4, "VSS")
    via(xd + 1.0, r_top, 2, 3, "VSS")
    drop("VSS", xd + 1.0, r_top)

# ================================================================================================
# Upper region: PMOS quad (ABBA columns), MF, NMOS cascodes and ND, RG, CC, start-up leg
# ================================================================================================
PY0 = 64.0                        # bottom of the devices above the channel
GA_BUS = 62.3                     # Metal2 bus joining the cascode gates

# ---- quad: each column is a cascode half (12/0.5, one finger) under its upper half (6/6);
# ---- columns A B B A, so each side's two halves share a centroid
QCOL = [(16.0, "D"), (25.0, "A"), (34.0, "B"), (43.0, "B"), (52.0, "A"), (61.0, "D")]
LH = 12.0                         # cascode height: one 12 um finger a half, as the schematic's fingers
UY = PY0 + LH + 1.6
VP_STRAP = UY + 7.3               # Metal1 strap on VP above the upper devices
for x0, side in QCOL:
    pcell("pmosHV", {"w": "12u", "l": "0.5u", "ng": "1"}, x0, PY0)
    pcell("pmosHV", {"w": "6u", "l": "6u", "ng": "1"}, x0, UY)
    # an n-well tie beside each cascode's foot (LU.a: 20 um), on a VP line in Metal2
    pcell("ntap1", {"w": "1u", "l": "1u"}, x0 + 2.0, PY0 + 1.0)
    via(x0 + 2.5, PY0 + 1.5, 1, 2, "VP")
    if side == "D":
        # dummy column (same devices, every terminal on VP): the A and B halves see the same
        # neighbours and well edge on both sides
        rect("GatPoly", x0 + 0.34, PY0 - 0.9, x0 + 0.84, PY0 - 0.18)
        poly_contact(x0 + 0.49, PY0 - 0.65, "VP")
        rect("Metal1", x0 + 0.07, PY0 - 0.85, x0 + 0.69, PY0 + 0.3, "VP")
        rect("Metal1", x0 + 0.07, PY0 + 5.8, x0 + 1.11, PY0 + 6.2, "VP")
        rect("Metal1", x0 + 0.07, PY0 + LH - 0.1, x0 + 0.23, PY0 + LH + 0.75, "VP")
        rect("Metal1", x0 + 0.07, PY0 + LH + 0.35, x0 + 7.4, PY0 + LH + 0.75, "VP")
        rect("Metal1", x0 + 6.45, PY0 + LH + 0.35, x0 + 6.61, UY + 0.1, "VP")
        rect("Metal1", x0 + 7.0, PY0 + LH + 0.35, x0 + 7.4, VP_STRAP, "VP")
        rect("GatPoly", x0 + 0.34, UY + 6.0, x0 + 6.34, UY + 6.9)
        poly_contact(x0 + 3.34, UY + 6.6, "VP")
        rect("Metal1", x0 + 3.14, UY + 6.6, x0 + 3.54, VP_STRAP, "VP")
        rect("Metal1", x0 + 0.07, UY + 5.9, x0 + 0.23, VP_STRAP + 0.2, "VP")
        continue
    s_net = "SA" if side == "A" else "SB"
    d_net = "GA" if side == "A" else "OUTB"
    # cascode gate: poly extended below, contact, down to the GA bus on Metal2
    rect("GatPoly", x0 + 0.34, PY0 - 0.9, x0 + 0.84, PY0 - 0.18)
    poly_contact(x0 + 0.49, PY0 - 0.65, "GA")
    via(x0 + 0.49, PY0 - 0.65, 1, 2, "GA")
    vwire("Metal2", x0 + 0.49, GA_BUS, PY0 - 0.65, 0.3, "GA")
    # cascode drain (right strip): a stack at mid-height, Metal3 down to its track
    rect("Metal1", x0 + 0.83, PY0 + LH / 2 - 0.2, x0 + 1.23, PY0 + LH / 2 + 0.2, d_net)
    via(x0 + 1.03, PY0 + LH / 2, 1, 3, d_net)
    drop(d_net, x0 + 1.03, PY0 + LH / 2)
    via(x0 + 3.34, GA_BUS, 2, 3, "GA")
    # cascode source (left strip) and the upper device's drain: one Metal1 strap (SA or SB)
    rect("Metal1", x0 + 0.07, PY0 + LH - 0.1, x0 + 0.23, PY0 + LH + 0.75, s_net)
    rect("Metal1", x0 + 0.07, PY0 + LH + 0.35, x0 + 6.61, PY0 + LH + 0.75, s_net)
    rect("Metal1", x0 + 6.45, PY0 + LH + 0.35, x0 + 6.61, UY + 0.1, s_net)
    via(x0 + 5.0, PY0 + LH + 0.55, 1, 3, s_net)
    drop(s_net, x0 + 5.0, PY0 + LH + 0.55)
    # upper gate: poly pad above, contact, Metal3 down to GA
    rect("GatPoly", x0 + 0.34, UY + 6.0, x0 + 6.34, UY + 6.9)
    poly_contact(x0 + 3.34, UY + 6.6, "GA")
    via(x0 + 3.34, UY + 6.6, 1, 3, "GA")
    drop("GA", x0 + 3.34, UY + 6.6)
    # upper source strip up to the VP strap; an n-well tie above it
    rect("Metal1", x0 + 0.07, UY + 5.9, x0 + 0.23, VP_STRAP + 0.2, "VP")
    pcell("ntap1", {"w": "1u", "l": "1u"}, x0 + 2.0, VP_STRAP + 0.9)
    rect("Metal1", x0 + 2.1, VP_STRAP, x0 + 2.9, VP_STRAP + 1.1, "VP")

hwire("Metal2", QCOL[1][0] + 0.3, QCOL[-2][0] + 3.6, GA_BUS, 0.3, "GA")
hwire("Metal2", 12.8, QCOL[-1][0] + 2.7, PY0 + 1.5, 0.3, "VP")

# ---- MF (gate GF, drain VC), in the quad's well
MFX = 70.0
pcell("pmosHV", {"w": "4u", "l": "2u", "ng": "1"}, MFX, PY0)
rect("GatPoly", MFX + 0.34, PY0 + 4.0, MFX + 2.34, PY0 + 4.9)
poly_contact(MFX + 1.34, PY0 + 4.6, "GF")
via(MFX + 1.34, PY0 + 4.6, 1, 3, "GF")
drop("GF", MFX + 1.34, PY0 + 4.6)
rect("Metal1", MFX + 0.07, PY0 + 3.9, MFX + 0.23, VP_STRAP + 0.2, "VP")
rect("Metal1", MFX + 2.33, PY0 - 1.3, MFX + 2.73, PY0 + 0.3, "VC")
via(MFX + 2.53, PY0 - 1.0, 1, 3, "VC")
drop("VC", MFX + 2.53, PY0 - 1.0)

# VP strap, its Metal3 line at x = 13 down to the track (and up to the start-up leg)
X_VP = 13.0
hwire("Metal1", X_VP - 0.2, MFX + 0.3, VP_STRAP, 0.4, "VP")
via(X_VP, VP_STRAP, 1, 3, "VP")
via(X_VP, PY0 + 1.5, 2, 3, "VP")
rect("NWell", 14.5, PY0 - 1.2, MFX + 4.5, VP_STRAP + 2.6)
rect("ThickGateOx", 14.5, PY0 - 1.2, MFX + 4.5, VP_STRAP + 2.6)

# ---- NMOS cascodes NA (C1 -> GA), NB (C8 -> OUTB) and the diode ND (VB -> VC), gates on VC
NX = 78.5
NMOS = [(NX, "C1", "GA"), (NX + 4.5, "C8", "OUTB"), (NX + 9.0, "VB", "VC")]
for x0, s, d in NMOS:
    pcell("nmosHV", {"w": "4u", "l": "2u", "ng": "1"}, x0, PY0)
    for xs, net in ((x0 + 0.15, s), (x0 + 2.53, d)):
        rect("Metal1", xs - 0.2, PY0 - 1.3, xs + 0.2, PY0 + 0.3, net)
        via(xs, PY0 - 1.0, 1, 3, net)
        drop(net, xs, PY0 - 1.0)
    rect("GatPoly", x0 + 0.34, PY0 + 4.0, x0 + 2.34, PY0 + 4.9)
    poly_contact(x0 + 1.34, PY0 + 4.6, "VC")
    via(x0 + 1.34, PY0 + 4.6, 1, 3, "VC")
    drop("VC", x0 + 1.34, PY0 + 4.6)
rect("ThickGateOx", NX - 0.3, PY0 - 0.6, NX + 12.0, PY0 + 4.6)
for xt in (NX - 2.2, NX + 12.5):           # substrate ties either side of the cascodes
    pcell("ptap1", {"w": "1u", "l": "1u"}, xt, PY0 + 1.5)
    via(xt + 0.5, PY0 + 2.0, 1, 3, "VSS")
    drop("VSS", xt + 0.5, PY0 + 2.0)

# ---- RG (OUTB -> GF), rppd 1 x 20 um, upright
RGX = 94.0
pcell("rppd", {"w": "1u", "l": "20u", "b": "0"}, RGX, PY0)
via(RGX + 0.5, PY0 - 0.28, 1, 3, "OUTB")
drop("OUTB", RGX + 0.5, PY0 - 0.28)
via(RGX + 0.5, PY0 + 20.28, 1, 2, "GF")
hwire("Metal2", RGX + 0.5, RGX + 2.2, PY0 + 20.28, 0.4, "GF")
via(RGX + 2.0, PY0 + 20.28, 2, 3, "GF")
drop("GF", RGX + 2.0, PY0 + 20.28)

# ---- CC: cmim 31 x 31 um, bottom plate (Metal5) OUTB, top plate (TopMetal1) VP
CX, CY = 101.0, PY0
pcell("cmim", {"w": "31u", "l": "31u"}, CX, CY)
rect("Metal5", CX + 0.5, CY - 2.0, CX + 2.5, CY - 0.6, "OUTB")
via(CX + 1.5, CY - 1.5, 3, 5, "OUTB")
drop("OUTB", CX + 1.5, CY - 1.5)
rect("TopMetal1", CX + 30.0, CY + 6.0, CX + 36.0, CY + 8.0, "VP")
rect("Metal5", CX + 33.5, CY + 6.3, CX + 35.5, CY + 7.7, "VP")
rect("TopVia1", CX + 34.29, CY + 6.79, CX + 34.71, CY + 7.21)
via(CX + 34.5, CY + 7.0, 3, 5, "VP")
drop("VP", CX + 34.5, CY + 7.0)

# ---- start-up leg MS: 0.3/100 HV PMOS along the top, source VP (left), drain VC (right), gate VB
SX, SY = 38.0, 100.0
pcell("pmosHV", {"w": "0.3u", "l": "100u", "ng": "1"}, SX, SY)
XG = MFX + 5.5                     # between the quad's well and the cascodes' tie
rect("GatPoly", XG - 0.5, SY + 0.3, XG + 0.5, SY + 1.2)
poly_contact(XG, SY + 0.95, "VB")
via(XG, SY + 0.95, 1, 3, "VB")
drop("VB", XG, SY + 0.95)
rect("Metal1", X_VP - 0.2, SY - 0.05, SX + 0.23, SY + 0.35, "VP")
via(X_VP, SY + 0.15, 1, 3, "VP")
pcell("ntap1", {"w": "1u", "l": "1u"}, SX - 3.0, SY - 0.35)
vwire("Metal3", X_VP, TRACK_Y["VP"], SY + 0.3, 0.3, "VP")
via(X_VP, TRACK_Y["VP"], 2, 3, "VP")
track_x["VP"].append(X_VP)
xd = SX + 100.53
rect("Metal1", xd - 0.2, SY - 0.05, xd + 0.2, SY + 0.35, "VC")
via(xd, SY + 0.15, 1, 3, "VC")
drop("VC", xd, SY + 0.15)
for xt in (SX + 26.0, SX + 56.0, SX + 86.0):    # n-well ties along the leg (LU.a: 20 um)
    pcell("ntap1", {"w": "1u", "l": "1u"}, xt, SY - 2.2)
hwire("Metal1", SX - 2.9, SX + 87.0, SY - 1.7, 0.4, "VP")
rect("Metal1", SX - 2.9, SY - 1.7, SX - 2.1, SY + 0.35, "VP")
rect("NWell", SX - 3.8, SY - 2.9, SX + 101.3, SY + 1.3)
rect("ThickGateOx", SX - 3.8, SY - 2.9, SX + 101.3, SY + 1.3)

# ---- channel tracks; VP, VSS and VN run to the left edge for their pins
for net in TRACKS:
    xs = track_x[net]
    if not xs:
        continue
    x1 = 2.0 if net in ("VP", "VSS") else min(xs) - 0.2
    hwire("Metal2", x1, max(xs) + 0.2, TRACK_Y[net], 0.3, net)
for net, y in (("VP", TRACK_Y["VP"]), ("VSS", TRACK_Y["VSS"]), ("VN", VN_Y)):
    rect("Metal2.pin", 2.0, y - 0.15, 3.0, y + 0.15)
    label("Metal2.pin", 2.5, y, net)

# ---- no two nets may touch or come closer than the layer's space on what this script drew
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
shorts = []
for layer, items in drawn.items():
    nets = {}
    for box, net in items:
        nets.setdefault(net, pya.Region()).insert(pya.Box(*(int(round(v / ly.dbu)) for v in (box.left, box.bottom, box.right, box.top))))
    names = sorted(nets)
    for a in range(len(names)):
        ra = nets[names[a]].merged()
        grown = ra.sized(int(round(SPACE[layer] / ly.dbu)) - 1)
        for b in range(a + 1, len(names)):
            hit = grown & nets[names[b]]
            if not hit.is_empty():
                shorts.append("%s: %s and %s near %s" % (layer, names[a], names[b], hit.bbox().to_dtype(ly.dbu)))
if shorts:
    for s in shorts:
        sys.stderr.write("error: " + s + "\n")
    sys.exit(1)

ly.write(OUT)
write_npn_positions(OUT[:-4] + ".npn.csv" if OUT.endswith(".gds") else OUT + ".npn.csv")
print("wrote %s: %.1f x %.1f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
