import sys
from dataclasses import dataclass, field
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from expect import ratio_code  # noqa: E402
from model import icp_table  # noqa: E402
from model.loop_model import LEVELS, T_REF, Loop  # noqa: E402

# REGISTERS
CTRL, RATIO, BAND, STATUS, ICP = 0x0, 0x1, 0x2, 0x3, 0x4
ENABLE, DRIFT_ENABLE, MANUAL_BAND, RESTART = 0x01, 0x02, 0x04, 0x08
LOCKED_BIT, LOL_SEEN_BIT, CAL_FAIL_BIT, FREQ_ALARM_BIT, REFUSED_BIT = (1 << k for k in range(5))

EDGE_SLOTS = 4
START_LIMIT = 8000   # REF cycles from enable to LOCKED
TEMP_EVERY = 16      # cycles between temperature updates of the model
DIV_HIGH_CYCLES = 2  # DIV stays high for two VCO cycles
FS = 1e-15


# BENCH
@dataclass
class Outputs:
    en: int
    en_ldo: int
    band: int
    n: int
    m: int
    icp: int
    preset: int
    hold: int
    vset_sel: int
    div_rst_n: int
    locked: int
    lol: int
    cal_fail: int


@dataclass
class Record:
    """What each reference cycle left behind, in the model's time."""

    ref_edges: list = field(default_factory=list)
    div_edges: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    vlo: list = field(default_factory=list)
    vhi: list = field(default_factory=list)


class Closure:
    def __init__(self, dut, blocks, temp):
        self.dut = dut
        self.blocks = blocks
        self.loop = Loop(blocks, temp)
        self.record = Record()
        self.div_stopped = False
        self.cycles = 0
        self.origin_fs = None
        self.pending_write = None
        self.applied = {}
        self.now = None

    async def reset(self, cycles=4):
        dut = self.dut
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.div_count.value = 0
        dut.presc_half.value = 0.0

        # a falling edge on rst_n, since the foreign-clock counters see no clock in reset
        dut.rst_n.value = 1
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.origin_fs = get_sim_time("fs") + T_REF / 2 / FS

        # the divider is held in reset through the first cycle, so its edges are dropped
        self.loop.advance(T_REF)

    def read_outputs(self):
        values = {}
        for name in Outputs.__dataclass_fields__:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise AssertionError(f"output {name} is {value} after {self.cycles} cycles")
            values[name] = int(value)
        return Outputs(**values)

    def apply(self, outputs):
        loop, applied = self.loop, self.applied
        wanted = {
            "ratio": (outputs.n, outputs.m),
            "band": outputs.band,
            "icp": outputs.icp,
            "level": LEVELS[min(outputs.vset_sel, 2)] if outputs.preset else None,
            "hold": outputs.hold,
        }
        if wanted["ratio"] not in icp_table.RATIOS:
            raise AssertionError(f"the logic drives N = {outputs.n}, m = {outputs.m}")
        for name, action in (("ratio", lambda ratio: loop.set_ratio(*ratio)),
                             ("band", loop.set_band), ("icp", loop.set_icp),
                             ("level", loop.preset), ("hold", loop.hold)):
            if wanted[name] != applied.get(name, object()):
                action(wanted[name])
                applied[name] = wanted[name]

    def write(self, address, data):
        self.pending_write = (address, data)

    async def cycle(self):
        """One reference cycle: logic outputs into the model, model edges into the logic."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        now_fs = get_sim_time("fs")
        outputs = self.read_outputs()

        # REGISTER PORT
        if self.pending_write is not None:
            dut.addr.value, dut.wdata.value = self.pending_write
            dut.we.value = 1
            self.pending_write = None
        else:
            dut.we.value = 0

        # MODEL
        self.apply(outputs)
        self.cycles += 1
        reference = (self.cycles + 1) * T_REF
        running = outputs.en_ldo and outputs.div_rst_n and not self.div_stopped
        self.loop.run_divider(running)
        delivered = self.loop.advance(reference)

        # DIV EDGES
        if len(delivered) > EDGE_SLOTS:
            raise AssertionError(f"{len(delivered)} DIV edges in one reference cycle")
        frequency = max(self.loop.ring_hz, 1e6)
        delays = [(self.origin_fs + edge / FS - now_fs) * FS * 1e9 for edge in delivered]
        if delays and delays[0] <= 0:
            raise AssertionError(f"DIV edge {delays[0]:.3f} ns in the past")
        for slot, delay in enumerate(delays):
            getattr(dut, f"div_at{slot}").value = delay
        dut.div_high.value = DIV_HIGH_CYCLES / frequency * 1e9
        dut.div_count.value = len(delays)
        if delays:
            dut.div_kick.value = 1 - int(dut.div_kick.value)

        # PRESCALER AND COMPARATORS
        dut.presc_half.value = 4 / frequency * 1e9 if outputs.en_ldo else 0.0
        measured = self.loop.measured
        dut.vctrl.value = self.loop.vctrl
        dut.vlo.value = measured.vlo_v
        dut.vhi.value = measured.vhi_v

        # RECORD
        self.record.ref_edges.append(reference)
        self.record.div_edges.extend(delivered)
        self.record.outputs.append(outputs)
        self.record.vctrl.append(self.loop.vctrl)
        self.record.vlo.append(measured.vlo_v)
        self.record.vhi.append(measured.vhi_v)
        self.now = outputs
        return outputs

    def since(self, start):
        """REF and DIV edges from reference cycle START on, for the slip count."""
        ref = self.record.ref_edges[start:]
        div = [edge for edge in self.record.div_edges if edge > ref[0] - T_REF / 2]
        return ref, div

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def until(self, condition, limit):
        """Cycles until CONDITION holds on the outputs, or None after LIMIT cycles."""
        for count in range(1, limit + 1):
            if condition(await self.cycle()):
                return count
        return None

    async def ramp(self, cold, hot, cycles, watch=None):
        """Temperature from COLD to HOT over CYCLES; WATCH gets the outputs before and after each cycle."""
        for k in range(cycles):
            if k % TEMP_EVERY == 0:
                self.loop.temp = cold + (hot - cold) * k / cycles
            before = self.now
            after = await self.cycle()
            if watch is not None:
                watch(before, after)
        self.loop.temp = hot

    async def put(self, address, data):
        self.write(address, data)
        await self.cycle()
        await self.cycle()

    async def get(self, address):
        self.dut.addr.value = address
        await self.cycle()
        await self.cycle()
        return int(self.dut.rdata.value)


# START-UP
async def cold_start(dut, blocks, temp, n, m, drift=True):
    """Reset, program the ratio with the PLL disabled, then enable it."""
    bench = Closure(dut, blocks, temp)
    await bench.reset()
    await bench.put(CTRL, 0)
    await bench.put(RATIO, ratio_code(n, m))
    await bench.put(CTRL, ENABLE | (DRIFT_ENABLE if drift else 0))
    return bench


def check(condition, message):
    if not condition:
        raise AssertionError(message)


async def locked_run(dut, blocks, temp, n, m):
    bench = await cold_start(dut, blocks, temp, n, m)
    taken = await bench.until(lambda out: out.locked or out.cal_fail, START_LIMIT)
    check(taken is not None and bench.now.locked,
          f"no LOCKED within {START_LIMIT} cycles at {n + m / 4:.2f}, {temp:g} C: {bench.now}")
    return bench
