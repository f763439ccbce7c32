"""Writes doc/crossed_corners.rst from the runs of bin/crossed-corners."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

PRINTED = re.compile(r"^(\w+) = (\S+)$")
LOCKED = ("tt", "ss_cold", "ss_hot", "ff_hot")
STRESS_SUPPLY = 1.98


class CrossedError(Exception):
    pass


@dataclass(frozen=True)
class Column:
    bench: str
    figure: str
    label: str
    digits: int
    # "" for the crossing's own supply, "vdd" for the stress supply, or a swept parameter whose worst is taken
    variant: str = ""
    worst: str = "max"


COLUMNS = (
    Column("chain", "pout_dbm", "Output power (dBm)", 2),
    Column("chain", "drain_eff_pct", "Drain efficiency (%)", 1),
    Column("chain", "duty_pct", "Gate duty (%)", 1),
    Column("chain", "skew_ps", "Gate skew (ps)", 2),
    Column("chain", "pout_drift_db", "Drift (dB)", 4),
    Column("core", "drain_eff_pct", "Core drain efficiency (%)", 1),
    Column("driver", "skew_ps", "Driver skew (ps)", 2),
    Column("lo_loop", "phase_margin_deg", "LO loop phase margin (deg)", 1),
    Column("startup", "fast_ramp_settle_ns", "Bias settling, 20 ns ramp (ns)", 1),
    Column("nolo", "vddpa_ma", "VDDPA without LO (mA)", 3, variant="lo_offset"),
    Column("wake", "settle_ns", "Wake-up (ns)", 1),
    Column("wake", "nfet_max_v", "nfet_01v8 pair at 1.98 V (V)", 4, variant="vdd"),
    Column("powerdown", "idd_ua", "Power-down current (uA)", 2),
    Column("powerdown", "lo_hold_error_mv", "Held LO input (mV)", 1, worst="magnitude"),
)


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


def read_crossings(config):
    """Corners of the run's configuration that the locked limits do not name."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"{config}: {error}") from None
    crossings = [Crossing(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                          corner.get("res", "typical"))
                 for corner in settings.get("corner", []) if corner["name"] not in LOCKED]
    if not crossings:
        raise CrossedError(f"{config} names no crossing")
    return crossings


def read_printed(folder):
    """Every "name = value" that a run printed, from its post.log and run.log."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if match := PRINTED.match(line.strip()):
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise CrossedError(f"{path}: unparsed value in '{line.strip()}'") from None
    return figures


def folders_of(root, column, crossing):
    """Run folders of one column's bench at one crossing, for the column's variant."""
    spec = Path(root) / f"{column.bench}_{crossing.name}" / "spec" / column.bench
    if not spec.is_dir():
        return []
    own = spec / crossing.name
    if column.variant == "vdd" and crossing.vdd != STRESS_SUPPLY:
        stressed = spec / f"{crossing.name}_vdd_{STRESS_SUPPLY:g}"
        return [stressed] if stressed.is_dir() else []
    if column.variant in ("", "vdd"):
        if own.is_dir():
            return [own]
        return sorted(spec.glob(f"{crossing.name}_vdd_{crossing.vdd:g}"))
    return sorted(spec.glob(f"{crossing.name}_{column.variant}_*"))


def value(root, column, crossing):
    """The column's figure at the crossing, None where its bench was not run there."""
    folders = folders_of(root, column, crossing)
    if not folders:
        return None
    found = []
    for folder in folders:
        figures = read_printed(folder)
        if column.figure not in figures:
            raise CrossedError(f"{folder} printed no {column.figure}")
        found.append(figures[column.figure])
    if column.worst == "magnitude":
        return max(found, key=abs)
    return max(found)


def status_lines(root, crossing, benches):
    """signoff's own row lines of each bench that did not end with status 0 at the crossing."""
    lines = []
    for bench in benches:
        run = Path(root) / f"{bench}_{crossing.name}"
        status_path = run.with_suffix(".status")
        if not status_path.is_file():
            continue
        if status_path.read_text().strip() == "0":
            continue
        log = run.with_suffix(".log")
        rows = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if line.startswith("row ") and ", met" not in line] if log.is_file() else []
        lines += [f"{bench}: {row}" for row in rows] or [f"{bench}: the run failed or gave no figure"]
    return lines


def table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def write(root, config, output, command):
    crossings = read_crossings(config)
    benches = list(dict.fromkeys(column.bench for column in COLUMNS))
    corners = table("Crossings", ["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                    [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}", c.passives] for c in crossings])
    body, missing = [], []
    for crossing in crossings:
        cells = [crossing.name]
        for column in COLUMNS:
            figure = value(root, column, crossing)
            if figure is None:
                missing.append(f"{column.bench} at {crossing.name}")
                cells.append("not run")
            else:
                cells.append(f"{figure:+.{column.digits}f}" if column.worst == "magnitude"
                             else f"{figure:.{column.digits}f}")
        body.append(cells)
    figures = table("Figures at the crossings", ["Crossing", *(column.label for column in COLUMNS)], body)

    misses = []
    for crossing in crossings:
        misses += [f"- {crossing.name}, {line}" for line in status_lines(root, crossing, benches)]

    text = [
        "Crossed corners",
        "===============",
        "",
        ".. generated by burstamp/crossed.py from the runs of bin/crossed-corners; edits are lost",
        "",
        "The locked corners pair slow transistors with high resistors and capacitors and fast transistors with",
        "low ones, at fixed supplies. The specification's ranges also allow the crossings below, where process,",
        "supply, temperature and passives move apart. ``make crossed-corners`` runs the shortest bench of each",
        "block and the macro's chain, nolo, wake and powerdown benches at each crossing, outside CI, with every",
        "analog block simulated from its own extraction. A crossing whose rows failed is kept in",
        "signoff/crossed.toml, which CI runs.",
        "",
        *corners,
        f"The figures below come from ``{command}`` on the revision that holds this file. The stress column is",
        "the wake bench at 1.98 V. The VDDPA column is the larger of the two LO offsets, and the held LO input",
        "is the level held in power-down against the running one.",
        "",
        *figures,
    ]
    if missing:
        text += ["These benches were not run: " + ", ".join(missing) + ".", ""]
    if misses:
        text += ["Rows that signoff did not print as met, as it printed them:", "", *misses, ""]
    else:
        text += ["Every row of these benches was met at every crossing.", ""]
    Path(output).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the folder that bin/crossed-corners filled")
    parser.add_argument("output")
    parser.add_argument("--command", default="make crossed-corners")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.runs, Path(arguments.runs) / "crossed.toml", arguments.output, arguments.command)
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
