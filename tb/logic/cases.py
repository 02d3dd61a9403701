"""cocotb cases of the logic bench, configured by a JSON file named in LOGIC_CASE."""

import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from dram import Dram, Pin, TRITS_PER_WORD, load_params, unpack_codes

CORE_PS = 2856
CONTROL = 0x00
STATUS = 0x10
CYCLES = 0x11
RETRIES = 0x12
PIN_BASE = 0x40


def config():
    return json.loads(Path(os.environ["LOGIC_CASE"]).read_text())


def finish(case, result):
    Path(case["result"]).write_text(json.dumps(result, indent=1))


async def reset(dut):
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.write_valid.value = 0
    cocotb.start_soon(Clock(dut.clk, CORE_PS, unit="ps").start())
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # Wait out phy's reset synchroniser, which releases the core two edges later
    for _ in range(3):
        await FallingEdge(dut.clk)


async def write_reg(dut, address, value):
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0


async def read_reg(dut, address):
    # reg_rdata is registered: the value of the address comes a core edge later
    dut.reg_addr.value = address
    await FallingEdge(dut.clk)
    return int(dut.reg_rdata.value)


def start_write_clock(dut):
    """tx_ck1g4 with its rising edges on the core's, and the load strobe."""
    fast = CORE_PS // 4

    # Strobe the third write period after each core edge, clear of both its edges
    async def strobe():
        while True:
            await RisingEdge(dut.clk)
            await Timer(2 * fast + 100, unit="ps")
            dut.tx_strobe.value = 1
            await Timer(fast, unit="ps")
            dut.tx_strobe.value = 0

    # Start in the step that reset() starts the core clock in
    cocotb.start_soon(Clock(dut.tx_ck1g4, fast, unit="ps").start())
    cocotb.start_soon(strobe())


def pack(bits):
    """Bit arrays (one row a word, pin 0 first) to one integer, bit 0 first."""
    return int.from_bytes(np.packbits(bits.reshape(-1), bitorder="little").tobytes(), "little")


@cocotb.test()
async def training(dut):
    """Train every pin around its model front end, from reset."""
    case = config()
    pins = [Pin(load_params(pin["params"]), pin["phase_ps"], pin["seed"],
                pin.get("extra_loss_db", 0.0), pin.get("skew_trits", 0)) for pin in case["pins"]]
    count = len(pins)
    batch = case.get("batch_cycles", 4)
    dram = Dram(case.get("prbs_select", 1), case.get("dram_seed"))
    dut.rx_words.value = (1 << (64 * count)) - 1
    dut.rx_valid.value = 0
    await reset(dut)
    for address, value in case.get("registers", []):
        await write_reg(dut, address, value)
    await write_reg(dut, CONTROL, 1)

    # Feed words decided with the codes at the start of each batch. Only the pin
    # in training is decided; the others read idle words, which the trainer's
    # mux never takes.
    queue, trace, last_codes = [], [], None
    cycle, limit = 0, case["max_cycles"]
    idle = (1 << (64 * count)) - 1
    codes_handle, pattern_handle, pin_handle = dut.codes, dut.pattern, dut.pin
    done_handle, timeout_handle, stage_handle = dut.done, dut.timeout, dut.stage
    while True:
        if not queue:
            codes = unpack_codes(int(codes_handle.value), count)
            pattern = int(pattern_handle.value)
            active = int(pin_handle.value)
            if active >= count:
                raise RuntimeError(f"pin index {active} of {count} pins")
            trits = dram.trits(pattern, batch * TRITS_PER_WORD)
            words = pins[active].words(trits, codes[active][0], codes[active][3])
            lane = ((1 << 64) - 1) << (64 * active)
            queue = [(idle & ~lane) | (pack(words[k]) << (64 * active)) for k in range(batch)]
            if case.get("trace") and codes != last_codes:
                trace.append({"cycle": cycle, "stage": int(stage_handle.value), "pin": active,
                              "pattern": pattern,
                              "codes": [{"delay_code": c[0], "tap_codes": c[3]} for c in codes]})
            last_codes = codes
        dut.rx_words.value = queue.pop(0)
        dut.rx_valid.value = 1
        await FallingEdge(dut.clk)
        cycle += 1
        if int(done_handle.value) or int(timeout_handle.value):
            break
        if cycle >= limit:
            raise RuntimeError(f"training still running after {cycle} core cycles")

    status = await read_reg(dut, STATUS)
    cycles = await read_reg(dut, CYCLES)
    retries = await read_reg(dut, RETRIES)
    result = {"done": status & 1, "timeout": (status >> 1) & 1, "cause": (status >> 4) & 7,
              "core_cycles": cycles, "retries": retries, "trace": trace, "pins": []}
    codes = unpack_codes(int(codes_handle.value), count)
    for p, (code, coarse, fine, taps) in enumerate(codes):
        level = await read_reg(dut, PIN_BASE + 16 * p + 11)
        errors = await read_reg(dut, PIN_BASE + 16 * p + 9)
        result["pins"].append({"delay_code": code, "coarse": coarse, "fine": fine, "tap_codes": taps,
                               "low_tap": (level >> 8) & 63, "high_tap": (level >> 16) & 63,
                               "bit_errors": errors})
    finish(case, result)


@cocotb.test()
async def code_pin_loads(dut):
    """Load codes through the registers with the override bits and read the 204 pins."""
    case = config()
    dut.rx_words.value = (1 << 64) - 1
    dut.rx_valid.value = 0
    await reset(dut)
    await write_reg(dut, PIN_BASE + 0, 3)
    levels = []
    for load in case["loads"]:
        await write_reg(dut, PIN_BASE + 1, (load["coarse"] << 4) | load["fine"])
        for r, code in enumerate(load["tap_codes"]):
            await write_reg(dut, PIN_BASE + 2 + r, code)
        # The write takes one core cycle into the register and the code pins another
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        value = dut.code_pins.value
        if not value.is_resolvable:
            raise RuntimeError(f"unknown code pin for load {load}")
        levels.append(format(int(value), "0204b")[::-1])
    finish(case, {"levels": levels})


@cocotb.test()
async def turnaround(dut):
    """Drive write bursts and log term_en_n and read_open on every core edge."""
    case = config()
    dut.rx_words.value = (1 << 64) - 1
    dut.rx_valid.value = 0
    await reset(dut)
    runs = []
    for setting in case["settings"]:
        await write_reg(dut, 0x06, setting["drain_cycles"])
        await write_reg(dut, 0x05, setting["read_latency"])
        log = []
        for edge in range(setting["write_cycles"] + setting["watch_cycles"]):
            writing = int(edge < setting["write_cycles"])
            dut.write_valid.value = writing
            await Timer(1, unit="ps")
            tx_idle = int(dut.tx_idle.value)
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
            log.append({"edge": edge, "write_valid": writing, "tx_idle": tx_idle,
                        "term_en_n": int(dut.term_en_n.value), "read_open": int(dut.read_open.value)})
        dut.write_valid.value = 0
        runs.append({"setting": setting, "log": log})
    finish(case, {"runs": runs})


@cocotb.test()
async def crossing(dut):
    """Sweep the delay code through the read ring and des8to32 with a moving read clock."""
    case = config()
    from model.prbs import Prbs
    delays = case["delay_ps"]
    half = 357
    stream = Prbs(15)
    dut.rx_ck1g4.value = 0
    dut.rx_q.value = (1 << 16) - 1
    dut.tx_strobe.value = 0

    start_write_clock(dut)
    await reset(dut)
    await write_reg(dut, PIN_BASE + 0, 2)
    await write_reg(dut, CONTROL, 1)

    def code_now():
        value = int(dut.coarse_pins.value)
        fine = bin(int(dut.fine_pins.value)).count("1")
        return 9 * value + fine

    def group(trits):
        word = 0
        for k, trit in enumerate(trits):
            word |= (0b00, 0b01, 0b11)[trit] << (2 * k)
        return word

    # Read clock: the phase follows the delay table, and every coarse step cuts
    # in a runt pulse carrying a wrong group, as a binary code passing 0111 to
    # 1000 can
    state = {"code": code_now(), "runts": 0, "stop": False}

    async def read_clock():
        while not state["stop"]:
            dut.rx_ck1g4.value = 1
            await Timer(half, unit="ps")
            dut.rx_ck1g4.value = 0
            dut.rx_q.value = group([2 * stream.next_bit() for _ in range(8)])
            code = code_now()
            extra = 0
            if code != state["code"]:
                extra = max(0, round(delays[code] - delays[state["code"]]))
                if state["code"] % 9 == 8 and code // 9 != state["code"] // 9:
                    await Timer(100, unit="ps")
                    dut.rx_ck1g4.value = 1
                    dut.rx_q.value = group([1] * 8)
                    await Timer(60, unit="ps")
                    dut.rx_ck1g4.value = 0
                    state["runts"] += 1
                    extra = max(0, extra - 160)
                state["code"] = code
            await Timer(half + extra, unit="ps")

    # Count the restarts that pin 0's ring takes on its write clock edges
    restarts = {"seen": 0}

    async def ring_restarts():
        ring = dut.pin[0].ring
        while True:
            await RisingEdge(dut.tx_ck1g4)
            restarts["seen"] += int(ring.restart.value)

    cocotb.start_soon(read_clock())
    cocotb.start_soon(ring_restarts())
    # The trainer's one PRBS checker counts NRZ bits throughout the delay stage
    engine = dut.engine
    log = []
    for cycle in range(case["cycles"]):
        await FallingEdge(dut.clk)
        taken, restarts["seen"] = restarts["seen"], 0
        log.append({"cycle": cycle, "code": code_now(), "stage": int(engine.stage.value),
                    "measure": int(engine.measure.value), "restart": taken,
                    "locked": int(engine.nrz_locked.value), "errors": int(engine.errors.value),
                    "rx_valid": int(dut.rx_valid.value)})
        if log[-1]["code"] >= case["last_code"]:
            break
    state["stop"] = True
    finish(case, {"log": log, "runts": state["runts"]})


@cocotb.test()
async def write_groups(dut):
    """Drive one write burst through phy and log tx_q between the 1.4 GHz edges."""
    case = config()
    fast = CORE_PS // 4
    pins = len(dut.rx_ck1g4)
    dut.rx_ck1g4.value = 0
    dut.rx_q.value = (1 << (16 * pins)) - 1
    dut.tx_strobe.value = 0

    # Strobe the fast edge a quarter core cycle after each core edge
    async def strobe():
        while True:
            await Timer(fast // 2, unit="ps")
            dut.tx_strobe.value = 1
            await Timer(fast, unit="ps")
            dut.tx_strobe.value = 0
            await Timer(CORE_PS - fast - fast // 2, unit="ps")

    cocotb.start_soon(Clock(dut.tx_ck1g4, fast, unit="ps").start())
    cocotb.start_soon(strobe())
    await reset(dut)

    # Log every group sent, from the first write cycle until the idle tail
    groups = []

    async def watch():
        while True:
            await FallingEdge(dut.tx_ck1g4)
            value = dut.tx_q.value
            if not value.is_resolvable:
                raise RuntimeError(f"unknown tx_q after {len(groups)} groups")
            groups.append(format(int(value), "x"))

    watcher = cocotb.start_soon(watch())
    dut.write_valid.value = 1
    for _ in range(case["write_cycles"]):
        await FallingEdge(dut.clk)
    dut.write_valid.value = 0
    for _ in range(case["watch_cycles"]):
        await FallingEdge(dut.clk)
    watcher.cancel()
    finish(case, {"pins": pins, "groups": groups})


@cocotb.test()
async def read_groups(dut):
    """Number the groups of every pin, each pin at its own read-clock phase, and log the core's words."""
    case = config()
    fast = CORE_PS // 4
    pins = len(dut.rx_ck1g4)
    phases = case["phases_ps"]
    if len(phases) != pins:
        raise RuntimeError(f"{len(phases)} phases for {pins} pins")
    dut.rx_ck1g4.value = 0
    dut.rx_q.value = 0
    dut.tx_strobe.value = 0

    # Read clocks: pin p rises at its phase in every tx_ck1g4 period, and its rising
    # edge n takes group (p << 12) + n, set up at the falling edge before
    events = sorted([(phase % fast, p, 1) for p, phase in enumerate(phases)] +
                    [((phase + fast // 2) % fast, p, 0) for p, phase in enumerate(phases)])
    counts, clocks, started = [0] * pins, [0] * pins, [False] * pins

    async def read_clocks():
        last = 0
        while True:
            for at, p, level in events:
                if at > last:
                    await Timer(at - last, unit="ps")
                last = at
                clocks[p] = level
                started[p] = started[p] or level == 1
                if not level and started[p]:
                    counts[p] += 1
                dut.rx_ck1g4.value = sum(bit << k for k, bit in enumerate(clocks))
                dut.rx_q.value = sum((((k << 12) + counts[k]) & 0xFFFF) << (16 * k) for k in range(pins))
            await Timer(fast - last, unit="ps")
            last = 0

    start_write_clock(dut)
    cocotb.start_soon(read_clocks())
    await reset(dut)
    log = []
    for _ in range(case["cycles"]):
        await FallingEdge(dut.clk)
        words = dut.rx_words.value
        log.append({"time_ps": round(get_sim_time("ps")), "valid": int(dut.rx_valid.value),
                    "words": int(words) if words.is_resolvable else None})
    finish(case, {"pins": pins, "log": log})
