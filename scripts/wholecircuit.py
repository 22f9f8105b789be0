#!/usr/bin/env python3
"""Whole-circuit decks for the command benches, and their runner."""
import os
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


class DeckError(Exception):
    pass


def signoff_paths(tool):
    """The sign-off header, netlist and run folder of a command bench, or exit."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SystemExit(f"{tool}: {missing} is not set")


def corner_vdd():
    """Supply of the corner that signoff runs, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise DeckError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise DeckError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 0.5 < vdd < 2.0:
        raise DeckError(f"SIGNOFF_VDD of {vdd} V is outside any corner")
    return vdd


def print_figures(result, cpu):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.6g}")


def run_decks(decks, folder, at_once=2):
    """Runs each deck in its own folder, at_once of them side by side; returns the logs."""
    spiceinit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    jobs = []
    for name, text in decks.items():
        work = os.path.join(folder, name)
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, "run.sp"), "w") as handle:
            handle.write(text)
        if not os.path.exists(os.path.join(work, ".spiceinit")):
            with open(spiceinit) as source, open(os.path.join(work, ".spiceinit"), "w") as target:
                target.write(source.read())
        jobs.append((name, work))
    env = dict(os.environ, PDK="ihp-sg13g2")
    logs = {}
    running = []
    for name, work in jobs:
        log = open(os.path.join(work, "run.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
        running.append((name, work, process, log))
        if len(running) == at_once:
            _finish(running.pop(0), logs)
    while running:
        _finish(running.pop(0), logs)
    return logs


def _finish(job, logs):
    """Waits for one deck; appends the CPU seconds of its ngspice process, user and system, to its log."""
    name, work, process, log = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    log.write(f"raw ngspice_cpu_s {usage.ru_utime + usage.ru_stime:.3f}\n")
    log.close()
    with open(os.path.join(work, "run.log")) as handle:
        text = handle.read()
    if code != 0:
        raise DeckError(f"ngspice failed on {name} (exit {code}); see {work}/run.log")
    for line in text.splitlines():
        if any(sign in line for sign in COSIM_FAILURES):
            raise DeckError(f"the sequencer did not run in {name}: {line.strip()}; see {work}/run.log")
    logs[name] = text


# d_cosim only warns when Icarus cannot load the sequencer, and the deck then runs with its
# selects and codes stuck at zero.
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")


# SOLVER
# One setting for every transient bench, checked against a converged reference by
# scripts/solver_check.py (doc/notes/solver.md).
TRAN_STEP_NS = 10
MAX_STEP_NS = 1


def tran_line(stop_ns, max_step_ns=MAX_STEP_NS):
    return f"tran {TRAN_STEP_NS}n {stop_ns}n 0 {max_step_ns}n uic"


# ROUND-ROBIN DECKS

CYCLE_NS = 500
SLOT_CYCLES = 4
LATCH_DELAY_NS = 50


def hold_nodes(channel):
    """A hold node with the inner nodes of its hold and load capacitors, for an .ic."""
    return (f"out{channel}", f"xdut.xhold.xch{channel}.xcap.1", f"xcload{channel}.1")


def slot_pwl(levels):
    """One round-robin period as a repeating PWL; levels[c] is the level in slot c (cycles 4c to 4c+3).

    Each change lands 50 ns after the rising clock edge that starts its slot, inside reset.
    """
    slot_ns = CYCLE_NS * SLOT_CYCLES
    value = ["{vdd}" if level else "0" for level in levels]
    points = [f"0 {value[-1]}"]
    for slot in range(len(levels)):
        edge = slot * slot_ns + LATCH_DELAY_NS
        points.append(f"{edge}n {value[slot - 1]} {edge + 2}n {value[slot]}")
    points.append(f"{slot_ns * len(levels)}n {value[-1]}")
    return "PWL(" + " ".join(points) + ") r=0"


def dut_lines(trim, reference_ladder=True):
    """Trim pins, the whole circuit, its output loads and the unloaded reference ladder."""
    lines = []
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit}_s 0 {{vdd*{(trim >> bit) & 1}}}")
        lines.append(f"Rtrim{bit} trim{bit}_s trim{bit} 10k")
        lines.append(f"Ctrim{bit} trim{bit} 0 100f")
    ports = ("vdd 0 vref clk " + " ".join(f"code{b}" for b in range(8)) + " "
             + " ".join(f"tap_sel{t}" for t in range(16)) + " " + " ".join(f"ch_sel{c}" for c in range(4))
             + " " + " ".join(f"trim{b}" for b in range(5)) + " out0 out1 out2 out3")
    lines.append(f"Xdut {ports} toboggan_bias")
    for channel in range(4):
        lines.append(f"XCload{channel} out{channel} 0 cap_cmim w=11.5u l=11.5u")
    if reference_ladder:
        lines.append("Xreference vref 0 " + " ".join(f"r{k}" for k in range(1, 16)) + " "
                     + " ".join(f"ru{k}" for k in range(1, 16)) + " ladder")
    return lines


def select_levels(channel, code):
    """Level of every select pin while the DAC serves channel at code; channel None selects none."""
    levels = {f"code{bit}": bool(code >> bit & 1) for bit in range(8)}
    levels.update({f"tap_sel{tap}": code >> 8 == tap for tap in range(16)})
    levels.update({f"ch_sel{number}": number == channel for number in range(4)})
    return levels


def source_lines(title, header, netlist, supply_ramp):
    return [f"* {title}", f".include {header}", f".include {netlist}",
            f".include {ROOT}/cells/toboggan_bias.spice",
            "Vsup vdd 0 PWL(0 0 100n {vdd})" if supply_ramp else "Vsup vdd 0 {vdd}",
            "Vref vref 0 PWL(0 0 100n {vref})" if supply_ramp else "Vref vref 0 {vref}",
            "Vclk clk_s 0 PULSE(0 {vdd} 0 2n 2n 248n 500n)", "Rclk clk_s clk 1k", "Cclk clk 0 20f"]


def select_source(net, waveform):
    return [f"V{net} {net}_s 0 {waveform}", f"R{net} {net}_s {net} 1k", f"C{net} {net} 0 20f"]


def select_sources(steps, waveform):
    """A source for every select pin: steps are select_levels dicts, waveform turns levels into a PWL."""
    lines = []
    for net in steps[0]:
        levels = [step[net] for step in steps]
        if all(levels) or not any(levels):
            lines += select_source(net, f"{{vdd*{int(levels[0])}}}")
        else:
            lines += select_source(net, waveform(levels))
    return lines


def circuit_lines(title, codes, trim, header, netlist, supply_ramp=True, reference_ladder=True):
    """Sources, the whole circuit, output loads and the reference ladder, selects in the round robin."""
    if not codes or len(codes) > 4 or any(not 0 <= code <= 4095 for code in codes):
        raise DeckError(f"need one to four codes from 0 to 4095, got {codes}")
    if not 0 <= trim <= 31:
        raise DeckError(f"trim code {trim} is outside 0 to 31")
    slots = list(codes) + [None] * (4 - len(codes)) if len(codes) > 1 else list(codes)
    idle = dict.fromkeys(select_levels(None, 0), False)
    per_slot = [idle if code is None else select_levels(slot, code) for slot, code in enumerate(slots)]
    lines = source_lines(title, header, netlist, supply_ramp)
    lines += select_sources(per_slot, slot_pwl)
    lines += dut_lines(trim, reference_ladder)
    return lines


def round_robin_deck(title, codes, trim, header, netlist, stop_ns, window_ns, start_volts, extra_lines=(),
                     extra_saves=(), max_step_ns=MAX_STEP_NS, options="", running_vdd=None):
    """Whole circuit with its selects driven in the sequencer's round robin, four cycles a channel.

    With running_vdd the supply starts at that level and vpp at its running value, as in the
    scheduled decks; otherwise the supply ramps from 0 V and vpp pumps up over the first 10 us.
    """
    lines = circuit_lines(title, codes, trim, header, netlist, supply_ramp=running_vdd is None)
    if running_vdd is not None:
        lines += start_lines(dict(enumerate(start_volts)), running_vdd)
    else:
        lines.append("* The hold nodes start near their codes, so the run spends its cycles on the fixed")
        lines.append("* point rather than on the first charge. The inner node of each cap_cmim, behind")
        lines.append("* its series resistor, must start there too, or it pulls the node back to 0 V.")
        starts = []
        for channel, volts in enumerate(start_volts):
            for node in hold_nodes(channel):
                starts.append(f"v({node})={volts:.6f}")
        lines.append(".ic " + " ".join(starts))
    window = f"from={stop_ns - window_ns}n to={stop_ns}n"
    lines += [".control", "save out0 out1 out2 out3 " + " ".join(f"r{k}" for k in range(1, 16)) + " xreference.t16 "
              + " ".join(extra_saves),
              tran_line(stop_ns, max_step_ns)]
    if options:
        lines.insert(-1, f"option {options}")
    for channel in range(len(codes)):
        lines.append(f"meas tran held{channel} avg v(out{channel}) {window}")
        lines.append(f"meas tran drift{channel} find v(out{channel}) at={stop_ns - 2}n")
        lines.append(f"meas tran early{channel} find v(out{channel}) at={stop_ns - window_ns - 2}n")
    for tap in range(1, 16):
        lines.append(f"meas tran tap{tap} avg v(r{tap}) {window}")
    lines.append(f"meas tran tap16 avg v(xreference.t16) {window}")
    lines.append(f'echo "raw channels {len(codes)}"')
    lines.append(f'echo "raw window_start {(stop_ns - window_ns) * 1e-9:.6e}"')
    lines.append(f'echo "raw window_stop {stop_ns * 1e-9:.6e}"')
    for channel, code in enumerate(codes):
        lines.append(f'echo "raw code{channel} {code}"')
        lines.append(f'echo "raw held{channel} $&held{channel}"')
        lines.append(f'echo "raw last{channel} $&drift{channel}"')
        lines.append(f'echo "raw before{channel} $&early{channel}"')
    for tap in range(1, 17):
        lines.append(f'echo "raw tap{tap} $&tap{tap}"')
    lines += list(extra_lines)
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


# SCHEDULED DECKS
# The DAC serves one channel at a time, in phases that start on a clock edge. Holds and the
# gate-pump rail start near their running values, and the first cycles select no channel.

VPP_OVER_VDD = 1.93
RELEASE_CYCLES = 2


def phase_pwl(levels, start_cycles):
    """A select waveform that takes levels[k] 50 ns after the clock edge of start_cycles[k]."""
    value = ["{vdd}" if level else "0" for level in levels]
    points = [f"0 {value[0]}"]
    for previous, level, cycle in zip(value, value[1:], start_cycles[1:]):
        if level != previous:
            edge = cycle * CYCLE_NS + LATCH_DELAY_NS
            points.append(f"{edge}n {previous} {edge + 2}n {level}")
    return "PWL(" + " ".join(points) + ")"


def scheduled_lines(title, phases, trim, header, netlist):
    """Sources and the whole circuit with its loads; phases are (start cycle, channel, code) in order.

    The supply starts at its level, with no ramp, because the holds and vpp start by .ic.
    """
    if not phases or phases[0][0] != 0:
        raise DeckError("the first phase must start at cycle 0")
    if any(later[0] <= earlier[0] for earlier, later in zip(phases, phases[1:])):
        raise DeckError(f"phases must start in order, got {phases}")
    if any(channel not in (None, 0, 1, 2, 3) or not 0 <= code <= 4095 for _, channel, code in phases):
        raise DeckError(f"channel or code out of range in {phases}")
    if not 0 <= trim <= 31:
        raise DeckError(f"trim code {trim} is outside 0 to 31")
    per_phase = [select_levels(channel, code) for _, channel, code in phases]
    starts = [cycle for cycle, _, _ in phases]
    lines = source_lines(title, header, netlist, supply_ramp=False)
    lines += select_sources(per_phase, lambda levels: phase_pwl(levels, starts))
    lines += dut_lines(trim, reference_ladder=False)
    return lines


def start_lines(holds, vdd):
    """An .ic for the holds (channel: volts) and vpp, and bench switches on the holds until release."""
    vpp = VPP_OVER_VDD * vdd
    release_ns = RELEASE_CYCLES * CYCLE_NS
    starts = [f"v({node})={volts:.6f}" for channel, volts in holds.items() for node in hold_nodes(channel)]
    starts += [f"v(xdut.vpp)={vpp:.4f}", f"v(xdut.xpump.xcs.1)={vpp:.4f}",
               f"v(xdut.xpump.pumpa)={vdd:.4f}", f"v(xdut.xpump.pumpb)={vdd:.4f}"]
    starts += [f"v(xdut.xhold.xch{channel}.enb)={vpp:.4f}" for channel in range(4)]
    lines = ["* The holds and vpp start near their values, inner cap_cmim nodes too. Every level",
             "* shifter starts off, or the first cycle opens a demux onto a discharged mid.",
             ".ic " + " ".join(starts),
             "* Bench switches hold each hold at its start while the circuit settles from zero.",
             f"Vrelease release 0 PWL(0 1 {release_ns}n 1 {release_ns + 1}n 0)",
             ".model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16"]
    for channel, volts in holds.items():
        lines.append(f"Vhold_start{channel} hold_start{channel} 0 {volts:.6f}")
        lines.append(f"Shold_start{channel} hold_start{channel} out{channel} release 0 hold_switch")
    return lines


# SEQUENCER DECKS

FIRST_WRITE_NS = 2000
RESET_RELEASE_NS = 1250
WRITE_NETS = ["wr_en", "wr_chan0", "wr_chan1"] + [f"wr_code{bit}" for bit in range(12)]


def write_levels(channel, code):
    levels = {"wr_en": 1, "wr_chan0": channel & 1, "wr_chan1": channel >> 1 & 1}
    levels.update({f"wr_code{bit}": code >> bit & 1 for bit in range(12)})
    return levels


def write_pwl(levels):
    """Write port waveform: levels[k] is held from 250 ns before to 250 ns after the k-th write edge.

    Each change lands on a falling clock edge, half a cycle from the rising edge that samples it.
    """
    points = ["0 0"]
    previous = 0
    for index, level in enumerate(levels + [0]):
        edge = FIRST_WRITE_NS + CYCLE_NS * index - CYCLE_NS // 2
        if level != previous:
            points.append(f"{edge}n {'{vdd}' if previous else '0'} {edge + 2}n {'{vdd}' if level else '0'}")
        previous = level
    return "PWL(" + " ".join(points) + ")"


def sequencer_deck(title, writes, trim, header, netlist, stop_ns, window_ns):
    """Whole circuit from power-up with the sequencer in d_cosim; writes are (channel, code) on successive edges."""
    if not writes or len(writes) > 4 or len({channel for channel, _ in writes}) != len(writes):
        raise DeckError(f"need one to four writes to distinct channels, got {writes}")
    if any(not 0 <= channel <= 3 or not 0 <= code <= 4095 for channel, code in writes):
        raise DeckError(f"channel or code out of range in {writes}")
    if not 0 <= trim <= 31:
        raise DeckError(f"trim code {trim} is outside 0 to 31")
    if window_ns <= 0 or window_ns >= stop_ns:
        raise DeckError("averaging window must lie inside the run")
    with open(os.path.join(ROOT, "benches", "sequencer_cosim.inc")) as handle:
        cosim = handle.read().replace("$ROOT", ROOT)
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT}/cells/toboggan_bias.spice",
             "Vsup vdd 0 PWL(0 0 100n {vdd})",
             "Vref vref_s 0 PWL(0 0 100n {vref})", "Rref vref_s vref 20",
             "Vclk clk_s 0 PULSE(0 {vdd} 0 2n 2n 248n 500n)", "Rclk clk_s clk 1k", "Cclk clk 0 20f",
             f"Vrst_n rst_n_s 0 PWL(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 2}n {{vdd}})",
             "Rrst_n rst_n_s rst_n 1k"]
    per_write = [write_levels(channel, code) for channel, code in writes]
    for net in WRITE_NETS:
        levels = [write[net] for write in per_write]
        lines.append(f"V{net} {net}_s 0 {write_pwl(levels) if any(levels) else 0}")
        lines.append(f"R{net} {net}_s {net} 1k")
    lines.append(cosim)
    lines += dut_lines(trim)
    window = f"from={stop_ns - window_ns}n to={stop_ns}n"
    outputs = " ".join(f"out{channel}" for channel, _ in writes)
    lines += [".control", f"save {outputs} xdut.dmx xdut.rst " + " ".join(f"r{k}" for k in range(1, 16))
              + " xreference.t16", tran_line(stop_ns)]
    for index, (channel, _) in enumerate(writes):
        lines.append(f"meas tran held{index} avg v(out{channel}) {window}")
    for tap in range(1, 16):
        lines.append(f"meas tran tap{tap} avg v(r{tap}) {window}")
    lines.append(f"meas tran tap16 avg v(xreference.t16) {window}")
    lines.append("meas tran dmx_fall when v(xdut.dmx)=0.5 fall=last")
    lines.append("meas tran latch_open when v(xdut.rst)=0.5 rise=last")
    lines.append(f'echo "raw channels {len(writes)}"')
    lines.append(f'echo "raw window_start {(stop_ns - window_ns) * 1e-9:.6e}"')
    lines.append(f'echo "raw window_stop {stop_ns * 1e-9:.6e}"')
    lines.append(f'echo "raw cycles {stop_ns // CYCLE_NS}"')
    for index, (channel, code) in enumerate(writes):
        lines.append(f'echo "raw output{index} {channel}"')
        lines.append(f'echo "raw code{index} {code}"')
        lines.append(f'echo "raw held{index} $&held{index}"')
    for tap in range(1, 17):
        lines.append(f'echo "raw tap{tap} $&tap{tap}"')
    lines.append('echo "raw dmx_fall $&dmx_fall"')
    lines.append('echo "raw latch_open $&latch_open"')
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)
