# ----------------------------------------------------------------------
# rtl_harness.py    cocotb harness that closes esk_ctrl through the plant
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

from model.plant import Plant, fine_from_thermometer

REFERENCE_NS = 10
TDC_SETTLE_NS = 2              # tdc_q changes this long after the reference edge

# Registers
CTRL      = 0x00
BAND      = 0x04
FINE      = 0x08
TAIL      = 0x0C
GAIN      = 0x10
STATUS    = 0x14
FINE_CODE = 0x18
TRIM      = 0x20

BIAS_EN   = 1 << 0
DCO_EN    = 1 << 1
DIV_HOLD  = 1 << 2
LOOP_EN   = 1 << 3
DITHER_EN = 1 << 4

LOCKED    = 1 << 0
LOST      = 1 << 1
SATURATED = 1 << 2
AT_RAIL   = 1 << 3

RESULTS = "RTL_BENCH_RESULTS"


class CaseFailure(AssertionError):
    pass


def require_ports(dut, ports) -> None:
    """Fail, never skip, a case whose toplevel lacks a port that it needs."""
    missing = [port for port in ports if not hasattr(dut, port)]
    if missing:
        raise CaseFailure(f"toplevel has no {', '.join(missing)} port")


def feedback_schedule(edges, high: float, elapsed: float) -> list:
    """Waits in ps and fb_clk levels for rising edges at edges, high for high seconds.

    The first wait is at least 1 ps, because the schedule starts in the
    read-only phase of the reference edge.
    """
    steps = sorted([(edge, 1) for edge in edges] + [(edge + high, 0) for edge in edges])
    schedule, now = [], round(elapsed * 1e12)
    for time, level in steps:
        at = max(round(time * 1e12), now, 1)
        schedule.append((at - now, level))
        now = at
    return schedule


def check(condition, message: str) -> None:
    if not condition:
        raise CaseFailure(message)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------
@dataclass
class Cycle:
    index:    int       # rising edges of ref_clk since rst_n was released
    fine:     int
    coarse:   int
    tail:     int
    dither:   int
    div_hold: bool
    running:  bool
    lock:     bool
    code:     int
    lead:     float     # s, NaN with no feedback edge in reach
    edges:    int


@dataclass
class Harness:
    dut:      object
    plant:    Plant
    cycles:   list = field(default_factory=list)
    index:    int = -1
    feedback: bool = False
    tick:     Event = field(default_factory=Event)
    failure:  Exception | None = None

    # start-up
    async def start(self, reset_cycles: int = 4) -> None:
        dut = self.dut
        self.feedback = hasattr(dut, "fb_clk")
        dut.rst_n.value = 0
        dut.tdc_q.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.duty_cmp.value = 0
        if self.feedback:
            dut.fb_clk.value = 0
        cocotb.start_soon(Clock(dut.ref_clk, REFERENCE_NS, unit="ns").start())
        for _ in range(reset_cycles):
            await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self._run())

    async def _run(self) -> None:
        # A failure here is kept for the case to raise, so its record names it.
        try:
            await self._cycles()
        except Exception as error:
            self.failure = CaseFailure(f"{type(error).__name__}: {error}")
            self.tick.set()

    async def _cycles(self) -> None:
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.index += 1
            pins = {}
            for name in ("fine", "coarse", "tail", "dither", "div_hold", "dco_en", "bias_en", "lock"):
                value = getattr(dut, name).value
                if not value.is_resolvable:
                    raise CaseFailure(f"{name} is unknown at cycle {self.index}")
                pins[name] = int(value)
            fine = fine_from_thermometer(pins["fine"])
            running = bool(pins["dco_en"] and pins["bias_en"])
            conversion = self.plant.cycle(fine, pins["dither"], coarse=pins["coarse"],
                                          tail=pins["tail"], div_hold=bool(pins["div_hold"]),
                                          running=running)
            self.cycles.append(Cycle(self.index, fine, pins["coarse"], pins["tail"], pins["dither"],
                                     bool(pins["div_hold"]), running, bool(pins["lock"]),
                                     conversion.code, conversion.lead,
                                     len(conversion.feedback_edges)))
            tick, self.tick = self.tick, Event()
            tick.set()
            if self.feedback and conversion.feedback_edges:
                cocotb.start_soon(self._feedback(conversion.feedback_edges, 0.0))
            await Timer(TDC_SETTLE_NS, unit="ns")
            dut.tdc_q.value = conversion.word

    async def _feedback(self, edges, elapsed: float) -> None:
        high = 0.5 * self.plant.divide_ratio / self.plant.frequency_before
        for wait, level in feedback_schedule(edges, high, elapsed):
            if wait > 0:
                await Timer(wait, unit="ps")
            self.dut.fb_clk.value = level

    # register port
    async def write(self, address: int, data: int) -> None:
        await self._transfer(address, data, True)

    async def read(self, address: int) -> int:
        return await self._transfer(address, 0, False)

    async def _transfer(self, address: int, data: int, write: bool) -> int:
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await FallingEdge(dut.ref_clk)
        check(dut.pslverr.value.is_resolvable and not int(dut.pslverr.value),
              f"error response at address {address:#04x}")
        check(dut.prdata.value.is_resolvable, f"unknown read data at address {address:#04x}")
        value = int(dut.prdata.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value

    # cycles
    async def _tick(self) -> None:
        await self.tick.wait()
        if self.failure is not None:
            raise self.failure

    async def wait(self, count: int = 1) -> None:
        """Return just after the plant has run count more reference edges."""
        for _ in range(count):
            await self._tick()

    async def wait_for(self, condition, limit: int) -> int | None:
        """Cycle at which condition first holds for the latest record, or None."""
        for _ in range(limit):
            await self._tick()
            if condition(self.cycles[-1]):
                return self.cycles[-1].index
        return None

    def since(self, first: int) -> list:
        return [cycle for cycle in self.cycles if cycle.index >= first]


# ----------------------------------------------------------------------
# Loop set-up
# ----------------------------------------------------------------------
async def preset(harness: Harness, band: int, fine: int, gain: int, trim: int,
                 tail: int = 10) -> None:
    await harness.write(BAND, band)
    await harness.write(FINE, fine)
    await harness.write(TAIL, tail)
    await harness.write(GAIN, gain)
    await harness.write(TRIM, trim)
    await harness.write(CTRL, BIAS_EN | DCO_EN | DIV_HOLD)
    await harness.wait(4)


async def close_loop(harness: Harness, dither: bool) -> int:
    """Release the divider, then close the loop once its first edge has passed.

    Returns the first cycle whose conversion the closed loop uses.
    """
    running = BIAS_EN | DCO_EN | (DITHER_EN if dither else 0)
    await harness.write(CTRL, running)
    await harness.wait(2)
    await harness.write(CTRL, running | LOOP_EN)
    return harness.index


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------
def record(name: str, passed: bool, figures: dict, reason: str = "") -> None:
    path = os.environ.get(RESULTS)
    if not path:
        return
    clean = {key: (None if isinstance(value, float) and not math.isfinite(value) else value)
             for key, value in figures.items()}
    with open(path, "a") as stream:
        stream.write(json.dumps({"case": name, "passed": passed, "figures": clean,
                                 "reason": reason}) + "\n")
