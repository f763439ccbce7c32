import sys

from kit import (VIA1, VIA1_PITCH, Device, Mirror, open_block, PolyResistor, tied_bars, trunk_spans, via2_row,
                 via3_row, write_block)

# Columns from the bottom on each side of the trunks. The mirror units (two fingers each) and the pair
# units (one finger each) sit in the same rows on both sides, so each device's centroid is on the trunks' axis.
MIRROR = ["xmp2", "xmp2", "xmp1", "xmp2", "xmp2"]
# the beta multiplier's devices next to the mirror, to keep its nets short
LEFT = MIRROR + ["xmn1", "xmn2", "xres", "xpd_pgate", "xsu_kick", "xpd_ngate", "xsu_hold", "xsu_kick_n", "xsu_sense",
                 "xsu_kick_bias", "xsu_pull", "xinv_n", "xinv_p", "xpd_pbias", "xpd_shift", "xpd_vcas"]
RIGHT = MIRROR + ["xmn2", "xmn1", "xbias_n", "xshift_n", "xbias_p", "xrep_src", "xout_src", "xshift_p", "xout_follow",
                  "xrep_diode", "xrep_res"]
UNIT_FINGERS = {"xmp1": 2, "xmp2": 2, "xmn1": 1, "xmn2": 1}
TRUNKS = [("vss", 2.0), ("vdd", 2.0), ("bias_en", 1.0), ("enable_b", 1.0), ("pgate", 1.0), ("ngate", 1.0),
          ("degen", 1.0), ("sense", 1.0), ("pbias", 1.0), ("replica", 1.0), ("rep_diode", 1.0), ("shift", 1.0),
          ("vcas", 1.0)]
PORTS = {"vss": "VSS", "vdd": "VDD", "bias_en": "BIAS_EN", "vcas": "VCAS"}
TRUNK_GAP = 0.6
CELL_GAP = 2.0
SIDE_GAP = 1.5
RESISTOR_PITCH = 3.0


class ResistorArray:
    """Equal res_high_po segments in series, side by side, with a dummy at each end tied to VSS."""

    def __init__(self, segments, inner):
        self.segments = segments
        self.inner = inner
        self.sample = PolyResistor(segments[0][1])
        self.nets = {"a": segments[0][1]["nets"][0], "z": segments[-1][1]["nets"][1], "x": "vss"}

    def height(self):
        return self.sample.height()

    def span(self):
        return (len(self.segments) + 2) * RESISTOR_PITCH

    def draw(self, pen, u0, y0):
        count = len(self.segments)
        bodies = [PolyResistor(spec).draw(pen, u0 + (k + 0.5) * RESISTOR_PITCH, y0)
                  for k, (_, spec) in enumerate([self.segments[0]] + self.segments + [self.segments[-1]])]
        self.bars = []
        for dummy in (bodies[0], bodies[-1]):
            lower, upper = dummy.terminals
            pen.box("met1", lower[0], lower[1], lower[2], upper[3])
        middle = y0 + self.height() / 2
        dummy_low = bodies[0].terminals[0]
        dummy_high = bodies[-1].terminals[0]
        pen.box("met2", dummy_low[0], middle - 0.2, dummy_high[2], middle + 0.2)
        for dummy in (bodies[0], bodies[-1]):
            x0, _, x1, _ = dummy.terminals[0]
            pen.cuts("via1", VIA1, VIA1_PITCH, x0 + 0.06, middle - 0.15, x1 - 0.06, middle + 0.15)
        self.bars.append(("x", middle - 0.2, middle + 0.2, dummy_low[0], dummy_high[2]))

        # series links alternate between the upper and lower heads
        segments = bodies[1:-1]
        for k in range(count - 1):
            head = 1 if k % 2 == 0 else 0
            left, right = segments[k].terminals[head], segments[k + 1].terminals[head]
            pen.box("met1", left[0], left[1], right[2], left[3])
            pen.label(self.inner[k], "met1", (left[0] + right[2]) / 2, (left[1] + left[3]) / 2)
        ends = [("a", segments[0].terminals[0]), ("z", segments[-1].terminals[1 if count % 2 else 0])]
        for key, (x0, low, x1, high) in ends:
            pen.box("met2", x0, low, x1, high)
            pen.cuts("via1", VIA1, VIA1_PITCH, x0 + 0.06, low + 0.06, x1 - 0.06, high - 0.06)
            self.bars.append((key, low, high, x0, x1))
        return self


class BiasGen:
    def __init__(self, devices, pen):
        self.devices = devices
        self.pen = pen
        self.links = {key: [] for key, _ in TRUNKS}

    def item(self, name):
        if name in ("xres", "xrep_res"):
            segments = [(key, spec) for key, spec in self.devices.items() if key.startswith(name + "_")]
            segments.sort(key=lambda pair: int(pair[0].rsplit("_", 1)[1]))
            inner = [spec["nets"][1] for _, spec in segments[:-1]]
            return ResistorArray(segments, inner)
        spec = dict(self.devices[name])
        if name in UNIT_FINGERS:
            fingers = UNIT_FINGERS[name]
            spec["w"] = spec["w"] / spec["nf"] * fingers
            spec["nf"] = fingers
            return Device(spec, spec["nets"], dummies=1)
        return Device(spec, spec["nets"])

    def trunks(self, u):
        self.trunk_span, end = trunk_spans(TRUNKS, u, TRUNK_GAP)
        return end

    def bars(self, item):
        if isinstance(item, ResistorArray):
            return item.bars
        return tied_bars(item)

    def column(self, names, side, y0):
        """Left of the trunks the bars run right on metal 2; right of them they cross on metal 4."""
        y = y0
        for name in names:
            item = self.item(name)
            if side < 0:
                u0 = min(u for u, _ in self.trunk_span.values()) - SIDE_GAP - item.span()
            else:
                u0 = max(u for _, u in self.trunk_span.values()) + SIDE_GAP
            item.draw(self.pen, u0, y)
            for letter, b0, b1, start, end in self.bars(item):
                key = item.nets[letter]
                if side < 0:
                    self.pen.box("met2", end, b0, self.trunk_span[key][1], b1)
                else:
                    middle, half = (b0 + b1) / 2, max(b1 - b0, 0.34) / 2
                    self.pen.box("met3", start, middle - half, start + 0.75, middle + half)
                    self.pen.box("met4", self.trunk_span[key][0], middle - half, start + 0.75, middle + half)
                    via2_row(self.pen, start, b0, start + 0.75, b1)
                    via3_row(self.pen, start, middle - half, start + 0.75, middle + half)
                self.links[key].append((b0, b1, side > 0))
            y += item.height() + CELL_GAP
        return y

    def finish(self):
        for key, links in self.links.items():
            u0, u1 = self.trunk_span[key]
            low = min(y0 for y0, _, _ in links) - 0.1
            high = max(y1 for _, y1, _ in links) + 0.1
            self.pen.box("met3", u0, low, u1, high)
            for y0, y1, far in links:
                if far:
                    middle, half = (y0 + y1) / 2, max(y1 - y0, 0.34) / 2
                    via3_row(self.pen, u0, middle - half, u1, middle + half)
                else:
                    via2_row(self.pen, u0, y0, u1, y1)
            name = PORTS.get(key, key)
            self.pen.label(name, "met3", (u0 + u1) / 2, low + 0.3, pin=name.isupper())


def main(argv):
    output, devices, layout, canvas = open_block(argv, "bias_gen")
    gen = BiasGen(devices, Mirror(canvas, 1))
    gen.trunks(0.0)

    # the matched rows first, level on both sides
    matched = len(MIRROR) + 2
    y = 0.0
    for left, right in zip(LEFT[:matched], RIGHT[:matched]):
        gen.column([left], -1, y)
        y = gen.column([right], 1, y)
    gen.column(LEFT[matched:], -1, y)
    gen.column(RIGHT[matched:], 1, y)
    gen.finish()

    write_block(layout, output)


if __name__ == "__main__":
    main(sys.argv)
