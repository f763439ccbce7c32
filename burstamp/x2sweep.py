"""X2 sweep by equations 2.57 to 2.59 of "Advanced Architectures for Efficient mm-Wave CMOS Wireless
Transmitters" and by the chain bench on transistors, each point with its own transformer tuning."""

import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from burstamp import classef

F0 = 2.44e9
W0 = 2 * math.pi * F0
CORNERS = ("tt", "ss_hot")
TARGETS = (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0)
EQUATION_GRID = [0.391 * (4.0 / 0.391) ** (k / 60) for k in range(61)]
MIN_SS_HOT_EFFICIENCY = 35.0
WORKERS = 4

# transformer ratio, coupling and coil Q, which every point keeps
COUPLING = 0.7
COUPLING_HALVES = 0.6
TURNS_RATIO = 2
COIL_Q = 10
LOAD = 50.0

# drain current per side at tt that sets C_d, the budget's 17.4 mA
DRAIN_CURRENT = 17.4e-3
SMALLEST_MIM = 2.0

# cap_mim_m3_1 at the typical corner, area and perimeter terms
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.19e-15

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "x2sweep"
DOC = ROOT / "doc"
CELLS = ("lo_buffer", "gate_driver", "pa_core", "pa_supply", "bias_gen", "out_xfmr")
DUT_LINE = "xdut VDD VDDPA 0 LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN burstamp_analog"


class TuningError(Exception):
    pass


@dataclass
class Tuning:
    x2: float
    drain_capacitance: float
    mim_side: float
    primary: float
    secondary_capacitance: float
    secondary_side: float
    centre_tap: float


def mim_capacitance(side):
    return MIM_AREA * side ** 2 + 4 * MIM_PERIMETER * side


def mim_side(capacitance):
    """Side in um of a square cap_mim_m3_1 of the given capacitance."""
    if capacitance <= 0:
        raise TuningError(f"no MIM holds {capacitance:.3g} F")
    b = 4 * MIM_PERIMETER
    return (-b + math.sqrt(b * b + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)


def half_common_mode(primary):
    """L_h (1 - k_ab) of one primary half, for the whole differential primary L_P."""
    return primary / (2 * (1 + COUPLING_HALVES)) * (1 - COUPLING_HALVES)


def centre_tap_for(x2, drain_capacitance, primary):
    """L_CT that sets X2 = 2 w0^2 (L_h (1 - k_ab) + 2 L_CT) C_d."""
    return (x2 / (2 * W0 ** 2 * drain_capacitance) - half_common_mode(primary)) / 2


def x2_for(centre_tap, drain_capacitance, primary):
    return 2 * W0 ** 2 * (half_common_mode(primary) + 2 * centre_tap) * drain_capacitance


def drain_load(primary, secondary_capacitance, w0=W0):
    """Fundamental impedance at one drain, half the differential input of out_xfmr."""
    secondary = primary / TURNS_RATIO ** 2
    mutual = COUPLING * math.sqrt(primary * secondary)
    load = 1 / (1 / LOAD + 1j * w0 * secondary_capacitance)
    secondary_loop = w0 * secondary / COIL_Q + 1j * w0 * secondary + load
    differential = w0 * primary / COIL_Q + 1j * w0 * primary + (w0 * mutual) ** 2 / secondary_loop
    return differential / 2


def transformer_efficiency(primary, secondary_capacitance, w0=W0):
    """Share of the differential input power at f0 that reaches the 50 ohm load."""
    secondary = primary / TURNS_RATIO ** 2
    mutual = COUPLING * math.sqrt(primary * secondary)
    load = 1 / (1 / LOAD + 1j * w0 * secondary_capacitance)
    current = w0 * mutual / abs(w0 * secondary / COIL_Q + 1j * w0 * secondary + load)
    delivered = current ** 2 * load.real
    return delivered / (w0 * primary / COIL_Q + current ** 2 * w0 * secondary / COIL_Q + delivered)


def dc_resistance(primary, centre_tap):
    """Series resistance in the DC path of one drain when both drains draw the same current."""
    return W0 * primary / COIL_Q / 2 + 2 * (2 * W0 * centre_tap / COIL_Q)


def solve_load(target, primary=9e-9, secondary_capacitance=1.1e-12, iterations=50):
    """L_P and the secondary capacitor that present `target` at each drain.

    Newton from the start given. A second solution near 19 nH passes about a third of the power, so a
    result beyond 13 nH is refused.
    """
    unknowns = [primary, secondary_capacitance]
    scale = (1e-9, 1e-12)
    for _ in range(iterations):
        error = drain_load(*unknowns) - target
        if abs(error) < 1e-9 * abs(target):
            break
        jacobian = []
        for k in range(2):
            step = list(unknowns)
            step[k] += 1e-4 * scale[k]
            derivative = (drain_load(*step) - drain_load(*unknowns)) / (1e-4 * scale[k])
            jacobian.append((derivative.real * scale[k], derivative.imag * scale[k]))
        (a, c), (b, d) = jacobian
        determinant = a * d - b * c
        if determinant == 0:
            raise TuningError("singular Jacobian in the load solution")
        du = (d * error.real - b * error.imag) / determinant
        dv = (a * error.imag - c * error.real) / determinant
        # damped, so the iteration stays on the branch it starts from
        limit = 0.2 / max(abs(du) * scale[0] / unknowns[0], abs(dv) * scale[1] / unknowns[1], 0.2)
        unknowns = [unknowns[0] - limit * du * scale[0], unknowns[1] - limit * dv * scale[1]]
        if min(unknowns) <= 0:
            raise TuningError(f"no positive transformer presents {target:.4g} ohm")
    else:
        raise TuningError(f"the load solution for {target:.4g} ohm did not converge")
    if unknowns[0] > 13e-9:
        raise TuningError(f"the load solution left the 9 nH branch ({1e9 * unknowns[0]:.2f} nH)")
    return unknowns[0], unknowns[1]


def tune(x2, fixed_capacitance, vdd, drain_current=DRAIN_CURRENT):
    """L_P, secondary capacitor, L_CT and drain MIM for one X2.

    fixed_capacitance is the drain capacitance without the MIM. The MIM tops it up to the C_d that draws
    drain_current per side with the ideal waveform of this X2. It never goes below its smallest size, so
    the points of high X2 draw more current.
    """
    wave = classef.solve(x2)
    primary, centre_tap = 9e-9, 0.75e-9
    secondary_capacitance = 1.1e-12
    for _ in range(20):
        drain_voltage = vdd - drain_current * dc_resistance(primary, centre_tap)
        wanted = drain_current / (wave.f_c * W0 * drain_voltage)
        extra = wanted - fixed_capacitance
        side = mim_side(extra) if extra > mim_capacitance(SMALLEST_MIM) else SMALLEST_MIM
        capacitance = fixed_capacitance + mim_capacitance(side)
        target = complex(wave.load_r, wave.load_x) / (W0 * capacitance)
        primary, secondary_capacitance = solve_load(target, primary, secondary_capacitance)
        previous = centre_tap
        centre_tap = centre_tap_for(x2, capacitance, primary)
        if centre_tap <= 0:
            raise TuningError(f"the centre-tap coil would be negative ({1e9 * centre_tap:.3f} nH)")
        if abs(centre_tap - previous) < 1e-15:
            break
    return Tuning(x2, capacitance, side, primary, secondary_capacitance, mim_side(secondary_capacitance),
                  centre_tap)


def variant_cells(text_by_cell, tuning):
    """Cell texts with the tuning of one point written in."""
    cells = dict(text_by_cell)
    core, count = re.subn(r"^(xcdrain_[pn] .*sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+",
                          rf"\1 w={tuning.mim_side:.2f} l={tuning.mim_side:.2f}", cells["pa_core"], flags=re.M)
    if count != 2:
        raise RuntimeError("pa_core no longer has the two drain MIMs the sweep resizes")
    transformer, count_primary = re.subn(r"^\.param lprim = \S+", f".param lprim = {tuning.primary:.4e}",
                                         cells["out_xfmr"], flags=re.M)
    transformer, count_secondary = re.subn(
        r"^(xcsec RFOUT VSS sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+",
        rf"\1 w={tuning.secondary_side:.2f} l={tuning.secondary_side:.2f}", transformer, flags=re.M)
    if count_primary != 1 or count_secondary != 1:
        raise RuntimeError("out_xfmr no longer sets lprim and xcsec as the sweep expects")
    cells["pa_core"], cells["out_xfmr"] = core, transformer
    return cells


def committed_mim_side():
    match = re.search(r"^xcdrain_p .* w=(\S+) l=(\S+)", (ROOT / "cells" / "pa_core.spice").read_text(), re.M)
    if not match or match.group(1) != match.group(2):
        raise RuntimeError("cannot read the square drain MIM of pa_core")
    return float(match.group(1))


def write_config(name, library, benches):
    WORK.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/burstamp.limits.toml"', "",
             "[library]",
             "cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
             f'schematic = "{library}/{{cell}}.spice"', "",
             "[spice]",
             'include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]']
    for bench, deck, post in benches:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"']
        if post:
            lines.append(f'post = "{post}"')
    config = WORK / f"{name}.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def point_config(index, tuning):
    folder = WORK / f"point_{index}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    texts = {cell: (ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS}
    for cell, text in variant_cells(texts, tuning).items():
        (folder / f"{cell}.spice").write_text(text)
    chain = (ROOT / "benches" / "chain.sp").read_text()
    if DUT_LINE not in chain:
        raise RuntimeError("the chain bench no longer instantiates the macro as expected")
    (folder / "chain.sp").write_text(chain.replace(DUT_LINE, f"{DUT_LINE} lct={tuning.centre_tap:.4e}"))
    library = folder.relative_to(ROOT).as_posix()
    return write_config(f"point_{index}", library,
                        [("chain", f"{library}/chain.sp", "python3 -m burstamp.measure chain")])


def simulate(config, bench, corner, out):
    """Figures of one run, and the binding rows of the specification that they miss.

    A missed row still gives a point of the sweep; a run that prints no figures does not.
    """
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = re.search(rf"^{re.escape(bench)} {corner}: (.*)$", result.stdout, re.M)
    figures = {}
    if match:
        for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(1)):
            figures[name] = float(value)
    missed = sorted(set(re.findall(r"^row (\w+), missed", result.stdout, re.M)) - stretch_rows())
    if not figures or (result.returncode != 0 and not missed):
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return None, " | ".join(tail) or f"exit {result.returncode}"
    return figures, ", ".join(missed)


def stretch_rows():
    with open(ROOT / "signoff" / "burstamp.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {row["name"] for row in limits.get("spec", []) if row.get("stretch")}


def equation_rows(device):
    rows = []
    for x2 in EQUATION_GRID:
        wave = classef.solve(x2)
        row = {"x2": x2, "f_v": wave.f_v, "f_i": wave.f_i, "f_pi": wave.f_pi, "f_c": wave.f_c,
               "load_r": wave.load_r, "load_x": wave.load_x}
        for corner in CORNERS:
            r_on, capacitance, drive, vdd = device[corner]
            loss = W0 * r_on * capacitance
            eta = classef.drain_efficiency(wave, loss)
            # a fixed stack, so c_out V_bk^2 / p_in is C_d (F_V V_DD)^2 / P_drive
            # C_d is one side's, so it is set against one side's share of the drive
            power_gain = classef.gain(wave, loss, capacitance, wave.f_v * vdd, drive / 2, W0)
            row[f"eta_{corner}"] = eta
            row[f"gain_{corner}"] = power_gain
            row[f"pae_{corner}"] = classef.pae(eta, power_gain)
        rows.append(row)
    return rows


def pick(points):
    """X2 by the rule, and whether the rule could be met.

    When no point reaches the ss_hot efficiency of the rule, the point with the highest ss_hot efficiency
    is returned and the rule is reported as unmet.
    """
    tt = {round(p["x2"], 3): p for p in points if p["corner"] == "tt" and p["status"].startswith("ok")}
    hot = {round(p["x2"], 3): p for p in points if p["corner"] == "ss_hot" and p["status"].startswith("ok")}
    both = [key for key in tt if key in hot]
    if not both:
        return None, False
    allowed = [key for key in both if hot[key]["drain_eff_pct"] >= MIN_SS_HOT_EFFICIENCY]
    if allowed:
        return max(allowed, key=lambda key: tt[key]["pae_pct"]), True
    return max(both, key=lambda key: hot[key]["drain_eff_pct"]), False


def _x2_axis(axis):
    from matplotlib.ticker import FixedLocator, NullFormatter, ScalarFormatter
    axis.set_xscale("log")
    axis.xaxis.set_major_locator(FixedLocator([0.4, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4]))
    axis.xaxis.set_major_formatter(ScalarFormatter())
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("X2 (normalised to 1/(w0 C_d))")
    axis.grid(True, which="major", alpha=0.3)


def plot(equations, points, choice):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x2 = [row["x2"] for row in equations]
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for key, label in (("f_v", "F_V"), ("f_i", "F_I"), ("f_pi", "F_PI"), ("f_c", "F_C")):
        axis.plot(x2, [row[key] for row in equations], label=label)
    _x2_axis(axis)
    axis.set_ylabel("figure of merit")
    axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "x2_figures_of_merit.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(7.5, 4.2), dpi=100)
    for corner, style in (("tt", "-"), ("ss_hot", "--")):
        axis.plot(x2, [100 * row[f"eta_{corner}"] for row in equations], "C0" + style,
                  label=f"drain efficiency, equations, {corner}")
        axis.plot(x2, [100 * row[f"pae_{corner}"] for row in equations], "C1" + style,
                  label=f"PAE, equations, {corner}")
        done = [p for p in points if p["corner"] == corner and p["status"].startswith("ok")]
        axis.plot([p["x2"] for p in done], [p["drain_eff_pct"] for p in done], "C2" + ("o" if corner == "tt" else "s"),
                  label=f"drain efficiency, transistors, {corner}")
        axis.plot([p["x2"] for p in done], [p["pae_pct"] for p in done], "C3" + ("o" if corner == "tt" else "s"),
                  label=f"PAE, transistors, {corner}")
    if choice is not None:
        axis.axvline(choice, color="k", lw=0.8)
    _x2_axis(axis)
    axis.set_ylabel("%")
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout()
    figure.savefig(DOC / "x2_efficiency.png")
    plt.close(figure)


def main():
    committed = write_config("committed", "cells", [
        ("device", "benches/device.sp", ""),
        ("chain", "benches/chain.sp", "python3 -m burstamp.measure chain")])

    # committed circuit: device figures and its own chain point
    def committed_run(job):
        bench, corner = job
        return simulate(committed, bench, corner, WORK / "runs" / f"{bench}_{corner}")

    jobs = [(bench, corner) for corner in CORNERS for bench in ("device", "chain")]
    with ThreadPoolExecutor(WORKERS) as pool:
        committed_results = dict(zip(jobs, pool.map(committed_run, jobs)))
    device, nominal = {}, {}
    for corner in CORNERS:
        figures, error = committed_results[("device", corner)]
        if figures is None:
            sys.exit(f"device bench failed at {corner}: {error}")
        chain, error = committed_results[("chain", corner)]
        if chain is None:
            sys.exit(f"chain bench failed at {corner}: {error}")
        nominal[corner] = chain
        device[corner] = (figures["r_on_ohm"], 1e-15 * figures["drain_cap_ff"], 1e-3 * chain["core_mw"],
                          figures["vdd_v"])
        print(f"device {corner}: r_on {figures['r_on_ohm']:.2f} ohm, C_d {figures['drain_cap_ff']:.0f} fF, "
              f"drive {chain['core_mw']:.1f} mW")

    # tuning of each point from the typical device
    r_on, capacitance, drive, vdd = device["tt"]
    fixed = capacitance - mim_capacitance(committed_mim_side())
    variants = []
    for index, x2 in enumerate(TARGETS):
        try:
            tuning = tune(x2, fixed, vdd)
        except TuningError as error:
            variants.append((index, x2, None, None, str(error)))
            continue
        variants.append((index, x2, tuning, point_config(index, tuning), ""))

    def run(job):
        (index, x2, tuning, config, error), corner = job
        if config is None:
            return None, error
        return simulate(config, "chain", corner, WORK / "runs" / f"point_{index}_{corner}")

    jobs = [(variant, corner) for variant in variants for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(zip(jobs, pool.map(run, jobs)))

    points = []
    blank = {"pout_dbm": math.nan, "drain_eff_pct": math.nan, "pae_pct": math.nan, "core_mw": math.nan,
             "drain_mw": math.nan, "zvs_v": math.nan, "duty_pct": math.nan}
    for corner in CORNERS:
        figures = nominal[corner]
        point = dict(blank, corner=corner, x2=math.nan, tuning=None, status="ok, committed circuit")
        point.update({key: figures[key] for key in blank if key in figures})
        point["pae_pct"] = 100 * (10 ** (figures["pout_dbm"] / 10) - figures["core_mw"]) / figures["drain_mw"]
        points.append(point)
    for ((index, x2, tuning, config, error), corner), (figures, failure) in results:
        point = dict(blank, corner=corner, x2=x2, tuning=tuning, status="ok")
        if figures is None:
            point["status"] = f"failed: {failure}"
        else:
            if failure:
                point["status"] = f"ok, misses {failure}"
            point.update({key: figures[key] for key in blank if key in figures})
            pout_mw = 10 ** (figures["pout_dbm"] / 10)
            point["pae_pct"] = 100 * (pout_mw - figures["core_mw"]) / figures["drain_mw"]
        points.append(point)
        print(f"{corner:7s} X2 {x2:5.2f}  {point['status']}  {point['pout_dbm']:6.2f} dBm  "
              f"eff {point['drain_eff_pct']:5.1f} %  PAE {point['pae_pct']:6.1f} %  zvs {point['zvs_v']:5.2f} V")

    equations = equation_rows(device)
    choice, rule_met = pick([p for p in points if not math.isnan(p["x2"])])
    if choice is None:
        verdict = "no point ran at both corners"
    elif rule_met:
        verdict = f"chosen X2 {choice:.3f}: highest PAE at tt among ss_hot efficiencies of at least " \
                  f"{MIN_SS_HOT_EFFICIENCY:.0f} %"
    else:
        verdict = f"no point reaches {MIN_SS_HOT_EFFICIENCY:.0f} % at ss_hot; X2 {choice:.3f} has the highest " \
                  "ss_hot drain efficiency"
    write_tables(points, device, equations, verdict)
    plot(equations, [p for p in points if not math.isnan(p["x2"])], choice)
    print(verdict)
    return 0 if choice is not None else 1


def write_tables(points, device, equations, verdict):
    DOC.mkdir(exist_ok=True)
    points = sorted(points, key=lambda p: (p["corner"], -1 if math.isnan(p["x2"]) else p["x2"]))
    with open(DOC / "x2_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# written by burstamp/x2sweep.py (make x2-sweep) from the chain and device benches, "
                         "schematic; each point tuned with the typical device"])
        writer.writerow(["corner", "x2", "cd_ff", "mim_um", "lp_nh", "csec_pf", "lct_nh", "xfmr_eff_pct", "pout_dbm",
                         "drain_eff_pct", "pae_pct", "drain_mw", "core_mw", "zvs_v", "duty_pct", "status"])
        for p in points:
            tuning = p["tuning"]
            if tuning is None:
                values = ["", "", "", "", "", ""]
            else:
                values = [f"{1e15 * tuning.drain_capacitance:.1f}", f"{tuning.mim_side:.2f}",
                          f"{1e9 * tuning.primary:.3f}", f"{1e12 * tuning.secondary_capacitance:.3f}",
                          f"{1e9 * tuning.centre_tap:.4f}",
                          f"{100 * transformer_efficiency(tuning.primary, tuning.secondary_capacitance):.1f}"]
            x2 = "" if math.isnan(p["x2"]) else f"{p['x2']:.3f}"
            writer.writerow([p["corner"], x2, *values, f"{p['pout_dbm']:.2f}", f"{p['drain_eff_pct']:.1f}",
                             f"{p['pae_pct']:.1f}", f"{p['drain_mw']:.1f}", f"{p['core_mw']:.1f}",
                             f"{p['zvs_v']:.2f}", f"{p['duty_pct']:.1f}", p["status"]])
        for corner in CORNERS:
            r_on, capacitance, drive, vdd = device[corner]
            writer.writerow([f"# device {corner}", f"r_on {r_on:.3f} ohm", f"C_d {1e15 * capacitance:.1f} fF",
                             f"drive {1e3 * drive:.2f} mW", f"w0 r_on C_d {W0 * r_on * capacitance:.4f}"])
        writer.writerow([f"# {verdict}"])
    with open(DOC / "x2_equations.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# written by burstamp/x2sweep.py (make x2-sweep): equations 2.53 to 2.59 with the device "
                         "figures of x2_sweep.csv"])
        keys = list(equations[0])
        writer.writerow(keys)
        for row in equations:
            writer.writerow([f"{row[key]:.4f}" for key in keys])


if __name__ == "__main__":
    sys.exit(main())
