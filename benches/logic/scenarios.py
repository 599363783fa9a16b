import json
import os
import traceback

import cocotb

import calibration as cal
from calibration import HIGH_TAP, LOW_TAP, MIDDLE, outcomes, readings, trim_outcome
from closed_loop import DIVIDER, OPEN_SWITCH_STATES, ClosedLoop, Comparator, UnknownOutput, bench_fit
from expectation import AGREEMENT, ENDS, TEST_CHOPS, WINDOW, XOR_INPUT, self_test
from plant import Plant

FREF = 250e6
LOCK_LIMIT_S = 12e-6
LOCK_LIMIT_CYCLES = 3000              # 12 us at 250 MHz, kept as a count at the other references
SETTLED_S = 5e-12
RESET_CYCLES = 4
SYNCHRONISER_CYCLES = 3
SLIP_FREE = 1024
WINDOWS = 256
REQUALIFY_SPARE = 512
WATCHDOG_FB_CYCLES = 4
HOLD_VTUNE = 1e-3                     # vtune held within 1 mV while the PFD is held
HOLD_SETTLE = 16                      # cycles for the pump's kick on vcp to leave once the PFD is held
MONITOR_TOLERANCE = 2                 # steps of 0.3125 deg
LOSS_MARGIN = 128
PUMP_SETTLE = 8
DRIFT = 0.004
SELF_TEST_LIMIT = 1000                # cycles for a self-test from its launch to its end
XOR_CHECK_CYCLES = 40                 # cycles of one XOR-input step, two decisions in one mon_test state
TEST_SETTLE = 20                      # cycles from a mon_test or test state change to the next decision

# CONTROL bits
START, BAND_MANUAL, TRIM_MANUAL, CODE_MANUAL, MONITOR_START, SELF_TEST_START = 1, 2, 4, 8, 16, 32

# Addresses
CONTROL, BAND_SET, TRIM_SET, CODE_SET, TRIM_TARGET, BAND_GUARD = range(6)
STATUS, CAL_ERROR, BAND, COUNT_LOW, COUNT_HIGH, COUNT_MSB, MONITOR, CODE, TRIM, SELF_TEST = range(6, 16)
RESET_VALUES = {CONTROL: 0x00, BAND_SET: 0x08, TRIM_SET: 0x10, CODE_SET: 0x10, TRIM_TARGET: 212, BAND_GUARD: 4}

# STATUS bits
LOCK, LOSS, CAL_DONE, CAL_ERROR_BIT, MONITOR_VALID, MONITOR_BUSY = (1 << k for k in range(6))

# SELF_TEST bits
FAULT_CODE, TEST_DONE, TEST_PASS, TEST_BUSY = 0x0F, 0x10, 0x20, 0x40

SCENARIOS = []


def scenario(condition):
    def register(function):
        SCENARIOS.append((function.__name__, condition, function))
        return function
    return register


def add(name, condition, function):
    SCENARIOS.append((name, condition, function))


class Miss(Exception):
    pass


# CONTEXT

class Compressed:
    """A band's curve with its vtune span compressed by factor about mid-window."""

    def __init__(self, curve, middle, factor):
        self.curve, self.middle, self.factor = curve, middle, factor

    def __call__(self, vtune):
        return self.curve(self.middle + self.factor * (vtune - self.middle))

    def slope(self, vtune):
        return self.factor * self.curve.slope(self.middle + self.factor * (vtune - self.middle))


def compress_bands(plant, factor):
    if factor != 1.0:
        plant.bands = [Compressed(curve, plant.vdd / 2, factor) for curve in plant.bands]
    return plant


class Curves:
    """Output frequency with the filter forced to a calibration point, from the plant's curves."""

    def __init__(self, plant, scale=1.0, swap_taps=False):
        self.plant = plant
        self.scale = scale
        self.swap_taps = swap_taps
        vdd = plant.vdd
        self.voltage = {MIDDLE: cal.ladder_voltage(cal.CODE_MID, vdd), LOW_TAP: cal.tap_voltage(1, vdd),
                        HIGH_TAP: cal.tap_voltage(2, vdd)}
        if swap_taps:
            self.voltage[LOW_TAP], self.voltage[HIGH_TAP] = self.voltage[HIGH_TAP], self.voltage[LOW_TAP]

    def __call__(self, band, point):
        return self.tuning(band, self.voltage[point])

    def tuning(self, band, vtune):
        return self.scale * self.plant.oscillator_hz(band, vtune)


class Context:
    def __init__(self, dut, fit, fref):
        self.dut = dut
        self.fit = fit
        self.fref = fref
        self.misses = []
        self.loops = []
        self.figures = {}

    def check(self, ok, text):
        if not ok:
            self.misses.append(text)
        return ok

    def require(self, ok, text):
        if not ok:
            raise Miss(text)

    async def loop(self, fref=None, scale=1.0, comparator=None, feedback=True, compress=1.0):
        """A fresh plant and bench around pll_ctrl, reset and released; compress narrows every band's tuning."""
        fref = fref or self.fref
        plant = compress_bands(Plant(self.fit, fref), compress)
        plant.frequency_scale = scale
        loop = ClosedLoop(self.dut, plant, fref, comparator, feedback)
        self.loops.append(loop)
        await loop.start()
        await loop.reset(RESET_CYCLES)
        # The register port ignores writes until the release has passed the reset synchroniser.
        await loop.run(SYNCHRONISER_CYCLES)
        return loop

    def frequency(self, fref=None, scale=1.0, swap_taps=False, compress=1.0):
        return Curves(compress_bands(Plant(self.fit, fref or self.fref), compress), scale, swap_taps)

    def close(self):
        for loop in self.loops:
            loop.stop()
        violations = [text for loop in self.loops for text in loop.violations]
        return violations


# HELPERS

def target(loop):
    return DIVIDER * loop.fref


def since_release(loop):
    return loop.cycle - loop.release_cycle - 1


async def wait_lock(loop, cycles):
    """Periods until lock reads 1, or None."""
    return await loop.run(cycles, until=lambda bench: bench.outputs["lock"] == 1)


async def stays(loop, cycles, name, value):
    """Run cycles periods; the first period at which name differs from value, or None."""
    for _ in range(cycles):
        await loop.period()
        if loop.value(name) != value:
            return loop.cycle
    return None


async def read_counts(loop):
    msb = await loop.read(COUNT_MSB)
    low = await loop.read(COUNT_LOW) | (msb & 3) << 8
    high = await loop.read(COUNT_HIGH) | (msb >> 2 & 3) << 8
    return low, high


async def check_calibration(ctx, loop, frequency, trim_target=cal.TRIM_TARGET_RESET, guard=cal.BAND_GUARD_RESET,
                            band=None, error=None):
    """Band, trim and cal_error against every outcome the plant's counts allow, and the trim rule on the counts."""
    expected = outcomes(frequency, loop.fref, trim_target, guard, band)
    chosen = await loop.read(BAND)
    trim = await loop.read(TRIM)
    cause = await loop.read(CAL_ERROR)
    status = await loop.read(STATUS)
    ctx.figures.update(band=chosen, trim=trim, cal_error=cause)
    band_error = cause & (cal.TARGET_ABOVE_BAND_15 | cal.TARGET_BELOW_BAND_0 | cal.TARGET_BETWEEN_BANDS)
    seen = (None, None, cause) if band_error else (chosen, trim, cause)
    ctx.check(seen in expected, f"calibration gave band {chosen}, trim {trim}, CAL_ERROR {cause:#04x}; "
              f"the plant's counts allow {sorted(expected, key=str)}")
    if band is None and not frequency.swap_taps:
        model = cal.calibrate(frequency.tuning, loop.fref, loop.plant.vdd, trim_target, guard)
        mirrored = (model["band"], model["trim"], model["error"])
        if model["band"] is None:
            mirrored = (None, None, model["error"])
        ctx.figures.update(model_band=model["band"], model_trim=model["trim"])
        ctx.check(mirrored in expected, f"model/calibration.py gives {mirrored}, outside what the counts allow")
    if error is not None:
        ctx.check(cause == error, f"CAL_ERROR {cause:#04x}, {error:#04x} expected")
    ctx.check(bool(status & CAL_ERROR_BIT) == bool(cause),
              f"STATUS.cal_error {bool(status & CAL_ERROR_BIT)} with CAL_ERROR {cause:#04x}")
    if not band_error:
        low, high = await read_counts(loop)
        ctx.figures.update(count_low=low, count_high=high)
        for label, count, point in (("N_low", low, LOW_TAP), ("N_high", high, HIGH_TAP)):
            allowed = readings(frequency(chosen, point), loop.fref, cal.TRIM_CYCLES)
            ctx.check(count in allowed, f"{label} {count} against the plant's {allowed}")
        rule, rule_error = trim_outcome(high - low, trim_target)
        ctx.check(trim == rule and (cause & 0x18) == rule_error,
                  f"trim {trim} with D = {high - low} and TRIM_TARGET {trim_target}; the trim rule gives {rule}")
    return chosen, trim, cause


async def bring_up(ctx, loop, frequency=None, trim_target=cal.TRIM_TARGET_RESET, guard=cal.BAND_GUARD_RESET):
    """Lock from reset release within the limit, settled, with the calibration the counts allow."""
    cycles = await wait_lock(loop, LOCK_LIMIT_CYCLES - since_release(loop))
    ctx.require(cycles is not None, f"no lock within {LOCK_LIMIT_CYCLES} cycles of reset release")
    ctx.check(loop.offset is not None and abs(loop.offset) <= SETTLED_S,
              f"edge offset {loop.offset} s when lock rose")
    if frequency is not None:
        await check_calibration(ctx, loop, frequency, trim_target, guard)
    return cycles


def lock_point_between_taps(ctx, loop, cycles=64):
    """The loop's mean vtune over the last cycles lies between the trim taps."""
    vdd = loop.plant.vdd
    vtune = sum(entry[2] for entry in loop.history[-cycles:]) / cycles
    ctx.figures["vtune"] = vtune
    ctx.check(vdd / 3 <= vtune <= 2 * vdd / 3,
              f"lock point {vtune:.4f} V outside the taps {vdd / 3:.4f} to {2 * vdd / 3:.4f} V")


def follow(loop):
    """The outputs of every period from now on."""
    trace = []
    loop.hooks.append(lambda bench: trace.append(bench.outputs))
    return trace


async def self_test_ended(loop, cycles=SELF_TEST_LIMIT):
    """Periods until a self-test that is running or launching has ended, or None."""
    began = []

    def ended(bench):
        if bench.outputs["mon_en"]:
            began.append(bench.cycle)
        return bool(began) and not bench.outputs["mon_en"]

    return await loop.run(cycles, until=ended)


async def locked(ctx, **arguments):
    """Lock from reset release, and the self-test that follows it ended."""
    loop = await ctx.loop(**arguments)
    await bring_up(ctx, loop)
    ctx.require(await self_test_ended(loop) is not None, f"no self-test ended within {SELF_TEST_LIMIT} cycles of lock")
    return loop


def scale_for(frequency, band, point, ratio, fref):
    """frequency_scale that puts 16 fref at ratio times the band's frequency at point."""
    return DIVIDER * fref / (ratio * frequency(band, point))


# START-UP

@scenario("lock within 12 us of reset release at the reference, the plant's edge offset within 5 ps when lock rises")
async def lock_time_from_reset(ctx):
    loop = await ctx.loop()
    trim_target = cal.trim_target_for(ctx.fref)
    if trim_target != cal.TRIM_TARGET_RESET:
        await loop.write(TRIM_TARGET, trim_target)
    rising = loop.watch("lock")
    # Wait well past the limit, so that a slow lock still gets its time for the model bench.
    limit = int(2 * LOCK_LIMIT_S * ctx.fref)
    cycles = await wait_lock(loop, limit)
    ctx.require(cycles is not None, f"no lock within {2 * LOCK_LIMIT_S * 1e6:g} us of reset release")
    when = next(time for time, value in rising if value == "1")
    lock_us = (when - loop.release_fs) * 1e-9
    settled = loop.offset is not None and abs(loop.offset) <= SETTLED_S
    offset_ps = loop.offset * 1e12 if loop.offset is not None else None
    ctx.figures.update(lock_us=lock_us, offset_ps=offset_ps, settled=settled)
    ctx.check(lock_us <= LOCK_LIMIT_S * 1e6, f"lock after {lock_us:.3f} us")
    ctx.check(settled, f"edge offset {loop.offset} s when lock rose")


@scenario("from reset release: force 1, ladder code 16, tap 0, pfd_hold 1, cp_en 0 and vco_en 0 until vco_en rises "
          "64 to 67 cycles after release (the release synchroniser takes up to 3); the PFD held while forcing")
async def start_up_sequence(ctx):
    loop = await ctx.loop()
    for _ in range(70):
        await loop.period()
        out = loop.outputs
        if out["vco_en"]:
            break
        state = tuple(out[name] for name in ("force", "ladder_code", "trim_tap", "pfd_hold", "cp_en"))
        ctx.check(state == (1, 16, 0, 1, 0),
                  f"cycle {since_release(loop)}: force, code, tap, pfd_hold and cp_en read {state}")
    rise = since_release(loop)
    ctx.figures["vco_en_cycle"] = rise
    ctx.check(64 <= rise <= 67, f"vco_en rose {rise} cycles after release")
    while loop.outputs["force"] and since_release(loop) < LOCK_LIMIT_CYCLES:
        await loop.period()
        ctx.check(loop.outputs["pfd_hold"] == 1 or not loop.outputs["force"], "PFD released while forcing")


@scenario("cp_en rises at least 100 ns before pfd_hold falls; force falls with pfd_hold, within 1 ns after a "
          "reference edge; ladder code 16 and tap 0 for the 32 cycles before the release")
async def loop_release_order(ctx):
    loop = await ctx.loop()
    hold = loop.watch("pfd_hold")
    enable = loop.watch("cp_en")
    force = loop.watch("force")
    released = await loop.run(LOCK_LIMIT_CYCLES, until=lambda bench: bench.outputs["pfd_hold"] == 0)
    ctx.require(released is not None, "pfd_hold never fell")
    hold_fall = [time for time, value in hold if value == "0"][-1]
    enable_rise = [time for time, value in enable if value == "1"]
    force_fall = [time for time, value in force if value == "0"]
    ctx.require(enable_rise and force_fall, "cp_en never rose or force never fell")
    lead_ns = (hold_fall - enable_rise[-1]) * 1e-6
    ctx.figures["cp_en_lead_ns"] = lead_ns
    ctx.check(lead_ns >= 100, f"cp_en rose {lead_ns:.1f} ns before the release")
    ctx.check(force_fall[-1] == hold_fall, "force and pfd_hold fell at different times")
    edge = max(time for time in loop.rise_times if time <= hold_fall)
    ctx.check(0 <= hold_fall - edge < 1_000_000,
              f"pfd_hold fell {(hold_fall - edge) * 1e-6:.3f} ns after the reference edge")
    before = [entry[1] for entry in loop.history[-33:-1]]
    ctx.check(all(out["ladder_code"] == 16 and out["trim_tap"] == 0 for out in before),
              "ladder code or tap not at 16 and 0 during the return to mid-window")


@scenario("every register reads its reset value after reset release; STATUS, CAL_ERROR and the counts read 0, "
          "BAND 8, TRIM 16, CODE 16, SELF_TEST 0")
async def register_reset_values(ctx):
    loop = await ctx.loop()
    expected = dict(RESET_VALUES)
    expected.update({STATUS: 0, CAL_ERROR: 0, BAND: 8, COUNT_LOW: 0, COUNT_HIGH: 0, COUNT_MSB: 0,
                     MONITOR: 0, CODE: 16, TRIM: 16, SELF_TEST: 0})
    for address, value in expected.items():
        seen = await loop.read(address)
        ctx.check(seen == value, f"address {address:#x} reads {seen:#04x}, {value:#04x} expected")


# BAND SEARCH AND NEAREST BAND

def start_band(band):
    async def run(ctx):
        unscaled = ctx.frequency()
        if band < 15:
            middle = (unscaled(band, MIDDLE) * unscaled(band + 1, MIDDLE)) ** 0.5
        else:
            middle = unscaled(band, MIDDLE) * 1.04
        scale = DIVIDER * ctx.fref / middle
        loop = await ctx.loop(scale=scale)
        frequency = ctx.frequency(scale=scale)
        await bring_up(ctx, loop, frequency)
        await loop.run(64)
        lock_point_between_taps(ctx, loop)
        ctx.check(ctx.figures.get("band") == band, f"band {ctx.figures.get('band')} accepted, {band} expected")
    return run


for _band in range(16):
    _where = (f"target between the mid-window frequencies of bands {_band} and {_band + 1}" if _band < 15 else
              "target 4% above band 15's mid-window frequency")
    add(f"start_band_{_band}", _where + f": band {_band} accepted as the counts allow, trim by the rule, lock within "
        "3000 cycles settled, lock point between the taps", start_band(_band))


def placed(name, condition, band, point, ratio, guard=cal.BAND_GUARD_RESET, accepted=None, compress=1.0):
    async def run(ctx):
        unscaled = ctx.frequency(compress=compress)
        scale = scale_for(unscaled, band, point, ratio, ctx.fref)
        frequency = ctx.frequency(scale=scale, compress=compress)
        loop = await ctx.loop(scale=scale, compress=compress)
        if guard != cal.BAND_GUARD_RESET:
            await loop.write(BAND_GUARD, guard)
        await bring_up(ctx, loop, frequency, guard=guard)
        await loop.run(64)
        lock_point_between_taps(ctx, loop)
        if accepted is not None:
            chosen = ctx.figures.get("band")
            ctx.check(chosen == accepted, f"band {chosen} accepted, {accepted} expected")
    add(name, condition + "; band and trim as the counts allow, lock settled, lock point between the taps", run)


placed("band_zero_low_side", "target between band 0's VDD/3 tap and mid-window: band 0 accepted on its low side",
       0, MIDDLE, 0.95, accepted=0)
placed("band_fifteen_high_side", "target between band 15's mid-window and 2*VDD/3 tap: band 15 accepted",
       15, MIDDLE, 1.05, accepted=15)
placed("band_step_low_target", "target 2.5% above band 9's mid-window frequency: band 9 accepted", 9, MIDDLE, 1.025,
       accepted=9)
placed("band_step_high_target", "target 2.5% below band 10's mid-window frequency, high in band 9's search step: "
       "band 9 accepted on its high side", 10, MIDDLE, 0.975, accepted=9)
placed("upper_tap_guard_miss", "BAND_GUARD 12, target 2 counts short of band 9's guarded 2*VDD/3 count: band 9 "
       "refused and band 10 accepted", 9, HIGH_TAP, 256 / (256 + 12 - 2.5), guard=12, accepted=10)
placed("upper_tap_guard_met", "BAND_GUARD 12, target 3 counts inside band 9's guarded 2*VDD/3 count: band 9 accepted",
       9, HIGH_TAP, 256 / (256 + 12 + 3.5), guard=12, accepted=9)
placed("upper_tap_default_guard", "target just under band 9's 2*VDD/3 count (N_high 257 or 258 against 260) at the "
       "default guard, the case of the design review's finding B1: band 10 accepted", 9, HIGH_TAP,
       256 / (256 + 4 - 2.5), accepted=10)
# Tuning compressed to 0.45 of its span leaves bands 9 and 10 overlapping by 2.1% between their
# taps, less than the 3.2% that two guards of 4 counts take, as at ss with the passives at 0.8.
placed("narrow_overlap_lower_band", "tuning compressed to 0.45, target 3.8 counts under band 9's 2*VDD/3 count: band 9 "
       "taken on its guard or as the nearer band", 9, HIGH_TAP, 256 / 259.8, accepted=9, compress=0.45)
placed("narrow_overlap_upper_band", "tuning compressed to 0.45, target 3.8 counts over band 10's VDD/3 count: band 10 "
       "taken on its guard or as the nearer band", 10, LOW_TAP, 256 / 252.2, accepted=10, compress=0.45)
placed("narrow_overlap_middle", "tuning compressed to 0.45, target midway between band 9's 2*VDD/3 and band 10's VDD/3 "
       "counts, where neither meets the guard and either may be the nearer", 9, HIGH_TAP, 256 / 258.7, compress=0.45)
placed("guard_wider_than_the_overlap", "BAND_GUARD 40, target 25 counts under band 9's 2*VDD/3 count and about 11 over "
       "band 10's VDD/3 count: band 9 taken as the nearer band", 9, HIGH_TAP, 256 / 281, guard=40, accepted=9)
placed("target_on_band_9_middle", "target on band 9's mid-window frequency, where the search count reads 64 or 65 "
       "and either outcome is allowed", 9, MIDDLE, 1.0)


# CALIBRATION ERRORS

def failing(name, condition, error, scale_of=None, writes=(), band_set=None, swap_taps=False, compress=1.0):
    async def run(ctx):
        unscaled = ctx.frequency(compress=compress)
        scale = scale_of(unscaled, ctx.fref) if scale_of else 1.0
        frequency = ctx.frequency(scale=scale, swap_taps=swap_taps, compress=compress)
        loop = await ctx.loop(scale=scale, compress=compress)
        loop.swap_taps = swap_taps
        trace = follow(loop)
        trim_target, guard = cal.TRIM_TARGET_RESET, cal.BAND_GUARD_RESET
        for address, value in writes:
            await loop.write(address, value)
            trim_target = value if address == TRIM_TARGET else trim_target
            guard = value if address == BAND_GUARD else guard
        if band_set is not None:
            await loop.write(BAND_SET, band_set)
            await loop.write(CONTROL, BAND_MANUAL | START)
        stopped = await loop.run(LOCK_LIMIT_CYCLES, until=lambda bench: bench.outputs["lock"] == 1)
        ctx.check(stopped is None, "lock asserted")
        await check_calibration(ctx, loop, frequency, trim_target, guard, band=band_set, error=error)
        out = loop.outputs
        ctx.check((out["force"], out["ladder_code"], out["trim_tap"], out["pfd_hold"], out["lock"]) == (1, 16, 0, 1, 0),
                  f"stopped with force {out['force']}, code {out['ladder_code']}, tap {out['trim_tap']}, "
                  f"pfd_hold {out['pfd_hold']}, lock {out['lock']}")
        ctx.check(await stays(loop, 500, "lock", 0) is None, "lock asserted after the error")
        ctx.check(not any(out["mon_en"] for out in trace), "the monitor ran")
        ctx.check(await loop.read(SELF_TEST) == 0, "SELF_TEST not 0")
    add(name, condition + f"; CAL_ERROR {error:#04x}, STATUS.cal_error, stopped with force at code 16 and the PFD "
        "held, lock never asserts and the self-test never runs (mon_en low, SELF_TEST 0)", run)


failing("cal_error_above_band_15", "oscillator scaled so that band 15's 2*VDD/3 tap runs 10% under the target",
        cal.TARGET_ABOVE_BAND_15, lambda f, fref: DIVIDER * fref / f(15, HIGH_TAP) * 0.9)
failing("cal_error_below_band_0", "oscillator scaled so that band 0's VDD/3 tap runs 10% over the target",
        cal.TARGET_BELOW_BAND_0, lambda f, fref: DIVIDER * fref / f(0, LOW_TAP) * 1.1)
failing("cal_error_between_bands", "tuning compressed to 0.25, so that band 9's 2*VDD/3 tap runs 2.2% under band 10's "
        "VDD/3 tap, and the target midway between them", cal.TARGET_BETWEEN_BANDS,
        lambda f, fref: DIVIDER * fref / (f(9, HIGH_TAP) * f(10, LOW_TAP)) ** 0.5, compress=0.25)
failing("cal_error_trim_above_range", "TRIM_TARGET 255 with manual band 0 and the oscillator scaled to 0.7, whose D "
        "of about 45 needs a code beyond 63", cal.TRIM_OUT_OF_RANGE, lambda f, fref: 0.7, writes=[(TRIM_TARGET, 255)],
        band_set=0)
failing("cal_error_trim_below_range", "TRIM_TARGET 30, below code 0 at the plant's D", cal.TRIM_OUT_OF_RANGE,
        writes=[(TRIM_TARGET, 30)])
failing("cal_error_trim_difference", "ladder taps swapped in the analog model, manual band 9: D is negative",
        cal.TRIM_DIFFERENCE_NOT_POSITIVE, band_set=9, swap_taps=True)


@scenario("after cal_error for a target above band 15, the oscillator restored and CONTROL.start written: "
          "CAL_ERROR and STATUS.cal_error clear and lock asserts within 3000 cycles of the write, settled")
async def restart_after_cal_error(ctx):
    unscaled = ctx.frequency()
    loop = await ctx.loop(scale=DIVIDER * ctx.fref / unscaled(15, HIGH_TAP) * 0.9)
    await loop.run(1500)
    ctx.require(await loop.read(CAL_ERROR) == cal.TARGET_ABOVE_BAND_15, "no cal_error before the restart")
    loop.plant.frequency_scale = 1.0
    await loop.write(CONTROL, START)
    cycles = await wait_lock(loop, LOCK_LIMIT_CYCLES)
    ctx.require(cycles is not None, "no lock after the restart")
    ctx.check(abs(loop.offset) <= SETTLED_S, f"edge offset {loop.offset} s when lock rose")
    await check_calibration(ctx, loop, ctx.frequency(), error=0)


# REFERENCE RANGE

def reference_end(fref, write_target):
    async def run(ctx):
        loop = await ctx.loop(fref=fref)
        trim_target = cal.trim_target_for(fref) if write_target else cal.TRIM_TARGET_RESET
        if write_target:
            await loop.write(TRIM_TARGET, trim_target)
        frequency = ctx.frequency(fref=fref)
        await bring_up(ctx, loop, frequency, trim_target)
        ctx.check(await loop.read(TRIM_TARGET) == trim_target, "TRIM_TARGET read-back")
        allowed = {trim for _, trim, error in outcomes(frequency, fref, trim_target) if not error}
        trim, model_trim = ctx.figures.get("trim"), ctx.figures.get("model_trim")
        ctx.check(trim in allowed and model_trim in allowed,
                  f"trim {trim}, model/calibration.py gives {model_trim}, the counts allow {sorted(allowed)}")
        await loop.run(64)
        lock_point_between_taps(ctx, loop)
    return run


add("reference_218_75_mhz", "218.75 MHz reference with TRIM_TARGET = round(212 * 250/218.75) = 242 written after "
    "reset: trim code as model/calibration.py gives for the plant's counts, lock within 3000 cycles settled, lock "
    "point between the taps", reference_end(218.75e6, True))
add("reference_281_25_mhz", "281.25 MHz reference with TRIM_TARGET 188 written after reset: trim code as "
    "model/calibration.py gives, lock within 3000 cycles settled, lock point between the taps",
    reference_end(281.25e6, True))
add("reference_218_75_mhz_reset_target", "218.75 MHz reference at the reset TRIM_TARGET 212: the trim follows the rule "
    "for 212, lock within 3000 cycles", reference_end(218.75e6, False))


# REFERENCE LOSS

def reference_stop(level, stopped_cycles):
    async def run(ctx):
        loop = await locked(ctx)
        await loop.run(100)
        locked_hz = loop.plant.frequency_hz
        lock = loop.watch("lock")
        hold = loop.watch("pfd_hold")
        loop.stop_reference(level)
        excursion = 0.0
        held = []
        for _ in range(stopped_cycles):
            await loop.period()
            excursion = max(excursion, abs(loop.plant.frequency_hz / locked_hz - 1))
            if loop.outputs["pfd_hold"]:
                held.append(loop.plant.vtune)
        ctx.require(len(held) > HOLD_SETTLE, "the PFD was not held while the reference was away")
        moved = max(held[HOLD_SETTLE:]) - min(held[HOLD_SETTLE:])
        ctx.figures.update(held_shift_pct=(loop.plant.frequency_hz / locked_hz - 1) * 100,
                           peak_excursion_pct=excursion * 100, held_vtune_mv=moved * 1e3)
        ctx.check(moved <= HOLD_VTUNE, f"vtune moved {moved * 1e3:.2f} mV while the PFD was held")
        falls = [time for time, value in lock if value == "0"]
        ctx.require(falls, "lock never fell")
        fb_period = DIVIDER / locked_hz
        late = (falls[0] - loop.missing_fs) * 1e-15 / fb_period
        ctx.figures["watchdog_fb_cycles"] = late
        ctx.check(late <= WATCHDOG_FB_CYCLES, f"lock fell {late:.2f} fb_clk cycles after the first missing edge")
        holds = [time for time, value in hold if value == "1"]
        ctx.check(bool(holds) and holds[0] <= falls[0], "pfd_hold not set with the loss")
        out = loop.outputs
        ctx.check((out["lock"], out["loss_of_lock"], out["pfd_hold"]) == (0, 1, 1),
                  f"while stopped: lock {out['lock']}, loss_of_lock {out['loss_of_lock']}, pfd_hold {out['pfd_hold']}")
        status = await loop.read(STATUS)
        ctx.check(status & (LOCK | LOSS) == LOSS, f"STATUS {status:#04x} while stopped")

        loop.restore_reference()
        restored = loop.cycle + (1 if level else 0)
        cycles = await wait_lock(loop, SLIP_FREE + WINDOWS + REQUALIFY_SPARE + 2)
        ctx.require(cycles is not None, "lock did not requalify after the reference returned")
        after = loop.cycle - 1 - restored
        ctx.figures["requalify_cycles"] = after
        ctx.check(after >= SLIP_FREE + WINDOWS, f"lock requalified {after} cycles after the reference returned")
        ctx.check(loop.outputs["loss_of_lock"] == 0, "loss_of_lock still set with lock")
        released = [time for time, value in hold if value == "0"]
        ctx.check(bool(released) and any(0 <= released[-1] - edge < 1_000_000 for edge in loop.rise_times),
                  "pfd_hold not released just after a reference edge")
        ctx.check(abs(loop.offset) <= SETTLED_S, f"edge offset {loop.offset} s when lock requalified")
    return run


add("reference_stopped_high", "reference stuck high for 200 cycles in lock: lock falls within 4 fb_clk cycles of the "
    "first missing edge, loss_of_lock, STATUS.loss_of_lock and pfd_hold set, vtune held within 1 mV from 16 cycles "
    "into the hold; after the reference returns the hold is released after a reference edge and lock requalifies "
    "no sooner than 1024 + 256 cycles, within 512 more, clearing loss_of_lock", reference_stop(1, 200))
add("reference_stopped_low", "as reference_stopped_high with the reference stuck low", reference_stop(0, 200))
add("reference_stopped_long", "as reference_stopped_low with the reference away for 2000 cycles",
    reference_stop(0, 2000))


@scenario("one reference edge missing in lock: lock stays set and loss_of_lock clear over the next 600 cycles")
async def reference_one_edge_missing(ctx):
    loop = await locked(ctx)
    await loop.run(50)
    loop.stop_reference(0)
    await loop.period()
    loop.restore_reference()
    ctx.check(await stays(loop, 600, "lock", 1) is None, "lock fell")
    ctx.check(loop.outputs["loss_of_lock"] == 0, "loss_of_lock set")


@scenario("feedback stopped in lock (divider output stuck low): lock falls within 5 reference cycles (two missing "
          "edges and the count sampler's latency) and loss_of_lock is set")
async def feedback_stopped(ctx):
    loop = await locked(ctx)
    await loop.run(50)
    loop.feedback_running = False
    fell = await loop.run(16, until=lambda bench: bench.outputs["lock"] == 0)
    ctx.figures["loss_cycles"] = fell
    ctx.check(fell is not None and fell <= 5, f"lock fell {fell} cycles after the feedback stopped")
    await loop.run(4)
    ctx.check(loop.outputs["loss_of_lock"] == 1, "loss_of_lock not set")


# RESET

def reset_during(name, condition, at_cycle):
    async def run(ctx):
        loop = await ctx.loop()
        await loop.run(at_cycle)

        def check_reset_state(bench):
            out = bench.outputs
            if bench.inputs["rst_n"].value == 0:
                state = tuple(out[name] for name in ("force", "pfd_hold", "cp_en", "vco_en", "ladder_code", "trim_tap",
                                                     "lock", "loss_of_lock", "mon_en", "mon_test"))
                if state != (1, 1, 0, 0, 16, 0, 0, 0, 0, 0):
                    bench.violation(f"outputs in reset {state}")

        loop.hooks.append(check_reset_state)
        await loop.reset(3)
        cycles = await wait_lock(loop, LOCK_LIMIT_CYCLES)
        ctx.require(cycles is not None, "no lock within 3000 cycles of the second release")
        ctx.check(abs(loop.offset) <= SETTLED_S, f"edge offset {loop.offset} s when lock rose")
        await check_calibration(ctx, loop, ctx.frequency(), error=0)
    add(name, condition + "; during reset the outputs hold their reset values, then lock within 3000 cycles of the "
        "release, settled, with the calibration the counts allow", run)


reset_during("reset_during_band_search", "rst_n low for 3 cycles 300 cycles after release (band search)", 300)
reset_during("reset_during_trim", "rst_n low for 3 cycles 1500 cycles after release (gain trim)", 1500)


@scenario("rst_n low in lock: lock falls within 1 ns of rst_n falling, TRIM_TARGET written before reads 212 again, "
          "and lock returns within 3000 cycles of the release")
async def reset_while_locked(ctx):
    loop = await locked(ctx)
    await loop.write(TRIM_TARGET, 140)
    lock = loop.watch("lock")
    fall = {}

    def assert_reset(when):
        loop.inputs["rst_n"].value = 0
        fall["time"] = when

    await loop.period([(0.4, assert_reset)])
    await loop.period()
    drops = [time for time, value in lock if value == "0"]
    ctx.check(bool(drops) and drops[0] - fall["time"] < 1_000_000, "lock did not fall with rst_n")
    await loop.reset(2)
    ctx.check(await loop.read(TRIM_TARGET) == cal.TRIM_TARGET_RESET, "TRIM_TARGET kept through reset")
    ctx.check(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock after the release")


@scenario("rst_n pulsed low for 0.4 of a period between reference edges during calibration: the controller restarts "
          "(vco_en low at the next edge) and locks within 3000 cycles of the pulse")
async def reset_pulse_between_edges(ctx):
    loop = await ctx.loop()
    await loop.run(700)

    def low(when):
        loop.inputs["rst_n"].value = 0

    def high(when):
        loop.inputs["rst_n"].value = 1
        loop.release_fs = when
        loop.release_cycle = loop.cycle - 1

    await loop.period([(0.3, low), (0.7, high)])
    await loop.period()
    ctx.check(loop.outputs["vco_en"] == 0 and loop.outputs["force"] == 1, "no reset seen after the pulse")
    ctx.check(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock after the pulse")


# SLIPS AND DRIFT

async def open_loop(loop, ratio):
    """Disable the pump in the plant, let the filter even out, then hold the output at ratio times 16 fref."""
    loop.pump_dead = True
    await loop.run(PUMP_SETTLE)
    loop.pin_hz = target(loop) * ratio


def slips(counts, direction):
    async def run(ctx):
        loop = await locked(ctx)
        await loop.run(100)
        await open_loop(loop, 1 + direction * counts / 128)
        limit = 3 * 128 // counts + LOSS_MARGIN
        lost = await loop.run(limit, until=lambda bench: bench.outputs["lock"] == 0)
        ctx.require(lost is not None, f"lock still set {limit} cycles into the slips")
        ctx.figures["loss_cycles"] = lost
        ctx.check(loop.outputs["loss_of_lock"] == 1, "loss_of_lock not set")
        ctx.check(await stays(loop, 1500, "lock", 0) is None, "lock requalified while slipping")
        ctx.check(loop.outputs["loss_of_lock"] == 1, "loss_of_lock cleared while slipping")
    return run


for _counts in (1, 2):
    for _direction, _word in ((-1, "slow"), (1, "fast")):
        add(f"slip_{_counts}_count{'s' if _counts > 1 else ''}_{_word}",
            f"locked loop opened (pump disabled in the plant) with the output {_counts} count"
            f"{'s' if _counts > 1 else ''} a 128-cycle window {_word}: lock lost within "
            f"{3 * 128 // _counts + LOSS_MARGIN} cycles with loss_of_lock set, and not requalified over 1500 more "
            "cycles", slips(_counts, _direction))


@scenario("loop opened with the output 2 counts a window slow until lock is lost, then closed again: lock requalifies "
          "no sooner than 1024 + 256 cycles after closing and within 512 more, clearing loss_of_lock")
async def slip_then_recovery(ctx):
    loop = await locked(ctx)
    await loop.run(100)
    await open_loop(loop, 1 - 2 / 128)
    lost = await loop.run(3 * 64 + LOSS_MARGIN, until=lambda bench: bench.outputs["lock"] == 0)
    ctx.require(lost is not None, "lock not lost")
    loop.pin_hz = None
    loop.pump_dead = False
    loop.plant.frequency_scale = 1.0
    released = loop.cycle
    cycles = await wait_lock(loop, SLIP_FREE + WINDOWS + REQUALIFY_SPARE)
    ctx.require(cycles is not None, "lock did not requalify")
    after = loop.cycle - released
    ctx.figures["requalify_cycles"] = after
    ctx.check(after >= SLIP_FREE + WINDOWS, f"lock requalified {after} cycles after the release")
    ctx.check(loop.outputs["loss_of_lock"] == 0, "loss_of_lock still set")


def drift(direction, from_lock, error=DRIFT):
    async def run(ctx):
        loop = await ctx.loop()
        ratio = 1 + direction * error
        if from_lock:
            await bring_up(ctx, loop)
            await loop.run(50)
            await open_loop(loop, ratio)
            lost = await loop.run(1000, until=lambda bench: bench.outputs["lock"] == 0)
            ctx.require(lost is not None, "lock not lost")
            ctx.check(loop.outputs["loss_of_lock"] == 1, "loss_of_lock not set")
        else:
            released = await loop.run(LOCK_LIMIT_CYCLES,
                                      until=lambda bench: bench.outputs["force"] == 0 and bench.outputs["vco_en"])
            ctx.require(released is not None, "forcing never released")
            await open_loop(loop, ratio)
        stayed = await stays(loop, 4000, "lock", 0)
        ctx.check(stayed is None, f"lock asserted {stayed and stayed - loop.release_cycle} cycles after reset release")
        if from_lock:
            ctx.check(loop.outputs["loss_of_lock"] == 1, "loss_of_lock cleared")
    return run


add("drift_out_of_range", "loop drifted out of range at 0.4% low from the release of forcing (pump disabled in the "
    "plant, output held 0.4% under 16 fref): lock never asserts over 4000 cycles", drift(-1, False))
add("drift_out_of_range_high_from_release", "as drift_out_of_range with the output 0.4% high: lock never asserts "
    "over 4000 cycles", drift(1, False))
add("drift_small_error_high_from_release", "as drift_out_of_range with the output 0.25% high, a count error of a "
    "third of a count a window: lock never asserts over 4000 cycles", drift(1, False, 0.0025))
for _direction, _word in ((1, "high"), (-1, "low")):
    add(f"drift_0.1_percent_{_word}_from_release", f"as drift_out_of_range with the output 0.1% {_word}, an edge offset "
        "walking 4 ps a cycle: lock never asserts over 4000 cycles", drift(_direction, False, 0.001))
add("drift_out_of_range_after_lock", "locked loop opened with the output 0.4% low: lock lost within 1000 cycles with "
    "loss_of_lock set, and neither lock asserts nor loss_of_lock clears over 4000 more cycles", drift(-1, True))
add("drift_out_of_range_high", "as drift_out_of_range_after_lock at 0.4% high", drift(1, True))


@scenario("locked loop left alone for 4000 cycles: lock stays set, loss_of_lock clear, edge offset within 5 ps at "
          "the end")
async def lock_held(ctx):
    loop = await locked(ctx)
    ctx.check(await stays(loop, 4000, "lock", 1) is None, "lock fell")
    ctx.check(loop.outputs["loss_of_lock"] == 0, "loss_of_lock set")
    ctx.check(abs(loop.offset) <= SETTLED_S, f"edge offset {loop.offset} s")


def detector_offset(fraction, expect_lock):
    async def run(ctx):
        loop = await ctx.loop()
        loop.detector_delay_s = fraction / loop.fref
        cycles = await wait_lock(loop, LOCK_LIMIT_CYCLES + (0 if expect_lock else 1000))
        if expect_lock:
            ctx.check(cycles is not None, "no lock")
        else:
            ctx.check(cycles is None, "lock asserted")
    return run


add("phase_offset_outside_window", "the PFD's down pulse seen by the lock detector 1/8 of a cycle late (the loop "
    "itself locks): the phase window misses at every edge and lock never asserts over 4000 cycles",
    detector_offset(1 / 8, False))
add("phase_offset_inside_window", "the down pulse 1/40 of a cycle late, inside the 1/16 window: lock asserts "
    "within 3000 cycles", detector_offset(1 / 40, True))


# REGISTERS

@scenario("in lock, BAND_SET, TRIM_SET, CODE_SET, TRIM_TARGET and BAND_GUARD written with 0xF3, 0xFB, 0xE7, 0x5A and "
          "0x09 read back their widths' worth (0x03, 0x3B, 0x07, 0x5A, 0x09); CONTROL 0x0E reads 0x0E; band, trim, "
          "force and lock unchanged")
async def register_read_back(ctx):
    loop = await locked(ctx)
    before = dict(loop.outputs)
    writes = [(BAND_SET, 0xF3, 0x03), (TRIM_SET, 0xFB, 0x3B), (CODE_SET, 0xE7, 0x07), (TRIM_TARGET, 0x5A, 0x5A),
              (BAND_GUARD, 0x09, 0x09)]
    for address, data, _ in writes:
        await loop.write(address, data)
    for address, _, value in writes:
        seen = await loop.read(address)
        ctx.check(seen == value, f"address {address:#x} reads {seen:#04x}, {value:#04x} expected")
    for name in ("band", "cp_trim", "force", "lock", "ladder_code"):
        ctx.check(loop.outputs[name] == before[name], f"{name} changed from {before[name]} to {loop.outputs[name]}")
    await loop.write(CONTROL, 0x0E)
    seen = await loop.read(CONTROL)
    ctx.check(seen == 0x0E, f"CONTROL reads {seen:#04x} after 0x0E")


@scenario("SELF_TEST reads done and pass (0x30) in lock after the self-test, also after 0xFF is written to it; no "
          "self-test starts and lock is unchanged")
async def register_self_test_read_only(ctx):
    loop = await locked(ctx)
    ctx.check(await loop.read(SELF_TEST) == TEST_DONE | TEST_PASS, "SELF_TEST not 0x30 after the self-test")
    await loop.write(SELF_TEST, 0xFF)
    ctx.check(await stays(loop, 50, "mon_en", 0) is None, "a reading started")
    seen = await loop.read(SELF_TEST)
    ctx.check(seen == TEST_DONE | TEST_PASS, f"SELF_TEST reads {seen:#04x} after 0xFF")
    ctx.check(loop.outputs["lock"] == 1, "lock fell")


@scenario("in lock, 0xFF written to every read-only address (0x6 to 0xF): every register reads as before, the "
          "outputs are unchanged and lock stays")
async def register_read_only_writes(ctx):
    loop = await locked(ctx)
    before = {address: await loop.read(address) for address in range(16)}
    outputs = dict(loop.outputs)
    for address in range(STATUS, SELF_TEST + 1):
        await loop.write(address, 0xFF)
    for address in range(16):
        seen = await loop.read(address)
        ctx.check(seen == before[address], f"address {address:#x} reads {seen:#04x}, was {before[address]:#04x}")
    for name in ("band", "cp_trim", "force", "pfd_hold", "lock", "loss_of_lock", "ladder_code", "mon_en", "mon_test"):
        ctx.check(loop.outputs[name] == outputs[name], f"{name} changed")


@scenario("in lock after the self-test: STATUS reads lock, cal_done and monitor_valid (0x15), BAND and TRIM match "
          "the band and cp_trim outputs, CODE matches ladder_code, and the counts and trim follow the plant and the "
          "trim rule")
async def register_status_and_counts(ctx):
    loop = await locked(ctx)
    status = await loop.read(STATUS)
    ctx.check(status == LOCK | CAL_DONE | MONITOR_VALID, f"STATUS {status:#04x}")
    band = await loop.read(BAND)
    ctx.check(band == loop.outputs["band"], f"BAND {band} against band {loop.outputs['band']}")
    trim = await loop.read(TRIM)
    ctx.check(trim == loop.outputs["cp_trim"], f"TRIM {trim} against cp_trim {loop.outputs['cp_trim']}")
    code = await loop.read(CODE)
    ctx.check(code == loop.outputs["ladder_code"], f"CODE {code} against ladder_code {loop.outputs['ladder_code']}")
    await check_calibration(ctx, loop, ctx.frequency(), error=0)


@scenario("CONTROL.start with monitor_start and self_test_start in lock: CONTROL reads back 0 in bits 0, 4 and 5, "
          "calibration reruns (force 1 within 2 cycles), no reading starts before the release, and lock returns")
async def control_pulse_bits(ctx):
    loop = await locked(ctx)
    await loop.write(CONTROL, START | MONITOR_START | SELF_TEST_START)
    await loop.run(2)
    ctx.check(loop.outputs["force"] == 1, "force not set after the start")
    ctx.check(loop.outputs["mon_en"] == 0, "a reading started with the restart")
    seen = await loop.read(CONTROL)
    ctx.check(seen & (START | MONITOR_START | SELF_TEST_START) == 0, f"CONTROL reads {seen:#04x}")
    ctx.check(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock after the restart")


@scenario("BAND_SET 9 with CONTROL band_manual and start in lock: band stays 9 from the write on, no band search, "
          "trim by the rule, lock within 3000 cycles of the write")
async def manual_band(ctx):
    loop = await locked(ctx)
    await loop.write(BAND_SET, 9)
    await loop.write(CONTROL, BAND_MANUAL | START)
    bands = set()
    loop.hooks.append(lambda bench: bands.add(bench.outputs["band"]))
    ctx.require(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock")
    ctx.check(bands == {9}, f"band took {sorted(bands)}")
    await check_calibration(ctx, loop, ctx.frequency(), band=9, error=0)


@scenario("BAND_SET 2 with band_manual and start: a band far below the target; band stays 2 and lock never asserts "
          "over 4000 cycles")
async def manual_band_wrong(ctx):
    loop = await ctx.loop()
    await loop.write(BAND_SET, 2)
    await loop.write(CONTROL, BAND_MANUAL | START)
    bands = set()
    loop.hooks.append(lambda bench: bands.add(bench.outputs["band"]))
    ctx.check(await stays(loop, 4000, "lock", 0) is None, "lock asserted")
    ctx.check(bands == {2}, f"band took {sorted(bands)}")


@scenario("TRIM_SET 33 (the sixth bit and the first) with trim_manual and start in lock: cp_trim 33 and TRIM 33 "
          "after calibration, lock within 3000 cycles of the write")
async def manual_trim(ctx):
    loop = await locked(ctx)
    await loop.write(TRIM_SET, 33)
    await loop.write(CONTROL, TRIM_MANUAL | START)
    ctx.require(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock")
    ctx.check(loop.outputs["cp_trim"] == 33, f"cp_trim {loop.outputs['cp_trim']}")
    ctx.check(await loop.read(TRIM) == 33, "TRIM register")


@scenario("CODE_SET 20 then CONTROL code_manual in lock: within 4 cycles force 1, pfd_hold 1, tap 0, ladder code 20 "
          "and lock low; vtune within 2 mV of the code's voltage 16 cycles later; CODE_SET 10 is followed the same "
          "way; code_manual cleared: lock returns within 800 cycles")
async def manual_code(ctx):
    loop = await locked(ctx)
    vdd = loop.plant.vdd
    for code in (20, 10):
        await loop.write(CODE_SET, code)
        if code == 20:
            await loop.write(CONTROL, CODE_MANUAL)
        await loop.run(4)
        out = loop.outputs
        state = tuple(out[name] for name in ("force", "pfd_hold", "trim_tap", "ladder_code", "lock"))
        ctx.check(state == (1, 1, 0, code, 0), f"code {code}: force, pfd_hold, tap, ladder code and lock read {state}")
        await loop.run(16)
        ctx.check(abs(loop.plant.vtune - cal.ladder_voltage(code, vdd)) <= 2e-3,
                  f"vtune {loop.plant.vtune:.4f} V at code {code}")
        ctx.check(await loop.read(CODE) == code, "CODE register")
    await loop.write(CONTROL, 0)
    ctx.check(await wait_lock(loop, 800) is not None, "no lock after code_manual was cleared")


@scenario("TRIM_TARGET 190 written in lock: cp_trim and lock unchanged over 300 cycles; after CONTROL.start the trim "
          "follows the rule for 190 and lock returns")
async def trim_target_in_lock(ctx):
    loop = await locked(ctx)
    trim = loop.outputs["cp_trim"]
    await loop.write(TRIM_TARGET, 190)
    ctx.check(await stays(loop, 300, "cp_trim", trim) is None, "cp_trim changed without a restart")
    ctx.check(loop.outputs["lock"] == 1, "lock fell")
    await loop.write(CONTROL, START)
    ctx.require(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock after the restart")
    await check_calibration(ctx, loop, ctx.frequency(), trim_target=190, error=0)


@scenario("CONTROL.start in lock: lock falls within 2 cycles, loss_of_lock stays clear, forcing returns and lock "
          "reasserts within 3000 cycles of the write, settled")
async def restart_in_lock(ctx):
    loop = await locked(ctx)
    await loop.write(CONTROL, START)
    await loop.run(2)
    ctx.check(loop.outputs["lock"] == 0 and loop.outputs["force"] == 1, "lock or force unchanged after the start")
    ctx.check(loop.outputs["loss_of_lock"] == 0, "loss_of_lock set by a restart")
    ctx.require(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock after the restart")
    ctx.check(abs(loop.offset) <= SETTLED_S, f"edge offset {loop.offset} s when lock rose")


@scenario("CONTROL.start 500 cycles into calibration: the sequence starts over (vco_en low) and locks within 3000 "
          "cycles of the write with the calibration the counts allow")
async def restart_during_calibration(ctx):
    loop = await ctx.loop()
    await loop.run(500)
    await loop.write(CONTROL, START)
    await loop.run(2)
    ctx.check(loop.outputs["vco_en"] == 0, "vco_en still set after the restart")
    ctx.require(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock after the restart")
    await check_calibration(ctx, loop, ctx.frequency(), error=0)


# MONITOR

def monitor(phase_deg, offset_codes, port_skew_deg=0.4, residual_deg=0.3):
    async def run(ctx):
        comparator = Comparator(phase_deg, offset_codes, port_skew_deg, residual_deg)
        loop = await locked(ctx, comparator=comparator)
        chops = []
        loop.hooks.append(lambda bench: chops.append((bench.cycle, bench.outputs)))
        await loop.write(CONTROL, MONITOR_START)
        ctx.check(await loop.read(STATUS) & MONITOR_BUSY, "monitor_busy not set")
        done = await loop.run(3000, until=lambda bench: bench.outputs["mon_en"] == 0)
        ctx.require(done is not None, "monitor still running after 3000 cycles")
        status = await loop.read(STATUS)
        ctx.check(status & MONITOR_VALID and not status & MONITOR_BUSY, f"STATUS {status:#04x} after the reading")
        reading = await loop.read(MONITOR)
        expected = Comparator.expected_reading(phase_deg)
        ctx.figures.update(reading=reading, expected=expected)
        ctx.check(abs(reading - expected) <= MONITOR_TOLERANCE, f"MONITOR {reading}, {expected:.2f} expected")
        running = [out for _, out in chops if out["mon_en"]]
        ctx.check(all(out["lock"] and not out["force"] and out["trim_tap"] == 0 for _, out in chops),
                  "lock fell or forcing or a tap was set during the reading")
        ctx.check({out["mon_chop"] for out in running} == {0, 1, 2, 3}, "not every chop state visited")
    return run


for _phase in (80.0, 85.0, 88.0, 90.0, 92.0, 95.0, 100.0):
    add(f"monitor_{_phase:g}_deg", f"monitor reading in lock at I-to-Q {_phase:g} deg with a comparator offset of 2.6 "
        "codes, an XOR port skew of 0.4 deg and a residual of 0.3 deg: MONITOR within 2 steps of "
        f"{Comparator.expected_reading(_phase):g}, monitor_valid set and busy clear after, lock held throughout",
        monitor(_phase, 2.6))
add("monitor_large_offset", "monitor at 93 deg with a comparator offset of +8 codes: MONITOR within 2 steps of 73.6",
    monitor(93.0, 8.0))
add("monitor_negative_offset", "monitor at 87 deg with a comparator offset of -5.3 codes: MONITOR within 2 steps of "
    "54.4", monitor(87.0, -5.3))


@scenario("during a monitor reading: mon_clk is ref_clk / 8, and every chop change is followed by at least 16 "
          "reference cycles before the ladder code first moves")
async def monitor_timing(ctx):
    loop = await locked(ctx, comparator=Comparator(91.0, 1.0))
    await loop.write(CONTROL, MONITOR_START)
    start = len(loop.history)
    ended = await loop.run(3000, until=lambda bench: bench.outputs["mon_en"] == 0)
    ctx.require(ended is not None, "monitor never ended")
    trace = [entry[1] for entry in loop.history[start:]]
    rises = [k for k in range(1, len(trace)) if trace[k]["mon_clk"] and not trace[k - 1]["mon_clk"]]
    spacing = {b - a for a, b in zip(rises, rises[1:])}
    ctx.check(spacing == {8}, f"mon_clk rising edges {sorted(spacing)} cycles apart")
    changes = [k for k in range(1, len(trace))
               if trace[k]["mon_chop"] != trace[k - 1]["mon_chop"] and trace[k]["mon_en"]]
    for change in changes:
        moves = [k for k in range(change + 1, len(trace)) if trace[k]["ladder_code"] != trace[k - 1]["ladder_code"]]
        decisions = [k for k in rises if change < k < (moves[0] if moves else len(trace))]
        settled = decisions[-1] - change if decisions else None
        ctx.check(settled is not None and settled >= 16,
                  f"chop change at {change}: the decision before the code moved came {settled} cycles after it")


# SELF-TEST

def check_mon_test(ctx, trace):
    """mon_test only in the XOR-input steps, I, qp and qn in turn with both swap states each, and every change
    of mon_test or of the test state settled before the next decision."""
    testing = [out for out in trace if out["mon_test"]]
    ctx.figures["mon_test_cycles"] = len(testing)
    ctx.check(len(testing) == len(TEST_CHOPS) * XOR_CHECK_CYCLES, f"mon_test high for {len(testing)} cycles")
    ctx.check(all(out["mon_en"] and out["ladder_code"] == 0 for out in testing),
              "mon_test high off code 0 or with the monitor disabled")
    steps = []
    for out in testing:
        if not steps or steps[-1][0] != out["mon_chop"]:
            steps.append((out["mon_chop"], set()))
        steps[-1][1].add(out["mon_swap"])
    ctx.check(steps == [(chop, {0, 1}) for chop in TEST_CHOPS],
              f"mon_test steps {[(chop, sorted(swaps)) for chop, swaps in steps]}, mon_chop {list(TEST_CHOPS)} in turn "
              "with both swap states expected")
    rises = [k for k in range(1, len(trace)) if trace[k]["mon_clk"] and not trace[k - 1]["mon_clk"]]
    changes = [k for k in range(1, len(trace))
               if trace[k]["mon_test"] != trace[k - 1]["mon_test"]
               or (trace[k]["mon_test"] and trace[k]["mon_chop"] != trace[k - 1]["mon_chop"])]
    ctx.check(len(changes) == len(TEST_CHOPS) + 1, f"mon_test or the test state changed {len(changes)} times")
    for change in changes:
        moves = [k for k in range(change + 1, len(trace))
                 if (trace[k]["ladder_code"], trace[k]["mon_swap"]) != (trace[k - 1]["ladder_code"],
                                                                         trace[k - 1]["mon_swap"])]
        decisions = [k for k in rises if change < k < (moves[0] if moves else len(trace))]
        settled = decisions[-1] - change if decisions else None
        ctx.check(settled is not None and settled >= TEST_SETTLE,
                  f"test change at {change}: the decision before the next move came {settled} cycles after it")


async def judge(ctx, loop, comparator, trace, faults):
    """SELF_TEST, MONITOR and STATUS after a self-test against the rule on the comparator model.

    faults holds the fault code bits that the case must set; 0 means the self-test must pass.
    """
    rule = self_test(comparator.corrected)
    value = await loop.read(SELF_TEST)
    code = value & FAULT_CODE
    reading = await loop.read(MONITOR)
    status = await loop.read(STATUS)
    span = max(rule["thresholds"]) - min(rule["thresholds"])
    ctx.figures.update(self_test=value, expected_code=rule["code"], thresholds=rule["thresholds"], span=span,
                       reading=reading, self_test_cycles=sum(1 for out in trace if out["mon_en"]))
    ctx.check(code == rule["code"], f"fault code {code:#x}, the rule gives {rule['code']:#x} for search results "
              f"{rule['results']} and thresholds {rule['thresholds']}")
    ctx.check(code & faults == faults, f"fault code {code:#x} lacks bits {faults:#x}")
    flags = TEST_DONE | (0 if faults else TEST_PASS)
    ctx.check(value & ~FAULT_CODE == flags, f"SELF_TEST {value:#04x}: done, pass and busy should read {flags:#04x}")
    ctx.check(abs(reading - rule["reading"]) <= MONITOR_TOLERANCE,
              f"MONITOR {reading} after the self-test, {rule['reading']} from its thresholds")
    ctx.check(status & (MONITOR_VALID | MONITOR_BUSY) == MONITOR_VALID, f"STATUS {status:#04x} after the self-test")
    ctx.check(all(out["lock"] and not out["force"] for out in trace), "lock fell or forcing returned")
    check_mon_test(ctx, trace)


def after_calibration(arguments, faults):
    async def run(ctx):
        comparator = Comparator(**arguments)
        loop = await ctx.loop(comparator=comparator)
        await bring_up(ctx, loop)
        trace = follow(loop)
        ctx.require(await self_test_ended(loop) is not None, f"no self-test ended within {SELF_TEST_LIMIT} cycles")
        ctx.check(trace[0]["mon_en"] == 1, "the self-test did not start in the cycle after lock")
        await judge(ctx, loop, comparator, trace, faults)
    return run


HEALTHY = {"offset_codes": 2.6, "port_skew_deg": 0.4, "residual_deg": 0.3}
_HEALTHY_TEXT = "a comparator offset of 2.6 codes, an XOR port skew of 0.4 deg and a residual of 0.3 deg"
_RULE_TEXT = ("; the fault code as the self-test's rule gives it on the comparator model, MONITOR within 2 steps of the "
              "rule's reading, monitor_valid set, mon_test high only for the three XOR-input steps of 40 cycles, "
              "I, qp and qn on both inputs in turn with both swap states each, every change of mon_test or of the "
              "test state settled 20 cycles before the next decision, lock held")

for _phase in (80.0, 90.0, 100.0):
    add(f"self_test_after_calibration_{_phase:g}_deg", f"healthy monitor at I-to-Q {_phase:g} deg with "
        f"{_HEALTHY_TEXT}: the self-test starts in the cycle after lock and passes (SELF_TEST 0x30)" + _RULE_TEXT,
        after_calibration({"phase_deg": _phase, **HEALTHY}, 0))
add("self_test_xor_input_stuck", "one XOR input stuck, so the XOR averages VDD/2 under mon_test, at 90 deg: the "
    "self-test sets fault bit 1 (XOR inputs) and clears pass" + _RULE_TEXT,
    after_calibration({"phase_deg": 90.0, "xor_input_stuck": True, **HEALTHY}, XOR_INPUT))


def switch_open(tap):
    """The switch from tap to port_a open at 90 deg: only the test state with tap on both inputs may read above."""
    async def run(ctx):
        comparator = Comparator(90.0, open_switch=tap, **HEALTHY)
        above = {chop: [comparator.corrected(chop, 1, 0, swap) for swap in (0, 1)] for chop in TEST_CHOPS}
        expected = {chop: [int(chop == OPEN_SWITCH_STATES[tap])] * 2 for chop in TEST_CHOPS}
        ctx.require(above == expected, f"corrected decisions at code 0 under mon_test {above}, {expected} expected")
        await after_calibration({"phase_deg": 90.0, "open_switch": tap, **HEALTHY}, XOR_INPUT)(ctx)
        value = ctx.figures["self_test"]
        ctx.check(value == TEST_DONE | XOR_INPUT, f"SELF_TEST {value:#04x}, {TEST_DONE | XOR_INPUT:#04x} expected")
    return run


for _tap in OPEN_SWITCH_STATES:
    add(f"self_test_{_tap}_switch_open", f"the switch from {_tap} to port_a open, so the XOR averages VDD/2 in chop "
        f"state {OPEN_SWITCH_STATES[_tap]} with and without mon_test, at 90 deg, where that state agrees with the "
        f"others: of the decisions under mon_test only those with {_tap} on both XOR inputs read above, and the "
        "self-test sets fault bit 1 (XOR inputs) alone and clears pass (SELF_TEST 0x12)" + _RULE_TEXT,
        switch_open(_tap))
for _level in (0, 1):
    add(f"self_test_comparator_stuck_{_level}", f"comparator output stuck at {_level}: the self-test sets fault bit 0 "
        "(ends) and clears pass" + _RULE_TEXT,
        after_calibration({"phase_deg": 90.0, "output_stuck": _level, **HEALTHY}, ENDS))
add("self_test_phase_outside_window", "I-to-Q 115 deg, beyond the ladder's window: the self-test sets fault bit 2 "
    "(window) and clears pass" + _RULE_TEXT, after_calibration({"phase_deg": 115.0, **HEALTHY}, WINDOW))
for _residual, _side in ((20.0, "above"), (-20.0, "below")):
    add(f"self_test_duty_residual_{_residual:+g}_deg".replace("+", "plus_").replace("-", "minus_"),
        f"XOR duty residual of {_residual:+g} deg at 90 deg, which the chop states keep, so that all four "
        f"lie {_side} the ladder: the self-test sets fault bit 2 (window) and clears pass" + _RULE_TEXT,
        after_calibration({"phase_deg": 90.0, "offset_codes": 2.6, "residual_deg": _residual}, WINDOW))
for _skew, _span, _faults in ((1.875, 6, 0), (7.5, 24, 0), (7.75, 25, AGREEMENT)):
    _outcome = "sets fault bit 3 (agreement) and clears pass" if _faults else "passes"
    add(f"self_test_port_skew_{_skew:g}_deg", f"XOR port skew of {_skew:g} deg at 92 deg with a comparator offset of "
        f"1.7 codes, so that the chop thresholds span {_span} half codes: the self-test {_outcome}" + _RULE_TEXT,
        after_calibration({"phase_deg": 92.0, "offset_codes": 1.7, "port_skew_deg": _skew}, _faults))


@scenario("in lock after the self-test, the I-to-Q phase moved to 95 deg and CONTROL.self_test_start written: "
          "SELF_TEST reads busy alone (0x40), STATUS monitor_busy without monitor_valid and CONTROL 0; a "
          "monitor_start during the self-test is ignored; the self-test passes, as long as the first within a slot of 8 "
          "cycles, and MONITOR "
          "reads 95 deg within 2 steps" + _RULE_TEXT)
async def self_test_on_request(ctx):
    comparator = Comparator(90.0, **HEALTHY)
    loop = await ctx.loop(comparator=comparator)
    await bring_up(ctx, loop)
    first = follow(loop)
    ctx.require(await self_test_ended(loop) is not None, "the self-test after calibration did not end")
    length = sum(1 for out in first if out["mon_en"])
    comparator.phase_deg = 95.0
    trace = follow(loop)
    await loop.write(CONTROL, SELF_TEST_START)
    value = await loop.read(SELF_TEST)
    ctx.check(value == TEST_BUSY, f"SELF_TEST reads {value:#04x} while the self-test runs")
    status = await loop.read(STATUS)
    ctx.check(status & (MONITOR_BUSY | MONITOR_VALID) == MONITOR_BUSY, f"STATUS {status:#04x} during the self-test")
    control = await loop.read(CONTROL)
    ctx.check(control == 0, f"CONTROL reads {control:#04x}")
    await loop.write(CONTROL, MONITOR_START)
    ctx.require(await self_test_ended(loop) is not None, "the requested self-test did not end")
    # The launch falls anywhere in a comparator slot, which moves the length by up to 7 cycles.
    enabled = sum(1 for out in trace if out["mon_en"])
    ctx.check(abs(enabled - length) < 8, f"mon_en high for {enabled} cycles against {length} after calibration")
    await judge(ctx, loop, comparator, trace, 0)
    expected = Comparator.expected_reading(95.0)
    ctx.check(abs(ctx.figures["reading"] - expected) <= MONITOR_TOLERANCE,
              f"MONITOR {ctx.figures['reading']}, {expected:g} expected")


@scenario("CONTROL.self_test_start written 500 cycles into calibration, before the release: ignored (mon_en and "
          "mon_test stay 0 over 100 cycles, SELF_TEST and CONTROL read 0), and the self-test after lock still runs "
          "and passes")
async def self_test_request_not_released(ctx):
    loop = await ctx.loop(comparator=Comparator(90.0, **HEALTHY))
    await loop.run(500)
    early = follow(loop)
    await loop.write(CONTROL, SELF_TEST_START)
    await loop.run(100)
    ctx.check(not any(out["mon_en"] or out["mon_test"] for out in early), "the request started the monitor")
    ctx.check(await loop.read(SELF_TEST) == 0, "SELF_TEST changed")
    ctx.check(await loop.read(CONTROL) == 0, "CONTROL reads the request back")
    await bring_up(ctx, loop)
    ctx.require(await self_test_ended(loop) is not None, "no self-test after lock")
    value = await loop.read(SELF_TEST)
    ctx.check(value == TEST_DONE | TEST_PASS, f"SELF_TEST {value:#04x} after lock")


@scenario("CONTROL.monitor_start written when forcing ends, so that a reading is running when lock qualifies: the "
          "self-test starts within 2 cycles of the reading's end and passes")
async def self_test_after_reading(ctx):
    loop = await ctx.loop(comparator=Comparator(90.0, **HEALTHY))
    released = await loop.run(LOCK_LIMIT_CYCLES, until=lambda bench: bench.outputs["force"] == 0)
    ctx.require(released is not None, "forcing never ended")
    await loop.write(CONTROL, MONITOR_START)
    trace = follow(loop)
    ctx.require(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock")
    ctx.require(loop.outputs["mon_en"] == 1, "the reading ended before lock")
    ctx.require(await self_test_ended(loop) is not None, "the reading did not end")
    ended = len(trace) - 1
    launched = await loop.run(2, until=lambda bench: bench.outputs["mon_en"] == 1)
    ctx.require(launched is not None, "no self-test within 2 cycles of the reading's end")
    ctx.figures["gap_cycles"] = len(trace) - 1 - ended
    ctx.require(await self_test_ended(loop) is not None, "the self-test did not end")
    value = await loop.read(SELF_TEST)
    ctx.check(value == TEST_DONE | TEST_PASS, f"SELF_TEST {value:#04x}")


def aborted(name, condition, reach, abort, resume, after, verdict):
    """A self-test with an XOR input stuck, aborted once reach holds by the CONTROL write abort.

    SELF_TEST must read after once it has aborted, and verdict after the CONTROL writes of resume
    and the next lock.
    """
    async def run(ctx):
        loop = await ctx.loop(comparator=Comparator(90.0, xor_input_stuck=True, **HEALTHY))
        await bring_up(ctx, loop)
        reached = await loop.run(SELF_TEST_LIMIT, until=reach)
        ctx.require(reached is not None, "the self-test never reached the abort point")
        await loop.write(CONTROL, abort)
        await loop.run(2)
        out = loop.outputs
        ctx.check((out["mon_en"], out["mon_test"], out["ladder_code"]) == (0, 0, 16),
                  f"mon_en {out['mon_en']}, mon_test {out['mon_test']}, code {out['ladder_code']} after the abort")
        value = await loop.read(SELF_TEST)
        ctx.check(value == after, f"SELF_TEST {value:#04x} after the abort, {after:#04x} expected")
        status = await loop.read(STATUS)
        ctx.check(not status & (MONITOR_BUSY | MONITOR_VALID), f"STATUS {status:#04x} after the abort")
        for data in resume:
            await loop.write(CONTROL, data)
        ctx.require(await wait_lock(loop, LOCK_LIMIT_CYCLES) is not None, "no lock after the abort")
        ctx.require(await self_test_ended(loop) is not None, "no self-test after the new lock")
        value = await loop.read(SELF_TEST)
        ctx.check(value == verdict, f"SELF_TEST {value:#04x} after the new lock, {verdict:#04x} expected")
    add(name, condition, run)


aborted("self_test_aborted_by_restart", "XOR input stuck, CONTROL.start written in the self-test's reading (chop "
        "state 1), after the XOR-input steps have set bit 1: within 4 cycles of the write mon_en and mon_test are 0 "
        "and the code 16, SELF_TEST reads 0 and STATUS neither monitor_busy nor monitor_valid; after the new "
        "calibration the self-test runs again and reads 0x12",
        lambda bench: bench.outputs["mon_chop"] == 1 and not bench.outputs["mon_test"], START, (), 0x00,
        TEST_DONE | XOR_INPUT)
aborted("self_test_aborted_by_code_manual", "XOR input stuck, CONTROL.code_manual written in the self-test's "
        "reading (chop state 2), so that the loop leaves the released state: within 4 cycles the self-test aborts "
        "as a reading does and SELF_TEST keeps bit 1 without done (0x02); code_manual cleared, the self-test runs "
        "again at the next lock and reads 0x12", lambda bench: bench.outputs["mon_chop"] == 2, CODE_MANUAL, (0,),
        XOR_INPUT, TEST_DONE | XOR_INPUT)


# RUN

def selected():
    names = [name for name in os.environ.get("LOGIC_SCENARIOS", "").split(",") if name]
    known = {name for name, _, _ in SCENARIOS}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError("unknown scenarios: " + ", ".join(unknown))
    return [entry for entry in SCENARIOS if not names or entry[0] in names]


@cocotb.test()
async def scenarios(dut):
    results = open(os.environ["LOGIC_RESULTS"], "a")
    fref = float(os.environ.get("LOGIC_FREF", FREF))
    try:
        fit = bench_fit()
        Plant(fit, fref)
        chosen = selected()
    except (OSError, ValueError) as error:
        results.write(json.dumps({"kind": "error", "detail": f"{type(error).__name__}: {error}"}) + "\n")
        results.close()
        return
    results.write(json.dumps({"kind": "plan", "names": [name for name, _, _ in chosen]}) + "\n")
    results.flush()
    for name, condition, function in chosen:
        ctx = Context(dut, fit, fref)
        crash = None
        try:
            await function(ctx)
        except (Miss, UnknownOutput) as error:
            ctx.misses.append(str(error))
        except Exception:
            crash = traceback.format_exc()
        violations = ctx.close()
        misses = ctx.misses + violations
        record = {"kind": "scenario", "name": name, "condition": condition, "passed": not misses and crash is None,
                  "detail": crash or "; ".join(misses), "crash": crash is not None, **ctx.figures}
        dut._log.info("%s %s %s", "PASS" if record["passed"] else "MISS", name, record["detail"][:300])
        results.write(json.dumps(record) + "\n")
        results.flush()
    results.close()
