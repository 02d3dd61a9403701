#!/usr/bin/env python3
# Corner characterisation and lane run

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import spice  # noqa: E402
from model import code11b7t, prbs  # noqa: E402
from channel import model as channel_model  # noqa: E402

UI = 1 / 11.2e9
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 20e-12
DRAM_EDGE = 25e-12
DRAM_OHMS = 40.0
TERM_OHMS = 40.0
WRITE_TRITS = 126
READ_TRITS = 126
PREAMBLE = [0, 2, 0, 2, 0, 2, 1, 1]
PRBS_ORDER = 15
PRBS_SEED = 0x1ACE

# ladder taps: tap n = 0.40 + 0.60 n / 63 of vdd; lower group code 0 = tap 4, upper group code 0 = tap 32
LADDER_BOTTOM = 0.40
LADDER_SPAN = 0.60
LADDER_STEPS = 63
CODE_ORIGIN = (4, 32)
CODES = 32

CELLS = ["tx_clkgen", "tx_ser2", "tx_mux4", "tx_driver", "rx_term", "rx_ladder", "rx_slicer",
         "rx_select", "rx_demux", "rx_clkbuf", "rx_delay"]

# lane timeline, seconds
T_READ = 16e-9
RX_CLOCK_LEAD = 1.5e-9
TAIL = 2.0e-9
TX_CLOCK_STOP = T_READ + 0.5e-9


def log(message):
    print(f"[corner] {message}", flush=True)


# Stimulus

def pwl(points):
    """A PWL source body from (time, value) points, times strictly increasing."""
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"PWL({body})"


def clock_points(vdd, t_start, t_stop, period=CLOCK_PERIOD, edge=CLOCK_EDGE):
    """A square clock from low, first rising edge starting at t_start, until t_stop, then low."""
    points = [(0.0, 0.0)]
    time = t_start
    while time + period <= t_stop:
        points += [(time, 0.0), (time + edge, vdd), (time + period / 2, vdd),
                   (time + period / 2 + edge, 0.0)]
        time += period
    return points


def dram_points(vdd, trits, t_first, edge=DRAM_EDGE):
    """Thevenin source: vdd (termination) until t_first, then one trit a UI, then vdd again."""
    points = [(0.0, vdd)]
    level = vdd
    for index, trit in enumerate(list(trits) + [2]):
        start = t_first + index * UI
        target = trit * vdd / 2
        if target != level:
            points += [(start, level), (start + edge, target)]
            level = target
    return points


def burst_trits():
    """The write and read bursts: 11B7T-coded PRBS15, 18 codewords each."""
    words = WRITE_TRITS // code11b7t.TRITS
    bits = prbs.prbs_bits(PRBS_ORDER, 2 * words * code11b7t.BITS, seed=PRBS_SEED)
    split = words * code11b7t.BITS
    write = code11b7t.encode_stream(bits[:split])
    read = code11b7t.encode_stream(bits[split:])
    assert len(write) == WRITE_TRITS and len(read) == READ_TRITS
    return list(write), list(read)


# Codes

def read_levels(vdd, rscale):
    """Settled read levels at our pad for trits 0, 1, 2: the DRAM source against our termination."""
    r_term = TERM_OHMS * rscale
    return [x * vdd / 2 + (vdd - x * vdd / 2) * DRAM_OHMS / (DRAM_OHMS + r_term) for x in range(3)]


def thresholds(levels, h0, h1):
    """Six DFE thresholds, index 2p+j: mid +- h0/2 + h1 (p - 1), in volts, cursors in units of the step."""
    step = levels[1] - levels[0]
    mid = levels[1]
    return [mid + step * (h0 * (j - 0.5) + h1 * (p - 1)) for p in range(3) for j in range(2)]


def ladder_code(voltage, vdd, group):
    """Nearest code of a selector group (0 lower, 1 upper), clipped to the group's reach."""
    tap = round((voltage / vdd - LADDER_BOTTOM) * LADDER_STEPS / LADDER_SPAN)
    return int(min(max(tap - CODE_ORIGIN[group], 0), CODES - 1))


def ladder_voltage(code, vdd, group):
    tap = code + CODE_ORIGIN[group]
    return vdd * (LADDER_BOTTOM + LADDER_SPAN * tap / LADDER_STEPS)


def delay_code(delays, target):
    """The code whose delay lands closest to target modulo one UI (both clock phases sample)."""
    return min(range(len(delays)), key=lambda code: abs(((delays[code] - target) / UI + 0.5) % 1 - 0.5))


def tie_lines(name, level_high, resistor=1000):
    """A code pin tied high or low through its own resistor."""
    node = "tie_hi" if level_high else "tie_lo"
    return f"Rtie_{name} {node} {name} {resistor}\n"


def code_ties(ladder_codes, coarse, fine):
    lines = ["Vtie_hi tie_hi 0 {vdd}\n", "Vtie_lo tie_lo 0 0\n"]
    for index, code in enumerate(ladder_codes):
        for tap in range(CODES):
            lines.append(tie_lines(f"sel{index}_{tap}", tap == code))
    for bit in range(4):
        lines.append(tie_lines(f"c{bit}", (coarse >> bit) & 1))
    for bit in range(8):
        lines.append(tie_lines(f"f{bit}", bit < fine))
    return "".join(lines)


# RTL stages

RTL_SOURCES = ["tb/lane_slice.sv", "rtl/ser32to8.sv", "rtl/des8to32.sv"]
RTL_CLOCK_TO_Q = 25e-12
TERM_DELAY_EDGES = 2
START_EDGE = 3


def build_rtl(folder):
    """Compile the lane's RTL stages into the run folder, so that every run uses the sources."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise spice.SimulationError("iverilog is not on PATH")
    subprocess.run([iverilog, "-g2012", "-o", str(folder / "lane_slice.vvp")]
                   + [str(ROOT / source) for source in RTL_SOURCES], check=True)


def cosim_lines(folder):
    """Bridges and the d_cosim instance of tb/lane_slice.sv, vectors MSB first."""
    q = " ".join(f"q{bit}" for bit in range(15, -1, -1))
    d_q = " ".join(f"d_q{bit}" for bit in range(15, -1, -1))
    d_d = " ".join(f"d_d{bit}" for bit in range(15, -1, -1))
    d = " ".join(f"d{bit}_rtl" for bit in range(15, -1, -1))
    ties = "".join(f"Rrtl_d{bit} d{bit}_rtl d{bit} 1000\n" for bit in range(16))
    # The model delay stands for the clock-to-q of the synthesised output flops.
    return f"""Aclocks [ck1g4_tx ck1g4_rx] [d_ck1g4_tx d_ck1g4_rx] threshold
Aread [{q}] [{d_q}] threshold
.model threshold adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
Alane [d_ck1g4_tx d_ck1g4_rx {d_q}] [d_term_en_n {d_d}] lane
.model lane d_cosim(simulation="ivlng" delay={RTL_CLOCK_TO_Q:.3e}
+ sim_args=["lane_slice.vvp" "+tx_trits+write_trits.txt" "+rx_log+read_trits.txt" "+term_delay+{TERM_DELAY_EDGES}" "+start_edge+{START_EDGE}"])
Awrite [d_term_en_n {d_d}] [term_en_rtl {d}] level
.model level dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=15p t_fall=15p)
Rrtl_term term_en_rtl term_en_n 1000
{ties}"""


def read_log(path):
    """Trits that the RTL logged after rx_demux, in arrival order. An illegal or unknown pair
    becomes 9, which never equals a sent trit."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"the RTL wrote no read log at {path}")
    trits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not words[0].isdigit() or len(words[1]) != 8 or set(words[1]) - set("012ex"):
            raise spice.SimulationError(f"{path}:{number}: unreadable line {line!r}")
        trits += [int(symbol) if symbol.isdigit() else 9 for symbol in words[1]]
    if not trits:
        raise spice.SimulationError(f"{path} is empty")
    return trits


# Characterisation

DELAY_DECK = """* read clock characterisation
.include "{header}"
.include "{netlist}"
Vrxck vdd_rxck 0 {{vdd}}
Vrx vdd_rx 0 {{vdd}}
Vsrc ck_rx_src 0 {clock}
Rsrc ck_rx_src ck_rx_in 50
Xclkbuf ck_rx_in ck_rx vdd_rxck 0 rx_clkbuf
Xdelay ck_rx c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 ck ckb vdd_rxck 0 rx_delay
{loads}
{ties}
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 0
{fine_sources}
* Start from zero with the supplies up (uic): the operating point of the
* undivided dividers and set-reset latches does not converge.
.tran 0.5p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
let index = 0
{runs}
echo "run_done"
.endc
.end
"""


def delay_characterisation(corner, folder):
    """Clock insertion delay, bench clock to ck at the slicers, at 16 coarse and 9 fine codes."""
    vdd = corner["vdd"]
    clock_start = 50e-12
    cycles = 3
    clock = pwl(clock_points(vdd, clock_start, clock_start + cycles * CLOCK_PERIOD + 1e-12))
    loads = []
    for phase, node in (("a", "ck"), ("b", "ckb")):
        for index in range(6):
            loads.append(f"Xs{phase}{index} vin vr {node} o{phase}{index}p o{phase}{index}n vdd_rx 0 rx_slicer")
        loads.append(f"Xsel{phase} " + " ".join(f"o{phase}{index}{side}" for index in range(6) for side in "pn")
                     + f" p1{phase} p0{phase} {node} t1{phase} t0{phase} vdd_rx 0 rx_select")
    loads.append("Xdemux t1a t0a t1b t0b ck ckb " + " ".join(f"q{bit}" for bit in range(16)) + " ck1g4 vdd_rx 0 rx_demux")
    loads.append("Vin vin 0 {0.6*vdd}\nVr vr 0 {0.62*vdd}\nVp1a p1a 0 0\nVp0a p0a 0 0\nVp1b p1b 0 0\nVp0b p0b 0 0")
    ties = "".join(f"Rtie_c{bit} c{bit}s c{bit} 1000\n" for bit in range(4))
    ties += "".join(f"Rtie_f{bit} f{bit}s f{bit} 1000\n" for bit in range(8))
    fine_sources = "".join(f"Vf{bit} f{bit}s 0 0\n" for bit in range(8))
    codes = [(coarse, 0) for coarse in range(16)] + [(0, fine) for fine in range(1, 9)]
    runs = []
    for number, (coarse, fine) in enumerate(codes):
        lines = [f"alter Vc{bit} dc = {vdd if (coarse >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"alter Vf{bit} dc = {vdd if bit < fine else 0}" for bit in range(8)]
        lines += ["run", f"wrdata delay_{number}.txt v(ck_rx_src) v(ck) v(ckb)", "destroy all"]
        runs.append("\n".join(lines))
    deck = folder / "delay_char.sp"
    deck.write_text(DELAY_DECK.format(header=corner["header"], netlist=corner["netlist"], clock=clock,
                                      loads="\n".join(loads), ties=ties, fine_sources=fine_sources,
                                      tstop=f"{clock_start + cycles * CLOCK_PERIOD:.4e}",
                                      runs="\n".join(runs)))
    text, seconds = spice.run(deck, folder, "delay_char.log", minutes=15)
    log(f"delay characterisation: {len(codes)} codes in {seconds:.0f} CPU s")

    delays = []
    for number in range(len(codes)):
        time, waves = measure.read_wrdata(folder / f"delay_{number}.txt", ["v(ck_rx_src)", "v(ck)", "v(ckb)"])
        source = measure.crossings(time, waves["v(ck_rx_src)"], vdd / 2, rising=True)
        clock_out = measure.crossings(time, waves["v(ck)"], vdd / 2, rising=True)
        # Take the last source edge with a ck edge after it, once the line has filled.
        edge = source[-2]
        after = clock_out[clock_out > edge]
        if len(after) == 0:
            raise spice.SimulationError(f"no ck edge after the bench clock edge at code {codes[number]}")
        delays.append(after[0] - edge)
    coarse = np.array(delays[:16])
    fine = np.array([0.0] + [delay - delays[0] for delay in delays[16:]])
    table = (coarse[:, None] + fine[None, :]).ravel()
    return table, seconds


LANE_SETUP = """* lane set-up at {corner}
.include "{header}"
.include "{netlist}"
.include "{channel}"

* bench clocks
Vtxclk ck_tx_src 0 {tx_clock}
Vrxclk ck_rx_src 0 {rx_clock}

* bench DRAM
Vdram dram_src 0 {dram}

* code ties
{ties}
* The references start settled: through the ladder's weak tap switches they would take
* tens of ns to charge their decoupling from the zero start.
{reference_start}
* RTL stages
{cosim}
* uic: the operating point of the dividers and set-reset latches does not converge
.tran 0.5p {tstop:.6e} 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata lane_wave.txt {vectors}
echo "run_done"
.endc
"""

VECTORS = ["v(pad)", "v(dram)", "v(ck)", "v(ckb)"] + [f"v(vref{index})" for index in range(6)] + \
          ["i(vtx)", "i(vtxck)", "i(vrx)", "i(vrxck)", "i(vterm)"]


def lane_stop():
    return T_READ + (len(PREAMBLE) + READ_TRITS) * UI + TAIL


def run_lane(corner, folder):
    vdd, rscale = corner["vdd"], corner["rscale"]

    # build the RTL stages
    build_rtl(folder)
    write, read = burst_trits()
    (folder / "write_trits.txt").write_text("".join(str(trit) for trit in write) + "\n")

    # pick the codes from the channel and the clock path
    cursors = channel_model.cursors(r_source=DRAM_OHMS, r_load=TERM_OHMS * rscale, source="b")
    h0, h1, t_peak = cursors["h0"], cursors["h1"], cursors["t_peak"]
    levels = read_levels(vdd, rscale)
    wanted = thresholds(levels, h0, h1)
    codes = [ladder_code(voltage, vdd, index % 2) for index, voltage in enumerate(wanted)]
    log(f"levels {[round(level, 4) for level in levels]} V, h0 {h0:.3f}, h1/h0 {h1 / h0:.3f}, "
        f"thresholds {[round(float(voltage), 4) for voltage in wanted]} V, ladder codes {codes}")
    delays, char_seconds = delay_characterisation(corner, folder)
    rx_clock_start = round((T_READ - RX_CLOCK_LEAD) / CLOCK_PERIOD) * CLOCK_PERIOD
    target = T_READ + t_peak - (rx_clock_start + CLOCK_EDGE / 2)
    code = delay_code(delays, target)
    coarse, fine = divmod(code, 9)
    log(f"delay code {code} (coarse {coarse}, fine {fine}), {delays[code] * 1e12:.1f} ps; "
        f"sampling {t_peak * 1e12:.1f} ps after the DRAM edge")

    # write the set-up and run the lane
    t_stop = lane_stop()
    setup = LANE_SETUP.format(
        corner=corner["corner"], header=corner["header"], netlist=corner["netlist"],
        channel=ROOT / "channel" / "channel.sp",
        tx_clock=pwl(clock_points(vdd, 20e-12, TX_CLOCK_STOP)),
        rx_clock=pwl(clock_points(vdd, rx_clock_start, t_stop)),
        dram=pwl(dram_points(vdd, PREAMBLE + read, T_READ)),
        ties=code_ties(codes, coarse, fine), cosim=cosim_lines(folder), tstop=t_stop,
        reference_start=".ic " + " ".join(f"v(vref{index})={ladder_voltage(code, vdd, index % 2):.5f}"
                                          for index, code in enumerate(codes)),
        vectors=" ".join(VECTORS))
    (folder / "lane_setup.sp").write_text(setup)
    deck = ROOT / "benches" / "lane.sp"
    devices = spice.count_devices(Path(corner["netlist"]).read_text(), deck.read_text(), set(CELLS))
    log(f"lane devices: {devices}")
    text, lane_seconds = spice.run(deck, folder, "lane.log", minutes=38)
    log(f"lane transient: {lane_seconds:.0f} CPU s")

    figures = judge_lane(corner, folder, write, read, t_peak)
    figures.update({
        "lane_transistors": devices["transistors"],
        "lane_devices": sum(devices.values()),
        "lane_cpu_s": round(lane_seconds),
        "characterisation_cpu_s": round(char_seconds),
        "delay_code": code,
    })
    for index, value in enumerate(codes):
        figures[f"tap_code_{index}"] = value
    for name, value in figures.items():
        print(f"{name} = {value}")


def judge_lane(corner, folder, write, read, t_peak):
    vdd = corner["vdd"]
    time, waves = measure.read_wrdata(folder / "lane_wave.txt", VECTORS, t_end=lane_stop() - 1e-12)
    figures = {}

    # write: the bench DRAM's sampler at the far pad
    write_check = measure.write_receiver(time, waves["v(dram)"], write, 0.2e-9, T_READ - 0.2e-9)
    write_errors, write_compared = write_check.errors, write_check.compared
    log(f"write: {write_errors} errors in {write_compared} trits, references "
        f"{[round(level, 4) for level in write_check.thresholds]} V, far-pad margin {write_check.margin_mv:.1f} mV")

    # read: trits logged by the RTL after rx_demux
    received = read_log(folder / "read_trits.txt")
    read_errors, read_compared, read_offset = measure.align_and_compare(read, received, (0, len(received) - len(read)))
    log(f"read: {read_errors} errors in {read_compared} trits, latency offset {read_offset}")

    # read eye at the slicer input about the ladder references
    sequence = PREAMBLE + read
    start = T_READ + t_peak
    ck = measure.crossings(time, waves["v(ck)"], vdd / 2, rising=True)
    ckb = measure.crossings(time, waves["v(ckb)"], vdd / 2, rising=True)
    samples = []
    for phase, edges in enumerate((ck, ckb)):
        for instant in edges:
            index = int(round((instant - start) / UI))
            if 0 <= index < len(sequence):
                samples.append((index, instant, phase))
    samples.sort()
    indices = [index for index, _, _ in samples]
    if indices != list(range(indices[0], indices[0] + len(indices))):
        raise spice.SimulationError(f"read clock instants do not fall one a UI: trit indices {indices[:12]}...")
    window = (time >= T_READ) & (time <= T_READ + len(sequence) * UI)
    refs = [float(np.mean(waves[f"v(vref{index})"][window])) for index in range(6)]
    instants = [instant for _, instant, _ in samples]
    trits = [sequence[index] for index in indices]
    phases = [phase for _, _, phase in samples]
    eye = measure.read_eye(time, waves["v(pad)"], instants, trits, refs, phases)
    log("read eye by threshold:\n" + measure.format_eye_table(eye))

    # keep what the eye plots need
    summary = {"corner": corner["corner"], "ui": UI,
               "write_first_instant": write_check.first_instant, "write_trits": len(write),
               "write_references": list(write_check.thresholds),
               "read_instants": instants, "read_trits": trits, "read_phases": phases, "read_references": refs}
    (folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    figures["read_eye_mv"] = eye.height_mv
    figures["read_eye_ui"] = eye.width_ui

    # energy over each burst at the pad
    write_start = write_check.first_instant - UI / 2 - t_peak
    read_start = T_READ + len(PREAMBLE) * UI + t_peak
    supply = np.full_like(time, vdd)

    def path_energy(sources, start, trits):
        return sum(measure.energy_pj_per_bit(time, supply, waves[name], start, start + trits * UI)
                   for name in sources)

    write_energy = path_energy(("i(vtx)", "i(vtxck)"), write_start, WRITE_TRITS)
    read_energy = path_energy(("i(vrx)", "i(vrxck)", "i(vterm)"), read_start, READ_TRITS)

    figures.update({
        "trit_errors": write_errors + read_errors,
        "trits_checked": write_compared + read_compared,
        "write_trit_errors": write_errors,
        "read_trit_errors": read_errors,
        "write_pj_per_bit": round(write_energy, 4),
        "read_pj_per_bit": round(read_energy, 4),
        "write_far_margin_mv": round(write_check.margin_mv, 1),
    })
    return figures


def main():
    parser = argparse.ArgumentParser(description="characterise the blocks at a corner and run the lane")
    parser.add_argument("bench", choices=["lane"])
    arguments = parser.parse_args()
    corner = spice.corner_from_environment()
    folder = corner["dir"]
    log(f"corner {corner['corner']}: vdd {corner['vdd']} V, {corner['temp']} C, rscale {corner['rscale']}, "
        f"wire_scale {corner['wire_scale']}")
    run_lane(corner, folder)


if __name__ == "__main__":
    main()
