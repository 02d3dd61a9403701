#!/usr/bin/env python3
"""Constraint check of the PHY logic's SDC"""

import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

PINS = 8
BUS_WIDTH = 16 * PINS
CORE_PERIOD_PS = 2857.14
FAST_PERIOD_PS = 714.29
PERIOD_TOLERANCE_PS = 0.01
VALUE_TOLERANCE_PS = 0.01
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# Figures the SDC records as Tcl variables beside the port delays
RECORDED = ("demux_setup_ps", "demux_hold_ps", "ser2_setup_ps", "ser2_hold_ps")

# Every SDC command that the design's constraints use is recorded by a stub, and any
# other command stops the check with a Tcl error.
PRELUDE = r"""
set ::handle_count 0
proc _escape {text} { string map [list "\\" "\\\\" "\n" "\\n" "\t" "\\t"] $text }
proc _handle {kind names} {
    set handle "@obj[incr ::handle_count]"
    set ::objects($handle) [list $kind $names]
    return $handle
}
proc _patterns {words} {
    set names {}
    foreach word $words {
        if {[info exists ::objects($word)]} {
            lappend names {*}[lindex $::objects($word) 1]
        } else {
            lappend names {*}$word
        }
    }
    return $names
}
proc _strip_options {words} {
    set kept {}
    foreach word $words {
        if {$word ni {-quiet -regexp -nocase}} { lappend kept $word }
    }
    return $kept
}
proc _emit_object {word} {
    lassign $::objects($word) kind names
    puts "OBJ\t$kind\t[llength $names]"
    foreach name $names { puts "NAME\t[_escape $name]" }
}
proc _emit {command arguments} {
    puts "CMD\t$command\t[llength $arguments]"
    foreach word $arguments {
        if {[info exists ::objects($word)]} {
            _emit_object $word
            continue
        }
        set handles 1
        if {[catch {llength $word} count] || $count < 2} { set handles 0 }
        if {$handles} {
            foreach item $word {
                if {![info exists ::objects($item)]} { set handles 0; break }
            }
        }
        if {$handles} {
            set names {}
            set kind ""
            foreach item $word {
                lassign $::objects($item) kind item_names
                lappend names {*}$item_names
            }
            set handle [_handle $kind $names]
            _emit_object $handle
        } else {
            puts "ARG\t[_escape $word]"
        }
    }
}
proc get_ports {args} { _handle port [_patterns [_strip_options $args]] }
proc get_clocks {args} { _handle clock [_patterns [_strip_options $args]] }
proc get_pins {args} { _handle pin [_patterns [_strip_options $args]] }
proc get_cells {args} { _handle cell [_patterns [_strip_options $args]] }
proc all_inputs {args} {
    if {"-no_clocks" in $args} { return [_handle port {@inputs_no_clocks}] }
    return [_handle port {@inputs}]
}
proc all_outputs {args} { _handle port {@outputs} }
proc all_clocks {args} { _handle clock {*} }
foreach command {current_design create_clock create_generated_clock set_timing_derate
                 set_clock_groups set_max_delay set_min_delay set_false_path
                 set_multicycle_path set_input_delay set_output_delay set_driving_cell
                 set_load set_clock_uncertainty set_clock_latency set_propagated_clock
                 set_case_analysis set_disable_timing set_max_transition
                 set_max_fanout set_input_transition set_clock_transition} {
    proc $command {args} "_emit $command \$args"
}
# The flow's helper for port budgets at the mean clock arrival: before the clock tree
# it gives '-clock NAME', after it a reference pin. Its stand-in names the mean.
rename source _source
proc source {args} {
    set path [lindex $args end]
    if {[file tail $path] ne "sdc.tcl" || [file tail [file dirname $path]] ne "signoff"} {
        return [uplevel 1 [list _source {*}$args]]
    }
    if {![file isfile $path]} { error "no arrival helper at $path" }
    _emit source [list $path]
    proc ::at_mean_arrival {clock} { list -clock $clock -reference_pin "mean_arrival:$clock" }
    return
}
if {[catch {_source $::sdc_path} message]} {
    puts "TCLERROR\t[_escape $message]"
    exit 3
}
foreach name $::recorded {
    if {[info exists ::$name]} { puts "VAR\t$name\t[_escape [set ::$name]]" }
}
puts "DONE"
"""


class CheckError(Exception):
    pass


@dataclass
class Command:
    name: str
    words: list = field(default_factory=list)

    def option(self, flag):
        for index, word in enumerate(self.words):
            if word == flag:
                if index + 1 >= len(self.words):
                    raise CheckError(f"{self.name}: {flag} has no value")
                return self.words[index + 1]
        return None

    def flag(self, flag):
        return flag in self.words

    def positional(self, with_value=()):
        left = []
        skip = False
        for index, word in enumerate(self.words):
            if skip:
                skip = False
                continue
            if isinstance(word, str) and word.startswith("-") and not _is_number(word):
                if word in with_value:
                    skip = True
                continue
            left.append(word)
        return left


def _is_number(text):
    try:
        float(text)
    except (TypeError, ValueError):
        return False
    return True


def _unescape(text):
    out = []
    index = 0
    while index < len(text):
        char = text[index]
        if char == "\\" and index + 1 < len(text):
            following = text[index + 1]
            out.append({"n": "\n", "t": "\t", "\\": "\\"}.get(following, following))
            index += 2
        else:
            out.append(char)
            index += 1
    return "".join(out)


def run_tcl(sdc_path, tclsh="tclsh"):
    """Source the SDC under recording stubs; return its commands and recorded figures."""
    sdc_path = Path(sdc_path)
    if not sdc_path.is_file():
        raise CheckError(f"no SDC file at {sdc_path}")
    if shutil.which(tclsh) is None:
        raise CheckError(f"{tclsh} not found")
    script = (f"set ::sdc_path {{{sdc_path.resolve()}}}\n"
              f"set ::recorded {{{' '.join(RECORDED)}}}\n" + PRELUDE)
    try:
        result = subprocess.run([tclsh], input=script, capture_output=True, text=True,
                                timeout=60)
    except subprocess.TimeoutExpired as error:
        raise CheckError("tclsh did not finish within 60 s") from error
    return parse_records(result.stdout, result.stderr, result.returncode)


def parse_records(stdout, stderr="", returncode=0):
    lines = stdout.splitlines()
    commands, figures = [], {}
    index = 0

    # Read each command with its arguments and objects
    def take(prefix):
        nonlocal index
        if index >= len(lines):
            raise CheckError(f"record ended early, expected {prefix}")
        parts = lines[index].split("\t")
        if parts[0] != prefix:
            raise CheckError(f"unparsed record line: {lines[index]!r}")
        index += 1
        return parts

    done = False
    while index < len(lines):
        head = lines[index].split("\t")
        if head[0] == "TCLERROR":
            raise CheckError("Tcl error in SDC: " + _unescape("\t".join(head[1:])))
        if head[0] == "DONE" and len(head) == 1:
            done = True
            index += 1
            continue
        if head[0] == "VAR" and len(head) == 3:
            figures[head[1]] = _unescape(head[2])
            index += 1
            continue
        if head[0] != "CMD" or len(head) != 3:
            raise CheckError(f"unparsed record line: {lines[index]!r}")
        index += 1
        command = Command(head[1])
        for _ in range(int(head[2])):
            kind = lines[index].split("\t")[0] if index < len(lines) else ""
            if kind == "ARG":
                command.words.append(_unescape(take("ARG")[1]))
            elif kind == "OBJ":
                _, object_kind, count = take("OBJ")
                names = [_unescape(take("NAME")[1]) for _ in range(int(count))]
                command.words.append((object_kind, names))
            else:
                raise CheckError(f"unparsed record line: {lines[index] if index < len(lines) else ''!r}")
        commands.append(command)
    if returncode != 0 or not done:
        raise CheckError(f"tclsh failed (exit {returncode}): {stderr.strip()[:400]}")
    return commands, figures


def _glob(pattern, name):
    import re
    regex = "".join(".*" if c == "*" else "." if c == "?" else re.escape(c) for c in pattern)
    return re.fullmatch(regex, name) is not None


def port_names(objects, all_ports):
    """Ports named by an object argument, from the phy's port list."""
    kind, patterns = objects
    if kind != "port":
        return []
    names = []
    for pattern in patterns:
        if pattern.startswith("@"):
            continue
        names += [port for port in all_ports if _glob(pattern, port)]
    return names


def phy_ports():
    return ([f"rx_q[{bit}]" for bit in range(BUS_WIDTH)]
            + [f"tx_q[{bit}]" for bit in range(BUS_WIDTH)]
            + [f"rx_ck1g4[{pin}]" for pin in range(PINS)] + ["clk", "tx_ck1g4"])


def _figure(figures, name, problems):
    text = figures.get(name)
    if text is None:
        problems.append(f"figure {name} is not recorded in the SDC")
        return None
    if not _is_number(text):
        problems.append(f"figure {name} is not a number: {text!r}")
        return None
    return float(text)


def _objects(command):
    return [word for word in command.words if isinstance(word, tuple)]


def check(commands, figures):
    """Return the list of constraint problems."""
    problems = []
    ports = phy_ports()

    # Clocks and their periods
    clocks = {}
    for command in commands:
        if command.name == "create_clock":
            name = command.option("-name")
            period = command.option("-period")
            sources = [n for obj in _objects(command) for n in port_names(obj, ports)]
            if name is None and sources:
                name = sources[0]
            clocks[name] = (float(period) if _is_number(period) else None, sources)
    wanted = {"clk": ("clk", CORE_PERIOD_PS), "tx_ck1g4": ("tx_ck1g4", FAST_PERIOD_PS)}
    wanted.update({f"rx_ck1g4_{pin}": (f"rx_ck1g4[{pin}]", FAST_PERIOD_PS) for pin in range(PINS)})
    for name, (port, period) in wanted.items():
        if name not in clocks:
            problems.append(f"clock {name} is not created")
            continue
        got, sources = clocks[name]
        if got is None or abs(got - period) > PERIOD_TOLERANCE_PS:
            problems.append(f"clock {name} has period {got} ps, not {period} ps")
        if sources != [port]:
            problems.append(f"clock {name} is on {sources}, not on port {port}")

    # Derate, early and late
    derates = {}
    for command in commands:
        if command.name == "set_timing_derate":
            if any(command.flag(f) for f in ("-cell_delay", "-net_delay", "-cell_check",
                                              "-rise", "-fall", "-clock", "-data")):
                problems.append("set_timing_derate is limited to part of the timing")
            values = command.positional()
            value = float(values[0]) if values and _is_number(values[0]) else None
            for side in ("-early", "-late"):
                if command.flag(side):
                    derates[side] = value
    if derates.get("-early") is None or abs(derates["-early"] - DERATE_EARLY) > 1e-6:
        problems.append(f"early derate is {derates.get('-early')}, not {DERATE_EARLY}")
    if derates.get("-late") is None or abs(derates["-late"] - DERATE_LATE) > 1e-6:
        problems.append(f"late derate is {derates.get('-late')}, not {DERATE_LATE}")

    # Port delays on rx_q and tx_q
    demux_setup = _figure(figures, "demux_setup_ps", problems)
    demux_hold = _figure(figures, "demux_hold_ps", problems)
    ser2_setup = _figure(figures, "ser2_setup_ps", problems)
    ser2_hold = _figure(figures, "ser2_hold_ps", problems)
    delays = {}
    for command in commands:
        if command.name not in ("set_input_delay", "set_output_delay"):
            continue
        clock = command.option("-clock")
        reference = command.option("-reference_pin")
        edge = "fall" if command.flag("-clock_fall") else "rise"
        values = [w for w in command.positional(("-clock", "-reference_pin")) if isinstance(w, str)]
        if len(values) != 1 or not _is_number(values[0]):
            problems.append(f"{command.name} has no single delay value: {values}")
            continue
        sides = [s for s in ("max", "min") if command.flag(f"-{s}")] or ["max", "min"]
        for obj in _objects(command):
            for port in port_names(obj, ports):
                for side in sides:
                    delays[(command.name, port, side)] = (clock, edge, float(values[0]), reference)

    def check_bus(kind, bus, clock_of, expected, label, at_mean):
        for bit in range(BUS_WIDTH):
            port = f"{bus}[{bit}]"
            for side in ("max", "min"):
                got = delays.get((kind, port, side))
                if got is None:
                    problems.append(f"{port} has no -{side} {label}")
                    continue
                clock, edge, value, reference = got
                want = expected[side]
                want_reference = f"mean_arrival:{clock_of(bit)}" if at_mean else None
                if clock != clock_of(bit) or edge != "rise":
                    problems.append(f"{port} -{side} {label} is on {clock} {edge}, not {clock_of(bit)} rise")
                elif reference != want_reference:
                    where = "the mean arrival" if at_mean else "the port's own edge"
                    problems.append(f"{port} -{side} {label} counts from {reference or 'the port edge'}, "
                                    f"not from {where} of {clock_of(bit)}")
                elif want is None or abs(value - want) > VALUE_TOLERANCE_PS:
                    problems.append(f"{port} -{side} {label} is {value} ps, not {want} ps")

    fast = clocks.get("rx_ck1g4_0", (None, []))[0]
    rx_expected = {"max": None if demux_setup is None or fast is None else fast - demux_setup,
                   "min": demux_hold}
    check_bus("set_input_delay", "rx_q", lambda bit: f"rx_ck1g4_{bit // 16}", rx_expected,
              "input delay", at_mean=False)
    tx_expected = {"max": ser2_setup, "min": None if ser2_hold is None else -ser2_hold}
    check_bus("set_output_delay", "tx_q", lambda bit: "tx_ck1g4", tx_expected, "output delay",
              at_mean=True)

    # FIFO crossing: a datapath max delay each way, not hidden by a group or false path
    def clock_names(word):
        return word[1] if isinstance(word, tuple) and word[0] == "clock" else []

    limits = {}
    for command in commands:
        if command.name != "set_max_delay":
            continue
        froms, tos = command.option("-from"), command.option("-to")
        values = [w for w in command.positional(("-from", "-to", "-through", "-comment"))
                  if isinstance(w, str)]
        if len(values) != 1 or not _is_number(values[0]):
            problems.append(f"set_max_delay has no single value: {values}")
            continue
        for source in clock_names(froms):
            for target in clock_names(tos):
                limits[(source, target)] = (float(values[0]), command.flag("-ignore_clock_latency"))
    grouped = set()
    for command in commands:
        if command.name == "set_clock_groups":
            groups = []
            for index, word in enumerate(command.words):
                if word == "-group" and index + 1 < len(command.words):
                    groups.append(set(clock_names(command.words[index + 1])))
            for first in groups:
                for second in groups:
                    if first is not second:
                        grouped |= {(a, b) for a in first for b in second}
        if command.name == "set_false_path" and not command.flag("-hold"):
            for source in clock_names(command.option("-from")):
                for target in clock_names(command.option("-to")):
                    grouped.add((source, target))
    for pin in range(PINS):
        read = f"rx_ck1g4_{pin}"
        for pair in ((read, "clk"), ("clk", read)):
            limit = limits.get(pair)
            if limit is None:
                problems.append(f"no max delay from {pair[0]} to {pair[1]}")
            elif not limit[1]:
                problems.append(f"max delay from {pair[0]} to {pair[1]} includes clock latency")
            elif not 0 < limit[0] <= FAST_PERIOD_PS + VALUE_TOLERANCE_PS:
                problems.append(f"max delay from {pair[0]} to {pair[1]} is {limit[0]} ps")
            if pair in grouped:
                problems.append(f"{pair[0]} to {pair[1]} is false or grouped, which drops the max delay")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sdc", nargs="?", default="flow/constraint.sdc")
    args = parser.parse_args(argv)
    print(f"check_sdc: reading {args.sdc}", file=sys.stderr)
    try:
        commands, figures = run_tcl(args.sdc)
        problems = check(commands, figures)
    except (CheckError, ValueError) as error:
        print(f"check_sdc: cannot check: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"check_sdc: {problem}")
    print(f"check_sdc: {len(commands)} commands read")
    print(f"flow_sdc_errors = {len(problems)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
