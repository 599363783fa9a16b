import itertools
import math

DIVISION = 16
OUTPUT_RANGE = (3.5e9, 4.5e9)
TRIM_TARGET_RESET = 212
TRIM_TARGET_FREF = 250e6
BAND_GUARD_RESET = 4
CODE_MID = 16
SEARCH_CYCLES = 64
BAND_CYCLES = 256
TRIM_CYCLES = 512
TRIM_CODES = range(64)
COUNT_MAX = 1023
BANDS = range(16)

# Calibration points of the forced filter
MIDDLE = "middle"
LOW_TAP = "low tap"
HIGH_TAP = "high tap"

# CAL_ERROR bits
TARGET_ABOVE_BAND_15 = 1 << 0
TARGET_BELOW_BAND_0 = 1 << 1
TARGET_BETWEEN_BANDS = 1 << 2
TRIM_DIFFERENCE_NOT_POSITIVE = 1 << 3
TRIM_OUT_OF_RANGE = 1 << 4


# LADDER

def ladder_voltage(code, vdd):
    """Fine window voltage, (56 + code)/144 of VDD."""
    if not 0 <= code <= 31:
        raise ValueError(f"ladder code {code} outside 0..31")
    return (56 + code) / 144 * vdd


def tap_voltage(tap, vdd):
    """Force buffer input for trim_tap: 1 is VDD/3, 2 is 2*VDD/3."""
    if tap == 1:
        return vdd / 3
    if tap == 2:
        return 2 * vdd / 3
    raise ValueError(f"trim tap {tap} is not 1 or 2")


# COUNTS

def count(f_out_hz, fref_hz, cycles, phase=0.0):
    """fb_clk rising edges in a window of cycles reference periods.

    phase is the share of an fb_clk period already run when the window opens (0 to 1); at 0
    the count is the floor of the edge rate times the window, which the hardware reads or
    reads one more.
    """
    if f_out_hz < 0 or fref_hz <= 0 or cycles <= 0 or not 0 <= phase < 1:
        raise ValueError("count needs f_out >= 0, fref > 0, cycles > 0 and 0 <= phase < 1")
    return int(math.floor(f_out_hz / DIVISION * cycles / fref_hz + phase))


def trim_target_for(fref_hz):
    """TRIM_TARGET for a reference, round(212 * 250 MHz / fref) with halves rounded up."""
    if not fref_hz > 0:
        raise ValueError("fref must be positive")
    return int(math.floor(TRIM_TARGET_RESET * TRIM_TARGET_FREF / fref_hz + 0.5))


# TRIM RULE

def trim_code(d_count, trim_target=TRIM_TARGET_RESET):
    """The code c in 0..63 that minimises |(16 + c) D - 16 TRIM_TARGET|, the lower on a tie.

    in_range is False when D <= 0, or when the unclamped best code lies outside 0..63, in the
    controller's integer form 159 D < 32 TRIM_TARGET (above 63) or 31 D > 32 TRIM_TARGET (below 0).
    """
    d_count = int(d_count)
    goal = 16 * int(trim_target)
    best = min(TRIM_CODES, key=lambda c: (abs((16 + c) * d_count - goal), c))
    in_range = d_count > 0 and not 159 * d_count < 32 * trim_target and not 31 * d_count > 32 * trim_target
    return best, in_range


# BAND ACCEPTANCE

def low_side_holds(n_low, guard=BAND_GUARD_RESET, cycles=BAND_CYCLES):
    return n_low <= cycles - guard


def high_side_holds(n_high, guard=BAND_GUARD_RESET, cycles=BAND_CYCLES):
    return n_high >= cycles + guard


def accept_band(n_low, n_high, guard=BAND_GUARD_RESET, cycles=BAND_CYCLES):
    """The target lies between the band's counts at VDD/3 and 2*VDD/3, with the guard."""
    return low_side_holds(n_low, guard, cycles) and high_side_holds(n_high, guard, cycles)


def nearer_band(band, n_high, n_low_next, cycles=BAND_CYCLES):
    """Where neither band b nor b + 1 meets the guard, the one whose tap count stands further from the target.

    n_high is band b's count at 2*VDD/3 and n_low_next band b + 1's at VDD/3. Band b wins a tie.
    None when neither count leaves the target strictly between that band's taps.
    """
    above = max(n_high - cycles, 0)
    below = max(cycles - n_low_next, 0)
    if below > above:
        return band + 1
    if above > 0:
        return band
    return None


def accepted_span_hz(low_taps_hz, high_taps_hz, band, guard=BAND_GUARD_RESET, cycles=BAND_CYCLES):
    """Output frequencies that calibration may settle in band, ignoring count rounding.

    low_taps_hz and high_taps_hz are every band's frequencies at VDD/3 and 2*VDD/3. Inside the
    guard on both sides a band is taken directly. Where a neighbour's guarded span does not reach
    this band's, the hand-over is where the two tap counts stand equally far from the target.
    """
    low = low_taps_hz[band] * cycles / (cycles - guard)
    high = high_taps_hz[band] * cycles / (cycles + guard)
    if band > 0:
        below_top = high_taps_hz[band - 1] * cycles / (cycles + guard)
        if below_top < low:
            low = max(min(low, (high_taps_hz[band - 1] + low_taps_hz[band]) / 2), low_taps_hz[band])
    if band < len(low_taps_hz) - 1:
        above_bottom = low_taps_hz[band + 1] * cycles / (cycles - guard)
        if above_bottom > high:
            high = min(max(high, (high_taps_hz[band] + low_taps_hz[band + 1]) / 2), high_taps_hz[band])
    return low, high


# SEQUENCE

def calibrate(frequency, fref_hz, vdd, trim_target=None, guard=BAND_GUARD_RESET):
    """Band search, nearest band and gain trim as the controller runs them.

    frequency(band, vtune) gives the output frequency in Hz with the filter forced to vtune.
    Returns band, trim, the counts, D and the CAL_ERROR bits (0 when calibration succeeds).
    """
    if trim_target is None:
        trim_target = trim_target_for(fref_hz)
    result = {"band": None, "trim": None, "n_low": None, "n_high": None, "d": None, "error": 0, "counts": []}

    def counted(band, vtune, cycles):
        value = min(count(frequency(band, vtune), fref_hz, cycles), COUNT_MAX)
        result["counts"].append((band, round(vtune, 6), cycles, value))
        return value

    # binary search at mid-window
    middle = ladder_voltage(CODE_MID, vdd)
    band = 0
    for bit in (8, 4, 2, 1):
        if counted(band | bit, middle, SEARCH_CYCLES) <= SEARCH_CYCLES:
            band |= bit

    # nearest band
    high_tap = tap_voltage(2, vdd)
    low_tap = tap_voltage(1, vdd)
    n_high = counted(band, high_tap, BAND_CYCLES)
    if high_side_holds(n_high, guard):
        if band == 0 and not low_side_holds(counted(0, low_tap, BAND_CYCLES), guard):
            result["error"] = TARGET_BELOW_BAND_0
            return result
    elif band == 15:
        result["error"] = TARGET_ABOVE_BAND_15
        return result
    else:
        n_low_next = counted(band + 1, low_tap, BAND_CYCLES)
        if low_side_holds(n_low_next, guard):
            band += 1
        else:
            band = nearer_band(band, n_high, n_low_next)
            if band is None:
                result["error"] = TARGET_BETWEEN_BANDS
                return result
    result["band"] = band

    # gain trim
    n_low = counted(band, low_tap, TRIM_CYCLES)
    n_high = counted(band, high_tap, TRIM_CYCLES)
    d = n_high - n_low
    code, in_range = trim_code(d, trim_target)
    result.update(n_low=n_low, n_high=n_high, d=d, trim=code)
    if d <= 0:
        result["error"] = TRIM_DIFFERENCE_NOT_POSITIVE
    elif not in_range:
        result["error"] = TRIM_OUT_OF_RANGE
    return result


# EVERY OUTCOME

def readings(frequency_hz, fref_hz, cycles):
    """A count window reads the floor of the edge rate times its length, or one more."""
    value = count(frequency_hz, fref_hz, cycles)
    return (value, value + 1)


def outcomes(frequency, fref_hz, trim_target=TRIM_TARGET_RESET, guard=BAND_GUARD_RESET, band=None):
    """Every calibration result the controller may reach, each count reading its floor or one more.

    frequency(band, point) is the output frequency with the filter forced to point (MIDDLE,
    LOW_TAP or HIGH_TAP). band, when given, is a manual band that skips the search and the
    nearest-band step. Returns a set of (band, trim, cal_error bits), with band None on a band
    error and trim None where the trim never ran.
    """
    results = set()
    if band is None:
        searched = {0}
        for bit in (8, 4, 2, 1):
            step = set()
            for trial in searched:
                for value in readings(frequency(trial | bit, MIDDLE), fref_hz, SEARCH_CYCLES):
                    step.add(trial | bit if value <= SEARCH_CYCLES else trial)
            searched = step

        accepted = set()
        for trial in searched:
            for high in readings(frequency(trial, HIGH_TAP), fref_hz, BAND_CYCLES):
                if high_side_holds(high, guard):
                    if trial != 0:
                        accepted.add(trial)
                        continue
                    for low in readings(frequency(0, LOW_TAP), fref_hz, BAND_CYCLES):
                        if low_side_holds(low, guard):
                            accepted.add(0)
                        else:
                            results.add((None, None, TARGET_BELOW_BAND_0))
                elif trial == 15:
                    results.add((None, None, TARGET_ABOVE_BAND_15))
                else:
                    for low in readings(frequency(trial + 1, LOW_TAP), fref_hz, BAND_CYCLES):
                        chosen = trial + 1 if low_side_holds(low, guard) else nearer_band(trial, high, low)
                        if chosen is None:
                            results.add((None, None, TARGET_BETWEEN_BANDS))
                        else:
                            accepted.add(chosen)
    else:
        accepted = {band}

    for chosen in accepted:
        lows = readings(frequency(chosen, LOW_TAP), fref_hz, TRIM_CYCLES)
        highs = readings(frequency(chosen, HIGH_TAP), fref_hz, TRIM_CYCLES)
        for low, high in itertools.product(lows, highs):
            results.add((chosen, *trim_outcome(high - low, trim_target)))
    return results


def trim_outcome(difference, trim_target):
    """Trim code and cal_error bits for a count difference D, by the trim rule."""
    code, in_range = trim_code(difference, trim_target)
    if difference <= 0:
        return 0, TRIM_DIFFERENCE_NOT_POSITIVE
    if not in_range:
        return code, TRIM_OUT_OF_RANGE
    return code, 0


def failing_targets(frequency, targets_hz, guard=BAND_GUARD_RESET):
    """The output frequencies of targets_hz at which calibration may end in CAL_ERROR.

    Each target is calibrated at its own reference, target/16, with TRIM_TARGET written for
    that reference, and fails when any reading of the counts leads to an error.
    """
    failing = []
    for target in targets_hz:
        fref = target / DIVISION
        if any(error for _, _, error in outcomes(frequency, fref, trim_target_for(fref), guard)):
            failing.append(target)
    return failing
