"""Linear model of the charge-pump loop, and the filter sizing taken from it."""

import argparse
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp: float = 40e-6          # pump current, A
    kvco: float = 2.0e9         # oscillator gain, Hz/V
    n: int = 16                 # feedback division
    fref: float = 250e6         # reference, Hz
    r1: float = 6e3
    c1: float = 34e-12
    c2: float = 34e-12 / 30
    r3: float = 2e3
    c3: float = 0.9e-12


# TRANSFER FUNCTIONS

def filter_transimpedance(s, loop):
    """vtune per unit pump current: R1 C1 with C2 at the pump node, then the R3 C3 pole."""
    z_series = loop.r1 + 1 / (s * loop.c1)
    z_pole = loop.r3 + 1 / (s * loop.c3)
    z_node = 1 / (1 / z_series + s * loop.c2 + 1 / z_pole)
    return z_node / (1 + s * loop.r3 * loop.c3)


def open_loop(s, loop):
    """G(s) = Icp/2pi * Z(s) * 2pi Kvco/s / N, with the pump's half-period sampling delay."""
    delay = np.exp(-s / (2 * loop.fref))
    return loop.icp * filter_transimpedance(s, loop) * loop.kvco / (s * loop.n) * delay


def closed_loop(s, loop):
    """Output phase per reference phase, divided by N."""
    g = open_loop(s, loop)
    return g / (1 + g)


# FIGURES

def frequency_grid(low=1e4, high=1e9, points=4000):
    return np.logspace(np.log10(low), np.log10(high), points)


def crossover(loop):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    f = frequency_grid()
    g = open_loop(2j * np.pi * f, loop)
    magnitude = np.abs(g)
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if k.size != 1:
        raise ValueError(f"open loop crosses unity {k.size} times")
    k = k[0]
    a = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    fc = np.exp(np.log(f[k]) + a * (np.log(f[k + 1]) - np.log(f[k])))
    phase = np.degrees(np.angle(open_loop(2j * np.pi * fc, loop)))
    return fc, 180.0 + phase


def bandwidth(loop):
    """Closed-loop -3 dB bandwidth (Hz)."""
    f = frequency_grid()
    h = np.abs(closed_loop(2j * np.pi * f, loop))
    below = np.nonzero(h < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("closed loop never falls 3 dB")
    k = below[0]
    a = (h[k - 1] - 1 / np.sqrt(2)) / (h[k - 1] - h[k])
    return f[k - 1] + a * (f[k] - f[k - 1])


def peaking_db(loop):
    f = frequency_grid()
    return 20 * np.log10(np.max(np.abs(closed_loop(2j * np.pi * f, loop))))


# SIZING

def size_filter(kvco, target_bw=7.5e6, icp=40e-6, zero_ratio=5.7, c2_ratio=80, pole_hz=150e6, c3=0.9e-12, fref=250e6):
    """R1 for the target closed-loop bandwidth, with C1 from the zero at the crossover over zero_ratio."""
    def build(r1):
        wc = icp * r1 * kvco / 16
        c1 = zero_ratio / (wc * r1)
        return Loop(icp=icp, kvco=kvco, fref=fref, r1=r1, c1=c1, c2=c1 / c2_ratio,
                    r3=1 / (2 * np.pi * pole_hz * c3), c3=c3)

    low, high = 100.0, 100e3
    for _ in range(60):
        r1 = np.sqrt(low * high)
        if bandwidth(build(r1)) < target_bw:
            low = r1
        else:
            high = r1
    return build(np.sqrt(low * high))


def spread(loop, gain_error=0.10, rc_low=0.64, rc_high=1.44, fref_span=(218.75e6, 281.25e6)):
    """Bandwidth and margin over loop-gain error, R*C product and reference after trim."""
    rows = []
    for fref in fref_span:
        for gain in (1 - gain_error, 1 + gain_error):
            for rc in (rc_low, 1.0, rc_high):
                # Trim holds Icp*Kvco/fref, so the loop gain follows the reference.
                scaled = replace(loop, icp=loop.icp * gain * fref / loop.fref, fref=fref,
                                 c1=loop.c1 * rc, c2=loop.c2 * rc, c3=loop.c3 * rc)
                fc, margin = crossover(scaled)
                rows.append((fref, gain, rc, bandwidth(scaled), margin))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kvco", type=float, required=True, help="measured Kvco at mid-window, Hz/V")
    parser.add_argument("--bandwidth", type=float, default=7.5e6)
    parser.add_argument("--icp", type=float, default=40e-6)
    args = parser.parse_args()

    loop = size_filter(args.kvco, args.bandwidth, args.icp)
    fc, margin = crossover(loop)
    print(f"r1 = {loop.r1:.4g}\nc1 = {loop.c1:.4g}\nc2 = {loop.c2:.4g}\nr3 = {loop.r3:.4g}\nc3 = {loop.c3:.4g}")
    print(f"crossover_mhz = {fc / 1e6:.4g}\nphase_margin_deg = {margin:.4g}")
    print(f"bandwidth_mhz = {bandwidth(loop) / 1e6:.4g}\npeaking_db = {peaking_db(loop):.3g}")
    rows = spread(loop)
    print(f"bandwidth_min_mhz = {min(r[3] for r in rows) / 1e6:.4g}")
    print(f"bandwidth_max_mhz = {max(r[3] for r in rows) / 1e6:.4g}")
    print(f"phase_margin_min_deg = {min(r[4] for r in rows):.4g}")


if __name__ == "__main__":
    main()
