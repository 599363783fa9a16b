from calibration import readings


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
