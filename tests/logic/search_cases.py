import json
import math
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from veecal import search
from veecal.search_bench import FAULT_MARGIN, Settling, acceptable, read_table, replay, scaled

REF_NS = 31.25
SEARCH_LIMIT = 256            # REF cycles from the request to DONE
LATE_LIMIT = SEARCH_LIMIT + 20
CASE_TIMEOUT_US = 40
EXCESS_OFFSET = 267           # the RTL's excess is the count less this

# RING MODEL CONSTANTS
# A code step settles as one pole that reaches 0.1% in 49.1 ns, the slowest step of the settling table
# (32 codes down, ss_hot, schematic). After a wake the ring starts 30% fast and settles to 0.5% in 58 ns,
# the slowest parked wake on the extracted core.
STEP_TAU_NS = 49.1 / math.log(1000)
WAKE_START = 1.3
WAKE_TAU_NS = 58 / math.log(0.3 / 0.005)

TABLE = read_table(os.environ["VEECAL_TABLE"])
RECORDS = os.environ["VEECAL_RECORDS"]
SEED = int(os.environ.get("VEECAL_SEED", "1"))


def unsigned(value):
    """A signal's value as a number, or None while any bit is unknown."""
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def after(time_ns):
    return Timer(time_ns, "ns", round_mode="round")


class Ring:
    """DIV_OUT at f(dac)/16 with 50% duty, following the code through one pole; low in sleep."""

    def __init__(self, dut, frequencies, phase, dead=False):
        self.dut = dut
        self.frequencies = frequencies
        self.phase = phase          # share of a DIV_OUT period at the start, then of a half period
        self.dead = dead
        self.law = None

    def now_ns(self):
        return cocotb.utils.get_sim_time("ps") / 1000

    def code(self):
        return unsigned(self.dut.dac.value) or 0

    def retarget(self, time_ns, start_hz=None, tau_ns=STEP_TAU_NS):
        target_hz = self.frequencies[self.code()]
        start_hz = self.law.frequency(time_ns) if start_hz is None else start_hz
        self.law = Settling(start_hz, target_hz, tau_ns, time_ns)

    async def run(self):
        dut = self.dut
        if self.dead:
            dut.DIV_OUT.value = 0
            return

        # The starting phase is a share of a DIV_OUT period: the level, then the part of a half period done.
        dut.DIV_OUT.value = int(self.phase >= 0.5)
        self.phase = 2 * self.phase % 1
        code = self.code()
        self.retarget(self.now_ns(), start_hz=self.frequencies[code])
        while True:
            if dut.PD.value == 1:
                dut.DIV_OUT.value = 0
                self.phase = 0.0
                await FallingEdge(dut.PD)
                code = self.code()
                self.retarget(self.now_ns(), WAKE_START * self.frequencies[code], WAKE_TAU_NS)
                continue
            time_ns = self.now_ns()
            edge_ns = self.law.time_after(time_ns, 1 - self.phase)
            wait_ps = max(1, round((edge_ns - time_ns) * 1000))
            fired = await First(Timer(wait_ps, "ps"), dut.dac.value_change, dut.PD.value_change)
            now_ns = self.now_ns()
            if isinstance(fired, Timer):
                dut.DIV_OUT.value = 1 - int(dut.DIV_OUT.value)
                self.phase = 0.0
            else:
                self.phase += self.law.half_periods(time_ns, now_ns)
                if dut.PD.value == 0 and self.code() != code:
                    code = self.code()
                    self.retarget(now_ns)


class Observer:
    """The windows that the RTL counts and the edges that reach its counters."""

    def __init__(self, dut):
        self.dut = dut
        self.edges = []             # times of div_clock edges, ps
        self.windows = []           # (open, shut) times of the window, ps
        self.trials = []            # (code, count) at each decision, read from the RTL
        self.bench_counts = []      # edges counted here in the same windows

    async def watch_edges(self):
        while True:
            await self.dut.div_clock.value_change
            self.edges.append(cocotb.utils.get_sim_time("ps"))

    async def watch_window(self):
        gate = self.dut.search.gate
        while True:
            await RisingEdge(gate)
            opened = cocotb.utils.get_sim_time("ps")
            await FallingEdge(gate)
            self.windows.append((opened, cocotb.utils.get_sim_time("ps")))

    async def watch_decisions(self):
        search_rtl = self.dut.search
        while True:
            await FallingEdge(self.dut.REF)
            if search_rtl.decide.value == 1:
                count = search_rtl.excess.value.to_signed() + EXCESS_OFFSET
                self.trials.append((search_rtl.trial.value.to_unsigned(), count))
                opened, shut = self.windows[-1]
                inside = [edge for edge in self.edges if opened < edge < shut]
                tied = any(edge in (opened, shut) for edge in self.edges)
                self.bench_counts.append((len(inside), tied))

    def start(self):
        for watcher in (self.watch_edges, self.watch_window, self.watch_decisions):
            cocotb.start_soon(watcher())

    def forget(self):
        self.trials.clear()
        self.bench_counts.clear()


class Case:
    """One case: its checks, its searches' cycle counts and its record."""

    def __init__(self, dut, name, frequencies=None, phase=None, dead=False):
        self.dut = dut
        self.name = name
        self.frequencies = frequencies or TABLE["f_hz"]
        self.phase = random.Random(f"{SEED}:{name}").random() if phase is None else phase
        self.dead = dead
        self.ring_task = None
        self.observer = Observer(dut)
        self.messages = []
        self.cycles = []
        self.band = None
        self.fault = None

    def check(self, condition, message):
        if not condition:
            self.messages.append(message)
            self.dut._log.error("%s: %s", self.name, message)
        return condition

    def value(self, signal):
        return unsigned(signal.value)

    async def begin(self):
        dut = self.dut
        dut.RST_N.value = 0
        dut.PD.value = 0
        dut.CAL.value = 0
        dut.BAND_LOAD.value = 0
        dut.BAND_IN.value = 0
        dut.DIV_OUT.value = 0
        await after(1)
        cocotb.start_soon(Clock(dut.REF, REF_NS, "ns").start())
        self.observer.start()
        await after(3 * REF_NS)
        self.start_ring()

    def start_ring(self, phase=None):
        if self.ring_task:
            self.ring_task.cancel()
        ring = Ring(self.dut, self.frequencies, self.phase if phase is None else phase, self.dead)
        self.ring_task = cocotb.start_soon(ring.run())

    async def release_reset(self):
        await FallingEdge(self.dut.REF)
        await after(REF_NS / 8)
        self.dut.RST_N.value = 1

    async def pulse(self, signal, cycles=2):
        signal.value = 1
        await after(cycles * REF_NS)
        signal.value = 0

    async def load(self, code, cycles=2):
        self.dut.BAND_IN.value = code
        await after(REF_NS / 4)
        await self.pulse(self.dut.BAND_LOAD, cycles)
        await after(REF_NS)

    async def cycles_to_done(self, limit=LATE_LIMIT):
        """REF rising edges from now until the one that raised DONE, or None past the limit."""
        for cycle in range(1, limit + 1):
            await RisingEdge(self.dut.REF)
            await FallingEdge(self.dut.REF)
            if self.dut.DONE.value == 1:
                return cycle
        return None

    async def search(self, held, label):
        """A search from its request to DONE: its cycles, BAND held until the result is written, the counts
        checked against the edges, and the code against band_search on the same counts."""
        self.observer.forget()
        band_history = []
        watcher = cocotb.start_soon(self.follow_band(band_history))
        cycles = await self.cycles_to_done()
        watcher.cancel()
        if not self.check(cycles is not None, f"{label}: no DONE within {LATE_LIMIT} REF cycles"):
            return None
        self.cycles.append(cycles)
        self.check(cycles <= SEARCH_LIMIT, f"{label}: DONE after {cycles} REF cycles")
        self.check(all(code == held for code in band_history[:-2]),
                   f"{label}: BAND left {held} before the result {sorted(set(band_history))}")

        # The counts must be the edges that reached the counters, and those the ring's settled frequency
        # over 28 REF cycles, to within the one edge that the window's phase decides.
        trials = list(self.observer.trials)
        for (code, count), (edges, tied) in zip(trials, self.observer.bench_counts):
            self.check(count == edges or (tied and abs(count - edges) == 1),
                       f"{label}: code {code} counted {count} where {edges} edges reached the counters")
            ideal = 0 if self.dead else \
                2 * self.frequencies[code] / search.DIVIDE * search.WINDOW_CYCLES * REF_NS * 1e-9
            self.check(abs(count - ideal) <= 1, f"{label}: code {code} counted {count} for {ideal:.2f}")
        band, fault = self.value(self.dut.BAND), self.value(self.dut.FAULT)
        try:
            picked = replay(trials, previous=held)
        except ValueError as error:
            self.check(False, f"{label}: {error}")
            return band, fault
        self.check(acceptable(band, picked.code, self.frequencies),
                   f"{label}: code {band}, band_search picks {picked.code} on the same counts {trials}")
        self.check(fault == int(picked.fault), f"{label}: FAULT {fault}, band_search says {int(picked.fault)}")
        return band, fault

    async def follow_band(self, history):
        while True:
            await FallingEdge(self.dut.REF)
            history.append(self.value(self.dut.BAND))

    def record(self):
        with open(RECORDS, "a") as handle:
            handle.write(json.dumps({"name": self.name, "passed": not self.messages, "messages": self.messages,
                                     "cycles": max(self.cycles, default=None), "band": self.band,
                                     "fault": self.fault}) + "\n")
        assert not self.messages, "; ".join(self.messages)


async def search_after_reset(dut, name, frequencies=None, phase=None):
    case = Case(dut, name, frequencies, phase)
    await case.begin()
    await case.release_reset()
    result = await case.search(32, "search after reset")
    if result:
        case.band, case.fault = result
    return case


def beyond(code, factor):
    return scaled(TABLE["f_hz"], code, search.TARGET_HZ * factor)


# CASES

@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def table_as_given(dut):
    case = await search_after_reset(dut, "table_as_given")
    case.check(case.fault == 0, f"FAULT {case.fault} on the table as given")
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def target_at_code_1(dut):
    case = await search_after_reset(dut, "target_at_code_1", scaled(TABLE["f_hz"], 1, search.TARGET_HZ))
    case.check(case.fault == 0, f"FAULT {case.fault} with the target at code 1")
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def target_at_code_62(dut):
    case = await search_after_reset(dut, "target_at_code_62", scaled(TABLE["f_hz"], 62, search.TARGET_HZ))
    case.check(case.fault == 0, f"FAULT {case.fault} with the target at code 62")
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def fault_low(dut):
    case = await search_after_reset(dut, "fault_low", beyond(0, 1 + FAULT_MARGIN))
    case.check(case.band == 0 and case.fault == 1, f"code {case.band}, FAULT {case.fault} beyond code 0")
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def fault_high(dut):
    case = await search_after_reset(dut, "fault_high", beyond(63, 1 - FAULT_MARGIN))
    case.check(case.band == 63 and case.fault == 1, f"code {case.band}, FAULT {case.fault} beyond code 63")
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def dead_ring(dut):
    case = Case(dut, "dead_ring", dead=True)
    await case.begin()
    dut.BAND_LOAD.value = 1
    dut.BAND_IN.value = 40
    await case.release_reset()
    await after(2 * REF_NS)
    dut.BAND_LOAD.value = 0
    await after(10 * REF_NS)
    dut.CAL.value = 1
    result = await case.search(40, "CAL with a dead ring")
    dut.CAL.value = 0
    if result:
        case.band, case.fault = result
        case.check(result == (40, 1), f"code {result[0]}, FAULT {result[1]}; the code must stay 40 with FAULT")
        case.check(max(case.cycles) <= 40, f"a dead ring took {max(case.cycles)} REF cycles to report")
        await after(4 * REF_NS)
        case.check(case.value(dut.dac) == 40, "dac left the kept code after a dead ring")
    case.record()


@cocotb.test(timeout_time=8 * CASE_TIMEOUT_US, timeout_unit="us")
async def div_phases(dut):
    case = Case(dut, "div_phases")
    await case.begin()
    for phase in range(8):
        dut.RST_N.value = 0
        case.start_ring(phase / 8)
        await after(3 * REF_NS)
        await case.release_reset()
        result = await case.search(32, f"DIV_OUT at phase {phase}/8")
        if result and phase == 0:
            case.band, case.fault = result
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def pd_during_search(dut):
    case = Case(dut, "pd_during_search")
    await case.begin()
    dut.BAND_LOAD.value = 1
    dut.BAND_IN.value = 40
    await case.release_reset()
    await after(2 * REF_NS)
    dut.BAND_LOAD.value = 0
    await after(10 * REF_NS)
    await case.pulse(dut.CAL)
    for _ in range(120):
        await RisingEdge(dut.REF)
    await after(REF_NS / 3)
    dut.PD.value = 1
    await after(20 * REF_NS)
    case.check(dut.DONE.value == 0 and case.value(dut.BAND) == 40 and case.value(dut.dac) == 0,
               "PD did not abort the search with the code kept and dac off")
    case.check(dut.DIV_OUT.value == 0, "DIV_OUT runs in sleep")
    dut.PD.value = 0
    result = await case.search(40, "search after the wake")
    if result:
        case.band, case.fault = result
        first = case.observer.trials[0][0] if case.observer.trials else None
        case.check(first == 32, f"the search after the wake started at code {first}, not 32")
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def reset_in_sleep(dut):
    case = Case(dut, "reset_in_sleep")
    await case.begin()
    dut.PD.value = 1
    await case.release_reset()
    await after(5 * REF_NS)
    dut.RST_N.value = 0
    await after(2 * REF_NS)
    dut.RST_N.value = 1
    await after(5 * REF_NS)
    case.check(dut.DONE.value == 0 and case.value(dut.BAND) == 32, "reset in sleep left no pending search")
    dut.PD.value = 0
    result = await case.search(32, "search after the wake")
    if result:
        case.band, case.fault = result
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def cal_in_sleep(dut):
    case = Case(dut, "cal_in_sleep")
    await case.begin()
    dut.BAND_LOAD.value = 1
    dut.BAND_IN.value = 12
    await case.release_reset()
    await after(2 * REF_NS)
    dut.BAND_LOAD.value = 0
    await after(5 * REF_NS)
    dut.PD.value = 1
    await after(5 * REF_NS)
    await case.pulse(dut.CAL)
    await after(REF_NS)
    case.check(dut.DONE.value == 0, "CAL in sleep left DONE high")
    await after(10 * REF_NS)
    case.check(case.value(dut.BAND) == 12 and case.value(dut.dac) == 0, "a search ran in sleep")
    dut.PD.value = 0
    result = await case.search(12, "search after the wake")
    if result:
        case.band, case.fault = result
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def band_load_after_reset(dut):
    case = Case(dut, "band_load_after_reset")
    await case.begin()

    # Held through the end of reset, as the whole-circuit benches do: no search at all.
    dut.BAND_IN.value = 21
    dut.BAND_LOAD.value = 1
    await case.release_reset()
    await after(REF_NS)
    dut.BAND_LOAD.value = 0
    codes = set()
    for _ in range(60):
        await FallingEdge(dut.REF)
        codes.add(case.value(dut.dac))
        case.check(dut.DONE.value == 1, "DONE fell after a load held through reset")
    case.check(codes == {21}, f"dac showed {sorted(codes, key=str)} after a load held through reset")
    case.check(not case.observer.windows, "a window opened after a load held through reset")

    # Just after the end of reset, while the search starts.
    dut.RST_N.value = 0
    await after(2 * REF_NS)
    await case.release_reset()
    for _ in range(6):
        await RisingEdge(dut.REF)
    await case.load(22)
    case.check(dut.DONE.value == 1 and case.value(dut.BAND) == 22, "a load after reset did not set DONE and BAND")
    for _ in range(SEARCH_LIMIT):
        await FallingEdge(dut.REF)
        case.check(dut.DONE.value == 1 and case.value(dut.BAND) == 22, "the search went on after a load")
    case.check(case.value(dut.dac) == 22, "dac is not the loaded code")
    case.band, case.fault = case.value(dut.BAND), case.value(dut.FAULT)
    case.record()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def band_load_during_search(dut):
    case = Case(dut, "band_load_during_search")
    await case.begin()
    await case.release_reset()
    for _ in range(100):
        await RisingEdge(dut.REF)
    case.check(dut.DONE.value == 0, "no search running 100 REF cycles after reset")
    await case.load(44)
    case.check(dut.DONE.value == 1 and case.value(dut.BAND) == 44, "a load during the search did not set DONE")
    windows = len(case.observer.windows)
    for _ in range(SEARCH_LIMIT):
        await FallingEdge(dut.REF)
        case.check(dut.DONE.value == 1 and case.value(dut.BAND) == 44, "the search went on after a load")
    case.check(len(case.observer.windows) <= windows + 1, "windows kept opening after a load")
    case.check(case.value(dut.dac) == 44 and dut.FAULT.value == 0, "dac or FAULT wrong after a load")
    case.band, case.fault = case.value(dut.BAND), case.value(dut.FAULT)
    case.record()
