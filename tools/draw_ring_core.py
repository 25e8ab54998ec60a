#!/usr/bin/env python3
import math
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "ring_core.gds")

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
          "hvi": (75, 20), "lvid": (81, 60), "hvtp": (78, 44), "met2_label": (69, 5), "met3_label": (70, 5)}

# RULES (um), with some margin, on the 5 nm grid
SDW = 0.45          # contacted source/drain region between two gates
ENDCAP = 0.15       # poly past diffusion
BAR_GAP = 0.40      # diffusion edge to a gate bar
BAR = 0.33          # gate bar, poly pad and li pad
BAR_C = BAR_GAP + BAR / 2
STRAP0, PITCH, STRAP = 1.10, 0.70, 0.32   # first metal-2 strap from the diffusion edge, strap pitch, height
M1W = 0.26          # metal-1 pad over a cut
STRIPE, LANE_W = 0.23, 0.14   # narrow metal 1 keeps the ring nodes' sidewall capacitance down
RAIL, TAPH = 0.60, 0.41
LANE_GAP, LANE_PITCH, COL_MARGIN = 0.45, 0.70, 0.30
TRACK = 0.33        # metal-3 track
WMAX = {"pair": 4.0, "load": 7.5, "cross": 5.0, "tail": 10.0, "inj": 8.0}  # widest finger


def grid(value):
    return round(value / 0.005) * 0.005


# SIZES
def number(text, params):
    text = text.strip().strip("{}'\"")
    found = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(u|n|m)?", text.lower())
    if found:
        return float(found[1]) * {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1.0}[found[2]]
    try:
        return float(eval(text.lower(), {"__builtins__": {}}, dict(params)))
    except NameError as error:
        raise SystemExit(f"draw_ring_core: cannot size '{text}': {error}") from None


def devices(cell):
    """{instance: (model, total W, L, nodes)}"""
    lines, params, found = [], {}, {}
    for line in open(os.path.join(ROOT, "spice", f"{cell}.spice")):
        line = line.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    for line in lines:
        words = [w for w in re.sub(r"\s*=\s*", "=", line).split() if w.lower() != "params:"]
        pairs = [w.split("=", 1) for w in words if "=" in w]
        if words[0].lower() in (".param", ".subckt"):
            for key, value in pairs:
                params[key.lower()] = number(value, params)
        elif words[0][0].lower() in "xm" and pairs:
            values = {key.lower(): number(value, params) for key, value in pairs}
            plain = [w.lower() for w in words if "=" not in w]
            found[plain[0]] = (plain[-1], values["w"] * values.get("m", 1.0), values["l"], plain[1:5])
    return found


def fingers(width, role):
    count = max(2, math.ceil(width / WMAX[role] - 1e-9))
    count += count % 2
    if grid(width / count) < 0.42:
        raise SystemExit(f"draw_ring_core: {role} W = {width:g} um gives fingers under 0.42 um, and two is the fewest")
    return count, grid(width / count)


def marks(model, polarity):
    kinds = {"nfet_01v8": [], "nfet_01v8_lvt": ["lvtn"], "pfet_01v8": [], "pfet_01v8_lvt": ["lvtn"],
             "pfet_01v8_hvt": ["hvtp"], "nfet_03v3_nvt": ["lvtn", "hvi", "lvid"], "nfet_05v0_nvt": ["lvtn", "hvi"],
             "nfet_g5v0d10v5": ["hvi"]}
    name = model.replace("sky130_fd_pr__", "")
    if name not in kinds or not name.startswith(polarity):
        raise SystemExit(f"draw_ring_core: this floor plan draws no {model} where a {polarity} stands")
    return ["nsdm" if polarity == "nfet" else "psdm"] + kinds[name]


# The floor plan wires each device as the schematic does now, so any other connection stops it.
CELL, INJ = devices("delay_cell"), devices("inj_pair")
WIRING = {"xm1": ["outn", "inp", "tail", "vss"], "xm2": ["outp", "inn", "tail", "vss"],
          "xd1": ["outn", "outn", "vdd", "vdd"], "xd2": ["outp", "outp", "vdd", "vdd"],
          "xc1": ["outn", "outp", "vdd", "vdd"], "xc2": ["outp", "outn", "vdd", "vdd"],
          "xt": ["tail", "vtail", "vss", "vss"]}
for name, nodes in WIRING.items():
    if name not in CELL or CELL[name][3] != nodes:
        raise SystemExit(f"draw_ring_core: delay_cell's {name} is no longer wired {' '.join(nodes)}")
SWITCHES = [["a", "pulse", "mid", "vss"], ["mid", "pulse", "b", "vss"]]
if [INJ.get(name, (0, 0, 0, []))[3] for name in ("xm1", "xm2")] != SWITCHES:
    raise SystemExit("draw_ring_core: inj_pair is no longer two switches in series from a to b")
for table, first, second in ((CELL, "xm1", "xm2"), (CELL, "xd1", "xd2"), (CELL, "xc1", "xc2"), (INJ, "xm1", "xm2")):
    if table[first][:3] != table[second][:3]:
        raise SystemExit(f"draw_ring_core: {first} and {second} differ; this layout draws them as a matched pair")


# DRAWING
class Canvas:
    """Boxes in um. In a mirrored column, x is reflected about the column's centre."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_core")
        self.mirror = None
        self.metal1 = []

    def box(self, layer, x1, y1, x2, y2):
        if self.mirror is not None:
            x1, x2 = 2 * self.mirror - x2, 2 * self.mirror - x1
        x1, x2, y1, y2 = sorted((grid(x1), grid(x2))) + sorted((grid(y1), grid(y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        if layer == "met1":
            self.metal1.append((x1, y1, x2, y2))

    def square(self, layer, x, y, size_x, size_y=None):
        size_y = size_x if size_y is None else size_y
        self.box(layer, x - size_x / 2, y - size_y / 2, x + size_x / 2, y + size_y / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


def via(cv, x, y):
    cv.square("via", x, y, 0.15)
    cv.square("met1", x, y, M1W, 0.36)
    cv.square("met2", x, y, 0.36, STRAP)


def via2(cv, x, y):
    via(cv, x, y)
    cv.square("met2", x, y, 0.40)
    cv.square("via2", x, y, 0.20)
    cv.square("met3", x, y, 0.40, TRACK)


def gate_contact(cv, x, y):
    cv.square("poly", x, y, BAR)
    cv.square("licon", x, y, 0.17)
    cv.square("npc", x, y, 0.37)
    cv.square("li", x, y, BAR)
    cv.square("mcon", x, y, 0.17)
    cv.square("met1", x, y, M1W, 0.36)


def stripe(cv, x, y1, y2, width=STRIPE):
    cv.box("met1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def cuts(pitch, low, high):
    """Centres of 0.17 um cuts at pitch, centred between low and high"""
    count = max(1, int((high - low - 0.17) / pitch + 1e-9) + 1)
    first = grid((low + high - (count - 1) * pitch) / 2)
    return [first + i * pitch for i in range(count)]


class Row:
    """regions[i] is a source/drain net, gates[i] "top", "bot" (the side of its bar) or "dummy". A dummy's gate
    is tied to the outer region beside it, so all its terminals share one net."""

    def __init__(self, cx, y0, wf, length, regions, gates, right_tie=None, source=SDW):
        self.wf, self.length, self.regions, self.gates, self.right_tie = wf, length, regions, gates, right_tie
        self.sizes = [source if net == regions[0] else SDW for net in regions]
        self.width = grid(sum(self.sizes) + len(gates) * length)
        self.x0, self.y0 = grid(cx - self.width / 2), y0
        self.top, self.bot = y0 + wf, y0

    def rx(self, i):
        return self.x0 + sum(self.sizes[:i]) + i * self.length + self.sizes[i] / 2

    def gx(self, i):
        return self.x0 + sum(self.sizes[:i + 1]) + i * self.length

    def draw(self, cv):
        cv.box("diff", self.x0, self.y0, self.x0 + self.width, self.top)
        licons = cuts(0.34, self.y0 + 0.065, self.top - 0.065)
        mcons = cuts(0.36, self.y0 + 0.065, self.top - 0.065)
        for i in range(len(self.regions)):
            x = self.rx(i)
            for y in licons:
                cv.square("licon", x, y, 0.17)
            for y in mcons:
                cv.square("mcon", x, y, 0.17)
            cv.box("li", x - 0.085, min(licons[0] - 0.165, mcons[0] - 0.085), x + 0.085,
                   max(licons[-1] + 0.165, mcons[-1] + 0.085))
        for i, kind in enumerate(self.gates):
            side = self.dummy_side(i) if kind == "dummy" else kind
            up = BAR_GAP + BAR if side == "top" else ENDCAP
            down = BAR_GAP + BAR if side == "bot" else ENDCAP
            cv.box("poly", self.gx(i), self.y0 - down, self.gx(i) + self.length, self.top + up)
            if kind == "dummy":
                self.dummy_pad(cv, i)

    def dummy_side(self, i):
        """Away from the row's only bar, or top-left and bottom-right, unless right_tie says otherwise"""
        bars = set(self.gates) - {"dummy"}
        if i > 0 and self.right_tie:
            return self.right_tie
        if bars == {"top"}:
            return "bot"
        if bars == {"bot"}:
            return "top"
        return "top" if i == 0 else "bot"

    def bar_y(self, side):
        return self.top + BAR_C if side == "top" else self.bot - BAR_C

    def dummy_pad(self, cv, i):
        outer = 0 if i == 0 else len(self.regions) - 1
        x, y = self.rx(outer), self.bar_y(self.dummy_side(i))
        left, right = min(x - BAR / 2, self.gx(i)), max(x + BAR / 2, self.gx(i) + self.length)
        cv.box("poly", left, y - BAR / 2, right, y + BAR / 2)
        cv.square("licon", x, y, 0.17)
        cv.square("npc", x, y, 0.37)
        cv.square("li", x, y, BAR)
        cv.box("li", x - 0.085, min(y, self.y0 + 0.1), x + 0.085, max(y, self.top - 0.1))

    def bar(self, cv, side, x_from, x_to):
        y = self.bar_y(side)
        cv.box("poly", min(x_from, x_to), y - BAR / 2, max(x_from, x_to), y + BAR / 2)

    def span(self, side):
        used = [i for i, kind in enumerate(self.gates) if kind == side]
        return self.gx(used[0]), self.gx(used[-1]) + self.length

    def stripes(self, targets):
        """(x, low, high, net, strap y) of the metal-1 stripe from each region to its net's strap"""
        contacts = cuts(0.36, self.y0 + 0.065, self.top - 0.065)
        found = []
        for i, net in enumerate(self.regions):
            y = targets[net]
            if y > self.top:
                found.append((self.rx(i), contacts[0] - 0.145, y + 0.18, net, y))
            else:
                found.append((self.rx(i), y - 0.18, contacts[-1] + 0.145, net, y))
        return found

    def route(self, cv, targets, straps):
        for x, low, high, net, y in self.stripes(targets):
            stripe(cv, x, low, high)
            via(cv, x, y)
            straps.setdefault(y, []).append(x)


def pair_nets(pairs, source, a, b, dummies=True):
    """Devices a and b, each (drain, bar side), of 2 * pairs fingers each in the order ABBA ABBA"""
    regions, gates = [source], []
    for k in range(2 * pairs):
        drain, side = a if k % 4 in (0, 3) else b
        regions += [drain, source]
        gates += [side, side]
    if dummies:
        regions, gates = [source] + regions + [source], ["dummy"] + gates + ["dummy"]
    return regions, gates


def sized(device, role):
    count, finger = fingers(device[1], role)
    return count, finger, device[2]


MARKS = {"p": marks(CELL["xm1"][0], "nfet"), "t": marks(CELL["xt"][0], "nfet"), "d": marks(CELL["xd1"][0], "pfet"),
         "c": marks(CELL["xc1"][0], "pfet"), "j": marks(INJ["xm1"][0], "nfet")}
if any(layer in MARKS[name] for name in "ptdc" for layer in ("hvi", "lvid")):
    raise SystemExit("draw_ring_core: this floor plan draws thick oxide only for the injection pair")
p_nf, p_wf, p_l = sized(CELL["xm1"], "pair")
d_nf, d_wf, d_l = sized(CELL["xd1"], "load")
c_nf, c_wf, c_l = sized(CELL["xc1"], "cross")
t_nf, t_wf, t_l = sized(CELL["xt"], "tail")

# ROWS OF ONE STAGE
# (finger width, L, (regions, gates))
ROWS = {
    "t": (t_wf, t_l, ([["vss", "tail"][i % 2] for i in range(t_nf + 1)], ["bot"] * t_nf)),  # xt
    "p": (p_wf, p_l, pair_nets(p_nf // 2, "tail", ("outn", "top"), ("outp", "bot"))),   # xm1 (gate inp), xm2 (inn)
    "d": (d_wf, d_l, pair_nets(d_nf // 2, "vdd", ("outn", "top"), ("outp", "top"))),    # xd1, xd2, gates tied to drains
    "c": (c_wf, c_l, pair_nets(c_nf // 2, "vdd", ("outn", "top"), ("outp", "bot"))),    # xc1 (gate outp), xc2 (outn)
}
SOURCE = {"p": 0.75}   # wider sources hold the drains' stripes farther off
J_GAP = 0.60


def row_at(name, cx, y0):
    # The pair's and the cross-coupled pair's bottom bars leave to the right in poly, so their right dummies tie on top.
    finger, length, nets = ROWS[name]
    return Row(cx, y0, finger, length, *nets, right_tie="top" if name in ("p", "c") else None,
               source=SOURCE.get(name, SDW))


# The injection rows stand side by side. A wider switch takes taller fingers rather than widen the column.
j_nf, j_wf, j_l = sized(INJ["xm1"], "inj")
ROOM = max(row_at(name, 0, 0).width for name in ROWS) + 1.0
while j_nf > 2 and 2 * (j_nf * j_l + (j_nf + 1) * SDW) + J_GAP > ROOM:
    j_nf -= 2
j_wf = grid(INJ["xm1"][1] / j_nf)
ROWS["ja"] = (j_wf, j_l, ([["mid", "a"][i % 2] for i in range(j_nf + 1)], ["top"] * j_nf))   # injection xm1
ROWS["jb"] = (j_wf, j_l, ([["mid", "b"][i % 2] for i in range(j_nf + 1)], ["top"] * j_nf))   # injection xm2

# HEIGHTS, bottom to top
TO_RAIL = STRAP / 2 + 0.18 + RAIL / 2
BAR_TO_RAIL = BAR_C + STRAP / 2 + 0.175 + RAIL / 2
Y_VSS = 0.6
T_BOT = Y_VSS + BAR_TO_RAIL
T_TOP = T_BOT + t_wf
Y_TAP = T_TOP + 0.55                       # keeps the input pair within LU.2's reach of a substrate tap
Y_TAIL = T_TOP + STRAP0                    # one tall strap: tail drains below, the pair's sources above
P_BOT = Y_TAIL + PITCH + STRAP0
P_TOP = P_BOT + p_wf
Y_OUT1 = {"outp": P_TOP + STRAP0, "outn": P_TOP + STRAP0 + PITCH}   # pair and diode loads
D_BOT = Y_OUT1["outn"] + STRAP0
D_TOP = D_BOT + d_wf
Y_VDD = D_TOP + BAR_TO_RAIL + 0.20          # a tall rail: diode loads below, cross-coupled pair above
C_BOT = Y_VDD + BAR_TO_RAIL + 0.20
C_TOP = C_BOT + c_wf
Y_OUT2 = {"outp": C_TOP + STRAP0, "outn": C_TOP + STRAP0 + PITCH}   # cross-coupled pair and injection
J_BOT = Y_OUT2["outn"] + STRAP0 + 0.40
J_TOP = J_BOT + j_wf
Y_MID = J_TOP + STRAP0
Y_PULSE = Y_MID + PITCH
Y_VSS_TOP = Y_PULSE + TO_RAIL
HEIGHT = grid(Y_VSS_TOP + 0.61)
BUS_Y = {"vtail": T_BOT - BAR_C, "pulse": Y_PULSE}
TARGETS = {"t": {"vss": Y_VSS, "tail": Y_TAIL}, "p": {"tail": Y_TAIL + PITCH, **Y_OUT1},
           "d": {"vdd": Y_VDD - 0.30, **Y_OUT1}, "c": {"vdd": Y_VDD + 0.30, **Y_OUT2},
           "ja": {"a": Y_OUT2["outp"], "mid": Y_MID}, "jb": {"b": Y_OUT2["outn"], "mid": Y_MID}}
BOTTOM = {"t": T_BOT, "p": P_BOT, "d": D_BOT, "c": C_BOT, "ja": J_BOT, "jb": J_BOT}


def stage_rows(cx, offset):
    rows = {name: row_at(name, cx + offset[name], BOTTOM[name]) for name in ("t", "p", "d", "c")}
    left = cx + offset["ja"] - (WIDE["ja"] + J_GAP + WIDE["jb"]) / 2
    rows["ja"] = row_at("ja", left + WIDE["ja"] / 2, J_BOT)
    rows["jb"] = row_at("jb", left + WIDE["ja"] + J_GAP + WIDE["jb"] / 2, J_BOT)
    return rows


def inner_source(row):
    """The last source clear of the right dummy's tie"""
    return max(i for i, net in enumerate(row.regions[:-2]) if net == row.regions[0])


def bar_stripes(rows):
    """The cross-coupled pair's top bar rises from over a source to the outp strap."""
    c = rows["c"]
    return [(c.rx(inner_source(c)), c.bar_y("top"), Y_OUT2["outp"] + 0.18, "outp", Y_OUT2["outp"])]


def clash(lower, upper):
    """Stripes from either side of shared straps must stay 0.4 um apart, or meet exactly on one via."""
    for x1, low1, high1, net1, y1 in lower:
        for x2, low2, high2, net2, y2 in upper:
            apart = abs(x1 - x2)
            merged = net1 == net2 and y1 == y2 and apart < 0.003
            if low1 < high2 + 0.14 and low2 < high1 + 0.14 and apart < 0.40 and not merged:
                return True
    return False


def offsets():
    """The smallest sideways move of the rows above each pair of shared output straps that clears the rows below"""
    offset = dict.fromkeys(ROWS, 0.0)
    for lower, upper in (("p", "d"), ("c", "ja")):
        for step in sorted(range(-40, 41), key=lambda n: (abs(n), n)):
            trial = dict(offset, **{upper: offset[lower] + step * 0.025})
            trial["jb"] = trial["ja"]
            rows = stage_rows(0, trial)
            below = rows[lower].stripes(TARGETS[lower]) + (bar_stripes(rows) if lower == "c" else [])
            above = [one for name in ((upper, "jb") if upper == "ja" else (upper,))
                     for one in rows[name].stripes(TARGETS[name])]
            if not clash(below, above):
                offset = trial
                break
        else:
            raise SystemExit(f"draw_ring_core: no sideways offset of row {upper} clears the stripes of row {lower}")
    return offset


# COLUMN, in x from its outer edge: the rows, then four lanes at the inner edge
WIDE = {name: row_at(name, 0, 0).width for name in ROWS}
OFFSET = offsets()
SPAN = [(row.x0, row.x0 + row.width) for row in stage_rows(0, OFFSET).values()]
ROW_CX = grid(COL_MARGIN - min(left for left, _ in SPAN))
ROWS_RIGHT = ROW_CX + max(right for _, right in SPAN)
LANE = {name: grid(ROWS_RIGHT + LANE_GAP + n * LANE_PITCH) for n, name in enumerate(("inn", "outn", "inp", "outp"))}
COL_W = grid(max(LANE.values()) + 0.45)
X0 = 1.0
WIDTH = grid(2 * X0 + 4 * COL_W)

# RING TRACKS on metal 3 over the input pairs. Tracks whose ends meet near a column edge (n1 and n4, n2 and
# n3, n2 and n4) take different levels, and no two complementary nodes run side by side.
LEVEL_PITCH = max(0.75, min(1.20, (p_wf - 0.20) / 3))
LEVEL = [grid(P_TOP - 0.10 - (3 - i) * LEVEL_PITCH) for i in range(4)]
TRACK_Y = {"n4p": LEVEL[0], "n1n": LEVEL[1], "n4n": LEVEL[2], "n1p": LEVEL[3],
           "n3p": LEVEL[0], "n2n": LEVEL[1], "n3n": LEVEL[2], "n2p": LEVEL[3]}
IN_SPAN = (P_BOT - BAR_C - 0.18, P_TOP + BAR_C + 0.18)
OUT_SPAN = (LEVEL[0] - 0.2, Y_OUT2["outn"] + 0.2)
ORDER = [(1, False), (2, False), (4, True), (3, True)]   # common centroid: 1 and 3, 2 and 4 mirror about the centre


def column_of(k):
    position = [stage for stage, _ in ORDER].index(k)
    return X0 + COL_W * position, ORDER[position][1]


def lane_x(k, name):
    left, mirrored = column_of(k)
    return grid(left + COL_W - LANE[name] if mirrored else left + LANE[name])


def stage(cv, k, left):
    """Stage k in the column whose outer edge is at left, drawn as if unmirrored"""
    lane = {name: left + x for name, x in LANE.items()}
    rows = stage_rows(left + ROW_CX, OFFSET)
    for row in rows.values():
        row.draw(cv)
    t, p, d, c, ja, jb = rows.values()

    # Stripes and straps
    straps = {}
    for name, row in rows.items():
        row.route(cv, TARGETS[name], straps)
    for net, ends in (("outp", Y_OUT1), ("outn", Y_OUT1), ("outp", Y_OUT2), ("outn", Y_OUT2)):
        straps[ends[net]].append(lane[net])
        via(cv, lane[net], ends[net])
    for y, xs in straps.items():
        if abs(y - Y_VDD) > 0.5 and y != Y_VSS:
            cv.box("met2", min(xs) - 0.18, y - STRAP / 2, max(xs) + 0.18, y + STRAP / 2)
    tail = straps[Y_TAIL] + straps[Y_TAIL + PITCH]
    cv.box("met2", min(tail) - 0.18, Y_TAIL - STRAP / 2, max(tail) + 0.18, Y_TAIL + PITCH + STRAP / 2)

    # Tail gates to the vtail bus
    t.bar(cv, "bot", *t.span("bot"))
    for i, net in enumerate(t.regions):
        if net == "tail":
            gate_contact(cv, t.rx(i), t.bar_y("bot"))
            via(cv, t.rx(i), BUS_Y["vtail"])

    # Input pair gates to the in lanes
    x, y = p.rx(inner_source(p)), p.bar_y("top")
    p.bar(cv, "top", *p.span("top"))
    gate_contact(cv, x, y)
    via(cv, x, y)
    cv.box("met2", x, y - STRAP / 2, lane["inp"], y + STRAP / 2)
    via(cv, lane["inp"], y)
    p.bar(cv, "bot", p.span("bot")[0], lane["inn"])
    gate_contact(cv, lane["inn"], p.bar_y("bot"))
    for name in ("inp", "inn"):
        stripe(cv, lane[name], *IN_SPAN, LANE_W)

    # Diode loads. A poly loop over each drain joins its two gates, and the drain's li rises to a contact on it.
    for i, net in enumerate(d.regions):
        if net in ("outp", "outn") and 0 < i < len(d.regions) - 1:
            x, y = d.rx(i), d.bar_y("top")
            cv.box("poly", d.gx(i - 1), y - BAR / 2, d.gx(i) + d.length, y + BAR / 2)
            cv.square("licon", x, y, 0.17)
            cv.square("npc", x, y, 0.37)
            cv.box("li", x - 0.085, d.top - 0.1, x + 0.085, y + 0.165)

    # Cross-coupled gates: xc1 to the outp strap, xc2 to the outn lane
    (x, y, high, _, strap), = bar_stripes(rows)
    c.bar(cv, "top", *c.span("top"))
    gate_contact(cv, x, y)
    stripe(cv, x, y, high)
    via(cv, x, strap)
    c.bar(cv, "bot", c.span("bot")[0], lane["outn"])
    gate_contact(cv, lane["outn"], c.bar_y("bot"))

    # Injection gates to pulse in stage 1, to vss in the dummies
    ja.bar(cv, "top", ja.x0, jb.x0 + jb.width)
    for row in (ja, jb):
        for i, net in enumerate(row.regions):
            if net in ("a", "b"):
                x, y = row.rx(i), row.bar_y("top")
                gate_contact(cv, x, y)
                stripe(cv, x, y, BUS_Y["pulse"] if k == 1 else Y_VSS_TOP)
                via(cv, x, BUS_Y["pulse"] if k == 1 else Y_VSS_TOP)

    # Out lanes
    for name in ("outp", "outn"):
        stripe(cv, lane[name], *OUT_SPAN, LANE_W)

    # Implants and marks; thick oxide is one band, drawn in main
    for name, (first, last) in {"t": (t, t), "p": (p, p), "d": (d, d), "c": (c, c), "j": (ja, jb)}.items():
        for layer in MARKS[name]:
            if layer not in ("hvi", "lvid"):
                margin = 0.13 if layer.endswith("sdm") else 0.25
                cv.box(layer, first.x0 - margin, first.bot - margin, last.x0 + last.width + margin, last.top + margin)


def ring_tracks(cv):
    """Each node's track runs from its out lane to the next stage's in lane. The shorter ones are padded to the
    longest beyond the end farther from the centre, where no other track on their level runs."""
    ends = {}
    for k in range(1, 5):
        following = k % 4 + 1
        for side in "pn":
            into = {"p": "inn", "n": "inp"}[side] if following == 1 else f"in{side}"   # stage 1 takes n4n on inp
            ends[f"n{k}{side}"] = (lane_x(k, f"out{side}"), lane_x(following, into))
    longest = max(abs(b - a) for a, b in ends.values())
    centre = WIDTH / 2
    for net, (start, end) in ends.items():
        near, far = sorted((start, end), key=lambda x: abs(x - centre))
        far = near + math.copysign(longest, far - near)
        y = TRACK_Y[net]
        cv.box("met3", min(near, far) - 0.2, y - TRACK / 2, max(near, far) + 0.2, y + TRACK / 2)
        for x in (start, end):
            via2(cv, x, y)
        cv.label("met3_label", net, (start + end) / 2, y)
    return longest + 0.4


def tap_strip(cv, y, kind, avoid):
    """Full-width tap, contacted where no other metal 1 comes near"""
    cv.box("tap", 0.2, y - TAPH / 2, WIDTH - 0.2, y + TAPH / 2)
    cv.box("psdm" if kind == "p" else "nsdm", 0.075, y - TAPH / 2 - 0.125, WIDTH - 0.075, y + TAPH / 2 + 0.125)
    cv.box("li", 0.2, y - BAR / 2, WIDTH - 0.2, y + BAR / 2)
    for x in cuts(0.5, 0.28, WIDTH - 0.28):
        cv.square("licon", x, y, 0.17)
    for x in cuts(0.9, 0.6, WIDTH - 0.6):
        if not any(x1 - 0.5 < x < x2 + 0.5 and y1 < y + 0.5 and y2 > y - 0.5 for x1, y1, x2, y2 in avoid):
            cv.square("mcon", x, y, 0.17)
            via(cv, x, y)


def main():
    cv = Canvas()
    for k, mirrored in ORDER:
        left = column_of(k)[0]
        cv.mirror = left + COL_W / 2 if mirrored else None
        stage(cv, k, left)
    cv.mirror = None
    track = ring_tracks(cv)

    # Rails and buses, with vss posts at both ends
    def bus(y, height=STRAP, right=WIDTH - 0.2):
        cv.box("met2", 0.2, y - height / 2, right, y + height / 2)

    for y in (Y_VSS, Y_VSS_TOP):
        bus(y, RAIL)
    bus(Y_VDD, RAIL + 0.40)
    for y in (BUS_Y["vtail"], Y_TAP):
        bus(y)
    bus(BUS_Y["pulse"], right=column_of(1)[0] + COL_W)
    for x in (0.5, WIDTH - 0.5):
        stripe(cv, x, Y_VSS, Y_VSS_TOP)
        for y in (Y_VSS, Y_TAP, Y_VSS_TOP):
            via(cv, x, y)
    avoid = list(cv.metal1)
    for y, kind in ((Y_VSS, "p"), (Y_TAP, "p"), (Y_VDD, "n"), (Y_VSS_TOP, "p")):
        tap_strip(cv, y, kind, avoid)
    cv.box("nwell", 0, D_BOT - BAR_C - BAR, WIDTH, C_TOP + BAR_C + BAR)
    for marker in set(MARKS["j"]) & {"hvi", "lvid"}:
        cv.box(marker, 0, J_BOT - 0.85, WIDTH, HEIGHT if marker == "hvi" else J_TOP + BAR_C + BAR)

    for name in ("nsdm", "psdm", "lvtn", "hvtp", "npc"):   # merged, to avoid spacing errors between slivers
        layer = cv.layout.layer(*LAYERS[name])
        merged = db.Region(cv.top.shapes(layer)).merged()
        cv.top.shapes(layer).clear()
        cv.top.shapes(layer).insert(merged)
    for net, y in (("vss", Y_VSS), ("vdd", Y_VDD), *BUS_Y.items()):
        cv.label("met2_label", net, 0.35, y)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    cv.layout.write(OUT)
    print(f"ring_core: {WIDTH:.2f} x {HEIGHT:.2f} um = {WIDTH * HEIGHT:.0f} um2; fingers: pair {p_nf} x {p_wf:g}, "
          f"diode {d_nf} x {d_wf:g}, cross {c_nf} x {c_wf:g}, tail {t_nf} x {t_wf:g}, injection {j_nf} x {j_wf:g}")
    print(f"each ring wire: {track:.2f} um track, {OUT_SPAN[1] - OUT_SPAN[0]:.2f} um out lane, "
          f"{IN_SPAN[1] - IN_SPAN[0]:.2f} um in lane; wrote {os.path.relpath(OUT, ROOT)}")


if __name__ == "__main__":
    main()
