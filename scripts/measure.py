#!/usr/bin/env python3
"""Figures of the toboggan-bias benches, from the raw lines that each deck prints."""
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
RAW = re.compile(r"^raw\s+(\S+)\s+(\S+)\s*$")
# ngspice's own 'Total analysis time' is elapsed time, which grows with the load on the
# machine; the CPU seconds of the ngspice process come from its rusage (wholecircuit.run_decks)
# or from /proc (the plain decks), on a line of their own.
CPU = re.compile(r"^raw ngspice_cpu_s ([0-9.eE+-]+)\s*$", re.M)
FLATNESS_PCT = 1.0
# epsilon of cells/ladder.spice: each boost tap sits this fraction of a segment above its main tap,
# and vref sits at the top boost tap.
BOOST = 0.09


class MeasureError(Exception):
    pass


# PARSING

def read_raw(text):
    values = {}
    for line in text.splitlines():
        match = RAW.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise MeasureError(f"raw value of {name} is not a number: {value!r}") from error
        if not math.isfinite(number):
            raise MeasureError(f"raw value of {name} is not finite: {value!r}")
        values[name] = number
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing raw values: " + ", ".join(missing))
    return [values[name] for name in names]


def cpu_seconds(text):
    found = CPU.findall(text)
    if not found:
        raise MeasureError("no ngspice CPU time in the log")
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise MeasureError(f"garbled ngspice CPU time in {found}") from None


# IDEAL TRANSFER

def ideal_voltage(code, taps):
    """Interpolation between unloaded taps; taps[0] is the bottom tap, taps[16] the top of segment 15."""
    if not 0 <= code <= 4095:
        raise MeasureError(f"code {code} is outside 0 to 4095")
    if len(taps) != 17:
        raise MeasureError(f"need 17 tap voltages, got {len(taps)}")
    segment, fine = code >> 8, code & 0xFF
    low, high = taps[segment], taps[segment + 1]
    if high <= low:
        raise MeasureError(f"tap {segment + 1} is not above tap {segment}")
    return low + (high - low) * fine / 256.0


def tap_list(values):
    return [0.0] + need(values, *[f"tap{k}" for k in range(1, 17)])


def worst(errors):
    if not errors:
        raise MeasureError("no errors to compare")
    return max(errors, key=abs)


# BENCH FIGURES

def function_figures(values):
    taps = tap_list(values)
    channels = int(need(values, "channels")[0])
    errors = []
    figures = {}
    for channel in range(channels):
        code, held = need(values, f"code{channel}", f"held{channel}")
        error = (held - ideal_voltage(int(code), taps)) * 1e6
        figures[f"error{channel}_uv"] = error
        errors.append(error)
    figures["error_uv"] = abs(worst(errors))
    dmx_fall, latch_open = need(values, "dmx_fall", "latch_open")
    figures["latch_margin_ns"] = (latch_open - dmx_fall) * 1e9
    start, stop = need(values, "window_start", "window_stop")
    if stop <= start:
        raise MeasureError("averaging window is empty")
    figures["refresh_period_us"] = (stop - start) * 1e6
    return figures


def settle_figures(values):
    after, settled = need(values, "held_64", "held_settled")
    return {"error_uv": abs(after - settled) * 1e6}


def droop_figures(values, capacitance):
    figures = {}
    for span in ("8us", "32us"):
        changes = []
        for case in ("high", "low"):
            start, end = need(values, f"{case}_start", f"{case}_{span}")
            changes.append((end - start) * 1e6)
            figures[f"{case}_{span}_uv"] = (end - start) * 1e6
        figures[f"droop_{span}_uv"] = abs(worst(changes))
    largest = figures["droop_32us_uv"]
    figures["leak_pa"] = capacitance * largest * 1e-6 / 32e-6 * 1e12
    return figures


def held_noise(reset_variance, share_variance, ratio):
    """Variance left on a hold node by repeated sharing, (1-r)^2 sR^2 + sS^2 over 1 - r^2."""
    if not 0 < ratio < 1:
        raise MeasureError(f"share ratio {ratio} is outside 0 to 1")
    if reset_variance < 0 or share_variance < 0:
        raise MeasureError("negative noise variance")
    return ((1 - ratio) ** 2 * reset_variance + share_variance) / (1 - ratio ** 2)


def noise_figures(values):
    reset_variance, share_variance, hold, top = need(values, "reset_v2", "share_v2", "c_hold", "c_top")
    hold_high, top_high, check = need(values, "c_hold_high", "c_top_high", "share_v2_check")
    if share_variance <= 0 or reset_variance <= 0:
        raise MeasureError("a noise variance is zero")
    if hold <= 0 or top <= 0:
        raise MeasureError("a probed capacitance is not positive")
    flatness = 100.0 * max(abs(hold_high / hold - 1), abs(top_high / top - 1))
    if flatness > FLATNESS_PCT:
        raise MeasureError(f"Im(Z) of the probes moves {flatness:.2g}% between the two frequencies")
    ratio = hold / (hold + top)
    variance = held_noise(reset_variance, share_variance, ratio)
    return {"held_uv": math.sqrt(variance) * 1e6, "share_ratio": ratio,
            "reset_uv": math.sqrt(reset_variance) * 1e6, "share_uv": math.sqrt(share_variance) * 1e6,
            "c_top_pf": top * 1e12, "c_hold_pf": hold * 1e12, "probe_flatness_pct": flatness,
            "dc_path_pct": 100.0 * abs(check - share_variance) / share_variance}


def power_figures(values):
    supply, supply_current, reference, reference_current = need(values, "vdd", "idd", "vref", "iref")
    if supply_current < 0 or reference_current < 0:
        raise MeasureError("a supply delivers negative current")
    return {"analog_uw": (supply * supply_current + reference * reference_current) * 1e6,
            "vdd_uw": supply * supply_current * 1e6, "vref_uw": reference * reference_current * 1e6}


BENCHES = {"function": function_figures, "settle": settle_figures, "noise": noise_figures,
           "power": power_figures}


def figures_for(bench, text):
    values = read_raw(text)
    if bench == "droop":
        capacitance = need(values, "c_hold")[0]
        figures = droop_figures(values, capacitance)
    elif bench in BENCHES:
        figures = BENCHES[bench](values)
    else:
        raise MeasureError(f"unknown bench {bench}")
    figures["cpu_s"] = cpu_seconds(text)
    return figures


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: measure.py BENCH  (reads run.log in $SIGNOFF_DIR or the current folder)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        figures = figures_for(argv[1], text)
    except (OSError, MeasureError) as error:
        sys.exit(f"measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
