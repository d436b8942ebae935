"""Logic bench against the loop model"""

import math
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from eggtap.search_rule import SEARCH_WINDOW, search_bands
from model import Loop, relock_index
from tests.logic.bench import relock_text
from tests.logic.detector import Detector, Pair, signed
from tests.logic.simulation import RTL, reach_limits
from tests.logic.sources import IdealDivider, counted_divider, load_parameters, nominal_parameters, \
    least_reach_parameters

STATES = ["RESET", "BIAS", "BAND", "LOCK", "TRIM", "READY", "FAIL"]
CONTROL, DIVIDE, BAND, STATUS, STATE = range(5)
START, AUTO_RECAL, BAND_OVERRIDE, TRIM_OVERRIDE = 1, 2, 4, 8
LOCK, CAL_DONE, BAND_FAIL, LOCK_FAIL, TRIM_FAIL, LOSS_OF_LOCK, BAD_WRITE = (1 << bit for bit in range(7))

DIVIDER_HIGH_S = 1e-9
CMP_DELAY_S = 300e-12
GUARD_S = 1e-12
WINDOW = 64
SEQUENCE_LIMIT = 4000
SEARCH_CYCLES = 384
COUNT_CYCLES = 96
REACH_LOW, REACH_HIGH = reach_limits(os.environ.get("EGGTAP_RTL", RTL))
TRIM_CYCLES = 152
# counts from 64 at vmid that a loop without charge keeps clear of the lock detector's windows
LOCK_REACH = 2

OUTPUTS = ["en", "preset", "pfd_en", "rstb", "band", "nsel", "trim0", "trim1", "trim2", "trim3",
           "common0", "common1", "common2", "common3", "trim_half", "common_half", "sel", "mode", "det_en", "rdata"]

# Pair 0 is 52.2% and 47.8%; pairs 1 and 2 carry a duty shift common to both
# outputs; pair 3 is off both ways. Trim steps are 0.3% of duty.
PAIR_DUTIES = [(52.2, 47.8), (48.85, 48.85), (50.67, 50.67), (51.13, 48.46)]
TRIM_STEP = 0.3
TRIP_OFFSETS = [0.04, -0.083]
STEP_RESPONSE = [0.82, 0.999]


def pair_curves(duty_k, duty_k4):
    """Detector view of a pair whose outputs move by one trim step a code."""
    return Pair({
        "balance_curve_pct": [(duty_k - duty_k4) + 2 * TRIM_STEP * code for code in range(-16, 16)],
        "common_curve_pct": {"base_pct": duty_k, "balance_slope_pct": TRIM_STEP, "common_slope_pct": TRIM_STEP},
        "trip_offset_pct": TRIP_OFFSETS,
    }, "pair")


def parameters():
    path = os.environ.get("EGGTAP_LOOP_PARAMETERS")
    return load_parameters(path) if path else nominal_parameters()


def expected_bands(loop_parameters, target_hz):
    """Every band that the search can end on, from each band's frequency at vmid.

    A trial count between 64 and 65 reads either way with the window's phase, so the
    search can end on two neighbouring codes.
    """
    return search_bands([float(curve(loop_parameters.vmid)) for curve in loop_parameters.curves], target_hz)


def quiet_divide(loop_parameters):
    """A divide ratio whose possible bands all run at least LOCK_REACH counts from 64 at vmid, or None.

    With no charge from the pump the loop stays at vmid, where a band within a count or
    so of 64 passes the lock detector's windows for a while.
    """
    for divide in range(16, 9, -1):
        target = divide * 50e6
        counts = [SEARCH_WINDOW * float(loop_parameters.curves[code](loop_parameters.vmid)) / target
                  for code in expected_bands(loop_parameters, target)]
        if all(abs(count - SEARCH_WINDOW) >= LOCK_REACH for count in counts):
            return divide
    return None


class Bench:
    """Drives the reference, the divided clock and cmp, and the register port."""

    def __init__(self, dut, source, reference_hz):
        self.dut = dut
        self.source = source
        self.period = 1.0 / reference_hz
        self.origin = get_sim_time(unit="fs") + 1000000
        self.index = 0
        self.pending = []
        self.port = (0, 0, 0)
        self.drop = set()
        self.pfd_broken = False
        self.applied = {}
        self.held = None
        self.detector = Detector([pair_curves(*duties) for duties in PAIR_DUTIES], STEP_RESPONSE)
        self.states = []
        self.locks = []
        self.unknown = 0
        self.half_cycles = 0
        self.stray_half = 0
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.cmp.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0

    async def until(self, time_s):
        target = self.origin + round(time_s * 1e15)
        now = get_sim_time(unit="fs")
        if target > now:
            await Timer(target - now, unit="fs")

    async def run_events(self, stop_s, inclusive):
        """Apply the queued signal changes up to stop_s."""
        self.pending.sort(key=lambda event: event[0])
        while self.pending and (self.pending[0][0] < stop_s or (inclusive and self.pending[0][0] <= stop_s)):
            time_s, name, value = self.pending.pop(0)
            await self.until(time_s)
            if name == "port":
                self.dut.addr.value, self.dut.wdata.value, self.dut.we.value = self.port
            else:
                getattr(self.dut, name).value = value

    def outputs(self):
        """Every output as an integer; an unknown bit counts and reads as None."""
        values = {}
        for name in OUTPUTS:
            try:
                values[name] = int(getattr(self.dut, name).value)
            except ValueError:
                values[name] = None
                self.unknown += 1
        return values

    def check_half(self, values):
        """Count cycles with a half bit high, and those where one is high outside its pair and mode."""
        trim_half, common_half = values["trim_half"], values["common_half"]
        if trim_half is None or common_half is None or not trim_half | common_half:
            return
        self.half_cycles += 1
        allowed = 1 << values["sel"] if values["det_en"] and values["sel"] is not None else 0
        wanted = (common_half, trim_half) if values["mode"] else (trim_half, common_half)
        if wanted[0] & ~allowed or wanted[1]:
            self.stray_half += 1

    def apply(self, values):
        """Pass the logic's controls to the loop, each on a change only."""
        controls = {"band": values["band"], "divide": None if values["nsel"] is None else values["nsel"] + 10,
                    "preset": values["preset"], "pfd": values["pfd_en"] and not self.pfd_broken}
        for name, value in controls.items():
            if value is None or self.applied.get(name) == value:
                continue
            self.applied[name] = value
            if name == "band":
                self.source.set_band(value)
            elif name == "divide":
                self.source.set_divide(value)
            elif name == "preset":
                self.source.set_preset(bool(value))
            else:
                self.source.set_pfd_enable(bool(value))

    async def cycle(self):
        """One reference cycle from its rising edge."""
        self.index += 1
        edge = self.index * self.period
        await self.run_events(edge, inclusive=True)

        # reference edge and the detector's decision on it
        await self.until(edge)
        if self.index not in self.drop:
            self.dut.ref_clk.value = 1
            if self.held is not None:
                self.pending.append((edge + CMP_DELAY_S, "cmp", self.detector.edge(*self.held)))

        # read the logic just after the edge and pass its controls to the loop
        await self.until(edge + GUARD_S)
        values = self.outputs()
        self.apply(values)
        self.states.append(int(self.dut.state.value))
        self.locks.append(int(self.dut.lock.value))
        self.check_half(values)
        if values["det_en"]:
            sel, mode = values["sel"], values["mode"]
            self.held = (sel, mode, signed(values[f"trim{sel}"]), signed(values[f"common{sel}"]),
                         (values["trim_half"] >> sel) & 1, (values["common_half"] >> sel) & 1)
        else:
            self.held = None

        # Run the loop to half a cycle past the next edge, so that no stop falls
        # where a locked loop puts its divided edges. The loop takes the
        # logic's controls half a cycle late.
        for divided in self.source.advance(edge + 1.5 * self.period):
            self.pending.append((max(divided, edge + 2 * GUARD_S), "div_clk", 1))
            self.pending.append((divided + DIVIDER_HIGH_S, "div_clk", 0))
        self.pending.append((edge + self.period / 2, "ref_clk", 0))
        self.pending.append((edge + self.period / 2, "port", None))
        await self.run_events(edge + self.period, inclusive=False)

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def reset(self):
        """Reset, and wait out the two-cycle release of the reset synchroniser."""
        self.dut.rst_n.value = 0
        await self.run(4)
        self.dut.rst_n.value = 1
        await self.run(3)

    async def write(self, address, data):
        self.port = (address, data & 0xFF, 1)
        await self.run(1)
        self.port = (address, 0, 0)
        await self.run(1)

    async def read(self, address):
        self.port = (address, 0, 0)
        await self.run(2)
        return int(self.dut.rdata.value)

    def state(self):
        return STATES[self.states[-1]]

    async def run_until(self, names, limit=SEQUENCE_LIMIT):
        """Run until the state is one of names; False after limit cycles."""
        for _ in range(limit):
            await self.cycle()
            if self.state() in names:
                return True
        return False


class Checks:
    """Collects the failed checks of one case."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.failed = []

    def check(self, condition, text):
        if condition:
            self.dut._log.info("%s: ok: %s", self.case, text)
        else:
            self.dut._log.error("%s: FAILED: %s", self.case, text)
            self.failed.append(text)

    def close(self, bench=None):
        if bench is not None:
            self.check(bench.unknown == 0, f"no unknown output ({bench.unknown} seen)")
        assert not self.failed, f"{self.case}: {len(self.failed)} failed checks: {'; '.join(self.failed)}"


def model_loop(loop_parameters, reference_hz, divide=16):
    return Loop(loop_parameters, reference_hz=reference_hz, divide=divide, band=4, vctl=loop_parameters.vmid)


async def calibrated(dut, checks, source, reference_hz=50e6, control=0):
    """Reset, set the control register and run to READY."""
    bench = Bench(dut, source, reference_hz)
    await bench.reset()
    if control:
        await bench.write(CONTROL, control)
    checks.check(await bench.run_until(["READY"]), f"READY reached (state {bench.state()})")
    return bench


def neighbour_band(loop_parameters, bands, target_hz):
    """The band below the searched ones, or the one above where that cannot hold the target in the window."""
    for code in (min(bands) - 1, max(bands) + 1):
        if 0 <= code < len(loop_parameters.curves) and loop_parameters.curves[code].vctl_for(
                target_hz, loop_parameters.low, loop_parameters.high) is not None:
            return code
    raise ValueError(f"no band next to {bands} holds {target_hz / 1e6:.1f} MHz within the window")


def stretch(states, name, start=0):
    """Index where the first run of state name from start begins and its length in cycles."""
    begin = states.index(STATES.index(name), start)
    end = begin
    while end < len(states) and states[end] == states[begin]:
        end += 1
    return begin, end - begin


def rounded_code(below, above_half):
    """Highest code whose input is not above zero, moved up one unless the half step above it trips."""
    code = max([code for code in range(-16, 16) if below(code)], default=-16)
    return code if code == 15 or above_half(code) else code + 1


def ideal_trim(pair):
    """Balance code nearest the balance point, then the common code nearest 50% at it."""
    balance = rounded_code(lambda code: pair.detector_input(0, code, 0) <= 0,
                           lambda code: pair.detector_input(0, code, 0, trim_half=1) > 0)
    common = rounded_code(lambda code: pair.detector_input(1, balance, code) <= 0,
                          lambda code: pair.detector_input(1, balance, code, common_half=1) > 0)
    return balance, common


@cocotb.test()
async def normal_sequence(dut):
    """Divide by 16 at 50 MHz: band, lock and trim, then lock held in READY."""
    checks = Checks(dut, "normal_sequence")
    loop_parameters = parameters()
    bench = await calibrated(dut, checks, model_loop(loop_parameters, 50e6))
    states = bench.states
    band_index = states.index(STATES.index("BAND"))
    checks.check(states.index(STATES.index("LOCK")) - band_index == 384, "band search takes 4 counts of 96 cycles")
    wants = expected_bands(loop_parameters, 800e6)
    checks.check(int(dut.band.value) in wants, f"band {int(dut.band.value)} is one the search can end on {wants}")

    # lock held in READY
    locks_before = len(bench.locks)
    await bench.run(10 * WINDOW)
    checks.check(all(bench.locks[locks_before:]), "lock held for 10 windows in READY")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE, f"status reads lock and cal_done only ({status:#04x})")
    checks.check(int(dut.preset.value) == 0 and int(dut.pfd_en.value) == 1 and int(dut.det_en.value) == 0,
                 "READY: preset low, PFD released, detector off")
    checks.close(bench)


@cocotb.test()
async def trim_on_curves(dut):
    """Balance then common trim of four pairs through the whole sequence."""
    checks = Checks(dut, "trim_on_curves")
    bench = await calibrated(dut, checks, IdealDivider(50e6, 1 / 50e6))
    for index, duties in enumerate(PAIR_DUTIES):
        pair = bench.detector.pairs[index]
        balance, common = signed(int(getattr(dut, f"trim{index}").value)), signed(int(getattr(dut, f"common{index}").value))
        checks.check((balance, common) == ideal_trim(pair),
                     f"pair {index} ends at balance {balance:+d}, common {common:+d} (nearest {ideal_trim(pair)})")
        duty_k = pair.duty(balance, common)
        duty_k4 = duty_k - pair.difference(balance)
        dut._log.info("pair %d: phase k %.2f%%, phase k+4 %.2f%%", index, duty_k, duty_k4)
        if index == 0:
            checks.check(abs(duty_k - 50) <= 0.5 and abs(duty_k4 - 50) <= 0.5,
                         f"pair at 52.2% and 47.8% ends within 0.5% ({duty_k:.2f}%, {duty_k4:.2f}%)")
    status = await bench.read(STATUS)
    checks.check(not status & TRIM_FAIL, "trim_fail clear")

    # one rounding comparison of 3 cycles for each search
    checks.check(bench.half_cycles == 8 * 3, f"half bits high for 8 rounding steps of 3 cycles ({bench.half_cycles})")
    checks.check(bench.stray_half == 0, f"no half bit outside its pair and mode ({bench.stray_half} cycles)")
    checks.close(bench)


async def out_of_bands(dut, case, reference_hz, divide, code):
    checks = Checks(dut, case)
    loop_parameters = parameters()
    bench = Bench(dut, model_loop(loop_parameters, reference_hz, divide), reference_hz)
    await bench.reset()
    await bench.write(DIVIDE, divide)
    checks.check(await bench.run_until(["FAIL", "READY"]), "sequence ends")
    checks.check(bench.state() == "FAIL", f"FAIL reached (state {bench.state()})")
    checks.check(int(dut.band.value) == code, f"search ran to band {code} ({int(dut.band.value)})")
    checks.check("LOCK" not in [STATES[state] for state in bench.states], "LOCK never entered")

    # status held in FAIL, and start runs the search again
    await bench.run(200)
    status = await bench.read(STATUS)
    checks.check(status & (BAND_FAIL | LOCK_FAIL | CAL_DONE | LOCK) == BAND_FAIL, f"band_fail alone ({status:#04x})")
    checks.check(bench.state() == "FAIL" and int(dut.preset.value) == 1 and int(dut.pfd_en.value) == 0,
                 "FAIL holds the preset and the PFD in reset")
    await bench.write(CONTROL, START)
    checks.check(await bench.run_until(["BAND"], 10), "start leaves FAIL for BAND")
    checks.check(await bench.run_until(["FAIL"], 500), "band search fails again")
    checks.close(bench)


@cocotb.test()
async def out_of_bands_high(dut):
    """Reference at 150 MHz, divide by 16: every band is too slow."""
    await out_of_bands(dut, "out_of_bands_high", 150e6, 16, 0)


@cocotb.test()
async def out_of_bands_low(dut):
    """Reference at 15 MHz, divide by 10: every band is too fast."""
    await out_of_bands(dut, "out_of_bands_low", 15e6, 10, 7)


async def lock_never_comes(dut, case, control, band_entries):
    checks = Checks(dut, case)
    loop_parameters = parameters()
    divide = quiet_divide(loop_parameters)
    checks.check(divide is not None, "a divide ratio whose bands run clear of the lock windows at vmid")
    divide = divide or 16
    bench = Bench(dut, model_loop(loop_parameters, 50e6, divide), 50e6)
    bench.pfd_broken = True
    await bench.reset()
    if divide != 16:
        await bench.write(DIVIDE, divide)
    if control:
        await bench.write(CONTROL, control)
    for attempt in range(band_entries):
        checks.check(await bench.run_until(["FAIL"], 2 * SEQUENCE_LIMIT), f"FAIL reached (state {bench.state()})")
        if attempt + 1 < band_entries:
            checks.check(await bench.run_until(["BAND"], 4), "retry at BAND")
    await bench.run(500)
    names = [STATES[state] for state in bench.states]
    entries = sum(1 for before, after in zip(names, names[1:]) if after == "BAND" and before != "BAND")
    checks.check(entries == band_entries, f"{band_entries} band searches ({entries})")
    lock_cycles = names.count("LOCK")
    checks.check(32 * WINDOW <= lock_cycles / band_entries < 33 * WINDOW,
                 f"LOCK lasts 32 windows each time ({lock_cycles} cycles in all)")
    status = await bench.read(STATUS)
    checks.check(status & (BAND_FAIL | LOCK_FAIL | LOCK) == LOCK_FAIL, f"lock_fail alone ({status:#04x})")
    checks.check(bench.state() == "FAIL" and int(dut.preset.value) == 1, "FAIL held with the preset on")
    checks.close(bench)


@cocotb.test()
async def lock_never_comes_once(dut):
    """A loop whose pump gives no charge: LOCK times out into FAIL."""
    await lock_never_comes(dut, "lock_never_comes", 0, 1)


@cocotb.test()
async def lock_never_comes_retry(dut):
    """The same with auto_recal: one retry, then FAIL held."""
    await lock_never_comes(dut, "lock_never_comes_auto_recal", AUTO_RECAL, 2)


@cocotb.test()
async def divide_written_in_ready(dut):
    """Writing 10 to DIVIDE in READY restarts at BAND and relocks on the band for 500 MHz."""
    checks = Checks(dut, "divide_written_in_ready")
    loop_parameters = parameters()
    bench = await calibrated(dut, checks, model_loop(loop_parameters, 50e6))
    await bench.write(DIVIDE, 10)
    await bench.run(2)
    checks.check(bench.state() == "BAND", f"restart at BAND ({bench.state()})")
    status = await bench.read(STATUS)
    checks.check(status & (LOCK | CAL_DONE) == 0, f"lock and cal_done cleared ({status:#04x})")
    checks.check(int(dut.nsel.value) == 0, f"nsel reads 0 ({int(dut.nsel.value)})")
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", "READY again")
    wants = expected_bands(loop_parameters, 500e6)
    checks.check(int(dut.band.value) in wants, f"band {int(dut.band.value)} is a band for 500 MHz {wants}")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE, f"lock and cal_done ({status:#04x})")
    checks.close(bench)


@cocotb.test()
async def refused_divide_write(dut):
    """Writes of 17 and 9 to DIVIDE in READY are refused and change nothing but bad_write."""
    checks = Checks(dut, "refused_divide_write")
    bench = await calibrated(dut, checks, model_loop(parameters(), 50e6))
    start = len(bench.states)
    for value in (17, 9):
        await bench.write(DIVIDE, value)
    await bench.run(5 * WINDOW)
    checks.check(all(STATES[state] == "READY" for state in bench.states[start:]), "READY throughout")
    checks.check(all(bench.locks[start:]), "lock held throughout")
    checks.check(int(dut.nsel.value) == 6 and await bench.read(DIVIDE) == 16, "N still 16")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE | BAD_WRITE, f"bad_write set, nothing else ({status:#04x})")
    await bench.write(STATUS, BAD_WRITE)
    checks.check(await bench.read(STATUS) == LOCK | CAL_DONE, "bad_write cleared by writing 1")
    checks.close(bench)


async def edge_offset(dut, offset_s):
    case = f"divided_edge_{offset_s * 1e12:+.0f}ps"
    checks = Checks(dut, case)
    bench = await calibrated(dut, checks, IdealDivider(50e6, 1 / 50e6 + offset_s))
    start = len(bench.locks)
    await bench.run(20 * WINDOW)
    checks.check(all(bench.locks[start:]), "lock held for 20 windows")
    status = await bench.read(STATUS)
    checks.check(not status & LOSS_OF_LOCK, f"no loss of lock ({status:#04x})")
    checks.close(bench)


@cocotb.test()
async def divided_edge_on_reference(dut):
    """Divided edge at the same instant as the reference edge."""
    await edge_offset(dut, 0.0)


@cocotb.test()
async def divided_edge_late(dut):
    """Divided edge 5 ps after the reference edge."""
    await edge_offset(dut, 5e-12)


@cocotb.test()
async def divided_edge_early(dut):
    """Divided edge 5 ps before the reference edge."""
    await edge_offset(dut, -5e-12)


@cocotb.test()
async def slipping_from_start(dut):
    """A loop stuck at 792 MHz, divide by 16, never reads as locked."""
    checks = Checks(dut, "slipping_from_start")
    bench = Bench(dut, IdealDivider(792e6 / 16, 1 / 50e6), 50e6)
    await bench.reset()
    checks.check(await bench.run_until(["FAIL", "READY"]), "sequence ends")
    checks.check(bench.state() == "FAIL", f"FAIL reached ({bench.state()})")
    checks.check(not any(bench.locks), "lock never read 1")
    status = await bench.read(STATUS)
    checks.check(status & (LOCK_FAIL | BAND_FAIL) == LOCK_FAIL, f"lock_fail ({status:#04x})")
    checks.close(bench)


async def slipping_in_ready(dut, case, control):
    checks = Checks(dut, case)
    source = IdealDivider(50e6, 1 / 50e6)
    bench = await calibrated(dut, checks, source, control=control)
    source.retune(792e6 / 16)
    start = len(bench.locks)
    await bench.run(40 * WINDOW)
    locks = bench.locks[start:]
    checks.check(0 in locks, "lock falls")
    checks.check(not any(locks[locks.index(0):]), "lock never reads 1 again")
    status = await bench.read(STATUS)
    checks.check(bool(status & LOSS_OF_LOCK), f"sticky loss of lock ({status:#04x})")
    return checks, bench


@cocotb.test()
async def slipping_in_ready_held(dut):
    """Locked, then slipping at 792 MHz without auto_recal: READY with lock low."""
    checks, bench = await slipping_in_ready(dut, "slipping_in_ready", 0)
    checks.check(bench.state() == "READY", f"stays in READY ({bench.state()})")
    checks.close(bench)


@cocotb.test()
async def slipping_in_ready_recal(dut):
    """Locked, then slipping at 792 MHz with auto_recal: recalibration fails and FAIL holds."""
    checks, bench = await slipping_in_ready(dut, "slipping_in_ready_auto_recal", AUTO_RECAL)
    slip = len(bench.locks) - 40 * WINDOW
    first_loss = bench.locks.index(0, slip)
    checks.check(await bench.run_until(["FAIL"], 6000), "recalibration fails")
    checks.check(await bench.run_until(["BAND"], 4), "one retry at BAND")
    checks.check(await bench.run_until(["FAIL"], 6000), "the retry fails")
    await bench.run(500)
    checks.check(bench.state() == "FAIL", f"FAIL held ({bench.state()})")
    checks.check(not any(bench.locks[first_loss:]), "lock never reads 1 again")
    checks.close(bench)


async def lost_edges(dut, case, control):
    checks = Checks(dut, case)
    bench = await calibrated(dut, checks, model_loop(parameters(), 50e6), control=control)
    await bench.run(3 * WINDOW)
    start = len(bench.locks)
    bench.drop = {bench.index + 10, bench.index + 11}
    await bench.run(3 * WINDOW)
    checks.check(0 in bench.locks[start:], "loss of lock seen")
    changes = [index - start for index in range(start + 1, len(bench.locks)) if bench.locks[index] != bench.locks[index - 1]]
    dut._log.info("%s: edges dropped at cycle 10, lock changes at cycles %s", case, changes)
    return checks, bench, start


@cocotb.test()
async def lost_edges_held(dut):
    """Two reference edges lost in READY without auto_recal: lock returns after four windows."""
    checks, bench, start = await lost_edges(dut, "lost_edges", 0)
    await bench.run(5 * WINDOW)
    held = len(bench.locks)
    await bench.run(2 * WINDOW)
    checks.check(all(STATES[state] == "READY" for state in bench.states[start:]), "READY throughout")
    checks.check(all(bench.locks[held:]), "lock back within 8 windows of the loss, and held")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE | LOSS_OF_LOCK, f"lock with the sticky loss flag ({status:#04x})")
    checks.close(bench)


@cocotb.test()
async def lost_edges_recal(dut):
    """Two reference edges lost in READY with auto_recal: recalibrated and locked again."""
    checks, bench, start = await lost_edges(dut, "lost_edges_auto_recal", AUTO_RECAL)
    checks.check("BAND" in [STATES[state] for state in bench.states[start:]], "restart at BAND")
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", "READY again")
    await bench.run(WINDOW)
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE | LOSS_OF_LOCK, f"lock with the sticky loss flag ({status:#04x})")
    checks.close(bench)


@cocotb.test()
async def reset_mid_sequence(dut):
    """Reset in BAND and again in TRIM: outputs return to reset values and the sequence completes."""
    checks = Checks(dut, "reset_mid_sequence")
    bench = Bench(dut, model_loop(parameters(), 50e6), 50e6)
    await bench.reset()
    for name, delay in (("BAND", 150), ("TRIM", 40)):
        checks.check(await bench.run_until([name]), f"{name} reached")
        await bench.run(delay)
        dut.rst_n.value = 0
        await bench.run(1)
        values = bench.outputs()
        reset_values = {"en": 0, "preset": 1, "pfd_en": 0, "rstb": 0, "det_en": 0}
        checks.check(all(values[key] == value for key, value in reset_values.items()),
                     f"reset in {name}: {', '.join(f'{key} {values[key]}' for key in reset_values)}")
        checks.check(bench.state() == "RESET", f"state RESET ({bench.state()})")
        await bench.run(3)
        dut.rst_n.value = 1
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", "READY after reset")
    checks.close(bench)


async def write_in_band(bench, checks, address, value, cycles, restart, band, named):
    """Write during the second band count, then check READY, the cycles from the write to LOCK, the band and the status."""
    checks.check(await bench.run_until(["BAND"]), "BAND reached")

    # write during the second band count
    await bench.run(COUNT_CYCLES + 40)
    written = len(bench.states)
    await bench.write(address, value)
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", f"READY reached ({bench.state()})")
    lock_at = bench.states.index(STATES.index("LOCK"), written)
    checks.check(lock_at - written == cycles, f"{restart} ({lock_at - written} cycles from the write to LOCK)")
    found = int(bench.dut.band.value)
    checks.check(found in band, f"band {found} is {named}")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE, f"lock and cal_done ({status:#04x})")
    checks.close(bench)


async def divide_written_in_band(dut, case, first, second):
    checks = Checks(dut, case)
    loop_parameters = parameters()
    bench = Bench(dut, model_loop(loop_parameters, 50e6, first), 50e6)
    await bench.reset()
    if first != 16:
        await bench.write(DIVIDE, first)
    wants = expected_bands(loop_parameters, second * 50e6)
    await write_in_band(bench, checks, DIVIDE, second, SEARCH_CYCLES + 2, "the search starts again after the write",
                        wants, f"a band for N = {second} {wants}")


@cocotb.test()
async def divide_ten_written_in_band(dut):
    """N = 10 written during the second count of a search at N = 16: the search starts again for 500 MHz."""
    await divide_written_in_band(dut, "divide_ten_written_in_band", 16, 10)


@cocotb.test()
async def divide_sixteen_written_in_band(dut):
    """N = 16 written during the second count of a search at N = 10: the search starts again for 800 MHz."""
    await divide_written_in_band(dut, "divide_sixteen_written_in_band", 10, 16)


@cocotb.test()
async def band_override_enabled_in_band(dut):
    """The override of the band next to the searched one, enabled during the search, is taken at once."""
    checks = Checks(dut, "band_override_enabled_in_band")
    loop_parameters = parameters()
    code = neighbour_band(loop_parameters, expected_bands(loop_parameters, 800e6), 800e6)
    bench = Bench(dut, model_loop(loop_parameters, 50e6), 50e6)
    await bench.reset()
    await bench.write(BAND, code)
    await write_in_band(bench, checks, CONTROL, BAND_OVERRIDE, COUNT_CYCLES + 2,
                        "the fourth count alone follows the write", [code], f"the override {code}")


async def fourth_count(dut, case, count, enters_lock):
    checks = Checks(dut, case)
    bench = Bench(dut, counted_divider(count), 50e6)
    await bench.reset()
    checks.check(await bench.run_until(["LOCK", "FAIL"]), "search ends")
    _, length = stretch(bench.states, "BAND")
    checks.check(length == SEARCH_CYCLES, f"search of {SEARCH_CYCLES} cycles ({length})")
    code = 7 if count > 64 else 0
    checks.check(int(dut.band.value) == code, f"search ran to band {code} ({int(dut.band.value)})")
    status = await bench.read(STATUS)
    if enters_lock:
        checks.check(bench.state() == "LOCK", f"a fourth count of {count} enters LOCK ({bench.state()})")
        checks.check(not status & (BAND_FAIL | LOCK_FAIL), f"no band_fail ({status:#04x})")
    else:
        checks.check(bench.state() == "FAIL", f"a fourth count of {count} ends in FAIL ({bench.state()})")
        checks.check(status & (BAND_FAIL | LOCK_FAIL) == BAND_FAIL, f"band_fail alone ({status:#04x})")
        checks.check("LOCK" not in [STATES[state] for state in bench.states], "LOCK never entered")
    checks.close(bench)


@cocotb.test()
async def fourth_count_lowest(dut):
    """A fourth count at the lower limit enters LOCK."""
    await fourth_count(dut, "fourth_count_lowest", REACH_LOW, True)


@cocotb.test()
async def fourth_count_below_lowest(dut):
    """A fourth count one below the lower limit ends in FAIL with band_fail."""
    await fourth_count(dut, "fourth_count_below_lowest", REACH_LOW - 1, False)


@cocotb.test()
async def fourth_count_highest(dut):
    """A fourth count at the upper limit enters LOCK."""
    await fourth_count(dut, "fourth_count_highest", REACH_HIGH, True)


@cocotb.test()
async def fourth_count_above_highest(dut):
    """A fourth count one above the upper limit ends in FAIL with band_fail."""
    await fourth_count(dut, "fourth_count_above_highest", REACH_HIGH + 1, False)


async def fourth_count_locks(dut, case, code, count):
    checks = Checks(dut, case)
    loop_parameters = least_reach_parameters(code, count / 64 * 800e6)
    bench = Bench(dut, model_loop(loop_parameters, 50e6), 50e6)
    await bench.reset()
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", f"READY reached ({bench.state()})")
    checks.check(int(dut.band.value) == code, f"band {code} ({int(dut.band.value)})")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE, f"lock and cal_done alone ({status:#04x})")
    checks.close(bench)


@cocotb.test()
async def fourth_count_lowest_locks(dut):
    """Band 0 counting 48.5, sped up by the window to 1.48 times at most: the loop locks."""
    await fourth_count_locks(dut, "fourth_count_lowest_locks", 0, REACH_LOW + 0.5)


@cocotb.test()
async def fourth_count_highest_locks(dut):
    """Band 7 counting 103.5, slowed by the window to 0.52 times at most: the loop locks."""
    await fourth_count_locks(dut, "fourth_count_highest_locks", 7, REACH_HIGH - 0.5)


def report_relock(bench, checks, written, band, new_band):
    """Log the cycles from the reference edge that took a band change to lock and to the lock flag.

    The errors run from that edge to now, so a loop that slips before now has not relocked.
    """
    checks.check(STATES[bench.states[written]] == "BAND", f"band change taken at edge {written}")
    loop = bench.source
    reference = loop.reference_edges()
    reference = reference[reference <= loop.time - bench.period / 2]
    cycles, errors = relock_index(reference, loop.feedback_edges(), written * bench.period)

    # first rise of the lock flag after the write
    flag = None
    for index in range(written + 1, len(bench.locks)):
        if bench.locks[index] and not bench.locks[index - 1]:
            flag = index + 1 - written
            break
    bench.dut._log.info("%s", relock_text(loop.divide, band, new_band, cycles, errors.size, flag))


@cocotb.test()
async def band_override_restart(dut):
    """In READY: enabling the override, a new override code and disabling it each restart at BAND.

    The two writes that move the band by one code also log the cycles to relock.
    """
    checks = Checks(dut, "band_override_restart")
    loop_parameters = parameters()
    bench = await calibrated(dut, checks, model_loop(loop_parameters, 50e6))
    searched = int(dut.band.value)
    wants = expected_bands(loop_parameters, 800e6)
    checks.check(searched in wants, f"band {searched} is one the search can end on {wants}")
    code = neighbour_band(loop_parameters, [searched], 800e6)

    # a code written with the override off changes nothing
    start = len(bench.states)
    await bench.write(BAND, code)
    await bench.run(WINDOW)
    checks.check(all(STATES[state] == "READY" for state in bench.states[start:]), "override code alone: READY held")

    # enable at the neighbouring code, then write the searched code, then disable
    band = searched
    for control, data, cycles, want, text in (
            (CONTROL, BAND_OVERRIDE, COUNT_CYCLES, code, "override enabled"),
            (BAND, searched, COUNT_CYCLES, searched, "new override code"),
            (CONTROL, 0, SEARCH_CYCLES, None, "override disabled")):
        written = len(bench.states)
        await bench.write(control, data)
        checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", f"{text}: READY again")

        # relock after a change of one code, from the second edge of the write, which the register takes
        if want is not None and want != band:
            report_relock(bench, checks, written + 2, band, want)
            band = want
        _, length = stretch(bench.states, "BAND", written)
        checks.check(length == cycles, f"{text}: BAND for {cycles} cycles ({length})")
        found = int(dut.band.value)
        if want is None:
            # a new search may end on either band where a count reads either way
            checks.check(found in wants, f"{text}: band {found} ({wants})")
        else:
            checks.check(found == want, f"{text}: band {found} ({want})")

        # the same override code again restarts nothing
        if control == CONTROL and data == BAND_OVERRIDE:
            start = len(bench.states)
            await bench.write(BAND, code)
            await bench.run(WINDOW)
            checks.check(all(STATES[state] == "READY" for state in bench.states[start:]), "same code: READY held")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE, f"lock and cal_done ({status:#04x})")
    checks.close(bench)


@cocotb.test()
async def trim_override(dut):
    """With the trim override, LOCK goes straight to READY and the written trims stay."""
    checks = Checks(dut, "trim_override")
    bench = Bench(dut, IdealDivider(50e6, 1 / 50e6), 50e6)
    await bench.reset()
    codes = [5, -3, 15, -16, 0, 7, -1, 9]
    for offset, code in enumerate(codes):
        await bench.write(5 + offset, code)
    await bench.write(CONTROL, TRIM_OVERRIDE)
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", f"READY reached ({bench.state()})")
    names = [STATES[state] for state in bench.states]
    checks.check("TRIM" not in names, "TRIM never entered")
    checks.check(names[names.index("READY") - 1] == "LOCK", "LOCK straight to READY")
    checks.check(bench.half_cycles == 0, f"no half bit raised ({bench.half_cycles} cycles)")
    outputs = [signed(int(getattr(dut, name).value)) for name in
               ("trim0", "trim1", "trim2", "trim3", "common0", "common1", "common2", "common3")]
    checks.check(outputs == codes, f"trim outputs keep the written codes ({outputs})")
    read_back = [signed(await bench.read(5 + offset)) for offset in range(8)]
    checks.check(read_back == codes, f"trim registers read back ({read_back})")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE, f"lock and cal_done alone ({status:#04x})")
    checks.check(await bench.read(CONTROL) == TRIM_OVERRIDE, "CONTROL reads the trim override")
    checks.close(bench)


@cocotb.test()
async def start_in_ready(dut):
    """start is ignored in TRIM, and in READY it runs the whole sequence again from BAND."""
    checks = Checks(dut, "start_in_ready")
    loop_parameters = parameters()
    bench = Bench(dut, model_loop(loop_parameters, 50e6), 50e6)
    await bench.reset()
    checks.check(await bench.run_until(["TRIM"]), "TRIM reached")
    written = len(bench.states)
    await bench.write(CONTROL, START)
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", "READY reached")
    checks.check("BAND" not in [STATES[state] for state in bench.states[written:]], "start in TRIM ignored")
    band = int(dut.band.value)
    codes = [int(getattr(dut, f"trim{index}").value) for index in range(4)]

    written = len(bench.states)
    await bench.write(CONTROL, START)
    await bench.run(2)
    checks.check(bench.state() == "BAND", f"start in READY restarts at BAND ({bench.state()})")
    status = await bench.read(STATUS)
    checks.check(status & (LOCK | CAL_DONE) == 0, f"lock and cal_done cleared ({status:#04x})")
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", "READY again")
    _, length = stretch(bench.states, "BAND", written)
    checks.check(length == SEARCH_CYCLES, f"a whole search of {SEARCH_CYCLES} cycles ({length})")
    checks.check("TRIM" in [STATES[state] for state in bench.states[written:]], "the trim runs again")
    wants = expected_bands(loop_parameters, 800e6)
    checks.check(int(dut.band.value) in wants, f"a band the search can end on {wants} ({int(dut.band.value)})")
    again = [int(getattr(dut, f"trim{index}").value) for index in range(4)]
    checks.check(again == codes, f"same balance codes ({again})")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE, f"lock and cal_done ({status:#04x})")
    checks.check(await bench.read(CONTROL) == 0, "start reads 0")
    checks.close(bench)


@cocotb.test()
async def loss_in_trim_recal(dut):
    """Two reference edges lost during TRIM with auto_recal: the search is abandoned and the sequence restarts."""
    checks = Checks(dut, "loss_in_trim_recal")
    bench = Bench(dut, model_loop(parameters(), 50e6), 50e6)
    await bench.reset()
    await bench.write(CONTROL, AUTO_RECAL)
    checks.check(await bench.run_until(["TRIM"]), "TRIM reached")
    entered = len(bench.states) - 1
    bench.drop = {bench.index + 10, bench.index + 11}
    checks.check(await bench.run_until(["BAND"], TRIM_CYCLES), "restart at BAND before the trim ends")
    checks.check(set(bench.states[entered:-1]) == {STATES.index("TRIM")}, "straight from TRIM to BAND")
    await bench.run(1)
    values = bench.outputs()
    checks.check(values["det_en"] == 0 and values["trim_half"] == 0 and values["common_half"] == 0,
                 f"search stopped in BAND (det_en {values['det_en']}, half bits {values['trim_half']}, "
                 f"{values['common_half']})")
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", "READY again")
    for index, duties in enumerate(PAIR_DUTIES):
        pair = bench.detector.pairs[index]
        codes = (signed(int(getattr(dut, f"trim{index}").value)), signed(int(getattr(dut, f"common{index}").value)))
        checks.check(codes == ideal_trim(pair), f"pair {index} trimmed to {codes} ({ideal_trim(pair)})")
    checks.check(bench.stray_half == 0, f"no half bit outside its pair and mode ({bench.stray_half} cycles)")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE | LOSS_OF_LOCK, f"lock with the sticky loss flag ({status:#04x})")
    checks.close(bench)


@cocotb.test()
async def trim_write_in_trim(dut):
    """Trim writes during TRIM are refused with bad_write, and taken again in READY."""
    checks = Checks(dut, "trim_write_in_trim")
    bench = Bench(dut, IdealDivider(50e6, 1 / 50e6), 50e6)
    await bench.reset()
    checks.check(await bench.run_until(["TRIM"]), "TRIM reached")

    # pair 0 as its search starts, then pair 3 during pair 0's search
    await bench.write(5, 7)
    status = await bench.read(STATUS)
    checks.check(bool(status & BAD_WRITE), f"write as the search starts refused ({status:#04x})")
    await bench.write(STATUS, BAD_WRITE)
    await bench.write(8, -8)
    status = await bench.read(STATUS)
    checks.check(bool(status & BAD_WRITE), f"write during the search refused ({status:#04x})")
    checks.check(bench.state() == "TRIM", f"still in TRIM ({bench.state()})")
    checks.check(await bench.run_until(["READY", "FAIL"]) and bench.state() == "READY", "READY reached")
    for index, duties in enumerate(PAIR_DUTIES):
        pair = bench.detector.pairs[index]
        codes = (signed(int(getattr(dut, f"trim{index}").value)), signed(int(getattr(dut, f"common{index}").value)))
        checks.check(codes == ideal_trim(pair), f"pair {index} ends at the search's {codes} ({ideal_trim(pair)})")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE | BAD_WRITE, f"bad_write with lock and cal_done ({status:#04x})")

    # taken in READY
    await bench.write(STATUS, BAD_WRITE)
    await bench.write(8, -8)
    checks.check(signed(int(dut.trim3.value)) == -8 and signed(await bench.read(8)) == -8, "write in READY taken")
    status = await bench.read(STATUS)
    checks.check(status == LOCK | CAL_DONE, f"lock and cal_done alone ({status:#04x})")
    checks.close(bench)
