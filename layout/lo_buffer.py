import sys

from kit import (VIA1, VIA1_PITCH, Device, landing, mim, Mirror, open_block, PolyResistor, tied_bars, Transpose,
                 via2_row, via3_row, write_block)

# trunks from the centre line outward
# The centre column's nets lie inside those of the side resistors, so that bars running out from the
# centre and bars running in from the resistors never overlap at one height.
TRUNKS = ["vss", "vdd", "drv_en", "enable_b", "rep_rail", "rep_n_mid", "enable", "header_b", "hold", "in", "rail", "out",
          "foot"]
TRUNK_WIDTH = {"vss": 1.2, "vdd": 1.2}
CENTRE = ["xrep_n_lower", "xrep_n", "xrep_p", "xrep_head", "xhold_cap", "xenable_bn", "xenable_bp", "xenable_n",
          "xenable_p", "xheader_bn", "xheader_bp"]
COLUMN = ["xfoot", "xn", "xp", "xhead"]
HOLD_SEGMENTS = 9
TRUNK_GAP = 0.6
CELL_GAP = 2.0
RESISTOR_PITCH = 1.27
TERMINATION_PITCH = 7.0
LO_STRAP = 3.0
MIM_MARGIN = 0.5


def key(net, side):
    net = net.lower()
    return net[:-2] if net.endswith("_" + side) else net


def plate(pen, u0, y0, width, length, bottom_margin=MIM_MARGIN):
    """A MIM with its metal 3 bottom plate and metal 4 top plate, returning the capm box."""
    pen.box("met3", u0 - bottom_margin, y0 - bottom_margin, u0 + width + bottom_margin, y0 + length + bottom_margin)
    pen.box("met4", u0, y0, u0 + width, y0 + length)
    mim(pen, u0, y0, width, length)
    return (u0, y0, u0 + width, y0 + length)


class Half:
    """One side: its trunks, the coupling MIM, the resistors and the inverter with its header and footer."""

    def __init__(self, devices, side, pen, trunk_u):
        self.side = side
        self.pen = pen
        self.devices = devices
        self.links = {name: [] for name in TRUNKS}
        self.vias = {}
        self.trunk_span = {}
        u = trunk_u
        for name in TRUNKS:
            width = TRUNK_WIDTH.get(name, 0.8)
            self.trunk_span[name] = (u, u + width)
            u += width + TRUNK_GAP
        self.column_u = u + 1.5
        self.low = {}

    def spec(self, name):
        return self.devices[f"{name}_{self.side}"]

    def link(self, net, y0, y1, via="via2"):
        self.links[net].append((y0, y1))
        self.vias[(net, y0, y1)] = via

    def coupling(self, y0):
        """Coupling MIM at the input edge: pin side on the bottom plate, which runs down to the LO strap."""
        spec = self.spec("xcouple")
        u0 = self.column_u + MIM_MARGIN
        cap = plate(self.pen, u0, y0, spec["w"], spec["l"])
        self.pen.box("met3", u0 - MIM_MARGIN, 0, u0 + spec["w"] + MIM_MARGIN, y0)
        strap = (cap[3] - 3.0, cap[3] - 1.0)
        self.pen.box("met4", self.trunk_span["in"][0], strap[0], u0, strap[1])
        self.link("in", *strap, via="via3")
        self.lo_edge = u0 - MIM_MARGIN
        return cap[3] + MIM_MARGIN

    def resistors(self, y0):
        """Feedback resistor, then the hold resistor's segments in a serpentine, beside the centre column."""
        feedback = PolyResistor(self.spec("xfeedback")).draw(self.pen, self.column_u + 0.8, y0)
        first_u = self.column_u + 0.8 + RESISTOR_PITCH
        spec = self.devices[f"xhold_{self.side}_1"]
        segments = [PolyResistor(spec).draw(self.pen, first_u + k * RESISTOR_PITCH, y0) for k in range(HOLD_SEGMENTS)]

        # in_p on the lower heads of the feedback and the first segment
        low = feedback.terminals[0]
        bar = (low[1] + 0.3, low[1] + 1.1)
        for resistor, u in ((feedback, self.column_u + 0.8), (segments[0], first_u)):
            landing(self.pen, u, *bar)
        self.pen.box("met2", self.trunk_span["in"][0], bar[0], first_u, bar[1])
        self.link("in", *bar)

        # out on the feedback's upper head, hold on the last segment's
        high = feedback.terminals[1]
        out_bar = (high[1] + 0.6, high[1] + 1.4)
        high = segments[-1].terminals[1]
        hold_bar = (high[1] + 0.6, high[1] + 1.4)
        landing(self.pen, self.column_u + 0.8, *out_bar)
        self.pen.box("met2", self.trunk_span["out"][0], out_bar[0], self.column_u + 0.8, out_bar[1])
        self.link("out", *out_bar)
        last_u = first_u + (HOLD_SEGMENTS - 1) * RESISTOR_PITCH
        landing(self.pen, last_u, *hold_bar)
        self.pen.box("met2", self.trunk_span["hold"][0], hold_bar[0], last_u, hold_bar[1])
        self.link("hold", *hold_bar)

        # series links between the segments on metal 1, labelled with their schematic names
        for k in range(HOLD_SEGMENTS - 1):
            terminal = segments[k].terminals[1 if k % 2 == 0 else 0]
            u = first_u + k * RESISTOR_PITCH
            self.pen.box("met1", u - 0.15, terminal[1], u + RESISTOR_PITCH + 0.15, terminal[3])
            self.pen.label(f"hold_{self.side}_{k + 1}", "met1", u + RESISTOR_PITCH / 2, (terminal[1] + terminal[3]) / 2)
        return y0 + feedback.height()

    def column(self, y0):
        """Footer, inverter and header at the output edge, with the decoupling MIM beside them."""
        y = y0
        widest = 0.0
        for name in COLUMN:
            spec = self.spec(name)
            device = Device(spec, [key(net, self.side) for net in spec["nets"]]).draw(self.pen, self.column_u, y)
            self.connect(device)
            widest = max(widest, device.span())
            y += device.height() + CELL_GAP
        top = y - CELL_GAP

        # decoupling MIM: rail on the top plate over the column on metal 4, foot on metal 3
        spec = self.spec("xdecouple")
        u0 = self.column_u + widest + 1.5 + MIM_MARGIN
        cap = plate(self.pen, u0, y0 + MIM_MARGIN, spec["w"], spec["l"])
        rail = (cap[1] + 2.0, cap[1] + 4.0)
        self.pen.box("met4", self.trunk_span["rail"][0], rail[0], u0, rail[1])
        self.link("rail", *rail, via="via3")
        foot = (cap[3] - 4.0, cap[3] - 2.0)
        self.pen.box("met3", self.trunk_span["foot"][0], foot[0], u0, foot[1])
        self.link("foot", *foot, via=None)
        return max(top, cap[3] + MIM_MARGIN)

    def connect(self, device):
        bars = tied_bars(device)
        for letter, y0, y1, start, _ in bars:
            net = device.nets[letter]
            self.pen.box("met2", self.trunk_span[net][0], y0, start, y1)
            self.link(net, y0, y1)

    def finish(self, top):
        for net, links in self.links.items():
            if not links:
                continue
            u0, u1 = self.trunk_span[net]
            low = min(y0 for y0, _ in links) - 0.1
            high = top if net == "out" else max(y1 for _, y1 in links) + 0.1
            self.pen.box("met3", u0, low, u1, high)
            self.low[net] = low
            for y0, y1 in links:
                via = self.vias[(net, y0, y1)]
                if via == "via3":
                    via3_row(self.pen, u0, y0, u1, y1)
                elif via == "via2":
                    via2_row(self.pen, u0, y0, u1, y1)

    def label(self, top):
        side = self.side.upper()
        for net, (u0, u1) in self.trunk_span.items():
            middle = (u0 + u1) / 2
            y = self.low[net] + 0.3
            if net == "out":
                self.pen.label("OUT_" + side, "met3", middle, top - 0.5, pin=True)
            elif net in ("in", "rail", "foot"):
                self.pen.label(f"{net}_{self.side}", "met3", middle, y)
            elif self.side == "p":
                if net in ("vss", "vdd", "drv_en"):
                    self.pen.label(net.upper(), "met3", middle, y, pin=True)
                else:
                    self.pen.label(net, "met3", middle, y)
        self.pen.label("LO_" + side, "met3", self.lo_edge + 1.0, LO_STRAP / 2, pin=True)


def centre_column(canvas, devices, halves, y0):
    """The replica, hold capacitor, enable receivers and header gates, each tied to the trunks of both sides."""
    y = y0
    for name in CENTRE:
        spec = devices[name]
        if name == "xhold_cap":
            width = spec["w"]
            cap = plate(Mirror(canvas, 1), -width / 2, y + MIM_MARGIN, width, spec["l"])
            hold = (cap[1] + 1.0, cap[1] + 3.0)
            ground = (cap[3] - 3.0, cap[3] - 1.0)
            for half in halves:
                half.pen.box("met4", 0, hold[0], half.trunk_span["hold"][1], hold[1])
                half.link("hold", *hold, via="via3")
                half.pen.box("met3", 0, ground[0], half.trunk_span["vss"][1], ground[1])
            y = cap[3] + MIM_MARGIN + CELL_GAP
            continue
        device = Device(spec, [net.lower() for net in spec["nets"]])
        device.draw(Mirror(canvas, 1), -device.span() / 2, y)
        bars = tied_bars(device)
        for letter, y_low, y_high, start, end in bars:
            net = device.nets[letter]
            for half in halves:
                outer = half.trunk_span[net][1]
                edge = -min(start, end) if half.pen.sign < 0 else max(start, end)
                half.pen.box("met2", edge, y_low, outer, y_high)
                half.link(net, y_low, y_high)
        y += device.height() + CELL_GAP
    return y - CELL_GAP


def termination(canvas, devices, halves):
    """The two termination halves laid across the centre line, LO_P on the left heads, on the LO straps."""
    pen = Transpose(canvas)
    top = 0.0
    for index, name in enumerate(("xterm_a", "xterm_b")):
        resistor = PolyResistor(devices[name])
        centre = 0.5 + resistor.span() / 2 + index * TERMINATION_PITCH
        resistor.draw(pen, centre, -resistor.height() / 2)
        for terminal, half in zip(resistor.terminals, halves):
            # terminals are (u0, y0, u1, y1) in the transposed pen: u along the canvas y
            u0, x0, u1, x1 = terminal
            inner, outer = sorted((abs(x0), abs(x1)))
            half.pen.box("met1", inner, u0, outer, u1)
            half.pen.box("met2", inner, u0, outer, u1)
            half.pen.cuts("via1", VIA1, VIA1_PITCH, inner + 0.1, u0 + 0.1, outer - 0.1, u1 - 0.1)
            half.pen.box("met3", inner, u0, half.lo_edge, u1)
            via2_row(half.pen, inner + 0.1, u0, outer - 0.1, u1)
        top = centre + resistor.span() / 2
    for half in halves:
        half.pen.box("met3", 0.8, 0, half.lo_edge, LO_STRAP)
    return top


def main(argv):
    output, devices, layout, canvas = open_block(argv, "lo_buffer")

    centre_half = max(Device(devices[name], devices[name]["nets"]).span() for name in CENTRE
                      if name != "xhold_cap") / 2
    trunk_u = centre_half + 1.5
    halves = [Half(devices, side, Mirror(canvas, sign), trunk_u) for side, sign in (("p", -1), ("n", 1))]

    # input edge: coupling MIMs and the termination between the LO straps
    band = 0.0
    for half in halves:
        band = half.coupling(2.0 + LO_STRAP)
    termination(canvas, devices, halves)

    # resistors beside the centre column, then the inverters at the output edge
    middle = band + CELL_GAP
    column_top = centre_column(canvas, devices, halves, middle)
    resistor_top = max(half.resistors(middle) for half in halves)
    output_band = max(column_top, resistor_top) + CELL_GAP + 1.0
    top = max(half.column(output_band) for half in halves) + 1.5

    for half in halves:
        half.finish(top)
        half.label(top)

    write_block(layout, output)


if __name__ == "__main__":
    main(sys.argv)
