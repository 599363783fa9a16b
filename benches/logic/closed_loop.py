import heapq
import json
import math
import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from plant import typical_fit
from unknowns import OUTPUTS, unknown_bits

DIVIDER = 16
LADDER_STEPS = 144               # ladder codes per VDD, 16 at VDD/2
GROUND_CODE = 16.0 - LADDER_STEPS / 2
COMPARATOR_DELAY_S = 100e-12
# The chop state, with or without mon_test, in which port_a takes each Q tap
OPEN_SWITCH_STATES = {"qp": 1, "qn": 3}
CONTROLS = {
    "band": "band", "trim": "cp_trim", "cp_en": "cp_en", "pfd_hold": "pfd_hold", "force": "force",
    "code": "ladder_code", "tap": "trim_tap", "vco_en": "vco_en",
}

# EVENTS
REF_RISE, REF_FALL, LATE_RISE, LATE_FALL, FB_RISE, FB_FALL, FB_LATE_RISE, FB_LATE_FALL, PFD_CLEAR, CALL = range(10)


class UnknownOutput(Exception):
    """An output of pll_ctrl read X or Z while a scenario needed its value."""


def bench_fit():
    """The fit of LOGIC_FIT, else the typical fit with the filter of LOGIC_FILTER when the netlist gave one."""
    path = os.environ.get("LOGIC_FIT")
    if path:
        with open(path) as handle:
            return json.load(handle)
    fit = typical_fit()
    if os.environ.get("LOGIC_FILTER"):
        fit["filter"] = json.loads(os.environ["LOGIC_FILTER"])
    return fit


def fs(seconds):
    return int(round(seconds * 1e15))


def edge_offset(edges, period):
    """Feedback edge nearest the reference edge at the start of the period (positive when it lags)."""
    if not edges:
        return None
    offsets = [t if t < period / 2 else t - period for t in edges]
    return min(offsets, key=abs)


# COMPARATOR

class Comparator:
    """XOR average of I and Q against the ladder, as the monitor's comparator decides it.

    The average is in ladder codes (16 at VDD/2) and follows the chop state and mon_test with a
    first-order lag. port_skew_deg is an XOR duty error that the port swap reverses, residual_deg
    one that it keeps. Under mon_test the chopper puts I (mon_chop 0), qp (1) or qn (3) on both XOR
    inputs and a healthy XOR rests low, while one with an input stuck (xor_input_stuck) passes the
    other input and averages VDD/2. open_switch, "qp" or "qn", holds the switch from that tap to
    port_a open: in each state that routes the tap there the port floats and the XOR averages VDD/2.
    output_stuck, 0 or 1, holds mon_out there.
    """

    def __init__(self, phase_deg=90.0, offset_codes=0.0, port_skew_deg=0.0, residual_deg=0.0, settle_cycles=2.0,
                 xor_input_stuck=False, open_switch=None, output_stuck=None):
        if output_stuck not in (None, 0, 1):
            raise ValueError(f"output_stuck {output_stuck!r} is neither 0 nor 1")
        if open_switch not in (None, *OPEN_SWITCH_STATES):
            raise ValueError(f"open_switch {open_switch!r} is neither qp nor qn")
        self.phase_deg = phase_deg
        self.offset_codes = offset_codes
        self.port_skew_deg = port_skew_deg
        self.residual_deg = residual_deg
        self.xor_input_stuck = xor_input_stuck
        self.open_switch = open_switch
        self.output_stuck = output_stuck
        self.keep = math.exp(-1.0 / settle_cycles)
        self.average = 16.0

    def target(self, chop, test=0):
        if self.open_switch is not None and chop == OPEN_SWITCH_STATES[self.open_switch]:
            return 16.0
        if test:
            return 16.0 if self.xor_input_stuck else GROUND_CODE
        lag = self.phase_deg % 360.0
        if chop & 2:
            lag = (lag + 180.0) % 360.0
        duty = lag / 180.0 if lag <= 180.0 else (360.0 - lag) / 180.0
        duty += (self.residual_deg + (self.port_skew_deg if chop & 1 else -self.port_skew_deg)) / 180.0
        return 16.0 + (duty - 0.5) * LADDER_STEPS

    def advance(self, enabled, chop, test=0):
        goal = self.target(chop, test) if enabled else 16.0
        self.average = goal + (self.average - goal) * self.keep

    def decide(self, enabled, code, swap):
        if self.output_stuck is not None:
            return self.output_stuck
        if not enabled:
            return 0
        return self._compare(self.average, code, swap)

    def corrected(self, chop, test, code, swap):
        """The decision with the swap undone and the average settled in the state."""
        if self.output_stuck is not None:
            return self.output_stuck ^ swap
        return self._compare(self.target(chop, test), code, swap) ^ swap

    def _compare(self, average, code, swap):
        if swap:
            return int(code + self.offset_codes > average)
        return int(average + self.offset_codes > code)

    @staticmethod
    def expected_reading(phase_deg):
        """MONITOR for an I-to-Q phase: 64 at 90 deg, 0.3125 deg a step."""
        return 64.0 + (phase_deg - 90.0) / 0.3125


# LOOP

class ClosedLoop:
    """pll_ctrl with its analog side: plant, PFD, the two lock_delay cells and the monitor's comparator.

    One reference period at a time: read the controller's outputs at the reference edge, advance
    the plant over the period, and drive the edges it returns with the PFD pulses made from them.
    """

    def __init__(self, dut, plant, fref_hz, comparator=None, feedback_running=True):
        self.plant = plant
        self.fref = fref_hz
        self.period_s = 1.0 / fref_hz
        self.period_fs = fs(self.period_s)
        self.reset_fs = fs(plant.fit["reset_s"])
        self.comparator = comparator or Comparator()
        self.feedback_running = feedback_running
        self.reference = "running"          # running, stopping high, stopped or restoring
        self.stopped_level = 0
        self.release_fs = None
        self.release_cycle = None
        self.tasks = []
        self.now = 0
        self.texts = {}
        self.offset = None
        self.pin_hz = None
        self.swap_taps = False
        self.pump_dead = False
        self.missing_fs = None
        self.detector_delay_s = 0.0
        self.queue = []
        self.sequence = 0
        self.cycle = 0
        self.up = 0
        self.dn = 0
        self.outputs = {}
        self.history = []
        self.rise_times = []
        self.violations = []
        self.unknown = None
        self.hooks = []
        self.samplers = []
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.inputs = {name: getattr(dut, name) for name in (
            "ref_clk", "fb_clk", "rst_n", "reg_we", "reg_addr", "reg_wdata", "pfd_up", "pfd_dn", "ref_late", "fb_late",
            "mon_out")}

    # START

    async def start(self):
        """Drive every input, with rst_n low, and start the comparator and hold watchers."""
        for handle in self.inputs.values():
            handle.value = 0
        self.tasks = [cocotb.start_soon(self._watch_comparator()), cocotb.start_soon(self._watch_hold())]
        await Timer(self.period_fs // 2, "fs")
        self.now = get_sim_time("fs")

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def watch(self, name):
        """Record (time in fs, printed value) at every change of an output."""
        record = []
        handle = self.handles[name]

        async def follow():
            while True:
                await handle.value_change
                record.append((get_sim_time("fs"), str(handle.value)))

        self.tasks.append(cocotb.start_soon(follow()))
        return record

    async def _watch_comparator(self):
        clock = self.handles["mon_clk"]
        while True:
            await RisingEdge(clock)
            # The ladder code and chop state in force before this reference edge are the ones sampled.
            out = self.outputs
            enabled, code, swap = (out.get(name) or 0 for name in ("mon_en", "ladder_code", "mon_swap"))
            decision = self.comparator.decide(enabled, code, swap)
            await Timer(fs(COMPARATOR_DELAY_S), "fs")
            self.inputs["mon_out"].value = decision

    async def _watch_hold(self):
        hold = self.handles["pfd_hold"]
        while True:
            await RisingEdge(hold)
            self.up = self.dn = 0
            self.inputs["pfd_up"].value = 0
            self.inputs["pfd_dn"].value = 0

    # EVENT QUEUE

    def schedule(self, when_fs, kind, argument=None):
        self.sequence += 1
        heapq.heappush(self.queue, (when_fs, self.sequence, kind, argument))

    def _hold(self):
        text = self.handles["pfd_hold"].value
        return str(text) != "0"

    def _apply(self, when, kind, argument):
        inputs = self.inputs
        if kind == REF_RISE:
            inputs["ref_clk"].value = 1
            self.rise_times.append(when)
            if not self._hold():
                self.up = 1
                inputs["pfd_up"].value = 1
                if self.dn:
                    self.schedule(when + self.reset_fs, PFD_CLEAR)
        elif kind == REF_FALL:
            inputs["ref_clk"].value = 0
        elif kind == LATE_RISE:
            inputs["ref_late"].value = 1
        elif kind == LATE_FALL:
            inputs["ref_late"].value = 0
        elif kind == FB_RISE:
            inputs["fb_clk"].value = 1
            if not self._hold():
                self.dn = 1
                if argument:
                    # A detector offset fault widens the pulse that lock_delay samples.
                    self.schedule(when + argument, CALL, self._late_dn)
                else:
                    inputs["pfd_dn"].value = 1
                    if self.up:
                        self.schedule(when + self.reset_fs, PFD_CLEAR)
        elif kind == FB_FALL:
            inputs["fb_clk"].value = 0
        elif kind == FB_LATE_RISE:
            inputs["fb_late"].value = 1
        elif kind == FB_LATE_FALL:
            inputs["fb_late"].value = 0
        elif kind == PFD_CLEAR:
            if self.up and self.dn:
                self.up = self.dn = 0
                inputs["pfd_up"].value = 0
                inputs["pfd_dn"].value = 0
        elif kind == CALL:
            argument(when)

    def _late_dn(self, when):
        if self._hold():
            return
        self.inputs["pfd_dn"].value = 1
        if self.up:
            self.schedule(when + self.reset_fs, PFD_CLEAR)

    async def _until(self, end_fs):
        """Apply every event before end_fs, then wait until end_fs."""
        while self.queue and self.queue[0][0] < end_fs:
            when = self.queue[0][0]
            if when > self.now:
                await Timer(when - self.now, "fs")
                self.now = when
            while self.queue and self.queue[0][0] == when:
                _, _, kind, argument = heapq.heappop(self.queue)
                self._apply(when, kind, argument)
        if end_fs > self.now:
            await Timer(end_fs - self.now, "fs")
            self.now = end_fs

    # OUTPUTS

    def read_outputs(self):
        values = {}
        texts = {}
        for name, handle in self.handles.items():
            text = str(handle.value)
            texts[name] = text
            values[name] = int(text, 2) if not unknown_bits(text) else None
        if self.unknown is not None:
            self.unknown.sample(texts, self.cycle)
        return values, texts

    def value(self, name):
        value = self.outputs.get(name)
        if value is None:
            raise UnknownOutput(f"{name} reads {self.texts.get(name)} at cycle {self.cycle}")
        return value

    # PERIOD

    async def period(self, extra=()):
        """One reference period from its reference edge; extra holds (fraction of the period, callable).

        The outputs are read just after the reference edge, so that the plant runs the period
        under the controls that this edge registered.
        """
        t0 = self.now
        period = self.period_fs
        late = fs(self.plant.fit.get("lock_delay_s", self.period_s / DIVIDER))

        # Reference edges of this period
        mode = self.reference
        rise = mode in ("running", "stopping high")
        fall = mode == "running" or (mode == "restoring" and self.stopped_level == 1)
        if mode == "stopping high":
            self.reference = "stopped"
        elif mode == "restoring":
            self.reference = "running"
        if rise:
            self.schedule(t0, REF_RISE)
            self.schedule(t0 + late, LATE_RISE)
        if fall:
            self.schedule(t0 + period // 2, REF_FALL)
            self.schedule(t0 + period // 2 + late, LATE_FALL)
        self._apply_due(t0)
        await ReadOnly()

        values, texts = self.read_outputs()
        self.outputs, self.texts = values, texts
        unknown = [name for name, value in values.items() if value is None]
        if unknown and self.unknown is None:
            self.violation("unknown " + ", ".join(unknown))
        if mode == "stopped" and self.missing_fs is None:
            self.missing_fs = t0
        if values.get("trim_tap") == 3:
            self.violation("trim_tap selects both taps")
        for hook in self.hooks:
            hook(self)

        # Plant over the period
        controls = {key: (values[name] or 0) for key, name in CONTROLS.items()}
        if values.get("trim_tap") == 3:
            controls["tap"] = 0
        if self.pump_dead:
            controls["cp_en"] = 0
        if self.swap_taps and controls["tap"]:
            controls["tap"] = 3 - controls["tap"]
        if self.pin_hz is not None and self.plant.frequency_hz > 0:
            self.plant.frequency_scale *= self.pin_hz / self.plant.frequency_hz
        edges = list(self.plant.cycle(controls, reference_edge=rise))
        if not self.feedback_running:
            edges = []
        self.offset = edge_offset(edges, self.period_s)
        self.comparator.advance(*(values.get(name) or 0 for name in ("mon_en", "mon_chop", "mon_test")))
        self.history.append((self.cycle, values, self.plant.vtune, self.plant.frequency_hz, self.offset))
        if edges:
            frequency = self.plant.frequency_hz
            half = fs(0.5 * DIVIDER / frequency) if frequency > 0 else period // 2
            delay = fs(self.detector_delay_s)
            for t in edges:
                # An edge on the reference edge itself goes one femtosecond later, after the read.
                rise_at = max(t0 + fs(t), t0 + 1)
                self.schedule(rise_at, FB_RISE, delay)
                self.schedule(rise_at + half, FB_FALL)
                self.schedule(rise_at + late, FB_LATE_RISE)
                self.schedule(rise_at + half + late, FB_LATE_FALL)
        for fraction, action in (*extra, *self.samplers):
            self.schedule(t0 + int(fraction * period), CALL, action)

        self.cycle += 1
        await self._until(t0 + period)

    def _apply_due(self, when):
        while self.queue and self.queue[0][0] <= when:
            _, _, kind, argument = heapq.heappop(self.queue)
            self._apply(when, kind, argument)

    def violation(self, text):
        if len(self.violations) < 10:
            self.violations.append(f"cycle {self.cycle}: {text}")

    async def run(self, cycles, until=None):
        """Run up to cycles periods; with until, stop after the first period whose outputs satisfy it.

        Returns the periods run when until was met, else None.
        """
        for k in range(cycles):
            await self.period()
            if until is not None and until(self):
                return k + 1
        return None

    # REFERENCE

    def stop_reference(self, level):
        """Stop the reference at level: high after one more rising edge, low at once."""
        self.stopped_level = level
        self.missing_fs = None
        self.reference = "stopping high" if level else "stopped"

    def restore_reference(self):
        """A stuck-high reference falls in the next period and rises again in the one after."""
        self.reference = "restoring" if self.stopped_level else "running"

    # REGISTERS

    async def write(self, address, data):
        inputs = self.inputs

        def drive(when):
            inputs["reg_addr"].value = address
            inputs["reg_wdata"].value = data
            inputs["reg_we"].value = 1

        def release(when):
            inputs["reg_we"].value = 0

        await self.period([(0.25, drive)])
        await self.period([(0.25, release)])

    async def read(self, address):
        result = {}

        def drive(when):
            self.inputs["reg_addr"].value = address

        def sample(when):
            result["text"] = str(self.handles["reg_rdata"].value)

        await self.period([(0.25, drive), (0.75, sample)])
        text = result["text"]
        if unknown_bits(text):
            raise UnknownOutput(f"reg_rdata reads {text} at address {address:#x}")
        return int(text, 2)

    # RESET

    async def reset(self, low_cycles=4):
        """rst_n low for low_cycles periods, released a third of a period after a reference edge."""
        def assert_reset(when):
            self.inputs["rst_n"].value = 0

        def release(when):
            self.inputs["rst_n"].value = 1
            self.release_fs = when
            self.release_cycle = self.cycle - 1

        await self.period([(0.3, assert_reset)])
        for _ in range(low_cycles - 1):
            await self.period()
        await self.period([(0.3, release)])
