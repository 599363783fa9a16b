import json
import os

import cocotb

from closed_loop import ClosedLoop, bench_fit
from plant import Plant
from unknowns import UnknownCount

FREF = 250e6
RESET_LOW_CYCLES = 8
SAMPLED_CYCLES = 3000


@cocotb.test()
async def reset_test(dut):
    """Every output sampled at every reference edge from power-up with rst_n low, through release and on."""
    feedback = os.environ.get("LOGIC_FEEDBACK", "running")
    if feedback not in ("running", "stopped"):
        raise ValueError(f"LOGIC_FEEDBACK {feedback!r} is neither running nor stopped")
    cycles = int(os.environ.get("LOGIC_RESET_CYCLES", SAMPLED_CYCLES))
    loop = ClosedLoop(dut, Plant(bench_fit(), FREF), FREF, feedback_running=feedback == "running")
    count = UnknownCount()
    loop.unknown = count

    # Step the address each period, so that reg_rdata is sampled for every register.
    def step_address(when):
        loop.inputs["reg_addr"].value = loop.cycle % 16

    def sample_falling_edge(when):
        count.sample({name: str(handle.value) for name, handle in loop.handles.items()}, loop.cycle)

    loop.samplers += [(0.1, step_address), (0.5, sample_falling_edge)]

    def release(when):
        loop.inputs["rst_n"].value = 1

    await loop.start()
    await loop.run(RESET_LOW_CYCLES - 1)
    await loop.period([(0.3, release)])
    await loop.run(cycles)
    loop.stop()

    record = {"kind": "reset", "name": feedback, "samples_taken": count.taken, "unknown": count.outputs,
              "samples": {name: value for name, value in count.samples.items() if value}, "first": count.first}
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps(record) + "\n")
    dut._log.info("reset test with feedback %s: %d samples, unknown %s", feedback, count.taken, count.outputs or "none")
