import argparse
import functools
import json
import sys
from dataclasses import dataclass, fields

import numpy as np


@dataclass(frozen=True)
class LoopParams:
    icp: float                  # pump current, A
    kvco: float                 # oscillator gain, Hz/V
    n: int                      # feedback division
    fref: float                 # reference, Hz
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    reset_s: float = 0.0        # PFD reset pulse, both currents on
    delay_s: float = 0.0        # divider delay, oscillator edge to fb_clk edge

    @property
    def period(self):
        return 1.0 / self.fref


# MATRIX EXPONENTIAL

def expm(matrix):
    """exp(matrix) by scaling and squaring with a degree-6 Pade approximant."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, np.inf)
    squarings = max(0, int(np.ceil(np.log2(norm / 0.5)))) if norm > 0.5 else 0
    scaled = matrix / 2.0**squarings
    coefficients = [1.0, 1 / 2, 5 / 44, 1 / 66, 1 / 792, 1 / 15840, 1 / 665280]
    identity = np.eye(matrix.shape[0])
    power = identity
    numerator = coefficients[0] * identity
    denominator = coefficients[0] * identity
    for k, coefficient in enumerate(coefficients[1:], start=1):
        power = power @ scaled
        numerator = numerator + coefficient * power
        denominator = denominator + (-1) ** k * coefficient * power
    result = np.linalg.solve(denominator, numerator)
    for _ in range(squarings):
        result = result @ result
    return result


# FILTER

def filter_matrices(r1, c1, c2, r3, c3):
    """State [v(C1 top), v(vcp), v(vtune)]: dx/dt = A x + b i, with i the pump current into vcp."""
    a = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
        [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])
    b = np.array([0.0, 1 / c2, 0.0])
    return a, b


def loop_matrices(p):
    """Filter plus the feedback edge advance theta (s): dtheta/dt = Kvco v(vtune) / (N fref)."""
    a3, b3 = filter_matrices(p.r1, p.c1, p.c2, p.r3, p.c3)
    a = np.zeros((4, 4))
    a[:3, :3] = a3
    a[3, 2] = p.kvco / (p.n * p.fref)
    b = np.zeros(4)
    b[:3] = b3
    return a, b


class Propagator:
    """Exact state advance over an interval with a constant pump current."""

    def __init__(self, a, b):
        size = a.shape[0]
        self.augmented = np.zeros((size + 1, size + 1))
        self.augmented[:size, :size] = a
        self.augmented[:size, size] = b
        self.size = size

    def advance(self, state, duration, current):
        if duration < 0:
            raise ValueError(f"negative interval {duration:.3g} s")
        if duration == 0:
            return state.copy()
        step = expm(self.augmented * duration)
        return step[:self.size, :self.size] @ state + step[:self.size, self.size] * current


# OPEN LOOP

@functools.lru_cache(maxsize=256)
def _sampled(p):
    a, b = loop_matrices(p)
    period = p.period
    whole, rest = divmod(p.delay_s, period)
    return whole, expm(a * period), expm(a * (period - rest)) @ b


def open_loop(p, frequencies_hz):
    """Sampled loop gain L(z) at z = exp(j 2 pi f / fref).

    The pump charge of each reference edge, Icp times the edge offset, is an impulse at the
    edge, and the oscillator edge that the next comparison sees comes delay_s before fb_clk.
    """
    whole, discrete, lead = _sampled(p)
    z = np.exp(2j * np.pi * np.asarray(frequencies_hz, dtype=float) / p.fref)
    systems = z[:, None, None] * np.eye(4)[None] - discrete[None]
    response = np.linalg.solve(systems, np.broadcast_to(lead.astype(complex), (z.size, 4))[..., None])[..., 0]
    return p.icp * response[:, 3] * z ** (-whole)


def closed_loop(p, frequencies_hz):
    gain = open_loop(p, frequencies_hz)
    return gain / (1 + gain)


def frequency_grid(p, points=1500):
    return np.logspace(np.log10(p.fref * 1e-6), np.log10(p.fref * 0.4999), points)


def _refine(function, low, high, iterations=40):
    """Bisection of a sign change of function between low and high (log-spaced)."""
    f_low = function(low)
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        f_middle = function(middle)
        if np.sign(f_middle) == np.sign(f_low):
            low, f_low = middle, f_middle
        else:
            high = middle
    return np.sqrt(low * high)


def bandwidth_hz(p):
    """Closed-loop -3 dB bandwidth: the first frequency where |H| falls below 1/sqrt(2)."""
    grid = frequency_grid(p)
    level = np.abs(closed_loop(p, grid)) - 1 / np.sqrt(2)
    below = np.nonzero(level < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop has no -3 dB point below fref/2")
    k = below[0]
    return _refine(lambda f: abs(closed_loop(p, [f])[0]) - 1 / np.sqrt(2), grid[k - 1], grid[k])


def crossover_hz(p):
    grid = frequency_grid(p)
    magnitude = np.abs(open_loop(p, grid))
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if k.size != 1:
        raise ValueError(f"open loop crosses unity {k.size} times below fref/2")
    return _refine(lambda f: abs(open_loop(p, [f])[0]) - 1, grid[k[0]], grid[k[0] + 1])


def phase_margin_deg(p):
    """180 deg plus the loop's phase at unity gain, the phase unwrapped from -180 deg at low frequency."""
    crossing = crossover_hz(p)
    grid = frequency_grid(p)
    grid = np.append(grid[grid < crossing], crossing)
    phase = np.unwrap(np.angle(open_loop(p, grid)))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    return 180.0 + np.degrees(phase[-1])


# SIZING

def size_filter(kvco, icp, fref, bandwidth, zero_ratio=4.0, c2_ratio=80.0, pole_hz=147e6, c3=0.9e-12,
                delay_s=0.0, n=16):
    """Filter for a closed-loop bandwidth at one loop gain, by bisection on R1.

    C1 puts the zero zero_ratio below the crossover estimate Icp R1 Kvco / N, C2 is C1 over
    c2_ratio and R3 sets the R3 C3 pole.
    """
    def build(r1):
        crossover = icp * r1 * kvco / n
        c1 = zero_ratio / (crossover * r1)
        return LoopParams(icp=icp, kvco=kvco, n=n, fref=fref, r1=r1, c1=c1, c2=c1 / c2_ratio,
                          r3=1 / (2 * np.pi * pole_hz * c3), c3=c3, delay_s=delay_s)

    low, high = 100.0, 100e3
    for _ in range(50):
        r1 = np.sqrt(low * high)
        if bandwidth_hz(build(r1)) < bandwidth:
            low = r1
        else:
            high = r1
    return build(np.sqrt(low * high))


# STEP RESPONSE

def step_response(p, step_s, cycles):
    """Edge offset t(fb_clk) - t(ref_clk) at each reference edge after a reference phase step.

    The reference edges come step_s early from time 0 on, so the first edge sees an offset of
    step_s. The pump runs from the earlier edge to the later one, with both currents on for
    reset_s after it, and the filter and the feedback phase are integrated exactly over each
    piece. The loop is linear about lock, so the offset must stay within half a period.
    """
    period = p.period
    if abs(step_s) >= period / 2:
        raise ValueError("the step must be less than half a reference period")
    a, b = loop_matrices(p)
    propagator = Propagator(a, b)
    state = np.zeros(4)
    now = -period / 2

    def edge_time(start_state, start, current, k):
        # Oscillator edge k falls where u - step + theta(u) = k T - delay.
        goal = k * period - p.delay_s
        u = max(start, goal + step_s)
        for _ in range(50):
            x = propagator.advance(start_state, u - start, current)
            residual = u - step_s + x[3] - goal
            slope = 1 + p.kvco * x[2] / (p.n * p.fref)
            u_next = max(start, u - residual / slope)
            if abs(u_next - u) < 1e-18:
                return u_next
            u = u_next
        raise ValueError(f"feedback edge {k} did not converge")

    times = []
    offsets = []
    for k in range(cycles):
        reference = k * period
        u = edge_time(state, now, 0.0, k)
        feedback = u + p.delay_s
        if feedback <= reference:
            state = propagator.advance(state, feedback - now, 0.0)
            state = propagator.advance(state, reference - feedback, -p.icp)
            now = reference
        else:
            if reference > now:
                state = propagator.advance(state, reference - now, 0.0)
                now = reference
            if u > now:
                u = edge_time(state, now, p.icp, k)
                feedback = u + p.delay_s
            state = propagator.advance(state, feedback - now, p.icp)
            now = feedback
        offset = feedback - reference
        if abs(offset) >= period / 2:
            raise ValueError(f"edge offset {offset:.3g} s at edge {k} leaves the linear range")
        times.append(reference)
        offsets.append(offset)
    return np.array(times), np.array(offsets)


def step_metrics(times_s, offsets_s, step_s, tail=20, band=0.05, final_s=None):
    """Overshoot past the final value in percent of the step, and the 5% settling time in s.

    The final value is final_s where it is given, and otherwise the mean of the last tail
    edges, so a static offset does not count as error. Settling is interpolated between the
    edges that bracket the last exit from the band.
    """
    times = np.asarray(times_s, dtype=float)
    offsets = np.asarray(offsets_s, dtype=float)
    if times.shape != offsets.shape or times.ndim != 1 or times.size <= tail:
        raise ValueError(f"need more than {tail} edges, with one offset an edge")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(offsets))) or np.any(np.diff(times) <= 0):
        raise ValueError("times must rise and every value must be finite")
    if step_s == 0 or not np.isfinite(step_s):
        raise ValueError("the step must be finite and non-zero")
    if final_s is None:
        final = offsets[-tail:].mean()
    elif np.isfinite(final_s):
        final = float(final_s)
    else:
        raise ValueError("the final value must be finite")
    toward = np.sign(step_s) * (final - offsets)
    overshoot = max(0.0, toward.max()) / abs(step_s) * 100.0
    error = np.abs(offsets - final) - band * abs(step_s)
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        settling = 0.0
    else:
        j = outside[-1]
        if j == times.size - 1:
            raise ValueError("the offset has not settled by the last edge")
        share = error[j] / (error[j] - error[j + 1])
        settling = times[j] + share * (times[j + 1] - times[j])
    return {"overshoot_pct": float(overshoot), "settling_ns": float(settling * 1e9)}


# COMMAND LINE

def load_params(path):
    with open(path) as handle:
        data = json.load(handle)
    names = {field.name for field in fields(LoopParams)}
    unknown = set(data) - names
    if unknown:
        raise ValueError(f"unknown loop parameters: {', '.join(sorted(unknown))}")
    params = LoopParams(**data)
    for field in fields(LoopParams):
        value = getattr(params, field.name)
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"{field.name} must be a number")
        if field.name not in ("reset_s", "delay_s") and value <= 0:
            raise ValueError(f"{field.name} must be positive")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sampled charge-pump loop: bandwidth, margin and step response.")
    parser.add_argument("params", help="JSON with the fields of LoopParams, SI units")
    parser.add_argument("--step-ps", type=float, help="reference phase step for the step response, ps")
    parser.add_argument("--cycles", type=int, default=1000, help="reference cycles of the step response")
    arguments = parser.parse_args(argv)
    try:
        params = load_params(arguments.params)
        lines = {"bandwidth_mhz": bandwidth_hz(params) / 1e6, "phase_margin_deg": phase_margin_deg(params)}
        if arguments.step_ps is not None:
            step = arguments.step_ps * 1e-12
            times, offsets = step_response(params, step, arguments.cycles)
            metrics = step_metrics(times, offsets, step)
            lines.update(metrics)
    except (OSError, ValueError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
