"""cocotb harness: the controller RTL in Icarus with the analog loop in Python."""

import heapq
from array import array

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from model.plant import Controls, Plant
from model.reference import F_REF, Reference

# The detector noise is the plan's random-jitter budget of 3.5 ps rms. It is a
# stimulus that sets the bang-bang gain, not a device noise, and the 1 ps
# modulation that measures the bandwidth stays below it.
DETECTOR_NOISE_RMS = 3.5e-12

PS = 1e12
MERGE_PS = 1000
PCLK_NS = 10
# an entry read waits for its fetch from clk_ref, or for the register block's time-out of 256 cycles
PREADY_CYCLES = 512
CTRL_INPUTS = ("n_cfg", "band_cfg", "fine_cfg", "prop_sel_cfg", "hold_cfg", "en_cfg")


class TemperatureProfile:
    """Die temperature against time: held, or ramped at a rate toward an end and then held."""

    def __init__(self, temp):
        self.origin = 0.0
        self.start = temp
        self.end = temp
        self.rate = 0.0

    def __call__(self, time):
        if self.rate == 0.0:
            return self.start
        value = self.start + self.rate * (time - self.origin)
        return min(value, self.end) if self.rate > 0 else max(value, self.end)

    def ramp(self, now, end, rate):
        """From now, move toward end at rate (K/s, a magnitude); return the ramp's duration."""
        self.start = self(now)
        self.origin = now
        self.end = end
        self.rate = rate if end >= self.start else -rate
        return abs(end - self.start) / rate


class LoopHarness:
    """Drives clk_ref, div, early, up and dn, and the APB of fostile_logic, around a Plant.

    The reference's rising edges go to clk_ref. Each stretch from one falling
    edge to the next is advanced in the plant with the words that the logic
    drove before and after the rising edge inside it. The bang-bang decision of
    that stretch reaches `early` at its end, so the synchroniser's first flop
    takes it at the next rising edge. The PFD's state at the stretch's end
    reaches `up` and `dn` just ahead of the falling edge that samples it. `div` reaches the logic one nominal
    reference period after the plant's divider edge, because the plant knows
    an edge only once its stretch is done. Counts of div edges against the
    reference differ from the plant's by at most one at a window's ends.
    """

    def __init__(self, dut, params, seed=1, noise_rms=DETECTOR_NOISE_RMS, temperature=None,
                 record=True, pclk_ns=PCLK_NS):
        self.dut = dut
        self.params = params
        self.reference = Reference(F_REF, noise_rms=noise_rms, seed=seed)
        self.plant = Plant(params, self.reference, seed=seed)
        self.temperature = temperature
        self.logic = hasattr(dut, "paddr")
        self.cycle = 0
        self.errors = array("d")
        self.periods = array("d")
        self.new_periods = array("d")
        self.words = array("l")
        self.record = record
        self.largest_error = 0.0
        self.modulation = array("d")
        self.noise = array("d")
        self._waiters = []
        self._timers = {}
        self._div_queue = []
        self._div_serial = 0
        self._last_div = None
        self._now = 0
        self._before = None
        self._task = None
        self._stopped = False
        self.lol_rises = 0
        self.pclk_ns = pclk_ns
        self.ratio_changes = []
        self._ratio = None
        self.taps = {}
        self.tapped = None
        self._handles()

    def _handles(self):
        dut = self.dut
        self.clk = dut.clk_ref
        self.early_in = dut.early
        self.div = getattr(dut, "div", None)
        self.out = [dut.band_t, dut.fine, dut.prop_sel, dut.n, dut.pfd_en, dut.hold]
        # The edge loop reads and writes the simulator's own handles, at a fifth
        # of the cost of value objects, because they bound the run time. Its
        # writes take effect at once, as cocotb's trusted inertial writes do.
        self._raw = [h._handle for h in self.out]
        self._clk_raw = self.clk._handle
        self._early_raw = self.early_in._handle
        self._up_raw = dut.up._handle
        self._dn_raw = dut.dn._handle
        self._div_raw = None if self.div is None else self.div._handle

    # controller inputs

    def configure(self, **fields):
        """Set fostile_ctrl's configuration inputs (n_cfg, band_cfg, fine_cfg, ...)."""
        for name, value in fields.items():
            if name not in CTRL_INPUTS:
                raise KeyError("no configuration input %s" % name)
            getattr(self.dut, name).value = int(value)

    async def start(self, reset_cycles=4, **fields):
        """Reset the logic and start the edges; fostile_ctrl leaves hold once configured."""
        dut = self.dut
        self.clk.value = 0
        self.early_in.value = 0
        dut.up.value = 0
        dut.dn.value = 0
        if self.div is not None:
            self.div.value = 0
        dut.rst_n.value = 0
        if self.logic:
            dut.presetn.value = 0
            for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
                getattr(dut, name).value = 0
            Clock(dut.pclk, self.pclk_ns, unit="ns", impl="gpi").start()
            cocotb.start_soon(self._count_lol())
        else:
            self.configure(**{"n_cfg": 12, "band_cfg": 0, "fine_cfg": 512, "prop_sel_cfg": 3,
                              "hold_cfg": 0, "en_cfg": 1, **fields})
        await Timer(1, unit="ns")
        self._now = 1000
        self._task = cocotb.start_soon(self._edges())
        await self.cycles(reset_cycles)
        dut.rst_n.value = 1
        if self.logic:
            dut.presetn.value = 1

    @property
    def time(self):
        """Time of the latest reference edge in the plant (s)."""
        return self.reference._base

    def stop(self):
        self._stopped = True

    async def _count_lol(self):
        while True:
            await RisingEdge(self.dut.lol)
            self.lol_rises += 1

    # waiting

    async def cycles(self, count):
        """Wait for count reference cycles (stretches of the plant)."""
        event = Event()
        heapq.heappush(self._waiters, (self.cycle + count, id(event), event))
        await event.wait()

    async def until(self, condition, limit, every=16):
        """Wait until condition() holds, checked every few cycles; False after limit cycles."""
        waited = 0
        while waited < limit:
            if condition():
                return True
            step = min(every, limit - waited)
            await self.cycles(step)
            waited += step
        return condition()

    # reference

    def modulate(self, amplitude, frequency):
        self.reference.set_modulation(amplitude, frequency, self.cycle)

    def set_frequency_offset(self, ppm):
        self.reference.set_frequency_offset(ppm)

    def lose_reference(self):
        self.reference.lost = True

    def restore_reference(self):
        self.reference.lost = False

    def tap(self, signals):
        """Record early and the given logic signals ({name: handle}) at every cycle from now on."""
        self.taps = {name: handle._handle for name, handle in signals.items()}
        self.tapped = {name: array("q") for name in ["early"] + list(signals)}

    def untap(self):
        tapped, self.tapped, self.taps = self.tapped, None, {}
        return {name: list(values) for name, values in tapped.items()}

    # logic outputs

    def read(self, name):
        return int(getattr(self.dut, name).value)

    @property
    def band(self):
        return int(self.out[0].value).bit_count()

    @property
    def fine(self):
        return int(self.out[1].value)

    # APB at pclk

    async def apb_write(self, address, data):
        await self._apb(address, data)

    async def apb_read(self, address):
        return await self._apb(address, None)

    async def _apb(self, address, data):
        """One transfer, driven on falling pclk edges so that no input moves at a sampling edge."""
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        dut.penable.value = 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(PREADY_CYCLES):
            await RisingEdge(dut.pclk)
            if int(dut.pready.value):
                break
        else:
            raise RuntimeError("APB transfer at 0x%02x without pready" % address)
        await FallingEdge(dut.pclk)
        value = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        if error:
            raise RuntimeError("APB transfer at 0x%02x answered with an error" % address)
        return value

    # edges

    def _timer(self, steps):
        """A Timer of steps, kept for reuse. The edge loop is its only waiter, so one Timer
        a length serves every wait and none is built per edge."""
        timer = self._timers.get(steps)
        if timer is None:
            timer = self._timers[steps] = Timer(steps, unit="step")
        return timer

    async def _advance(self, target):
        """Move simulation time to target (ps), writing div edges due on the way."""
        queue = self._div_queue
        while queue and queue[0][0] < target - MERGE_PS:
            when, _, level = heapq.heappop(queue)
            when = max(when, self._now + 1)
            await self._timer(when - self._now)
            self._now = when
            self._div_raw.set_signal_val_binstr(0, level)
        if target > self._now:
            await self._timer(target - self._now)
            self._now = target
        while queue and queue[0][0] <= target + MERGE_PS:
            self._div_raw.set_signal_val_binstr(0, heapq.heappop(queue)[2])

    def _queue_div(self, edges):
        if self.div is None:
            return
        delay = self.reference.nominal
        for when in edges:
            half = self.reference.nominal / 2
            if self._last_div is not None:
                half = min(max((when - self._last_div) / 2, 1e-9), half)
            self._last_div = when
            rise = int(round((when + delay) * PS))
            self._div_serial += 1
            heapq.heappush(self._div_queue, (rise, self._div_serial, "1"))
            self._div_serial += 1
            heapq.heappush(self._div_queue, (rise + int(round(half * PS)), self._div_serial, "0"))

    def _controls(self):
        band_t, fine, prop_sel, n, pfd_en, hold = [h.get_signal_val_long() for h in self._raw]
        return Controls(band_t.bit_count(), fine, prop_sel, bool(hold)), n, bool(pfd_en)

    async def _edges(self):
        reference = self.reference
        plant = self.plant
        offset_ps = self._now
        self._before, _, _ = self._controls()
        while not self._stopped:
            base = reference.next_base()
            rise = offset_ps + int(round(base * PS))
            fall = offset_ps + int(round((base + reference.period / 2) * PS))

            await self._advance(rise)
            if not reference.lost:
                self._clk_raw.set_signal_val_binstr(0, "1")
            await self._advance(fall)

            after, ratio, pfd_en = self._controls()
            temperature = None if self.temperature is None else self.temperature(base)
            early, error = plant.step(self._before, after, max(ratio, 1), pfd_en, temperature)
            self._before = after
            if ratio != self._ratio:
                self.ratio_changes.append((self.cycle, ratio))
                self._ratio = ratio
            self._early_raw.set_signal_val_binstr(0, "1" if early else "0")
            self._up_raw.set_signal_val_binstr(0, "1" if plant.pulse > 0 else "0")
            self._dn_raw.set_signal_val_binstr(0, "1" if plant.pulse < 0 else "0")
            self._clk_raw.set_signal_val_binstr(0, "0")
            self._queue_div(plant.div_edges)

            size = abs(error) if error == error else reference.nominal / 2
            if size > self.largest_error:
                self.largest_error = size
            self.errors.append(error)
            self.periods.append(plant.shortest)
            self.new_periods.append(plant.shortest_new)
            if self.record:
                self.words.append(after.fine | after.band << 10)
                _, base, clean, seen = plant.edge
                self.modulation.append(0.0 if clean is None else clean - base)
                self.noise.append(0.0 if clean is None else seen - clean)
            if self.tapped is not None:
                self.tapped["early"].append(early)
                for name, handle in self.taps.items():
                    self.tapped[name].append(handle.get_signal_val_long())
            self.cycle += 1
            waiters = self._waiters
            while waiters and waiters[0][0] <= self.cycle:
                heapq.heappop(waiters)[2].set()
