# =============================================================================
# bench_port_registers.py  reset state and APB register block of wadiq_port
# =============================================================================

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PERIOD = 3124
LANES = 16
OUTPUTS = ("word_strobe", "tx_ready", "rx_words", "rx_valid", "tx_bytes", "ref_codes", "i_codes",
           "q_codes", "edge_sel", "clock_ref_i", "clock_ref_q", "sb_req_out", "sb_msg_out",
           "sb_ack_out", "prdata", "pready", "pslverr", "trained", "lane_failed")


def field(dut, name, lane, width):
    return (int(getattr(dut, name).value) >> (lane * width)) & ((1 << width) - 1)


async def start(dut):
    dut.rst_n.value = 0
    for name in ("tx_words", "rx_bytes", "rxclk320", "sb_ack_in", "sb_req_in", "sb_msg_in",
                 "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.clk320, PERIOD, unit="ps").start())
    await Timer(700, unit="ps")
    cocotb.start_soon(Clock(dut.rxclk320, PERIOD, unit="ps").start())


async def access(dut, address, data=None):
    """One APB transfer; returns (prdata, pslverr)."""
    await FallingEdge(dut.clk320)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.paddr.value = address
    dut.pwrite.value = int(data is not None)
    dut.pwdata.value = 0 if data is None else data
    await FallingEdge(dut.clk320)
    dut.penable.value = 1
    await RisingEdge(dut.clk320)
    assert int(dut.pready.value) == 1
    result = int(dut.prdata.value), int(dut.pslverr.value)
    await FallingEdge(dut.clk320)
    dut.psel.value = 0
    dut.penable.value = 0
    return result


@cocotb.test()
async def no_unknown_output_from_first_clock(dut):
    await start(dut)
    unknown = []
    for cycle in range(300):
        await RisingEdge(dut.clk320)
        await FallingEdge(dut.clk320)
        if cycle == 20:
            dut.rst_n.value = 1
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.append((cycle, name))
    assert not unknown, f"unknown outputs {unknown[:8]}"

    # reset values
    for lane in range(LANES):
        assert field(dut, "ref_codes", lane, 6) == 24
        assert field(dut, "i_codes", lane, 9) == 256
        assert field(dut, "q_codes", lane, 9) == 256
    assert int(dut.edge_sel.value) == 0
    assert int(dut.clock_ref_i.value) == 24 and int(dut.clock_ref_q.value) == 24
    assert int(dut.trained.value) == 0 and int(dut.lane_failed.value) == 0
    assert int(dut.rx_valid.value) == 0 and int(dut.tx_ready.value) == 0
    # training asked the far die for its first pattern and waits for it
    assert int(dut.sb_req_out.value) == 1 and int(dut.sb_msg_out.value) == 0x10


@cocotb.test()
async def registers(dut):
    await start(dut)
    for _ in range(5):
        await RisingEdge(dut.clk320)
    dut.rst_n.value = 1
    for _ in range(5):
        await RisingEdge(dut.clk320)

    # reset values
    assert await access(dut, 0x000) == (0x15, 0)
    assert await access(dut, 0x014) == (0x2000_2000, 0)
    assert await access(dut, 0x01C) == (0x2000_2000, 0)
    assert await access(dut, 0x020) == (4096, 0)
    assert await access(dut, 0x024) == (0x200C_0010, 0)
    assert await access(dut, 0x010) == (24 << 8 | 24, 0)

    # writes inside the ranges
    assert (await access(dut, 0x020, 2048))[1] == 0
    assert await access(dut, 0x020) == (2048, 0)
    assert (await access(dut, 0x024, 0x4010_0008))[1] == 0
    assert await access(dut, 0x024) == (0x4010_0008, 0)
    assert (await access(dut, 0x018, 0x0100_0200))[1] == 0
    assert await access(dut, 0x018) == (0x0100_0200, 0)

    # writes outside a range change nothing
    for address, value in ((0x020, 100), (0x020, 0x1_0800), (0x024, 0x4010_0028),
                           (0x024, 0x4010_0000), (0x024, 0x4004_0008), (0x024, 0x4010_0408),
                           (0x018, 0x0000_0200), (0x008, 0x1_0000), (0x000, 0x20),
                           (0x010, 0x40), (0x004, 0), (0x00C, 0)):
        before = await access(dut, address)
        assert (await access(dut, address, value))[1] == 1, f"{address:#x} <- {value:#x} accepted"
        assert await access(dut, address) == before, f"{address:#x} changed by a refused write"

    # unmapped addresses
    for address in (0x028, 0x030, 0x0FC, 0x200, 0x102, 0xFFC):
        assert (await access(dut, address))[1] == 1, f"read of {address:#x} accepted"
        assert (await access(dut, address, 1))[1] == 1, f"write of {address:#x} accepted"

    # lane codes with override
    lane = 3
    base = 0x100 + 16 * lane
    value = 1 << 31 | 1 << 24 | 20 << 18 | 120 << 9 | 100
    assert (await access(dut, base + 4, value))[1] == 0
    assert await access(dut, base + 4) == (value, 0)
    assert field(dut, "i_codes", lane, 9) == 100 and field(dut, "q_codes", lane, 9) == 120
    assert field(dut, "ref_codes", lane, 6) == 20 and (int(dut.edge_sel.value) >> lane) & 1
    assert (await access(dut, base + 4, value | 1 << 27))[1] == 1
    assert await access(dut, base + 4) == (value, 0)
    assert (await access(dut, base + 0))[0] & 1 << 5, "hold not shown in lane status"
    assert (await access(dut, base + 0, 0))[1] == 1
    assert (await access(dut, base + 8, 5))[1] == 1
    assert (await access(dut, base + 8, 0))[1] == 0
    assert (await access(dut, base + 12, 0))[1] == 1

    # clock references
    assert (await access(dut, 0x010, 22 << 8 | 20))[1] == 0
    await FallingEdge(dut.clk320)
    assert int(dut.clock_ref_i.value) == 20 and int(dut.clock_ref_q.value) == 22
