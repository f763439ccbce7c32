import sys

from kit import Device, Mirror, open_block, tied_bars, via2_row, write_block

# column from the input edge up to the output edge
COLUMN = ["xn1", "xp1", "xn2", "xp2", "xn3", "xp3"]
TRUNKS = [("vddd", 1.2), ("in", 0.8), ("stage1", 0.8), ("stage2", 0.8), ("out", 0.8)]
VSS_TRUNK = 2.4
TRUNK_GAP = 0.6
CELL_GAP = 2.0
BASE = 2.5
BRIDGE = (0.5, 1.5)


def key(net, side):
    net = net.lower()
    return net[:-2] if net.endswith("_" + side) else net


class Half:
    """One chain: its trunks beside the centre line and the six devices in one column outside them."""

    def __init__(self, devices, side):
        self.side = side
        self.specs = {name[:-2]: spec for name, spec in devices.items() if name.endswith("_" + side)}

    def build(self, pen):
        self.pen = pen
        self.links = {name: [] for name, _ in TRUNKS}
        self.links["vss"] = []
        self.trunk_span = {"vss": (0, VSS_TRUNK / 2)}
        u = VSS_TRUNK / 2 + TRUNK_GAP
        for name, width in TRUNKS:
            self.trunk_span[name] = (u, u + width)
            u += width + TRUNK_GAP
        column_u = u + 0.9

        y = BASE
        for name in COLUMN:
            spec = self.specs[name]
            device = Device(spec, [key(net, self.side) for net in spec["nets"]]).draw(pen, column_u, y)
            self.connect(device)
            y += device.height() + CELL_GAP
        self.top = y - CELL_GAP + 1.5

    def connect(self, device):
        bars = tied_bars(device)
        for letter, y0, y1, start, _ in bars:
            net = device.nets[letter]
            self.pen.box("met2", self.trunk_span[net][0], y0, start, y1)
            self.links[net].append((y0, y1))

    def finish(self, top):
        for net, links in self.links.items():
            u0, u1 = self.trunk_span[net]
            low = min(y0 for y0, _ in links) - 0.1
            high = max(y1 for _, y1 in links) + 0.1
            if net in ("in", "vddd"):
                low = 0.0
            if net == "out":
                high = top
            if net != "vss":
                self.pen.box("met3", u0, low, u1, high)
            for y0, y1 in links:
                via2_row(self.pen, u0, y0, u1, y1)
        u0, u1 = self.trunk_span["vddd"]
        via2_row(self.pen, u0, BRIDGE[0], u1, BRIDGE[1])

    def label(self, top):
        side = self.side.upper()
        for net, (u0, u1) in self.trunk_span.items():
            middle = (u0 + u1) / 2
            if net == "in":
                self.pen.label("IN_" + side, "met3", middle, 0.5, pin=True)
            elif net == "out":
                self.pen.label("OUT_" + side, "met3", middle, top - 0.5, pin=True)
            elif net.startswith("stage"):
                self.pen.label(f"{net}_{self.side}", "met3", middle, min(y0 for y0, _ in self.links[net]) + 0.2)
            elif net == "vddd" and self.side == "p":
                self.pen.label("VDDD", "met3", middle, 1.0, pin=True)


def main(argv):
    output, devices, layout, canvas = open_block(argv, "gate_driver")

    halves = [Half(devices, "p"), Half(devices, "n")]
    for half, sign in zip(halves, (-1, 1)):
        half.build(Mirror(canvas, sign))
    top = max(half.top for half in halves)
    for half in halves:
        half.finish(top)
        half.label(top)

    # shared ground trunk on the centre line, the VDDD bridge under it
    canvas.box("met3", -VSS_TRUNK / 2, 0, VSS_TRUNK / 2, top)
    canvas.label("VSS", "met3", 0, top / 2, pin=True)
    outer = halves[0].trunk_span["vddd"][1]
    canvas.box("met2", -outer, BRIDGE[0], outer, BRIDGE[1])

    write_block(layout, output)


if __name__ == "__main__":
    main(sys.argv)
