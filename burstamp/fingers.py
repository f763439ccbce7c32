"""Merges the fingers of Magic's flat extraction back into one device per schematic instance."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
FIXED_WIDTH = re.compile(r"(sky130_fd_pr__res_x?high_po)_(\d+)p(\d+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*")


@dataclass
class Mos:
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: dict
    fingers: int = 1
    line: int = 0

    def key(self):
        ends = tuple(sorted((self.drain, self.source)))
        return (self.model, ends, self.gate, self.bulk, self.params["l"], self.params["w"] / self.fingers)


@dataclass
class Netlist:
    name: str
    ports: list
    mos: list = field(default_factory=list)
    others: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{where}: {text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+.\deE]+?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"{where}: {text!r} has an unknown unit")
    return float(match.group(1)) * (1e6 if match.group(2) == "meg" else scale.get(match.group(2), 1.0))


def logical_lines(text):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number_}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line.strip()))
    return lines


def read(text):
    netlist = None
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ValueError(f"{where}: a second .subckt; the extraction must be flat")
            netlist = Netlist(words[1], [word for word in words[2:] if "=" not in word])
            continue
        if head in (".ends", ".end"):
            continue
        if netlist is None:
            raise ValueError(f"{where}: {words[0]} outside a .subckt")
        if head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(nodes) < 3 or any("=" in word for word in words[1:len(nodes) + 1]):
                raise ValueError(f"{where}: cannot read device {words[0]}")
            params = {key.lower(): number(value, where) for key, value in pairs}
            model = nodes[-1]
            if len(nodes) == 5 and "fet" in model:
                for required in ("w", "l"):
                    if required not in params:
                        raise ValueError(f"{where}: {words[0]} has no {required}")
                fingers = int(params.pop("nf", 1))
                netlist.mos.append(Mos(model, *nodes[:4], params, fingers, line_number))
            else:
                netlist.others.append(line)
        elif head.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"{where}: cannot read capacitor {words[0]}")
            number(words[3], where)
            netlist.capacitors.append(line)
        else:
            raise ValueError(f"{where}: cannot read {words[0]}")
    if netlist is None:
        raise ValueError("no .subckt in the extracted netlist")
    return netlist


def merge(devices):
    """Groups fingers by model, gate, bulk, length, finger width and drain-source pair.

    A finger whose drain, gate and source are one net is a dummy and is dropped. Its drain
    junction (its own outer strip) goes to a device of the same model on that net. Its source
    junction is discarded, because Magic books the whole junction of the net there a second time
    when drain and source are one net.
    """
    groups = {}
    dummies = []
    for device in devices:
        if device.drain == device.source == device.gate:
            dummies.append(device)
            continue
        key = device.key()
        if key not in groups:
            groups[key] = Mos(device.model, device.drain, device.gate, device.source, device.bulk,
                              {name: 0.0 for name in SUMMED} | {"l": device.params["l"]}, 0, device.line)
        merged = groups[key]
        flipped = device.drain != merged.drain
        for name in SUMMED:
            source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
            merged.params[name] += device.params.get(source_name, 0.0)
        merged.fingers += device.fingers

    for dummy in dummies:
        area = dummy.params.get("ad", 0.0)
        perimeter = dummy.params.get("pd", 0.0)
        if area == 0 and perimeter == 0:
            continue
        for merged in groups.values():
            if merged.model == dummy.model and dummy.drain in (merged.drain, merged.source):
                end = "d" if merged.drain == dummy.drain else "s"
                merged.params["a" + end] += area
                merged.params["p" + end] += perimeter
                break
        else:
            raise ValueError(f"line {dummy.line}: dummy {dummy.model} on {dummy.drain} has junction area "
                             "and no device of its model on that net to take it")
    return sorted(groups.values(), key=lambda device: device.line)


def read_schematic(path, name):
    """Ports and device lines (name, nodes, model) of one subcircuit of the schematic."""
    ports, devices, inside = None, [], False
    for _, line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], nodes[:-1], nodes[-1]))
    if ports is None:
        raise ValueError(f"no .subckt {name} in {path}")
    return ports, devices


def instance_name(schematic, model, nodes, taken):
    """The schematic instance on the same nets, and whether its drain (or first end) is our other one."""
    for name, wanted, wanted_model in schematic:
        if name in taken or wanted_model != model or len(wanted) != len(nodes):
            continue
        if wanted == nodes:
            return name, False
        if len(nodes) == 4 and wanted == [nodes[2], nodes[1], nodes[0], nodes[3]]:
            return name, True
        if len(nodes) == 3 and "__res_" in model and wanted == [nodes[1], nodes[0], nodes[2]]:
            return name, True
    return None, False


def resistor_line(line):
    """Magic names a precision poly resistor by its fixed width (res_high_po_0p35); the schematic gives w."""
    words = line.split()
    for index, word in enumerate(words):
        match = FIXED_WIDTH.fullmatch(word)
        if match:
            words[index] = match.group(1)
            words.insert(index + 1, f"w={match.group(2)}.{match.group(3)}")
            return " ".join(words)
    return line


def copies(lines):
    """Joins the units of each MIM array into one line carried with m, as the schematic gives it.

    Magic extracts every unit as its own device. The kit reads mult only in its mismatch term, so the line
    gets both. A resistor with both ends on one net is a dummy and is dropped.
    """
    kept, arrays = [], {}
    for line in lines:
        words = line.split()
        nodes = tuple(word for word in words[1:] if "=" not in word)
        params = tuple(sorted(word.lower() for word in words[1:] if "=" in word))
        if "__res_" in nodes[-1] and len(nodes) == 4 and nodes[0] == nodes[1]:
            continue
        if "__cap_mim_" not in nodes[-1]:
            kept.append(line)
            continue
        if any(param.startswith(("m=", "mult=")) for param in params):
            raise ValueError(f"{words[0]}: an extracted MIM already carries copies")
        key = (nodes, params)
        if key not in arrays:
            arrays[key] = [words[0], 0]
            kept.append(key)
        arrays[key][1] += 1
    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        name, count = arrays[item]
        text = f"{name} {' '.join(item[0])} {' '.join(item[1])}"
        merged.append(text + (f" mult={count} m={count}" if count > 1 else ""))
    return merged


def write(netlist, devices, schematic, source):
    ports, instances = schematic
    if sorted(ports) != sorted(netlist.ports):
        raise ValueError(f"ports differ: schematic {' '.join(ports)}, extraction {' '.join(netlist.ports)}")
    header = [f"* {netlist.name}, extracted by Magic from {source}, fingers merged by burstamp/fingers.py",
              f".subckt {netlist.name} {' '.join(ports)}"]
    lines = []
    taken = set()
    for index, device in enumerate(devices):
        nodes = [device.drain, device.gate, device.source, device.bulk]
        name, flipped = instance_name(instances, device.model, nodes, taken)
        taken.add(name)
        values = dict(device.params)
        if flipped:
            nodes[0], nodes[2] = nodes[2], nodes[0]
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        text = " ".join(f"{key}={values[key]:.6g}" for key in ("w", "l", "ad", "as", "pd", "ps"))
        lines.append(f"{name or f'X{index}'} {' '.join(nodes)} {device.model} {text} nf={device.fingers}")
    for index, line in enumerate(copies(netlist.others), len(devices)):
        line = resistor_line(line)
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        name, flipped = instance_name(instances, nodes[-1], nodes[:-1], taken)
        taken.add(name)
        if flipped:
            words[1], words[2] = words[2], words[1]
        lines.append(f"{name or f'X{index}'} " + " ".join(words[1:]))
    order = {name.lower(): index for index, (name, _, _) in enumerate(instances)}
    lines.sort(key=lambda line: order.get(line.split()[0].lower(), len(order)))
    lines = header + lines
    lines += netlist.capacitors
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path, help="flat netlist from Magic's ext2spice")
    parser.add_argument("schematic", type=Path, help="the cell's schematic, for its port order")
    parser.add_argument("output", type=Path)
    parser.add_argument("--source", default="the layout", help="layout named in the title line")
    args = parser.parse_args(argv)
    netlist = read(args.extracted.read_text())
    devices = merge(netlist.mos)
    schematic = read_schematic(args.schematic, netlist.name)
    args.output.write_text(write(netlist, devices, schematic, args.source))
    print(f"{args.output}: {len(netlist.mos)} fingers into {len(devices)} devices, "
          f"{len(netlist.others)} other devices, {len(netlist.capacitors)} capacitors")


if __name__ == "__main__":
    sys.exit(main())
