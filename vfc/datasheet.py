"""Datasheet plots and characteristics"""

import argparse
import csv
import datetime
import math
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from . import model
from .crossings import parse_sweeps, spice_number
from .layout_picture import note
from .measure import MeasurementError, crossings, first_edge_periods, nominal_frequency, read_wrdata
from .model_bench import read_curve, read_parameters
from .post import read_ratios

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DRAWN = ("bias", "opamp", "vi_converter", "current_source", "divider", "comparator_hi", "comparator_lo", "latch", "timing_cap")
CORNERS = ("tt", "slow", "fast")
TYPICAL_VDD = 1.8

KINDS = {
    "macro": "extracted macro, top-level wiring and all nine blocks",
    "extracted": "extracted blocks, joined by the bench or the schematic top level",
    "schematic": "schematic",
    "model": "model",
}

# the specification's stretch goal for the endpoint fit, printed but not binding
STRETCH_ROW = "nonlinearity_stretch"

LIMIT_ROWS = ("fullscale_frequency", "model_agreement", "function", "nonlinearity", STRETCH_ROW, "ratiometric_error",
              "fullscale_mismatch", "period_jitter", "first_edge", "supply_current", "pass_saturation",
              "vi_loop_phase_margin")

# plot size in inches at 100 dpi
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}

def netlist_kind(folder):
    """'macro' when the whole converter came from its layout, 'extracted' when every drawn block
    did under the schematic top level, 'schematic' when none did.

    The macro is extracted flat, so a run whose benches hold only the converter writes no
    netlist of the blocks; one whose benches hold a block alone writes that block's too.
    """
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise MeasurementError(f"{netlists}: no such folder")
    extracted = [name for name in DRAWN if (netlists / f"{name}.spice").is_file()]
    schematic = [name for name in DRAWN if (netlists / f"{name}.schematic.spice").is_file()]
    if (netlists / "vfc.spice").is_file() and not schematic:
        return "macro"
    if len(extracted) == len(DRAWN) and not schematic:
        return "extracted"
    if len(schematic) == len(DRAWN) and not extracted:
        return "schematic"
    raise MeasurementError(f"{netlists}: drawn blocks are neither all extracted nor all schematic "
                           f"(extracted: {', '.join(extracted) or 'none'})")


def file_date(path):
    """The UTC date on which a file was last written."""
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


class Run:
    """One signoff sim output folder and the log of what it printed, beside it as FOLDER.log."""

    def __init__(self, folder, benches):
        self.folder = Path(folder)
        self.log = self.folder.with_name(self.folder.name + ".log")
        if not self.folder.is_dir():
            raise MeasurementError(f"{self.folder}: no such folder")
        if not self.log.is_file():
            raise MeasurementError(f"{self.log}: no such file")
        text = self.log.read_text(errors="replace")
        first = text.splitlines()[0] if text else ""
        if not first.startswith("command: "):
            raise MeasurementError(f"{self.log}: first line does not give the command")
        self.command = first.removeprefix("command: ").strip()
        self.figures, failures = parse_sweeps(text, benches, self.folder)
        if failures:
            (bench, corner, sweep), reason = next(iter(failures.items()))
            raise MeasurementError(f"{self.log}: {bench} at {corner}{describe_sweep(sweep)} failed: {reason}")
        self.kind = netlist_kind(self.folder)

    def figure(self, bench, corner, name, sweep=()):
        key = (bench, corner, tuple(sweep))
        if key not in self.figures:
            raise MeasurementError(f"{self.log}: no {bench} run at {corner}{describe_sweep(sweep)}")
        if name not in self.figures[key]:
            raise MeasurementError(f"{self.log}: {bench} at {corner}{describe_sweep(sweep)} printed no {name}")
        return self.figures[key][name]

    def sweep(self, bench, corner, name):
        """The swept values of one parameter at one corner, in rising order."""
        values = sorted(dict(sweep)[name] for found, at, sweep in self.figures
                        if found == bench and at == corner and len(sweep) == 1 and sweep[0][0] == name)
        if not values:
            raise MeasurementError(f"{self.log}: no {bench} run at {corner} swept in {name}")
        return values

    def case(self, bench, corner, sweep=()):
        """The folder of one run, found by the swept value in its name (tt_temp_0.0)."""
        parent = self.folder / "spec" / bench
        if not sweep:
            found = [parent / corner]
        else:
            (name, value), = sweep
            found = [path for path in parent.glob(f"{corner}_{name}_*")
                     if close(spice_number(path.name.removeprefix(f"{corner}_{name}_")), value)]
        found = [path for path in found if path.is_dir()]
        if len(found) != 1:
            raise MeasurementError(f"{parent}: expected one folder for {corner}{describe_sweep(sweep)}, "
                                   f"found {len(found)}")
        return found[0]

    def date(self, bench, corner, sweep=()):
        case = self.case(bench, corner, sweep)
        for name in ("run.log", "command.log"):
            if (case / name).is_file():
                return file_date(case / name)
        raise MeasurementError(f"{case}: no run.log or command.log")

    def dates(self, pairs):
        """The dates of several runs, as one date or a span."""
        found = sorted({self.date(bench, corner, sweep) for bench, corner, sweep in pairs})
        return found[0] if len(found) == 1 else f"{found[0]} to {found[-1]}"


def close(first, second):
    return math.isclose(first, second, rel_tol=1e-6, abs_tol=1e-12)


def describe_sweep(sweep):
    return "".join(f", {name} = {value:g}" for name, value in sweep)


def model_slope(parameters):
    """The model's rising ramp slope at the upper threshold, at full scale, in V/s."""
    return float(model.rising_slope(parameters, model.FULL_SCALE * parameters.vdd))


# compute from the figures
def spread(values, typical="tt"):
    """Least, typical and greatest of figures by corner, each with its corner."""
    if not values:
        raise MeasurementError("no figures to pick from")
    if typical not in values:
        raise MeasurementError(f"no figure at {typical} among {', '.join(values)}")
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return (values[least], least), values[typical], (values[greatest], greatest)


def jitter_budget(sigma_high, sigma_low, slope, current, total, tolerance=5e-3):
    """Each source's share of the period jitter, in ns for sigmas in mV and a slope in mV/ns.

    The upper crossing's noise enters a period twice and the lower one's four times, as in the
    jitter bench. The shares must add up in quadrature to the printed total, within the few
    digits to which signoff prints each figure.
    """
    if slope <= 0 or min(sigma_high, sigma_low, current, total) < 0:
        raise MeasurementError("jitter terms must be positive")
    shares = {
        "upper comparator": math.sqrt(2) * sigma_high / slope,
        "lower comparator": 2 * sigma_low / slope,
        "current path": current,
    }
    summed = math.sqrt(sum(value**2 for value in shares.values()))
    if not math.isclose(summed, total, rel_tol=tolerance):
        raise MeasurementError(f"jitter shares sum to {summed:.4g} in quadrature, but the total is {total:.4g}")
    shares["total"] = total
    return shares


# read the specification and its sign-off
def read_values(path, rows):
    """Figures by row and corner from signoff's values.csv; every row asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; run the full sign-off (make test) first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise MeasurementError(f"{path}: header is not row,where,value,unit,netlist")
        found = {}
        for number, record in enumerate(reader, start=2):
            if None in record or any(record[name] is None for name in reader.fieldnames):
                raise MeasurementError(f"{path}: line {number} has the wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasurementError(f"{path}: line {number}: value '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: line {number}: value is not finite")
            corner = record["where"].split(",")[0].strip()
            found.setdefault(record["row"], {})[corner] = value
    missing = [row for row in rows if row not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def read_limits(path, names):
    """The specification's rows by name; every row asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    rows = {row["name"]: row for row in config.get("spec", []) if "name" in row}
    missing = [name for name in names if name not in rows]
    if missing:
        raise MeasurementError(f"{path}: no row {', '.join(missing)}")
    return rows


def limit_text(row, scale=1.0):
    """A row's limit in words, with its numbers multiplied by scale."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low * scale:g} to {high * scale:g}"
    if high is not None:
        return f"at most {high * scale:g}"
    if low is not None:
        return f"at least {low * scale:g}"
    raise MeasurementError(f"row {row.get('name')} has no limit")


# draw the plots
def figure(title):
    figure_, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    return figure_, axes


def save(figure_, path, caption, comment):
    """Write the plot with its caption line, and record what made it in a tEXt chunk."""
    figure_.text(0.01, 0.012, caption, fontsize=6.5, color="0.35", linespacing=1.3)
    figure_.tight_layout(rect=(0, 0.06, 1, 1))
    figure_.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure_)
    note(path, comment)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise MeasurementError(f"{path}: {size} bytes, over 100 kB")
    print(f"datasheet: wrote {path} ({size // 1024} kB)")


def caption(benches, kind, dates):
    """The plot's own two lines: what made it, from which netlist and when."""
    return f"{benches}, {KINDS[kind]}\nmake datasheet, run {' and '.join(sorted(set(dates)))}"


def comment(sources):
    """The PNG's tEXt record, from (benches, run, date) of every source."""
    parts = [f"the {benches} of {run.folder} ({KINDS[run.kind]}, {run.command}, run {date})"
             for benches, run, date in sources]
    return "Generated by vfc/datasheet.py (make datasheet) from " + " and ".join(parts)


def plot_transfer(path, data, run, date):
    figure_, axes = figure("Output frequency against input, model curve and transistors")
    for corner in CORNERS:
        curve, points = data["curve"][corner], data["points"][corner]
        axes.plot(curve[0], curve[1] / 1e3, color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        axes.plot(points[0], points[1] / 1e3, "o", color=COLOURS[corner], markersize=5,
                  markerfacecolor="none", label=f"{corner}, transistors")
    axes.set_xlabel("VIN/VDD")
    axes.set_ylabel("f (kHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    text = "linearity and model benches"
    save(figure_, path, caption(text, run.kind, [date]), comment([(text, run, date)]))


def plot_endpoint(path, data, limits, run, date):
    figure_, axes = figure("Endpoint error against input, model curve and transistors")
    for corner in CORNERS:
        curve, points = data["curve"][corner], data["points"][corner]
        axes.plot(curve[0], curve[2], color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        axes.plot(points[0], points[2], "o", color=COLOURS[corner], markersize=5,
                  markerfacecolor="none", label=f"{corner}, transistors")
    for value, style, label in ((limits["nonlinearity"]["max"], "--", "limit"),
                                (limits[STRETCH_ROW]["max"], ":", "stretch")):
        for sign in (1, -1):
            axes.axhline(sign * value, color="0.3", linestyle=style, linewidth=0.8,
                         label=f"{label}, {value:g}%" if sign > 0 else None)
    axes.set_xlabel("VIN/VDD")
    axes.set_ylabel("error from the endpoint line (% of full scale)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    text = "linearity and model benches"
    save(figure_, path, caption(text, run.kind, [date]), comment([(text, run, date)]))


def plot_fullscale(path, temperature, supply):
    figure_, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    figure_.suptitle("Full-scale frequency (VIN/VDD = 1/3), tt process", fontsize=10)
    for axes, sweep, label in ((left, temperature, "temperature (C), at 1.8 V"),
                               (right, supply, "VDD (V), at 27 C")):
        axes.plot(sweep.settings, sweep.frequencies, "o-", color="tab:blue", linewidth=1, markersize=5)
        for setting, frequency in zip(sweep.settings, sweep.frequencies):
            axes.annotate(f"{frequency:.1f}", (setting, frequency), textcoords="offset points", xytext=(0, 6),
                          ha="center", fontsize=7)
        axes.set_xlabel(label)
        axes.set_xticks(sweep.settings)
        axes.grid(True, linewidth=0.3)
        axes.margins(x=0.12)
    left.set_ylabel("f (kHz)")
    everything = list(temperature.frequencies) + list(supply.frequencies)
    low, high = min(everything), max(everything)
    left.set_ylim(low - 0.2 * (high - low) - 1, high + 0.3 * (high - low) + 1)
    if temperature.run.kind != supply.run.kind:
        raise MeasurementError("the temperature and supply sweeps ran on different netlists")
    line = caption("fullscale bench swept in temperature and supply", temperature.run.kind,
                   [temperature.date, supply.date])
    save(figure_, path, line, comment([(f"fullscale bench swept in {sweep.name}", sweep.run, sweep.date)
                                       for sweep in (temperature, supply)]))


def plot_startup(path, wave, periods, run, date):
    figure_, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                           gridspec_kw={"height_ratios": (1, 2)})
    upper.set_title(f"Start-up at full scale, tt: first OUT edge {periods:.2f} nominal periods after EN",
                    fontsize=10)
    time = wave["time"] * 1e6
    enable = crossings(wave["time"], wave["v(xfix.en)"], TYPICAL_VDD / 2, 1)[0] * 1e6
    first = enable + periods / nominal_frequency(model.FULL_SCALE) * 1e6
    for axes, name, label, colour in ((upper, "v(xfix.en)", "EN (V)", "0.3"), (lower, "v(out)", "OUT (V)", "tab:blue")):
        axes.plot(time, wave[name], color=colour, linewidth=1)
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.3)
        for moment in (enable, first):
            axes.axvline(moment, color="0.5", linestyle=":", linewidth=0.8)
    lower.annotate("first edge", (first, 0.9), textcoords="offset points", xytext=(-6, 0), ha="right", fontsize=7)
    lower.set_xlabel("time (us)")
    text = "startup bench"
    save(figure_, path, caption(text, run.kind, [date]), comment([(text, run, date)]))


def plot_jitter(path, bench, modelled, limit, runs, dates):
    figure_, axes = figure("Period jitter at full scale, tt, an estimate from .noise")
    names = list(bench)
    positions = np.arange(len(names))
    width = 0.38
    axes.bar(positions - width / 2, [bench[name] for name in names], width, color="tab:blue",
             label="jitter bench, transistors")
    axes.bar(positions + width / 2, [modelled[name] for name in names], width, color="tab:orange",
             label="model, with the blocks' .noise")
    for offset, values in ((-width / 2, bench), (width / 2, modelled)):
        for position, name in zip(positions, names):
            axes.annotate(f"{values[name]:.2f}", (position + offset, values[name]), textcoords="offset points",
                          xytext=(0, 2), ha="center", fontsize=7)
    axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8, label=f"limit, {limit:g} ns rms")
    axes.set_xticks(positions, names)
    axes.set_ylabel("rms period jitter (ns)")
    axes.set_ylim(0, limit * 1.4)
    axes.legend(fontsize=7, loc="upper left", ncol=3)
    line = caption("jitter and model benches, .noise estimate", runs[0].kind, dates)
    save(figure_, path, line, comment([("jitter bench (an estimate from .noise)", runs[0], dates[0]),
                                       ("model bench (an estimate from .noise)", runs[1], dates[1])]))


# gather and check each plot's data
def linearity_data(run):
    """Each corner's model curve and the transistors' five points with their endpoint errors."""
    curves, points = {}, {}
    for corner in CORNERS:
        curves[corner] = read_curve(run.case("model", corner) / "model_curve.csv")
        ratios = np.array(read_ratios(run.case("linearity", corner) / "linearity.ratios"))
        frequencies = np.array([run.figure("linearity", corner, f"freq{index}_khz") * 1e3
                                for index in range(1, len(ratios) + 1)])
        errors = model.endpoint_error(ratios, frequencies)
        printed = run.figure("linearity", corner, "nonlinearity_pct")
        if not math.isclose(np.max(np.abs(errors)), printed, rel_tol=1e-3, abs_tol=5e-3):
            raise MeasurementError(f"{run.log}: linearity at {corner} prints {printed}% but its points give "
                                   f"{np.max(np.abs(errors)):.4g}%")
        points[corner] = (ratios, frequencies, errors)
    return {"curve": curves, "points": points}


class Sweep:
    """Full scale at tt against one swept setting."""

    def __init__(self, run, name, nominal):
        self.run, self.name = run, name
        self.settings = run.sweep("fullscale", "tt", name)
        if not any(close(setting, nominal) for setting in self.settings):
            raise MeasurementError(f"{run.log}: the {name} sweep has no run at {nominal:g}")
        self.nominal = nominal
        self.frequencies = [run.figure("fullscale", "tt", "freq_khz", ((name, setting),))
                            for setting in self.settings]
        self.date = run.dates([("fullscale", "tt", ((name, setting),)) for setting in self.settings])

    def values(self, unit):
        """Figures keyed by setting, as '27 C', with the nominal setting's key returned too."""
        keys = [f"{setting:g} {unit}" for setting in self.settings]
        typical = next(key for key, setting in zip(keys, self.settings) if close(setting, self.nominal))
        return dict(zip(keys, self.frequencies)), typical


def startup_data(run):
    wave = read_wrdata(run.case("startup", "tt") / "startup_fs")
    for name in ("v(xfix.en)", "v(out)"):
        if name not in wave:
            raise MeasurementError(f"{run.case('startup', 'tt')}/startup_fs: no {name} column")
    printed = run.figure("startup", "tt", "first_edge_fs_periods")
    periods = first_edge_periods(wave["time"], wave["v(xfix.en)"], wave["v(out)"], TYPICAL_VDD,
                                 nominal_frequency(model.FULL_SCALE))
    if not math.isclose(periods, printed, rel_tol=1e-3):
        raise MeasurementError(f"{run.log}: startup prints {printed} periods but its waveform gives {periods:.4g}")
    return wave, periods


def jitter_data(jitter_run, corners_run):
    bench = jitter_budget(jitter_run.figure("jitter", "tt", "comparator_sigma_hi_mv"),
                          jitter_run.figure("jitter", "tt", "comparator_sigma_lo_mv"),
                          jitter_run.figure("jitter", "tt", "slope_mv_per_ns"),
                          jitter_run.figure("jitter", "tt", "jitter_current_ns"),
                          jitter_run.figure("jitter", "tt", "period_jitter_ns"))
    parameters, extra = read_parameters(corners_run.case("model", "tt") / "model_parameters.json")
    printed = corners_run.figure("model", "tt", "period_jitter_ns")
    if not math.isclose(extra["jitter"] * 1e9, printed, rel_tol=1e-3):
        raise MeasurementError(f"model at tt prints {printed} ns but its parameters hold {extra['jitter'] * 1e9:.4g} ns")
    modelled = jitter_budget(extra["sigma_high_mv"], extra["sigma_low_mv"], model_slope(parameters) * 1e-6,
                             extra["current_jitter_ns"], printed)
    return bench, modelled


# build the characteristics table
class Row:
    """One line of the characteristics table."""

    def __init__(self, name, conditions, values, unit, limit, source, run, typical="tt"):
        self.name, self.conditions, self.values, self.unit = name, conditions, values, unit
        self.limit, self.source, self.run, self.typical = limit, source, run, typical

    def cells(self):
        if len(self.values) == 1:
            (corner, typical), = self.values.items()
            least = greatest = f"{corner} only"
        else:
            (low, low_corner), typical, (high, high_corner) = spread(self.values, self.typical)
            least, greatest = f"{low:.4g} ({low_corner})", f"{high:.4g} ({high_corner})"
        return [self.name, self.conditions, least, f"{typical:.4g}", greatest, self.limit, self.unit,
                self.source, self.run]


def rst_table(header, body):
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


def runs_table(runs):
    """The closing list of the runs that a generated table's Run column names."""
    return ["", "Runs:", ""] + rst_table(["Run", "Command", "Netlist", "Date"], runs)


def characteristic_rows(corners, jitter, temperature, supply, signoff, limits):
    """Every row of the table, each tagged with the run that it comes from (A to E)."""
    def by_corner(bench, name):
        return {corner: corners.figure(bench, corner, name) for corner in CORNERS}

    def signed_off(row, scale=1.0):
        return {corner: value * scale for corner, value in signoff.values[row].items()}

    def limit(row, scale=1.0):
        return limit_text(limits[row], scale)

    def unit(row):
        return limits[row].get("unit", "")

    temperature_values, temperature_typical = temperature.values("C")
    supply_values, supply_typical = supply.values("V")
    stretch = limits[STRETCH_ROW]["max"]
    return [
        Row("Full-scale frequency", "VIN/VDD = 1/3", by_corner("fullscale", "freq_khz"), unit("fullscale_frequency"),
            limit("fullscale_frequency"), corners.kind, "A"),
        Row("Full-scale frequency", "tt, 1.8 V, 0 to 70 C", temperature_values, "kHz", "none", temperature.run.kind,
            "B", temperature_typical),
        Row("Full-scale frequency", "tt, 27 C, VDD 1.62 to 1.98 V, VIN = VDD/3", supply_values, "kHz", "none", supply.run.kind,
            "C", supply_typical),
        Row("Model full scale", "VIN/VDD = 1/3", by_corner("model", "fullscale_khz"), "kHz", "none", "model", "A"),
        Row("Model against transistors", "full-scale frequency", by_corner("model", "fullscale_error_pct"),
            unit("model_agreement"), limit("model_agreement"), "model", "A"),
        Row("Output frequency", "VIN/VDD = 1/6", signed_off("function"), unit("function"), limit("function"),
            signoff.kind, "E"),
        Row("Endpoint nonlinearity", "five inputs, VDD/150 to VDD/3", by_corner("linearity", "nonlinearity_pct"),
            unit("nonlinearity"), f"{limit('nonlinearity')} (stretch {stretch:g})", corners.kind, "A"),
        Row("Endpoint nonlinearity", "101 inputs, VDD/150 to VDD/3", by_corner("model", "nonlinearity_pct"),
            unit("nonlinearity"), limit("nonlinearity"), "model", "A"),
        Row("Ratiometric error", "VIN/VDD = 1/4, 1.62 and 1.98 V against 1.8 V", signed_off("ratiometric_error"),
            unit("ratiometric_error"), limit("ratiometric_error"), signoff.kind, "E"),
        Row("Ratiometric error", "VIN/VDD = 1/4, 1.62 and 1.98 V against 1.8 V",
            by_corner("model", "ratiometric_error_pct"), unit("ratiometric_error"), limit("ratiometric_error"),
            "model", "A"),
        Row("Full-scale sigma/mean", "tt, 30 mismatch samples", signed_off("fullscale_mismatch", 100), "%",
            limit("fullscale_mismatch", 100), signoff.kind, "E"),
        Row("Period jitter, estimated from .noise", "full scale, rms",
            {"tt": jitter.figure("jitter", "tt", "period_jitter_ns")}, unit("period_jitter"), limit("period_jitter"),
            jitter.kind, "D"),
        Row("Period jitter, estimated from .noise", "full scale, rms", by_corner("model", "period_jitter_ns"),
            unit("period_jitter"), limit("period_jitter"), "model", "A"),
        Row("First OUT edge after EN", "VIN/VDD = 1/3, nominal periods", by_corner("startup", "first_edge_fs_periods"),
            unit("first_edge"), limit("first_edge"), corners.kind, "A"),
        Row("First OUT edge after EN", "VIN/VDD = 1/150, nominal periods",
            by_corner("startup", "first_edge_min_periods"), unit("first_edge"), limit("first_edge"), corners.kind, "A"),
        Row("Supply current", "EN high, full scale", signed_off("supply_current"), unit("supply_current"),
            limit("supply_current"), signoff.kind, "E"),
        Row("Supply current, powered down", "EN low after running, IBIAS diode's 10 uA included",
            by_corner("supply", "idd_off_ua"), "uA", "none", corners.kind, "A"),
        Row("Pass device VDS - VDSAT", "VIN = VDD/3", signed_off("pass_saturation"), unit("pass_saturation"),
            limit("pass_saturation"), signoff.block_kind, "E"),
        Row("V-I loop phase margin", "minimum and full-scale input", signed_off("vi_loop_phase_margin"),
            unit("vi_loop_phase_margin"), limit("vi_loop_phase_margin"), signoff.block_kind, "E"),
    ]


class SignOff:
    """The full sign-off's values.csv, its netlist kind and date."""

    ROWS = ("function", "ratiometric_error", "fullscale_mismatch", "supply_current", "pass_saturation",
            "vi_loop_phase_margin")

    def __init__(self, path):
        self.path = Path(path)
        self.values = read_values(self.path, self.ROWS)
        self.kind = netlist_kind(self.path.parent.parent)
        # the headroom and stability benches open the loop, so they join the blocks themselves
        self.block_kind = "extracted" if self.kind == "macro" else self.kind
        self.date = file_date(self.path)


def write_characteristics(path, table, runs):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Run"]
    lines = [
        ".. Generated by vfc/datasheet.py (make datasheet) from the runs listed below it. Do not edit.",
        "",
        "Min and Max are the extremes over the corners or settings that were run, each with its corner,",
        "and Typ is the typical corner (tt, 1.8 V, 27 C). The limits are the specification's. Source is",
        "model for the errors-and-noise model, or the netlist that the transistors ran on. Macro means",
        "the whole converter extracted from its drawn macro, top-level wiring and all nine blocks",
        "included, which the sign-off tool labels schematic because the testbench's standard cells have",
        "no layout. Extracted means the nine blocks extracted and joined by a testbench that takes the",
        "loop apart, which the macro's pins do not allow. Run names the run below that made the figure.",
        "",
    ]
    lines += rst_table(header, table)
    lines += runs_table(runs)
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"datasheet: wrote {path}, {len(table)} rows")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet's plots and characteristics table")
    parser.add_argument("--corners", type=Path, required=True,
                        help="signoff sim folder with linearity, model, startup, fullscale and supply at tt, slow, fast")
    parser.add_argument("--jitter", type=Path, required=True, help="signoff sim folder with jitter at tt")
    parser.add_argument("--temperature", type=Path, required=True, help="fullscale at tt swept with --at temp")
    parser.add_argument("--supply", type=Path, required=True, help="fullscale at tt swept with --at vdd")
    parser.add_argument("--values", type=Path, default=Path("build/signoff/vfc/spec/values.csv"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/vfc.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        # read and check every input before anything is written
        print("datasheet: reading the runs")
        limits = read_limits(args.limits, LIMIT_ROWS)
        corners = Run(args.corners, {"linearity", "model", "startup", "fullscale", "supply"})
        jitter = Run(args.jitter, {"jitter"})
        temperature = Sweep(Run(args.temperature, {"fullscale"}), "temp", 27.0)
        supply = Sweep(Run(args.supply, {"fullscale"}), "vdd", 1.8)
        signoff = SignOff(args.values)
        linearity = linearity_data(corners)
        wave, periods = startup_data(corners)
        bench_budget, model_budget = jitter_data(jitter, corners)
        table = [row.cells() for row in characteristic_rows(corners, jitter, temperature, supply, signoff, limits)]
        corner_pairs = [(bench, corner, ()) for bench in ("linearity", "model", "startup", "fullscale", "supply")
                        for corner in CORNERS]
        linearity_date = corners.dates([(bench, corner, ()) for bench in ("linearity", "model") for corner in CORNERS])
        startup_date = corners.date("startup", "tt")
        jitter_dates = [jitter.date("jitter", "tt"), corners.date("model", "tt")]
        runs = [
            ["A", f"``{corners.command}``", KINDS[corners.kind], corners.dates(corner_pairs)],
            ["B", f"``{temperature.run.command}``", KINDS[temperature.run.kind], temperature.date],
            ["C", f"``{supply.run.command}``", KINDS[supply.run.kind], supply.date],
            ["D", f"``{jitter.command}``", KINDS[jitter.kind], jitter_dates[0]],
            ["E", f"``signoff run signoff/vfc.toml`` ({args.values})", KINDS[signoff.kind], signoff.date],
        ]

        # draw the plots and write the table
        args.out.mkdir(parents=True, exist_ok=True)
        plot_transfer(args.out / "datasheet_transfer.png", linearity, corners, linearity_date)
        plot_endpoint(args.out / "datasheet_endpoint_error.png", linearity, limits, corners, linearity_date)
        plot_fullscale(args.out / "datasheet_fullscale.png", temperature, supply)
        plot_startup(args.out / "datasheet_startup.png", wave, periods, corners, startup_date)
        plot_jitter(args.out / "datasheet_jitter.png", bench_budget, model_budget, limits["period_jitter"]["max"],
                    (jitter, corners), jitter_dates)
        write_characteristics(args.out / "characteristics.rst", table, runs)
    except (MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
