#!/usr/bin/env python3
"""Charge bench: weighted charge of each switch group per cycle, in place, at three levels."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import wholecircuit  # noqa: E402
from static_bench import committed_trim  # noqa: E402

LEVELS = {"vlo0": 0x0FF, "mid": 0x7FF, "top": 0xF00}
TRIM_FILE = os.path.join(wholecircuit.ROOT, "benches", "trim_code.inc")
CYCLES = 12
VPP_OVER_VDD = wholecircuit.VPP_OVER_VDD
RELEASE_NS = 2 * wholecircuit.CYCLE_NS
SELECT_NS = RELEASE_NS + wholecircuit.LATCH_DELAY_NS

# Demux gate over its hold node below which the demux counts as off.
SPLIT_V = 0.45

# Weight of a charge on the hold node after the demux opens, (C_T + C_H)/C_H.
HOLD_WEIGHT = 1.25

# A charge on lsb reaches the top plate through the 16/15 C0 bridge against 16 C0 of array.
LSB_WEIGHT = (16 / 15) / (16 + 16 / 15)

# PROBES
# Each MOSFET with a drain or source on one of these nodes gets a 0 V source in series
# with that terminal. Side nodes are the top plate, lsb and mid.
PROBED = {"dac_core": {"top": "side", "lsb": "lsb", "mid": "side"},
          "dac_trim_bit": {"top": "side"},
          "hold_channel": {"mid": "side", "hold": "hold"}}
GROUPS = [("reset", re.compile(r"^xmrst_")), ("lsb_reset", re.compile(r"^xmrlsb_")),
          ("trim", re.compile(r"^xm(trim|tie$|ground$)")), ("sampling", re.compile(r"^xmsmp(_|$)")),
          ("demux", re.compile(r"^xmdemux$")), ("tie", re.compile(r"^xmt(ie|l)_")), ("hold_other", re.compile(r"^xm"))]
INSTANCES = {"dac_core": ["xdut.xcore"], "hold_channel": ["xdut.xhold.xch0"],
             "dac_trim_bit": [f"xdut.xcore.xtrim{bit}" for bit in range(5)]}
GATE_NODE = "xdut.xhold.xch0.gate"


class Probe:
    def __init__(self, cell, device, terminal, node, kind, group, instance, copy=""):
        self.cell, self.device, self.terminal, self.node, self.kind, self.group = \
            cell, device, terminal, node, kind, group
        self.instance, self.copy = instance, copy

    @property
    def source(self):
        return f"vq_{self.device}_{self.terminal}"

    @property
    def vector(self):
        return f"i(v.{self.instance}.{self.source})"

    @property
    def name(self):
        return f"{self.device}_{self.terminal}{self.copy}"


def group_of(device):
    for group, pattern in GROUPS:
        if pattern.match(device):
            return group
    raise measure.MeasureError(f"device {device} is in no group")


def insert_probes(text):
    """The netlist with probe sources in series with the probed terminals, and the probes."""
    out, probes, cell = [], [], None
    for line in text.splitlines():
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:1] == [".subckt"]:
            cell = lower[1]
        elif lower[:1] == [".ends"]:
            cell = None
        nodes = PROBED.get(cell)
        if nodes and len(words) > 5 and lower[0].startswith("xm") and lower[5].startswith("sg13_"):
            device = lower[0]
            for terminal, index in (("d", 1), ("s", 3)):
                kind = nodes.get(lower[index])
                if kind is None:
                    continue
                instances = INSTANCES[cell]
                for number, instance in enumerate(instances):
                    copy = f"_{number}" if len(instances) > 1 else ""
                    probes.append(Probe(cell, device, terminal, lower[index], kind, group_of(device), instance, copy))
                inner = f"{lower[index]}_{device}_{terminal}"
                out.append(f"vq_{device}_{terminal} {lower[index]} {inner} 0")
                words[index] = inner
        out.append(" ".join(words) if words else line)
    for cell in PROBED:
        if not any(probe.cell == cell for probe in probes):
            raise measure.MeasureError(f"no probed device in {cell}")
    if not any(probe.group == "demux" for probe in probes):
        raise measure.MeasureError("the demux has no probe")
    return "\n".join(out) + "\n", probes


# WINDOWS
# One accounting cycle runs from the start of the reset opening to the next one. The side
# nodes count with weight 1 until the demux opens and 0 after it. The hold node counts with
# weight 1 until the demux opens, then with HOLD_WEIGHT until reset closes, then with weight 1.
EVENTS = ("t_rs", "t_on", "t_df", "t_off", "t_rr", "t_rs2")


def window_bounds():
    """Names of the bounds of each window, from the event times the deck measures."""
    return {"early": ("t_rs", "t_on"), "share_on": ("t_on", "t_df"), "open": ("t_df", "t_off"),
            "tail": ("t_off", "t_rr"), "after": ("t_rr", "t_rs2")}


def window_weight(kind, window):
    side = {"early": 1.0, "share_on": 1.0}
    if kind == "lsb":
        return LSB_WEIGHT * side.get(window, 0.0)
    hold = {"early": 1.0, "share_on": 1.0, "open": HOLD_WEIGHT, "tail": HOLD_WEIGHT, "after": 1.0}
    return (side if kind == "side" else hold).get(window, 0.0)


def control_lines(probes, stop_ns, base, vdd):
    start = (CYCLES - 2) * wholecircuit.CYCLE_NS
    lines = [".control", "save " + " ".join(p.vector for p in probes) + " v(out0) v(xdut.rst) v(xdut.smp)"
             + f" v(xdut.cnv) v(xdut.dmx) v({GATE_NODE}) v(xdut.vpp) " + " ".join(f"r{k}" for k in range(1, 16))
             + " xreference.t16",
             wholecircuit.tran_line(stop_ns),
             f"let gate_over = v({GATE_NODE}) - v(out0)",
             f"let high = {0.9 * vdd:.4f}",
             f"let half = {0.5 * vdd:.4f}",
             f"meas tran t_rs when v(xdut.rst)=$&high fall=1 td={start}n",
             f"meas tran t_on when gate_over={SPLIT_V} rise=1 td=$&t_rs",
             "meas tran t_df when v(xdut.dmx)=$&half fall=1 td=$&t_on",
             f"meas tran t_off when gate_over={SPLIT_V} fall=1 td=$&t_df",
             "meas tran t_rr when v(xdut.rst)=$&half rise=1 td=$&t_off",
             "meas tran t_rs2 when v(xdut.rst)=$&high fall=1 td=$&t_rr"]
    for name in EVENTS:
        lines.append(f'echo "raw {name} $&{name}"')
    bounds = window_bounds()
    # Each window starts and ends 1 ns before its events, so an edge falls wholly inside one.
    for window, (begin, end) in bounds.items():
        for probe in probes:
            if window_weight(probe.kind, window) == 0.0:
                continue
            lines.append(f"let from = {begin} - 1e-9")
            lines.append(f"let to = {end} - 1e-9")
            lines.append(f"meas tran q_{window}_{probe.name} integ {probe.vector} from=$&from to=$&to")
            lines.append(f'echo "raw q_{window}_{probe.name} $&q_{window}_{probe.name}"')
    for cycle in range(3):
        lines.append(f"meas tran t_hold{cycle} when v(xdut.rst)=$&half rise=1 td={start + (cycle - 1) * 500 - 250}n")
        lines.append(f"let at = t_hold{cycle} - 1e-9")
        lines.append(f"let held_offset = v(out0) - {base:.6f}")
        lines.append(f"meas tran held{cycle} find held_offset at=$&at")
        lines.append(f'echo "raw t_hold{cycle} $&t_hold{cycle}"')
        lines.append(f'echo "raw held{cycle} $&held{cycle}"')
    lines.append(f'echo "raw held_base {base:.6f}"')
    window = f"from={start - 1000}n to={stop_ns}n"
    for tap in range(1, 16):
        lines.append(f"meas tran tap{tap} avg v(r{tap}) {window}")
        lines.append(f'echo "raw tap{tap} $&tap{tap}"')
    lines.append(f"meas tran tap16 avg v(xreference.t16) {window}")
    lines.append('echo "raw tap16 $&tap16"')
    lines += ["rusage all", ".endc", ".end", ""]
    return lines


def deck(level, code, trim, header, netlist, probes, vdd):
    lines = wholecircuit.circuit_lines(f"charge bench, {level}, code {code:03x}", [code], trim, header, netlist,
                                       supply_ramp=False)
    # Channel 0 is selected from the third cycle, after the DAC has been through two resets.
    select = f"Vch_sel0 ch_sel0_s 0 PWL(0 0 {SELECT_NS}n 0 {SELECT_NS + 2}n {{vdd}})"
    lines = [select if line.startswith("Vch_sel0 ") else line for line in lines]
    if select not in lines:
        raise measure.MeasureError("the deck has no select source for channel 0")
    start = measure.ideal_voltage(code, [k / (16 + measure.BOOST) for k in range(17)])
    vpp = VPP_OVER_VDD * vdd
    starts = [f"v({node})={start:.6f}" for node in wholecircuit.hold_nodes(0)]
    starts += [f"v(xdut.vpp)={vpp:.4f}", f"v(xdut.xpump.xcs.1)={vpp:.4f}",
               f"v(xdut.xpump.pumpa)={vdd:.4f}", f"v(xdut.xpump.pumpb)={vdd:.4f}"]
    # Every level shifter starts off, or the first cycle opens the demux onto a discharged mid.
    starts += [f"v(xdut.xhold.xch{channel}.enb)={vpp:.4f}" for channel in range(4)]
    lines.append("* The hold node and vpp start near their values, inner cap_cmim nodes too.")
    lines.append(".ic " + " ".join(starts))
    lines.append("* A bench switch holds out0 at its start through the first cycles, while the circuit")
    lines.append("* settles from zero and before channel 0 is selected.")
    lines.append(f"Vhold_start hold_start 0 {start:.6f}")
    lines.append(f"Vrelease release 0 PWL(0 1 {RELEASE_NS}n 1 {RELEASE_NS + 1}n 0)")
    lines.append("Shold_start hold_start out0 release 0 hold_switch")
    lines.append(".model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16")
    stop_ns = CYCLES * wholecircuit.CYCLE_NS - 150
    return "\n".join(lines + control_lines(probes, stop_ns, start, vdd))


# FIGURES

def fixed_point(held):
    """Fixed point of three successive held values of a geometric approach (Aitken)."""
    if len(held) != 3:
        raise measure.MeasureError(f"need three held values, got {len(held)}")
    first, second = held[1] - held[0], held[2] - held[1]
    if abs(first) < 0.5e-6 or first * second <= 0 or abs(second) >= abs(first):
        return held[2]
    ratio = second / first
    return held[2] + second * ratio / (1 - ratio)


def group_charges(values, probes):
    """Weighted charge per cycle into the share system by group, in fC, with the demux split."""
    bounds = window_bounds()
    charges = {}
    for probe in probes:
        for window in bounds:
            weight = window_weight(probe.kind, window)
            if weight == 0.0:
                continue
            current = measure.need(values, f"q_{window}_{probe.name}")[0]
            group = probe.group
            if group == "demux":
                group += "_channel" if window in ("share_on", "open") else "_overlap"
            # The probe reads the current into the device, so the share system gains its negative.
            charges[group] = charges.get(group, 0.0) - weight * current * 1e15
    return charges


def level_figures(text, probes, code):
    values = measure.read_raw(text)
    times = measure.need(values, *EVENTS)
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise measure.MeasureError("phase events are out of order")
    charges = group_charges(values, probes)
    taps = measure.tap_list(values)
    samples = measure.need(values, "t_hold0", "t_hold1", "t_hold2")
    if any(abs(later - earlier - wholecircuit.CYCLE_NS * 1e-9) > 50e-9 for earlier, later in zip(samples, samples[1:])):
        raise measure.MeasureError("held values are not one cycle apart")
    base = measure.need(values, "held_base")[0]
    held = [base + value for value in measure.need(values, "held0", "held1", "held2")]
    error = (fixed_point(held) - measure.ideal_voltage(code, taps)) * 1e6
    return charges, error, (held[2] - held[1]) * 1e6


def main():
    header, netlist, folder = wholecircuit.signoff_paths("charge_bench")
    try:
        trim = committed_trim(TRIM_FILE)
        vdd = wholecircuit.corner_vdd()
        with open(netlist) as handle:
            probed, probes = insert_probes(handle.read())
        os.makedirs(folder, exist_ok=True)
        probed_path = os.path.join(folder, "probed_netlist.spice")
        with open(probed_path, "w") as handle:
            handle.write(probed)
        decks = {level: deck(level, code, trim, header, probed_path, probes, vdd) for level, code in LEVELS.items()}
        logs = wholecircuit.run_decks(decks, folder, at_once=len(decks))
        results = {level: level_figures(logs[level], probes, code) for level, code in LEVELS.items()}
        cpu = sum(measure.cpu_seconds(text) for text in logs.values())
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"charge_bench: {error}")
    names = ["reset", "lsb_reset", "sampling", "trim", "demux_channel", "demux_overlap", "tie", "hold_other"]
    for level, (charges, error, step) in results.items():
        for name in names:
            print(f"charge_{name}_fc_{level} = {charges.get(name, 0.0):.4g}")
        print(f"charge_net_fc_{level} = {sum(charges.values()):.4g}")
        print(f"error_uv_{level} = {error:.4g}")
        print(f"last_step_uv_{level} = {step:.4g}")
    print(f"charge_net_fc = {max(abs(sum(result[0].values())) for result in results.values()):.4g}")
    print(f"cpu_s = {cpu:.6g}")
    print(f"cpu_s_per_cycle = {cpu / (len(LEVELS) * CYCLES):.4g}")


if __name__ == "__main__":
    main()
