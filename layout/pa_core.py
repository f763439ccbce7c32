import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "pa_core.spice"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16

# cuts
LICON = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1 = 0.15
VIA1_PITCH = 0.32
VIA2 = 0.2
VIA2_PITCH = 0.4
VIA3 = 0.2
VIA4 = 0.8

# device rows
SOURCE_DRAIN = 0.30
POLY_BUS_GAP = 0.075
CONTACT_GAP = 0.24
METAL_BUS_GAP = 0.205
DUMMY_PAD = (-0.52, -0.25)
DUMMY_CONTACT = (-0.47, -0.30)
BAR = 0.4
BAR_PITCH = 0.6
RING = 0.37

# driver column from the bottom, each slot as (beside the trunks, beside the gate trunk)
SLOTS = [("xgate_en_n", "xlast_n"), ("xgate_in_n", "xlast_p"), ("xgate_in_p", "xclamp"), ("xgate_en_p", None)]
SHARED = ["xsw_off_n", "xsw_off_p", "xen_n", "xen_p"]
# the last stage drives the switch gates, so its drain bars are wide
WIDE_BARS = {"xlast_n": 1.2, "xlast_p": 1.2}
TRUNKS = [("vss", 2.0), ("vddd", 2.0), ("vdd", 1.0), ("sw_en", 1.0), ("sw_off", 1.0), ("en_d", 1.0),
          ("in", 1.0), ("last_in", 1.0), ("gate_stack", 1.0)]
SHARED_NETS = ("vddd", "vdd", "sw_en", "sw_off", "en_d", "vcas")
TRUNK_GAP = 0.6
GATE_TRUNK = 4.0
CELL_GAP = 2.0
BASE = 3.6
STRAP_TOP = 3.0
STRAP_HIGH = 8.0
DRAIN_STRAP = 24.0


def grid(value):
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self, cell, layout):
        self.cell = cell
        self.layout = layout
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """Centred array of square cuts inside the box."""
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        count_x = int((x1 - x0 - size) / pitch + 1e-6) + 1
        count_y = int((y1 - y0 - size) / pitch + 1e-6) + 1
        start_x = grid(x0 + (x1 - x0 - size - (count_x - 1) * pitch) / 2)
        start_y = grid(y0 + (y1 - y0 - size - (count_y - 1) * pitch) / 2)
        step, side = grid(pitch), grid(size)
        shapes = self.cell.shapes(self.index[layer])
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * step, start_y + j * step
                shapes.insert(db.Box(x, y, x + side, y + side))

    def label(self, net, layer, x, y, pin=False):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, PIN_DATATYPE if pin else LABEL_DATATYPE)
        self.cell.shapes(index).insert(db.Text(net, db.Trans(db.Vector(grid(x), grid(y)))))
        if pin:
            self.cell.shapes(index).insert(db.Box(grid(x) - 100, grid(y) - 100, grid(x) + 100, grid(y) + 100))


class Mirror:
    """Draws one side in (u, y), where u runs outward from the centre line."""

    def __init__(self, canvas, sign):
        self.canvas = canvas
        self.sign = sign

    def box(self, layer, u0, y0, u1, y1):
        self.canvas.box(layer, self.sign * u0, y0, self.sign * u1, y1)

    def cuts(self, layer, size, pitch, u0, y0, u1, y1):
        x0, x1 = sorted((self.sign * u0, self.sign * u1))
        self.canvas.cuts(layer, size, pitch, x0, y0, x1, y1)

    def label(self, net, layer, u, y, pin=False):
        self.canvas.label(net, layer, self.sign * u, y, pin)


def read_schematic(path):
    devices = {}
    text = path.read_text().lower().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {
            "model": nodes[-1].replace("sky130_fd_pr__", ""),
            "nets": nodes[:-1],
            **{key: float(value) for key, value in params.items() if re.fullmatch(r"[-+.\deE]+", value)},
        }
    return devices


def via2_row(pen, u0, y0, u1, y1):
    inset = min(0.1, (y1 - y0 - VIA2) / 2)
    pen.cuts("via2", VIA2, VIA2_PITCH, min(u0, u1) + 0.1, y0 + inset, max(u0, u1) - 0.1, y1 - inset)


def via3_row(pen, u0, y0, u1, y1):
    inset = min(0.1, (y1 - y0 - VIA3) / 2)
    pen.cuts("via3", VIA3, 0.4, min(u0, u1) + 0.1, y0 + inset, max(u0, u1) - 0.1, y1 - inset)


class Device:
    """A multi-finger MOS in its own tap ring.

    Local x runs across the fingers from the first strip's edge, local y along them from the
    diffusion's lower edge. Power devices have gate buses at both ends and their drain and
    source bars over the diffusion; the others have one gate bus below and both bars above.
    """

    def __init__(self, spec, nets, power=False, dummies=0, gate_rows=1, gate_bus=0.3, bar_height=BAR, bars_per_net=None):
        self.model = spec["model"]
        self.kind = "p" if self.model.startswith("pfet") else "n"
        self.thick = "g5v0d10v5" in self.model
        self.nf = int(spec.get("nf", 1))
        self.finger = spec["w"] / self.nf
        self.length = spec["l"]
        self.nets = dict(zip("dgsb", nets))
        self.power = power
        self.dummies = dummies
        self.pitch = self.length + SOURCE_DRAIN
        self.gates = self.nf + 2 * dummies
        self.width = SOURCE_DRAIN + self.gates * self.pitch
        self.contact_rows = LICON + (gate_rows - 1) * LICON_PITCH
        self.gate_bus = gate_bus

        w = self.finger
        if power:
            slots = int((w - 0.2 - BAR) / BAR_PITCH + 1e-6) + 1
            sources = min((slots - 1) // 2, bars_per_net or slots)
            drains = min(slots - 1 - sources, bars_per_net or slots)
            self.bars = [(0.1 + k * BAR_PITCH, "s", BAR) for k in range(sources)]
            self.bars += [(0.1 + k * BAR_PITCH, "d", BAR) for k in range(slots - drains, slots)]
            inner_top = self.bus_span(1)[1]
        else:
            self.bars = [(w + 0.3, "d", bar_height), (w + 0.6 + bar_height, "s", bar_height)]
            inner_top = w + 0.6 + 2 * bar_height
        gap = 0.5 if self.thick else 0.4
        self.ring = (-gap - RING, self.bus_span(-1)[0] - 0.4 - RING, self.width + gap + RING, inner_top + 0.3 + RING)
        margin = (0.33 if self.thick else 0.18) if self.kind == "p" else 0.0
        margin += 0.35 if self.thick else 0.0
        x0, y0, x1, y1 = self.ring
        self.outer = (x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    def strip_net(self, index):
        index = min(max(index, self.dummies), self.dummies + self.nf)
        return "s" if (index - self.dummies) % 2 == 0 else "d"

    def strip_x(self, index):
        return SOURCE_DRAIN / 2 + index * self.pitch

    def bus_span(self, side):
        """Metal gate bus (y0, y1) below (side -1) or above (side 1) the diffusion."""
        depth = max(self.gate_bus, CONTACT_GAP + self.contact_rows + 0.065 - METAL_BUS_GAP)
        if side < 0:
            return (-METAL_BUS_GAP - depth, -METAL_BUS_GAP)
        return (self.finger + METAL_BUS_GAP, self.finger + METAL_BUS_GAP + depth)

    def height(self):
        return self.outer[3] - self.outer[1]

    def span(self):
        return self.outer[2] - self.outer[0]

    def draw(self, pen, u0, y0):
        """Places the outer corner at (u0, y0), fingers running outward."""
        self.pen = pen
        self.u0 = u0 - self.outer[0]
        self.dy = y0 - self.outer[1]
        self.draw_gates()
        self.draw_strips()
        self.draw_ring()
        return self

    def u(self, x):
        return self.u0 + x

    def put(self, layer, x0, y0, x1, y1):
        self.pen.box(layer, self.u(x0), y0 + self.dy, self.u(x1), y1 + self.dy)

    def cut(self, layer, size, pitch, x0, y0, x1, y1):
        self.pen.cuts(layer, size, pitch, self.u(x0), y0 + self.dy, self.u(x1), y1 + self.dy)

    def draw_gates(self):
        w, l = self.finger, self.length
        self.put("diff", 0, 0, self.width, w)
        if self.thick and self.kind == "n":
            self.put("hvntm", -0.185, -0.185, self.width + 0.185, w + 0.185)

        dummy_contacts = []
        for index in range(self.gates):
            x = SOURCE_DRAIN + index * self.pitch
            if index < self.dummies or index >= self.dummies + self.nf:
                dummy_contacts.append(self.draw_dummy_gate(x, index < self.dummies))
            else:
                self.put("poly", x, -POLY_BUS_GAP, x + l, w + (POLY_BUS_GAP if self.power else 0.13))

        first = SOURCE_DRAIN + self.dummies * self.pitch
        last = first + (self.nf - 1) * self.pitch + l
        for side in (-1, 1) if self.power else (-1,):
            if side < 0:
                cy0, cy1 = -CONTACT_GAP - self.contact_rows, -CONTACT_GAP
                py0, py1 = cy0 - 0.05, -POLY_BUS_GAP
            else:
                cy0, cy1 = w + CONTACT_GAP, w + CONTACT_GAP + self.contact_rows
                py0, py1 = w + POLY_BUS_GAP, cy1 + 0.05
            self.put("poly", first, py0, last, py1)
            self.cut("licon", LICON, LICON_PITCH, first + 0.08, cy0, last - 0.08, cy1)
            self.put("li", first, cy0, last, cy1)
            self.cut("mcon", LICON, MCON_PITCH, first + 0.1, cy0, last - 0.1, cy1)

            # npc is one shape over the bus and the dummy contacts beside it
            ends = [first + 0.08, last - 0.08]
            low = cy0
            if side < 0 and dummy_contacts:
                ends += [dummy_contacts[0], dummy_contacts[-1] + LICON]
                low = min(cy0, DUMMY_CONTACT[0])
            self.put("npc", min(ends) - 0.1, low - 0.1, max(ends) + 0.1, cy1 + 0.1)

            my0, my1 = self.bus_span(side)
            self.put("met1", first - 0.03, my0, last + 0.03, my1)
            self.put("met2", first - 0.03, my0, last + 0.03, my1)
            self.cut("via1", VIA1, VIA1_PITCH, first + 0.06, my0 + 0.06, last - 0.06, my1 - 0.06)
        self.gate_x = (first - 0.03, last + 0.03)

    def draw_dummy_gate(self, x, low_end):
        """Ties a dummy finger to its outer strip through its own poly contact; returns the contact's x."""
        l = self.length
        self.put("poly", x, DUMMY_PAD[0], x + l, self.finger + 0.13)
        pad = x + l - 0.33 if low_end else x
        self.put("poly", pad, DUMMY_PAD[0], pad + 0.33, DUMMY_PAD[1])
        self.put("licon", pad + 0.08, DUMMY_CONTACT[0], pad + 0.25, DUMMY_CONTACT[1])
        strip = self.strip_x(0 if low_end else self.gates)
        self.put("li", min(pad, strip - 0.085), DUMMY_CONTACT[0], max(pad + 0.33, strip + 0.085), DUMMY_CONTACT[1])
        return pad + 0.08

    def draw_strips(self):
        w = self.finger
        count = int((w - 0.12 - LICON) / LICON_PITCH + 1e-6) + 1
        li0 = (w - (count - 1) * LICON_PITCH - LICON) / 2 - 0.08
        for index in range(self.gates + 1):
            x = self.strip_x(index)
            net = self.strip_net(index)
            outer = index < self.dummies or index > self.dummies + self.nf
            self.cut("licon", LICON, LICON_PITCH, x - 0.085, 0.06, x + 0.085, w - 0.06)
            self.put("li", x - 0.085, DUMMY_CONTACT[0] if outer else li0, x + 0.085, w - li0)
            self.cut("mcon", LICON, MCON_PITCH, x - 0.085, li0, x + 0.085, w - li0)
            top = w + 0.065
            if not self.power:
                top = max(top, max(y + height for y, bar, height in self.bars if bar == net))
            self.put("met1", x - 0.13, -0.065, x + 0.13, top)
            if outer:
                inner = self.strip_x(self.dummies if index < self.dummies else self.dummies + self.nf)
                self.put("met1", min(x, inner) - 0.13, -0.065, max(x, inner) + 0.13, w + 0.065)
                continue
            for y, bar, height in self.bars:
                if bar == net:
                    self.cut("via1", VIA1, VIA1_PITCH, x - 0.075, y + 0.125, x + 0.075, y + height - 0.125)
        self.bar_x = (self.strip_x(self.dummies) - 0.2, self.strip_x(self.dummies + self.nf) + 0.2)
        for y, bar, height in self.bars:
            self.put("met2", self.bar_x[0], y, self.bar_x[1], y + height)

    def draw_ring(self):
        x0, y0, x1, y1 = self.ring
        sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
        for side in sides:
            self.put("tap", *side)
            self.put("li", *side)
            self.put("met1", *side)
        for sx0, sy0, sx1, sy1 in sides[:2]:
            self.cut("licon", LICON, LICON_PITCH, sx0 + 0.5, sy0 + 0.1, sx1 - 0.5, sy1 - 0.1)
            self.cut("mcon", LICON, MCON_PITCH, sx0 + 0.5, sy0 + 0.1, sx1 - 0.5, sy1 - 0.1)
        for sx0, sy0, sx1, sy1 in sides[2:]:
            self.cut("licon", LICON, LICON_PITCH, sx0 + 0.1, sy0 + 0.5, sx1 - 0.1, sy1 - 0.5)
            self.cut("mcon", LICON, MCON_PITCH, sx0 + 0.1, sy0 + 0.5, sx1 - 0.1, sy1 - 0.5)

        # implants meet 0.15 um inside the ring
        inner = (x0 + RING + 0.15, y0 + RING + 0.15, x1 - RING - 0.15, y1 - RING - 0.15)
        outer = (x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        device, ring = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        self.put(device, *inner)
        self.put(ring, outer[0], outer[1], outer[2], inner[1])
        self.put(ring, outer[0], inner[3], outer[2], outer[3])
        self.put(ring, outer[0], outer[1], inner[0], outer[3])
        self.put(ring, inner[2], outer[1], outer[2], outer[3])
        if self.kind == "p":
            well = 0.33 if self.thick else 0.18
            self.put("nwell", x0 - well, y0 - well, x1 + well, y1 + well)
        if self.thick:
            self.put("hvi", *self.outer)

    def ring_via(self, x0, x1):
        """Metal 2 on the ring's bottom side over local x0..x1; returns its y span."""
        y0 = self.ring[1]
        self.put("met2", x0, y0, x1, y0 + RING)
        self.cut("via1", VIA1, VIA1_PITCH, x0 + 0.06, y0 + 0.06, x1 - 0.06, y0 + RING - 0.06)
        return (y0 + self.dy, y0 + RING + self.dy)

    def terminal_bars(self):
        """(terminal, y0, y1, u0, u1) of the drain, source and gate bars."""
        ends = sorted((self.u(self.bar_x[0]), self.u(self.bar_x[1])))
        bars = [(net, y + self.dy, y + height + self.dy, *ends) for y, net, height in self.bars]
        gate = self.bus_span(-1)
        bars.append(("g", gate[0] + self.dy, gate[1] + self.dy, *sorted((self.u(self.gate_x[0]), self.u(self.gate_x[1])))))
        return bars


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
        pen.box("capm", cap_u0, cap_y0, cap_u0 + cap["w"], cap_y0 + cap["l"])
        pen.cuts("via3", VIA3, 0.4, cap_u0 + 0.2, cap_y0 + 0.2, cap_u0 + cap["w"] - 0.2, cap_y0 + cap["l"] - 0.2)

        # drain up to metal 5
        pen.box("met4", cascode_u[0], drain_bottom, cascode_u[1], plate_top)
        pen.cuts("via3", VIA3, 0.8, cascode_u[0] + 0.1, drain_bottom + 0.1, cascode_u[1] - 0.1, drain_top - 0.1)
        pen.cuts("via4", VIA4, 1.6, cascode_u[0] + 0.31, drain_bottom + 0.31, cascode_u[1] - 0.31, drain_top - 0.31)
        self.drain = (cascode_u[0], drain_bottom, cascode_u[1], plate_top)
        self.top = plate_top + 1.0

    def connect(self, device, far=False):
        """Runs every bar inward to its trunk, on metal 4 over the inner device when far."""
        bars = device.terminal_bars()
        y0, y1 = device.ring_via(device.ring[0], device.ring[2])
        bars.append(("b", y0, y1, device.u(device.ring[0]), device.u(device.ring[2])))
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
    output = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "pa_core.gds"
    devices = read_schematic(Path(argv[2]) if len(argv) > 2 else SCHEMATIC)
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout.create_cell("pa_core"), layout)

    shared = [Device(devices[name], devices[name]["nets"]) for name in SHARED]
    trunk_u = max(device.span() for device in shared) / 2 + 1.5
    column_u = trunk_u + sum(width + TRUNK_GAP for _, width in TRUNKS) - TRUNK_GAP + 1.5

    halves = [Half(devices, "p"), Half(devices, "n")]
    heights = [max(half.device(name).height() for half in halves for name in slot if name) for slot in SLOTS]
    for half, sign in zip(halves, (-1, 1)):
        half.build(Mirror(canvas, sign), trunk_u, column_u, heights)

    # level shift on the centre line, above both columns
    y = max(half.column_top for half in halves)
    for device in shared:
        device.draw(Mirror(canvas, 1), -device.span() / 2, y)
        for half in halves:
            half.connect_shared(device)
        y += device.height() + CELL_GAP

    top = max([y] + [half.top for half in halves])
    for half in halves:
        half.finish(top)
        half.label(top)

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

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main(sys.argv)
