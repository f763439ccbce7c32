import re
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "polyres": (66, 13), "rpm": (86, 20), "lvtn": (125, 44),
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
        self.low_threshold = self.model.endswith("_lvt")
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
        # The low-threshold implant takes the device implant's box, which encloses every gate by at least
        # 0.55 um (0.18 needed) and keeps two devices' implants over 1 um apart (0.38 needed).
        if self.low_threshold:
            self.put("lvtn", *inner)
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


def mim(pen, u0, y0, width, length):
    """Top plate of a cap_mim_m3_1 with its via3 field; the metal 3 plate and the metal 4 above are the caller's."""
    pen.box("capm", u0, y0, u0 + width, y0 + length)
    pen.cuts("via3", VIA3, 0.4, u0 + 0.2, y0 + 0.2, u0 + width - 0.2, y0 + length - 0.2)


# precision poly resistor heads
HEAD = 2.08
HEAD_SLOT = (0.19, 2.0)
HEAD_SLOT_PITCH = 0.71
RPM_WIDTH = 1.27


class PolyResistor:
    """A res_high_po body of width w and length l running along y, with a slotted contact head at each end.

    The heads' metal 1 pads are the terminals: the lower one is the first node of the schematic line.
    Magic books 0.08 um at each end of the body to the heads, so l must be at least 0.51 um.
    """

    def __init__(self, spec):
        self.w = spec["w"]
        self.l = spec["l"]

    def height(self):
        return self.l + 2 * (HEAD + 0.2)

    def span(self):
        return max(self.w + 0.4, RPM_WIDTH)

    def draw(self, pen, u_centre, y0):
        w, l = self.w, self.l
        half = w / 2
        body = y0 + HEAD + 0.2
        top = body + l
        pen.box("poly", u_centre - half, body - HEAD, u_centre + half, top + HEAD)
        pen.box("polyres", u_centre - half, body, u_centre + half, top)
        marker = max(half + 0.2, RPM_WIDTH / 2)
        pen.box("rpm", u_centre - marker, body - HEAD - 0.2, u_centre + marker, top + HEAD + 0.2)
        pen.box("psdm", u_centre - marker, body - HEAD - 0.2, u_centre + marker, top + HEAD + 0.2)
        pen.box("npc", u_centre - half - 0.095, body - HEAD - 0.095, u_centre + half + 0.095, top + HEAD + 0.095)
        slots = int((w - 0.16 - HEAD_SLOT[0]) / HEAD_SLOT_PITCH + 1e-6) + 1
        first = u_centre - (slots - 1) * HEAD_SLOT_PITCH / 2 - HEAD_SLOT[0] / 2
        self.terminals = []
        for low, high in ((body - HEAD, body), (top, top + HEAD)):
            start = body - HEAD_SLOT[1] if high == body else top
            for k in range(slots):
                x = first + k * HEAD_SLOT_PITCH
                pen.box("licon", x, start, x + HEAD_SLOT[0], start + HEAD_SLOT[1])
            li = (body - HEAD, body + 0.08) if high == body else (top - 0.08, top + HEAD)
            pen.box("li", u_centre - half, li[0], u_centre + half, li[1])
            pad = (body - HEAD + 0.03, body + 0.055) if high == body else (top - 0.055, top + HEAD - 0.03)
            pen.box("met1", u_centre - half + 0.05, pad[0], u_centre + half - 0.05, pad[1])
            pen.cuts("mcon", LICON, MCON_PITCH, u_centre - half + 0.07, li[0] + 0.1, u_centre + half - 0.07,
                     li[1] - 0.1)
            self.terminals.append((u_centre - half + 0.05, pad[0], u_centre + half - 0.05, pad[1]))
        return self


class Transpose:
    """Draws in (u, y) with u along the canvas y and y along the canvas x, to lay a resistor across."""

    def __init__(self, canvas):
        self.canvas = canvas

    def box(self, layer, u0, y0, u1, y1):
        self.canvas.box(layer, y0, u0, y1, u1)

    def cuts(self, layer, size, pitch, u0, y0, u1, y1):
        self.canvas.cuts(layer, size, pitch, min(y0, y1), min(u0, u1), max(y0, y1), max(u0, u1))

    def label(self, net, layer, u, y, pin=False):
        self.canvas.label(net, layer, y, u, pin)


def landing(pen, u_centre, y0, y1, width=0.6):
    """Metal 1 to metal 2 via landing over a narrow terminal, such as a poly resistor head."""
    pen.box("met1", u_centre - width / 2, y0, u_centre + width / 2, y1)
    pen.box("met2", u_centre - width / 2, y0, u_centre + width / 2, y1)
    pen.cuts("via1", VIA1, VIA1_PITCH, u_centre - width / 2 + 0.075, y0 + 0.075, u_centre + width / 2 - 0.075,
             y1 - 0.075)


def mim_tile(pen, u0, y0, width, length, pitch=1.6):
    """Top plate of a decoupling cap_mim_m3_1 with a sparse via3 field, which keeps large arrays quick to check."""
    pen.box("capm", u0, y0, u0 + width, y0 + length)
    pen.cuts("via3", VIA3, pitch, u0 + 0.2, y0 + 0.2, u0 + width - 0.2, y0 + length - 0.2)


def tied_bars(device):
    """The device's terminal bars and a metal 2 tie on its ring's bottom side, as (terminal, y0, y1, u0, u1)."""
    bars = device.terminal_bars()
    y0, y1 = device.ring_via(device.ring[0], device.ring[2])
    bars.append(("b", y0, y1, device.u(device.ring[0]), device.u(device.ring[2])))
    return bars


def trunk_spans(trunks, u, gap):
    """(u0, u1) of each (name, width) trunk laid side by side from u, and where the last one ends."""
    spans = {}
    for key, width in trunks:
        spans[key] = (u, u + width)
        u += width + gap
    return spans, u - gap


def open_block(argv, name):
    """Output path, schematic devices, layout and top-cell canvas of a block script run as SCRIPT [GDS [SCHEMATIC]]."""
    root = Path(__file__).resolve().parent.parent
    output = Path(argv[1]) if len(argv) > 1 else root / "build" / "layout" / f"{name}.gds"
    devices = read_schematic(Path(argv[2]) if len(argv) > 2 else root / "cells" / f"{name}.spice")
    layout = db.Layout()
    layout.dbu = 0.001
    return output, devices, layout, Canvas(layout.create_cell(name), layout)


def write_block(layout, output):
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
