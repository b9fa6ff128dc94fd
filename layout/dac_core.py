# Drawn core of drumroll-dac
import os
import sys

import klayout.db as db
import numpy as np

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "polyres": (66, 13),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
# cut size, cut spacing, enclosure below, enclosure above (the larger, two-adjacent-side value on
# every side, so any array is legal)
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
}
METALS = ["li", "met1", "met2", "met3", "met4"]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, size, space, cell=None):
        """Centred array of square cuts inside the box; returns the count."""
        nx = int((x2 - x1 + space) / (size + space) + 1e-6)
        ny = int((y2 - y1 + space) / (size + space) + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a {layer} cut in {x2 - x1:.3f} x {y2 - y1:.3f}")
        ox = x1 + ((x2 - x1) - (nx * size + (nx - 1) * space)) / 2
        oy = y1 + ((y2 - y1) - (ny * size + (ny - 1) * space)) / 2
        # snap to the 5 nm grid
        ox = round(ox / 0.005) * 0.005
        oy = round(oy / 0.005) * 0.005
        for i in range(nx):
            for j in range(ny):
                x = ox + i * (size + space)
                y = oy + j * (size + space)
                self.box(layer, x, y, x + size, y + size, cell)
        return nx * ny

    def via(self, lower, upper, x1, y1, x2, y2, cell=None):
        """Metal from LOWER to UPPER over the box, with every cut layer between."""
        a, b = METALS.index(lower), METALS.index(upper)
        for m in METALS[a:b + 1]:
            self.box(m, x1, y1, x2, y2, cell)
        for cut, (lo, hi, size, space, enc_lo, enc_hi) in CUTS.items():
            if METALS.index(lo) >= a and METALS.index(hi) <= b:
                e = max(enc_lo, enc_hi)
                self.cuts(cut, x1 + e, y1 + e, x2 - e, y2 - e, size, space, cell)

    def label(self, name, metal, x1, y1, x2, y2, cell=None):
        """A port: pin shape and text on METAL (the metal itself must be drawn there too)."""
        cell = cell or self.top
        cell.shapes(self.layout.layer(*PIN[metal])).insert(db.DBox(x1, y1, x2, y2))
        cell.shapes(self.layout.layer(*LABEL[metal])).insert(
            db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def write(self, path):
        self.layout.write(path)


SD = 0.29          # source/drain strip: licon 0.17 with 0.06 to the gate on each side
ENDCAP = 0.13      # poly past diffusion
GATE_BAR = 0.62    # gate bar below or above the fingers: poly with one row of licons


def pmos(d, x0, y0, wf, l, nf, lvt=False, gate="bottom", cell=None):
    """A PMOS of NF vertical fingers of width WF and length L; diffusion's lower left at (x0, y0).
    Draws diff, psdm, poly (fingers and one gate bar), licons, li and met1 on every source/drain
    strip and on the gate bar, and lvtn for lvt. With gate=None the fingers get no bar. Wells and
    everything above met1 are the caller's.
    Returns {'sd': [(x1, x2), ...] (nf + 1 strips, met1 x-extent, y0..y0+wf), 'gate': (x1, y1, x2, y2)
    the met1 gate bar, 'box': diff box}."""
    pitch = SD + l
    x_end = x0 + nf * pitch + SD
    d.box("diff", x0, y0, x_end, y0 + wf, cell)
    d.box("psdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + wf + 0.125, cell)
    sd = []
    for i in range(nf + 1):
        xs = x0 + i * pitch
        d.cuts("licon", xs + 0.06, y0 + 0.06, xs + 0.23, y0 + wf - 0.06, 0.17, 0.17, cell)
        d.box("li", xs + 0.06, y0, xs + 0.23, y0 + wf, cell)
        d.cuts("mcon", xs + 0.06, y0 + 0.06, xs + 0.23, y0 + wf - 0.06, 0.17, 0.19, cell)
        d.box("met1", xs, y0, xs + SD, y0 + wf, cell)
        sd.append((xs, xs + SD))
    g1, g2 = x0 + SD, x_end - SD          # poly span of the fingers
    for i in range(nf):
        xg = x0 + SD + i * pitch
        d.box("poly", xg, y0 - ENDCAP, xg + l, y0 + wf + ENDCAP, cell)
    if lvt:
        d.box("lvtn", g1 - 0.18, y0 - 0.18, g2 + 0.18, y0 + wf + 0.18, cell)
    if gate is None:
        return {"sd": sd, "gate": None, "box": (x0, y0, x_end, y0 + wf)}
    if gate == "bottom":
        by1, by2 = y0 - ENDCAP - GATE_BAR, y0 - ENDCAP
    else:
        by1, by2 = y0 + wf + ENDCAP, y0 + wf + ENDCAP + GATE_BAR
    # a one-finger device's bar is widened so that its licon fits
    gx1, gx2 = g1, g2
    if gx2 - gx1 < 0.37:
        c = (gx1 + gx2) / 2
        gx1, gx2 = c - 0.185, c + 0.185
    d.box("poly", gx1, by1, gx2, by2, cell)
    d.box("npc", gx1 - 0.1, by1 + 0.08, gx2 + 0.1, by2 - 0.08, cell)
    d.cuts("licon", gx1 + 0.08, by1 + 0.08 + 0.1, gx2 - 0.08, by2 - 0.08 - 0.1, 0.17, 0.17, cell)
    d.box("li", gx1, by1 + 0.08, gx2, by2 - 0.08, cell)
    d.cuts("mcon", gx1 + 0.06, by1 + 0.13, gx2 - 0.06, by2 - 0.13, 0.17, 0.19, cell)
    d.box("met1", gx1, by1 + 0.05, gx2, by2 - 0.05, cell)
    return {"sd": sd, "gate": (gx1, by1 + 0.05, gx2, by2 - 0.05), "box": (x0, y0, x_end, y0 + wf)}


def tap_strip(d, kind, x1, y1, x2, y2, cell=None):
    """A well tap (kind 'n', in an n-well) or substrate tap ('p') strip with li and met1 over it."""
    d.box("tap", x1, y1, x2, y2, cell)
    d.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, cell)
    d.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17, cell)
    d.box("li", x1, y1, x2, y2, cell)
    d.cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19, cell)
    d.box("met1", x1, y1, x2, y2, cell)


# --- unit-source array ---
# assignment map, top row first: lane digits 0 = t0, 1 = t1, 2 = t2, 3 = b3, 4 = b2, 5 = b1, 6 = b0
MAP = [
    "302121340",
    "120210102",
    "241302510",
    "132060231",
    "015203142",
    "201012021",
    "043121203",
]
LANES = {"0": "t0", "1": "t1", "2": "t2", "3": "b3", "4": "b2", "5": "b1", "6": "b0"}
UNITS = {"t1": 16, "t2": 16, "t0": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1}
STRAPS = ["t1", "t2", "t0", "b3", "b2", "b1", "b0"]

# unit source and tile
WF, L, NF = 8.0, 0.8, 2
COLS, ROWS = 11, 9           # 9 x 7 units inside one ring of dummies
PITCH_X = 9.1                # finger 8, end caps, gate bar, 0.21 poly space to the next end cap
PITCH_Y = 3.72               # diffusion 2.47, n-tap 0.45 in the gap, 0.4 either side
TAP_H = 0.45
MARGIN_L = 1.5               # room for the vbp stub and the bias tap
MARGIN_R = 1.0

# avdd: plate and via stack at the left end of every tile, under a met3 stripe
SLOT = 2.0
M3_W = 4.0                   # met3 stripe a column, over the slot, 9.1 um pitch
M4_W = 2.4                   # met4 stripe a row, 3.72 um pitch
TOP_W = 2.0                  # met4 stripe along the top edge, holding the avdd pins

# source straps: one met2 track a lane over every column, met1 collectors below the array
TRACK_X, TRACK_PITCH, TRACK_W = 2.3, 0.8, 0.6   # two via1 cuts on each unit drain
COLLECTOR_W, COLLECTOR_PITCH = 1.5, 2.0      # 1.5 um met1 for up to 1.02 mA
STUB_W = 1.0
STUB_COLUMN = 2              # t1 stub under column 2, b0 under column 8
VBP_W = 1.0

# avdd drop: the kit's documented typical sheet and via resistances; the met1 and met2 plates
# under the via stacks are about one square each and are taken as ideal
SHEET_MET34 = 0.047          # ohm/sq, met3 and met4
R_VIA = 4.5                  # ohm a via1 cut
R_VIA2 = 3.4                 # ohm a via2 cut
R_VIA3 = 3.4                 # ohm a via3 cut
I_UNIT = 63.49e-6
I_BIAS = 0.63e-3
BIAS_LIMIT_MV = 0.4
LSB_PER_MV = 0.097
CARRY_LIMIT_LSB = 0.05
CARRIES = [("15->16", ["t0"]), ("31->32", ["t1"]), ("47->48", ["t2"])]
BINARY = ["b3", "b2", "b1", "b0"]


def lane_at(i, j):
    """Cell of the unit in array column i (0..8) and row j (0..6, bottom up)."""
    return LANES[MAP[6 - j][i]]


def check_map():
    for j in range(7):
        for i in range(9):
            if lane_at(i, j) != lane_at(8 - i, 6 - j):
                raise ValueError(f"map is not point-symmetric at column {i}, row {j}")
    if lane_at(4, 3) != "b0":
        raise ValueError("b0 is not at the centre")
    flat = "".join(MAP)
    for digit, name in LANES.items():
        if flat.count(digit) != UNITS[name]:
            raise ValueError(f"{name} has {flat.count(digit)} units, not {UNITS[name]}")


def print_map():
    print("assignment map (top row first, dummies not shown):")
    for j in reversed(range(7)):
        print(f"  row {j + 1}  " + " ".join(lane_at(i, j) for i in range(9)))


def draw_array(d, cell, x0, y0):
    """Draw the array into CELL with its box's lower left at (x0, y0); returns the connection boxes
    (um, x1 y1 x2 y2), the box itself and the drawn avdd network ('network') for the drop check."""
    check_map()
    X = [x0 + MARGIN_L + c * PITCH_X for c in range(COLS)]
    collector_y = {name: y0 + 1.0 + (6 - k) * COLLECTOR_PITCH for k, name in enumerate(STRAPS)}
    vbp_y = y0 + 1.0 + 6 * COLLECTOR_PITCH + COLLECTOR_W + 0.5
    tap_y = [vbp_y + VBP_W + 0.6 + j * PITCH_Y for j in range(ROWS + 1)]
    row_y = [tap_y[r] + TAP_H + 0.4 for r in range(ROWS)]
    top_y = tap_y[ROWS] + TAP_H + 0.15
    x_right = X[-1] + WF + 0.75 + MARGIN_R
    y_top = top_y + TOP_W
    net = {"m3": [], "m4": [], "crossings": [], "plates": {}, "units": [], "pins": []}

    # draw one unit source
    unit = d.layout.create_cell("src_array_unit")
    dev = pmos(d, 0, 0, WF, L, NF, cell=unit)

    # place units and dummies
    for c in range(COLS):
        for r in range(ROWS):
            trans = db.DTrans(db.DTrans.R90, db.DVector(X[c] + WF, row_y[r]))
            cell.insert(db.DCellInstArray(unit.cell_index(), trans))
            if c in (0, COLS - 1) or r in (0, ROWS - 1):
                # tie a dummy's drain and gate bar to its source strips
                gate = trans * db.DBox(*dev["gate"])
                d.box("met1", X[c] + WF - 1.0, row_y[r], gate.right, row_y[r] + 2.47, cell)

    # add n-taps and avdd plates in every gap
    for c in range(COLS):
        for j in range(ROWS + 1):
            tap_strip(d, "n", X[c], tap_y[j], X[c] + WF, tap_y[j] + TAP_H, cell)
            bottom = row_y[j - 1] + 2.18 if j > 0 else tap_y[j]
            top = row_y[j] + 0.29 if j < ROWS else tap_y[j] + TAP_H
            for metal in ("met1", "met2", "met3"):
                d.box(metal, X[c], bottom, X[c] + SLOT, top, cell)
            n1 = d.cuts("via", X[c] + 0.085, bottom + 0.085, X[c] + SLOT - 0.085, top - 0.085, 0.15, 0.17, cell)
            n2 = d.cuts("via2", X[c] + 0.085, bottom + 0.085, X[c] + SLOT - 0.085, top - 0.085, 0.2, 0.2, cell)
            net["plates"][(c, j)] = ((bottom + top) / 2, n1, n2)
    d.box("nwell", X[0] - 1.0, tap_y[0] - 0.5, X[-1] + WF + 1.25, tap_y[ROWS] + TAP_H + 0.5, cell)

    # connect unit drains to one met2 track a lane in each column
    tracks = {name: [] for name in STRAPS}
    for i in range(9):
        c = i + 1
        for k, name in enumerate(STRAPS):
            rows = [j + 1 for j in range(7) if lane_at(i, j) == name]
            if not rows:
                continue
            tx = X[c] + TRACK_X + k * TRACK_PITCH
            for r in rows:
                d.cuts("via", tx + 0.065, row_y[r] + 1.16, tx + TRACK_W - 0.065, row_y[r] + 1.31, 0.15, 0.17, cell)
                net["units"].append((name, c, r))
            ytop = row_y[max(rows)] + 1.38 + 0.2
            d.box("met2", tx, collector_y[name], tx + TRACK_W, ytop, cell)
            tracks[name].append(tx)

    # gather each lane on its collector and bring it down to its stub
    result = {}
    for k, name in enumerate(STRAPS):
        yc = collector_y[name]
        sx = X[STUB_COLUMN + k] + (SLOT - STUB_W) / 2
        for tx in tracks[name]:
            d.cuts("via", tx + 0.065, yc + 0.085, tx + TRACK_W - 0.065, yc + COLLECTOR_W - 0.085, 0.15, 0.17, cell)
        left = min(tracks[name] + [sx])
        right = max([tx + TRACK_W for tx in tracks[name]] + [sx + STUB_W])
        d.box("met1", left, yc, right, yc + COLLECTOR_W, cell)
        d.box("met2", sx, y0, sx + STUB_W, yc + COLLECTOR_W, cell)
        d.cuts("via", sx + 0.085, yc + 0.085, sx + STUB_W - 0.085, yc + COLLECTOR_W - 0.085, 0.15, 0.17, cell)
        result["s_" + name] = (sx, y0, sx + STUB_W, y0 + 1.0)

    # join unit gate bars a column and drop them to the vbp line
    for c in range(1, COLS - 1):
        bar = db.DTrans(db.DTrans.R90, db.DVector(X[c] + WF, 0)) * db.DBox(*dev["gate"])
        d.box("met1", bar.left, row_y[1] + 0.29, bar.right, row_y[7] + 2.18, cell)
        d.via("met1", "met2", bar.left, row_y[1] + 0.29, bar.right, row_y[1] + 2.18, cell)
        d.box("met2", bar.left, vbp_y, bar.right, row_y[1] + 2.18, cell)
        d.via("met1", "met2", bar.left, vbp_y, bar.right, vbp_y + VBP_W, cell)
        vbp_right = bar.right
    d.box("met1", x0, vbp_y, vbp_right, vbp_y + VBP_W, cell)
    d.via("met1", "met2", x0, vbp_y, x0 + 1.0, vbp_y + VBP_W, cell)
    result["vbp"] = (x0, vbp_y, x0 + 1.0, vbp_y + VBP_W)

    # draw the avdd mesh: met3 a column down to the bottom edge, met4 a row and along the top
    for c in range(COLS):
        net["m3"].append((X[c], y0, X[c] + M3_W, y_top))
        d.box("met3", *net["m3"][-1], cell)
    for r in range(ROWS):
        left = x0 if r == 0 else X[0]
        net["m4"].append((left, row_y[r] + 0.035, X[-1] + M3_W, row_y[r] + 0.035 + M4_W))
    net["m4"].append((X[0], top_y, X[-1] + M3_W, y_top))
    for k, (x1, y1, x2, y2) in enumerate(net["m4"]):
        d.box("met4", x1, y1, x2, y2, cell)
        for c in range(COLS):
            n = d.cuts("via3", X[c] + 0.09, y1 + 0.09, X[c] + M3_W - 0.09, y2 - 0.09, 0.2, 0.2, cell)
            net["crossings"].append((c, k, n))
    net["pins"] = [(c, ROWS) for c in range(COLS)]
    result["avdd_pins"] = [(X[c], top_y, X[c] + M3_W, y_top) for c in range(COLS)]
    bias = net["m4"][0]
    result["bias_tap"] = (x0, bias[1], x0 + 1.0, bias[3])
    net["bias"] = (0, x0 + 0.5)
    result["mesh_stripes"] = list(net["m3"])
    result["bbox"] = (x0, y0, x_right, y_top)
    result["network"] = net
    return result


def stripe(key, positions, width, sheet=SHEET_MET34):
    """Resistors between consecutive positions (um) along one stripe of WIDTH; nodes are (key, position)."""
    points = sorted(set(positions))
    return [((key, a), (key, b), sheet * (b - a) / width) for a, b in zip(points, points[1:])]


def solve(resistors, sinks, supply):
    """Drop (V) at every node below the SUPPLY nodes, for resistors (a, b, ohm) and sink currents (A)."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} - set(supply), key=str)
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        for p, q in ((a, b), (b, a)):
            if p in index:
                g[index[p], index[p]] += 1 / ohm
                if q in index:
                    g[index[p], index[q]] -= 1 / ohm
    i = np.zeros(len(nodes))
    for n, amp in sinks.items():
        i[index[n]] += amp
    drop = np.linalg.solve(g, i)
    result = {n: drop[index[n]] for n in nodes}
    result.update({n: 0.0 for n in supply})
    return result


def avdd_network(net):
    """Resistors, sinks and supply nodes of the drawn mesh at full scale."""
    res = []

    # build met3 stripes with a node at each plate and crossing
    for c, (x1, y1, x2, y2) in enumerate(net["m3"]):
        ys = [round(y, 4) for (pc, _), (y, _, _) in net["plates"].items() if pc == c]
        ys += [round((net["m4"][k][1] + net["m4"][k][3]) / 2, 4) for cc, k, _ in net["crossings"] if cc == c]
        res += stripe(("m3", c), ys, x2 - x1)

    # build met4 stripes with a node at each crossing and at the bias tap
    centre = [round((x1 + x2) / 2, 4) for x1, _, x2, _ in net["m3"]]
    for k, (x1, y1, x2, y2) in enumerate(net["m4"]):
        xs = list(centre) + ([round(net["bias"][1], 4)] if k == net["bias"][0] else [])
        res += stripe(("m4", k), xs, y2 - y1)

    # tie crossings by via3 and plates by via1 and via2
    for c, k, n in net["crossings"]:
        y = round((net["m4"][k][1] + net["m4"][k][3]) / 2, 4)
        res.append(((("m3", c), y), (("m4", k), centre[c]), R_VIA3 / n))
    for (c, j), (y, n1, n2) in net["plates"].items():
        res.append((("plate", c, j), (("m3", c), round(y, 4)), R_VIA / n1 + R_VIA2 / n2))

    # draw half a unit's current through each of its two source strips
    sinks = {}
    for name, c, r in net["units"]:
        for j in (r, r + 1):
            sinks[("plate", c, j)] = sinks.get(("plate", c, j), 0.0) + I_UNIT / 2
    sinks[(("m4", net["bias"][0]), round(net["bias"][1], 4))] = I_BIAS
    supply = [(("m4", k), centre[c]) for c, k in net["pins"]]
    return res, sinks, supply


def unit_drops(net):
    """Drop (mV) of every unit source, as the mean of its two plates, grouped by cell; and the bias tap's."""
    res, sinks, supply = avdd_network(net)
    drop = solve(res, sinks, supply)
    cells = {name: [] for name in STRAPS}
    for name, c, r in net["units"]:
        cells[name].append(1e3 * (drop[("plate", c, r)] + drop[("plate", c, r + 1)]) / 2)
    bias = 1e3 * drop[(("m4", net["bias"][0]), round(net["bias"][1], 4))]
    return cells, bias


def rules(cells, bias):
    """Both avdd rules as (name, figure, limit, unit, passed)."""
    every = [v for name in STRAPS for v in cells[name]]
    out = []
    gap = abs(bias - np.mean(every))
    out.append(("bias tap - unit mean", gap, BIAS_LIMIT_MV, "mV", gap <= BIAS_LIMIT_MV))
    off = [v for name in BINARY for v in cells[name]]
    for carry, turning_on in CARRIES:
        on = [v for name in turning_on for v in cells[name]]
        dnl = abs(np.mean(on) - np.mean(off)) * LSB_PER_MV
        out.append((f"carry {carry}", dnl, CARRY_LIMIT_LSB, "LSB", dnl <= CARRY_LIMIT_LSB))
    return out


def report_drop(net):
    cells, bias = unit_drops(net)
    print("avdd drop at full scale (63 units and the bias block on):")
    for name in STRAPS:
        v = cells[name]
        print(f"  {name}: mean {np.mean(v):.4f} mV over {len(v)} units (min {min(v):.4f}, max {max(v):.4f})")
    every = [v for name in STRAPS for v in cells[name]]
    print(f"  all units: mean {np.mean(every):.4f} mV, worst {max(every):.4f} mV")
    print(f"  bias tap: {bias:.4f} mV")
    ok = True
    for name, figure, limit, unit, passed in rules(cells, bias):
        print(f"  {name}: {figure:.4f} {unit} (limit {limit} {unit}) {'PASS' if passed else 'FAIL'}")
        ok = ok and passed
    return ok


# --- cell row and resistors ---
# cells left to right: name, units, lane, rail pair
CELLS = [("t1", 16, 1, "x"), ("t2", 16, 2, "x"), ("t0", 16, 0, "out"), ("b3", 8, 3, "out"),
         ("b2", 4, 4, "out"), ("b1", 2, 5, "out"), ("b0", 1, 6, "out")]

# heights in um above the switch axis, the c bus between the p and n switch rows; the n side of
# the row is the mirror image of the p side about this axis
SW_IN = 0.35                # switch diffusion starts this far from the axis
WF_SW, L_SW = 3.0, 0.35
WF_CAS, L_CAS = 10.0, 0.25
CBUS = 0.2                  # c bus half width
GP_BAR = (3.53, 4.05)       # met1 of the p switches' gate bar
COLL = (4.25, 4.65)         # cascode drain collector
Y_CAS = 4.85
VBC_BAR = (14.98, 15.60)        # vbc poly bar over the cascode fingers
VBC = (15.03, 15.55)        # vbc pads and met3 strap
SBUS = (15.75, 16.15)
NTAP_TOP = (16.35, 16.85)
TOP = 18.35                 # avdd rail from NTAP_TOP[0] to the top edge
NTAP_BOT = (-4.75, -4.25)
PTAP_BOT = (-11.75, -11.25)
BOTTOM = -12.0              # the axis is 12 um above the bottom edge
WELL = (NTAP_BOT[0] - 0.18, NTAP_TOP[1] + 0.18)

# rails on met3 over the p switch rows (the n rails mirrored): X rails 1.0 um wide for low C_x,
# output rails 1.5 um for the 4 mA that reaches R_m
RAIL = {"x": (1.35, 2.35), "out": (1.1, 2.6)}

# lane 0 gate tracks on met3: its ports come first along the bottom edge, its cell third; the
# tracks are 2 um apart because the two lines switch in opposite directions
TRACK = {"p": (-6.5, -5.5), "n": (-9.5, -8.5)}

GATE_W = 1.0                # gate lines and strap stubs, met2
GAP = 0.7                   # between cascodes: room for a vbc pad
LEFT = 3.0                  # lane 0 ports, the left avdd feeder and the first vbc pad
SW_OFF = 1.3                # gate line of p switches, then the switch rows
LINK_W = 0.4

# resistors: R_x carries current along x, R_m along y
RX_W, RX_L, RX_COLS, RX_ROWS = 10.0, 0.98, 2, 29
RM_W, RM_L, RM_ROWS = 4.0, 5.92, 11
RX_HEAD = 0.74              # 0.15 to the body, two licon columns, 0.08 to the end
RM_HEAD = 0.5
RX_Y = 0.75                 # 0.48 from the body to the p-tap on the axis
RM_Y = 0.75


def snap(v):
    return round(v / 0.005) * 0.005


def draw_row(d, cell, x0, y0):
    """Draw the row into CELL with its lower left corner at (x0, y0). Returns {port: (metal,
    (x1, y1, x2, y2))} in absolute um, 'bbox', and 'resistors' as (name, body, heads) boxes."""
    oy = y0 - BOTTOM

    def box(layer, x1, y1, x2, y2):
        d.box(layer, x0 + x1, oy + y1, x0 + x2, oy + y2, cell)

    def via(lower, upper, x1, y1, x2, y2):
        d.via(lower, upper, x0 + x1, oy + y1, x0 + x2, oy + y2, cell)

    def cuts(layer, x1, y1, x2, y2, size, space):
        return d.cuts(layer, x0 + x1, oy + y1, x0 + x2, oy + y2, size, space, cell)

    def tap(kind, x1, y1, x2, y2):
        tap_strip(d, kind, x0 + x1, oy + y1, x0 + x2, oy + y2, cell)

    def mos(x, y, wf, l, nf, lvt, gate):
        return pmos(d, x0 + x, oy + y, wf, l, nf, lvt=lvt, gate=gate, cell=cell)

    def absolute(x1, y1, x2, y2):
        return (round(x0 + x1, 3), round(oy + y1, 3), round(x0 + x2, 3), round(oy + y2, 3))

    ports = {}

    # place the cells: cascodes of 0.54 um finger pitch, switch rows of 0.64 um
    cells = []
    xc = LEFT
    for name, n, lane, pair in CELLS:
        wc = snap(2 * n * (SD + L_CAS) + SD)
        ws = snap(n * (SD + L_SW) + SD)
        slot = max(wc, SW_OFF + ws + LINK_W)
        if name == "t0":
            # leave the notch for R_x: well edge, 0.3, R_x, 0.3, well edge
            notch = (xc - GAP + 0.18, xc - GAP + 0.18 + 0.6 + 2 * RX_HEAD + RX_L)
            xc = notch[1] + 0.18
        # switch groups towards the notch: X rails stay short, lane 0 tracks too
        shift = slot - (SW_OFF + ws + LINK_W) if pair == "x" else 0.0
        cells.append(dict(name=name, n=n, lane=lane, pair=pair, xc=xc, wc=wc, ws=ws,
                          xg=xc + shift, xs=xc + shift + SW_OFF, slot=slot))
        xc = snap(xc + slot + GAP)
    last = cells[-1]
    feeder_r = (last["xc"] + last["slot"] + 0.3, last["xc"] + last["slot"] + 1.1)
    well_r = feeder_r[1] + 0.18
    xr = notch[0] + 0.3
    xm = well_r + 0.3
    width = snap(xm + RM_W + 1.3)

    # draw each cell: cascode, p and n switch rows, c wiring, gate lines, source stub
    for k in cells:
        n, xc, xg, xs, wc, ws = k["n"], k["xc"], k["xg"], k["xs"], k["wc"], k["ws"]
        cas = mos(xc, Y_CAS, WF_CAS, L_CAS, 2 * n, False, None)
        for i, (a, b) in enumerate(cas["sd"]):
            if i % 2 == 0:
                box("met1", a - x0, Y_CAS + WF_CAS, b - x0, SBUS[1])
            else:
                box("met1", a - x0, COLL[0], b - x0, Y_CAS)
        box("met1", xc, SBUS[0], xc + wc, SBUS[1])
        coll_r = max(xc + wc - 0.54, xs + ws + LINK_W)
        box("met1", xc + 0.54, COLL[0], coll_r, COLL[1])

        # switch rows: the last strip is c, so the link joins it; lvtn bridged across the axis
        top = mos(xs, SW_IN, WF_SW, L_SW, n, True, "top")
        mos(xs, -SW_IN - WF_SW, WF_SW, L_SW, n, True, "bottom")
        box("lvtn", xs + SD - 0.18, -CBUS, xs + ws - SD + 0.18, CBUS)
        box("met1", xs, -CBUS, xs + ws + LINK_W, CBUS)
        box("met1", xs + ws, -CBUS, xs + ws + LINK_W, COLL[1])
        for i in range(n + 1):
            a = top["sd"][i][0] - x0
            if (n - i) % 2 == 0:
                box("met1", a, 0, a + SD, SW_IN)
                box("met1", a, -SW_IN, a + SD, 0)
            else:
                r1, r2 = RAIL[k["pair"]]
                via("met1", "met3", a - 0.04, r1, a + 0.33, r2)
                via("met1", "met3", a - 0.04, -r2, a + 0.33, -r1)

        # gate lines: gp beside the rows up to the p bar, gn under the n bar
        gx = snap(xs + ws / 2)
        k["gp"] = (xg, xg + GATE_W)
        k["gn"] = (gx - GATE_W / 2, gx + GATE_W / 2)
        box("met1", xg, GP_BAR[0], xs + SD, GP_BAR[1])
        via("met1", "met2", xg, GP_BAR[0], xg + GATE_W, GP_BAR[1])
        via("met1", "met2", gx - GATE_W / 2, -GP_BAR[1], gx + GATE_W / 2, -GP_BAR[0])
        start = TRACK["p"][0] if k["lane"] == 0 else BOTTOM
        box("met2", xg, start, xg + GATE_W, GP_BAR[1])
        start = TRACK["n"][0] if k["lane"] == 0 else BOTTOM
        box("met2", gx - GATE_W / 2, start, gx + GATE_W / 2, -GP_BAR[0])

        # source stub to the top edge, over the cascode's centre
        sx = snap(xc + wc / 2 - GATE_W / 2)
        via("met1", "met2", sx, SBUS[0], sx + GATE_W, SBUS[1])
        box("met2", sx, SBUS[0], sx + GATE_W, TOP)
        k["stub"] = (sx, sx + GATE_W)
        ports["s_" + k["name"]] = ("met2", absolute(sx, SBUS[0], sx + GATE_W, TOP))

    # gate ports in lane order: lane 0 first, at the left, routed over met3 to its cell
    t0 = cells[2]
    g1p = cells[0]["xg"]
    lane0 = {"p": (g1p - 2.7, g1p - 1.7), "n": (g1p - 1.4, g1p - 0.4)}
    for side in "pn":
        a, b = lane0[side]
        y1, y2 = TRACK[side]
        line = t0["g" + side]
        box("met2", a, BOTTOM, b, y2)
        via("met2", "met3", a, y1, b, y2)
        box("met3", a, y1, line[1], y2)
        via("met2", "met3", line[0], y1, line[1], y2)
    for k in sorted(cells, key=lambda k: k["lane"]):
        for side in "pn":
            a, b = lane0[side] if k["lane"] == 0 else k["g" + side]
            ports["g%d%s" % (k["lane"], side)] = ("met2", absolute(a, BOTTOM, b, BOTTOM + 1.0))

    # vbc: one poly bar over every cascode, pads in the gaps, met3 strap to the left edge
    # The bar carries li but no met1, so the cascode source strips cross it on met1.
    bar = (LEFT - 0.8, last["xc"] + last["wc"] + 0.8)
    box("poly", bar[0], VBC_BAR[0], bar[1], VBC_BAR[1])
    box("npc", bar[0] - 0.1, VBC_BAR[0] + 0.08, bar[1] + 0.1, VBC_BAR[1] - 0.08)
    cuts("licon", bar[0] + 0.08, VBC_BAR[0] + 0.18, bar[1] - 0.08, VBC_BAR[1] - 0.18, 0.17, 0.17)
    box("li", bar[0], VBC_BAR[0] + 0.08, bar[1], VBC_BAR[1] - 0.08)
    pads = [(LEFT - 0.75, LEFT - 0.15)]
    for a, b in zip(cells, cells[1:]):
        end = a["xc"] + a["wc"]
        pads.append((end + 0.15, min(b["xc"] - 0.15, end + 0.75)))
    end = last["xc"] + last["wc"]
    pads.append((end + 0.15, end + 0.75))
    for a, b in pads:
        via("li", "met3", a, VBC[0], b, VBC[1])
    box("met3", 0, VBC[0], pads[-1][1], VBC[1])
    ports["vbc"] = ("met3", absolute(0, VBC[0], 1.0, VBC[1]))

    # n-well with the notch for R_x, n-taps top and bottom, avdd feeders at both ends
    box("nwell", 0.12, WELL[0], notch[0], WELL[1])
    box("nwell", notch[1], WELL[0], well_r, WELL[1])
    box("nwell", notch[0], RX_Y + RX_W + 0.3, notch[1], WELL[1])
    tap("n", 0.3, NTAP_TOP[0], feeder_r[1], NTAP_TOP[1])
    tap("n", 0.3, NTAP_BOT[0], notch[0] - 0.18, NTAP_BOT[1])
    tap("n", notch[1] + 0.18, NTAP_BOT[0], feeder_r[1], NTAP_BOT[1])
    for a, b in [(0.3, 1.1), feeder_r]:
        box("met2", a, NTAP_BOT[0], b, NTAP_TOP[1])
        via("met1", "met2", a, NTAP_BOT[0], b, NTAP_BOT[1])
        via("met1", "met3", a, NTAP_TOP[0], b, NTAP_TOP[1])
    stubs = [k["stub"] for k in cells] + [(0.3, 1.1), feeder_r]
    x = 1.6
    while x + 0.6 < feeder_r[0] - 0.2:
        if all(x + 0.6 + 0.2 < a or x - 0.2 > b for a, b in stubs):
            via("met1", "met3", x, NTAP_TOP[0], x + 0.6, NTAP_TOP[1])
        x = snap(x + 1.5)
    box("met3", 0, NTAP_TOP[0], width, TOP)
    ports["avdd_rail"] = ("met3", absolute(0, NTAP_TOP[0], width, TOP))

    # resistors
    resistors = []

    def head_licons(x1, y1, cols, rows):
        for i in range(cols):
            for j in range(rows):
                x, y = x1 + 0.34 * i, y1 + 0.34 * j
                box("licon", x, y, x + 0.17, y + 0.17)

    def metal_head(x1, y1, x2, y2):
        box("li", x1, y1, x2, y2)
        box("met1", x1, y1, x2, y2)
        cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.19)

    # R_x in the notch, current along x; head metal 0.67 wide over two licon columns
    for name, sign in (("RXP", 1), ("RXN", -1)):
        y1, y2 = sorted((sign * RX_Y, sign * (RX_Y + RX_W)))
        box("poly", xr, y1, xr + 2 * RX_HEAD + RX_L, y2)
        box("polyres", xr + RX_HEAD, y1, xr + RX_HEAD + RX_L, y2)
        heads = []
        for hx in (xr, xr + RX_HEAD + RX_L):
            lx = hx + 0.08 if hx == xr else hx + 0.15
            head_licons(lx, y1 + 0.155, RX_COLS, RX_ROWS)
            box("npc", lx - 0.1, y1 - 0.1, lx + 0.61, y2 + 0.1)
            metal_head(lx - 0.08, y1 + 0.075, lx + 0.59, y2 - 0.075)
            heads.append(absolute(hx, y1, hx + RX_HEAD, y2))
        resistors.append((name, absolute(xr + RX_HEAD, y1, xr + RX_HEAD + RX_L, y2), heads))
        r1, r2 = sorted((sign * RAIL["x"][0], sign * RAIL["x"][1]))
        via("met1", "met3", xr + 0.05, r1, xr + 0.62, r2)
        r1, r2 = sorted((sign * RAIL["out"][0], sign * RAIL["out"][1]))
        via("met1", "met3", xr + RX_HEAD + RX_L + 0.1, r1, xr + RX_HEAD + RX_L + 0.67, r2)

    # R_m right of the well, current along y, the output head towards the axis
    col = (xm + RM_W + 0.5, xm + RM_W + 1.0)
    for name, sign in (("RMP", 1), ("RMN", -1)):
        y1, y2 = sorted((sign * RM_Y, sign * (RM_Y + 2 * RM_HEAD + RM_L)))
        box("poly", xm, y1, xm + RM_W, y2)
        box("polyres", xm, y1 + RM_HEAD, xm + RM_W, y2 - RM_HEAD)
        heads = []
        for hy in (y1, y2 - RM_HEAD):
            ly = hy + 0.18 if hy == y1 else hy + 0.15
            head_licons(xm + 0.215, ly, RM_ROWS, 1)
            box("npc", xm - 0.1, ly - 0.1, xm + RM_W + 0.1, ly + 0.27)
            metal_head(xm + 0.135, hy, xm + RM_W - 0.135, hy + RM_HEAD)
            heads.append(absolute(xm, hy, xm + RM_W, hy + RM_HEAD))
        resistors.append((name, absolute(xm, y1 + RM_HEAD, xm + RM_W, y2 - RM_HEAD), heads))
        out = y1 if sign > 0 else y2 - RM_HEAD
        vss = y2 - RM_HEAD if sign > 0 else y1
        via("met1", "met3", xm + 0.3, out, xm + RM_W - 0.3, out + RM_HEAD)
        box("met1", xm + RM_W - 0.135, vss, col[1], vss + RM_HEAD)

    # rails from the first drain to the resistor heads
    r1, r2 = RAIL["x"]
    xa = cells[0]["xs"] + 0.6
    xb = xr + 0.62
    box("met3", xa, r1, xb, r2)
    box("met3", xa, -r2, xb, -r1)
    ports["xp"] = ("met3", absolute(xa, r1, xb, r2))
    ports["xn"] = ("met3", absolute(xa, -r2, xb, -r1))
    r1, r2 = RAIL["out"]
    xa = xr + RX_HEAD + RX_L + 0.1
    xb = xm + RM_W - 0.3
    box("met3", xa, r1, xb, r2)
    box("met3", xa, -r2, xb, -r1)
    ports["outp"] = ("met3", absolute(xa, r1, xb, r2))
    ports["outn"] = ("met3", absolute(xa, -r2, xb, -r1))

    # vss: substrate taps along the bottom, on the axis between the R_x and beside R_m
    tap("p", 0.3, PTAP_BOT[0], col[1], PTAP_BOT[1])
    tap("p", col[0], PTAP_BOT[1], col[1], RM_Y + 2 * RM_HEAD + RM_L)
    tap("p", notch[0] + 0.2, -0.21, notch[1] - 0.2, 0.21)
    vx = (xr + RX_HEAD + 0.29, xr + RX_HEAD + 0.69)
    box("met2", vx[0], PTAP_BOT[0], vx[1], 0.21)
    via("met1", "met2", vx[0], -0.21, vx[1], 0.21)
    via("met1", "met2", vx[0], PTAP_BOT[0], vx[1], PTAP_BOT[1])
    ports["vss"] = ("met1", absolute(0.3, PTAP_BOT[0], col[1], PTAP_BOT[1]))

    ports["bbox"] = absolute(0, BOTTOM, width, TOP)
    ports["resistors"] = resistors
    return ports


# --- core: the row at the bottom, the array above it, the straps' channel between ---
CHANNEL = 4.0                # two met1 tracks for the seven straps
TRACK_Y = (0.8, 2.4)         # above the row's top edge; straps whose spans overlap alternate
HEAD_OHM = 152.0             # one poly licon, Magic's extraction table


def draw_core(d):
    """Draw dac_core into d.top; returns {port: (metal, box)}, 'bbox', 'network', 'resistors'."""
    row = draw_row(d, d.top, 0.0, 0.0)
    y_array = row["bbox"][3] + CHANNEL
    array = draw_array(d, d.top, 0.0, y_array)

    # join each strap's stubs: met2 down from the array and up from the row to a met1 jog, or
    # straight down where the two stubs overlap
    spans = []
    for name in STRAPS:
        xa1, _, xa2, _ = array["s_" + name]
        xr1, _, xr2, _ = row["s_" + name][1]
        left, right = min(xa1, xr1), max(xa2, xr2)
        if right - left < 2.0:
            d.box("met2", left, row["bbox"][3], right, y_array)
            continue
        level = 1 if any(left < r + 0.3 and right > l - 0.3 for l, r, k in spans if k == 0) else 0
        spans.append((left, right, level))
        y1 = row["bbox"][3] + TRACK_Y[level]
        y2 = y1 + 1.0
        d.box("met2", xa1, y1, xa2, y_array)
        d.box("met2", xr1, row["bbox"][3], xr2, y2)
        d.box("met1", left, y1, right, y2)
        d.via("met1", "met2", xa1, y1, xa2, y2)
        d.via("met1", "met2", xr1, y1, xr2, y2)

    # bring the mesh's met3 stripes down onto the row's avdd rail
    rail = row["avdd_rail"][1]
    for x1, _, x2, _ in array["mesh_stripes"]:
        if x2 <= rail[2]:
            d.box("met3", x1, rail[1], x2, y_array)

    ports = {name: value for name, value in row.items() if name not in ("bbox", "resistors", "avdd_rail")}
    ports["vbp"] = ("met2", array["vbp"])
    ports["avdd"] = ("met4", array["avdd_pins"][len(array["avdd_pins"]) // 2])
    ports["avdd_bias"] = ("met4", array["bias_tap"])
    x1, y1, x2, y2 = array["bbox"]
    ports["bbox"] = (0.0, 0.0, max(x2, row["bbox"][2]), y2)
    ports["network"] = array["network"]
    ports["resistors"] = row["resistors"]
    return ports


def check_resistors(d, resistors, schematic):
    """Compare each drawn body (w, l) and head (licons) with the r= of the schematic; True if equal."""
    want = {}
    with open(schematic) as f:
        for line in f:
            if line.startswith("XR"):
                words = line.split()
                want[words[0][1:]] = {k: float(v) for k, v in (w.split("=") for w in words[4:])}
    licon = db.Region(d.top.begin_shapes_rec(d.index["licon"]))
    polyres = db.Region(d.top.begin_shapes_rec(d.index["polyres"])).merged()
    ok = True
    for name, body, heads in resistors:
        drawn = polyres.interacting(db.Region(db.DBox(*body).to_itype(d.layout.dbu)))
        b = drawn.bbox().to_dtype(d.layout.dbu)
        w, l = (b.height(), b.width()) if name.startswith("RX") else (b.width(), b.height())
        counts = [licon.inside(db.Region(db.DBox(*h).to_itype(d.layout.dbu))).count() for h in heads]
        r = round(2 * HEAD_OHM / counts[0], 2)
        print(f"  {name}: body w {w:.2f} l {l:.2f}, heads of {counts[0]} and {counts[1]} licons, "
              f"r = 2 x {HEAD_OHM:g} / {counts[0]} = {r:.2f} ohm")
        s = want.get(name)
        if (drawn.count() != 1 or counts[0] != counts[1] or s is None or abs(s["w"] - w) > 0.005
                or abs(s["l"] - l) > 0.005 or abs(s.get("r", -1) - r) > 0.005):
            print(f"  {name}: differs from {schematic}: {s}")
            ok = False
    return ok


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "layout", "dac_core.gds")
    d = Drawing("dac_core")
    print("drawing dac_core")
    ports = draw_core(d)
    print_map()

    # label every port on its metal
    for name, value in ports.items():
        if name in ("bbox", "network", "resistors"):
            continue
        metal, box = value
        d.label("avdd" if name == "avdd_bias" else name, metal, *box)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    d.write(out)
    x1, y1, x2, y2 = ports["bbox"]
    print(f"wrote {os.path.relpath(out, root)}: {x2 - x1:.2f} x {y2 - y1:.2f} um")

    # check the resistors against the schematic and the avdd drop against its rules
    print("resistors against ip/dac_resnet.sp:")
    ok = check_resistors(d, ports["resistors"], os.path.join(root, "ip", "dac_resnet.sp"))
    ok = report_drop(ports["network"]) and ok
    sys.exit(0 if ok else 1)
