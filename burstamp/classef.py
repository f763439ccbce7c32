"""Ideal Class-E/F_X2 waveforms and the figures of merit of the extended Class-E/F family.

The switch is ideal with 50 % duty and shunted by the drain capacitance C. The load passes DC through a
choke, the fundamental through R + jX, the second harmonic through a reactance X2/(w0 C) in parallel with
C, and nothing at higher harmonics. Zero-voltage and zero-slope switching fix the currents. Efficiency, gain
and PAE follow equations 2.57 to 2.59 of "Advanced Architectures for Efficient mm-Wave CMOS Wireless
Transmitters", section 2.4.
"""

import math
from dataclasses import dataclass

import numpy as np

POINTS = 4000


@dataclass
class Waveform:
    x2: float
    theta: np.ndarray
    drain_voltage: np.ndarray
    switch_current: np.ndarray
    f_v: float
    f_i: float
    f_pi: float
    f_c: float
    load_r: float
    load_x: float


def _off_voltage(theta, coefficients):
    # capacitor voltage over the off half (pi..2pi) for unit w0 C, from i_C = dc - i1 - i2
    dc, a1, b1, a2, b2 = coefficients
    t = theta - math.pi
    return (dc * t
            - a1 * (np.sin(theta) - math.sin(math.pi)) + b1 * (np.cos(theta) - math.cos(math.pi))
            - a2 * (np.sin(2 * theta) - math.sin(2 * math.pi)) / 2
            + b2 * (np.cos(2 * theta) - math.cos(2 * math.pi)) / 2)


def _harmonic(theta, values, order):
    weight = np.exp(-1j * order * theta)
    return 2 * np.trapezoid(values * weight, theta) / (2 * math.pi)


def solve(x2: float) -> Waveform:
    """Class-E/F_X2 waveform for a normalised second-harmonic reactance x2 (math.inf is Class-E)."""
    if x2 <= 0:
        raise ValueError("x2 must be positive")
    theta = np.linspace(0.0, 2 * math.pi, POINTS + 1)
    off = theta >= math.pi

    def voltage(coefficients):
        v = np.zeros_like(theta)
        v[off] = _off_voltage(theta[off], coefficients)
        return v

    # unknowns a1 b1 a2 b2 with unit DC current; each condition is linear in them
    def residuals(coefficients):
        v = voltage(coefficients)
        dc, a1, b1, a2, b2 = coefficients
        zvs = v[-1]
        zdvs = dc - a1 * math.cos(2 * math.pi) - b1 * math.sin(2 * math.pi) \
            - a2 * math.cos(4 * math.pi) - b2 * math.sin(4 * math.pi)
        if math.isinf(x2):
            second = (a2, b2)
        else:
            # 2f0 phasor of v equals j (x2 / w0 C) times the branch current phasor (a2 - j b2)
            v2 = _harmonic(theta, v, 2)
            err = v2 - 1j * x2 * (a2 - 1j * b2)
            second = (err.real, err.imag)
        return np.array([zvs, zdvs, *second])

    base = residuals(np.array([1.0, 0, 0, 0, 0]))
    matrix = np.column_stack([residuals(np.eye(5)[k]) - residuals(np.zeros(5)) for k in range(1, 5)])
    unknowns = np.linalg.solve(matrix, -base)
    coefficients = np.concatenate([[1.0], unknowns])
    dc, a1, b1, a2, b2 = coefficients

    v = voltage(coefficients)
    i_branch = dc - a1 * np.cos(theta) - b1 * np.sin(theta) - a2 * np.cos(2 * theta) - b2 * np.sin(2 * theta)
    i_switch = np.where(off, 0.0, i_branch)

    v_dc = np.trapezoid(v, theta) / (2 * math.pi)
    i_rms = math.sqrt(np.trapezoid(i_switch ** 2, theta) / (2 * math.pi))
    v1 = _harmonic(theta, v, 1)
    i1 = a1 - 1j * b1
    load = v1 / i1
    return Waveform(
        x2=x2, theta=theta, drain_voltage=v, switch_current=i_switch,
        f_v=float(v.max() / v_dc), f_i=i_rms / dc, f_pi=float(i_switch.max() / dc), f_c=dc / v_dc,
        load_r=float(load.real), load_x=float(load.imag))


def drain_efficiency(wave: Waveform, w0_ron_cout: float) -> float:
    """Equation 2.57."""
    return 1 - wave.f_i ** 2 * wave.f_c * w0_ron_cout


def gain(wave: Waveform, w0_ron_cout: float, cout: float, v_bk: float, p_in: float, w0: float) -> float:
    """Equation 2.58, with cout in F/m and p_in in W/m of switch width."""
    return drain_efficiency(wave, w0_ron_cout) * (cout * v_bk ** 2 / p_in) * (wave.f_c / wave.f_v ** 2) * w0


def pae(efficiency: float, power_gain: float) -> float:
    """Equation 2.59."""
    return (1 - 1 / power_gain) * efficiency


if __name__ == "__main__":
    for x in (math.inf, 2, 1, 0.5, 0.391):
        w = solve(x)
        print(f"{x:6} FV={w.f_v:.3f} FI={w.f_i:.3f} FPI={w.f_pi:.3f} FC={w.f_c:.3f} R={w.load_r:.4f} X={w.load_x:.4f}")
