"""X2 sweep by equations 2.57 to 2.59 of "Advanced Architectures for Efficient mm-Wave CMOS Wireless
Transmitters" and by the chain bench on transistors, with the centre-tap coil changed."""

import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from burstamp import classef

F0 = 2.44e9
W0 = 2 * math.pi * F0
CORNERS = ("tt", "ss_hot")
TARGETS = (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0)
EQUATION_GRID = [0.391 * (4.0 / 0.391) ** (k / 60) for k in range(61)]
MIN_SS_HOT_EFFICIENCY = 35.0
WORKERS = 3
NOMINAL_CENTRE_TAP = 0.52e-9

# primary half seen by the common mode, L_h (1 - k_ab), from cells/out_xfmr.spice
PRIMARY_INDUCTANCE = 13e-9
COUPLING_HALVES = 0.6
HALF_COMMON_MODE = PRIMARY_INDUCTANCE / (2 * (1 + COUPLING_HALVES)) * (1 - COUPLING_HALVES)

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "x2sweep"
DOC = ROOT / "doc"


def centre_tap_for(x2, drain_capacitance):
    """L_CT that sets X2 = 2 w0^2 (L_h (1 - k_ab) + 2 L_CT) C_d."""
    return (x2 / (2 * W0 ** 2 * drain_capacitance) - HALF_COMMON_MODE) / 2


def x2_for(centre_tap, drain_capacitance):
    return 2 * W0 ** 2 * (HALF_COMMON_MODE + 2 * centre_tap) * drain_capacitance


def write_config(benches):
    WORK.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/burstamp.limits.toml"', "",
             "[library]",
             'cells = ["lo_buffer", "gate_driver", "pa_core", "pa_supply", "bias_gen", "out_xfmr"]',
             'schematic = "cells/{cell}.spice"', "",
             "[spice]",
             'include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]']
    for name, deck, post in benches:
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"']
        if post:
            lines.append(f'post = "{post}"')
    config = WORK / "x2sweep.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def chain_variant(index, centre_tap):
    text = (ROOT / "benches" / "chain.sp").read_text()
    line = "xdut VDD VDDPA 0 LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN burstamp_analog"
    if line not in text:
        raise RuntimeError("the chain bench no longer instantiates the macro as expected")
    deck = WORK / f"chain_x2_{index}.sp"
    deck.write_text(text.replace(line, f"{line} lct={centre_tap:.4e}"))
    return deck.relative_to(ROOT).as_posix()


def simulate(config, bench, corner):
    out = WORK / "runs" / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0",
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = re.search(rf"^{re.escape(bench)} {corner}: (.*)$", result.stdout, re.M)
    figures = {}
    if match:
        for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(1)):
            figures[name] = float(value)
    if result.returncode != 0 or not figures:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return None, " | ".join(tail) or f"exit {result.returncode}"
    return figures, ""


def equation_rows(device):
    rows = []
    for x2 in EQUATION_GRID:
        wave = classef.solve(x2)
        row = {"x2": x2, "f_v": wave.f_v, "f_i": wave.f_i, "f_pi": wave.f_pi, "f_c": wave.f_c}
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
    benches = [("device", "benches/device.sp", ""),
               ("chain", "benches/chain.sp", "python3 -m burstamp.measure chain")]
    config = write_config(benches)

    device = {}
    nominal = {}
    for corner in CORNERS:
        figures, error = simulate(config, "device", corner)
        if figures is None:
            sys.exit(f"device bench failed at {corner}: {error}")
        chain, error = simulate(config, "chain", corner)
        if chain is None:
            sys.exit(f"chain bench failed at {corner}: {error}")
        nominal[corner] = chain
        device[corner] = (figures["r_on_ohm"], 1e-15 * figures["drain_cap_ff"], 1e-3 * chain["core_mw"],
                          figures["vdd_v"])
        print(f"device {corner}: r_on {figures['r_on_ohm']:.2f} ohm, C_d {figures['drain_cap_ff']:.0f} fF, "
              f"drive {chain['core_mw']:.1f} mW")

    capacitance = device["tt"][1]
    variants = [(len(TARGETS), x2_for(NOMINAL_CENTRE_TAP, capacitance), NOMINAL_CENTRE_TAP, "chain")]
    for index, x2 in enumerate(TARGETS):
        centre_tap = centre_tap_for(x2, capacitance)
        if centre_tap <= 0:
            variants.append((index, x2, centre_tap, None))
            continue
        name = f"chain_x2_{index}"
        variants.append((index, x2, centre_tap, name))
        benches.append((name, chain_variant(index, centre_tap), "python3 -m burstamp.measure chain"))
    config = write_config(benches)

    def run(job):
        (index, x2, centre_tap, name), corner = job
        if name is None:
            return None, "the centre-tap coil would be negative"
        if name == "chain":
            return nominal[corner], ""
        return simulate(config, name, corner)

    jobs = [(variant, corner) for variant in variants for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(zip(jobs, pool.map(run, jobs)))

    points = []
    for ((index, x2, centre_tap, name), corner), (figures, error) in results:
        point = {"corner": corner, "x2": x2, "lct_nh": 1e9 * centre_tap, "pout_dbm": math.nan,
                 "drain_eff_pct": math.nan, "pae_pct": math.nan, "core_mw": math.nan,
                 "status": "ok" if name != "chain" else "ok, design point"}
        if figures is None:
            point["status"] = f"failed: {error}"
        else:
            pout_mw = 10 ** (figures["pout_dbm"] / 10)
            point.update(pout_dbm=figures["pout_dbm"], drain_eff_pct=figures["drain_eff_pct"],
                         core_mw=figures["core_mw"],
                         pae_pct=100 * (pout_mw - figures["core_mw"]) / figures["drain_mw"])
        points.append(point)
        print(f"{corner:7s} X2 {x2:5.2f} lct {1e9 * centre_tap:6.3f} nH  {point['status']}  "
              f"{point['pout_dbm']:6.2f} dBm  eff {point['drain_eff_pct']:5.1f} %  PAE {point['pae_pct']:6.1f} %")
    points.sort(key=lambda p: (p["corner"], p["x2"]))

    equations = equation_rows(device)
    choice, rule_met = pick(points)
    if choice is None:
        verdict = "no point ran at both corners"
    elif rule_met:
        verdict = f"chosen X2 {choice:.3f}: highest PAE at tt among ss_hot efficiencies of at least " \
                  f"{MIN_SS_HOT_EFFICIENCY:.0f} %"
    else:
        verdict = f"no point reaches {MIN_SS_HOT_EFFICIENCY:.0f} % at ss_hot; X2 {choice:.3f} has the highest " \
                  "ss_hot drain efficiency"
    DOC.mkdir(exist_ok=True)
    with open(DOC / "x2_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# written by burstamp/x2sweep.py (make x2-sweep) from the chain and device benches, "
                         "schematic"])
        writer.writerow(["corner", "x2", "lct_nh", "pout_dbm", "drain_eff_pct", "pae_pct", "core_mw", "status"])
        for p in points:
            writer.writerow([p["corner"], f"{p['x2']:.3f}", f"{p['lct_nh']:.4f}", f"{p['pout_dbm']:.2f}",
                             f"{p['drain_eff_pct']:.1f}", f"{p['pae_pct']:.1f}", f"{p['core_mw']:.1f}", p["status"]])
        for corner in CORNERS:
            r_on, capacitance_c, drive, vdd = device[corner]
            writer.writerow([f"# device {corner}", f"r_on {r_on:.3f} ohm", f"C_d {1e15 * capacitance_c:.1f} fF",
                             f"drive {1e3 * drive:.2f} mW", f"w0 r_on C_d {W0 * r_on * capacitance_c:.4f}"])
        writer.writerow([f"# {verdict}"])
    with open(DOC / "x2_equations.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# written by burstamp/x2sweep.py (make x2-sweep): equations 2.53 to 2.59 with the device "
                         "figures above"])
        keys = list(equations[0])
        writer.writerow(keys)
        for row in equations:
            writer.writerow([f"{row[key]:.4f}" for key in keys])
    plot(equations, points, choice)
    print(verdict)
    return 0 if choice is not None else 1


if __name__ == "__main__":
    sys.exit(main())
