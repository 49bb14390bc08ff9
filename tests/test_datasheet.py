"""Tests of the datasheet's computations and inputs"""

import dataclasses
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from vfc import crossings, datasheet, measure, model, model_bench

CASES = Path(__file__).parent / "cases"
BENCHES = {"linearity", "model", "startup", "fullscale", "supply", "jitter"}


def text_chunks(path):
    """The tEXt chunks of a PNG file, keyword to text."""
    data = Path(path).read_bytes()
    found = {}
    position = 8
    while position < len(data):
        length = struct.unpack(">I", data[position:position + 4])[0]
        kind = data[position + 4:position + 8]
        if kind == b"tEXt":
            keyword, _, text = data[position + 8:position + 8 + length].partition(b"\0")
            found[keyword.decode("latin-1")] = text.decode("latin-1")
        position += 12 + length
    return found


# check the endpoint error
def test_endpoint_error_of_a_straight_line_is_zero():
    print("checking that a straight line has no endpoint error")
    ratios = np.linspace(1 / 150, 1 / 3, 5)
    errors = model.endpoint_error(ratios, 750e3 * ratios + 1e3)
    assert np.allclose(errors, 0.0, atol=1e-12)


def test_endpoint_error_of_a_known_bow_is_signed_in_percent_of_full_scale():
    print("checking a bow of 1.25 kHz above the line at the middle of a 250 kHz scale")
    ratios = np.array([0.0, 0.1, 0.2])
    frequencies = np.array([5e3, 127.5e3 + 1.25e3, 250e3])
    errors = model.endpoint_error(ratios, frequencies)
    assert errors == pytest.approx([0.0, 0.5, 0.0], abs=1e-9)
    below = model.endpoint_error(ratios, np.array([5e3, 127.5e3 - 1.25e3, 250e3]))
    assert below[1] == pytest.approx(-0.5, abs=1e-9)


def test_endpoint_error_rejects_bad_inputs():
    with pytest.raises(measure.MeasurementError):
        model.endpoint_error([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(measure.MeasurementError):
        model.endpoint_error([0.1, 0.3, 0.2], [1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasurementError):
        model.endpoint_error([0.1, 0.2, 0.3], [1.0, 0.0, 3.0])


# pick min, typical and max
def test_spread_picks_least_and_greatest_in_both_orders():
    print("checking the corner picker with the extremes at slow and fast, then swapped")
    assert datasheet.spread({"tt": 2.0, "slow": 3.0, "fast": 1.0}) == ((1.0, "fast"), 2.0, (3.0, "slow"))
    assert datasheet.spread({"tt": 2.0, "slow": 1.0, "fast": 3.0}) == ((1.0, "slow"), 2.0, (3.0, "fast"))
    assert datasheet.spread({"fast": 3.0, "tt": 2.0, "slow": 1.0}) == ((1.0, "slow"), 2.0, (3.0, "fast"))


def test_spread_takes_the_typical_figure_from_its_own_key():
    values = {"0 C": 238.1, "27 C": 235.3, "70 C": 230.9}
    assert datasheet.spread(values, "27 C") == ((230.9, "70 C"), 235.3, (238.1, "0 C"))
    with pytest.raises(measure.MeasurementError):
        datasheet.spread(values)
    with pytest.raises(measure.MeasurementError):
        datasheet.spread({})


def test_row_of_one_corner_says_so_and_leaves_no_cell_empty():
    row = datasheet.Row("Supply current", "EN high", {"tt": 81.883}, "uA", "at most 170", "extracted", "E")
    cells = row.cells()
    assert cells[2:5] == ["tt only", "81.88", "tt only"]
    assert all(cells)


def test_limit_text_of_each_kind_of_row():
    assert datasheet.limit_text({"min": 175, "max": 325}) == "175 to 325"
    assert datasheet.limit_text({"max": 1.0}) == "at most 1"
    assert datasheet.limit_text({"min": 45}) == "at least 45"
    assert datasheet.limit_text({"max": 0.02}, 100) == "at most 2"
    with pytest.raises(measure.MeasurementError):
        datasheet.limit_text({"name": "bare"})


# split the jitter by source
def test_jitter_budget_counts_the_lower_crossing_twice_as_often():
    print("checking each source's share of the period jitter")
    total = math.sqrt(2 * 0.2**2 + 4 * 0.1**2) / 0.3
    total = math.hypot(total, 0.5)
    shares = datasheet.jitter_budget(0.2, 0.1, 0.3, 0.5, total)
    assert shares["upper comparator"] == pytest.approx(math.sqrt(2) * 0.2 / 0.3)
    assert shares["lower comparator"] == pytest.approx(2 * 0.1 / 0.3)
    assert shares["current path"] == 0.5
    assert shares["total"] == total


def test_jitter_budget_fails_when_the_shares_miss_the_total():
    total = math.hypot(math.sqrt(2 * 0.2**2 + 4 * 0.1**2) / 0.3, 0.5)
    with pytest.raises(measure.MeasurementError):
        datasheet.jitter_budget(0.1, 0.2, 0.3, 0.5, total)
    with pytest.raises(measure.MeasurementError):
        datasheet.jitter_budget(0.2, 0.1, 0.6, 0.5, total)
    with pytest.raises(measure.MeasurementError):
        datasheet.jitter_budget(0.2, 0.1, 0.0, 0.5, total)


# read signoff sim's output
def test_spice_number_reads_suffixes():
    assert crossings.spice_number("1m") == pytest.approx(1e-3)
    assert crossings.spice_number("27") == 27.0
    assert crossings.spice_number("1.62") == 1.62
    assert crossings.spice_number("2meg") == 2e6
    with pytest.raises(measure.MeasurementError):
        crossings.spice_number("warm")


def test_parse_log_reads_swept_runs_and_skips_other_lines():
    print("reading a temperature sweep as signoff sim prints it")
    figures, failures = crossings.parse_sweeps((CASES / "datasheet_sim.log").read_text(), BENCHES)
    assert not failures
    assert sorted(figures) == [("fullscale", "tt", (("temp", value),)) for value in (0.0, 27.0, 70.0)]
    assert figures[("fullscale", "tt", (("temp", 70.0),))]["freq_khz"] == 230.9


def test_parse_log_reports_a_run_that_printed_no_figures():
    figures, failures = crossings.parse_sweeps((CASES / "datasheet_failed.log").read_text(), BENCHES)
    assert list(failures) == [("linearity", "slow", ())]
    assert figures[("linearity", "tt", ())]["nonlinearity_pct"] == 0.48029


def test_parse_log_fails_on_a_garbled_value():
    with pytest.raises(measure.MeasurementError):
        crossings.parse_sweeps((CASES / "datasheet_garbled.log").read_text(), BENCHES)


# read the sign-off's values
def test_read_values_keys_rows_by_corner():
    values = datasheet.read_values(CASES / "datasheet_values.csv", ["function", "fullscale_mismatch"])
    assert values["function"] == {"tt": 118.857, "slow": 160.863, "fast": 90.0152}
    assert values["fullscale_mismatch"] == {"tt": pytest.approx(0.00798056)}


def test_read_values_fails_on_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(measure.MeasurementError, match="make test"):
        datasheet.read_values(tmp_path / "values.csv", ["function"])
    with pytest.raises(measure.MeasurementError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv", ["function"])
    with pytest.raises(measure.MeasurementError, match="number of fields"):
        datasheet.read_values(CASES / "datasheet_values_short.csv", ["function"])
    with pytest.raises(measure.MeasurementError, match="pass_saturation"):
        datasheet.read_values(CASES / "datasheet_values.csv", ["supply_current", "pass_saturation"])


# read the model bench's files
def test_read_curve_checks_its_errors_against_its_frequencies():
    ratios, frequencies, errors = model_bench.read_curve(CASES / "datasheet_curve.csv")
    assert len(ratios) == 11
    assert max(errors) == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(measure.MeasurementError, match="disagree"):
        model_bench.read_curve(CASES / "datasheet_curve_garbled.csv")
    with pytest.raises(measure.MeasurementError):
        model_bench.read_curve(CASES / "no_such_curve.csv")


def test_read_parameters_round_trips_the_model_bench_and_fails_when_garbled(tmp_path):
    parameters = model.ideal(200e3, 10e-12)
    extra = {"sigma_high_mv": 0.2, "sigma_low_mv": 0.1, "current_jitter_ns": 0.5, "jitter": 1.7e-9}
    model_bench.save_parameters(tmp_path / "model_parameters.json", parameters, extra)
    read, read_extra = model_bench.read_parameters(tmp_path / "model_parameters.json")
    assert read == parameters
    assert read_extra == extra
    print("checking the ideal loop's slope of VDD/3 / R / C")
    assert datasheet.model_slope(read) == pytest.approx(0.6 / 200e3 / 10e-12, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        model_bench.read_parameters(CASES / "datasheet_parameters_garbled.json")


# tell the netlist kind
def test_netlist_kind_from_the_run_folder(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "sky130_fd_sc_hd__dfxtp_1.schematic.spice").touch()
    for name in datasheet.DRAWN:
        (netlists / f"{name}.spice").touch()
    assert datasheet.netlist_kind(tmp_path) == "extracted"
    (netlists / "vfc.spice").touch()
    assert datasheet.netlist_kind(tmp_path) == "macro"
    # a run of the converter alone extracts the macro flat and writes no block netlist
    for name in datasheet.DRAWN:
        (netlists / f"{name}.spice").unlink()
    assert datasheet.netlist_kind(tmp_path) == "macro"
    # a macro beside a block's schematic is a mixed run
    (netlists / "divider.schematic.spice").touch()
    with pytest.raises(measure.MeasurementError, match="neither"):
        datasheet.netlist_kind(tmp_path)
    (netlists / "vfc.spice").unlink()
    (netlists / "divider.schematic.spice").unlink()
    for name in datasheet.DRAWN:
        (netlists / f"{name}.spice").touch()
    (netlists / "divider.spice").unlink()
    (netlists / "divider.schematic.spice").touch()
    with pytest.raises(measure.MeasurementError, match="neither"):
        datasheet.netlist_kind(tmp_path)
    with pytest.raises(measure.MeasurementError):
        datasheet.netlist_kind(tmp_path / "missing")


def test_sign_off_rows_of_loop_benches_name_the_blocks_under_a_macro(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists" / "vfc.spice").touch()
    values = tmp_path / "spec" / "values.csv"
    lines = ["row,where,value,unit,netlist", 'fullscale_mismatch,"tt, sigma/mean of 30 samples",0.009,,schematic',
             "supply_current,tt,91.6,uA,schematic"]
    lines += [f"{row},{corner},{value},,schematic" for row, value in
              (("function", 117.6), ("ratiometric_error", 0.03), ("pass_saturation", 417), ("vi_loop_phase_margin", 69))
              for corner in ("tt", "slow", "fast")]
    values.write_text("\n".join(lines) + "\n")
    signoff = datasheet.SignOff(values)
    assert (signoff.kind, signoff.block_kind) == ("macro", "extracted")
    (tmp_path / "netlists" / "vfc.spice").unlink()
    for name in datasheet.DRAWN:
        (tmp_path / "netlists" / f"{name}.schematic.spice").touch()
    signoff = datasheet.SignOff(values)
    assert (signoff.kind, signoff.block_kind) == ("schematic", "schematic")


# write a whole datasheet from small made-up runs
def with_delay(parameters, delay):
    return dataclasses.replace(parameters, comparator_delay_high=model.constant(delay),
                               comparator_delay_low=model.constant(delay))


def line_of(bench, corner, figures, sweep=""):
    return f"{bench} {corner}{sweep}: " + ", ".join(f"{name}={value:.5g}" for name, value in figures.items())


def make_run(folder, command, cases, lines):
    (folder / "netlists").mkdir(parents=True)
    for name in datasheet.DRAWN:
        (folder / "netlists" / f"{name}.spice").touch()
    (folder / "netlists" / "sky130_fd_sc_hd__dfxtp_1.schematic.spice").touch()
    for case in cases:
        (folder / "spec" / case).mkdir(parents=True, exist_ok=True)
        (folder / "spec" / case / "run.log").write_text("ngspice\n")
    log = folder.with_name(folder.name + ".log")
    log.write_text("\n".join([f"command: {command}"] + lines) + "\n")


def startup_wave(path, first_edge):
    time = np.arange(0, 27e-6, 10e-9)
    enable = np.where(time > 5e-6, 1.8, 0.0)
    phase = (time - first_edge) / 4e-6 % 1.0
    out = np.where((time > first_edge) & (phase < 0.5), 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write(" time v(xfix.EN) v(OUT)\n")
        np.savetxt(handle, np.column_stack([time, enable, out]), fmt="%.10e")
    return measure.first_edge_periods(time, enable, out, 1.8, 250e3)


@pytest.fixture
def runs(tmp_path):
    """Run folders shaped as signoff sim leaves them, from the ideal model with a 20 ns delay."""
    corners = tmp_path / "datasheet-corners"
    lines = []
    cases = [f"{bench}/{corner}" for bench in ("linearity", "model", "startup", "fullscale", "supply")
             for corner in datasheet.CORNERS]
    make_run(corners, "signoff sim signoff/vfc.toml linearity model startup fullscale supply", cases, [])
    for index, corner in enumerate(datasheet.CORNERS):
        parameters = with_delay(model.ideal(200e3 * (1 + 0.1 * index), 10e-12), 20e-9)
        folder = corners / "spec" / "model" / corner
        ratios, frequencies = model.curve(parameters)
        model_bench.write_curve(folder / "model_curve.csv", ratios, frequencies)
        extra = {"sigma_high_mv": 0.2, "sigma_low_mv": 0.1, "current_jitter_ns": 0.5}
        slope = datasheet.model_slope(parameters) * 1e-6
        extra["jitter"] = 1e-9 * math.hypot(math.sqrt(2 * 0.2**2 + 4 * 0.1**2) / slope, 0.5)
        model_bench.save_parameters(folder / "model_parameters.json", parameters, extra)
        full = model.frequency(parameters, 1 / 3)
        lines.append(line_of("model", corner, {
            "nonlinearity_pct": model.nonlinearity(parameters, ratios), "ratiometric_error_pct": 0.02,
            "period_jitter_ns": extra["jitter"] * 1e9, "fullscale_khz": full / 1e3,
            "fullscale_error_pct": 0.3}))

        five = np.array(model.LINEARITY_RATIOS)
        points = {f"freq{number}_khz": model.frequency(parameters, ratio) / 1e3
                  for number, ratio in enumerate(five, start=1)}
        rounded = [float(f"{value:.5g}") for value in points.values()]
        points["nonlinearity_pct"] = measure.endpoint_nonlinearity(five, rounded)
        (corners / "spec" / "linearity" / corner / "linearity.ratios").write_text(
            "\n".join(f"{ratio:.7g}" for ratio in five) + "\n")
        lines.append(line_of("linearity", corner, points))

        periods = startup_wave(corners / "spec" / "startup" / corner / "startup_fs", 12e-6 + 1e-6 * index)
        lines.append(line_of("startup", corner, {"first_edge_fs_periods": periods, "first_edge_min_periods": 1.1}))
        lines.append(line_of("supply", corner, {"idd_ua": 91.5, "idd_off_ua": 10.3}))
        lines.append(line_of("fullscale", corner, {"freq_khz": full * 1.003 / 1e3}))
    corners.with_name(corners.name + ".log").write_text(
        corners.with_name(corners.name + ".log").read_text() + "\n".join(lines) + "\n")

    jitter = tmp_path / "datasheet-jitter"
    total = math.hypot(math.sqrt(2 * 0.2**2 + 4 * 0.25**2) / 0.29, 0.77)
    make_run(jitter, "signoff sim signoff/vfc.toml jitter --corner tt", ["jitter/tt"], [line_of("jitter", "tt", {
        "slope_mv_per_ns": 0.29, "comparator_sigma_hi_mv": 0.2, "comparator_sigma_lo_mv": 0.25,
        "jitter_current_ns": 0.77, "period_jitter_ns": total})])

    for name, settings in (("temp", ("0.0", "27.0", "70.0")), ("vdd", ("1.62", "1.8", "1.98"))):
        folder = tmp_path / f"datasheet-{name}"
        make_run(folder, f"signoff sim signoff/vfc.toml fullscale --corner tt --at {name}=...",
                 [f"fullscale/tt_{name}_{setting}" for setting in settings],
                 [line_of("fullscale", "tt", {"freq_khz": 235 + number}, f" {name}={setting}")
                  for number, setting in enumerate(settings)])

    signoff = tmp_path / "signoff" / "vfc"
    make_run(signoff, "signoff run", [], [])
    rows = ["function", "ratiometric_error", "supply_current", "pass_saturation", "vi_loop_phase_margin"]
    text = ["row,where,value,unit,netlist"] + [f"{row},{corner},{1 + index},x,schematic"
                                               for row in rows for index, corner in enumerate(datasheet.CORNERS)]
    text.append('fullscale_mismatch,"tt, sigma/mean of 30 samples",0.008,,schematic')
    (signoff / "spec").mkdir()
    (signoff / "spec" / "values.csv").write_text("\n".join(text) + "\n")
    return tmp_path


def arguments(root, out):
    return ["--corners", str(root / "datasheet-corners"), "--jitter", str(root / "datasheet-jitter"),
            "--temperature", str(root / "datasheet-temp"), "--supply", str(root / "datasheet-vdd"),
            "--values", str(root / "signoff" / "vfc" / "spec" / "values.csv"), "--out", str(out)]


def test_whole_datasheet_from_small_runs(runs, tmp_path):
    print("writing every plot and the table from made-up runs")
    out = tmp_path / "doc"
    assert datasheet.main(arguments(runs, out)) == 0
    pictures = sorted(out.glob("datasheet_*.png"))
    assert [path.name for path in pictures] == ["datasheet_endpoint_error.png", "datasheet_fullscale.png",
                                                "datasheet_jitter.png", "datasheet_startup.png",
                                                "datasheet_transfer.png"]
    for path in pictures:
        assert path.stat().st_size < 100_000
        assert text_chunks(path)["Comment"].startswith("Generated by vfc/datasheet.py")
    assert ".noise" in text_chunks(out / "datasheet_jitter.png")["Comment"]
    table = (out / "characteristics.rst").read_text()
    assert table.startswith(".. Generated by vfc/datasheet.py")
    assert "nan" not in table
    assert "235 (0 C)" in table and "237 (70 C)" in table


def test_whole_datasheet_fails_and_writes_nothing_when_a_file_is_missing(runs, tmp_path, capsys):
    (runs / "datasheet-corners" / "spec" / "startup" / "tt" / "startup_fs").unlink()
    out = tmp_path / "doc"
    assert datasheet.main(arguments(runs, out)) == 1
    assert "startup_fs" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_whole_datasheet_fails_when_a_printed_figure_disagrees_with_its_file(runs, tmp_path, capsys):
    log = runs / "datasheet-corners.log"
    log.write_text(log.read_text().replace("linearity slow: freq1_khz=", "linearity slow: freq1_khz=1"))
    assert datasheet.main(arguments(runs, tmp_path / "doc")) == 1
    assert "linearity at slow" in capsys.readouterr().err


def test_whole_datasheet_fails_without_the_sign_off_values(runs, tmp_path, capsys):
    (runs / "signoff" / "vfc" / "spec" / "values.csv").unlink()
    assert datasheet.main(arguments(runs, tmp_path / "doc")) == 1
    assert "make test" in capsys.readouterr().err
