import sys

from kit import (VIA1, VIA1_PITCH, VIA3, VIA4, Device, mim_tile, Mirror, open_block, PolyResistor, tied_bars,
                 trunk_spans, via2_row, via3_row, write_block)

# decoupling field, rows from the bottom as (instance, rows); the resistor sits after the first row
COLUMNS = 11
PITCH = 32.0
MARGIN = 1.0
ROWS = [("xcvdd", 1), ("xcvdd_damped", 2), ("xcvddd", 3), ("xcvcas", 1)]
VCAS_FIRST_SLOT = 2
ROW_GAP = 2.0
RESISTOR_GAP = 4.0
SPINE = 10.0

# driver column from the bottom, trunks on its left
COLUMN = ["xvddd_off", "xrun_off_n2", "xrun_off_n1", "xdrv_off_n", "xrun_off_p2", "xrun_off_p1", "xdrv_off_p"]
TRUNKS = [("vss", 2.0), ("vdd", 2.0), ("vddd", 1.0), ("drv_en", 1.0), ("sw_en", 1.0), ("drv_off", 1.0),
          ("run_off", 1.0), ("run_stack", 1.0)]
TRUNK_GAP = 0.6
CELL_GAP = 2.0
STRAP = 4.0
PORTS = {"vdd": "VDD", "vss": "VSS", "vddd": "VDDD", "vcas": "VCAS", "drv_en": "DRV_EN", "sw_en": "SW_EN"}


def stack(pen, x0, y0, x1, y1, top):
    """Via stack from a metal 1 pad up to metal 3 or 4 over the same box."""
    pen.box("met2", x0, y0, x1, y1)
    pen.cuts("via1", VIA1, VIA1_PITCH, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    pen.box("met3", x0, y0, x1, y1)
    via2_row(pen, x0, y0, x1, y1)
    if top == "met4":
        pen.box("met4", x0, y0, x1, y1)
        via3_row(pen, x0, y0, x1, y1)


class Supply:
    def __init__(self, devices, pen):
        self.devices = devices
        self.pen = pen
        self.links = {key: [] for key, _ in TRUNKS}
        self.trunk_top = {}

    def device(self, name, **options):
        spec = self.devices[name]
        return Device(spec, spec["nets"], **options)

    def field(self):
        """MIM rows over one ground plate on metal 3, the damping resistor between the direct and damped rows."""
        pen = self.pen
        y = MARGIN
        x0 = MARGIN + SPINE + 1.0
        self.blocks = {}
        for name, rows in ROWS:
            spec = self.devices[name]
            if name == "xcvdd_damped":
                resistor = PolyResistor(self.devices["xrdamp"])
                centre = x0 + (COLUMNS * PITCH - (PITCH - 30.0)) / 2
                y += RESISTOR_GAP - ROW_GAP
                self.resistor = resistor.draw(pen, centre, y)
                self.resistor_y = (y, y + resistor.height())
                y += resistor.height() + RESISTOR_GAP
            first = VCAS_FIRST_SLOT if name == "xcvcas" else 0
            count = int(spec["m"])
            y0 = y
            for index in range(count):
                row, slot = divmod(index, COLUMNS)
                mim_tile(pen, x0 + (first + slot) * PITCH, y + row * PITCH, spec["w"], spec["l"])
            y1 = y + (rows - 1) * PITCH + spec["l"]
            slots = min(count, COLUMNS)
            self.blocks[name] = (x0 + first * PITCH, y0, x0 + (first + slots - 1) * PITCH + spec["w"], y1)
            y = y1 + ROW_GAP
        self.width = 2 * x0 + (COLUMNS - 1) * PITCH + 30.0
        self.field_top = y - ROW_GAP + MARGIN

        # ground plate, cut where the resistor's via stacks pass
        low, high = self.resistor_y
        cut = (self.resistor.terminals[0][0] - 1.0, self.resistor.terminals[0][2] + 1.0)
        pen.box("met3", 0, 0, self.width, low - 0.5)
        pen.box("met3", 0, high + 0.5, self.width, self.field_top)
        pen.box("met3", 0, low - 0.5, cut[0], high + 0.5)
        pen.box("met3", cut[1], low - 0.5, self.width, high + 0.5)

        # top plates, the resistor heads reaching the rows on each side, and room for the spines' vias
        lower, upper = self.resistor.terminals
        for name, (x0, y0, x1, y1) in self.blocks.items():
            if name == "xcvdd":
                x1, y1 = self.width - MARGIN, lower[3]
            if name == "xcvddd":
                x0 = MARGIN
            if name == "xcvdd_damped":
                y0 = upper[1]
            pen.box("met4", x0, y0, x1, y1)
            self.blocks[name] = (x0, y0, x1, y1)
        for pad in (lower, upper):
            stack(pen, *pad, "met4")

    def column(self, u0, y0):
        y = y0
        for name in COLUMN:
            device = self.device(name).draw(self.pen, u0, y)
            self.connect(device, toward=-1)
            y += device.height() + CELL_GAP
        return y

    def connect(self, device, toward, letters="dgsb"):
        """Runs bars on metal 2 toward the trunks (toward -1: they lie on the left)."""
        for letter, y0, y1, start, end in tied_bars(device):
            if letter not in letters + "b":
                continue
            key = device.nets[letter]
            if toward < 0:
                self.pen.box("met2", self.trunk_span[key][0], y0, start, y1)
            else:
                self.pen.box("met2", end, y0, self.trunk_span[key][1], y1)
            self.links[key].append((y0, y1))

    def trunks(self, u):
        self.trunk_span, end = trunk_spans(TRUNKS, u, TRUNK_GAP)
        return end

    def headers(self, idle_u, run_u, y):
        idle = self.device("xheader", power=True, dummies=1).draw(self.pen, idle_u, y)
        run = self.device("xheader_run", power=True, dummies=1).draw(self.pen, run_u, y)
        self.connect(idle, toward=1, letters="g")
        self.connect(run, toward=-1, letters="g")
        return idle, run

    def finish_trunks(self, low):
        for key, links in self.links.items():
            u0, u1 = self.trunk_span[key]
            bottom = min(y0 for y0, _ in links) - 0.1
            top = max(y1 for _, y1 in links) + 0.1
            if key == "vss":
                bottom = low
            self.pen.box("met3", u0, bottom, u1, top)
            for y0, y1 in links:
                via2_row(self.pen, u0, y0, u1, y1)
            self.trunk_top[key] = top


def main(argv):
    output, devices, layout, canvas = open_block(argv, "pa_supply")
    pen = Mirror(canvas, 1)
    supply = Supply(devices, pen)
    supply.field()
    width = supply.width

    # run header against the right edge, the idle header left of the trunks
    run_span = supply.device("xheader_run", power=True, dummies=1).span()
    idle_span = supply.device("xheader", power=True, dummies=1).span()
    run_u = width - run_span
    trunk_u = run_u - 1.5 - (sum(w for _, w in TRUNKS) + TRUNK_GAP * (len(TRUNKS) - 1))
    idle_u = trunk_u - 1.5 - idle_span
    supply.trunks(trunk_u)
    base = supply.field_top + 3.0
    header_y = supply.column(run_u, base)
    idle, run = supply.headers(idle_u, run_u, header_y)
    supply.finish_trunks(supply.field_top - 1.0)

    # header sources on one plate, drains on another up to the VDDD edge
    def bars(device, net):
        return [(y0, y1) for letter, y0, y1, _, _ in device.terminal_bars() if letter == net]

    source = bars(run, "s")
    drain = bars(run, "d")
    source_low, source_high = source[0][0], source[-1][1]
    drain_low = drain[0][0]
    top = max(idle.outer[3] + idle.dy, run.outer[3] + run.dy) + 1.0
    for device in (idle, run):
        u0, u1 = sorted(device.u(x) for x in device.bar_x)
        pen.box("met3", u0, source_low, u1, source_high)
        pen.box("met3", u0, drain_low, u1, top)
        for y0, y1 in source + drain:
            via2_row(pen, u0 + 0.2, y0, u1 - 0.2, y1)
    idle_right = max(idle.u(x) for x in idle.bar_x)
    run_left = min(run.u(x) for x in run.bar_x)
    bridge_low = source[2][0]
    pen.box("met3", idle_right, bridge_low, run_left, source_high)
    pen.box("met3", idle_right, drain_low, run_left, top)
    vdd_u0, vdd_u1 = supply.trunk_span["vdd"]
    pen.box("met3", vdd_u0, supply.trunk_top["vdd"] - 0.1, vdd_u1, source_high)

    # VDDD edge on metal 3 and 4, the discharge device reaching it on metal 4
    pen.box("met3", 0, top, width, top + STRAP)
    pen.box("met4", 0, drain_low, width, top + STRAP)
    via3_row(pen, 0, top, width, top + STRAP)
    for device in (idle, run):
        u0, u1 = sorted(device.u(x) for x in device.bar_x)
        pen.cuts("via3", VIA3, 0.8, u0 + 0.3, drain_low + 0.2, u1 - 0.3, top - 0.2)
    vddd_u0, vddd_u1 = supply.trunk_span["vddd"]
    vddd_top = supply.trunk_top["vddd"]
    pen.box("met3", vddd_u0, vddd_top - 1.0, vddd_u1, vddd_top)
    pen.box("met4", vddd_u0, vddd_top - 1.0, vddd_u1, drain_low)
    via3_row(pen, vddd_u0, vddd_top - 1.0, vddd_u1, vddd_top)

    # VDD from the header plate to the field on metal 5 along the right edge
    run_u0, run_u1 = sorted(run.u(x) for x in run.bar_x)
    pen.box("met4", run_u0, source_low, width, source_high)
    pen.cuts("via3", VIA3, 0.8, run_u0 + 0.3, source_low + 0.2, run_u1 - 0.3, source_high - 0.2)
    right = (width - MARGIN - SPINE, width - MARGIN)
    left = (MARGIN, MARGIN + SPINE)
    spines = {"xcvdd": (*right, source_high), "xcvddd": (*left, top + STRAP)}
    for name, (u0, u1, high) in spines.items():
        x0, y0, x1, y1 = supply.blocks[name]
        pen.box("met5", u0, y0, u1, high)
        pen.cuts("via4", VIA4, 1.6, u0 + 0.5, y0 + 0.5, u1 - 0.5, y1 - 0.5)
    pen.cuts("via4", VIA4, 1.6, right[0] + 0.5, source_low + 0.3, right[1] - 0.5, source_high - 0.3)
    pen.cuts("via4", VIA4, 1.6, left[0] + 0.5, drain_low + 0.5, left[1] - 0.5, top + STRAP - 0.5)

    # ports and inner nets
    pen.label("VDDD", "met4", width / 2, top + STRAP / 2, pin=True)
    pen.label("VDD", "met5", sum(right) / 2, supply.blocks["xcvdd"][1] + 1.0, pin=True)
    pen.label("VSS", "met3", 0.5, 0.5, pin=True)
    x0, y0, x1, y1 = supply.blocks["xcvcas"]
    pen.label("VCAS", "met4", (x0 + x1) / 2, (y0 + y1) / 2, pin=True)
    x0, y0, x1, y1 = supply.blocks["xcvdd_damped"]
    pen.label("vdd_damped", "met4", (x0 + x1) / 2, (y0 + y1) / 2)
    for key in ("drv_en", "sw_en", "drv_off", "run_off", "run_stack"):
        u0, u1 = supply.trunk_span[key]
        y = min(y0 for y0, _ in supply.links[key]) + 0.2
        name = PORTS.get(key, key)
        pen.label(name, "met3", (u0 + u1) / 2, y, pin=name.isupper())

    write_block(layout, output)


if __name__ == "__main__":
    main(sys.argv)
