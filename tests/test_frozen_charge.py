import math
import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
INCLUDE = os.path.join(ROOT, "benches", "frozen_charge.inc")
BOLTZMANN = 1.380649e-23
KELVIN = 343.15
AREA_CAP = 1.5e-3   # F/m2
EDGE_CAP = 4e-11   # F/m
UNIT, BRIDGE = 6.4e-6, 6.61e-6
# Side of each trim bit's caps, bit 0 first, as in cells/dac_core.spice: unequal, so a bit read
# with another bit's cap would move the sum.
TRIM = (1.655e-6, 1.560e-6, 1.510e-6, 1.485e-6, 1.470e-6)
TOP_PARASITIC = 30e-15


def mim(side):
    return AREA_CAP * side * side + EDGE_CAP * 4 * side


def network(trim_bits, bridge=BRIDGE):
    """Pure R and C copy of the reset network, with the instance names of dac_core."""
    lines = [".subckt cap_cmim plus minus w=1u l=1u",
             "R1 plus 1 55m",
             f"C1 1 minus {{{AREA_CAP}*w*l + {EDGE_CAP}*2*(w+l)}}",
             ".ends cap_cmim",
             ".subckt core vlo",
             f"XCbridge lsb top cap_cmim w={bridge} l={bridge}",
             f"XCterm lsb vlo cap_cmim w={UNIT} l={UNIT}",
             "Rreset top vlo 3k",
             "Rreset_lsb lsb vlo 6k",
             "Rsample top mid 4k",
             f"Cparasitic top 0 {TOP_PARASITIC}"]
    for bit, count in ((4, 1), (5, 2), (6, 4), (7, 8)):
        lines += [f"XCmsb{bit}_{unit} top plate{bit} cap_cmim w={UNIT} l={UNIT}" for unit in range(count)]
        lines.append(f"Rplate{bit} plate{bit} vlo {1 + bit}k")
    for bit, count in ((0, 1), (1, 2), (2, 4), (3, 8)):
        lines += [f"XClsb{bit}_{unit} lsb plate{bit} cap_cmim w={UNIT} l={UNIT}" for unit in range(count)]
        lines.append(f"Rplate{bit} plate{bit} vlo {2 + bit}k")
    for bit in range(5):
        lines += [f"XCtrim{bit}_{unit} top trimplate{bit} cap_cmim w={TRIM[bit]} l={TRIM[bit]}" for unit in range(2 ** bit)]
        if trim_bits[bit]:
            lines.append(f"Rtrim{bit} trimplate{bit} 0 20k")
        else:
            lines.append(f"Rtrim{bit} trimplate{bit} top 50k")
    lines.append(".ends core")
    return lines


def expected_top(trim_bits, side=BRIDGE):
    unit, bridge = mim(UNIT), mim(side)
    lsb_total = 16 * unit + bridge
    trim_on = sum(2 ** bit * mim(TRIM[bit]) for bit, on in enumerate(trim_bits) if on)
    top_total = 15 * unit + trim_on + bridge + TOP_PARASITIC
    return top_total - bridge * bridge / lsb_total


def frozen_variance(tmp_path, trim_bits, top, bridge=BRIDGE):
    params = " ".join(f"trim_bit{bit}={1.2 if on else 0}" for bit, on in enumerate(trim_bits))
    deck = ["* frozen charge of a pure capacitor network", ".temp 70", f".param {params}",
            f".param c_unit={mim(UNIT)} c_bridge={mim(bridge)} c_top={top}",
            ".param " + " ".join(f"c_trim{bit}={mim(side)}" for bit, side in enumerate(TRIM))]
    deck += network(trim_bits, bridge)
    deck += ["Xcore vlo core", "Rtap vlo 0 5k", f".include {INCLUDE}",
             "Vin in 0 dc 0 ac 1", "Rin in 0 1k",
             ".control", "noise v(frozen) Vin dec 10 1k 100G", "let total = onoise_total^2",
             "echo \"raw frozen_v2 $&total\"", ".endc", ".end"]
    path = tmp_path / "frozen.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^raw frozen_v2 (\S+)", result.stdout, re.M)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found.group(1))


@pytest.mark.parametrize("trim_bits", [(1, 0, 1, 0, 0), (0, 1, 0, 1, 1)])
def test_frozen_charge_of_pure_network_is_kt_over_top(tmp_path, trim_bits):
    top = expected_top(trim_bits)
    variance = frozen_variance(tmp_path, trim_bits, top)
    assert variance == pytest.approx(BOLTZMANN * KELVIN / top, rel=0.005)
    assert math.sqrt(variance) * 1e6 == pytest.approx(66.5, abs=3)


def test_frozen_charge_counts_lsb_through_bridge(tmp_path):
    trim_bits = (1, 1, 0, 0, 0)
    bridge = 3 * BRIDGE
    top = expected_top(trim_bits, bridge)
    variance = frozen_variance(tmp_path, trim_bits, top, bridge)
    assert variance == pytest.approx(BOLTZMANN * KELVIN / top, rel=0.005)
