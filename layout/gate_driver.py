import sys

from kit import (Device, landing, mim, Mirror, open_block, PolyResistor, tied_bars, trunk_spans, via2_row, via3_row,
                 write_block)

# trunks from the centre line outward
# The slicer's nets lie innermost, next to the feedback resistors and the cross-coupled pair.
TRUNKS = [("slice", 0.8), ("slice_in", 0.8), ("vss", 1.2), ("vddd", 1.2), ("stage2", 0.8), ("out", 1.2)]
TRUNK_U = 2.6
TRUNK_GAP = 0.6
COLUMN = ["xn1", "xp1", "xn2", "xp2", "xn3", "xp3"]
# P's inverter at the ends and N's inside, so that both slicer nets span the whole centre column
CENTRE = ["xcross_n_p", "xcross_n_n", "xcross_p_n", "xcross_p_p"]
RESISTOR_U = 1.2
RISER = (1.6, 2.2)
CELL_GAP = 2.0
MIM_MARGIN = 0.5
MIM_GAP = 1.0
BRIDGE = 1.0


def key(net, side):
    net = net.lower()
    return net[:-2] if net.endswith("_" + side) else net


def plate(pen, u0, y0, width, length):
    """A MIM with its metal 3 bottom plate and metal 4 top plate, returning the capm box."""
    pen.box("met3", u0 - MIM_MARGIN, y0 - MIM_MARGIN, u0 + width + MIM_MARGIN, y0 + length + MIM_MARGIN)
    pen.box("met4", u0, y0, u0 + width, y0 + length)
    mim(pen, u0, y0, width, length)
    return (u0, y0, u0 + width, y0 + length)


class Half:
    """One chain: the coupling MIM at the input edge, its feedback resistor by the centre line, the trunks and
    the six stages in one column outside them."""

    def __init__(self, devices, side, pen):
        self.side = side
        self.pen = pen
        self.devices = devices
        self.trunk_span, trunks_end = trunk_spans(TRUNKS, TRUNK_U, TRUNK_GAP)
        self.column_u = trunks_end + 0.9
        self.links = {name: [] for name, _ in TRUNKS}
        self.low = {}

    def spec(self, name):
        return self.devices[f"{name}_{self.side}"]

    def link(self, net, y0, y1, via="via2"):
        self.links[net].append((y0, y1, via))

    def coupling(self, right):
        """Coupling MIM with its bottom plate on the input edge as IN, the top plate strapped to slice_in on metal 4."""
        spec = self.spec("xcouple")
        u0 = max(right - MIM_MARGIN - spec["w"], self.trunk_span["slice_in"][1] + MIM_GAP + MIM_MARGIN)
        cap = plate(self.pen, u0, MIM_MARGIN, spec["w"], spec["l"])
        strap = (cap[3] - 3.0, cap[3] - 1.0)
        self.pen.box("met4", self.trunk_span["slice_in"][0], strap[0], u0, strap[1])
        self.link("slice_in", *strap, via="via3")
        self.in_u = (u0 - MIM_MARGIN + cap[2] + MIM_MARGIN) / 2
        return cap[3] + MIM_MARGIN

    def resistor(self, y0):
        """Feedback resistor along the centre line, slice_in on its lower head and slice on its upper one."""
        resistor = PolyResistor(self.spec("xfeedback")).draw(self.pen, RESISTOR_U, y0)
        low, high = resistor.terminals
        bars = [("slice_in", (low[1] + 0.3, low[1] + 1.1)), ("slice", (high[1] + 0.6, high[1] + 1.4))]
        for net, (bar0, bar1) in bars:
            landing(self.pen, RESISTOR_U, bar0, bar1)
            self.pen.box("met2", RESISTOR_U, bar0, self.trunk_span[net][1], bar1)
            self.link(net, bar0, bar1)
        return y0 + resistor.height()

    def column(self, y0):
        y = y0
        self.gaps = []
        for name in COLUMN:
            spec = self.spec(name)
            device = Device(spec, [key(net, self.side) for net in spec["nets"]]).draw(self.pen, self.column_u, y)
            for letter, bar0, bar1, start, _ in tied_bars(device):
                net = device.nets[letter]
                self.pen.box("met2", self.trunk_span[net][0], bar0, start, bar1)
                self.link(net, bar0, bar1)
            y += device.height() + CELL_GAP
            self.gaps.append(y - CELL_GAP)
        return y - CELL_GAP

    def finish(self, top):
        for net, links in self.links.items():
            u0, u1 = self.trunk_span[net]
            low = min(y0 for y0, _, _ in links) - 0.1
            high = top if net == "out" else max(y1 for _, y1, _ in links) + 0.1
            self.pen.box("met3", u0, low, u1, high)
            self.low[net] = low
            for y0, y1, via in links:
                (via3_row if via == "via3" else via2_row)(self.pen, u0, y0, u1, y1)

    def label(self, top):
        side = self.side.upper()
        for net, (u0, u1) in self.trunk_span.items():
            middle = (u0 + u1) / 2
            y = self.low[net] + 0.3
            if net == "out":
                self.pen.label("OUT_" + side, "met3", middle, top - 0.5, pin=True)
            elif net in ("vss", "vddd"):
                if self.side == "p":
                    self.pen.label(net.upper(), "met3", middle, y, pin=True)
            else:
                self.pen.label(f"{net}_{self.side}", "met3", middle, y)
        self.pen.label("IN_" + side, "met3", self.in_u, 0.3, pin=True)


def riser(pen, edge, y0, y1):
    """Takes a centre device's metal 2 bar up to metal 4 beside it; returns the metal 4 span in y.

    The centre bars cross the trunks on metal 4, because the columns' bars hold metal 2 at the same heights.
    """
    grow = max(0.0, (0.4 - (y1 - y0)) / 2)
    y0, y1 = y0 - grow, y1 + grow
    pen.box("met2", edge, y0, RISER[1], y1)
    pen.box("met3", RISER[0], y0, RISER[1], y1)
    via2_row(pen, RISER[0], y0, RISER[1], y1)
    via3_row(pen, RISER[0], y0, RISER[1], y1)
    return y0, y1


def centre_column(canvas, devices, halves, y0):
    """The weak cross-coupled inverters on the centre line, each bar out to the trunk of its net's side."""
    owner = {"p": halves[0], "n": halves[1]}
    y = y0
    for name in CENTRE:
        spec = devices[name]
        device = Device(spec, [net.lower() for net in spec["nets"]])
        device.draw(Mirror(canvas, 1), -device.span() / 2, y)
        for letter, bar0, bar1, start, end in tied_bars(device):
            net = device.nets[letter]
            if net in ("vss", "vddd"):
                targets = [(half, net) for half in halves]
            else:
                targets = [(owner[net[-1]], key(net, net[-1]))]
            for half, trunk in targets:
                edge = -min(start, end) if half.pen.sign < 0 else max(start, end)
                low, high = riser(half.pen, edge, bar0, bar1)
                half.pen.box("met4", RISER[0], low, half.trunk_span[trunk][1], high)
                half.link(trunk, low, high, via="via3")
        y += device.height() + CELL_GAP
    return y - CELL_GAP


def bridge(canvas, halves, net, y0):
    """Metal 2 strap between the two sides' trunks of one rail, in a gap of the columns above the centre column."""
    outer = halves[1].trunk_span[net][1]
    canvas.box("met2", -outer, y0, outer, y0 + BRIDGE)
    for half in halves:
        half.link(net, y0, y0 + BRIDGE)


def main(argv):
    output, devices, layout, canvas = open_block(argv, "gate_driver")
    halves = [Half(devices, side, Mirror(canvas, sign)) for side, sign in (("p", -1), ("n", 1))]

    # input edge: coupling MIMs under the columns, feedback resistors by the centre line
    right = max(half.column_u + max(Device(half.spec(name), half.spec(name)["nets"]).span() for name in COLUMN)
                for half in halves)
    band = max(half.coupling(right) for half in halves)
    for half in halves:
        half.resistor(MIM_MARGIN)

    # stages up to the output edge, the cross-coupled pair beside the slicers
    column_y = band + CELL_GAP
    column_top = max(half.column(column_y) for half in halves)
    centre_top = centre_column(canvas, devices, halves, column_y)
    gaps = [gap for gap in halves[0].gaps[:-1] if gap > centre_top + 0.5]
    if len(gaps) < 2:
        raise ValueError("no column gaps above the centre column for the rail bridges")
    bridge(canvas, halves, "vss", gaps[-2] + (CELL_GAP - BRIDGE) / 2)
    bridge(canvas, halves, "vddd", gaps[-1] + (CELL_GAP - BRIDGE) / 2)

    top = column_top + 1.5
    for half in halves:
        half.finish(top)
        half.label(top)

    write_block(layout, output)


if __name__ == "__main__":
    main(sys.argv)
