# Stage-1 MDAC (mdac1 with its ota and cmfb, k=1) drawn from the kit's PCells.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mdac1.py
# Floorplan, bottom to top: CMFB and Miller capacitors, resistors, nMOS row, channel N, channel P,
# pMOS row, the Cs/Cf array; the n half mirrors the p half about the array's axis. Each device
# terminal reaches its net's Metal4 track in the channel beside its row by a Metal3 stub;
# capacitors, resistors and links between the two channels are Metal5 spines.
import os
import pya

OUT = os.environ.get("MDAC1_GDS", "build/layout/mdac1.gds")

# ---- sizes (um) --------------------------------------------------------------------------------
# name: (type, drain, gate, source, well, w, l, drawn fingers); drawn in units of 2 fingers
# or of UNIT_NG
MOS = {
    # ota k=1
    "M0": ("p", "tail", "VBP", "VDD", "VDD", 40, 0.5, 8),    # tail, 100 uA
    "M1": ("p", "d1", "SN", "tail", "tail", 40, 0.5, 8),     # input pair, bulk on the tail
    "M2": ("p", "d2", "SP", "tail", "tail", 40, 0.5, 8),
    "M3": ("n", "d1", "LGG", "VSS", "", 8, 1, 4),            # first-stage loads
    "M4": ("n", "d2", "LGG", "VSS", "", 8, 1, 4),
    "M5": ("n", "OUTP", "d1", "VSS", "", 33, 1, 15),         # second-stage drivers
    "M6": ("n", "OUTN", "d2", "VSS", "", 33, 1, 15),
    "M5C": ("n", "OUTP", "CMG", "VSS", "", 6.8, 0.5, 2),     # CM control
    "M6C": ("n", "OUTN", "CMG", "VSS", "", 6.8, 0.5, 2),
    "M7": ("p", "OUTP", "VBP", "VDD", "VDD", 105, 0.5, 8),   # output sources
    "M8": ("p", "OUTN", "VBP", "VDD", "VDD", 105, 0.5, 8),
    "MRS": ("n", "d1", "RST", "d2", "", 4, 0.13, 2),         # first-stage reset, one finger a side
    # cmfb k=1
    "MTP1": ("n", "OUTP", "P2", "tp", "", 0.3, 0.13, 1),
    "MTP2": ("p", "OUTP", "P1", "tp", "tp", 1, 0.13, 1),     # well on tp
    "MTN1": ("n", "OUTN", "P2", "tn", "", 0.3, 0.13, 1),
    "MTN2": ("p", "OUTN", "P1", "tn", "tn", 1, 0.13, 1),
    "MB": ("n", "CMD", "P2", "rb", "", 0.3, 0.13, 1),
    "MRP": ("p", "tp", "P2", "VCMO", "VCMO", 2, 0.13, 1),    # well on VCMO
    "MRN": ("p", "tn", "P2", "VCMO", "VCMO", 2, 0.13, 1),
    "MRB": ("n", "rb", "P1", "VBN", "", 0.5, 0.13, 1),
    # mdac1 switches; single-finger schematic devices drawn as 2 fingers
    "MSP": ("n", "SP", "P1E", "VCMI", "", 4, 0.13, 2),
    "MSN": ("n", "SN", "P1E", "VCMI", "", 4, 0.13, 2),
    "MFP": ("p", "FP", "P2", "VCMO", "VCMO", 8, 0.13, 2),
    "MFN": ("p", "FN", "P2", "VCMO", "VCMO", 8, 0.13, 2),
    "MGP1": ("n", "FP", "P2", "FBP", "", 6, 0.13, 2),       # FBP/FBN: tied to the outputs
    "MGP2": ("p", "FP", "P1", "FBP", "FP", 12, 0.13, 2),     # in stage1, a loop break here
    "MGN1": ("n", "FN", "P2", "FBN", "", 6, 0.13, 2),
    "MGN2": ("p", "FN", "P1", "FBN", "FN", 12, 0.13, 2),
    "MOS": ("p", "OUTP", "P2", "OUTN", "VDD", 4, 0.13, 2),    # one finger beside each output
    "MBP1": ("n", "BBP", "P1", "BPP", "", 6, 0.13, 2),
    "MBP2": ("p", "BBP", "P2", "BPP", "BBP", 12, 0.13, 2),
    "MBN1": ("n", "BBN", "P1", "BPN", "", 6, 0.13, 2),
    "MBN2": ("p", "BBN", "P2", "BPN", "BBN", 12, 0.13, 2),
    # sub-DAC: reference switches, and the p-n shorts with their pMOS in a well on one plate
    "MAP": ("p", "BPP", "SAPB", "VREFP", "VDD", 16, 0.13, 4),
    "MAN": ("n", "BPN", "SAP", "VREFN", "", 8, 0.13, 2),
    "MBNP": ("n", "BBP", "SBN", "VREFN", "", 8, 0.13, 2),
    "MBNN": ("p", "BBN", "SBNB", "VREFP", "VDD", 16, 0.13, 4),
    "MA0": ("n", "BPP", "SA0", "BPN", "", 12, 0.13, 4),
    "MA0P": ("p", "BPP", "SA0B", "BPN", "BPN", 24, 0.13, 8),
    "MB0": ("n", "BBP", "SB0", "BBN", "", 12, 0.13, 4),
    "MB0P": ("p", "BBP", "SB0B", "BBN", "BBP", 24, 0.13, 8),
    "MI1N": ("n", "SAPB", "SAP", "VSS", "", 1, 0.13, 1),
    "MI1P": ("p", "SAPB", "SAP", "VDD", "VDD", 2, 0.13, 1),
    "MI2N": ("n", "SBNB", "SBN", "VSS", "", 1, 0.13, 1),
    "MI2P": ("p", "SBNB", "SBN", "VDD", "VDD", 2, 0.13, 1),
    "MI3N": ("n", "SA0B", "SA0", "VSS", "", 1.5, 0.13, 1),
    "MI3P": ("p", "SA0B", "SA0", "VDD", "VDD", 3, 0.13, 1),
    "MI4N": ("n", "SB0B", "SB0", "VSS", "", 1.5, 0.13, 1),
    "MI4P": ("p", "SB0B", "SB0", "VDD", "VDD", 3, 0.13, 1),
}
UNIT_NG = {"MOS": 1, "MRS": 1, "M5": 3, "M6": 3}
# units drawn this wide, drain and source stubs at the two ends and the gate stub between them.
# MRS's drain and source stubs both run up to the d1/d2 tracks; side by side they added 10 fF
# between d1 and d2.
SPREAD = {"MRS": 2.6}
# capacitors: (top plate, bottom plate, side um, units); the array units are 0.2 pF
CU = 11.5                                     # 2 x 11.5 um squares: 0.40 pF, as one 16.3 um square
CAPS = {
    "CAP": ("SP", "BPP", CU, 2), "CBP": ("SP", "BBP", CU, 2), "CFP": ("SP", "FP", CU, 2),
    "CAN": ("SN", "BPN", CU, 2), "CBN": ("SN", "BBN", CU, 2), "CFN": ("SN", "FN", CU, 2),
    "CC1": ("c1", "OUTP", 13, 1), "CC2": ("c2", "OUTN", 13, 1),        # Miller, 0.26 pF
    "CSP": ("OUTP", "CMD", 6.3, 1), "CSN": ("OUTN", "CMD", 6.3, 1),    # CMFB sense, 60 fF
    "CRP": ("tp", "rb", 5.5, 1), "CRN": ("tn", "rb", 5.5, 1),          # CMFB refresh, 45 fF
}
# resistors: (kind, a, b, w, l)
RES = {
    "R1": ("rhigh", "d1", "LGD", 0.5, 110.29),   # 300 kohm CM sense
    "R2": ("rhigh", "d2", "LGD", 0.5, 110.29),
    "RC1": ("rppd", "d1", "c1", 1, 10),          # ~2.6 kohm zero
    "RC2": ("rppd", "d2", "c2", 1, 10),
}
# common-centroid assignment of the 3 x 2 active units of each half (column, row)
ARRAY = {"CAP": [(1, 1), (3, 2)], "CBP": [(2, 1), (2, 2)], "CFP": [(3, 1), (1, 2)],
         "CAN": [(6, 1), (4, 2)], "CBN": [(5, 1), (5, 2)], "CFN": [(4, 1), (6, 2)]}

# rows: the left half as wells (net, items), the centre, and the right half mirrored from the
# left (p and n devices exchanged, each mirrored well on its device's own well net). Items: a
# device's units (or a slice of them), a pair's units by pattern with a dummy at each end, a
# tap. Every pMOS group is a well of its own, 2 um from the next.
MIRROR = {"MBP2": "MBN2", "MB0P": "MA0P", "MFP": "MFN", "MGP2": "MGN2", "MI1P": "MI2P",
          "MI4P": "MI3P", "MAP": "MBNN", "MRP": "MRN", "MTP2": "MTN2", "M7": "M8", "MBP1": "MBN1",
          "MBNP": "MAN", "MB0": "MA0", "MI1N": "MI2N", "MI4N": "MI3N", "MRB": "MB", "MGP1": "MGN1",
          "MTP1": "MTN1", "MRS": "MRS", "M5C": "M6C", "M5": "M6", "MSP": "MSN", "M0": "M0",
          "MOS": "MOS"}
# The sub-DAC shorts are mirror images: Csb's (MB0, MB0P in a BBP well) in the p half and Csa's
# (MA0, MA0P in a BPN well) in the n half, so each half carries one of the two plate wells.
PLEFT = [("BBP", [("tap",), ("dev", "MBP2")]),
         ("BBP", [("tap",), ("dev", "MB0P")]),
         ("VCMO", [("tap",), ("dev", "MFP"), ("dev", "MRP")]),
         ("tp", [("tap",), ("dev", "MTP2")]),
         ("FP", [("tap",), ("dev", "MGP2")]),
         ("VDD", [("tap",), ("dev", "MI1P"), ("dev", "MI4P"), ("dev", "MAP"), ("dev", "M7"), ("tap",),
                  ("dev", "M0", 0, 2), ("dev", "MOS", 0, 1), ("tap",)])]
PCENTRE = ("tail", [("tap",), ("pair", "M1", "M2", "ABBABAAB"), ("tap",)])
# MRS sits next to the loads, where the d1 and d2 tracks meet anyway, a tap away from MSP
NLEFT = [("", [("tap",), ("dev", "MBP1"), ("dev", "MBNP"), ("dev", "MB0"), ("dev", "MI1N"),
               ("dev", "MI4N"), ("dev", "MRB"), ("dev", "MGP1"), ("dev", "MTP1"), ("tap",),
               ("dev", "M5C"), ("dev", "M5"), ("tap",), ("dev", "MSP"), ("tap",), ("dev", "MRS", 0, 1)])]
NCENTRE = ("", [("pair", "M3", "M4", "ABBA")])


def mirrored(left, centre):
    def item(it):
        if it[0] != "dev":
            return it
        n = len(units_of(it[1]))
        if len(it) > 2:                       # a slice of a device shared by both halves
            return ("dev", MIRROR[it[1]], n - it[3], n - it[2], "swap")
        return ("dev", MIRROR[it[1]])
    right = []
    for net, items in reversed(left):
        devices = [it[1] for it in items if it[0] == "dev"]
        assert all(MOS[d][4] == net for d in devices), (net, devices)
        right.append((MOS[MIRROR[devices[0]]][4], [item(it) for it in reversed(items)]))
    return left + [centre] + right


# the input pair's gates: Metal4 buses above the pMOS row, fed by the array's spines
BUS = {"SP": 0.5, "SN": 1.3}                  # height above the pair's gate bars
# channel tracks from the row outwards. Each p net sits beside its n net, and each such pair
# between two AC grounds (NET~k: a shield track of NET, joined at the left end), so both halves
# see the same load; the summing nodes and the outputs between shields, clocks at the far side.
# LGG and LGD (the loads' gate and the sense resistors' midpoint, one node in stage1) lie next
# to the nMOS row, shielded: their capacitance slows the first stage's common-mode loop, and
# coupled to CMD/CMG they close a positive common-mode loop. RST stays there too, far from SP/SN.
PTRACKS = ["VDD", "P1", "P2", "SAP", "SBN", "SAPB", "SBNB", "SB0", "SA0", "SB0B", "SA0B", "VREFP",
           "BPP", "BPN", "BBP", "BBN", "VCMO", "tp", "tn", "VCMO~1", "FP", "FN", "VDD~1", "FBP",
           "OUTP", "OUTN", "FBN", "VDD~2", "tail", "VBP", "d1", "d2", "VDD~3"]
NTRACKS = ["LGG", "LGD", "VSS", "RST", "P2", "P1", "P1E", "SAN", "SBP", "SB0", "SA0", "SAP", "SBN",
           "SB0B", "SA0B", "SAPB", "SBNB", "VREFN", "BPP", "BPN", "BBP", "BBN", "VBN", "tp", "tn",
           "VSS~1", "FP", "FN", "VSS~2", "FBP", "OUTP", "OUTN", "FBN", "VSS~3", "c1", "c2", "rb",
           "CMD", "CMG", "VSS~4", "d1", "d2", "VCMI", "VSS~6", "SP", "SN", "VSS~5"]
PAIRS = [("FBP", "FBN"), ("BPP", "BPN"), ("BBP", "BBN"), ("tp", "tn"), ("FP", "FN"), ("OUTP", "OUTN"),
         ("d1", "d2"), ("c1", "c2"), ("SP", "SN"), ("SAP", "SBN"), ("SAPB", "SBNB"), ("SB0", "SA0"),
         ("SB0B", "SA0B")]
WIDE = {"VDD": 1.0, "VSS": 1.0}               # supply tracks; others 0.3
# extra space each side: the first-stage outputs' load, and little coupling across the CMD/CMG
# loop break (2 fF, against 10 fF as neighbours)
SPACE = {"d1": 0.6, "d2": 0.6, "CMD": 0.6, "CMG": 0.6}
PORTS = ("VDD VSS BPP BPN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P2 SAP SAN SA0 SBP SBN SB0 "
         "FBP FBN RST CMD CMG LGD LGG")
PROBES = ["SP", "SN"]                         # inner nets the benches read

# ---- layout and layers -------------------------------------------------------------------------
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("mdac1")
lay = lambda n, d=0: ly.layer(n, d)
MET = {1: lay(8), 2: lay(10), 3: lay(30), 4: lay(50), 5: lay(67)}
VIA = {1: lay(19), 2: lay(29), 3: lay(49), 4: lay(66)}
CONT, POLY, NWELL = lay(6), lay(5), lay(31)
TV1, TM1, TV2, TM2 = lay(125), lay(126), lay(133), lay(134)


def um(v):
    return int(round(v * 200)) * 5          # 5 nm grid


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def cut(layer, x, y, s=0.19):
    rect(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def pcell(name, params, trans):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return cell


def shapes(cell, layer):
    return [s.shape().bbox().transformed(s.trans()).to_dtype(ly.dbu) for s in cell.begin_shapes_rec(layer)
            if not s.shape().is_text()]


# terminals: net -> [(kind, x, y)]; kind "m3" is a stub top/bottom end, "m5" a spine end
pterm, nterm, spines, bus = {}, {}, [], {}


# ---- transistors -------------------------------------------------------------------------------
def unit(x0, y0, sy, kind, w, l, ng, d, g, s, name=None, swapped=False):
    """One PCell of ng fingers at x0; sy=+1 (pMOS, row above) or -1 (nMOS, mirrored below).
    Source bar below the active area, drain bar across it, gate bar beyond it, all Metal2;
    Metal3 stubs of drain, source and gate at 0.12, 0.58, 1.04 um from the unit's left edge (the
    source stub between the other two: no drain-gate coupling along the stubs), or as SPREAD
    says (a swapped copy with its ends exchanged, so it mirrors the original). Returns its width."""
    t = pya.Trans(0, sy < 0, um(x0), um(y0))
    cell = pcell("nmos" if kind == "n" else "pmos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, t)
    wf = w / ng
    strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes(cell, MET[1])
                     if abs(b.height() - wf) < 0.01})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes(cell, POLY)})
    aw = max(b.right for b in shapes(cell, lay(1)))
    fw = max(aw, SPREAD.get(name, 1.2))
    R = lambda layer, a, b, c, e: rect(layer, x0 + a, y0 + sy * b, x0 + c, y0 + sy * e)
    for i, (a, b) in enumerate(strips):
        c = (a + b) / 2
        if i % 2 == 0:                       # source strips: extended beyond the active area
            R(MET[1], a, -0.6, b, 0)
            R(MET[1], c - 0.13, -0.6, c + 0.13, -0.3)
            R(VIA[1], c - 0.095, -0.545, c + 0.095, -0.355)
        else:
            R(MET[1], c - 0.13, wf / 2 - 0.2, c + 0.13, wf / 2 + 0.2)      # 0.09 um2 on 0.3 um fingers
            R(VIA[1], c - 0.095, wf / 2 - 0.095, c + 0.095, wf / 2 + 0.095)
    R(MET[2], 0, -0.6, fw, -0.3)
    R(MET[2], 0, wf / 2 - 0.15, fw, wf / 2 + 0.15)
    gx1, gx2 = gates[0][0] - 0.1, gates[-1][1] + 0.1
    R(POLY, gx1, wf + 0.1, gx2, wf + 0.6)
    R(MET[1], gx1, wf + 0.27, gx2, wf + 0.53)
    for a, b in gates:
        c = (a + b) / 2
        R(CONT, c - 0.08, wf + 0.32, c + 0.08, wf + 0.48)
    c = (gates[0][0] + gates[0][1]) / 2
    R(MET[1], c - 0.15, wf + 0.25, c + 0.15, wf + 0.55)
    R(VIA[1], c - 0.095, wf + 0.305, c + 0.095, wf + 0.495)
    R(MET[2], 0, wf + 0.25, fw, wf + 0.55)
    terms = pterm if sy > 0 else nterm
    stubs = ((d, 0.12, wf / 2), (s, 0.58, -0.45), (g, 1.04, wf + 0.4))
    if name in SPREAD:
        ends = (fw - 0.12, 0.12) if swapped else (0.12, fw - 0.12)
        stubs = ((d, ends[0], wf / 2), (s, ends[1], -0.45), (g, fw / 2, wf + 0.4))
    for net, xs, ys in stubs:
        if net in BUS and net == g and sy > 0:
            bus.setdefault(net, []).append((x0 + xs, y0 + ys))
        else:
            terms.setdefault(net, []).append(("m3", x0 + xs, y0 + sy * ys))
    return fw


def tap(x0, y0, sy, net):
    t = pya.Trans(0, sy < 0, um(x0), um(y0))
    pcell("ntap1" if sy > 0 else "ptap1", {"w": "1u", "l": "1u"}, t)
    R = lambda layer, a, b, c, e: rect(layer, x0 + a, y0 + sy * b, x0 + c, y0 + sy * e)
    R(VIA[1], 0.405, 0.205, 0.595, 0.395)
    R(MET[2], 0.3, 0.1, 0.7, 0.9)
    (pterm if sy > 0 else nterm).setdefault(net, []).append(("m3", x0 + 0.5, y0 + sy * 0.7))
    return 1.0


def units_of(name):
    kind, d, g, s, well, w, l, nf = MOS[name]
    ng = UNIT_NG.get(name, min(nf, 2))
    return [(kind, w * ng / nf, l, ng, d, g, s, name, False)] * (nf // ng)


def row(groups, y0, sy, x0):
    """Place a row from x0; returns the wells as (net, x1, x2), its end and its height."""
    x, wells, hmax = x0, [], 0.0
    apart = lambda a, b: sy > 0 or groups[a][0] != groups[b][0]
    for gi, (net, items) in enumerate(groups):
        if gi and apart(gi - 1, gi):
            x += 2.0                          # separate wells
        start = x - 0.35
        for item in items:
            if item[0] == "tap":
                x += tap(x, y0, sy, net or "VSS") + 0.8
                continue
            if item[0] == "dev":
                us = units_of(item[1])
                us = us[item[2]:item[3]] if len(item) > 2 else us
                if len(item) > 4:             # mirrored copy: drain and source exchanged
                    us = [(k, w, l, ng, s, g, d, n, True) for k, w, l, ng, d, g, s, n, _ in us]
            else:                             # pair with a dummy at each end, all on its source net
                a, b = units_of(item[1]), units_of(item[2])
                dn = MOS[item[1]][3]
                dummy = a[0][:4] + (dn, dn, dn, None, False)
                ia, ib = iter(a), iter(b)
                us = [dummy] + [next(ia) if c == "A" else next(ib) for c in item[3]] + [dummy]
            for u in us:
                x += unit(x, y0, sy, *u) + 0.7       # pSD 0.31 apart
                hmax = max(hmax, u[1] / u[3])
        if gi + 1 == len(groups) or apart(gi, gi + 1):
            wells.append((net, start, x - 0.7 + 0.35))
    return wells, x - 0.7, hmax + 0.6


def centred_row(groups, y0, sy, xc):
    """Place a row so that its middle falls on xc (a dry run first measures it)."""
    global top
    keep, saved = top, (dict(pterm), dict(nterm), dict(bus))
    top = ly.create_cell("dry")
    _, end, _ = row(groups, y0, sy, 0.0)
    ly.delete_cell(top.cell_index())
    top = keep
    for store, old in zip((pterm, nterm, bus), saved):
        store.clear()
        store.update(old)
    return row(groups, y0, sy, xc - end / 2)


# ---- rows and channels -------------------------------------------------------------------------
PITCH = 0.6
def tracks(names, y_start, direction):
    ys, y = {}, y_start
    for n in names:
        h = WIDE.get(n, 0.3)
        y += direction * (h / 2 + SPACE.get(n, 0))
        ys[n] = y
        y += direction * (h / 2 + PITCH - 0.3 + SPACE.get(n, 0))
    return ys, y


ntrack_y, y_low = tracks(NTRACKS[::-1], -0.4, -1)
ptrack_y, y_high = tracks(PTRACKS[::-1], 0.4, +1)
YP = y_high + 0.5 + 0.6                       # pMOS unit origins (source bars 0.6 below)
YN = y_low - 0.5 - 0.6
LEFT, RIGHT = ("CC1", "CSP", "CRP"), ("CC2", "CSN", "CRN")   # single capacitors below; mirror pairs
P = 13.4                                      # array pitch: 12.7 um of Metal5 plate and 0.7 um gap
XC = 25.0                                     # array column 0
XM = XC + (7 * P + CU) / 2                    # the axis of the p and n halves
pwells, pwidth, ph = centred_row(mirrored(PLEFT, PCENTRE), YP, +1, XM)
_, nwidth, nh = centred_row(mirrored(NLEFT, NCENTRE), YN, -1, XM)
for net, x1, x2 in pwells:                     # wells cover the PCells' own and the taps
    rect(NWELL, x1, YP - 0.4, x2, YP + ph - 0.2)

# ---- capacitors --------------------------------------------------------------------------------
YC = YP + ph + 3.0                            # array row 0


def cmim(x, y, side):
    pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, pya.Trans(um(x), um(y)))


def spine(net, x, y):
    """A Metal5 spine from (x, y) to the net's track in the nearer channel."""
    spines.append((net, x, y))


active = {pos: name for name, ps in ARRAY.items() for pos in ps}
for c in range(8):
    for r in range(4):
        x, y = XC + c * P, YC + r * P
        cmim(x, y, CU)
        if (c, r) in active:                  # bottom plate: Via4 down to a Metal4 line that leaves below
            net = CAPS[active[(c, r)]][1]
            xl = x + (3.0 if (r == 1) == (c < 4) else 8.5)      # mirrored between the halves
            for k in range(3):
                cut(VIA[4], xl, y + 4.0 + 1.5 * k)
            rect(MET[4], xl - 0.3, YC - 1.8, xl + 0.3, y + 7.3)
            cut(VIA[4], xl, YC - 1.5)
            rect(MET[5], xl - 0.3, YC - 1.8, xl + 0.3, YC - 1.2)
            spine(net, xl, YC - 1.8)
ring = [(c, 0) for c in range(8)] + [(7, r) for r in (1, 2, 3)] + [(c, 3) for c in range(6, -1, -1)] \
    + [(0, 2), (0, 1)]
def bridge(a, b, layer_sets):
    """Join neighbouring units a, b on Metal5 (across the gap) and TopMetal1 (mid band)."""
    (c1, r1), (c2, r2) = sorted([a, b])
    x1, y1 = XC + c1 * P, YC + r1 * P
    if r1 == r2:
        if "m5" in layer_sets:
            rect(MET[5], x1 + CU + 0.6, y1 - 0.6, x1 + P - 0.6, y1 + CU + 0.6)
        rect(TM1, x1 + CU - 0.08, y1 + 4.0, x1 + P + 0.08, y1 + 7.5)
        if "tv1" in layer_sets:
            cut(TV1, x1 + (CU + P) / 2, y1 + 5.75, 0.42)
    else:
        if "m5" in layer_sets:
            rect(MET[5], x1 - 0.6, y1 + CU + 0.6, x1 + CU + 0.6, y1 + P - 0.6)
        rect(TM1, x1 + 4.0, y1 + CU - 0.08, x1 + 7.5, y1 + P + 0.08)


for a, b in zip(ring, ring[1:]):              # dummy ring: both plates joined, on VSS
    bridge(a, b, {"m5", "tv1"})
spine("VSS", XC + 6.0, YC - 0.6)
for half, cols, xe in (("SP", (1, 2, 3), 3), ("SN", (4, 5, 6), 4)):
    for c in cols:                            # top plates of a half joined on TopMetal1
        bridge((c, 1), (c, 2), set())
        if c != cols[-1]:
            bridge((c, 1), (c + 1, 1), set())
            bridge((c, 2), (c + 1, 2), set())
    xm = XC + xe * P + CU / 2                 # out over the ring on TopMetal2, down to Metal5
    rect(TM2, xm - 1.0, YC - 4.6, xm + 1.0, YC + P + 4.0)
    cut(TV2, xm, YC + P + 3.0, 0.9)
    cut(TV2, xm, YC - 3.4, 0.9)
    rect(TM1, xm - 1.5, YC - 4.6, xm + 1.5, YC - 1.8)
    cut(TV1, xm, YC - 2.6, 0.42)
    rect(MET[5], xm - 0.5, YC - 3.1, xm + 0.5, YC - 2.1)
    spine(half, xm, YC - 3.1)

# input-pair gate buses: stubs up from the gate bars, the array's spine drops onto the bus
for net, pts in bus.items():
    yb = YP + MOS["M1"][5] / MOS["M1"][7] + 0.55 + BUS[net]
    xm = next(sx for n, sx, _ in spines if n == net)
    for xs, ys in pts:
        cut(VIA[2], xs, ys)
        rect(MET[3], xs - 0.12, ys - 0.15, xs + 0.12, yb + 0.15)
        cut(VIA[3], xs, yb)
    xs = [p[0] for p in pts] + [xm]
    rect(MET[4], min(xs) - 0.3, yb - 0.15, max(xs) + 0.3, yb + 0.15)
    cut(VIA[4], xm, yb)

# ---- resistors, below the nMOS row, horizontal -------------------------------------------------
yr = YN - nh - 3.0
def stack(net, xt, yt):
    """Metal1 head up to a Metal5 spine."""
    for n in (1, 2, 3, 4):
        cut(VIA[n], xt, yt)
        rect(MET[n + 1], xt - 0.2, yt - 0.2, xt + 0.2, yt + 0.2)
    spine(net, xt, yt)


# R1/R2: two series segments each (one U), heads at the axis so that LGD and d1/d2 stay short;
# R2 is R1 turned about the axis. The outer head of each U is taken 1.3 um towards the axis.
kind, _, _, w, l = RES["R1"]
half = {"w": f"{w:g}u", "l": f"{l / 2:g}u", "b": 0, "NumberOfSegments": 2, "SegmentConnection": "Serial"}
for rot, sgn, dnet in ((1, -1, "d1"), (3, +1, "d2")):
    ox, oy = XM + sgn * 3.5, yr + (0 if sgn < 0 else 2.5)
    pcell(kind, half, pya.Trans(rot, False, um(ox), um(oy)))
    xh = ox - sgn * 0.28                      # heads 0.28 um past the bodies
    rect(MET[1], xh, yr + 0.12, xh - sgn * 1.5, yr + 0.38)
    stack(dnet, xh - sgn * 1.3, yr + 0.25)
    stack(RES["R1"][2], xh, yr + 2.25)
for name, sgn in (("RC1", -1), ("RC2", +1)):   # Rc straight, mirrored
    kind, a, b, w, l = RES[name]
    y, x0 = yr - 4.0, XM + sgn * 22.0 - (l + 1.4) / 2
    pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, pya.Trans(1, False, um(x0 + l + 0.7), um(y)))
    for net, xt in zip((b, a) if sgn < 0 else (a, b), (x0 + 0.42, x0 + l + 0.98)):
        stack(net, xt, y + w / 2)

# single capacitors below the resistors, p side left of the axis and n side mirrored: the
# CMFB node and the Miller loop stay short. Plates leave upwards on Metal5 spines.
ytop, x = yr - 8.0, XM - 5.0
for name in reversed(LEFT):
    x -= CAPS[name][2]
    for nm, xc, mir in ((name, x, False), (RIGHT[LEFT.index(name)], 2 * XM - x - CAPS[name][2], True)):
        tnet, bnet, side, _ = CAPS[nm]
        y = ytop - side
        cmim(xc, y, side)
        xb, xt = (xc + side - 0.9, xc + 1.5) if mir else (xc + 0.9, xc + side - 1.5)
        rect(MET[5], xb - 0.3, ytop, xb + 0.3, ytop + 1.0)
        spine(bnet, xb, ytop + 1.0)
        rect(TM1, xt - 0.82, ytop - 1.0, xt + 0.82, ytop + 2.6)
        cut(TV1, xt, ytop + 1.8, 0.42)
        rect(MET[5], xt - 0.5, ytop + 1.3, xt + 0.5, ytop + 2.3)
        spine(tnet, xt, ytop + 2.3)
    x -= 2.5

# ---- wires: stubs, spines, links, tracks -------------------------------------------------------
track_x = {}                                   # (channel, net) -> x of every connection


def on_track(ch, net, x):
    track_x.setdefault((ch, net), []).append(x)


for terms, ty, ch, sy in ((pterm, ptrack_y, "p", 1), (nterm, ntrack_y, "n", -1)):
    for net, pts in terms.items():
        yt = ty[net]
        for _, xs, ys in pts:
            cut(VIA[2], xs, ys)
            rect(MET[3], xs - 0.12, yt - 0.15 * sy, xs + 0.12, ys + 0.15 * sy)
            cut(VIA[3], xs, yt)
            on_track(ch, net, xs)

used = []                                      # Metal5 verticals: (x, y low, y high)
def put_spine(net, x, y1, y2):
    y1, y2 = min(y1, y2), max(y1, y2)
    for u, a, b in used:
        assert abs(u - x) > 0.85 or b < y1 - 0.5 or a > y2 + 0.5, (net, x, u)
    used.append((x, y1, y2))
    rect(MET[5], x - 0.2, y1, x + 0.2, y2)


for net, x, y in spines:                       # from above to P (or through to N), from below to N
    if y > 0:
        ch, yt = ("p", ptrack_y[net]) if net in ptrack_y else ("n", ntrack_y[net])
    else:
        ch, yt = ("n", ntrack_y[net]) if net in ntrack_y else ("p", ptrack_y[net])
    put_spine(net, x, yt - 0.15 if yt < y else yt + 0.15, y)
    cut(VIA[4], x, yt)
    on_track(ch, net, x)

def link(net, xl):
    put_spine(net, xl, ptrack_y[net] + 0.15, ntrack_y[net] - 0.15)
    for ch, ty in (("p", ptrack_y), ("n", ntrack_y)):
        cut(VIA[4], xl, ty[net])
        on_track(ch, net, xl)


both = [n for n in PTRACKS if n in NTRACKS and ("p", n) in track_x and ("n", n) in track_x]
mate = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
free = lambda v: all(abs(v - u) > 0.85 for u, _, _ in used)
# links other than d1/d2's own stay outside the span of the first-stage outputs' stubs
quiet = max(abs(x - XM) for ch in "pn" for net in ("d1", "d2") for x in track_x[(ch, net)]) + 1.0
for net in both:                               # nets on both channels: a Metal5 link, mirrored for pairs
    if net in mate and mate[net] in both and net not in dict(PAIRS):
        continue                               # the n net is placed with its p net
    xs = track_x[("p", net)] + track_x[("n", net)]
    mid = sum(xs) / len(xs)
    cand = sorted((round(XM + k * 0.45, 3) for k in range(-300, 300)), key=lambda v: abs(v - mid))
    if net in mate and mate[net] in both:
        away = 0.5 if net == "d1" else quiet
        xl = next(v for v in cand if free(v) and free(2 * XM - v) and abs(v - XM) > away)
        link(net, xl)
        link(mate[net], round(2 * XM - xl, 3))
    else:                                      # clocks
        link(net, next(v for v in cand if free(v) and abs(v - XM) > quiet))

# A pair's two tracks span mirrored lengths, also where one half alone reaches the other half
# (the sub-DAC shorts), so both nets carry the same wire.
for a, b in PAIRS:
    for ch in ("p", "n"):
        if (ch, a) in track_x and (ch, b) in track_x:
            xa, xb = track_x[(ch, a)], track_x[(ch, b)]
            lo, hi = min(min(xa), 2 * XM - max(xb)), max(max(xa), 2 * XM - min(xb))
            xa += [lo, hi]
            xb += [2 * XM - hi, 2 * XM - lo]

west = min(-1.0, min(min(xs) for xs in track_x.values()) - 1.0)
for ch, ty in (("p", ptrack_y), ("n", ntrack_y)):   # shield tracks, joined left of the rows
    right = max(max(xs) for (c, n), xs in track_x.items() if c == ch)
    for k, net in enumerate(sorted({n.split("~")[0] for n in ty if "~" in n})):
        xj = west - 0.6 * k
        shields = [n for n in ty if n.split("~")[0] == net and "~" in n]
        for name in shields:
            track_x[(ch, name)] = [xj, right]
        ys = [ty[net]] + [ty[n] for n in shields]
        rect(MET[3], xj - 0.12, min(ys) - 0.15, xj + 0.12, max(ys) + 0.15)
        for y in ys:
            cut(VIA[3], xj, y)
        on_track(ch, net, xj)

labels = {}
for (ch, net), xs in track_x.items():
    yt = (ptrack_y if ch == "p" else ntrack_y)[net]
    h = WIDE.get(net, 0.3) / 2
    rect(MET[4], min(xs) - 0.3, yt - h, max(xs) + 0.3, yt + h)
    labels.setdefault(net, (min(xs) - 0.15, yt, h))
for net in ("SAN", "SBP"):                     # ports the 1.5-bit coding leaves unused
    labels[net] = (west - 2.0, ntrack_y[net], 0.15)
    rect(MET[4], west - 2.3, ntrack_y[net] - 0.15, west - 0.3, ntrack_y[net] + 0.15)
for net in PORTS.split() + PROBES:
    x, y, h = labels[net]
    top.shapes(lay(50, 25)).insert(pya.Text(net, um(x), um(y)))
    if net in PORTS.split():
        rect(lay(50, 2), x - 0.15, y - h, x + 0.15, y + h)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
top.flatten(True)
for cell in list(ly.top_cells()):             # PCells left over from the dry runs
    if cell.cell_index() != top.cell_index():
        ly.delete_cell_rec(cell.cell_index())
top.shapes(lay(32)).clear()                  # ntap1's nBuLay: these wells are plain, not isolated
ly.write(OUT)
print(f"mdac1: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um -> {OUT}")
