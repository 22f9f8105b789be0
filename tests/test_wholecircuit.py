import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import static_bench  # noqa: E402
import wholecircuit  # noqa: E402

# ROUND-ROBIN DECKS

def test_slot_pwl_changes_inside_reset_and_repeats():
    assert wholecircuit.slot_pwl([1, 0, 0, 1]) == (
        "PWL(0 {vdd} 50n {vdd} 52n {vdd} 2050n {vdd} 2052n 0 4050n 0 4052n 0 "
        "6050n 0 6052n {vdd} 8000n {vdd}) r=0")
    assert wholecircuit.slot_pwl([0, 1, 0, 0]).startswith("PWL(0 0 50n 0 52n 0 2050n 0 2052n {vdd} 4050n {vdd}")


def test_round_robin_deck_selects_and_codes():
    codes = [0x7FC, 0x7FD, 0x800, 0x803]
    deck = wholecircuit.round_robin_deck("t", codes, 5, "/h", "/n", 72000, 8000, [0.5] * 4)
    lines = deck.splitlines()
    source = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert source["Vtap_sel7"].endswith("0 50n 0 52n {vdd} 2050n {vdd} 2052n {vdd} 4050n {vdd} 4052n 0 "
                                         "6050n 0 6052n 0 8000n 0) r=0")
    assert "{vdd*0}" in source["Vtap_sel0"]
    assert source["Vcode0"].split("PWL(")[1].startswith("0 {vdd} 50n {vdd} 52n 0 2050n 0 2052n {vdd}")
    assert "{vdd*1}" in source["Vtrim0"] and "{vdd*0}" in source["Vtrim1"] and "{vdd*1}" in source["Vtrim2"]
    assert 'echo "raw code3 2051"' in deck
    assert "meas tran held0 avg v(out0) from=64000n to=72000n" in deck


def test_round_robin_deck_single_channel_is_static():
    deck = wholecircuit.round_robin_deck("t", [0x7FF], 0, "/h", "/n", 20000, 500, [0.5])
    assert "PWL(0 {vdd} 50n" not in deck
    assert "Vch_sel0 ch_sel0_s 0 {vdd*1}" in deck and "Vch_sel1 ch_sel1_s 0 {vdd*0}" in deck
    assert "Vtap_sel7 tap_sel7_s 0 {vdd*1}" in deck and "Vcode7 code7_s 0 {vdd*1}" in deck


def test_round_robin_deck_running_start_sets_vpp_and_keeps_the_supply_flat():
    deck = wholecircuit.round_robin_deck("t", [0x7FC, 0x800], 9, "/h", "/n", 32000, 8000, [0.49, 0.5],
                                         running_vdd=1.32)
    lines = deck.splitlines()
    assert "Vsup vdd 0 {vdd}" in lines and "Vref vref 0 {vref}" in lines
    start = next(line for line in lines if line.startswith(".ic "))
    assert f"v(xdut.vpp)={1.93 * 1.32:.4f}" in start and "v(xdut.xpump.xcs.1)=2.5476" in start
    assert "v(out1)=0.500000" in start and "v(xdut.xhold.xch1.xcap.1)=0.500000" in start
    assert "Shold_start0 hold_start0 out0 release 0 hold_switch" in lines
    assert sum(line.startswith(".ic ") for line in lines) == 1
    ramped = wholecircuit.round_robin_deck("t", [0x7FC, 0x800], 9, "/h", "/n", 32000, 8000, [0.49, 0.5])
    assert "Vsup vdd 0 PWL(0 0 100n {vdd})" in ramped and "xdut.vpp" not in ramped


@pytest.mark.parametrize("codes,trim", [([], 0), ([1, 2, 3, 4, 5], 0), ([4096], 0), ([5], 32)])
def test_round_robin_deck_rejects_bad_input(codes, trim):
    with pytest.raises(wholecircuit.DeckError):
        wholecircuit.round_robin_deck("t", codes, trim, "/h", "/n", 1000, 500, [0.5] * len(codes))


# STATIC

def static_log(offsets_uv, codes):
    lines = ["raw channels %d" % len(codes)] + [f"raw tap{k} {k / 16.0}" for k in range(1, 17)]
    for channel, (code, offset) in enumerate(zip(codes, offsets_uv)):
        ideal = (code >> 8) / 16.0 + (code & 255) / 4096.0
        lines += [f"raw code{channel} {code}", f"raw held{channel} {ideal + offset * 1e-6}",
                  f"raw before{channel} {ideal}", f"raw last{channel} {ideal + 2e-6 * (channel + 1)}"]
    return "\n".join(lines) + "\n"


def test_static_errors_known_answer():
    errors, drifts = static_bench.errors_of(static_log([100, -250, 30, 0], [0x7FC, 0x7FD, 0x800, 0x803]))
    assert errors[0x7FD] == pytest.approx(-250, abs=0.01)
    assert errors[0x7FC] == pytest.approx(100, abs=0.01)
    assert max(drifts) == pytest.approx(8.0, abs=0.01)


def test_static_bus_lines_read_the_taps_of_the_segment():
    saves, lines = static_bench.bus_lines(7, 32000)
    assert "ru8" in saves
    assert "meas tran tap_vlo avg v(r7) from=31978n to=31998n" in lines
    assert "meas tran tap_vhi avg v(ru8) from=31978n to=31998n" in lines
    with pytest.raises(wholecircuit.DeckError):
        static_bench.bus_lines(15, 32000)


def test_static_tap_loading_known_answer_and_sign():
    text = "raw bus_vlo 0.437512\nraw tap_vlo 0.4375\nraw bus_vhi 0.49996\nraw tap_vhi 0.5\n"
    loading = static_bench.tap_loading_of(text)
    assert loading["vlo"] == pytest.approx(12.0, abs=0.01)
    assert loading["vhi"] == pytest.approx(-40.0, abs=0.01)


def test_static_tap_loading_missing_or_garbled_fails():
    with pytest.raises(Exception):
        static_bench.tap_loading_of("raw bus_vlo 0.4\nraw tap_vlo 0.4\nraw bus_vhi 0.5\n")
    with pytest.raises(Exception):
        static_bench.tap_loading_of("raw bus_vlo 0.4\nraw tap_vlo nan\nraw bus_vhi 0.5\nraw tap_vhi 0.5\n")


def test_static_committed_trim_reads_the_include(tmp_path):
    path = tmp_path / "trim.inc"
    path.write_text("* x\n.param trim_code=9\n")
    assert static_bench.committed_trim(str(path)) == 9
    path.write_text("* nothing\n")
    with pytest.raises(wholecircuit.DeckError):
        static_bench.committed_trim(str(path))


def test_signoff_paths_missing_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        wholecircuit.signoff_paths("static_bench")


# SCHEDULED DECKS

def test_phase_pwl_changes_only_where_the_level_changes():
    assert wholecircuit.phase_pwl([0, 1, 1, 0], [0, 2, 4, 70]) == "PWL(0 0 1050n 0 1052n {vdd} 35050n {vdd} 35052n 0)"


@pytest.mark.parametrize("phases", [[], [(1, 0, 5)], [(0, None, 5), (2, 0, 5), (2, 1, 5)],
                                    [(0, 4, 5)], [(0, 0, 4096)]])
def test_scheduled_lines_reject_bad_phases(phases):
    with pytest.raises(wholecircuit.DeckError):
        wholecircuit.scheduled_lines("t", phases, 5, "/h", "/n")


def test_start_lines_set_inner_nodes_and_release_the_holds():
    text = "\n".join(wholecircuit.start_lines({2: 0.5}, 1.0))
    assert "v(out2)=0.500000 v(xdut.xhold.xch2.xcap.1)=0.500000 v(xcload2.1)=0.500000" in text
    assert "v(xdut.vpp)=1.9300" in text and "v(xdut.xhold.xch3.enb)=1.9300" in text
    assert "Shold_start2 hold_start2 out2 release 0 hold_switch" in text and "out0" not in text
    assert "Vrelease release 0 PWL(0 1 1000n 1 1001n 0)" in text


@pytest.mark.parametrize("text, expected", [("1.08", 1.08), ("1.32", 1.32)])
def test_corner_vdd_reads_the_corner(monkeypatch, text, expected):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert wholecircuit.corner_vdd() == expected


@pytest.mark.parametrize("text", [None, "", "1.2V", "12"])
def test_corner_vdd_missing_or_garbled_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(wholecircuit.DeckError):
        wholecircuit.corner_vdd()


# CPU TIME

FAKE_NGSPICE = """#!/usr/bin/env python3
import resource, sys, time
start = time.process_time()
while time.process_time() - start < 0.3:
    pass
time.sleep(0.4)
print("Total analysis time (seconds) = 0.7")
own = resource.getrusage(resource.RUSAGE_SELF)
print(f"fake own cpu {own.ru_utime + own.ru_stime:.4f}")
deck = open(sys.argv[2]).read()
if "no sequencer" in deck:
    print("build/rtl/sequencer.vvp: Unable to open input file.")
    print("Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 17/0.")
sys.exit(1 if "fail" in deck else 0)
"""


def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "ngspice"
    tool.write_text(FAKE_NGSPICE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit init\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def test_run_decks_logs_process_cpu_not_elapsed_time(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    logs = wholecircuit.run_decks({"a": "* deck a\n", "b": "* deck b\n"}, str(tmp_path / "run"), at_once=2)
    for text in logs.values():
        cpu = measure.cpu_seconds(text)
        own = float(re.search(r"^fake own cpu (\S+)", text, re.M).group(1))
        # 0.3 s of work (plus interpreter start-up) and 0.4 s of sleep: the process's own
        # CPU time, not the 0.7 s that the log claims
        assert own >= 0.3
        assert cpu == pytest.approx(own, abs=0.05)


def test_run_decks_fails_on_a_failed_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(wholecircuit.DeckError):
        wholecircuit.run_decks({"a": "* deck a\n", "b": "* fail\n"}, str(tmp_path / "run"), at_once=1)


def test_run_decks_fails_when_the_sequencer_did_not_load(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(wholecircuit.DeckError, match="sequencer did not run"):
        wholecircuit.run_decks({"a": "* deck a\n", "b": "* no sequencer\n"}, str(tmp_path / "run"), at_once=2)


def test_cpu_seconds_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.cpu_seconds("Total analysis time (seconds) = 12.5\n")
    with pytest.raises(measure.MeasureError):
        measure.cpu_seconds("raw ngspice_cpu_s 1.2.3\n")
    assert measure.cpu_seconds("raw ngspice_cpu_s 2.5\nraw ngspice_cpu_s 1.5\n") == pytest.approx(4.0)
