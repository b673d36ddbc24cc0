"""APB master at pclk for the logic bench, returning pslverr with the data."""

from cocotb.triggers import RisingEdge, Timer

import regmap

# an entry read waits for its fetch from clk_ref, or for the register block's time-out of 256 cycles
PREADY_CYCLES = 512


class ApbError(RuntimeError):
    pass


def read(handle):
    """Integer value of a port, failing on any unknown bit."""
    text = str(handle.value)
    if not text or text.strip("01"):
        raise ApbError("%s is unknown: %s" % (handle._name, text))
    return int(text, 2)


class Apb:
    def __init__(self, dut):
        self.dut = dut

    async def transfer(self, address, data=None):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0 if data is None else 1
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(PREADY_CYCLES):
            await Timer(1, unit="ns")
            if read(dut.pready):
                break
            await RisingEdge(dut.pclk)
        else:
            raise ApbError("no pready at 0x%02x" % address)
        value = read(dut.prdata)
        error = bool(read(dut.pslverr))
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error

    async def read(self, name):
        value, error = await self.transfer(regmap.address(name))
        if error:
            raise ApbError("pslverr reading %s" % name)
        return value

    async def field(self, name, field_name):
        return regmap.field(name, field_name, await self.read(name))

    async def write(self, name, **fields):
        _, error = await self.transfer(regmap.address(name), regmap.pack(name, **fields))
        return error
