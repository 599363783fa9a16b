import itertools

import calibration as cal

MIDDLE = "middle"
LOW_TAP = "low tap"
HIGH_TAP = "high tap"


def readings(frequency_hz, fref_hz, cycles):
    """A count window reads the floor of the edge rate times its length, or one more."""
    value = cal.count(frequency_hz, fref_hz, cycles)
    return (value, value + 1)


def outcomes(frequency, fref_hz, trim_target=cal.TRIM_TARGET_RESET, guard=cal.BAND_GUARD_RESET, band=None):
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
                for value in readings(frequency(trial | bit, MIDDLE), fref_hz, cal.SEARCH_CYCLES):
                    step.add(trial | bit if value <= cal.SEARCH_CYCLES else trial)
            searched = step

        accepted = set()
        for trial in searched:
            for high in readings(frequency(trial, HIGH_TAP), fref_hz, cal.BAND_CYCLES):
                if cal.high_side_holds(high, guard):
                    if trial != 0:
                        accepted.add(trial)
                        continue
                    for low in readings(frequency(0, LOW_TAP), fref_hz, cal.BAND_CYCLES):
                        if cal.low_side_holds(low, guard):
                            accepted.add(0)
                        else:
                            results.add((None, None, cal.TARGET_BELOW_BAND_0))
                elif trial == 15:
                    results.add((None, None, cal.TARGET_ABOVE_BAND_15))
                else:
                    for low in readings(frequency(trial + 1, LOW_TAP), fref_hz, cal.BAND_CYCLES):
                        if cal.low_side_holds(low, guard):
                            accepted.add(trial + 1)
                        else:
                            results.add((None, None, cal.TARGET_BETWEEN_BANDS))
    else:
        accepted = {band}

    for chosen in accepted:
        lows = readings(frequency(chosen, LOW_TAP), fref_hz, cal.TRIM_CYCLES)
        highs = readings(frequency(chosen, HIGH_TAP), fref_hz, cal.TRIM_CYCLES)
        for low, high in itertools.product(lows, highs):
            results.add((chosen, *trim_outcome(high - low, trim_target)))
    return results


def trim_outcome(difference, trim_target):
    """Trim code and cal_error bits for a count difference D, by the trim rule."""
    code, in_range = cal.trim_code(difference, trim_target)
    if difference <= 0:
        return 0, cal.TRIM_DIFFERENCE_NOT_POSITIVE
    if not in_range:
        return code, cal.TRIM_OUT_OF_RANGE
    return code, 0


def counts_agree(register_count, frequency_hz, fref_hz, cycles):
    """A count register holds one of the two readings of its window."""
    return register_count in readings(frequency_hz, fref_hz, cycles)


# SELF-TEST

CODE_LOWEST = 0
CODE_HIGHEST = 31
AGREEMENT_SPAN = 24                   # half codes
TEST_CHOPS = (0, 1, 3)                # mon_chop under mon_test: I, qp and qn on both XOR inputs
ENDS, XOR_INPUT, WINDOW, AGREEMENT = (1 << k for k in range(4))


def ladder_search(above):
    """The highest code at which above(code) holds, by the monitor's five-step search from code 16; 0 if none."""
    result = 0
    bit = 16
    code = 16
    while bit:
        if above(code):
            result = code
        bit >>= 1
        code = result | bit
    return result


def self_test(decision):
    """Fault code, search results, chop thresholds and MONITOR by the self-test's rule.

    decision(chop, test, code, swap) is the decision corrected for the swap (1 when the average is
    above vref_mon), with the average settled in that state.
    """
    def decided(chop, test, level, swap):
        value = decision(chop, test, level, swap)
        if value not in (0, 1):
            raise ValueError(f"decision {value!r} in chop state {chop}, mon_test {test}, code {level}, swap {swap}")
        return int(value)

    code = 0
    if any(decided(0, 0, level, swap) != (level == CODE_LOWEST)
           for level in (CODE_LOWEST, CODE_HIGHEST) for swap in (0, 1)):
        code |= ENDS
    if any(decided(chop, 1, CODE_LOWEST, swap) for chop in TEST_CHOPS for swap in (0, 1)):
        code |= XOR_INPUT
    results = []
    thresholds = []
    for chop in range(4):
        pair = [ladder_search(lambda level: decided(chop, 0, level, swap)) for swap in (0, 1)]
        results += pair
        half_codes = pair[0] + pair[1] + 1
        thresholds.append(64 - half_codes if chop & 2 else half_codes)
    if any(not CODE_LOWEST < result < CODE_HIGHEST for result in results):
        code |= WINDOW
    if max(thresholds) - min(thresholds) > AGREEMENT_SPAN:
        code |= AGREEMENT
    reading = min(127, (sum(thresholds) + 1) // 2)
    return {"code": code, "results": results, "thresholds": thresholds, "reading": reading}
