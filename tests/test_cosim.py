"""Tests of the counter co-simulation's post-processing"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from vfc import measure, post

CASES = Path(__file__).parent / "cases"
VDD = 1.8
US = 1e-6

# reference edges at k + 0.5 us; valid strobes on edges 10 and 14 close two gates of 4 cycles,
# sampled at edges 4, 8 and 12: 4 OUT edges in the first gate and 3 + 4 in the second
REFERENCE_PERIOD = 1 * US
STROBE_EDGES = (10, 14)
OUT_EDGES = np.array([3.7, 3.9, 4.1, 5.7, 5.9, 6.1, 6.3, 8.7, 8.9, 9.1, 10.7, 10.9, 11.1, 11.3,
                      12.7, 12.9, 13.1]) * US


def pulses(time, rises, width, edge=2e-9):
    """A logic signal high for width after each rise, with linear edges."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (rise + width - edge / 2, VDD), (rise + width + edge / 2, 0.0)]
    points.append((time[-1] + 1.0, 0.0))
    at, level = zip(*points)
    return np.interp(time, at, level)


def write_run(folder, codes_case):
    time = np.arange(0.0, 17 * US, 1e-9)
    reference = 0.5 * US + REFERENCE_PERIOD * np.arange(17)
    columns = {
        "time": time,
        "v(out)": pulses(time, OUT_EDGES, 50e-9),
        "v(clkref)": pulses(time, reference, REFERENCE_PERIOD / 2),
        "v(valid)": pulses(time, [reference[edge] + 3e-9 for edge in STROBE_EDGES], REFERENCE_PERIOD),
    }
    with open(folder / "counter_cosim.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.10e")
    if codes_case:
        shutil.copy(CASES / codes_case, folder / "counter_cosim.codes")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = post.main(["counter_cosim"])
    return status, measure.printed_figures(capsys.readouterr().out)


def test_codes_match_the_edges_in_each_gate(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "cosim_exact.codes")
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures == {"code_1": 4, "edges_1": 4, "code_2": 7, "edges_2": 7, "code_error_counts": 0}


def test_a_sample_one_edge_late_is_caught(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "cosim_late.codes")
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["edges_1"] == 4
    assert figures["code_error_counts"] == 3


@pytest.mark.parametrize("case", ["cosim_worst_first.codes", "cosim_worst_last.codes"])
def test_the_largest_error_is_taken_in_either_gate(tmp_path, monkeypatch, capsys, case):
    write_run(tmp_path, case)
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["code_error_counts"] == 3


def test_gates_are_bounded_by_the_first_stage_captures():
    reference = 0.5 * US + REFERENCE_PERIOD * np.arange(17)
    strobes = [reference[edge] + 3e-9 for edge in STROBE_EDGES]
    assert post.gate_edges(reference, strobes, OUT_EDGES, 4) == [4, 7]
    assert post.gate_edges(reference, strobes, OUT_EDGES, 8) == [7, 11]


def test_a_strobe_away_from_the_reference_edges_fails():
    reference = 0.5 * US + REFERENCE_PERIOD * np.arange(17)
    with pytest.raises(measure.MeasurementError):
        post.gate_edges(reference, [reference[10] + 0.5 * US], OUT_EDGES, 4)


def test_a_strobe_before_a_whole_gate_fails():
    reference = 0.5 * US + REFERENCE_PERIOD * np.arange(17)
    with pytest.raises(measure.MeasurementError):
        post.gate_edges(reference, [reference[5] + 3e-9], OUT_EDGES, 4)


@pytest.mark.parametrize("case", ["cosim_one_gate.codes", "cosim_extra.codes", "cosim_garbled.codes",
                                  "cosim_no_header.codes", "cosim_misplaced.codes", None])
def test_bad_codes_fail(tmp_path, monkeypatch, capsys, case):
    write_run(tmp_path, case)
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "code_error_counts" not in figures


@pytest.mark.parametrize("wave", ["cosim_garbled.dat", None])
def test_a_bad_waveform_fails(tmp_path, monkeypatch, capsys, wave):
    shutil.copy(CASES / "cosim_exact.codes", tmp_path / "counter_cosim.codes")
    if wave:
        shutil.copy(CASES / wave, tmp_path / "counter_cosim.dat")
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert not figures
