import sys

from kit import (RING, VIA1, VIA1_PITCH, VIA3, VIA4, Device, landing, mim, Mirror, open_block, PolyResistor, tied_bars,
                 via2_row, via3_row, write_block)

# driver column from the bottom, each slot as (beside the trunks, beside the gate trunk)
SLOTS = [("xgate_en_n", "xlast_n"), ("xgate_in_n", "xlast_p"), ("xgate_in_p", "xclamp"), ("xgate_en_p", "xedge_pull")]
SHARED = ["xsw_off_n", "xsw_off_p", "xen_n", "xen_p"]
# The detector's centre devices stand above the level shift, so the drain straps keep their length. The
# devices on quiet come first, because the wiring on that node slows the detector's stop.
DETECTOR = ["xquiet_p", "xactive_n", "xactive_p", "xidle_n", "xidle_p", "xen_idle_n", "xen_idle_p", "xbias_p", "xbias_n"]
CENTRE_CAPS = ["xbias_cap"]
# the last stage drives the switch gates, so its drain bars are wide
WIDE_BARS = {"xlast_n": 1.2, "xlast_p": 1.2}
# Centre bars run out to a trunk's outer edge and the side detector's bars in to its inner edge, so the
# nets they share (edge_bias) lie between the two groups and no bars of different nets meet.
TRUNKS = [("vss", 2.0), ("vddd", 2.0), ("vdd", 1.0), ("sw_en", 1.0), ("sw_off", 1.0), ("en_d", 1.0),
          ("en_stack", 1.0), ("lo_idle", 1.0), ("lo_active", 1.0), ("quiet", 1.0), ("edge_bias", 1.0),
          ("edge", 1.0), ("in", 1.0), ("last_in", 1.0), ("gate_stack", 1.0)]
SHARED_NETS = ("vddd", "vdd", "sw_en", "sw_off", "en_d", "vcas", "en_stack", "lo_idle", "lo_active", "quiet", "edge_bias")
MIM_MARGIN = 0.5
TRUNK_GAP = 0.6
GATE_TRUNK = 4.0
CELL_GAP = 2.0
BASE = 3.6
STRAP_TOP = 3.0
STRAP_HIGH = 8.0
DRAIN_STRAP = 24.0


class Half:
    """One side: the driver column, its gate trunk and the switch under its cascode."""

    def __init__(self, devices, side):
        self.side = side
        self.specs = {name[:-2]: spec for name, spec in devices.items() if name.endswith("_" + side)}

    def device(self, name, **options):
        if name in WIDE_BARS:
            options.setdefault("bar_height", WIDE_BARS[name])
        spec = self.specs[name]
        nets = [net[:-2] if net.endswith("_" + self.side) else net for net in spec["nets"]]
        return Device(spec, nets, **options)

    def build(self, pen, trunk_u, column_u, heights):
        self.pen = pen
        self.links = {key: [] for key, _ in TRUNKS}
        self.links["gate"] = []
        self.links["vcas"] = []
        self.vias3 = []
        self.reach = {}
        self.trunk_span = {}
        u = trunk_u
        for key, width in TRUNKS:
            self.trunk_span[key] = (u, u + width)
            u += width + TRUNK_GAP

        # driver column in two rows of slots
        inner = [self.device(near).span() for near, _ in SLOTS]
        outer = [self.device(far).span() for _, far in SLOTS if far]
        far_u = column_u + max(inner) + 1.5
        self.gate_u = far_u + max(outer) + 1.0
        self.trunk_span["gate"] = (self.gate_u, self.gate_u + GATE_TRUNK)
        y = BASE
        for (near, far), height in zip(SLOTS, heights):
            self.connect(self.device(near).draw(pen, column_u, y))
            if far:
                self.connect(self.device(far).draw(pen, far_u, y), far=True)
            y += height + CELL_GAP
        self.column_top = y
        self.detector(column_u, y)

        # switch under cascode
        stack_u = self.gate_u + GATE_TRUNK + 1.0
        switch = self.device("xswitch", power=True, dummies=1, gate_rows=6, gate_bus=3.0).draw(pen, stack_u, BASE)
        # few bars on the cascode, because each one crossing the other terminal's strips adds drain capacitance
        cascode = self.device("xcascode", power=True, dummies=1, bars_per_net=3).draw(pen, stack_u, BASE + switch.height() + 1.5)
        self.vcas_u = cascode.u(cascode.ring[2]) + 1.0
        self.trunk_span["vcas"] = (self.vcas_u, self.vcas_u + 1.0)
        for side in (-1, 1):
            y0, y1 = (value + switch.dy for value in switch.bus_span(side))
            pen.box("met2", self.gate_u, y0, switch.u(switch.gate_x[0]), y1)
            self.links["gate"].append((y0, y1))
            y0, y1 = (value + cascode.dy for value in cascode.bus_span(side))
            pen.box("met2", cascode.u(cascode.gate_x[1]), y0, self.vcas_u + 1.0, y1)
            self.links["vcas"].append((y0, y1))

        # source, middle and drain plates
        switch_bars = [bar[:3] for bar in switch.terminal_bars() if bar[0] != "g"]
        cascode_bars = [bar[:3] for bar in cascode.terminal_bars() if bar[0] != "g"]
        switch_u = sorted(switch.u(x) for x in switch.bar_x)
        cascode_u = sorted(cascode.u(x) for x in cascode.bar_x)
        source_top = max(y1 for net, _, y1 in switch_bars if net == "s")
        mid_bottom = min(y0 for net, y0, _ in switch_bars if net == "d")
        mid_top = max(y1 for net, _, y1 in cascode_bars if net == "s")
        cascode_mid_bottom = min(y0 for net, y0, _ in cascode_bars if net == "s")
        drain_bottom = min(y0 for net, y0, _ in cascode_bars if net == "d")
        drain_top = max(y1 for net, _, y1 in cascode_bars if net == "d")
        pen.box("met3", switch_u[0], 0, switch_u[1], source_top)
        pen.box("met3", switch_u[0], mid_bottom, switch_u[1], mid_top)
        pen.box("met3", cascode_u[0], cascode_mid_bottom, cascode_u[1], mid_top)
        pen.box("met3", cascode_u[0], drain_bottom, cascode_u[1], drain_top)
        for _, y0, y1 in switch_bars:
            via2_row(pen, switch_u[0] + 0.2, y0, switch_u[1] - 0.2, y1)
        for _, y0, y1 in cascode_bars:
            via2_row(pen, cascode_u[0] + 0.2, y0, cascode_u[1] - 0.2, y1)
        self.source_plate = (switch_u[0], switch_u[1], min(source_top, STRAP_HIGH))
        self.mid_label = (sum(switch_u) / 2, (mid_bottom + mid_top) / 2)

        # substrate ties of both rings
        y0, y1 = switch.ring_via(*switch.bar_x)
        via2_row(pen, switch_u[0] + 0.2, y0, switch_u[1] - 0.2, y1)
        pen.box("met1", switch.u(switch.ring[0]), switch.ring[3] + switch.dy - RING,
                switch.u(switch.ring[2]), cascode.ring[1] + cascode.dy + RING)

        # drain capacitor over the cascode's top ring side, whose via stack ties its bottom plate
        cap = self.specs["xcdrain"]
        ring_top = cascode.ring[3] + cascode.dy - RING
        plate_u0 = cascode.u(cascode.ring[0]) + 1.0
        plate_u1 = plate_u0 + cap["w"] + 1.0
        plate_top = ring_top + 1.5 + cap["l"] + 0.5
        pen.box("met3", plate_u0, ring_top, plate_u1, plate_top)
        pen.box("met2", plate_u0, ring_top, plate_u1, ring_top + RING)
        pen.cuts("via1", VIA1, VIA1_PITCH, plate_u0 + 0.06, ring_top + 0.06, plate_u1 - 0.06, ring_top + RING - 0.06)
        via2_row(pen, plate_u0, ring_top, plate_u1, ring_top + RING)
        cap_u0, cap_y0 = plate_u0 + 0.5, ring_top + 1.5
        mim(pen, cap_u0, cap_y0, cap["w"], cap["l"])

        # drain up to metal 5
        pen.box("met4", cascode_u[0], drain_bottom, cascode_u[1], plate_top)
        pen.cuts("via3", VIA3, 0.8, cascode_u[0] + 0.1, drain_bottom + 0.1, cascode_u[1] - 0.1, drain_top - 0.1)
        pen.cuts("via4", VIA4, 1.6, cascode_u[0] + 0.31, drain_bottom + 0.31, cascode_u[1] - 0.31, drain_top - 0.31)
        self.drain = (cascode_u[0], drain_bottom, cascode_u[1], plate_top)
        self.top = plate_top + 1.0

    def detector(self, u0, y0):
        """Edge resistor and coupling MIM above the driver column."""
        pen = self.pen
        resistor = PolyResistor(self.specs["xedge_res"])
        res_u = u0 + resistor.span() / 2
        resistor.draw(pen, res_u, y0)
        low, high = resistor.terminals
        for net, terminal in (("edge", low), ("edge_bias", high)):
            bar = (terminal[1] + 0.3, terminal[1] + 1.1) if net == "edge" else (terminal[3] - 1.1, terminal[3] - 0.3)
            landing(pen, res_u, *bar)
            pen.box("met2", self.trunk_span[net][0], bar[0], res_u, bar[1])
            self.links[net].append(bar)

        # IN on the bottom plate through a metal 2 jumper, edge on the top plate over metal 4
        cap = self.specs["xedge_cap"]
        cap_u = res_u + resistor.span() / 2 + 1.0 + MIM_MARGIN
        cap_y = y0 + 3.5
        jumper = (cap_y - 1.4, cap_y - 0.6)
        pen.box("met3", cap_u - MIM_MARGIN, jumper[0] - 0.1, cap_u + cap["w"] + MIM_MARGIN, cap_y + cap["l"] + MIM_MARGIN)
        pen.box("met4", cap_u, cap_y, cap_u + cap["w"], cap_y + cap["l"])
        mim(pen, cap_u, cap_y, cap["w"], cap["l"])
        pen.box("met2", self.trunk_span["in"][0], jumper[0], cap_u + cap["w"], jumper[1])
        via2_row(pen, cap_u - MIM_MARGIN, jumper[0], cap_u + cap["w"], jumper[1])
        self.links["in"].append(jumper)
        strap = (cap_y + cap["l"] - 1.0, cap_y + cap["l"] - 0.2)
        pen.box("met4", self.trunk_span["edge"][0], strap[0], cap_u, strap[1])
        self.links["edge"].append(strap)
        self.vias3.append(("edge", *strap))

    def connect(self, device, far=False):
        """Runs every bar inward to its trunk, on metal 4 over the inner device when far."""
        bars = tied_bars(device)
        for letter, y0, y1, start, end in bars:
            key = device.nets[letter]
            if key == "gate":
                self.pen.box("met2", end, y0, self.gate_u + GATE_TRUNK, y1)
                self.pen.box("met3", start, y0, self.gate_u, y1)
                via2_row(self.pen, start, y0, end, y1)
            elif far:
                middle, half = (y0 + y1) / 2, max(y1 - y0, 0.34) / 2
                self.pen.box("met3", start, middle - half, start + 0.75, middle + half)
                self.pen.box("met4", self.trunk_span[key][0], middle - half, start + 0.75, middle + half)
                via2_row(self.pen, start, y0, start + 0.75, y1)
                via3_row(self.pen, start, middle - half, start + 0.75, middle + half)
                self.vias3.append((key, y0, y1))
            else:
                self.pen.box("met2", self.trunk_span[key][0], y0, start, y1)
            self.links[key].append((y0, y1))

    def connect_shared(self, device):
        """Bars of a centre-line device run outward to this side's trunks."""
        def edge(start, end):
            return abs(start) if self.pen.sign < 0 else abs(end)

        for letter, y0, y1, start, end in device.terminal_bars():
            key = device.nets[letter]
            self.pen.box("met2", self.trunk_span[key][1], y0, edge(start, end), y1)
            self.links[key].append((y0, y1))
        y0, y1 = device.ring_via(device.ring[0], device.ring[2])
        key = device.nets["b"]
        self.pen.box("met2", self.trunk_span[key][1], y0, edge(device.u(device.ring[0]), device.u(device.ring[2])), y1)
        self.links[key].append((y0, y1))

    def finish(self, top):
        # the strap narrows above the capacitor to keep its area to the substrate small
        u0, drain_bottom, u1, plate_top = self.drain
        self.pen.box("met5", u0, drain_bottom, u1, plate_top)
        middle = (u0 + u1) / 2
        self.pen.box("met5", middle - DRAIN_STRAP / 2, drain_bottom, middle + DRAIN_STRAP / 2, top)
        for key, links in self.links.items():
            u0, u1 = self.trunk_span[key]
            low = min(y0 for y0, _ in links) - 0.1
            high = max(y1 for _, y1 in links) + 0.1
            low = {"vss": 0.0, "vcas": 0.5}.get(key, low)
            high = max(high, self.reach.get(key, high))
            self.pen.box("met3", u0, low, u1, high)
            for y0, y1 in links:
                if (key, y0, y1) in self.vias3:
                    middle, half = (y0 + y1) / 2, max(y1 - y0, 0.34) / 2
                    via3_row(self.pen, u0, middle - half, u1, middle + half)
                else:
                    via2_row(self.pen, u0, y0, u1, y1)

    def label(self, top):
        for key, (u0, u1) in self.trunk_span.items():
            shared = key in SHARED_NETS
            if key == "vss" or (shared and self.side == "n"):
                continue
            if key in ("in", "vddd", "vdd", "sw_en", "vcas"):
                name = "IN_" + self.side.upper() if key == "in" else key.upper()
            else:
                name = key if shared else f"{key}_{self.side}"
            y = 1.0 if key == "vcas" else min(y0 for y0, _ in self.links[key]) + 0.2
            self.pen.label(name, "met3", (u0 + u1) / 2, y, pin=name.isupper())
        self.pen.label(f"mid_{self.side}", "met3", *self.mid_label)
        self.pen.label(f"DRAIN_{self.side.upper()}", "met5", (self.drain[0] + self.drain[2]) / 2, top - 1.0, pin=True)


def main(argv):
    output, devices, layout, canvas = open_block(argv, "pa_core")

    shared = [Device(devices[name], devices[name]["nets"]) for name in SHARED + DETECTOR]
    trunk_u = max(device.span() for device in shared) / 2 + 1.5
    column_u = trunk_u + sum(width + TRUNK_GAP for _, width in TRUNKS) - TRUNK_GAP + 1.5

    halves = [Half(devices, "p"), Half(devices, "n")]
    heights = [max(half.device(name).height() for half in halves for name in slot if name) for slot in SLOTS]
    for half, sign in zip(halves, (-1, 1)):
        half.build(Mirror(canvas, sign), trunk_u, column_u, heights)

    # level shift on the centre line, above both columns, then the detector's centre devices
    y = max(half.column_top for half in halves)
    strap_top = None
    for index, device in enumerate(shared):
        if index == len(SHARED):
            strap_top = max([y] + [half.top for half in halves])
        device.draw(Mirror(canvas, 1), -device.span() / 2, y)
        for half in halves:
            half.connect_shared(device)
        y += device.height() + CELL_GAP

    # detector MIMs on a ground plate between the VSS trunks, top plates out to their trunks on metal 4
    inner = min(half.trunk_span["vss"][0] for half in halves)
    plate_y = y
    for name in CENTRE_CAPS:
        cap = devices[name]
        net = cap["nets"][0]
        cap_y = y + MIM_MARGIN
        mim(Mirror(canvas, 1), -cap["w"] / 2, cap_y, cap["w"], cap["l"])
        canvas.box("met4", -cap["w"] / 2, cap_y, cap["w"] / 2, cap_y + cap["l"])
        strap = (cap_y + cap["l"] / 2 - 0.4, cap_y + cap["l"] / 2 + 0.4)
        for half in halves:
            half.pen.box("met4", 0, strap[0], half.trunk_span[net][1], strap[1])
            half.links[net].append(strap)
            half.vias3.append((net, *strap))
        y = cap_y + cap["l"] + MIM_MARGIN + CELL_GAP
    plate_top = y - CELL_GAP
    canvas.box("met3", -inner, plate_y, inner, plate_top)
    for half in halves:
        half.reach["vss"] = plate_top

    for half in halves:
        half.finish(strap_top)
        half.label(strap_top)

    # ground strap and the cascode gate bridge along the bottom
    outer = max(half.vcas_u for half in halves) - 0.6
    for layer in ("met3", "met4", "met5"):
        canvas.box(layer, -outer, 0, outer, STRAP_TOP)
    canvas.cuts("via3", VIA3, 0.8, -outer + 0.1, 0.1, outer - 0.1, STRAP_TOP - 0.1)
    canvas.cuts("via4", VIA4, 1.6, -outer + 0.31, 0.31, outer - 0.31, STRAP_TOP - 0.31)
    for half in halves:
        # the strap is taller under the switch, where no wire crosses on metal 4
        u0, u1, high = half.source_plate
        half.pen.box("met4", u0, 0, u1, high)
        half.pen.box("met5", u0, 0, u1, high)
        half.pen.cuts("via3", VIA3, 0.8, u0 + 0.1, STRAP_TOP + 0.3, u1 - 0.1, high - 0.1)
        half.pen.cuts("via4", VIA4, 1.6, u0 + 0.31, STRAP_TOP + 0.31, u1 - 0.31, high - 0.31)
        half.pen.label("VSS", "met5", (u0 + u1) / 2, STRAP_TOP / 2, pin=True)
        via2_row(half.pen, half.vcas_u, 0.5, half.vcas_u + 1.0, 1.5)
    canvas.box("met2", -outer - 1.6, 0.5, outer + 1.6, 1.5)

    write_block(layout, output)


if __name__ == "__main__":
    main(sys.argv)
