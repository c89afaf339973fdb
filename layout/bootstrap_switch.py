# Bootstrapped sampling switch layout

import itertools
import sys

import klayout.db as db

# sky130A GDS layers (layer, datatype), from the kit's Magic GDS mapping
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
}

# MOSFETs of circuit/bootstrap_switch.sp, in row order within each well
# name, type, w, l (um), drain, gate, source, bulk, well
DEVICES = [
    ("xpass_hold", "p", 0.42, 0.15, "pass_gate", "gate", "vdd", "vdd", "vdd_nwell"),
    ("xlate_slow", "p", 0.42, 0.15, "late_n", "phisb", "vdd", "vdd", "vdd_nwell"),
    ("xlate_cap", "p", 4.0, 5.0, "vdd", "late_n", "vdd", "vdd", "vdd_nwell"),
    ("xlate_up", "p", 1.68, 0.15, "phisb_late", "late_n", "vdd", "vdd", "vdd_nwell"),
    ("xcharge", "p", 1.0, 0.15, "plate_top", "gate", "vdd", "plate_top", "top_nwell"),
    ("xconnect", "p", 1.0, 0.15, "gate", "pass_gate", "plate_top", "plate_top", "top_nwell"),
    ("xlate_fast", "n", 2.0, 0.15, "late_n", "phisb", "vss", "vss", "substrate"),
    ("xlate_down", "n", 1.5, 0.15, "phisb_late", "late_n", "vss", "vss", "substrate"),
    ("xbottom_reset", "n", 4.0, 0.15, "plate_bottom", "phisb_late", "vss", "vss", "substrate"),
    ("xpass_kick", "n", 0.42, 0.15, "pass_gate", "phis", "plate_bottom", "plate_bottom", "track_pwell"),
    ("xgate_reset", "n", 1.26, 0.15, "discharge", "phisb", "vss", "vss", "substrate"),
    ("xcascode", "n", 4.0, 0.15, "gate", "vdd", "discharge", "vss", "substrate"),
    ("xbottom_track", "n", 0.42, 0.5, "vin", "gate", "plate_bottom", "plate_bottom", "track_pwell"),
    ("xpass_follow", "n", 0.42, 0.15, "pass_gate", "gate", "plate_bottom", "plate_bottom", "track_pwell"),
    ("xclamp", "n", 0.84, 0.15, "vdd", "gate", "discharge", "discharge", "discharge_pwell"),
    ("xmain", "n", 2.5, 0.15, "vout", "gate", "vin", "vin", "main_pwell"),
]

# Wells, left to right
# name, kind, tied net, side of its tap, isolated on deep n-well
# Consecutive isolated p-wells share one deep n-well, split by an n-well strip.
WELLS = [
    ("vdd_nwell", "nwell", "vdd", "left", False),
    ("top_nwell", "nwell", "plate_top", "right", False),
    ("substrate", "pwell", "vss", "left", False),
    ("discharge_pwell", "pwell", "discharge", "left", True),
    ("track_pwell", "pwell", "plate_bottom", "left", True),
    ("main_pwell", "pwell", "vin", "left", True),
]

# The ring around the deep n-well is tied to this net
RING_NET = "vdd"

# Well whose row holds the columns that take a net across the row
FEED_WELL = "substrate"

# boost capacitor C3: cap_mim_m3_1 units in a grid
CAP_UNIT = 5.0
CAP_COLUMNS = 2
CAP_ROWS = 2

# Track order away from the row, lower channel (drains, sources, taps) and upper (gates)
# GAP leaves a track empty. Neighbouring tracks couple about 0.1 fF/um, and a dip of the
# gate while pass_gate is still near VDD, or a bump of phisb from phis, adds straight to
# an oxide voltage, so those nets are kept apart.
GAP = "-"
LOWER_ORDER = ["vout", "plate_top", "gate", "discharge", "plate_bottom", "pass_gate", "vss",
               "late_n", "phisb_late", "vdd", "vin"]
UPPER_ORDER = ["gate", "phisb_late", "vdd", "pass_gate", GAP, "phis", GAP, "late_n", GAP, "phisb"]

# Ports: inputs on the left edge, the output on the right edge
LEFT_PORTS = ["vin", "phis", "phisb", "vdd", "vss"]
RIGHT_PORTS = ["vout"]
PROBED = ["gate", "plate_top", "plate_bottom", "pass_gate", "discharge", "late_n", "phisb_late"]

# Rules in nm, from the kit's DRC decks
DIFF_SPACE = 270        # difftap.3
SD_LENGTH = 290         # licon.11 + licon.1 + licon.5c, over poly.7
ENDCAP = 130            # poly.8
CONTACT = 170           # licon.1, mcon width
CONTACT_PITCH = 340     # licon.2
MCON_PITCH = 360        # ct.2
PAD_GAP = 250           # diffusion to gate pad; licon.14 and licon.9 hold with it
PAD = 330               # poly and li around a gate contact; licon.8a, li.5
NPC_MARGIN = 100        # licon.6
IMPLANT = 125           # nsd/psd enclosure of diffusion
TAP = 410               # licon.7 on every side
NWELL_ENCLOSURE = 180   # difftap.8, difftap.10
NDIFF_TO_NWELL = 340    # difftap.9
PTAP_TO_NWELL = 130     # difftap.11
NWELL_SPACE = 1270      # nwell.2a
NWELL_TO_DNWELL = 4500  # nwell.7
RING_OUTSIDE = 400      # nwell.5a
RING_INSIDE = 1030      # nwell.6
STRIP = 1500            # wider than Magic's 840 nm p-well closing, so the p-wells stay apart
STUB = 230              # met1 over mcon, m1.4
VIA_PAD = 320           # via 0.15 with 0.085 of met1 and met2
TRACK_PITCH = 480       # met2 0.32 tracks, 0.16 apart
CHANNEL_GAP = 300       # row to first track
CAP_SPACE = 840         # capm.2a
CAP_MET3 = 140          # capm.3
CAP_MET3_SPACE = 1400   # capm.2b_a, capm.11 and Magic's 1.34 um
VIA3_PITCH = 400        # via3.2
CAP_MET4_INSET = 100    # met4 ends inside the capm
CAP_VIA3_MARGIN = 200   # capm.4 is 0.14 um
CAP_STRIP = 1000        # met4 over two via3 columns


def nm(value):
    return int(round(value * 1000))


class Switch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bootstrap_switch")
        self.regions = {name: db.Region() for name in LAYERS}
        self.terminals = []   # (net, x, y, side)
        self.labels = []      # (layer, text, x, y)

    def box(self, layer, x0, y0, x1, y1):
        self.regions[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    # place the row: wells left to right, items within each well
    def place(self):
        items = {name: [] for name, *_ in WELLS}
        for name, kind, w, l, drain, gate, source, bulk, well in DEVICES:
            items[well].append({"kind": "mos", "name": name, "type": kind, "w": nm(w), "l": nm(l),
                                "nets": (source, gate, drain), "width": 2 * SD_LENGTH + nm(l),
                                "height": nm(w)})
        feeds = self.feed_nets()
        for name, kind, net, side, deep in WELLS:
            tap = {"kind": "tap", "type": "n" if kind == "nwell" else "p", "net": net,
                   "width": TAP, "height": TAP}
            row = items[name]
            if name == FEED_WELL:
                row[:0] = [{"kind": "feed", "net": feed, "width": VIA_PAD, "height": 0}
                           for feed in feeds]
            if side == "left":
                row.insert(0, tap)
            else:
                row.append(tap)

        x = 0
        previous = None
        for deep, group in itertools.groupby(WELLS, key=lambda well: well[4]):
            group = list(group)
            if deep:
                x = self.place_deep(group, items, x + self.gap(previous, "deep"))
                previous = "deep"
                continue
            for well in group:
                x = self.place_plain(well, items[well[0]], x + self.gap(previous, well[1]))
                previous = well[1]
        self.width = x

    def feed_nets(self):
        lower, upper = set(), set()
        for name, kind, w, l, drain, gate, source, bulk, well in DEVICES:
            lower.update((drain, source))
            upper.add(gate)
        for name, kind, net, side, deep in WELLS:
            lower.add(net)
        if any(deep for *_, deep in WELLS):
            lower.add(RING_NET)
        return sorted(lower & upper)

    @staticmethod
    def gap(previous, kind):
        # frames: n-well edge, deep n-well ring edge, or 0.34 um around substrate diffusion
        if previous is None or "pwell" in (previous, kind):
            return 0
        if "deep" in (previous, kind):
            return NWELL_TO_DNWELL - RING_OUTSIDE
        return NWELL_SPACE

    def place_items(self, row, x):
        for position, item in enumerate(row):
            if position:
                x += DIFF_SPACE
            item["x"] = x
            x += item["width"]
        return x

    def place_plain(self, well, row, x0):
        name, kind, net, side, deep = well
        margin = NWELL_ENCLOSURE if kind == "nwell" else NDIFF_TO_NWELL
        x1 = self.place_items(row, x0 + margin)
        self.draw_row(row)
        if kind == "nwell":
            height = max(item["height"] for item in row)
            self.box("nwell", x0, -NWELL_ENCLOSURE, x1 + margin, height + NWELL_ENCLOSURE)
        return x1 + margin

    def place_deep(self, group, items, x0):
        ring = RING_OUTSIDE + RING_INSIDE
        height = max(item["height"] for well in group for item in items[well[0]])
        hole_y0, hole_y1 = -NDIFF_TO_NWELL, height + NDIFF_TO_NWELL

        # ring tap, then one hole per p-well
        ring_tap = {"kind": "tap", "type": "n", "net": RING_NET, "width": TAP, "height": TAP,
                    "x": x0 + (ring - TAP) // 2}
        self.draw_row([ring_tap])
        holes = []
        x = x0 + ring
        for position, (name, *_) in enumerate(group):
            if position:
                x += STRIP
            row = items[name]
            left = PTAP_TO_NWELL if row[0]["kind"] == "tap" else NDIFF_TO_NWELL
            right = PTAP_TO_NWELL if row[-1]["kind"] == "tap" else NDIFF_TO_NWELL
            end = self.place_items(row, x + left) + right
            self.draw_row(row)
            holes.append(db.Box(x, hole_y0, end, hole_y1))
            x = end
        x1 = x + ring

        # deep n-well and its n-well ring with holes
        self.box("dnwell", x0 + RING_OUTSIDE, hole_y0 - RING_INSIDE, x1 - RING_OUTSIDE, hole_y1 + RING_INSIDE)
        ring_region = db.Region(db.Box(x0, hole_y0 - ring, x1, hole_y1 + ring))
        ring_region -= db.Region(holes)
        self.regions["nwell"] += ring_region
        return x1

    # devices, taps and feed columns of one well
    def draw_row(self, row):
        for position, item in enumerate(row):
            if item["kind"] == "feed":
                self.terminals.append((item["net"], item["x"] + VIA_PAD // 2, None, "both"))
                continue
            if item["kind"] == "mos":
                self.draw_mos(item)
            else:
                self.draw_tap(item)

            # implant meets its neighbour's halfway, or stops 0.125 um out
            implant = "nsdm" if item["type"] == "n" else "psdm"
            left = IMPLANT
            right = IMPLANT
            if position > 0 and row[position - 1]["kind"] != "feed":
                left = DIFF_SPACE // 2
            if position + 1 < len(row) and row[position + 1]["kind"] != "feed":
                right = DIFF_SPACE - DIFF_SPACE // 2
            self.box(implant, item["x"] - left, -IMPLANT,
                     item["x"] + item["width"] + right, item["height"] + IMPLANT)

    def contact_column(self, x, height, enclosure):
        # licons down a diffusion, li over them, mcons on the li
        count = max(1, (height - 2 * enclosure - CONTACT) // CONTACT_PITCH + 1)
        span = CONTACT + (count - 1) * CONTACT_PITCH
        start = (height - span) // 10 * 5
        for k in range(count):
            y = start + k * CONTACT_PITCH
            self.box("licon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
        li_y0, li_y1 = start - 85, start + span + 85
        self.box("li", x - CONTACT // 2, li_y0, x + CONTACT // 2, li_y1)
        mcons = max(1, (li_y1 - li_y0 - CONTACT) // MCON_PITCH + 1)
        mcon_span = CONTACT + (mcons - 1) * MCON_PITCH
        mcon_y0 = li_y0 + (li_y1 - li_y0 - mcon_span) // 10 * 5
        for k in range(mcons):
            y = mcon_y0 + k * MCON_PITCH
            self.box("mcon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
        return mcon_y0 + mcon_span + 60

    def draw_mos(self, item):
        x, w, l = item["x"], item["w"], item["l"]
        source, gate, drain = item["nets"]
        self.box("diff", x, 0, x + item["width"], w)

        # gate and its contact pad above the diffusion
        gx = x + SD_LENGTH
        self.box("poly", gx, -ENDCAP, gx + l, w + PAD_GAP)
        centre = gx + l // 2
        pad_y = w + PAD_GAP + PAD // 2
        self.square("poly", centre, pad_y, PAD)
        self.square("licon", centre, pad_y, CONTACT)
        self.square("npc", centre, pad_y, CONTACT + 2 * NPC_MARGIN)
        self.square("li", centre, pad_y, PAD)
        self.square("mcon", centre, pad_y, CONTACT)
        self.terminals.append((gate, centre, pad_y - CONTACT // 2 - 60, "up"))

        # source left, drain right
        for net, cx in ((source, x + 150), (drain, gx + l + 140)):
            top = self.contact_column(cx, w, 60)
            self.terminals.append((net, cx, top, "down"))

    def draw_tap(self, item):
        x = item["x"]
        self.box("tap", x, 0, x + TAP, TAP)
        top = self.contact_column(x + TAP // 2, TAP, 120)
        self.terminals.append((item["net"], x + TAP // 2, top, "down"))

    # tracks in met2, with met1 stubs from each terminal
    def route(self):
        # the capacitor's plates land on lower tracks
        nets_down = {net for net, x, y, side in self.terminals if side != "up"}
        nets_up = {net for net, x, y, side in self.terminals if side != "down"}
        nets_down.update(("plate_top", "plate_bottom"))

        row_top = max(nm(w) for name, kind, w, *_ in DEVICES) + PAD_GAP + PAD // 2 + 85 + 60
        lower = [net for net in LOWER_ORDER if net in nets_down or net == GAP]
        lower += sorted(nets_down - set(LOWER_ORDER))
        upper = [net for net in UPPER_ORDER if net in nets_up or net == GAP]
        upper += sorted(nets_up - set(UPPER_ORDER))
        self.lower_y = {net: -CHANNEL_GAP - VIA_PAD // 2 - k * TRACK_PITCH for k, net in enumerate(lower)}
        self.upper_y = {net: row_top + CHANNEL_GAP + VIA_PAD // 2 + k * TRACK_PITCH
                        for k, net in enumerate(upper)}
        self.bottom = min(self.lower_y.values()) - VIA_PAD // 2

        self.spans = {}
        for net, x, y, side in self.terminals:
            if side == "down":
                self.stub(x, y, self.lower_y[net])
                self.via(x, self.lower_y[net], ("lower", net))
            elif side == "up":
                self.stub(x, y, self.upper_y[net])
                self.via(x, self.upper_y[net], ("upper", net))
            else:
                self.stub(x, self.lower_y[net], self.upper_y[net])
                self.via(x, self.lower_y[net], ("lower", net))
                self.via(x, self.upper_y[net], ("upper", net))

    def stub(self, x, y_from, y_to):
        self.box("met1", x - STUB // 2, y_from, x + STUB // 2, y_to)

    def via(self, x, y, track):
        self.square("met1", x, y, VIA_PAD)
        self.square("via1", x, y, 150)
        self.square("met2", x, y, VIA_PAD)
        self.extend(track, x)

    def extend(self, track, x):
        low, high = self.spans.get(track, (x, x))
        self.spans[track] = (min(low, x), max(high, x))

    def draw_tracks(self):
        for (channel, net), (low, high) in sorted(self.spans.items()):
            if net in LEFT_PORTS and (channel == "lower" or net not in self.lower_y):
                low = VIA_PAD // 2
            if net in RIGHT_PORTS:
                high = self.width - VIA_PAD // 2
            y = (self.lower_y if channel == "lower" else self.upper_y)[net]
            self.box("met2", low - VIA_PAD // 2, y - VIA_PAD // 2, high + VIA_PAD // 2, y + VIA_PAD // 2)

    # C3: capm units on one met3 bottom plate
    def draw_capacitor(self):
        unit = nm(CAP_UNIT)
        pitch = unit + CAP_SPACE
        width = CAP_COLUMNS * unit + (CAP_COLUMNS - 1) * CAP_SPACE
        height = CAP_ROWS * unit + (CAP_ROWS - 1) * CAP_SPACE
        x0 = self.width - CAP_MET3 - width
        y0 = self.bottom + CAP_MET3
        self.box("met3", x0 - CAP_MET3, y0 - CAP_MET3, x0 + width + CAP_MET3, y0 + height + CAP_MET3)
        for column in range(CAP_COLUMNS):
            for row in range(CAP_ROWS):
                ux, uy = x0 + column * pitch, y0 + row * pitch
                self.box("capm", ux, uy, ux + unit, uy + unit)

        # top plate: one met4 strip down each column, two via3 wide
        # Magic counts met4 over a capm as more capacitance between the plates,
        # so the strips cover little of the units.
        rows = (unit - 2 * CAP_VIA3_MARGIN - 200) // VIA3_PITCH + 1
        for column in range(CAP_COLUMNS):
            x = x0 + column * pitch + unit // 2
            self.box("met4", x - CAP_STRIP // 2, y0 + CAP_MET4_INSET, x + CAP_STRIP // 2,
                     y0 + height - CAP_MET4_INSET)
            for row in range(CAP_ROWS):
                uy = y0 + row * pitch + (unit - 200 - (rows - 1) * VIA3_PITCH) // 2
                for k in range(rows):
                    for vx in (x - 300, x + 100):
                        self.box("via3", vx, uy + k * VIA3_PITCH, vx + 200, uy + k * VIA3_PITCH + 200)

        # columns joined in the first gap between rows
        y = y0 + unit + CAP_SPACE // 2 if CAP_ROWS > 1 else y0 + unit // 2
        self.box("met4", x0 + unit // 2, y - CAP_STRIP // 4, x0 + width - unit // 2, y + CAP_STRIP // 4)

        # bottom plate down to its track, in the gap between the first two columns
        y = self.lower_y["plate_bottom"]
        x = x0 + unit + CAP_SPACE // 2
        if not y0 < y < y0 + height:
            raise SystemExit("plate_bottom track is not under the capacitor")
        self.square("via2", x, y, 200)
        self.box("met2", x - 185, y - VIA_PAD // 2, x + 185, y + VIA_PAD // 2)
        self.extend(("lower", "plate_bottom"), x)

        # top plate: met4 out to a met3 island clear of the bottom plate
        y = self.lower_y["plate_top"]
        if not y0 < y < y0 + height:
            raise SystemExit("plate_top track is not beside the capacitor")
        island = 600
        x = x0 - CAP_MET3 - CAP_MET3_SPACE - island // 2
        self.box("met4", x - island // 2, y - island // 2, x0 + unit // 2, y + island // 2)
        self.square("met3", x, y, island)
        self.square("via3", x, y, 200)
        self.square("via2", x, y, 200)
        self.box("met2", x - 185, y - VIA_PAD // 2, x + 185, y + VIA_PAD // 2)
        self.extend(("lower", "plate_top"), x)

    def draw_labels(self):
        for net in LEFT_PORTS:
            channel = "lower" if net in self.lower_y else "upper"
            y = (self.lower_y if channel == "lower" else self.upper_y)[net]
            self.pin(net, VIA_PAD // 2, y)
        for net in RIGHT_PORTS:
            self.pin(net, self.width - VIA_PAD // 2, self.lower_y[net])
        for net in PROBED:
            channel = "lower" if ("lower", net) in self.spans else "upper"
            low, high = self.spans[(channel, net)]
            y = (self.lower_y if channel == "lower" else self.upper_y)[net]
            self.labels.append(("met2_label", net, (low + high) // 2, y))

    def pin(self, net, x, y):
        self.square("met2_pin", x, y, VIA_PAD)
        self.labels.append(("met2_label", net, x, y))

    def write(self, path):
        for name, region in self.regions.items():
            index = self.layout.layer(*LAYERS[name])
            self.top.shapes(index).insert(region.merged())
        for layer, text, x, y in self.labels:
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, x, y))
        self.layout.write(path)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bootstrap_switch.py OUTPUT.gds")
    switch = Switch()
    print("placing the row")
    switch.place()
    print("routing")
    switch.route()
    switch.draw_capacitor()
    switch.draw_tracks()
    switch.draw_labels()
    switch.write(sys.argv[1])
    box = switch.top.dbbox()
    print(f"wrote {sys.argv[1]}: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
