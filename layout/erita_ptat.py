# erita_ptat layout: places the PTAT cell with the kit's PCells and draws its wiring (klayout -zz -r).
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/erita_ptat.py -rd out=GDS
# Floor plan (um): npn array on one centroid with dummies and ties, rppd beside it, VN bus below; a channel of M2 tracks,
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
TRACK_Y = {n: 56.0 + 0.7 * k for k, n in enumerate(TRACKS)}
C1_EXITS = []
track_x = {n: [] for n in TRACKS}


def drop(net, x, y):
    """Metal3 from a via stack at (x, y) to its net's track, with the via onto the track."""
    ty = TRACK_Y[net]
    vwire("Metal3", x, min(y, ty) - 0.15, max(y, ty) + 0.15, 0.3, net)
    via(x, ty, 2, 3, net)
    track_x[net].append(x)


# ================================================================================================
# Lower region: npn array on one centroid (Q1, QS and Q8 in a 5 x 4 core, a ring of dummies round
# it), substrate ties, rppd, VN bus
# ================================================================================================
NPN = {"Nx": 1, "le": "0.9u", "we": "0.07u"}
AX = [5.0 + 9.0 * j for j in range(7)]        # 9 um pitch: 2.3 um between pSD rings, three Metal3 lines
AY = [8.0, 16.0, 24.0, 33.0, 41.0, 49.0]      # 8 um pitch; 9 um at the centre for a substrate tie band
# The core, bottom row first: Q1 two units in the centre column, QS two units beside them, Q8 the
# other sixteen; point-symmetric about the array's centre (AX[3], between AY[2] and AY[3]), so each
# device's centroid is the array's and a linear gradient moves none of them against another.
CORE = ["88888",
        "8S188",
        "881S8",
        "88888"]
ROLE_NETS = {"8": ("C8", "VB", "E8"), "1": ("C1", "VB", "VN"), "S": ("VB", "VB", "VN"),
             "D": ("VSS", "VSS", "VSS")}
B_OFF, C_OFF = -2.0, 2.25        # B bus below the emitter, C bus above it (Metal1, 0.5 um), inside the unit
X_RL, X_RR = AX[0] - 4.5, AX[6] + 4.5                 # Metal1 of the tie ring's left and right strips
# trunks in the gaps beside the core's first and last columns (Metal3), mirrored about the centre
TRUNK_L = {"VB": AX[0] + 3.8, "C8": AX[0] + 4.5, "E8": AX[0] + 5.2}
TRUNK_R = {"E8": AX[5] + 3.8, "C8": AX[5] + 4.5, "VB": AX[5] + 5.2}
XC = AX[3]
VN_Y = 1.2


def role(i, j):
    return "D" if i in (0, len(AY) - 1) or j in (0, len(AX) - 1) else CORE[i - 1][j - 1]


def runs(i, k):
    """Runs (net, first column, last column) of terminal k (0 C, 2 E) along core row i."""
    out = []
    for j in range(1, len(AX) - 1):
        net = ROLE_NETS[role(i, j)][k]
        if out and out[-1][0] == net and out[-1][2] == j - 1:
            out[-1] = (net, out[-1][1], j)
        else:
            out.append((net, j, j))
    return out


counts = {}
for i, yc in enumerate(AY):
    for j, xc in enumerate(AX):
        r = role(i, j)
        c, b, e = ROLE_NETS[r]
        name = {"8": "Q8", "1": "Q1", "S": "QS", "D": "QD"}[r]
        counts[name] = counts.get(name, 0) + 1
        suffix = ("%02d" % counts[name]) if r == "D" else "ABCDEFGHIJKLMNOP"[counts[name] - 1]
        npn(name + suffix, c, b, e, xc, yc)
        # every unit alike: base strap down to its row's B bus, collector strap up to its C bus,
        # the emitter on the row's Metal2 line through the unit's centre
        rect("Metal1", xc - 0.3, yc + B_OFF, xc + 0.3, yc - 1.02, b)
        rect("Metal1", xc - 0.3, yc + 1.01, xc + 0.3, yc + C_OFF, c)
    if i in (0, len(AY) - 1):
        # dummy rows: B, C and E lines on VSS from one tie strip to the other
        for y in (yc + B_OFF, yc + C_OFF):
            hwire("Metal1", X_RL, X_RR, y, 0.5, "VSS")
        hwire("Metal2", X_RL - 0.2, X_RR + 0.2, yc, 0.4, "VSS")
        via(X_RL, yc, 1, 2, "VSS")
        via(X_RR, yc, 1, 2, "VSS")
        continue
    # dummy columns: their B, C and E stubs out to the tie strips
    for x_end, x_in in ((X_RL, AX[0] + 0.3), (X_RR, AX[-1] - 0.3)):
        for y in (yc + B_OFF, yc + C_OFF):
            hwire("Metal1", x_end, x_in, y, 0.5, "VSS")
        hwire("Metal2", x_end, x_in - 0.3 if x_in > x_end else x_in + 0.3, yc, 0.4, "VSS")
        via(x_end, yc, 1, 2, "VSS")
    # B bus: every core base on VB, from trunk to trunk
    hwire("Metal1", TRUNK_L["VB"] - 0.2, TRUNK_R["VB"] + 0.2, yc + B_OFF, 0.5, "VB")
    via(TRUNK_L["VB"], yc + B_OFF, 1, 3, "VB")
    via(TRUNK_R["VB"], yc + B_OFF, 1, 3, "VB")
    # C bus and E line in runs of one net; C8 and E8 runs end on the trunks, the others in a gap
    for k, layer, y, w, half in ((0, "Metal1", yc + C_OFF, 0.5, 0.975), (2, "Metal2", yc, 0.4, 0.3)):
        for net, ja, jb in runs(i, k):
            x1, x2 = AX[ja] - half, AX[jb] + half
            if net in ("C8", "E8"):
                if ja == 1:
                    x1 = TRUNK_L[net] - 0.2
                    via(TRUNK_L[net], y, 1 if k == 0 else 2, 3, net)
                if jb == len(AX) - 2:
                    x2 = TRUNK_R[net] + 0.2
                    via(TRUNK_R[net], y, 1 if k == 0 else 2, 3, net)
            elif net == "VB":
                # QS's collector: a Metal3 jumper in the gap on the outer side, down to the B bus
                xg = AX[ja] - 4.5 if AX[ja] < XC else AX[ja] + 4.5
                x1, x2 = min(x1, xg - 0.2), max(x2, xg + 0.2)
                via(xg, y, 1, 3, "VB")
                via(xg, yc + B_OFF, 1, 3, "VB")
                vwire("Metal3", xg, yc + B_OFF, y, 0.3, "VB")
            elif net == "VN":
                # Q1 and QS emitters: down to the VN bus on Metal3 in the gap between the two units
                xg = XC - 4.85 if yc < (AY[2] + AY[3]) / 2 else XC + 4.85
                via(xg, y, 2, 3, "VN")
                vwire("Metal3", xg, VN_Y - 0.15, y + 0.15, 0.3, "VN")
                via(xg, VN_Y, 2, 3, "VN")
            elif net == "C1":
                xg = XC - 4.15 if yc < (AY[2] + AY[3]) / 2 else XC + 4.15
                x1, x2 = min(x1, xg - 0.2), max(x2, xg + 0.2)
                C1_EXITS.append((xg, y))
            hwire(layer, x1, x2, y, w, net)

# Q1's collectors (C1): up to their track on Metal3 from the gaps beside the centre column
for xg, y in C1_EXITS:
    via(xg, y, 1, 3, "C1")
    drop("C1", xg, y)

# the trunks up to the channel
for trunks in (TRUNK_L, TRUNK_R):
    for net, x in trunks.items():
        y0 = AY[1] + (B_OFF if net == "VB" else C_OFF if net == "C8" else 0.0)
        y1 = AY[-2] + (B_OFF if net == "VB" else C_OFF if net == "C8" else 0.0)
        vwire("Metal3", x, y0 - 0.15, y1, 0.3, net)
        drop(net, x, y1)

# substrate ties (LU.b): a ring of contacted p+ strips round the array and a band across its centre
# between the two middle rows, all on VSS
Y_RB, Y_RT = AY[0] - 5.0, AY[-1] + 4.43               # bottom and top strips (1 um)
Y_BAND = AY[2] + 4.725           # the band's pSD 0.345 um from both rows' pSD rings (pSD.b: 0.31)
for (x, y, w, h) in [(X_RL - 0.5, Y_RB, X_RR - X_RL + 1.0, 1.0), (X_RL - 0.5, Y_RT, X_RR - X_RL + 1.0, 1.0),
                     (X_RL - 0.5, Y_RB + 1.0, 1.0, Y_RT - Y_RB - 1.0), (X_RR - 0.5, Y_RB + 1.0, 1.0, Y_RT - Y_RB - 1.0),
                     (X_RL + 0.5, Y_BAND - 0.5, X_RR - X_RL - 1.0, 1.0)]:
    tie(x, y, w, h, "VSS")
for x in (X_RL, X_RR):
    vwire("Metal1", x, Y_RB + 0.5, Y_RT + 0.5, 0.5, "VSS")
hwire("Metal1", X_RL, X_RR, Y_BAND, 0.5, "VSS")
via(AX[1], Y_RT + 0.5, 1, 3, "VSS")
drop("VSS", AX[1], Y_RT + 0.5)

# R: 109 kohm of rppd, w = 2 um, as one serpentine of the kit's PCell: 19 stripes of 41.775 um,
# 18 bends at 0.18 um poly space (the model's leff = 836 um, as the schematic's device), with a
# dummy stripe at each side tied to VSS at both ends; right of the array.
RX, RY = X_RR + 6.5, 5.0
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
PY0 = TRACK_Y["VSS"] + 10.0      # bottom of the devices above the channel
GA_BUS = PY0 - 1.7               # Metal2 bus joining the cascode gates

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
SX, SY = 38.0, PY0 + 36.0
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
