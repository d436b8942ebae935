"""Trim search in Icarus against a detector formed from measured curves"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tests.logic.detector import Detector, load_case, signed

PERIOD_NS = 20
CYCLE_LIMIT = 2000


def codes(bus):
    """Four 5-bit codes from a packed [3:0][4:0] bus, pair 0 first."""
    value = int(bus.value)
    return [signed(value >> (5 * index)) for index in range(4)]


@cocotb.test()
async def trim_search(dut):
    pairs, step_response, delay_ps, responses, start = load_case(os.environ["EGGTAP_TRIM_INPUT"])
    detector = Detector(pairs, step_response, responses, start)

    # clock and reset
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    for name in ("start", "abort", "cmp", "write_enable", "write_index", "write_code"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    await Timer(3 * PERIOD_NS, unit="ns")
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    await FallingEdge(dut.clk)

    trials = [{"balance": [], "common": []} for _ in range(4)]
    held = None
    cycles = 0
    dut.start.value = 1
    while True:
        # read what the detector sees until the next edge
        enabled = int(dut.det_en.value)
        sel, mode = int(dut.sel.value), int(dut.mode.value)
        balance, common = codes(dut.balance), codes(dut.common)
        trim_half, common_half = (int(dut.trim_half.value) >> sel) & 1, (int(dut.common_half.value) >> sel) & 1
        now = (sel, mode, balance[sel], common[sel], trim_half, common_half)
        if now != held:
            # list the rounding trial as the code plus one half
            code, half = (common[sel], common_half) if mode else (balance[sel], trim_half)
            trials[sel]["common" if mode else "balance"].append(code + 0.5 if half else code)
            dut._log.info("pair %d mode %d balance %+.1f common %+.1f", sel, mode,
                          balance[sel] + trim_half / 2, common[sel] + common_half / 2)
        held = now

        # decide at the edge, and move cmp a latch delay later
        await RisingEdge(dut.clk)
        if enabled:
            decision = detector.edge(*held)
            await Timer(round(delay_ps), unit="ps")
            dut.cmp.value = decision

        await FallingEdge(dut.clk)
        dut.start.value = 0
        if int(dut.done.value):
            break
        cycles += 1
        assert cycles < CYCLE_LIMIT, "trim search did not finish"

    balance, common = codes(dut.balance), codes(dut.common)
    result = {
        "trim_fail": bool(int(dut.fail.value)),
        "cycles": cycles,
        "pairs": [
            {
                "balance": balance[index],
                "common": common[index],
                "pair_difference_pct": pairs[index].difference(balance[index]),
                "phase_duty_pct": pairs[index].duty(balance[index], common[index]),
                "balance_trials": trials[index]["balance"],
                "common_trials": trials[index]["common"],
            }
            for index in range(4)
        ],
    }
    with open(os.environ["EGGTAP_TRIM_OUTPUT"], "w") as handle:
        json.dump(result, handle, indent=1)
    dut._log.info("final codes %s", [(pair["balance"], pair["common"]) for pair in result["pairs"]])
