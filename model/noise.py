import numpy as np

import zdomain

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND_HZ = (10e3, 100e6)


class NoiseError(ValueError):
    pass


def spectrum(values, name, size=None):
    """A PSD as a finite, non-negative float array, of size entries where given."""
    if values is None:
        raise NoiseError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise NoiseError(f"{name} is not a one-dimensional array")
    if size is not None and array.size != size:
        raise NoiseError(f"{name} has {array.size} points, {size} expected")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise NoiseError(f"{name} holds non-finite or negative values")
    return array


def offsets(values):
    array = spectrum(values, "offset grid")
    if array.size < 2 or np.any(array <= 0) or np.any(np.diff(array) <= 0):
        raise NoiseError("the offset grid must be positive and rising")
    return array


# LOOP SHAPING

def closed_loop(params, offsets_hz):
    """H = G / (1 + G) of the sampled loop; it holds only below fref/2."""
    grid = offsets(offsets_hz)
    if grid[-1] >= params.fref / 2:
        raise NoiseError(f"offsets reach {grid[-1] / 1e6:.4g} MHz, past fref/2 of the sampled loop")
    return zdomain.closed_loop(params, grid)


def oscillator_output(free_running, closed):
    """S_out = S_free |1 - H|^2."""
    return spectrum(free_running, "free-running PSD", np.size(closed)) * np.abs(1 - closed) ** 2


def reference_input(sigma_s, fref):
    """Input phase PSD of white edge jitter sampled at fref: (2 pi fref)^2 2 sigma^2 / fref."""
    if not np.isfinite(sigma_s) or sigma_s < 0:
        raise NoiseError(f"edge jitter of {sigma_s} s")
    return (2 * np.pi * fref) ** 2 * 2 * sigma_s**2 / fref


def pump_input(on, off, duty, icp):
    """Pump current noise, cycle-averaged over the both-on reset and the off state, as input phase.

    The duty-weighted average holds for white noise. Gated flicker reaches low offsets at about
    the duty squared, so the flicker part reads high by 1/duty here.
    """
    on = spectrum(on, "pump noise with both currents on")
    off = spectrum(off, "pump noise with both currents off", on.size)
    if not 0 <= duty <= 1:
        raise NoiseError(f"reset duty of {duty}")
    if not icp > 0:
        raise NoiseError(f"pump current of {icp} A")
    return (2 * np.pi / icp) ** 2 * (duty * on + (1 - duty) * off)


def input_output(input_psd, closed, n):
    """S_out = N^2 |H|^2 S_in."""
    return n**2 * np.abs(closed) ** 2 * np.broadcast_to(input_psd, np.shape(closed))


# FILTER

def thermal(resistance, temperature_c):
    """4kTR in V^2/Hz."""
    if not resistance > 0:
        raise NoiseError(f"resistance of {resistance} ohm")
    return 4 * BOLTZMANN * (temperature_c + KELVIN) * resistance


def filter_transfers(offsets_hz, r1, c1, c2, r3, c3):
    """vtune over each resistor's series noise voltage, the pump an open current source.

    R1 C1 is in series from vcp to ground, C2 shunts vcp, and R3 feeds C3 at vtune.
    """
    s = 2j * np.pi * offsets(offsets_hz)
    z1 = r1 + 1 / (s * c1)
    z3 = r3 + 1 / (s * c3)
    zc2 = 1 / (s * c2)
    divider3 = 1 / (1 + s * r3 * c3)
    load = 1 / (1 / zc2 + 1 / z3)
    r1_transfer = load / (z1 + load) * divider3
    source = 1 / (1 / z1 + 1 / zc2)
    r3_transfer = (1 / (s * c3)) / (source + z3)
    return r1_transfer, r3_transfer


def vtune_output(voltage_psd, transfer, kvco, offsets_hz, closed):
    """Noise voltage at vtune through 2 pi Kvco / (j 2 pi f), then |1 - H|^2."""
    grid = offsets(offsets_hz)
    return voltage_psd * np.abs(transfer) ** 2 * (kvco / grid) ** 2 * np.abs(1 - closed) ** 2


# FLICKER

def flicker_fit(offsets_hz, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """white + flicker / f fitted to a PSD between low and high, relative weighting, both terms >= 0."""
    grid = offsets(offsets_hz)
    density = spectrum(density, "PSD to split", grid.size)
    inside = (grid >= low * (1 - 1e-9)) & (grid <= high * (1 + 1e-9)) & (density > 0)
    if np.count_nonzero(inside) < 3:
        raise NoiseError("fewer than three points to split into white and flicker")
    f, s = grid[inside], density[inside]
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if flicker < 0:
        white, flicker = float(np.exp(np.mean(np.log(s)))), 0.0
    elif white < 0:
        white, flicker = 0.0, float(np.exp(np.mean(np.log(s * f))))
    return float(white), float(flicker)


def flicker_scaled(offsets_hz, density, factor, white, flicker):
    """The PSD with its flicker share raised by factor: S (w + factor k/f) / (w + k/f)."""
    grid = offsets(offsets_hz)
    density = spectrum(density, "PSD to scale", grid.size)
    if white + flicker <= 0:
        return density.copy()
    return density * (white + factor * flicker / grid) / (white + flicker / grid)


# INTEGRATION

def integrate(offsets_hz, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a PSD from low to high, piecewise power law between grid points (exact for f^a)."""
    grid = offsets(offsets_hz)
    density = spectrum(density, "PSD", grid.size)
    if grid[0] > low * (1 + 1e-9) or grid[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the grid {grid[0]:.4g} to {grid[-1]:.4g} Hz does not span {low:.4g} to {high:.4g} Hz")
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], density[:-1], density[1:]):
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        if s0 <= 0 or s1 <= 0:
            share = lambda f: s0 + (s1 - s0) * (f - f0) / (f1 - f0)  # noqa: E731
            total += 0.5 * (share(a) + share(b)) * (b - a)
            continue
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        start = s0 * (a / f0) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * a * np.log(b / a)
        else:
            total += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return float(total)


def jitter_s(offsets_hz, density, f_out, low=BAND_HZ[0], high=BAND_HZ[1]):
    """rms jitter sqrt(integral of S_out) / (2 pi f_out)."""
    if not f_out > 0:
        raise NoiseError(f"output frequency of {f_out} Hz")
    return float(np.sqrt(integrate(offsets_hz, density, low, high)) / (2 * np.pi * f_out))


def worst(values):
    """The key with the largest value, and that value."""
    if not values:
        raise NoiseError("nothing to pick a worst from")
    for key, value in values.items():
        if not np.isfinite(value):
            raise NoiseError(f"{key} has no finite value")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# ONE LOCK POINT

def lock_point_spectra(params, offsets_hz, oscillator, pump_on, pump_off, edge_sigmas_s, temperature_c):
    """Each source's output phase PSD at one lock point, single-sided, rad^2/Hz.

    oscillator holds the free-running ring and bias PSDs (white and flicker apart), pump_on and
    pump_off the pump's noise current into vcp (A^2/Hz), edge_sigmas_s each reference-side
    block's edge jitter (s).
    """
    grid = offsets(offsets_hz)
    closed = closed_loop(params, grid)
    ring = spectrum(oscillator.get("ring_white"), "ring_white", grid.size) \
        + spectrum(oscillator.get("ring_flicker"), "ring_flicker", grid.size)
    bias = spectrum(oscillator.get("bias_white"), "bias_white", grid.size) \
        + spectrum(oscillator.get("bias_flicker"), "bias_flicker", grid.size)
    duty = params.reset_s * params.fref
    pump = input_output(pump_input(pump_on, pump_off, duty, params.icp), closed, params.n)
    r1_transfer, r3_transfer = filter_transfers(grid, params.r1, params.c1, params.c2, params.r3, params.c3)
    filter_psd = (vtune_output(thermal(params.r1, temperature_c), r1_transfer, params.kvco, grid, closed)
                  + vtune_output(thermal(params.r3, temperature_c), r3_transfer, params.kvco, grid, closed))
    if not edge_sigmas_s:
        raise NoiseError("no reference-side edge jitter")
    reference = sum(input_output(reference_input(sigma, params.fref), closed, params.n)
                    for sigma in edge_sigmas_s.values())
    return {
        "ring": oscillator_output(ring, closed),
        "bias": oscillator_output(bias, closed),
        "pump": pump,
        "filter": filter_psd,
        "reference": np.asarray(reference, dtype=float),
    }
