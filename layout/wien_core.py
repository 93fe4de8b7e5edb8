import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "wien_core.gds")

# devices of spice/wien_core.spice, sizes in um
# r1, r2 and the gain stage use one 6 um finger, so their trip points and gain ratio
# hold; the models give a narrower or wider finger another current per width
DEVICES = """
name  type      w     l     fingers  drain     gate      source    bulk
rbn   nfet      0.42  0.15  1        rangeb    range     vss       vss
rbp   pfet      0.84  0.15  1        rangeb    range     vdd       vdd
ebn   nfet      0.42  0.15  1        enb       en        vss       vss
ebp   pfet      0.84  0.15  1        enb       en        vdd       vdd
r2pn  nfet      24    0.35  4        yp        yp        vss       vss
r2pp  pfet_lvt  24    1     4        yp        yp        vdda      vdd
r2nn  nfet      24    0.35  4        yn        yn        vss       vss
r2np  pfet_lvt  24    1     4        yn        yn        vdda      vdd
r1pn  nfet      6     0.35  1        ap        ap        vss       vss
r1pp  pfet_lvt  6     1     1        ap        ap        vdda      vdd
r1nn  nfet      6     0.35  1        an        an        vss       vss
r1np  pfet_lvt  6     1     1        an        an        vdda      vdd
gpn   nfet      66    0.35  11       ap        yn        vss       vss
gpp   pfet_lvt  66    1     11       ap        yn        vdda      vdd
gnn   nfet      66    0.35  11       an        yp        vss       vss
gnp   pfet_lvt  66    1     11       an        yp        vdda      vdd
tad   pfet_lvt  32    2     4        trim_add  trim_add  vdd       vdd
tas   pfet_lvt  8     2     1        add_top   trim_add  vdd       vdd
tam   pfet_lvt  8     2     1        tam_d     trim_add  vdd       vdd
tsd   pfet_lvt  32    2     4        trim_sub  trim_sub  vdd       vdd
tss   pfet_lvt  8     2     1        sub_top   trim_sub  vdd       vdd
tsm   pfet_lvt  8     2     1        tam_d     trim_sub  vdd       vdd
trd   pfet_lvt  64    1     4        trim_dc   trim_dc   tam_d     vdd
tdc   nfet      16    2     2        trim_dc   trim_dc   vss       vss
tkp   nfet      8.16  2     1        ap        trim_dc   vss       vss
tkn   nfet      8.16  2     1        an        trim_dc   vss       vss
app   pfet_lvt  16    1     2        ap        yn        add_top   vdd
anp   pfet_lvt  16    1     2        an        yp        add_top   vdd
spp   pfet_lvt  16    1     2        ap        yp        sub_top   vdd
snp   pfet_lvt  16    1     2        an        yn        sub_top   vdd
csp   pfet_lvt  4     0.35  1        comp_top  rangeb    vdda      vdd
csn   nfet      2     0.15  1        comp_bot  range     vss       vss
cpna1 nfet      1.36  0.35   1        yp        qsn       cpn_a     vss
cpna2 nfet      1.36  0.35   1        cpn_a     qsn       comp_bot  vss
cpnb1 nfet      1.36  0.35   1        yp        qsn       cpn_b     vss
cpnb2 nfet      1.36  0.35   1        cpn_b     qsn       comp_bot  vss
cppa1 pfet_lvt  1.55  1   1        yp        qsn       cpp_a     vdd
cppa2 pfet_lvt  1.55  1   1        cpp_a     qsn       comp_top  vdd
cppb1 pfet_lvt  1.55  1   1        yp        qsn       cpp_b     vdd
cppb2 pfet_lvt  1.55  1   1        cpp_b     qsn       comp_top  vdd
cnna1 nfet      1.36  0.35   1        yn        qsp       cnn_a     vss
cnna2 nfet      1.36  0.35   1        cnn_a     qsp       comp_bot  vss
cnnb1 nfet      1.36  0.35   1        yn        qsp       cnn_b     vss
cnnb2 nfet      1.36  0.35   1        cnn_b     qsp       comp_bot  vss
cnpa1 pfet_lvt  1.55  1   1        yn        qsp       cnp_a     vdd
cnpa2 pfet_lvt  1.55  1   1        cnp_a     qsp       comp_top  vdd
cnpb1 pfet_lvt  1.55  1   1        yn        qsp       cnp_b     vdd
cnpb2 pfet_lvt  1.55  1   1        cnp_b     qsp       comp_top  vdd
clt   pfet_lvt  1     0.35  1        clow_top  range     vdda      vdd
clb   nfet      0.42  0.15  1        clow_bot  rangeb    vss       vss
clpn  nfet      0.5   4.3  1        yp        qsn       clow_bot  vss
clpp  pfet_lvt  0.5   3     1        yp        qsn       clow_top  vdd
clnn  nfet      0.5   4.3  1        yn        qsp       clow_bot  vss
clnp  pfet_lvt  0.5   3     1        yn        qsp       clow_top  vdd
s1p   nfet      10    0.15  2        ap        rangeb    c1p       vss
s1n   nfet      10    0.15  2        an        rangeb    c1n       vss
s2ap  nfet      10    0.15  2        ap        rangeb    c2ap      vss
s2an  nfet      10    0.15  2        an        rangeb    c2an      vss
s2yp  nfet      10    0.15  2        yp        rangeb    c2yp      vss
s2yn  nfet      10    0.15  2        yn        rangeb    c2yn      vss
hy    nfet      2     0.15  1        yp        enb       yn        vss
hd    nfet      2     4     1        ihold     ihold     vss       vss
hpm   nfet      4     4     2        hold_p    ihold     vss       vss
hnm   nfet      4     4     2        hold_n    ihold     vss       vss
hps   nfet      0.42  0.15  1        ap        enb       hold_p    vss
hns   nfet      0.42  0.15  1        an        vss       hold_n    vss
"""

# mim capacitors, top plate (capm and met4) first
CAPACITORS = """
name  w     l     top  bottom
c1p   30.8  30.8  ap   vss
c1n   30.8  30.8  an   vss
c2p   28.5  28.5  yp   ap
c2n   28.5  28.5  yn   an
dyn   7.07  7.07  yn   vss
dan   7.07  7.07  an   vss
"""

# rows from top to bottom, islands split by "|"; a name stands for one finger, or for two around a
# drain where the device has twice as many fingers as names; "*" is a dummy gate tied to its outer
# diffusion, "+" a dummy poly line beside the diffusion, tied to the bulk, and "tap" a bulk tap
ROWS = [
    ("control_p", "rbp ebp"),
    ("trim_add_sources", "* tas tad tad tam * | * tad tad *"),
    ("trim_sub_sources", "* tss tsd tsd tsm * | * tsd tsd *"),
    ("trim_replica", "+ trd trd +"),
    ("trim_pairs", "+ app anp anp app + | + snp spp spp snp +"),
    ("compensation_p", "csp | cppa1 cppa2 cnpa2 cnpa1 cnpb1 cnpb2 cppb2 cppb1 | clt | clpp clnp"),
    ("network_p", "+ r1np r1pp + | + r2np r2pp r2pp r2np +"),
    ("gain_p", "+ gpp gnp gnp gpp gpp gnp gnp gpp gpp gnp gnp + | tap | + gnp gpp gpp gnp gnp gpp gpp gnp gnp gpp gpp +"),
    ("gain_n", "+ gpn gnn gnn gpn gpn gnn gnn gpn gpn gnn gnn + | tap | + gnn gpn gpn gnn gnn gpn gpn gnn gnn gpn gpn +"),
    ("network_n", "+ r1pn r1nn + | + r2pn r2nn r2nn r2pn +"),
    ("compensation_n", "csn | cpna1 cpna2 cnna2 cnna1 cnnb1 cnnb2 cpnb2 cpnb1 | clb | clpn clnn | hd hpm | hnm"),
    ("switches", "s1p | s2ap | s2yp | s2yn | s2an | s1n"),
    ("hold", "hps | hy | hns | rbn ebn"),
    ("sinks", "+ tkp tkn + | * tdc *"),
]

# vertical trunks joining the rows, x in um; y is on met4, every other net on met3
TRUNKS = {
    "ap": [-10.5], "an": [10.5],
    "yp": [-9.5], "yn": [9.5],
    "vss": [-8.5, 8.5],
    "vdda": [-7.5], "vdd": [7.5],
    "rangeb": [-6.5], "enb": [6.5],
    "range": [-5.5], "en": [5.5],
    "trim_add": [-4.5], "trim_sub": [4.5],
    "add_top": [-3.5], "sub_top": [3.5],
    "qsn": [-2.5], "qsp": [2.5],
    "hold_p": [-1.5], "hold_n": [1.5],
    "ihold": [-0.5], "trim_dc": [0.5],
    "tam_d": [11.5],
}
UPPER_TRUNKS = {"yp", "yn"}
MATCHED = {"ap": "an", "an": "ap", "yp": "yn", "yn": "yp"}

PORTS = ("vdd vdda vss ap an yp yn range en trim_add trim_sub ihold qsp qsn "
         "c1p c1n c2ap c2an c2yp c2yn").split()

# drawing rules, um
CONTACT = 0.6  # diffusion between gates
ISLAND_GAP = 1.2
TAP_GAP = 0.6
TAP_WIDTH = 0.5
FIELD_GAP = 0.3  # field poly dummy to diffusion
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.29
TRUNK_WIDTH = 0.4
ROW_GAP = 0.6
WELL_GAP = 2.0
CAP_GAP = 2.0
COMB_PITCH = 8.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT_LAYERS = {"m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN_LAYERS = {"m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}


class Device:
    def __init__(self, name, kind, w, l, fingers, drain, gate, source, bulk):
        self.name, self.kind = name, kind
        self.w, self.l, self.fingers = float(w), float(l), int(fingers)
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.finger_width = self.w / self.fingers


def table(text):
    lines = [line.split() for line in text.strip().splitlines()]
    return lines[1:]


DEVICE = {row[0]: Device(*row) for row in table(DEVICES)}
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wien_core")


def snap(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(metal, net, x, y):
    text = db.Text(net, db.Trans(db.Point(snap(x), snap(y))))
    top.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(text)
    centred_pin = db.Box(snap(x) - 100, snap(y) - 100, snap(x) + 100, snap(y) + 100)
    top.shapes(layout.layer(*PIN_LAYERS[metal])).insert(centred_pin)


def column(layer, x, y1, y2, size, space):
    # cuts along a vertical strip, centred between y1 and y2
    count = max(1, int((y2 - y1 - size) / (size + space)) + 1)
    used = count * size + (count - 1) * space
    start = (y1 + y2 - used) / 2
    for index in range(count):
        y = start + index * (size + space)
        box(layer, x - size / 2, y, x + size / 2, y + size)


def via1(x, y):
    centred("via1", x, y, 0.15, 0.15)


def via2(x, y):
    centred("via2", x, y, 0.2, 0.2)


def via3(x, y):
    centred("via3", x, y, 0.2, 0.2)


# island expansion
TOKENS = {}
for _, text in ROWS:
    for token in text.split():
        if token not in ("*", "+", "|", "tap"):
            TOKENS[token] = TOKENS.get(token, 0) + 1


def expand(island):
    tokens = island.split()
    if tokens == ["tap"]:
        return {"diffs": [], "gates": [], "width": 0.0, "names": [], "field": [0.0, 0.0], "tap": True}
    names = [token for token in tokens if token not in "*+"]
    diffs, gates, width = [], [], None
    for position, name in enumerate(names):
        device = DEVICE[name]
        per_token = device.fingers // TOKENS[name]
        assert per_token * TOKENS[name] == device.fingers and per_token in (1, 2), name
        if width is None:
            width = device.finger_width
        assert abs(width - device.finger_width) < 1e-6, f"{name}: one finger width per island"
        if per_token == 1:
            if not diffs:
                # start on the side that the next finger can share
                following = DEVICE[names[position + 1]] if position + 1 < len(names) else None
                shared = following and device.source in (following.source, following.drain)
                diffs = [device.drain if shared or not following else device.source]
            end = diffs[-1]
            assert end in (device.source, device.drain), f"{name} cannot share {end}"
            gates.append((device.gate, device.l, name))
            diffs.append(device.drain if end == device.source else device.source)
        else:
            if not diffs:
                diffs = [device.source]
            assert diffs[-1] == device.source, f"{name} cannot share {diffs[-1]}"
            gates += [(device.gate, device.l, name)] * 2
            diffs += [device.drain, device.source]
    if tokens[0] == "*":
        diffs.insert(0, diffs[0])
        gates.insert(0, (None, gates[0][1], None))
    if tokens[-1] == "*":
        diffs.append(diffs[-1])
        gates.append((None, gates[-1][1], None))
    field = [gates[0][1] if tokens[0] == "+" else 0.0, gates[-1][1] if tokens[-1] == "+" else 0.0]
    return {"diffs": diffs, "gates": gates, "width": width, "names": names, "field": field}


def arrange(nets, flip):
    # y+ and a+ at one end of the channel, y- and a- at the other, so the halves never run side by side;
    # the order flips from row to row to even out the stub lengths
    plus = [net for net in ("yp", "ap") if net in nets]
    minus = [net for net in ("an", "yn") if net in nets]
    rest = [net for net in nets if net not in MATCHED] or ([None] if plus and minus else [])
    order = plus + rest + minus
    return order[::-1] if flip else order


def plan(name, text, flip):
    islands = [expand(part) for part in text.split("|")]
    devices = [DEVICE[n] for island in islands for n in island["names"]]
    kinds = {device.kind for device in devices}
    bulks = {device.bulk for device in devices}
    assert len(bulks) == 1 and len(kinds) == 1, f"{name}: one device type and one bulk per row"
    bulk = bulks.pop()
    upper, lower = [], []
    for island in islands:
        for net in island["diffs"]:
            if net not in upper:
                upper.append(net)
        for net, _, _ in island["gates"]:
            if net is not None and net not in lower:
                lower.append(net)
        if any(island["field"]) and bulk not in lower:
            lower.append(bulk)
    if bulk not in upper:
        upper.append(bulk)
    upper, lower = arrange(upper, flip), arrange(lower, flip)
    x = TAP_WIDTH + TAP_GAP
    for island in islands:
        lead, trail = island["field"]
        x += lead + FIELD_GAP if lead else 0.0
        island["x"] = x
        island["end"] = x + len(island["diffs"]) * CONTACT + sum(l for _, l, _ in island["gates"])
        if island.get("tap"):
            island["end"] = x + TAP_WIDTH
        x = island["end"] + (trail + FIELD_GAP if trail else 0.0) + ISLAND_GAP
    width = x - ISLAND_GAP + TAP_GAP + TAP_WIDTH
    for island in islands:
        island["x"] -= width / 2
        island["end"] -= width / 2
    tallest = max(island["width"] for island in islands)
    return {
        "name": name, "islands": islands, "bulk": bulk, "upper": upper, "lower": lower,
        "pmos": next(iter(kinds)).startswith("p"), "lvt": any("lvt" in kind for kind in kinds),
        "half": width / 2, "tallest": tallest,
        "above": tallest + 0.8 + (len(upper) - 1) * TRACK_PITCH + TRACK_WIDTH / 2,
        "below": 1.2 + (len(lower) - 1) * TRACK_PITCH + TRACK_WIDTH / 2,
    }


def well_of(row):
    return row["bulk"] if row["pmos"] else None


# devices of one row
def draw_row(row, y0):
    tracks = {}

    def track_y(net, upper):
        if upper:
            return y0 + row["tallest"] + 0.8 + row["upper"].index(net) * TRACK_PITCH
        return y0 - 1.2 - row["lower"].index(net) * TRACK_PITCH

    def stub(net, x, y_from, upper):
        y = track_y(net, upper)
        box("m1", x - STUB_WIDTH / 2, min(y, y_from) - 0.16, x + STUB_WIDTH / 2, max(y, y_from) + 0.16)
        via1(x, y)
        tracks.setdefault((net, upper), [y, []])[1].append(x)

    def contacts(x, y1, y2, net, down_to=None):
        column("licon", x, y1 + 0.06, y2 - 0.06, 0.17, 0.17)
        box("li", x - 0.085, (down_to if down_to is not None else y1) - 0.02, x + 0.085, y2 + 0.02)
        column("mcon", x, y1 + 0.06, y2 - 0.06, 0.17, 0.19)
        box("m1", x - STUB_WIDTH / 2, y1, x + STUB_WIDTH / 2, y2)
        stub(net, x, y2 - 0.2, True)

    def gate(left, length, top, net):
        centre = left + length / 2
        box("poly", left, pad_y - 0.165, left + length, top)
        centred("poly", centre, pad_y, max(length, 0.27), 0.33)
        centred("licon", centre, pad_y, 0.17, 0.17)
        centred("li", centre, pad_y, 0.17, 0.33)
        if net is not None:
            centred("mcon", centre, pad_y, 0.17, 0.17)
            centred("m1", centre, pad_y, STUB_WIDTH, 0.29)
            stub(net, centre, pad_y, False)
        return centre

    implant, tap_implant = ("psdm", "nsdm") if row["pmos"] else ("nsdm", "psdm")
    pad_y = y0 - 0.465
    def tap(x, height):
        box("tap", x - TAP_WIDTH / 2, y0, x + TAP_WIDTH / 2, y0 + height)
        box(tap_implant, x - TAP_WIDTH / 2 - 0.3, y0 - 0.125, x + TAP_WIDTH / 2 + 0.3, y0 + height + 0.125)
        contacts(x, y0, y0 + height, row["bulk"])

    for island in row["islands"]:
        w, x, x_end = island["width"], island["x"], island["end"]
        diffs, gates = island["diffs"], island["gates"]
        if island.get("tap"):
            tap(x + TAP_WIDTH / 2, row["tallest"])
            continue
        box("diff", x, y0, x_end, y0 + w)
        box(implant, x - 0.3, y0 - 0.125, x_end + 0.3, y0 + w + 0.125)
        if row["lvt"]:
            box("lvtn", x - 0.18, y0 - 0.18, x_end + 0.18, y0 + w + 0.18)
        centres, position = [], x
        for index, net in enumerate(diffs):
            centres.append(position + CONTACT / 2)
            position += CONTACT
            if index < len(gates):
                position += gates[index][1]
        position = x + CONTACT
        for index, (net, length, _) in enumerate(gates):
            gate_x = gate(position, length, y0 + w + 0.15, net)
            if net is None:
                # dummy gate tied in li to its outer diffusion
                outer = centres[0] if index == 0 else centres[-1]
                box("li", min(outer, gate_x) - 0.085, pad_y - 0.165, max(outer, gate_x) + 0.085, pad_y + 0.165)
            position += length + CONTACT
        # field poly dummies, tied to the bulk
        lead, trail = island["field"]
        if lead:
            gate(x - FIELD_GAP - lead, lead, y0 + w + 0.15, row["bulk"])
        if trail:
            gate(x_end + FIELD_GAP, trail, y0 + w + 0.15, row["bulk"])
        box("npc", x - (FIELD_GAP + lead if lead else -CONTACT) - 0.2, pad_y - 0.185,
            x_end + (FIELD_GAP + trail if trail else -CONTACT) + 0.2, pad_y + 0.185)
        for index, net in enumerate(diffs):
            dummy_side = (index == 0 and gates[0][0] is None) or (index == len(diffs) - 1 and gates[-1][0] is None)
            contacts(centres[index], y0, y0 + w, net, pad_y - 0.165 if dummy_side else None)

    # taps at both ends
    for side in (-1, 1):
        island = row["islands"][0 if side < 0 else -1]
        tap(side * (row["half"] - TAP_WIDTH / 2), max(island["width"], 0.6))
    return tracks


# row stack
rows = [plan(name, text, index % 2 == 1) for index, (name, text) in enumerate(ROWS)]
placed, cursor, previous = [], 0.0, "start"
for row in rows:
    if previous != "start":
        cursor -= WELL_GAP if well_of(row) != previous else ROW_GAP
    y0 = cursor - row["above"]
    placed.append((row, y0))
    cursor = y0 - row["below"]
    previous = well_of(row)
stack_bottom = cursor
stack_half = max(row["half"] for row in rows)

all_tracks = []
for row, y0 in placed:
    for (net, upper), (y, xs) in draw_row(row, y0).items():
        all_tracks.append((row, net, y, xs))

# wells
wells = {}
for row, y0 in placed:
    well = well_of(row)
    if well is None:
        continue
    x1, x2 = -row["half"], row["half"]
    y1, y2 = y0 - 0.2, y0 + max(row["tallest"], 0.6) + 0.2
    if well in wells:
        a, b, c, d = wells[well]
        x1, y1, x2, y2 = min(a, x1), min(b, y1), max(c, x2), max(d, y2)
    wells[well] = (x1, y1, x2, y2)
for x1, y1, x2, y2 in wells.values():
    box("nwell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)

# tracks and their vias to the trunks
reach = {}


def trunk_point(net, x, y):
    reach.setdefault((net, x), []).append(y)


for row, net, y, xs in all_tracks:
    points = list(xs) + TRUNKS.get(net, [])
    low, high = min(points), max(points)
    if net in MATCHED:
        # both halves of a pair get the same track, mirrored
        pair = {net, MATCHED[net]}
        partners = [x for other, n, _, other_xs in all_tracks if other is row and n in pair
                    for x in list(other_xs) + TRUNKS[n]]
        high = max(abs(x) for x in partners)
        low = -high
    box("m2", low - 0.25, y - TRACK_WIDTH / 2, high + 0.25, y + TRACK_WIDTH / 2)
    for x in TRUNKS.get(net, []):
        via2(x, y)
        if net in UPPER_TRUNKS:
            centred("m3", x, y, 0.5, 0.5)
            via3(x, y)
        trunk_point(net, x, y)

multi = {}
for row, net, y, xs in all_tracks:
    multi[net] = multi.get(net, 0) + 1
for net, count in multi.items():
    assert count == 1 or net in TRUNKS, f"{net} has {count} tracks and no trunk"

# capacitors: c1 on the vss bus, c2 above it, the dummy loads above c2n
bus_top = stack_bottom - 1.0
bus_bottom = bus_top - 2.0
caps = {row[0]: row for row in table(CAPACITORS)}
column_x = stack_half + CAP_GAP


def mim(name, side, y):
    _, w, l, top_net, bottom_net = caps[name]
    w, l = float(w), float(l)
    x1 = side * column_x if side > 0 else -column_x - w
    x2 = x1 + w
    box("capm", x1, y, x2, y + l)
    box("m3", x1 - 0.3, y - 0.3, x2 + 0.3, y + l + 0.3)

    # top plate as a met4 ladder, not a sheet, to keep met4 off the bottom plate
    outward = -1 if side < 0 else 1
    start = x2 - 0.8 if side < 0 else x1 + 0.8
    count = int((w - 1.6) / COMB_PITCH) + 1
    rungs = [start + outward * index * COMB_PITCH for index in range(count)]
    for index, x in enumerate(rungs):
        half = 0.5 if index == 0 else 0.3
        box("m4", x - half, y + 0.3, x + half, y + l - 0.3)
        column("via3", x, y + 1.0, y + l - 1.0, 0.2, 1.8)
    for rail in (y + 0.3, y + l - 0.9):
        box("m4", min(rungs) - 0.3, rail, max(rungs) + 0.3, rail + 0.6)
    return {"x1": x1, "x2": x2, "y1": y, "y2": y + l, "top": top_net, "bottom": bottom_net}


def connect(cap, plate, y, width=2.0):
    # a plate to the trunk of its net, from the plate edge that faces the stack
    net = cap[plate]
    x = TRUNKS[net][0]
    upper = net in UPPER_TRUNKS
    facing = cap["x2"] if x > cap["x2"] else cap["x1"]
    inward = 1 if x > facing else -1
    low, high = y - width / 2, y + width / 2
    if plate == "top":
        box("m4", facing - inward, low, x + inward * 0.2, high)
        if not upper:
            column("via3", x, low + 0.1, high - 0.1, 0.2, 0.2)
    elif not upper:
        box("m3", facing - inward, low, x + inward * 0.2, high)
    else:
        tab = facing + inward * 1.5
        box("m3", facing - inward, low, tab + inward * 0.5, high)
        column("via3", tab, low + 0.2, high - 0.2, 0.2, 0.2)
        box("m4", tab - inward * 0.3, low, x + inward * 0.2, high)
    trunk_point(net, x, low + 0.3)
    trunk_point(net, x, high - 0.3)


assert all(caps[name][4] == "vss" for name in ("c1p", "c1n", "dyn", "dan")), "these bottom plates sit on the vss bus"
placed_caps = {}
for side, suffix in ((-1, "p"), (1, "n")):
    c1 = mim("c1" + suffix, side, bus_top + 0.3)
    c2 = mim("c2" + suffix, side, c1["y2"] + 0.3 + CAP_GAP + 0.3)
    placed_caps["c1" + suffix], placed_caps["c2" + suffix] = c1, c2
    box("m3", c1["x1"] - 0.3, bus_bottom, c1["x2"] + 0.3, c1["y1"])
    connect(c1, "top", (c1["y1"] + c1["y2"]) / 2)
    centre = (c2["y1"] + c2["y2"]) / 2
    connect(c2, "bottom", centre - 5.0)
    connect(c2, "top", centre + 5.0, 1.0)

# dummy loads on the n side, bottom plates to the bus along the outer edge
load_y = placed_caps["c2n"]["y2"] + 0.3 + CAP_GAP + 0.3
outer = placed_caps["c2n"]["x2"] + 0.3 + 1.5
for name in ("dyn", "dan"):
    load = mim(name, 1, load_y)
    y = (load["y1"] + load["y2"]) / 2
    connect(load, "top", y, 1.0)
    box("m3", load["x2"], y - 1.0, outer + 1.0, y + 1.0)
    load_y = load["y2"] + 0.3 + CAP_GAP + 0.3
box("m3", outer, bus_bottom, outer + 1.0, load_y - CAP_GAP - 0.3)
box("m3", -column_x - float(caps["c1p"][1]) - 0.3, bus_bottom, outer + 1.0, bus_top)
for x in TRUNKS["vss"]:
    trunk_point("vss", x, bus_top - 0.5)

# trunks
for (net, x), ys in reach.items():
    layer = "m4" if net in UPPER_TRUNKS else "m3"
    box(layer, x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)

# port labels
labelled = set()
for (net, x), ys in sorted(reach.items()):
    if net in PORTS and net not in labelled:
        label("m4" if net in UPPER_TRUNKS else "m3", net, x, max(ys))
        labelled.add(net)
for row, net, y, xs in all_tracks:
    if net in PORTS and net not in labelled:
        label("m2", net, xs[0], y)
        labelled.add(net)
missing = set(PORTS) - labelled
assert not missing, f"ports without a label: {missing}"

# every device drawn with its fingers
drawn = {}
for row in rows:
    for island in row["islands"]:
        for _, _, name in island["gates"]:
            if name:
                drawn[name] = drawn.get(name, 0) + 1
for name, device in DEVICE.items():
    assert drawn.get(name) == device.fingers, f"{name}: {drawn.get(name)} of {device.fingers} fingers"

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {bbox.width():.2f} x {bbox.height():.2f} um")
