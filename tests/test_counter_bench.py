"""Tests of the counter bench's reading of logs and netlists"""

from pathlib import Path

import pytest

from vfc import counter_bench
from vfc.counter_bench import BenchError

CASES = Path(__file__).parent / "cases"


def netlist(name):
    return counter_bench.parse_netlist((CASES / name).read_text())


# final lines
def test_last_line_gives_the_count():
    assert counter_bench.read_result((CASES / "counter_bench_run.log").read_text(), "failures") == 3
    assert counter_bench.read_result((CASES / "counter_reset_run.log").read_text(), "unknowns") == 2


def test_a_count_under_another_name_fails():
    with pytest.raises(BenchError, match="last line"):
        counter_bench.read_result((CASES / "counter_reset_run.log").read_text(), "failures")


@pytest.mark.parametrize("name", ["counter_bench_garbled.log", "counter_bench_cut.log",
                                  "counter_bench_watchdog.log", "empty.dat"])
def test_garbled_cut_or_stopped_logs_fail(name):
    with pytest.raises(BenchError):
        counter_bench.read_result((CASES / name).read_text(), "failures")


# the synchroniser in the netlist
def test_synchroniser_is_found_by_net_or_instance_name():
    cells, aliases = netlist("counter_netlist_register.v")
    inputs = counter_bench.synchroniser_inputs(cells, aliases, width=2)
    assert [counter_bench.net_name(expression) for expression in inputs] == ["gray_q[0]", "_04_"]


def test_bus_nets_are_found_in_bit_order():
    cells, aliases = netlist("counter_netlist_xor.v")
    assert counter_bench.synchroniser_inputs(cells, aliases, width=2) == ["gray_q[0]", "count_q[1]"]


def test_a_missing_synchroniser_bit_fails():
    cells, aliases = netlist("counter_netlist_missing.v")
    with pytest.raises(BenchError, match=r"bit\(s\) \[1\]"):
        counter_bench.synchroniser_inputs(cells, aliases, width=2)


def test_probe_names_the_word_msb_first_and_keeps_escapes():
    text = counter_bench.probe(["\\gray_q[0] ", "_04_"])
    assert text == "`define SYNC_WORD {dut._04_, dut.\\gray_q[0] }\n"


# the crossing itself
def test_registers_through_buffers_pass():
    cells, aliases = netlist("counter_netlist_register.v")
    inputs = counter_bench.synchroniser_inputs(cells, aliases, width=2)
    assert counter_bench.crossing_faults(cells, aliases, inputs) == []


def test_a_combined_gray_bit_is_a_fault():
    cells, aliases = netlist("counter_netlist_xor.v")
    inputs = counter_bench.synchroniser_inputs(cells, aliases, width=2)
    faults = counter_bench.crossing_faults(cells, aliases, inputs)
    assert len(faults) == 1
    assert "sync_meta[0]" in faults[0] and "xor2" in faults[0]


def test_a_half_adders_sum_is_a_fault():
    text = (CASES / "counter_netlist_xor.v").read_text()
    text = text.replace("sky130_fd_sc_hd__xor2_1 _22_", "sky130_fd_sc_hd__ha_1 _22_").replace(".X(gray_q[0])", ".SUM(gray_q[0])")
    cells, aliases = counter_bench.parse_netlist(text)
    inputs = counter_bench.synchroniser_inputs(cells, aliases, width=2)
    faults = counter_bench.crossing_faults(cells, aliases, inputs)
    assert faults == ["sync_meta[0] takes gray_q[0], driven by sky130_fd_sc_hd__ha_1, not a flip-flop"]


def test_a_register_of_the_other_clock_is_a_fault():
    text = (CASES / "counter_netlist_register.v").read_text()
    text = text.replace(".CLK(vfc_clk),\n    .D(_05_)", ".CLK(clk_ref),\n    .D(_05_)")
    cells, aliases = counter_bench.parse_netlist(text)
    inputs = counter_bench.synchroniser_inputs(cells, aliases, width=2)
    faults = counter_bench.crossing_faults(cells, aliases, inputs)
    assert faults == ["sync_meta[0] takes gray_q[0] from a flip-flop clocked by clk_ref"]


# the runner
def test_a_missing_netlist_fails_without_a_count(tmp_path, capsys):
    status = counter_bench.main(["--netlist", str(tmp_path / "none.v"), "--out", str(tmp_path / "out")])
    output = capsys.readouterr()
    assert status != 0
    assert "failures =" not in output.out and "reset_unknowns =" not in output.out
    assert "no synthesised netlist" in output.err
