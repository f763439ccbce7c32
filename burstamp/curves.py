import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from burstamp import measure
from burstamp.datasheet import DatasheetError, core_netlists, read_values

F0 = measure.F0
SUPPLY_RUN = "build/datasheet/chain_supply"
WAKE_RUN = "build/datasheet/wake_tt"
SUPPLY_COMMAND = "signoff sim signoff/burstamp.toml chain --corner tt --at vdd=... --samples 0"
WAKE_COMMAND = "signoff sim signoff/burstamp.toml wake --corner tt"
SUPPLY_PNG = "doc/datasheet_supply.png"
WAKE_PNG = "doc/datasheet_wake.png"


class CurveError(Exception):
    pass


def supply_points(folder, corner="tt"):
    """[(vdd, pout_dbm, drain_eff_pct)] of a chain run swept over the supply."""
    try:
        entries = read_values(Path(folder) / "spec" / "values.csv")
    except DatasheetError as error:
        raise CurveError(str(error)) from None
    figures = {"pout": {}, "drain_eff": {}}
    for row, where, value, _ in entries:
        match = re.fullmatch(rf"{corner} vdd=(\S+)", where)
        if row in figures and match:
            figures[row][float(match.group(1))] = value
    supplies = sorted(figures["pout"])
    if len(supplies) < 2 or supplies != sorted(figures["drain_eff"]):
        raise CurveError(f"{folder}: pout and drain_eff need the same two or more supplies at {corner}, "
                         f"and it has {supplies} and {sorted(figures['drain_eff'])}")
    return [(vdd, figures["pout"][vdd], figures["drain_eff"][vdd]) for vdd in supplies]


def column(names, words, prefer=None, required=True):
    found = [name for name in names if any(word in name.lower() for word in words)]
    if prefer and len(found) > 1:
        found = [name for name in found if prefer in name.lower()] or found
    if len(found) > 1 or required and not found:
        raise CurveError(f"no single column named for {' or '.join(words)} among {', '.join(names)}")
    return found[0] if found else None


def read_model(path, corner="tt"):
    """{"vdd", "pout_dbm" and perhaps "drain_eff_pct": array} of a model's CSV, by its column names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: {error}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(lines)
    names = [name.strip() for name in reader.fieldnames or []]
    reader.fieldnames = names
    supply = column(names, ("vdd", "supply"), prefer="vdd")
    power = column(names, ("pout", "power"), prefer="dbm")
    efficiency = column(names, ("eff",), required=False)
    corners = column(names, ("corner",), required=False)

    chosen = {"vdd": supply, "pout_dbm": power} | ({"drain_eff_pct": efficiency} if efficiency else {})
    found = {key: [] for key in chosen}
    for number, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise CurveError(f"{path}: record {number} does not match the {len(names)} columns of its header")
        if corners and record[corners].strip() != corner:
            continue
        for key, name in chosen.items():
            try:
                value = float(record[name])
            except ValueError:
                raise CurveError(f"{path}: record {number}: {name} '{record[name]}' is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}: record {number}: {name} is not finite")
            found[key].append(value)
    if len(found["vdd"]) < 2:
        raise CurveError(f"{path}: fewer than two points" + f" at {corner}" * bool(corners))
    order = np.argsort(found["vdd"])
    return {key: np.asarray(values)[order] for key, values in found.items()}


def envelope(time, value, f0=F0):
    """(end of each whole carrier cycle from the record's start, carrier amplitude over that cycle)."""
    middles, amplitude = measure.cycle_envelope(time, value, time[0], time[-1], f0)
    return middles + 0.5 / f0, amplitude


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def plot_supply(points, model, model_name, run_name, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    supply = [point[0] for point in points]
    figure, (power_axis, efficiency_axis) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for axis, index in ((power_axis, 1), (efficiency_axis, 2)):
        axis.plot(supply, [point[index] for point in points], "o", color="C0", zorder=3,
                  label="transistors, blocks extracted")
    if model is not None:
        power_axis.plot(model["vdd"], model["pout_dbm"], "-", color="C1", label="Verilog-A model")
        if "drain_eff_pct" in model:
            efficiency_axis.plot(model["vdd"], model["drain_eff_pct"], "-", color="C1", label="Verilog-A model")
    power_axis.set_ylabel("output power (dBm)")
    efficiency_axis.set_ylabel("drain efficiency (%)")
    for axis in (power_axis, efficiency_axis):
        axis.set_xlabel("VDD = VDDPA (V)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    sweep = ",".join(f"{vdd:g}" for vdd in supply)
    source = f"Points: tt, 27 C, every block extracted, run {run_name} by\n{SUPPLY_COMMAND.replace('...', sweep)}.\n"
    if model is not None:
        source += f"Line: Verilog-A model, {model_name}."
    else:
        source += "No model line: no model CSV was given."
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.11, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def plot_wake(record, run_name, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = record.time
    enable = record["v(en)"]
    # EN comes from a source that swings to the corner's supply
    vdd = float(np.max(enable))
    result = measure.settling(time, record["v(rfout)"], enable, vdd)
    final = abs(measure.harmonic(time, record["v(rfout)"], result.enable_fall, 20, 1))
    ends, amplitude = envelope(time, record["v(rfout)"])

    figure, (logic_axis, rf_axis) = plt.subplots(2, 1, figsize=(7.2, 4.4), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": (1, 2)})
    nanoseconds = 1e9 * time
    for offset, (name, label) in enumerate((("v(sw_en)", "SW_EN"), ("v(drv_en)", "DRV_EN"),
                                            ("v(bias_en)", "BIAS_EN"), ("v(en)", "EN"))):
        logic_axis.plot(nanoseconds, 1.5 * offset + record[name] / vdd, lw=1, color=f"C{offset}")
        logic_axis.text(-4, 1.5 * offset + 0.3, label, ha="right", va="center", fontsize=7)
    logic_axis.set_yticks([])
    logic_axis.set_xlim(nanoseconds[0], nanoseconds[-1])

    rf_axis.plot(1e9 * ends, amplitude, lw=1, color="C0", label="carrier amplitude per cycle")
    rf_axis.axhspan(final * 10 ** (-1 / 20), final * 10 ** (1 / 20), color="C2", alpha=0.2,
                    label="within 1 dB of the final value")
    settled = 1e9 * (result.enable_rise + result.settle_s)
    for axis in (logic_axis, rf_axis):
        axis.axvline(1e9 * result.enable_rise, color="0.4", lw=0.8, ls="--")
        axis.axvline(settled, color="C3", lw=0.8)
    rf_axis.annotate(f"{1e9 * result.settle_s:.1f} ns after EN", (settled, 0.5 * final), xytext=(6, 0),
                     textcoords="offset points", fontsize=7, color="C3")
    rf_axis.set_xlabel("time (ns)")
    rf_axis.set_ylabel("RFOUT amplitude (V)")
    rf_axis.grid(True, alpha=0.3)
    rf_axis.legend(fontsize=7, loc="upper right")
    footer(figure, f"tt, {vdd:.2f} V, 27 C, every block extracted, run {run_name} by {WAKE_COMMAND}.")
    figure.tight_layout(rect=(0.03, 0.04, 1, 1))
    figure.savefig(out)
    plt.close(figure)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m burstamp.curves",
                                     description="Draws the datasheet's curves from chain and wake runs.")
    parser.add_argument("--supply-run", default=SUPPLY_RUN)
    parser.add_argument("--wake-run", default=WAKE_RUN)
    parser.add_argument("--model", default="", help="the model's output power against supply, a CSV")
    parser.add_argument("--supply-png", default=SUPPLY_PNG)
    parser.add_argument("--wake-png", default=WAKE_PNG)
    args = parser.parse_args(argv)
    try:
        for folder in (args.supply_run, args.wake_run):
            if core_netlists(folder) != {"extracted"}:
                raise CurveError(f"{folder} holds no run of the extracted pa_core alone")
        points = supply_points(args.supply_run)
        model = read_model(args.model) if args.model else None
        plot_supply(points, model, args.model, args.supply_run, args.supply_png)
        record = measure.read_raw(Path(args.wake_run) / "spec" / "wake" / "tt" / "wake.raw")
        result = plot_wake(record, args.wake_run, args.wake_png)
    except (CurveError, DatasheetError, measure.MeasureError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    for vdd, pout, efficiency in points:
        print(f"vdd {vdd:.2f} V: {pout:.2f} dBm, {efficiency:.1f} %")
    print("model line: " + (args.model if model is not None else "not drawn, no model CSV given"))
    print(f"settled {1e9 * result.settle_s:.1f} ns after EN, {result.final_dbm:.2f} dBm")
    print(f"wrote {args.supply_png} and {args.wake_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
