"""The loop model around fostile_logic under cocotb, one reference cycle at a time."""

import math

from cocotb.triggers import Timer

from model.plant import Controls, Plant
from model.reference import F_REF, Reference

import regmap

PS = 1e-12
PCLK_PERIOD_PS = 30_000
DIV_WIDTH = 2e-9


class HarnessError(RuntimeError):
    pass


def read(handle):
    text = str(handle.value)
    if not text or text.strip("01"):
        raise HarnessError("%s is unknown: %s" % (handle._name, text))
    return int(text, 2)


class Loop:
    """Plant and reference driven from the controller's outputs.

    The plant covers the stretch around rising edge k once the controller has
    set its words at that edge, so its divider edges reach the controller one
    reference period late. The decision of edge k is presented before edge k + 1,
    where the first synchroniser flop takes it, as it would from the detector.
    """

    def __init__(self, dut, params, temp=27.0, seed=1):
        self.dut = dut
        self.params = params
        self.reference = Reference(F_REF, seed=seed)
        self.plant = Plant(params, self.reference, seed=seed, temp=temp)
        self.period = self.reference.nominal
        self.temperature = temp
        self.ramp_rate = 0.0
        self.ramp_end = temp
        self.stuck = False
        self.released = False
        self.cycle = 0
        self.pending = []
        self.origin = None
        self.before = None
        self.history = []
        self.keep = 0
        self.errors = []
        self.running = False

    # observation
    def controls(self):
        dut = self.dut
        band = bin(read(dut.band_t)).count("1")
        return Controls(band, read(dut.fine), read(dut.prop_sel), bool(read(dut.hold)))

    def record(self, keep):
        """Keep the last `keep` cycles of (cycle, error, band, word, lock, lol, pfd_en, fine, n)."""
        self.keep = keep
        self.history = []

    def frequency(self, band, fine, temp=None):
        oscillator = self.plant.oscillator
        if temp is not None and temp != oscillator.temp:
            saved = oscillator.temp
            oscillator.set_temp(temp)
            rate = oscillator.rate(band, fine, 0, 0)
            oscillator.set_temp(saved)
            return rate
        return oscillator.rate(band, fine, 0, 0)

    # stimulus
    def ramp(self, rate_per_second, end):
        self.ramp_rate = rate_per_second
        self.ramp_end = end

    def _advance_temperature(self):
        if self.ramp_rate:
            step = self.ramp_rate * self.period
            if abs(self.ramp_end - self.temperature) <= abs(step):
                self.temperature = self.ramp_end
                self.ramp_rate = 0.0
            else:
                self.temperature += math.copysign(abs(step), self.ramp_end - self.temperature)

    async def _wait_until(self, time_ps):
        now = self._now()
        if time_ps > now:
            await Timer(time_ps - now, unit="ps")

    def _now(self):
        from cocotb.utils import get_sim_time
        return int(get_sim_time(unit="ps"))

    async def _emit_until(self, limit_ps):
        """Drive pending divider edges that fall before limit_ps."""
        dut = self.dut
        while self.pending and self.pending[0][0] < limit_ps:
            when, value = self.pending.pop(0)
            await self._wait_until(when)
            dut.div.value = value

    async def run(self):
        dut = self.dut
        self.running = True
        period_ps = int(round(self.period / PS))
        dut.div.value = 0
        dut.early.value = 0
        dut.clk_ref.value = 0
        self.origin = self._now() + period_ps
        await self._wait_until(self.origin)
        self.before = Controls(0, 512, 3, True)
        while self.running:
            rise = self.origin + self.cycle * period_ps
            await self._emit_until(rise)
            await self._wait_until(rise)
            lost = self.reference.lost
            if not lost:
                dut.clk_ref.value = 1
            await Timer(1000, unit="ps")

            after = self.controls()
            ratio = read(dut.n)
            pfd_en = bool(read(dut.pfd_en))
            # a stuck ring stays still after its first release, until hold comes back
            plant_after = after
            if self.stuck:
                if not after.hold:
                    self.released = True
                    plant_after = Controls(after.band, after.fine, after.prop_sel, True)
                elif self.released:
                    self.stuck = False
            plant_before = self.before
            if self.stuck and not plant_before.hold:
                plant_before = Controls(plant_before.band, plant_before.fine,
                                        plant_before.prop_sel, True)
            self._advance_temperature()
            early, error = self.plant.step(plant_before, plant_after, max(ratio, 1),
                                           pfd_en=pfd_en, temperature=self.temperature)
            self.before = after
            dut.early.value = early

            # plant time of reference edge k maps one period after sim edge k
            offset = self.origin + period_ps - 0
            for edge in self.plant.div_edges:
                start = offset + int(round(edge / PS))
                self.pending.append((start, 1))
                self.pending.append((start + int(round(DIV_WIDTH / PS)), 0))
            self.pending.sort()

            if self.keep:
                self.history.append((self.cycle, error, after.band, read(dut.word),
                                     read(dut.lock), read(dut.lol), pfd_en, after.fine, ratio))
                if len(self.history) > self.keep:
                    del self.history[0]
            self.errors.append(error)
            if len(self.errors) > 4096:
                del self.errors[:2048]

            fall = rise + period_ps // 2
            await self._emit_until(fall)
            await self._wait_until(fall)
            if not lost:
                dut.clk_ref.value = 0
            self.cycle += 1

    def stop(self):
        self.running = False

    async def cycles(self, count):
        await Timer(int(round(count * self.period / PS)), unit="ps")


class Apb:
    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def _edge(self):
        from cocotb.triggers import RisingEdge
        await RisingEdge(self.dut.pclk)

    async def transfer(self, address, data=None):
        dut = self.dut
        await self._edge()
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0 if data is None else 1
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await self._edge()
        dut.penable.value = 1
        await Timer(1000, unit="ps")
        while not read(dut.pready):
            await self._edge()
            await Timer(1000, unit="ps")
        value = read(dut.prdata)
        error = bool(read(dut.pslverr))
        await self._edge()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error

    async def read(self, name):
        value, error = await self.transfer(regmap.address(name))
        if error:
            raise HarnessError("pslverr reading %s" % name)
        return value

    async def field(self, name, field_name):
        return regmap.field(name, field_name, await self.read(name))

    async def write(self, name, **fields):
        value, error = await self.transfer(regmap.address(name), regmap.pack(name, **fields))
        return error
