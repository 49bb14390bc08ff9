"""Respiration code sheet tests"""

from pathlib import Path

import pytest

from vfc import code_sheet
from vfc.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def constants():
    return {"SETTLE": 40, "SYNC_STAGES": 2, "GATE_MIN": 4, "GATE_MAX": 12}


def test_constants_come_from_the_rtl():
    print("reading the settling time and the clamp from rtl/counter.sv")
    found = code_sheet.rtl_constants(ROOT / "rtl" / "counter.sv")
    assert found["SETTLE"] == 40 and found["SYNC_STAGES"] == 2
    assert (found["GATE_MIN"], found["GATE_MAX"]) == (4, 12)


def test_constants_missing_from_a_garbled_rtl_fail(tmp_path):
    path = tmp_path / "counter.sv"
    path.write_text("module counter;\n    localparam int SETTLE = 40;\nendmodule\n")
    with pytest.raises(MeasurementError, match="SYNC_STAGES"):
        code_sheet.rtl_constants(path)
    with pytest.raises(MeasurementError, match="no such file"):
        code_sheet.rtl_constants(tmp_path / "missing.sv")


def test_duty_share_of_a_frame():
    print("checking EN's share for 512-cycle gates every 1024 cycles, 42 cycles ahead")
    assert code_sheet.duty_share(9, constants()) == pytest.approx(554 / 1024)
    assert code_sheet.duty_share(6, constants()) == pytest.approx(106 / 128)
    print("a 32-cycle gate leaves no time to settle, so EN stays high")
    assert code_sheet.duty_share(5, constants()) == 1.0
    with pytest.raises(MeasurementError, match="clamp"):
        code_sheet.duty_share(13, constants())


def test_average_current_keeps_the_current_that_never_turns_off():
    print("10.3 uA off and 91.5 uA on at 53.9% on")
    assert code_sheet.average_current(91.5, 10.3, 0.539) == pytest.approx(54.07, abs=0.01)
    assert code_sheet.average_current(91.5, 10.3, 1.0) == pytest.approx(91.5)
    print("the on and off currents swapped must fail")
    with pytest.raises(MeasurementError, match="I_off"):
        code_sheet.average_current(10.3, 91.5, 0.5)
    with pytest.raises(MeasurementError, match="share"):
        code_sheet.average_current(91.5, 10.3, 1.5)


def test_code_of_a_full_gate():
    print("235 kHz for 4096 cycles of 32.768 kHz is 29,375 edges")
    assert code_sheet.code_at(235e3, 12) == 29375
    assert code_sheet.code_at(235e3, 4) == 114


def event_log(tmp_path, lines, finished=True):
    path = tmp_path / "timing.log"
    path.write_text("\n".join(lines + (["timing done"] if finished else [])) + "\n")
    return path


def both_modes():
    lines = []
    for mode, start in (("continuous", 0.0), ("duty", 1e6)):
        lines += [f"event {mode} {start + 100:.1f} reset 1", f"event {mode} {start + 130.5:.1f} vfc_en 1",
                  f"event {mode} {start + 200:.1f} vfc_clk 1", f"event {mode} {start + 5000:.1f} valid 7"]
    return lines


def test_timing_events_in_reference_cycles(tmp_path):
    events = code_sheet.read_events(event_log(tmp_path, both_modes()))
    enable, edges, strobes = code_sheet.timing_trace(events["duty"], reference=1e9 / 30.5)
    print("vfc_en rises one cycle after reset, the strobe 161 cycles after it")
    assert enable == [(0.0, 0), (1.0, 1)]
    assert edges == [pytest.approx(3.279, abs=1e-3)]
    assert strobes == [(pytest.approx(160.656, abs=1e-3), 7)]


def test_timing_log_unfinished_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError, match="did not finish"):
        code_sheet.read_events(event_log(tmp_path, both_modes(), finished=False))
    with pytest.raises(MeasurementError, match="fields"):
        code_sheet.read_events(event_log(tmp_path, both_modes() + ["event duty 5 valid"]))
    with pytest.raises(MeasurementError, match="no valid in continuous"):
        code_sheet.read_events(event_log(tmp_path, [line for line in both_modes()
                                                    if not line.startswith("event continuous 5000")]))


class Printed:
    """A run's printed figures, as Run.figure gives them."""

    log = "made-up.log"

    def __init__(self, figures):
        self.figures = figures

    def figure(self, bench, corner, name):
        if name not in self.figures:
            raise MeasurementError(f"no {name}")
        return self.figures[name]


def test_cosim_gates_in_order_and_their_error():
    run = Printed({"code_1": 8, "edges_1": 8, "code_2": 6, "edges_2": 7, "code_error_counts": 1})
    assert code_sheet.cosim_gates(run, "counter_cosim", "tt") == [(8, 8), (6, 7)]
    print("a printed error that the gates do not give must fail")
    run.figures["code_error_counts"] = 0
    with pytest.raises(MeasurementError, match="code_error_counts"):
        code_sheet.cosim_gates(run, "counter_cosim", "tt")
    with pytest.raises(MeasurementError, match="1 gates"):
        code_sheet.cosim_gates(Printed({"code_1": 8, "edges_1": 8, "code_error_counts": 0}), "counter_cosim", "tt")


def test_deck_settings_read_from_the_co_simulation_decks():
    found = code_sheet.deck_settings(ROOT / "benches" / "counter_cosim.sp")
    assert found["reference"] == 524288 and found["gate_log2"] == 4 and found["duty"] == 0
    assert found["ratio"] == pytest.approx(1 / 3, rel=1e-6)
    duty = code_sheet.deck_settings(ROOT / "benches" / "counter_cosim_duty.sp")
    assert duty["gate_log2"] == 6 and duty["duty"] == 1
    assert duty["ratio"] == pytest.approx(1 / 30, rel=1e-5)


def test_whole_sheet_fails_and_writes_nothing_without_its_runs(tmp_path, capsys):
    out = tmp_path / "doc"
    arguments = ["--corners", str(tmp_path / "datasheet-corners"), "--cosim", str(tmp_path / "datasheet-cosim"),
                 "--duty", str(tmp_path / "cosim-duty"), "--timing", str(tmp_path / "timing.log"),
                 "--rtl", str(ROOT / "rtl" / "counter.sv"), "--benches", str(ROOT / "benches"), "--out", str(out)]
    assert code_sheet.main(arguments) == 1
    assert "datasheet-corners" in capsys.readouterr().err
    assert not out.exists()
