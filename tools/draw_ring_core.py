#!/usr/bin/env python3
import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "ring_core.gds")

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
          "hvi": (75, 20), "lvid": (81, 60), "hvtp": (78, 44), "met1_label": (68, 5), "met2_label": (69, 5)}

# RULES (um), with some margin, on the 5 nm grid
SDW = 0.45          # contacted source/drain region between two gates
ENDCAP = 0.15       # poly past diffusion
BAR_GAP = 0.40      # diffusion edge to a gate bar
BAR = 0.33          # gate bar, poly pad and li pad
BAR_C = BAR_GAP + BAR / 2
M1W = 0.26          # metal-1 pad over a cut
STRIPE = 0.23       # metal 1 over a column of contacts
WIRE = 0.14         # narrowest metal 1 and 2, for straps, jogs and ring tracks
PAD = 0.32          # metal-2 pad over a via
APART = 0.40        # least distance between the centres of two stripes that may meet in y
RAIL, TAPH = 0.60, 0.41
POST = 0.30         # metal-3 post
STRAP0 = 1.10       # diffusion edge to the first strap where a gate bar lies between
PITCH = 0.70        # tail and latch straps
OUT_PITCH = 1.00    # out straps, apart to keep the two halves of a node off each other
TRACK_GAPS = [1.20, 0.80, 1.20, 0.80, 1.20]   # ring tracks, wider between the two halves of a node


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


def statements(cell):
    lines = []
    for line in open(os.path.join(ROOT, "spice", f"{cell}.spice")):
        line = line.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [[word for word in re.sub(r"\s*=\s*", "=", line).split() if word.lower() != "params:"] for line in lines]


def devices(cell):
    """{instance: (model, total W, L, nodes)}"""
    params, found = {}, {}
    for words in statements(cell):
        pairs = [word.split("=", 1) for word in words if "=" in word]
        if words[0].lower() in (".param", ".subckt"):
            for key, value in pairs:
                params[key.lower()] = number(value, params)
        elif words[0][0].lower() in "xm" and pairs:
            values = {key.lower(): number(value, params) for key, value in pairs}
            plain = [word.lower() for word in words if "=" not in word]
            found[plain[0]] = (plain[-1], values["w"] * values.get("m", 1.0), values["l"], plain[1:5])
    return found


def instances(cell):
    """{instance: nodes and subcircuit} of the instances that carry no parameters"""
    return {words[0].lower(): [word.lower() for word in words[1:]] for words in statements(cell)
            if words[0][0].lower() == "x" and not any("=" in word for word in words)}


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
WIRING = {"xin1": ["outn", "inp", "tail", "vss"], "xin2": ["outp", "inn", "tail", "vss"],
          "xx1": ["outn", "outp", "latch", "vss"], "xx2": ["outp", "outn", "latch", "vss"],
          "xr1": ["outn", "vbp", "vdd", "vdd"], "xr2": ["outp", "vbp", "vdd", "vdd"],
          "xdl1": ["outn", "outn", "vdd", "vdd"], "xdl2": ["outp", "outp", "vdd", "vdd"],
          "xtl": ["tail", "vtail", "vss", "vss"], "xtx": ["latch", "vtail", "vss", "vss"]}
for name, nodes in WIRING.items():
    if name not in CELL or CELL[name][3] != nodes:
        raise SystemExit(f"draw_ring_core: delay_cell's {name} is no longer wired {' '.join(nodes)}")
if set(CELL) != set(WIRING):
    raise SystemExit(f"draw_ring_core: delay_cell has devices this floor plan does not draw: "
                     f"{' '.join(sorted(set(CELL) - set(WIRING)))}")
SWITCHES = {"xm1": ["a", "pulse", "mid", "vss"], "xm2": ["mid", "pulse", "b", "vss"]}
if {name: device[3] for name, device in INJ.items()} != SWITCHES:
    raise SystemExit("draw_ring_core: inj_pair is no longer two switches in series from a to b")
for table, first, second in ((CELL, "xin1", "xin2"), (CELL, "xx1", "xx2"), (CELL, "xr1", "xr2"),
                             (CELL, "xdl1", "xdl2"), (INJ, "xm1", "xm2")):
    if table[first][:3] != table[second][:3]:
        raise SystemExit(f"draw_ring_core: {first} and {second} differ; this layout draws them as a matched pair")

# Stage k takes INPUTS[k] on (inp, inn); stage 1 takes n4n on inp, which closes the ring.
INPUTS = {1: ("n4n", "n4p"), 2: ("n1p", "n1n"), 3: ("n2p", "n2n"), 4: ("n3p", "n3n")}
RING = {f"x{k}": [*INPUTS[k], f"n{k}p", f"n{k}n", "vtail", "vbp", "vdd", "vss", "delay_cell"] for k in INPUTS}
RING.update({"xinj": ["n1p", "n1n", "pulse", "vss", "inj_pair"]})
RING.update({f"xdummy{k}": [f"n{k}p", f"n{k}n", "vss", "vss", "inj_pair"] for k in (2, 3, 4)})
if instances("ring_core") != RING:
    raise SystemExit("draw_ring_core: ring_core no longer places its stages and switches as this floor plan does")


def fingers(table, name, count):
    width = table[name][1] / count
    if abs(width - grid(width)) > 1e-6 or width < 0.42:
        raise SystemExit(f"draw_ring_core: {name} in {count} fingers gives {width:g} um, under 0.42 um or off grid")
    return grid(width), table[name][2]


P_W, P_L = fingers(CELL, "xin1", 4)
X_W, X_L = fingers(CELL, "xx1", 2)
R_W, R_L = fingers(CELL, "xr1", 4)
D_W, D_L = fingers(CELL, "xdl1", 1)
T_W, T_L = fingers(CELL, "xtl", 4)
J_W, J_L = fingers(INJ, "xm1", 2)
if fingers(CELL, "xtx", 2) != (T_W, T_L):
    raise SystemExit("draw_ring_core: the two tails share one row and need fingers of one size")
if D_L != R_L or D_W > R_W:
    raise SystemExit("draw_ring_core: the diode loads stand beside the triode loads and need their length, "
                     "in fingers no wider")

MARKS = {"t": marks(CELL["xtl"][0], "nfet"), "p": marks(CELL["xin1"][0], "nfet"), "x": marks(CELL["xx1"][0], "nfet"),
         "r": marks(CELL["xr1"][0], "pfet"), "d": marks(CELL["xdl1"][0], "pfet"), "j": marks(INJ["xm1"][0], "nfet")}
if any(layer in MARKS[name] for name in "tpxrd" for layer in ("hvi", "lvid")):
    raise SystemExit("draw_ring_core: this floor plan draws thick oxide only for the injection pair")


# DRAWING
class Canvas:
    """Boxes in um, drawn for the lower left stage and reflected about the centre lines where flip_x, flip_y say"""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_core")
        self.flip_x = self.flip_y = None
        self.metal1 = []

    def place(self, x, y):
        if self.flip_x is not None:
            x = 2 * self.flip_x - x
        if self.flip_y is not None:
            y = 2 * self.flip_y - y
        return x, y

    def box(self, layer, x1, y1, x2, y2):
        (x1, y1), (x2, y2) = self.place(x1, y1), self.place(x2, y2)
        x1, x2, y1, y2 = sorted((grid(x1), grid(x2))) + sorted((grid(y1), grid(y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        if layer == "met1":
            self.metal1.append((x1, y1, x2, y2))

    def square(self, layer, x, y, size_x, size_y=None):
        size_y = size_x if size_y is None else size_y
        self.box(layer, x - size_x / 2, y - size_y / 2, x + size_x / 2, y + size_y / 2)

    def label(self, layer, text, x, y):
        x, y = self.place(x, y)
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


def via(cv, x, y):
    cv.square("via", x, y, 0.15)
    cv.square("met1", x, y, M1W, 0.36)
    cv.square("met2", x, y, 0.36, PAD)


def via2(cv, x, y):
    cv.square("met2", x, y, 0.40, 0.30)
    cv.square("via2", x, y, 0.20)
    cv.square("met3", x, y, 0.40, 0.33)


def gate_contact(cv, x, y):
    cv.square("poly", x, y, BAR)
    cv.square("licon", x, y, 0.17)
    cv.square("npc", x, y, 0.37)
    cv.square("li", x, y, BAR)
    cv.square("mcon", x, y, 0.17)
    cv.square("met1", x, y, M1W, 0.36)


def cuts(pitch, low, high):
    """Centres of 0.17 um cuts at pitch, centred between low and high"""
    count = max(1, int((high - low - 0.17) / pitch + 1e-9) + 1)
    first = grid((low + high - (count - 1) * pitch) / 2)
    return [first + i * pitch for i in range(count)]


def strap(cv, y, xs, low=None, high=None):
    """A narrow metal-2 strap through the via pads at xs, solid where two pads nearly meet"""
    xs = sorted(xs)
    low = xs[0] if low is None else min(low, xs[0])
    high = xs[-1] if high is None else max(high, xs[-1])
    cv.box("met2", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
    for left, right in zip(xs, xs[1:]):
        if right - left < 0.36 + 0.30:
            cv.box("met2", left, y - PAD / 2, right, y + PAD / 2)


class Row:
    """regions[i] is a source/drain net, gates[i] "top" or "bot" (the side of its bar), or "tie top" or "tie bot":
    tied through a poly pad on that side to the region at the row end beside it."""

    def __init__(self, x0, y0, finger, length, regions, gates, bar_gap=BAR_GAP, bare=(), toward="top"):
        self.finger, self.length, self.regions, self.gates, self.bar_gap = finger, length, regions, gates, bar_gap
        self.bare, self.toward = bare, toward
        self.x0, self.y0, self.top = grid(x0), y0, y0 + finger
        self.width = grid(len(regions) * SDW + len(gates) * length)
        self.right = self.x0 + self.width
        self.contacts = cuts(0.36, y0 + 0.065, self.top - 0.065)

    def cuts(self, i):
        """Metal-1 contacts of region i: one at the end toward its strap for a bare region, else all"""
        if self.regions[i] not in self.bare:
            return self.contacts
        return self.contacts[-1:] if self.toward == "top" else self.contacts[:1]

    def rx(self, i):
        return self.x0 + i * (SDW + self.length) + SDW / 2

    def gx(self, i):
        return self.x0 + (i + 1) * SDW + i * self.length

    def bar_y(self, side):
        return self.top + self.bar_gap + BAR / 2 if side == "top" else self.y0 - self.bar_gap - BAR / 2

    def draw(self, cv):
        cv.box("diff", self.x0, self.y0, self.right, self.top)
        licons = cuts(0.34, self.y0 + 0.065, self.top - 0.065)
        for i in range(len(self.regions)):
            x = self.rx(i)
            for y in licons:
                cv.square("licon", x, y, 0.17)
            for y in self.cuts(i):
                cv.square("mcon", x, y, 0.17)
            cv.box("li", x - 0.085, min(licons[0] - 0.165, self.contacts[0] - 0.085), x + 0.085,
                   max(licons[-1] + 0.165, self.contacts[-1] + 0.085))
        for i, kind in enumerate(self.gates):
            side = kind.split()[-1]
            up = self.bar_gap + BAR if side == "top" else ENDCAP
            down = self.bar_gap + BAR if side == "bot" else ENDCAP
            cv.box("poly", self.gx(i), self.y0 - down, self.gx(i) + self.length, self.top + up)
            if kind.startswith("tie"):
                self.tie(cv, i, side)

    def tie(self, cv, i, side):
        outer = 0 if i == 0 else len(self.regions) - 1
        x, y = self.rx(outer), self.bar_y(side)
        left, right = min(x - BAR / 2, self.gx(i)), max(x + BAR / 2, self.gx(i) + self.length)
        cv.box("poly", left, y - BAR / 2, right, y + BAR / 2)
        cv.square("licon", x, y, 0.17)
        cv.square("npc", x, y, 0.37)
        cv.square("li", x, y, BAR)
        cv.box("li", x - 0.085, min(y, self.y0 + 0.1), x + 0.085, max(y, self.top - 0.1))

    def bar(self, cv, side, x_from, x_to):
        y = self.bar_y(side)
        cv.box("poly", min(x_from, x_to), y - BAR / 2, max(x_from, x_to), y + BAR / 2)

    def stripe(self, i, y, net=None):
        """(x, low, high, net, strap y) of a metal-1 stripe from region i to a strap at y"""
        net = net or self.regions[i]
        if y > self.top:
            return self.rx(i), self.cuts(i)[0] - 0.145, y + 0.18, net, y
        return self.rx(i), y - 0.18, self.cuts(i)[-1] + 0.145, net, y

    def stripes(self, targets):
        return [self.stripe(i, targets[net]) for i, net in enumerate(self.regions) if net in targets]


def draw_stripe(cv, stripe):
    x, low, high, _, y = stripe
    cv.box("met1", x - STRIPE / 2, low, x + STRIPE / 2, high)
    via(cv, x, y)


def pad_stripe(x, y, net):
    """The metal-1 pad of a gate contact, in the form of a stripe"""
    return x, y - 0.18, y + 0.18, net, None


def clash(lower, upper):
    """Stripes that meet in y must stay APART, or meet exactly on one via of their net."""
    for x1, low1, high1, net1, y1 in lower:
        for x2, low2, high2, net2, y2 in upper:
            apart = abs(x1 - x2)
            merged = net1 == net2 and y1 is not None and y1 == y2 and apart < 0.003
            if low1 < high2 + 0.14 and low2 < high1 + 0.14 and apart < APART and not merged:
                return True
    return False


def pair_nets(pairs, source, a, b):
    """Devices a and b, each (drain, bar side), of 2 * pairs fingers each in the order ABBA ABBA"""
    regions, gates = [source], []
    for k in range(2 * pairs):
        drain, side = a if k % 4 in (0, 3) else b
        regions += [drain, source]
        gates += [side, side]
    return regions, gates


# HEIGHTS in the lower half, from the vss rail up to vdd on the centre line
Y_VSS = 0.40
T_BAR = Y_VSS + RAIL / 2 + 0.175 + PAD / 2          # the vtail bus runs along the tails' gate bar
T_BOT = T_BAR + BAR_C
T_TOP = T_BOT + T_W
Y_LATCH = T_TOP + 0.50
Y_TAIL = Y_LATCH + PITCH
P_BOT = Y_TAIL + STRAP0
P_TOP, X_TOP = P_BOT + P_W, P_BOT + X_W
J_BAR_C = 0.75                                       # room for the switches' mid strap under the row
J_TOP = max(P_TOP, X_TOP) + STRAP0 - 0.45             # as high as the first out strap allows
J_BOT = J_TOP - J_W
if J_BOT - J_BAR_C < 0.40:
    raise SystemExit(f"draw_ring_core: injection fingers of {J_W:g} um reach below the core")
Y_OUT = {"outp": max(P_TOP, X_TOP) + STRAP0, "outn": max(P_TOP, X_TOP) + STRAP0 + OUT_PITCH}
L_BOT = Y_OUT["outn"] + 0.40
VBP_Y = L_BOT + R_W + BAR_C
HALF = grid(VBP_Y + PAD / 2 + 0.175 + RAIL / 2)     # vdd rail on the centre line
HEIGHT = 2 * HALF


# ROWS OF ONE STAGE, left to right from the core's edge: switches, latch, input pair; tails below, loads above
J_X0 = 1.10
# The ring-node drains of the latch, pair and loads reach their stripes through local interconnect from one
# contact at the end, which keeps metal 1 from running beside the source stripes. The switches keep full stripes,
# because local interconnect along their 8 um fingers would add to the switch resistance.
OUTS = ("outp", "outn")
j_regions = ["mid", "a", "mid", "b", "mid"]
J_ROW = Row(J_X0, J_BOT, J_W, J_L, j_regions, ["bot"] * 4, bar_gap=J_BAR_C - BAR / 2)
X_ROW = Row(J_ROW.right + 1.00, P_BOT, X_W, X_L, ["latch", "outn", "latch", "outp", "latch"], ["top"] * 4,
            bare=OUTS)
p_regions, p_gates = pair_nets(2, "tail", ("outn", "top"), ("outp", "bot"))
P_ROW = Row(X_ROW.right + 0.50, P_BOT, P_W, P_L, ["tail"] + p_regions + ["tail"], ["tie bot"] + p_gates + ["tie bot"],
            bare=OUTS)
EDGE = P_ROW.right + 0.35                            # inner edge of the stage, where the channel starts
P_SPAN = (P_ROW.gx(1), P_ROW.gx(len(p_gates)) + P_L)  # both input bars, equal in length
IN_REGION = {"inp": len(p_gates) - 1, "inn": len(p_gates)}   # the top bar over a source, the bottom under a drain
if P_ROW.regions[IN_REGION["inp"]] != "tail" or P_ROW.regions[IN_REGION["inn"]] == "tail":
    raise SystemExit("draw_ring_core: the input contacts no longer sit clear of the pair's stripes")
IN_X = {name: P_ROW.rx(i) for name, i in IN_REGION.items()}
IN_Y = {"inp": P_ROW.bar_y("top"), "inn": P_ROW.bar_y("bot")}

# Tails, the latch's under the latch and the pair's under the pair
T_REGIONS = ["vss", "latch", "vss", "tail", "vss", "tail", "vss"]
TAIL_STRAPS = {"tail": Y_TAIL, "latch": Y_LATCH}


def below_stripes():
    """Stripes from the switches, latch and pair up to the out straps, with the latch's gate loops"""
    found = X_ROW.stripes(Y_OUT) + P_ROW.stripes(Y_OUT)
    found += [J_ROW.stripe(1, Y_OUT["outp"], "outp"), J_ROW.stripe(3, Y_OUT["outn"], "outn")]
    for i, net in ((0, "outp"), (4, "outn")):
        x, y = X_ROW.rx(i), X_ROW.bar_y("top")
        found.append((x, y - 0.18, Y_OUT[net] + 0.18, net, Y_OUT[net]))
    return found


def tail_row(x0):
    return Row(x0, T_BOT, T_W, T_L, T_REGIONS, ["bot"] * 6)


def tail_fits(row):
    up = row.stripes(TAIL_STRAPS)
    down = X_ROW.stripes(TAIL_STRAPS) + P_ROW.stripes(TAIL_STRAPS)
    fits = not clash(up, down + [pad_stripe(IN_X["inn"], IN_Y["inn"], "inn")])
    return fits and row.x0 >= J_ROW.right + 1.00 and row.right <= EDGE


def load_rows(x0):
    triode_regions, triode_gates = pair_nets(2, "vdd", ("outn", "top"), ("outp", "top"))
    diode = Row(x0, L_BOT, D_W, D_L, ["outn", "vdd", "outp"], ["tie top", "tie top"], bare=OUTS,
                toward="bot")
    triode = Row(diode.right + 1.00, L_BOT, R_W, R_L, triode_regions, triode_gates, bare=OUTS, toward="bot")
    return diode, triode


def loads_fit(rows):
    down = [one for row in rows for one in row.stripes(Y_OUT)]
    return not clash(below_stripes(), down) and rows[0].x0 >= X_ROW.x0 - 1.0 and rows[1].right + 0.7 <= EDGE


def search(make, fits, start):
    for step in sorted(range(-160, 161), key=lambda n: (abs(n), n)):
        found = make(grid(start + step * 0.025))
        if fits(found):
            return found
    raise SystemExit(f"draw_ring_core: no place for {make.__name__} clears the stripes around it")


T_ROW = search(tail_row, tail_fits, X_ROW.x0)
DIODE, TRIODE = search(load_rows, loads_fit, X_ROW.x0)

# CHANNEL between the left and right stages, six ring tracks
TRACKS = [grid(EDGE + 0.45 + sum(TRACK_GAPS[:i])) for i in range(6)]
CENTRE = grid((TRACKS[2] + TRACKS[3]) / 2)
WIDTH = 2 * CENTRE
# The lower left stage is 1, and the others are it reflected: 2 to the right, 4 upward, 3 through the centre.
FLIPS = {1: (None, None), 2: (CENTRE, None), 3: (CENTRE, HALF), 4: (None, HALF)}
# Track of each ring node, in the order of the lower left stage's x; n1 and n3 share two, one in each half.
# A stage's straps and jogs on the left reach tracks left of those of the stage facing it on the same level.
TRACK_OF = {"n4p": 0, "n4n": 1, "n1p": 2, "n3n": 2, "n1n": 3, "n3p": 3, "n2n": 4, "n2p": 5}
POSTS = {"vss": 0.35, "vtail": 1.05, "vbp": 1.75}


def stage(cv, k):
    cv.flip_x, cv.flip_y = FLIPS[k]
    j, x, p, t, diode, triode = J_ROW, X_ROW, P_ROW, T_ROW, DIODE, TRIODE
    for row in (j, x, p, t, diode, triode):
        row.draw(cv)

    # Tails to the pair and latch sources, gates on the vtail bus
    up = t.stripes(TAIL_STRAPS)
    down = x.stripes(TAIL_STRAPS) + p.stripes(TAIL_STRAPS)
    for one in up + down + t.stripes({"vss": Y_VSS}):
        draw_stripe(cv, one)
    for net, y in TAIL_STRAPS.items():
        strap(cv, y, [one[0] for one in up + down if one[3] == net])
    t.bar(cv, "bot", t.gx(0), t.gx(len(t.gates) - 1) + t.length)
    for i, net in enumerate(t.regions):
        if net != "vss":
            gate_contact(cv, t.rx(i), T_BAR)
            via(cv, t.rx(i), T_BAR)

    # Pair and latch drains, switches and loads to the out straps
    loads = diode.stripes(Y_OUT) + triode.stripes(Y_OUT)
    for one in below_stripes() + loads:
        draw_stripe(cv, one)
    reach = min(one[0] for one in below_stripes() + loads)
    for net, y in Y_OUT.items():
        strap(cv, y, [one[0] for one in below_stripes() + loads if one[3] == net], low=reach, high=EDGE)

    # Input bars, contacted over a source and under a drain, jogs to the channel edge
    for name, side in (("inp", "top"), ("inn", "bot")):
        p.bar(cv, side, *P_SPAN)
        gate_contact(cv, IN_X[name], IN_Y[name])
        via(cv, IN_X[name], IN_Y[name])
        strap(cv, IN_Y[name], [IN_X[name]], high=EDGE)

    # Latch gate loops over each drain, contacted over the outer sources
    y = x.bar_y("top")
    x.bar(cv, "top", x.rx(0) - BAR / 2, x.gx(1) + x.length)
    x.bar(cv, "top", x.gx(2), x.rx(4) + BAR / 2)
    for i in (0, 4):
        gate_contact(cv, x.rx(i), y)

    # Loads: triode gates on the vbp bus from both ends of their bar, sources up to the vdd rail
    y = triode.bar_y("top")
    ends = (triode.x0 - 0.45, triode.right + 0.45)
    triode.bar(cv, "top", ends[0] - BAR / 2, ends[1] + BAR / 2)
    for end in ends:
        gate_contact(cv, end, y)
        via(cv, end, y)
    for row in (diode, triode):
        for one in row.stripes({"vdd": HALF}):
            draw_stripe(cv, one)

    # Switches: mid regions joined under the row, gates to pulse in stage 1 and to vss in the others
    mid_y = J_BOT - 0.30
    cv.box("met1", j.rx(0) - STRIPE / 2, mid_y - STRIPE / 2, j.rx(4) + STRIPE / 2, mid_y + STRIPE / 2)
    for i, net in enumerate(j.regions):
        if net == "mid":
            cv.box("met1", j.rx(i) - STRIPE / 2, mid_y, j.rx(i) + STRIPE / 2, j.contacts[-1] + 0.145)
    gate_x, gate_y = j.x0 - 0.50, j.bar_y("bot")
    j.bar(cv, "bot", gate_x - BAR / 2, j.gx(3) + j.length)
    gate_contact(cv, gate_x, gate_y)
    if k == 1:
        cv.label("met1_label", "pulse", gate_x, gate_y)
    else:
        cv.box("met1", gate_x - STRIPE / 2, gate_y, gate_x + STRIPE / 2, Y_VSS)
        via(cv, gate_x, Y_VSS)

    # Implants and marks
    groups = {"t": [t], "p": [p], "x": [x], "r": [triode], "d": [diode], "j": [j]}
    for name, rows in groups.items():
        for layer in MARKS[name]:
            if layer in ("hvi", "lvid"):
                continue
            margin = 0.13 if layer.endswith("sdm") else 0.25
            first, last = rows[0], rows[-1]
            cv.box(layer, first.x0 - margin, first.y0 - margin, last.right + margin, last.top + margin)
    if "hvi" in MARKS["j"]:
        cv.box("hvi", gate_x - 0.45, gate_y - 0.40, j.right + 0.40, j.top + 0.40)
    if "lvid" in MARKS["j"]:
        cv.box("lvid", j.x0 - 0.20, j.y0 - 0.20, j.right + 0.20, j.top + 0.20)


def ring(cv):
    """Each ring node runs from its stage's out strap along its track to the next stage's input jog. The shorter
    ones are padded to the longest along their own track, beyond the far end first."""
    cv.flip_x = cv.flip_y = None

    def mirrored(k, x, y):
        flip_x, flip_y = FLIPS[k]
        return (x if flip_x is None else 2 * flip_x - x), (y if flip_y is None else 2 * flip_y - y)

    links = {}
    for k in range(1, 5):
        following = k % 4 + 1
        for side in "pn":
            net = f"n{k}{side}"
            into = "inp" if INPUTS[following][0] == net else "inn"
            start = mirrored(k, EDGE, Y_OUT[f"out{side}"])
            end = mirrored(following, EDGE, IN_Y[into])
            inner = mirrored(following, IN_X[into], IN_Y[into])[0]
            links[net] = (start, end, inner)

    def length(start, end, inner, x):
        return abs(x - start[0]) + abs(end[1] - start[1]) + abs(x - inner)

    longest = max(length(*links[net], TRACKS[TRACK_OF[net]]) for net in links)
    for net, (start, end, inner) in links.items():
        x = TRACKS[TRACK_OF[net]]
        floor = HALF + 0.20 if min(start[1], end[1]) > HALF else 0.40
        ceiling = HALF - 0.20 if max(start[1], end[1]) < HALF else HEIGHT - 0.40
        low, high = sorted((start[1], end[1]))
        spare = longest - length(start, end, inner, x)
        for going_up in (end[1] > start[1], end[1] < start[1]):
            if going_up:
                more = min(spare, ceiling - high)
                high, spare = high + more, spare - more
            else:
                more = min(spare, low - floor)
                low, spare = low - more, spare - more
        if spare > 0.01:
            raise SystemExit(f"draw_ring_core: no room to pad {net} by {spare:.2f} um on its track")
        cv.box("met1", x - WIRE / 2, low, x + WIRE / 2, high)
        for x_from, y in ((start[0], start[1]), (inner, end[1])):
            cv.box("met2", min(x_from, x) - WIRE / 2, y - WIRE / 2, max(x_from, x) + WIRE / 2, y + WIRE / 2)
            via(cv, x, y)
        cv.label("met1_label", net, x, (start[1] + end[1]) / 2)
    return longest


def tap_strip(cv, y, kind, spans):
    """Tap along y over each (left, right), contacted where no other metal 1 comes near"""
    for left, right in spans:
        cv.box("tap", left, y - TAPH / 2, right, y + TAPH / 2)
        cv.box("psdm" if kind == "p" else "nsdm", left - 0.125, y - TAPH / 2 - 0.125, right + 0.125,
               y + TAPH / 2 + 0.125)
        cv.box("li", left, y - BAR / 2, right, y + BAR / 2)
        for x in cuts(0.5, left + 0.08, right - 0.08):
            cv.square("licon", x, y, 0.17)
        for x in cuts(0.9, left + 0.4, right - 0.4):
            if not any(x1 - 0.5 < x < x2 + 0.5 and y1 < y + 0.5 and y2 > y - 0.5 for x1, y1, x2, y2 in cv.metal1):
                cv.square("mcon", x, y, 0.17)
                via(cv, x, y)


def main():
    cv = Canvas()
    for k in range(1, 5):
        stage(cv, k)
    longest = ring(cv)
    cv.flip_x = cv.flip_y = None

    # Rails and buses, joined between the halves by metal-3 posts at both sides
    for y in (Y_VSS, HALF, HEIGHT - Y_VSS):
        cv.box("met2", 0.15, y - RAIL / 2, WIDTH - 0.15, y + RAIL / 2)
    for net, y in (("vtail", T_BAR), ("vbp", VBP_Y)):
        for level in (y, HEIGHT - y):
            cv.box("met2", POSTS[net] - 0.20, level - WIRE / 2, WIDTH - POSTS[net] + 0.20, level + WIRE / 2)
    for net, y in (("vss", Y_VSS), ("vtail", T_BAR), ("vbp", VBP_Y)):
        for x in (POSTS[net], WIDTH - POSTS[net]):
            cv.box("met3", x - POST / 2, y, x + POST / 2, HEIGHT - y)
            for level in (y, HEIGHT - y):
                via2(cv, x, level)

    # Taps along the rails, clear of the switches' thick oxide and of the channel
    clear = J_ROW.right + 0.90
    for y in (Y_VSS, HEIGHT - Y_VSS):
        tap_strip(cv, y, "p", [(clear, EDGE), (WIDTH - EDGE, WIDTH - clear)])
    tap_strip(cv, HALF, "n", [(0.30, EDGE), (WIDTH - EDGE, WIDTH - 0.30)])
    cv.box("nwell", 0, L_BOT - 0.30, WIDTH, HEIGHT - L_BOT + 0.30)

    for name in ("nsdm", "psdm", "lvtn", "hvtp", "npc"):   # merged, gaps under the spacing rule closed
        layer = cv.layout.layer(*LAYERS[name])
        merged = db.Region(cv.top.shapes(layer)).merged().sized(200).sized(-200)
        cv.top.shapes(layer).clear()
        cv.top.shapes(layer).insert(merged)
    for net, y in (("vss", Y_VSS), ("vdd", HALF), ("vtail", T_BAR), ("vbp", VBP_Y)):
        cv.label("met2_label", net, CENTRE, y)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    cv.layout.write(OUT)
    size = cv.top.dbbox()
    print(f"ring_core: {size.width():.2f} x {size.height():.2f} um = {size.area():.0f} um2; fingers: pair 4 x {P_W:g}, "
          f"latch 2 x {X_W:g}, triode 4 x {R_W:g}, diode 1 x {D_W:g}, tails 4 + 2 x {T_W:g}, switches 2 x {J_W:g}")
    print(f"each ring wire: {longest:.2f} um from the stage's edge to the next input contact; "
          f"wrote {os.path.relpath(OUT, ROOT)}")


if __name__ == "__main__":
    main()
