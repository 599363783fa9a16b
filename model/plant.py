import bisect
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from calibration import ladder_voltage, tap_voltage  # noqa: E402
from zdomain import filter_matrices  # noqa: E402

# FIT KEYS
# A fit is a JSON-able dict made at one corner. Frequencies are output frequencies (16 times
# fb_clk), currents are magnitudes, and every value is SI. Other keys are carried and ignored.
FIT_KEYS = {
    "vdd": "supply, V",
    "filter": "dict of r1, c1, c2, r3, c3 as built at the corner (res_scale and cap_scale applied)",
    "force_ohm": "force buffer output and the vcp switch in series while forcing, ohm",
    "shunt_ohm": "switch across R1 while forcing, ohm",
    "vco_vtune": "rising vtune points of the frequency table, V",
    "vco_hz": "16 rows, one a band from band 0, of output frequency at vco_vtune, Hz",
    "pump_vtune": "rising vcp points of the pump tables, V, the first at 0 and the last at vdd",
    "pump_codes": "rising trim codes that the pump tables hold; other codes are interpolated linearly",
    "pump_up_a": "one row a code of pump_codes: up current into vcp at pump_vtune, A",
    "pump_down_a": "one row a code of pump_codes: down current out of vcp at pump_vtune, A",
    "reset_s": "PFD reset pulse, both currents on, s",
    "divider_delay_s": "oscillator edge to fb_clk edge, s",
}
# Optional: ref_clk edge to ref_late edge, s, which the controller's bench also takes from fb_clk
# to fb_late through the matched cell. Without it the bench takes 1/16 of a reference period,
# the plan's figure.
OPTIONAL_KEYS = ("lock_delay_s",)
FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")
CONTROL_KEYS = ("band", "trim", "cp_en", "pfd_hold", "force", "code", "tap", "vco_en")
DIVISION = 16
# Pieces carrying pump current are cut at this length, so that the current follows vcp
# through the compliance corner during long acquisition pulses.
PUMP_PIECE = 0.25e-9
# The oscillator's frequency over a piece is the degree-4 polynomial through its values at
# five Gauss-Legendre nodes a span, integrated exactly; a span holds a whole reference
# period because vtune moves with time constants of a nanosecond or more.
QUADRATURE_SPAN = 4.0e-9
GAUSS_NODES = ((np.polynomial.legendre.leggauss(5)[0] + 1) / 2).tolist()
# Integral from 0 to s of the interpolating polynomial is sum_i s^(i+1) (INTEGRAL @ values)_i.
INTEGRAL = (np.linalg.inv(np.vander(GAUSS_NODES, 5, increasing=True)) / np.arange(1, 6)[:, None]).tolist()


class FitError(ValueError):
    pass


# FIT CHECK

def _vector(fit, key, length=None):
    try:
        values = np.asarray(fit[key], dtype=float)
    except KeyError:
        raise FitError(f"fit has no {key}")
    except (TypeError, ValueError):
        raise FitError(f"fit {key} is not numeric")
    if values.ndim != 1 or (length is not None and values.size != length) or not np.all(np.isfinite(values)):
        raise FitError(f"fit {key} must be a finite list" + (f" of {length}" if length else ""))
    return values


def _table(fit, key, rows, columns):
    try:
        values = np.asarray(fit[key], dtype=float)
    except KeyError:
        raise FitError(f"fit has no {key}")
    except (TypeError, ValueError):
        raise FitError(f"fit {key} is not a numeric table")
    if values.shape != (rows, columns) or not np.all(np.isfinite(values)):
        raise FitError(f"fit {key} must be {rows} rows of {columns} finite values")
    return values


def _scalar(fit, key, minimum=0.0):
    try:
        value = float(fit[key])
    except KeyError:
        raise FitError(f"fit has no {key}")
    except (TypeError, ValueError):
        raise FitError(f"fit {key} is not a number")
    if not math.isfinite(value) or value < minimum:
        raise FitError(f"fit {key} = {value} is out of range")
    return value


def check_fit(fit):
    """The fit's values as arrays, or FitError naming the first missing or garbled key."""
    if not isinstance(fit, dict):
        raise FitError("a fit is a dict")
    vdd = _scalar(fit, "vdd", 0.1)
    try:
        parts = {key: float(fit["filter"][key]) for key in FILTER_KEYS}
    except (KeyError, TypeError, ValueError):
        raise FitError("fit filter must hold r1, c1, c2, r3 and c3")
    if not all(math.isfinite(value) and value > 0 for value in parts.values()):
        raise FitError("fit filter values must be positive")
    vco_vtune = _vector(fit, "vco_vtune")
    if vco_vtune.size < 3 or np.any(np.diff(vco_vtune) <= 0):
        raise FitError("fit vco_vtune must rise, three points or more")
    vco_hz = _table(fit, "vco_hz", 16, vco_vtune.size)
    if np.any(vco_hz <= 0) or np.any(np.diff(vco_hz, axis=1) <= 0):
        raise FitError("every band's frequency must be positive and rise with vtune")
    pump_vtune = _vector(fit, "pump_vtune")
    if pump_vtune.size < 3 or np.any(np.diff(pump_vtune) <= 0):
        raise FitError("fit pump_vtune must rise, three points or more")
    if abs(pump_vtune[0]) > 1e-9 or abs(pump_vtune[-1] - vdd) > 1e-9:
        raise FitError("fit pump_vtune must run from 0 to vdd")
    codes = _vector(fit, "pump_codes")
    if codes.size < 1 or np.any(np.diff(codes) <= 0) or np.any((codes < 0) | (codes > 63)) or np.any(codes % 1):
        raise FitError("fit pump_codes must be rising whole codes in 0..63")
    up = _table(fit, "pump_up_a", codes.size, pump_vtune.size)
    down = _table(fit, "pump_down_a", codes.size, pump_vtune.size)
    if np.any(up < 0) or np.any(down < 0) or np.any(up.max(axis=1) <= 0) or np.any(down.max(axis=1) <= 0):
        raise FitError("pump currents must be magnitudes, each row with some current")
    return {
        "vdd": vdd, "filter": parts,
        "force_ohm": _scalar(fit, "force_ohm", 1e-3), "shunt_ohm": _scalar(fit, "shunt_ohm", 1e-3),
        "vco_vtune": vco_vtune, "vco_hz": vco_hz,
        "pump_vtune": pump_vtune, "pump_codes": codes, "pump_up_a": up, "pump_down_a": down,
        "reset_s": _scalar(fit, "reset_s"), "divider_delay_s": _scalar(fit, "divider_delay_s"),
        **{key: _scalar(fit, key) for key in OPTIONAL_KEYS if key in fit},
    }


# CURVES

class Curve:
    """Monotone cubic (Fritsch-Carlson) through rising points, linear outside them."""

    def __init__(self, xs, ys):
        self.xs = [float(x) for x in xs]
        self.ys = [float(y) for y in ys]
        h = np.diff(xs)
        delta = np.diff(ys) / h
        slopes = np.zeros(len(xs))
        slopes[0], slopes[-1] = delta[0], delta[-1]
        for k in range(1, len(xs) - 1):
            if delta[k - 1] * delta[k] > 0:
                w1 = 2 * h[k] + h[k - 1]
                w2 = h[k] + 2 * h[k - 1]
                slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
        self.slopes = slopes.tolist()

    def __call__(self, x):
        xs = self.xs
        if x <= xs[0]:
            return self.ys[0] + self.slopes[0] * (x - xs[0])
        if x >= xs[-1]:
            return self.ys[-1] + self.slopes[-1] * (x - xs[-1])
        k = bisect.bisect_right(xs, x) - 1
        h = xs[k + 1] - xs[k]
        s = (x - xs[k]) / h
        s2 = s * s
        s3 = s2 * s
        return ((2 * s3 - 3 * s2 + 1) * self.ys[k] + (s3 - 2 * s2 + s) * h * self.slopes[k]
                + (-2 * s3 + 3 * s2) * self.ys[k + 1] + (s3 - s2) * h * self.slopes[k + 1])

    def slope(self, x, step=1e-4):
        return (self(x + step) - self(x - step)) / (2 * step)


class Table:
    """Piecewise-linear current against vcp, zero outside the table."""

    def __init__(self, xs, ys):
        self.xs = [float(x) for x in xs]
        self.ys = [float(y) for y in ys]

    def __call__(self, x):
        xs = self.xs
        if x <= xs[0]:
            return self.ys[0]
        if x >= xs[-1]:
            return self.ys[-1]
        k = bisect.bisect_right(xs, x) - 1
        share = (x - xs[k]) / (xs[k + 1] - xs[k])
        return self.ys[k] + share * (self.ys[k + 1] - self.ys[k])


# FILTER MODES

class Mode:
    """Filter state [C1 top, vcp, vtune] in the eigenbasis of one switch setting.

    An RC network's state matrix has real eigenvalues, so each piece with a constant pump
    current and force voltage is a sum of exponentials and one ramp, integrated exactly.
    """

    def __init__(self, a, current_input, force_input):
        eigenvalues, vectors = np.linalg.eig(a)
        if np.max(np.abs(eigenvalues.imag)) > 0 or np.max(np.abs(vectors.imag)) > 0:
            raise FitError("filter matrix has complex modes")
        self.rates = eigenvalues.real.tolist()
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.current_input = (self.inverse @ current_input).tolist()
        self.force_input = (self.inverse @ force_input).tolist()
        self.tune_row = self.vectors[2].tolist()

    def to_modes(self, state):
        return (self.inverse @ np.asarray(state)).tolist()

    def to_state(self, modes):
        return (self.vectors @ np.asarray(modes)).tolist()

    def drive(self, current, force_voltage):
        return [c * current + f * force_voltage for c, f in zip(self.current_input, self.force_input)]

    @staticmethod
    def _ramp(rate, duration):
        product = rate * duration
        if abs(product) < 1e-9:
            return duration * (1 + product / 2)
        return math.expm1(product) / rate

    def advance(self, modes, drive, duration):
        return [math.exp(rate * duration) * z + self._ramp(rate, duration) * q
                for rate, z, q in zip(self.rates, modes, drive)]

    def tune(self, modes, drive, duration):
        total = 0.0
        for rate, z, q, weight in zip(self.rates, modes, drive, self.tune_row):
            total += weight * (math.exp(rate * duration) * z + self._ramp(rate, duration) * q)
        return total


# PLANT

class Plant:
    """The analog side, advanced one reference period at a time.

    The controls of a call are the controller's outputs just after the reference edge that
    starts the period, so that edge meets the PFD under the previous call's pfd_hold (the
    hold is released just after a reference edge). cycle() returns the fb_clk rising edges
    in the period, in s from its reference edge. After a call, pulses holds the up and down
    intervals of that period and offset_s the last fb_clk edge less its nearest reference edge.
    """

    def __init__(self, fit, fref):
        if not fref > 0:
            raise ValueError("fref must be positive")
        self.fit = check_fit(fit)
        self.fref = float(fref)
        self.period = 1.0 / self.fref
        self.vdd = self.fit["vdd"]
        self.frequency_scale = 1.0
        self.bands = [Curve(self.fit["vco_vtune"], row) for row in self.fit["vco_hz"]]
        self._pump_tables = {}
        parts = self.fit["filter"]
        a, b = filter_matrices(parts["r1"], parts["c1"], parts["c2"], parts["r3"], parts["c3"])
        self.free = Mode(a, b, np.zeros(3))
        shunted = parts["r1"] * self.fit["shunt_ohm"] / (parts["r1"] + self.fit["shunt_ohm"])
        a_forced, _ = filter_matrices(shunted, parts["c1"], parts["c2"], parts["r3"], parts["c3"])
        a_forced[1, 1] -= 1 / (self.fit["force_ohm"] * parts["c2"])
        self.forced = Mode(a_forced, b, np.array([0.0, 1 / (self.fit["force_ohm"] * parts["c2"]), 0.0]))
        self.reset()

    def reset(self):
        """Filter at mid-window, divider at zero, PFD cleared and held."""
        self.state = [self.vdd / 2] * 3
        self.phase = 0.0
        self.time = 0.0
        self.up = False
        self.down = False
        self.reset_end = None
        self.hold = True
        self.pending = []
        self.band = 0
        self.vco_on = False
        self.last_reference = None
        self.offset_s = None
        self.pulses = {"up": [], "down": []}

    # BLOCK CURVES

    @property
    def vtune(self):
        return self.state[2]

    @property
    def vcp(self):
        return self.state[1]

    def oscillator_hz(self, band, vtune):
        return max(self.bands[band](vtune), 0.0) * self.frequency_scale

    @property
    def frequency_hz(self):
        return self.oscillator_hz(self.band, self.vtune) if self.vco_on else 0.0

    def kvco(self, band, vtune):
        return self.bands[band].slope(vtune) * self.frequency_scale

    def pump_tables(self, code):
        if code not in self._pump_tables:
            codes = self.fit["pump_codes"]
            rows = []
            for table in (self.fit["pump_up_a"], self.fit["pump_down_a"]):
                if codes.size == 1:
                    row = table[0] * (16 + code) / (16 + codes[0])
                else:
                    k = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
                    share = (code - codes[k]) / (codes[k + 1] - codes[k])
                    row = table[k] + share * (table[k + 1] - table[k])
                rows.append(Table(self.fit["pump_vtune"], np.maximum(row, 0.0)))
            self._pump_tables[code] = tuple(rows)
        return self._pump_tables[code]

    def pump_current(self, code, vcp, up=True, down=True):
        up_table, down_table = self.pump_tables(code)
        return (up_table(vcp) if up else 0.0) - (down_table(vcp) if down else 0.0)

    # PFD

    def _edge(self, flag, when):
        # A flop held in its reset pulse misses the edge, as the dynamic flops do.
        if self.hold or self.reset_end is not None:
            return
        setattr(self, flag, True)
        if self.up and self.down:
            if self.fit["reset_s"] > 0:
                self.reset_end = when + self.fit["reset_s"]
            else:
                self.up = self.down = False

    # PERIOD

    def _controls(self, controls):
        missing = [key for key in CONTROL_KEYS if key not in controls]
        if missing:
            raise KeyError("controls lack " + ", ".join(missing))
        values = {key: int(controls[key]) for key in CONTROL_KEYS}
        if not 0 <= values["band"] <= 15:
            raise ValueError("band is a 4-bit code")
        if not 0 <= values["trim"] <= 63:
            raise ValueError("trim is a 6-bit code")
        if values["tap"] not in (0, 1, 2) or not 0 <= values["code"] <= 31:
            raise ValueError("tap is 0, 1 or 2 and code is 5 bits")
        return values

    def force_voltage(self, values):
        if values["tap"]:
            return tap_voltage(values["tap"], self.vdd)
        return ladder_voltage(values["code"], self.vdd)

    def _spans(self, mode, modes, drive, duration):
        """Integral polynomials of the oscillator's cycles over a piece, one a span."""
        count = max(1, int(math.ceil(duration / QUADRATURE_SPAN)))
        width = duration / count
        band = self.bands[self.band]
        scale = self.frequency_scale
        spans = []
        for j in range(count):
            left = j * width
            values = [max(band(mode.tune(modes, drive, left + node * width)), 0.0) * scale * width
                      for node in GAUSS_NODES]
            coefficients = [sum(weight * value for weight, value in zip(row, values)) for row in INTEGRAL]
            spans.append((left, width, coefficients))
        return spans

    @staticmethod
    def _cycles(coefficients, share):
        total = 0.0
        for coefficient in reversed(coefficients):
            total = (total + coefficient) * share
        return total

    @staticmethod
    def _rate(coefficients, share):
        total = 0.0
        for power in range(len(coefficients) - 1, -1, -1):
            total = total * share + (power + 1) * coefficients[power]
        return total

    def _gain(self, spans, begin, end):
        """Oscillator cycles between two times of the piece."""
        total = 0.0
        for left, width, coefficients in spans:
            low = min(max((begin - left) / width, 0.0), 1.0)
            high = min(max((end - left) / width, 0.0), 1.0)
            if high > low:
                total += self._cycles(coefficients, high) - self._cycles(coefficients, low)
        return total

    def _crossing(self, spans, begin, needed):
        """Time after begin at which the oscillator has run needed more cycles, or None."""
        for left, width, coefficients in spans:
            if left + width <= begin:
                continue
            low = max((begin - left) / width, 0.0)
            base = self._cycles(coefficients, low)
            available = self._cycles(coefficients, 1.0) - base
            if available < needed:
                needed -= available
                continue
            goal = base + needed
            share = low + (1.0 - low) * needed / available if available > 0 else 1.0
            bottom, top = low, 1.0
            for _ in range(50):
                error = self._cycles(coefficients, share) - goal
                if error < 0:
                    bottom = share
                else:
                    top = share
                rate = self._rate(coefficients, share)
                step = share - error / rate if rate > 0 else (bottom + top) / 2
                if not bottom <= step <= top:
                    step = (bottom + top) / 2
                if abs(step - share) * width < 1e-19:
                    share = step
                    break
                share = step
            return left + share * width
        return None

    def _vcp(self, mode, modes):
        return sum(weight * z for weight, z in zip(mode.vectors[1].tolist(), modes))

    def _note(self, flag, begin, end):
        """Pulses of up and down, in s from the period's start, merged where they touch."""
        intervals = self.pulses[flag]
        begin -= self.time
        end -= self.time
        if intervals and abs(intervals[-1][1] - begin) < 1e-18:
            intervals[-1] = (intervals[-1][0], end)
        else:
            intervals.append((begin, end))

    def cycle(self, controls, reference_edge=True):
        values = self._controls(controls)
        start = self.time
        stop = start + self.period
        self.pulses = {"up": [], "down": []}
        edges = []

        if reference_edge:
            self.last_reference = start
            self._edge("up", start)
        self.hold = bool(values["pfd_hold"])
        if self.hold:
            self.up = self.down = False
            self.reset_end = None
        self.band = values["band"]
        self.vco_on = bool(values["vco_en"])
        pump_on = bool(values["cp_en"])
        delay = self.fit["divider_delay_s"]
        mode = self.forced if values["force"] else self.free
        force_voltage = self.force_voltage(values) if values["force"] else 0.0
        modes = mode.to_modes(self.state)
        now = start

        while now < stop:
            end = stop
            if self.reset_end is not None:
                end = min(end, max(self.reset_end, now))
            if self.pending:
                end = min(end, max(self.pending[0], now))
            current = 0.0
            if self.up or self.down:
                if pump_on:
                    current = self.pump_current(values["trim"], self._vcp(mode, modes), self.up, self.down)
                end = min(end, now + PUMP_PIECE)
            drive = mode.drive(current, force_voltage)
            duration = end - now

            # oscillator edges inside the piece
            if self.vco_on and duration > 0:
                spans = self._spans(mode, modes, drive, duration)
                begin = 0.0
                needed = DIVISION - self.phase
                while True:
                    crossing = self._crossing(spans, begin, needed)
                    if crossing is None:
                        self.phase = DIVISION - needed + self._gain(spans, begin, duration)
                        break
                    edge = now + crossing + delay
                    bisect.insort(self.pending, edge)
                    if edge < end:
                        end = edge
                        duration = end - now
                        self.phase = self._gain(spans, crossing, duration)
                        break
                    begin = crossing
                    needed = DIVISION

            if duration > 0:
                modes = mode.advance(modes, drive, duration)
                if self.up:
                    self._note("up", now, end)
                if self.down:
                    self._note("down", now, end)
            now = end

            # events at the end of the piece
            if self.reset_end is not None and now >= self.reset_end:
                self.reset_end = None
                self.up = self.down = False
            while self.pending and self.pending[0] <= now and now < stop:
                edge = self.pending.pop(0)
                edges.append(edge - start)
                self._edge("down", edge)
                if self.last_reference is not None:
                    offset = edge - self.last_reference
                    self.offset_s = offset - self.period if offset > self.period / 2 else offset

        self.state = mode.to_state(modes)
        self.time = stop
        return edges


# TYPICAL FIT

def typical_fit():
    """A tt fit from the first loop's oscillator figures, the pump law and the filter, for tests.

    Band 9 runs at 4.0 GHz at 0.362 V with 3.56 GHz/V between the trim taps, band 0 at
    1.98 GHz at 0.2 V and band 15 at 7.61 GHz at 0.5 V. Segment slopes against the tap
    secant are 1.0, 1.11, 0.89 and 0.65 from 0.2 V to VDD - 0.2 V, as the oscillator bench
    read them, with a 0.4 share in the 0.2 V strips at the rails. 1/f is linear in the band.
    """
    vdd = 0.7
    vtune = [0.0, 0.2, vdd / 3, vdd / 2, 2 * vdd / 3, vdd - 0.2, vdd]
    shares = [0.4, 1.0, 1.11, 0.89, 0.65, 0.4]
    rise = [0.0]
    for share, left, right in zip(shares, vtune[:-1], vtune[1:]):
        rise.append(rise[-1] + share * (right - left))
    rise = np.array(rise)
    rise = rise / (rise[4] - rise[2]) * (vtune[4] - vtune[2])
    shape_at = lambda v: float(np.interp(v, vtune, rise))  # noqa: E731
    # f = F_b (1 + g shape), with g set by 3.56 GHz/V over 4.0 GHz at band 9's lock point
    gain = 3.56e9 / (4.0e9 - 3.56e9 * (shape_at(0.362) - shape_at(vdd / 3)))
    offset = shape_at(vdd / 3)
    profile = lambda v: 1 + gain * (shape_at(v) - offset)  # noqa: E731
    f9 = 4.0e9 / profile(0.362)
    f0 = 1.98e9 / profile(0.2)
    f15 = 7.61e9 / profile(vdd - 0.2)
    # 1/F_b = alpha + beta b through bands 0 and 15, then scaled to put band 9 on 4.0 GHz
    alpha = 1 / f0
    beta = (1 / f15 - 1 / f0) / 15
    scale = f9 * (alpha + 9 * beta)
    vco_hz = [[scale / (alpha + beta * band) * profile(v) for v in vtune] for band in range(16)]

    pump_vtune = [0.0, 0.05, 0.1, 0.15, 0.2, vdd / 3, vdd / 2, 2 * vdd / 3, vdd - 0.2, vdd - 0.15, vdd - 0.1, vdd - 0.05, vdd]
    compliance = [0.0, 0.55, 0.85, 0.96, 1.0, 1.0, 1.0, 1.0, 1.0, 0.96, 0.85, 0.55, 0.0]
    up_shape = [c if v > 0.3 else 1.0 for v, c in zip(pump_vtune, compliance)]
    down_shape = [c if v < 0.4 else 1.0 for v, c in zip(pump_vtune, compliance)]
    codes = [0, 16, 63]
    return {
        "corner": "tt",
        "vdd": vdd,
        "res_scale": 1.0,
        "cap_scale": 1.0,
        "filter": {"r1": 3.9e3, "c1": 30e-12, "c2": 0.37e-12, "r3": 1.2e3, "c3": 0.9e-12},
        "force_ohm": 150.0,
        "shunt_ohm": 45.0,
        "vco_vtune": vtune,
        "vco_hz": vco_hz,
        "pump_vtune": pump_vtune,
        "pump_codes": codes,
        "pump_up_a": [[(16 + code) * 1.25e-6 * share for share in up_shape] for code in codes],
        "pump_down_a": [[(16 + code) * 1.25e-6 * share for share in down_shape] for code in codes],
        "reset_s": 100e-12,
        "divider_delay_s": 60e-12,
    }
