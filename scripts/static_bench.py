#!/usr/bin/env python3
"""Static bench: eight codes across the mid-scale tap crossing, two runs of four channels."""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import wholecircuit  # noqa: E402

RUNS = {"below": [0x7FC, 0x7FD, 0x7FE, 0x7FF], "above": [0x800, 0x801, 0x802, 0x803]}
TRIM_FILE = os.path.join(wholecircuit.ROOT, "benches", "trim_code.inc")
# Each hold starts near the mid-scale fixed point, and the run lasts six refresh periods, so that
# the last period is averaged on settled holds. With four, channel 0 still moved 26 uV in the
# last period at tt.
PERIODS = 6
START_OFFSET_V = -450e-6
SETTLED_NS = 20  # bus average over the end of the last share, before the rising edge


def committed_trim(path=TRIM_FILE):
    with open(path) as handle:
        for line in handle:
            if line.startswith(".param trim_code="):
                return int(line.split("=", 1)[1])
    raise wholecircuit.DeckError(f"{path} has no trim_code")


def nominal_voltage(code, reference=1.0, boost=measure.BOOST):
    """Rough held voltage, only for the start of the hold nodes."""
    return reference * (code / 256.0) / (16 + boost)


def bus_lines(segment, stop_ns):
    """Saves and measures of each bus against its unloaded tap on the reference ladder.

    Slice s of the tap mux takes vlo from tap s and vhi from the boost tap above it.
    """
    if not 1 <= segment <= 14:
        raise wholecircuit.DeckError(f"tap loading needs a segment with reference taps, got {segment}")
    window = f"from={stop_ns - 2 - SETTLED_NS}n to={stop_ns - 2}n"
    saves = ["xdut.vlo", "xdut.vhi", f"ru{segment + 1}"]
    lines = [f"meas tran bus_vlo avg v(xdut.vlo) {window}", f"meas tran tap_vlo avg v(r{segment}) {window}",
             f"meas tran bus_vhi avg v(xdut.vhi) {window}", f"meas tran tap_vhi avg v(ru{segment + 1}) {window}"]
    lines += [f'echo "raw {name} $&{name}"' for name in ("bus_vlo", "tap_vlo", "bus_vhi", "tap_vhi")]
    return saves, lines


def tap_loading_of(text):
    """Loaded bus minus unloaded tap, in uV, for vlo and vhi."""
    values = measure.read_raw(text)
    bus_vlo, tap_vlo, bus_vhi, tap_vhi = measure.need(values, "bus_vlo", "tap_vlo", "bus_vhi", "tap_vhi")
    return {"vlo": (bus_vlo - tap_vlo) * 1e6, "vhi": (bus_vhi - tap_vhi) * 1e6}


def errors_of(text):
    values = measure.read_raw(text)
    taps = measure.tap_list(values)
    channels = int(measure.need(values, "channels")[0])
    errors, drifts = {}, []
    for channel in range(channels):
        code, held, before, last = measure.need(values, f"code{channel}", f"held{channel}",
                                                f"before{channel}", f"last{channel}")
        errors[int(code)] = (held - measure.ideal_voltage(int(code), taps)) * 1e6
        drifts.append((last - before) * 1e6)
    return errors, drifts


def main():
    header, netlist, folder = wholecircuit.signoff_paths("static_bench")
    try:
        trim = committed_trim()
        vdd = wholecircuit.corner_vdd()
        stop_ns = PERIODS * 8000
        decks = {}
        for name, codes in RUNS.items():
            starts = [nominal_voltage(code) + START_OFFSET_V for code in codes]
            saves, lines = bus_lines(codes[0] >> 8, stop_ns)
            decks[name] = wholecircuit.round_robin_deck(f"static bench, codes {name} the crossing", codes, trim,
                                                        header, netlist, stop_ns, 8000, starts, extra_lines=lines,
                                                        extra_saves=saves, running_vdd=vdd)
        logs = wholecircuit.run_decks(decks, folder, at_once=2)
        errors, drifts, loading, cpu = {}, [], {}, 0.0
        for name in RUNS:
            run_errors, run_drifts = errors_of(logs[name])
            errors.update(run_errors)
            drifts += run_drifts
            for bus, difference in tap_loading_of(logs[name]).items():
                loading[f"{bus}_{name}"] = difference
            cpu += measure.cpu_seconds(logs[name])
    except (wholecircuit.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"static_bench: {error}")
    for code in sorted(errors):
        print(f"error_{code:03x}_uv = {errors[code]:.6g}")
    print(f"error_uv = {abs(measure.worst(list(errors.values()))):.6g}")
    print(f"last_period_drift_uv = {abs(measure.worst(drifts)):.6g}")
    for key in sorted(loading):
        print(f"tap_loading_{key}_uv = {loading[key]:.6g}")
    print(f"tap_loading_uv = {abs(measure.worst(list(loading.values()))):.6g}")
    print(f"trim_code = {trim}")
    print(f"cpu_s = {cpu:.6g}")


if __name__ == "__main__":
    main()
