import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^(\w+) = (\S+)$")

MACRO = ("burstamp", "signoff/burstamp.toml", "build/signoff/burstamp")
SCHEMATIC_RUN = "build/datasheet/schematic"
SCHEMATIC_COMMAND = "signoff sim signoff/burstamp.toml chain wake powerdown --schematic --samples 0"
PENDING = "signoff/pending"
TABLES = "doc/datasheet_tables.rst"
NOT_RUN = "not in the run"
HOLDS_CORE = ("chain", "wake", "powerdown", "core")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    label: str
    unit: str
    rows: tuple = ()
    printed: str = ""
    bench: str = ""
    condition: str = ""
    digits: int = 2
    schematic: str = "run"


# a schematic other than "run" is the text of the schematic column
CHARACTERISTICS = (
    Line("Output power at RFOUT", "dBm", ("pout",), bench="chain"),
    Line("Drain efficiency, coil loss included", "%", ("drain_eff", "drain_eff_stretch"), bench="chain", digits=1),
    Line("Total supply power, VDD and VDDPA", "mW", ("supply_power",), "chain.supply_mw", "chain", digits=1),
    Line("VDDPA supply power", "mW", printed="chain.drain_mw", bench="chain", digits=1),
    Line("VDD supply power", "mW", printed="chain.core_mw", bench="chain", digits=1),
    Line("Second harmonic at RFOUT", "dBc", printed="chain.h2_dbc", bench="chain", digits=0),
    Line("Carrier after wake-up", "dBm", ("function",), bench="wake"),
)

WAKE = (
    Line("EN to RFOUT within 1 dB of its final value", "ns", ("wakeup", "wakeup_stretch"), bench="wake", digits=1),
    Line("EN to SW_EN", "ns", printed="wake.switch_on_ns", bench="wake", digits=1),
    Line("Switch gates before SW_EN", "V", ("switch_gate_hold",), bench="wake", digits=3),
    Line("Power-down current, VDD and VDDPA", "uA", ("powerdown_current",), "powerdown.idd_ua", "powerdown"),
    Line("Power-down current from VDDPA", "uA", printed="powerdown.idd_vddpa_ua", bench="powerdown", digits=3),
    Line("Power-down current into the sequencer", "uA", printed="powerdown.idd_sequencer_ua", bench="powerdown",
         digits=3),
    Line("Power-down current into lo_buffer", "uA", printed="powerdown.idd_lo_buffer_ua", bench="powerdown",
         digits=3),
    Line("Power-down current into bias_gen", "uA", printed="powerdown.idd_bias_gen_ua", bench="powerdown",
         digits=3),
    Line("Power-down current into pa_supply", "uA", printed="powerdown.idd_pa_supply_ua", bench="powerdown",
         digits=3),
    Line("Power-down current into pa_core", "uA", printed="powerdown.idd_pa_core_ua", bench="powerdown",
         digits=3),
    Line("Power-down current into gate_driver", "uA", printed="powerdown.idd_gate_driver_ua", bench="powerdown",
         digits=3),
    Line("LO input held in power-down, against its running level", "mV", ("lo_bias_hold",), bench="powerdown",
         digits=1),
    Line("Bias settling after a 20 ns supply ramp", "ns", ("startup_fast_ramp",), bench="startup", digits=1,
         schematic="not in the schematic run"),
    Line("Bias settling after a 1 ms supply ramp", "ns", ("startup_slow_ramp",), bench="startup", digits=1,
         schematic="not in the schematic run"),
)

STRESS = (
    Line("Largest nfet_01v8 terminal pair", "V", ("stress_nfet",), bench="wake", condition="vdd=1.98", digits=3),
    Line("Cascode drain to source", "V", ("stress_cascode_vds",), bench="wake", condition="vdd=1.98"),
    Line("Cascode gate to source", "V", ("stress_cascode_vgs",), bench="wake", condition="vdd=1.98"),
    Line("Die VDD above the board supply, package included", "mV", ("vdd_excursion",), bench="wake",
         condition="vdd=1.98", digits=1),
    Line("Die VDDPA above the board supply, package included", "mV", printed="wake.vddpa_excursion_mv",
         bench="wake", condition="vdd=1.98", digits=1),
)

CHECKS = (
    Line("Output power change between the last two windows", "dB", ("chain_steady",), bench="chain", digits=4),
    Line("LO self-bias loop phase margin", "deg", ("lo_buffer_stability",), bench="lo_loop", digits=1),
    Line("Transformer maximum available efficiency", "%", ("xfmr_max_efficiency",), bench="xfmr", digits=1),
    Line("Model output power against the transistors", "dB", ("model_agreement",), bench="model"),
)

# each drawn block's own configuration, with the rows that judge it alone
BLOCKS = (
    ("pa_core", "signoff/pa_core.toml",
     (Line("Drain efficiency of pa_core alone", "%", ("core_drain_eff",), bench="core", digits=1),)),
    ("lo_buffer", "signoff/lo_buffer.toml",
     (Line("Self-bias loop phase margin of lo_buffer alone", "deg", ("lo_loop_margin",), bench="lo_loop",
           digits=1),)),
    ("gate_driver", "signoff/gate_driver.toml",
     (Line("P to N skew of gate_driver alone", "ps", ("driver_skew",), bench="driver", digits=3),)),
    ("bias_gen", "signoff/bias_gen.toml",
     (Line("Bias settling of bias_gen alone after a 20 ns ramp", "ns", ("bias_startup",), bench="startup",
           digits=1),)),
    ("pa_supply", "signoff/pa_supply.toml",
     (Line("VDDD of pa_supply alone under the run current", "V", ("supply_vddd",), bench="supply", digits=3),)),
)

MISMATCH = (
    Line("Output power, every sample", "dBm", ("pout_mismatch",), bench="chain"),
    Line("Output power, standard deviation", "dB", ("pout_spread",), bench="chain", digits=3),
    Line("Second harmonic, mean minus and plus 3 sigma", "dBc", ("h2_spread",), bench="chain", digits=1),
)

SEQUENCER = (
    Line("Failed checks of the sequencer bench", "", ("sequencer_bench",), bench="seq_bench", digits=0),
    Line("Unknown outputs after reset", "", ("sequencer_reset",), bench="seq_reset", digits=0),
    Line("Worst setup slack", "ns", ("sequencer_setup_slack",), bench="seq_flow", digits=3),
    Line("Worst hold slack", "ns", ("sequencer_hold_slack",), bench="seq_flow", digits=3),
    Line("Routing violations", "", ("sequencer_route",), bench="seq_flow", digits=0),
)


@dataclass
class Run:
    """The values of one configuration, from one or more run folders."""

    name: str
    folders: list
    rows: dict
    pending: dict
    values: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    verdicts: list = field(default_factory=list)

    def names(self):
        return ", ".join(relative(folder) for folder in self.folders)

    def has(self, row):
        return row in self.units

    def at(self, row, where):
        if (row, where) not in self.values:
            places = sorted(place for name, place in self.values if name == row)
            raise DatasheetError(f"row {row} has no value at '{where}' in {self.names()} "
                                 f"(it has {', '.join(places) or 'none'})")
        return self.values[(row, where)]

    def wheres(self, row):
        return list(dict.fromkeys(place for name, place in self.values if name == row))

    def printed(self, figure, where):
        bench, name = figure.split(".", 1)
        folder_name = re.sub(r"[^\w.+-]", "_", where)
        logs = [folder / "spec" / bench / folder_name / "post.log" for folder in self.folders]
        found = [log for log in logs if log.is_file()]
        if len(found) != 1:
            raise DatasheetError(f"{figure} at '{where}' needs exactly one of {', '.join(map(str, logs))}, "
                                 f"and {len(found)} exist")
        return read_printed(found[0], name)

    def source(self, config):
        if self.verdicts and len(self.verdicts) == len(self.folders):
            return f"``signoff run {config}`` ({self.names()}, verdict {', '.join(self.verdicts)})"
        return f"``signoff sim`` runs of {config} ({self.names()}), not a whole sign-off run"


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path):
    """(row, where, value, unit) of each line of a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(HEADER)}")
    entries = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER) or not all(fields[:2]):
            raise DatasheetError(f"{path}:{number}: unparsed line '{','.join(fields)}'")
        row, where, text, unit, _ = fields
        entries.append((row, where, finite(text, f"{path}:{number}"), unit))
    return entries


def read_printed(path, name):
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(f"{name} "):
            continue
        match = PRINTED.match(line)
        if not match:
            raise DatasheetError(f"{path}:{number}: unparsed line '{line}'")
        found.append(finite(match.group(2), f"{path}:{number}"))
    if len(found) != 1:
        raise DatasheetError(f"{path}: {name} is printed {len(found)} times, where one value is needed")
    return found[0]


def read_pending(path, config):
    """Rows of `config` that stand in the pending list, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]):
            pending[parts[2]] = reason.strip()
    return pending


def read_rows(config, root=ROOT):
    """[[spec]] rows of a configuration and of the files that it includes, by name."""
    rows = {}
    unread = [config]
    while unread:
        path = Path(root) / unread.pop()
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        included = settings.get("include", [])
        unread += [included] if isinstance(included, str) else included
        rows.update({row["name"]: row for row in settings.get("spec", [])})
    return rows


def stale_inputs(report, root=ROOT):
    """Inputs of a sign-off run that have changed or gone since it was made."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def core_netlists(folder):
    """How the runs of the benches that hold pa_core simulated it: {"extracted"}, {"schematic"} or both."""
    found = set()
    for bench in HOLDS_CORE:
        for deck in sorted((Path(folder) / "spec" / bench).glob("*/cells.spice")):
            text = deck.read_text()
            if re.search(r"(?m)^\* pa_core, extracted", text):
                found.add("extracted")
            elif re.search(r"(?im)^\.subckt pa_core\s", text):
                found.add("schematic")
            else:
                raise DatasheetError(f"{deck} holds no pa_core")
    return found


def open_run(name, config, folders, pending_path, netlist, root=ROOT):
    """A whole run leaves report.json beside spec/, and `signoff sim` does not."""
    run = Run(name, [Path(folder) for folder in folders], read_rows(config, root), read_pending(pending_path, name))
    origin = {}
    for folder in run.folders:
        if wrong := core_netlists(folder) - {netlist}:
            raise DatasheetError(f"{folder} simulated the {' and '.join(wrong)} of pa_core, where the {netlist} "
                                 "is needed")
        path = folder / "spec" / "values.csv"
        for row, where, value, unit in read_values(path):
            if origin.setdefault((row, where), path) != path:
                raise DatasheetError(f"{path}: row {row} at '{where}' is also in {origin[(row, where)]}")
            if run.units.setdefault(row, unit) != unit:
                raise DatasheetError(f"{path}: row {row} is in {unit} here and in {run.units[row]} elsewhere")
            run.values.setdefault((row, where), []).append(value)

        report_path = folder / "report.json"
        if report_path.is_file():
            try:
                report = json.loads(report_path.read_text())
            except (OSError, json.JSONDecodeError) as error:
                raise DatasheetError(f"{report_path}: {error}") from None
            if report.get("name") != name or "verdict" not in report:
                raise DatasheetError(f"{report_path}: a run of {report.get('name')}, where {name} is needed")
            if changed := stale_inputs(report, root):
                raise DatasheetError(f"{report_path}: the run is older than {', '.join(changed[:6])}"
                                     + " and more" * (len(changed) > 6) + "; run it again")
            run.verdicts.append(report["verdict"])
    return run


def limit_text(row):
    bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    if not bounds:
        return "none"
    text = " and ".join(bounds)
    if row.get("corners") and list(row["corners"]) != list(CORNERS):
        text += " at " + ", ".join(row["corners"])
    return text + ", stretch" * bool(row.get("stretch"))


def specification(line, run):
    if not line.rows:
        return "none"
    missing = [name for name in line.rows if name not in run.rows]
    if missing:
        raise DatasheetError(f"the configuration of {run.name} has no [[spec]] row {', '.join(missing)}")
    first, *others = (run.rows[name] for name in line.rows)
    return limit_text(first) + "".join(f" ({limit_text(row)})" for row in others)


def corner_values(line, run):
    """{corner: value}, from the line's row where it was run at that corner, else from the printed figure."""
    row = line.rows[0] if line.rows else ""
    if row and run.has(row) and run.units[row] != line.unit:
        raise DatasheetError(f"row {row} is in {run.units[row]} in {run.names()}, where {line.unit} is expected")
    found = {}
    for corner in CORNERS:
        where = f"{corner} {line.condition}".strip()
        if row and (row, where) in run.values:
            values = run.values[(row, where)]
            if len(values) != 1:
                raise DatasheetError(f"row {row} has {len(values)} values at '{where}' in {run.names()}")
            found[corner] = values[0]
        elif line.printed:
            found[corner] = run.printed(line.printed, where)
        else:
            run.at(row, where)
    return found


def summary(values):
    """(minimum, typical, maximum) over the corners."""
    if missing := [corner for corner in CORNERS if corner not in values]:
        raise DatasheetError(f"no value at {', '.join(missing)}")
    numbers = [values[corner] for corner in CORNERS]
    return min(numbers), values[TYPICAL], max(numbers)


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def absent(line, run):
    """The pending reason of the line's row where the run left it out, or "" where it is there."""
    row = line.rows[0] if line.rows else ""
    if not row or run.has(row):
        return ""
    if row not in run.pending:
        raise DatasheetError(f"row {row} is not in {run.names()}, and the pending list does not hold it")
    return run.pending[row]


def triple(line, run):
    return [number(value, line.digits) for value in summary(corner_values(line, run))]


def corner_table(title, entries, schematic=None):
    """entries: (line, run) pairs."""
    header = ["Parameter", "Bench", "Min", "Typ", "Max", "Unit", "Specification"]
    header += ["Schematic min / typ / max"] * (schematic is not None)
    body, notes = [], []
    for line, run in entries:
        cells = [line.label, line.bench]
        if reason := absent(line, run):
            cells += [NOT_RUN] * 3
            notes.append(f"{line.rows[0]} was not in the run ({reason}).")
        else:
            cells += triple(line, run)
        cells += [line.unit or "count", specification(line, run)]
        if schematic is None:
            pass
        elif reason:
            cells.append(NOT_RUN)
        elif line.schematic != "run":
            cells.append(line.schematic)
        else:
            drawn = triple(line, schematic)
            cells.append("same" if drawn == cells[2:5] else " / ".join(drawn))
        body.append(cells)
    return list_table(title, header, body, notes)


def sample_table(title, lines, run):
    header = ["Figure", "Value", "Unit", "Where", "Specification"]
    body, notes = [], []
    for line in lines:
        if reason := absent(line, run):
            body.append([line.label, NOT_RUN, line.unit or "count", NOT_RUN, specification(line, run)])
            notes.append(f"{line.rows[0]} was not in the run ({reason}).")
            continue
        row = line.rows[0]
        if run.units[row] != line.unit:
            raise DatasheetError(f"row {row} is in {run.units[row]} in {run.names()}, where {line.unit} is expected")
        wheres = run.wheres(row)
        numbers = [value for where in wheres for value in run.at(row, where)]
        text = number(min(numbers), line.digits)
        if len(numbers) > 1:
            text += f" to {number(max(numbers), line.digits)}"
        body.append([line.label, text, line.unit or "count", describe(wheres), specification(line, run)])
    return list_table(title, header, body, notes)


def describe(wheres):
    samples = [where for where in wheres if re.fullmatch(r"\S+ sample \d+", where)]
    if samples and len(samples) == len(wheres):
        return f"{samples[0].split()[0]}, {len(samples)} samples"
    return ", ".join(wheres)


def list_table(title, header, body, notes=()):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        if not all(cells):
            raise DatasheetError(f"the table {title} has an empty cell in {cells}")
        for index, cell in enumerate(cells):
            text = str(cell).replace("*", "\\*")
            # a cell of punctuation alone, such as %, reads as a section underline
            if re.fullmatch(r"[^\w\s]+", text):
                text = "\\" + text
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}")
    return lines + [""] + [" ".join(notes), ""] * bool(notes)


def section(name, caption, table):
    return [f".. {name}-start", "", caption, "", *table, f".. {name}-end", ""]


def render(macro, blocks, schematic, command):
    """blocks: (name, config, lines, run) of each drawn block's own configuration."""
    macro_source = macro.source(MACRO[1])
    both = f"Every drawn block extracted, from {macro_source}. Schematic from ``{SCHEMATIC_COMMAND}`` " \
           f"({schematic.names()})."
    folders = ", ".join(run.names() for *_, run in blocks)

    text = [f".. Generated by burstamp/datasheet.py (make datasheet-tables) from the run folders {macro.names()},",
            f"   {folders} and {schematic.names()}, by", f"   {command}",
            "   Edits are lost when the tables are generated again.", ""]
    text += section("characteristics", both, corner_table(
        "Electrical characteristics over the four corners", [(line, macro) for line in CHARACTERISTICS], schematic))
    text += section("wake", both, corner_table(
        "Wake-up, power-down and start-up over the four corners", [(line, macro) for line in WAKE], schematic))
    text += section("stress", both, corner_table(
        "Device stress over the four corners at 1.98 V", [(line, macro) for line in STRESS], schematic))
    text += section("mismatch", f"Every drawn block extracted, from {macro_source}.", sample_table(
        "Mismatch at tt", MISMATCH, macro))
    own = [(line, run) for _, _, lines, run in blocks for line in lines]
    sources = "; ".join(f"{name} alone from {run.source(config)}" for name, config, _, run in blocks)
    text += section("checks", f"Every drawn block extracted, from {macro_source}; {sources}.",
                    corner_table("Design checks over the four corners", [(line, macro) for line in CHECKS] + own))
    text += section("sequencer", f"From {macro_source}.", sample_table("Sequencer checks", SEQUENCER, macro))

    every = [(line, macro) for line in CHARACTERISTICS + WAKE + STRESS + CHECKS + MISMATCH + SEQUENCER] + own
    left_out = [(run.name, line.rows[0]) for line, run in every if absent(line, run)]
    return "\n".join(text), left_out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m burstamp.datasheet",
                                     description="Writes the datasheet's tables from sign-off run folders.")
    parser.add_argument("--signoff", nargs="+", default=[MACRO[2]], help=f"run folders of {MACRO[1]}")
    parser.add_argument("--blocks", default="build/signoff",
                        help="folder holding the run folder of each drawn block's own configuration, by name")
    parser.add_argument("--schematic", nargs="+", default=[SCHEMATIC_RUN], help="schematic run folders")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default=TABLES)
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m burstamp.datasheet --signoff", *args.signoff, "--blocks", args.blocks,
                        "--schematic", *args.schematic, "--pending", args.pending, "--out", args.out])
    try:
        macro = open_run(*MACRO[:2], args.signoff, args.pending, "extracted")
        blocks = [(name, config, lines, open_run(name, config, [Path(args.blocks) / name], args.pending, "extracted"))
                  for name, config, lines in BLOCKS]
        schematic = open_run(*MACRO[:2], args.schematic, args.pending, "schematic")
        if schematic.verdicts:
            raise DatasheetError(f"{schematic.names()} holds a whole run, where the schematic comes from "
                                 f"{SCHEMATIC_COMMAND}")
        text, left_out = render(macro, blocks, schematic, command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for name, row in left_out:
        print(f"{name}: row {row} is not in the run, and the tables say so")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
