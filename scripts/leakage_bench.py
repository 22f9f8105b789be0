#!/usr/bin/env python3
"""Floating-network leakage by device group, and the share of C_T that is MIM."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

# Nodes of the floating network inside each block. A trim plate belongs to it only while its bit is off.
NETWORK = {"dac_core": {"top", "lsb", "mid"}, "dac_trim_bit": {"top", "plate"}, "hold_channel": {"mid"}}
GROUPS = [("xmrst", "reset"), ("xmrlsb", "reset_lsb"), ("xmsmp", "sampling")]
TERMINALS = ("d", "g", "s", "b")
BOOST = measure.BOOST
REFERENCE = 1.0
SETTLED_SHARE = 0.9375   # top plate and lsb at fine code 255, as a fraction of the segment
LEVELS = {"low": 0, "mid": 8, "high": 15}
FREQUENCIES = (1e5, 1e6)
LEAKAGE_RSHUNT = 1e18
UNIT_SIDE, BRIDGE_SIDE = 6.40, 6.61
# Side of each trim bit's caps, bit 0 first, as in cells/dac_core.spice.
TRIM_SIDES = (1.655, 1.560, 1.510, 1.485, 1.470)


class BenchError(Exception):
    pass


# NETLIST COPY WITH AMMETERS

def group_of(block, device):
    if block == "dac_trim_bit":
        return "trim"
    if block == "hold_channel":
        return "demux"
    for prefix, group in GROUPS:
        if device.startswith(prefix):
            return group
    return "other"


def instrument(netlist):
    """Puts a 0 V source in every MOSFET terminal on the floating network; returns text and ammeters."""
    lines, ammeters, block = [], [], None
    for line in netlist.splitlines():
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"]:
            block = lowered[1]
        elif lowered[:1] == [".ends"]:
            block = None
        network = NETWORK.get(block, set())
        if network and len(words) > 5 and lowered[0].startswith("xm") and lowered[5].startswith("sg13_"):
            device = lowered[0]
            for index, terminal in enumerate(TERMINALS, start=1):
                node = lowered[index]
                if node not in network:
                    continue
                inner = f"{device}_{terminal}_am"
                source = f"vam_{device}_{terminal}"
                lines.append(f"{source} {node} {inner} 0")
                words[index] = inner
                ammeters.append({"block": block, "device": device, "source": source, "node": node,
                                 "group": group_of(block, device)})
            line = " ".join(words)
        lines.append(line)
    blocks = {ammeter["block"] for ammeter in ammeters}
    missing = [name for name in ("dac_core", "hold_channel") if name not in blocks]
    if missing:
        raise BenchError("no device on the floating network in " + ", ".join(missing))
    return "\n".join(lines) + "\n", ammeters


def vector_names(ammeters, trim):
    """Branch-current vectors and their groups, leaving out plate terminals of bits that are on."""
    names = []
    for ammeter in ammeters:
        if ammeter["block"] == "dac_core":
            names.append((f"v.xcore.{ammeter['source']}#branch", ammeter["group"]))
        elif ammeter["block"] == "hold_channel":
            names += [(f"v.xhold.xch{channel}.{ammeter['source']}#branch", ammeter["group"]) for channel in range(4)]
        else:
            for bit in range(5):
                if ammeter["node"] == "plate" and (trim >> bit) & 1:
                    continue
                names.append((f"v.xcore.xtrim{bit}.{ammeter['source']}#branch", ammeter["group"]))
    return names


# LEVELS AND CAPACITANCE

def level_voltages(segment, reference=REFERENCE, boost=BOOST):
    """vlo, vhi and the settled network voltage at fine code 255 of a segment."""
    step = reference / (16 + boost)
    low = segment * step
    high = low + (1 + boost) * step
    return low, high, low + SETTLED_SHARE * (high - low)


def mim_capacitance(unit, bridge, trim_caps, trim):
    """MIM capacitance seen at the top plate with every bottom plate held, the LSB array behind the bridge.

    trim_caps holds one cap of each trim bit, bit 0 first; bit k has 2^k of them.
    """
    if len(trim_caps) != 5:
        raise BenchError(f"need one trim cap for each of 5 bits, got {len(trim_caps)}")
    trim_on = sum((1 << bit) * trim_caps[bit] for bit in range(5) if (trim >> bit) & 1)
    return 15 * unit + trim_on + bridge * 16 * unit / (bridge + 16 * unit)


def nominal_mim(side):
    return 1.5e-15 * side * side + 40e-18 * 4 * side


def capacitance_figures(top, top_high, unit, bridge, trim_caps, trim):
    named = [("c_top", top), ("c_unit", unit), ("c_bridge", bridge)]
    named += [(f"c_trim{bit}", value) for bit, value in enumerate(trim_caps)]
    for name, value in named:
        if not value > 0:
            raise BenchError(f"{name} is not positive: {value}")
    if abs(top_high / top - 1) > measure.FLATNESS_PCT / 100:
        raise BenchError(f"Im(Z) of the top plate moves from {top:.4g} to {top_high:.4g}")
    mim = mim_capacitance(unit, bridge, trim_caps, trim)
    other = top - mim
    move = unit / nominal_mim(UNIT_SIDE) - 1
    return {"c_top_ff": top * 1e15, "c_mim_ff": mim * 1e15, "non_mim_ff": other * 1e15,
            "mim_ratio": mim / top, "mim_move_pct": 100 * move, "gain_drift_pct": 100 * move * other / top}


# DECK

def deck(header, netlist_path, trim, vector_list):
    lines = ["* floating-network leakage by device group", f".include {header}", f".include {netlist_path}",
             "* The 1 Tohm shunt of the sign-off options would put 1 pA per volt on every ammeter node",
             "* and trim plate, which the sums would count as leakage, so this deck solves without it.",
             f".option rshunt={LEAKAGE_RSHUNT:g}",
             ".param level=0 vlo_level=0 vhi_level=0 other_level=1 demux=1",
             "Vsup vdd 0 {vdd}", "Vpp vpp 0 {2*vdd-0.15}",
             "Vvlo vlo 0 {vlo_level}", "Vvhi vhi 0 {vhi_level}",
             "Vrst rst 0 0", "Vrstb rstb 0 {vdd}", "Vsmp smp 0 {vdd}", "Vsmpb smpb 0 0",
             "Vdmx dmx 0 {demux*vdd}", "Vdmxb dmxb 0 {(1-demux)*vdd}"]
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{vdd*{(trim >> bit) & 1}}}")
    lines += ["* Share state at fine code 255: every bottom plate on vhi, dummies on, channel 0 selected.",
              "* The capacitance probe (demux=0) opens the demux.",
              "Xcore vlo vhi " + " ".join(["vdd"] * 8) + " " + " ".join(["0"] * 8),
              "+ " + " ".join(["0"] * 8) + " " + " ".join(["vdd"] * 8),
              "+ rst rstb rst rstb smp smpb trim0 trim1 trim2 trim3 trim4 mid vpp vdd 0 dac_core",
              "* Sources hold the select latches of hold_bank with channel 0 selected, so rst and rstb stay in",
              "* their share state. With rstb low instead, the lv pMOS of every gate tie would conduct and join",
              "* its tie node to mid, with its gate current and capacitance.",
              "Xhold mid vdd 0 0 0 rst rstb dmx dmxb dmx_off vpp out0 out1 out2 out3 vdd 0 hold_bank",
              "Vlatch0 xhold.xch0.latch 0 {vdd}", "Vlatch1 xhold.xch1.latch 0 0",
              "Vlatch2 xhold.xch2.latch 0 0", "Vlatch3 xhold.xch3.latch 0 0",
              "* Sources hold the network at its settled level through 100 MH, so every device current",
              "* is leakage and the network still floats at the probe frequencies. A resistor would let",
              "* the leakage move a floating top plate by tenths of a volt at ff_hot.",
              "Vforce_mid force_mid 0 {level}", "Lforce_mid force_mid mid 1e8",
              "Vforce_lsb force_lsb 0 {level}", "Lforce_lsb force_lsb xcore.lsb 1e8",
              "Vhold0 hold0 0 {level}", "Rhold0 hold0 out0 1"]
    for channel in range(1, 4):
        lines += [f"Vhold{channel} hold{channel} 0 {{other_level}}", f"Rhold{channel} hold{channel} out{channel} 1"]
    lines += ["Iprobe_top 0 mid dc 0 ac 1"]
    lines += ["* Latch states, so the operating point does not fall back to a transient one.",
              ".nodeset v(xcore.smp_gate)={2*vdd-0.15} v(xcore.smp_gateb)=0",
              ".nodeset v(xhold.xch0.gate)={demux*(2*vdd-0.15)} v(xhold.xch0.en)={demux*(2*vdd-0.15)}",
              ".nodeset v(xhold.xch0.enb)={(1-demux)*(2*vdd-0.15)}"]
    for bit in range(5):
        on = (trim >> bit) & 1
        lines.append(f".nodeset v(xcore.xtrim{bit}.gate_ground)={{{on}*(2*vdd-0.15)}} "
                     f"v(xcore.xtrim{bit}.gate_tie)={{{1 - on}*(2*vdd-0.15)}}")
    for channel in range(1, 4):
        lines.append(f".nodeset v(xhold.xch{channel}.gate)=0 v(xhold.xch{channel}.en)=0 "
                     f"v(xhold.xch{channel}.enb)={{2*vdd-0.15}}")
    for channel in range(4):
        lines.append(f".nodeset v(xhold.xch{channel}.tieh)=0 v(xhold.xch{channel}.tiehb)={{2*vdd-0.15}}")
    probes = [("unit", UNIT_SIDE), ("bridge", BRIDGE_SIDE)] + [(f"trim{bit}", side) for bit, side in enumerate(TRIM_SIDES)]
    for name, side in probes:
        lines += [f"XCprobe_{name} probe_{name} 0 cap_cmim w={side:.3f}u l={side:.3f}u",
                  f"Rprobe_{name} probe_{name} 0 1e12", f"Iprobe_{name} 0 probe_{name} dc 0 ac 1"]
    lines += [".control", "option num_threads=1"]
    for name, segment in LEVELS.items():
        low, high, level = level_voltages(segment)
        other = 0.0 if level > 0.5 else REFERENCE
        lines += [f"alterparam level={level:.6f}", f"alterparam vlo_level={low:.6f}",
                  f"alterparam vhi_level={high:.6f}", f"alterparam other_level={other:.6f}",
                  "alterparam demux=1", "reset", "op", f"echo \"level {name}\""]
        lines += [f"print {vector}" for vector, _ in vector_list]
        lines += ["alterparam demux=0", "reset", f"ac dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}",
                  "let top = -1/(2*pi*frequency*imag(v(mid)))",
                  "let unit = -1/(2*pi*frequency*imag(v(probe_unit)))",
                  "let bridge = -1/(2*pi*frequency*imag(v(probe_bridge)))",
                  "let c_top = top[0]", "let c_top_high = top[1]", "let c_unit = unit[0]",
                  "let c_bridge = bridge[0]"]
        for bit in range(5):
            lines += [f"let trim{bit} = -1/(2*pi*frequency*imag(v(probe_trim{bit})))", f"let c_trim{bit} = trim{bit}[0]"]
        lines += ["print c_top c_top_high c_unit c_bridge " + " ".join(f"c_trim{bit}" for bit in range(5))]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

NUMBER = re.compile(r"^(\S+)\s+=\s+(\S+)")


def parse(text, vector_list):
    """Currents by group and capacitances by level, in the order the deck prints them."""
    wanted = {vector.lower(): group for vector, group in vector_list}
    levels, current = {}, None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("level "):
            current = stripped.split()[1]
            levels[current] = {"groups": {}, "caps": {}, "seen": set()}
            continue
        match = NUMBER.match(stripped)
        if not match or current is None:
            continue
        name, value = match.group(1).lower(), match.group(2).split(",")[0]
        try:
            number = float(value)
        except ValueError as error:
            raise BenchError(f"{name} = {value!r} is not a number") from error
        if name in wanted:
            groups = levels[current]["groups"]
            groups[wanted[name]] = groups.get(wanted[name], 0.0) + number
            levels[current]["seen"].add(name)
        elif name.startswith("c_"):
            levels[current]["caps"][name] = number
    for name in LEVELS:
        if name not in levels:
            raise BenchError(f"level {name} is missing from the log")
        lost = set(wanted) - levels[name]["seen"]
        if lost:
            raise BenchError(f"{len(lost)} currents missing at level {name}, e.g. {sorted(lost)[0]}")
        need = ("c_top", "c_top_high", "c_unit", "c_bridge") + tuple(f"c_trim{bit}" for bit in range(5))
        if any(key not in levels[name]["caps"] for key in need):
            raise BenchError(f"a capacitance is missing at level {name}")
    return levels


def figures(levels, trim):
    result, totals, ratios = {}, [], []
    for name in LEVELS:
        groups = levels[name]["groups"]
        for group in sorted(groups):
            result[f"{group}_{name}_pa"] = groups[group] * 1e12
        total = sum(groups.values()) * 1e12
        result[f"total_{name}_pa"] = total
        totals.append(total)
        caps = levels[name]["caps"]
        for key, value in capacitance_figures(caps["c_top"], caps["c_top_high"], caps["c_unit"],
                                              caps["c_bridge"], [caps[f"c_trim{bit}"] for bit in range(5)],
                                              trim).items():
            result[f"{key}_{name}"] = value
        ratios.append(result[f"non_mim_ff_{name}"])
    result["leak_pa"] = abs(measure.worst(totals))
    result["non_mim_ff"] = max(ratios)
    return result


def main():
    header, netlist, folder = wholecircuit.signoff_paths("leakage_bench")
    try:
        trim = static_bench.committed_trim()
        with open(netlist) as handle:
            text, ammeters = instrument(handle.read())
        os.makedirs(folder, exist_ok=True)
        copy = os.path.join(folder, "network_ammeters.spice")
        with open(copy, "w") as handle:
            handle.write(text)
        vectors = vector_names(ammeters, trim)
        logs = wholecircuit.run_decks({"leakage": deck(header, copy, trim, vectors)}, folder, at_once=1)
        levels = parse(logs["leakage"], vectors)
        result = figures(levels, trim)
        result["cpu_s"] = measure.cpu_seconds(logs["leakage"])
    except (BenchError, wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"leakage_bench: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
