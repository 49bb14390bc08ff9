"""Respiration code section of the datasheet"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import datasheet
from .crossings import spice_number
from .datasheet import CORNERS, COLOURS, KINDS, Run, rst_table, save
from .measure import MeasurementError
from .model_bench import read_curve

REFERENCE_HZ = 32768.0
GATES = tuple(range(4, 13))
DUTY_EXAMPLE = 9
TIMING_GATE = 6
RTL = Path("rtl/counter.sv")
LOCALPARAM = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", re.MULTILINE)


# read the counter's timing from its RTL
def rtl_constants(path=RTL):
    """SETTLE and SYNC_STAGES as the RTL sets them, so the sheet can't drift from the design."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {name: int(value) for name, value in LOCALPARAM.findall(path.read_text())}
    missing = [name for name in ("SETTLE", "SYNC_STAGES", "GATE_MIN", "GATE_MAX") if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no localparam {', '.join(missing)}")
    return found


# compute the code's figures
def gate_seconds(gate_log2, reference=REFERENCE_HZ):
    return 2**gate_log2 / reference


def lead_cycles(constants):
    return constants["SETTLE"] + constants["SYNC_STAGES"]


def duty_share(gate_log2, constants):
    """The share of time that vfc_en is high in duty-cycled mode: a frame is two gates long, and
    EN is high for the lead and the gate. A gate shorter than the lead keeps EN high."""
    if not constants["GATE_MIN"] <= gate_log2 <= constants["GATE_MAX"]:
        raise MeasurementError(f"gate_log2 {gate_log2} is outside the RTL's clamp")
    cycles = 2**gate_log2
    lead = lead_cycles(constants)
    if cycles < lead:
        return 1.0
    return (cycles + lead) / (2 * cycles)


def average_current(on, off, share):
    """I_off + duty * (I_on - I_off), with the current that never turns off kept in."""
    if not (0 <= share <= 1):
        raise MeasurementError(f"duty share {share} is outside 0 to 1")
    if not (0 < off < on):
        raise MeasurementError(f"expected 0 < I_off < I_on, got I_off = {off:g} and I_on = {on:g}")
    return off + share * (on - off)


def code_at(frequency, gate_log2, reference=REFERENCE_HZ):
    """Edges in one gate, without the quantisation's carry from the gate before."""
    return math.floor(frequency * gate_seconds(gate_log2, reference))


# read the timing testbench's events
def read_events(path):
    """Changes by mode, each as (time in s, signal, value), from the timing testbench's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    events = {}
    finished = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip() == "timing done":
            finished = True
            continue
        if not line.startswith("event "):
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError(f"{len(fields)} fields, expected 5")
            _, mode, time, signal, value = fields
            events.setdefault(mode, []).append((float(time) * 1e-9, signal, int(value)))
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if not finished:
        raise MeasurementError(f"{path}: the testbench did not finish")
    for mode in ("continuous", "duty"):
        signals = {signal for _, signal, _ in events.get(mode, [])}
        missing = {"reset", "vfc_en", "vfc_clk", "valid"} - signals
        if missing:
            raise MeasurementError(f"{path}: no {', '.join(sorted(missing))} in {mode} mode")
    return events


def timing_trace(events, reference=REFERENCE_HZ):
    """vfc_en's steps, OUT's edges and the strobes with their codes, in reference cycles from reset."""
    release = next(time for time, signal, _ in events if signal == "reset")
    cycles = [(round((time - release) * reference, 3), signal, value) for time, signal, value in events
              if time >= release]
    enable = [(0.0, 0)] + [(cycle, value) for cycle, signal, value in cycles if signal == "vfc_en"]
    edges = [cycle for cycle, signal, _ in cycles if signal == "vfc_clk"]
    strobes = [(cycle, value) for cycle, signal, value in cycles if signal == "valid"]
    return enable, edges, strobes


# read the co-simulation
def cosim_gates(run, bench, corner):
    """Each gate's code and OUT edges, in order, as the co-simulation's post script printed them."""
    gates = []
    number = 1
    while True:
        try:
            code = run.figure(bench, corner, f"code_{number}")
        except MeasurementError:
            break
        gates.append((int(code), int(run.figure(bench, corner, f"edges_{number}"))))
        number += 1
    if len(gates) < 2:
        raise MeasurementError(f"{run.log}: {bench} at {corner} printed {len(gates)} gates")
    worst = run.figure(bench, corner, "code_error_counts")
    if worst != max(abs(code - edges) for code, edges in gates):
        raise MeasurementError(f"{run.log}: {bench} at {corner} printed code_error_counts = {worst:g}, "
                               f"which its gates do not give")
    return gates


def deck_settings(path):
    """The reference, gate and input that a co-simulation deck sets, read from the deck itself."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    found = {}
    for name, pattern in (("reference", r"\bfref=(\S+)"), ("gate_log2", r"\+gate_log2=(\d+)"),
                          ("duty", r"\+duty=(\d)"), ("ratio", r"\bratio=(\S+)")):
        match = re.search(pattern, text)
        if not match:
            raise MeasurementError(f"{path}: no {name} setting")
        found[name] = spice_number(match[1])
    found["gate_log2"] = int(found["gate_log2"])
    return found


# draw the plots
def plot_code(path, curves, cosim, duty, settings, runs):
    figure_, (left, right) = datasheet.plt.subplots(1, 2, figsize=datasheet.FIGURE_SIZE, dpi=datasheet.DPI,
                                                    gridspec_kw={"width_ratios": (3, 2)})
    left.set_title(f"Code, gate of {2**12} cycles of 32.768 kHz, model", fontsize=9)
    for corner in CORNERS:
        ratios, frequencies = curves[corner]
        left.plot(ratios, np.floor(frequencies * gate_seconds(12)), color=COLOURS[corner], linewidth=1, label=corner)
    left.set_xlabel("VIN/VDD")
    left.set_ylabel("code (counts)")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)

    right.set_title("Co-simulation, per gate", fontsize=9)
    labels = []
    for position, (name, gates, corner, setting) in enumerate(
            [(corner, cosim[corner], corner, settings["continuous"]) for corner in CORNERS]
            + [("tt duty", duty, "tt", settings["duty"])]):
        ratios, frequencies = curves[corner]
        expected = np.interp(setting["ratio"], ratios, frequencies) * 2**setting["gate_log2"] / setting["reference"]
        offsets = np.linspace(-0.25, 0.25, len(gates))
        right.plot(position + offsets, [code for code, _ in gates], "o", color=COLOURS[corner], markersize=5,
                   label="code" if position == 0 else None)
        right.plot(position + offsets, [edges for _, edges in gates], "x", color="0.2", markersize=6,
                   label="OUT edges" if position == 0 else None)
        right.plot([position - 0.35, position + 0.35], [expected, expected], color="0.5", linewidth=1,
                   linestyle="--", label="model" if position == 0 else None)
        labels.append(name)
    right.set_xticks(range(len(labels)), labels, fontsize=7)
    right.set_ylabel("counts in one gate")
    right.set_ylim(bottom=0)
    right.grid(True, axis="y", linewidth=0.3)
    right.legend(fontsize=7, loc="lower left")
    text = "model bench, counter_cosim and counter_cosim_duty"
    dates = [date for _, _, date in runs]
    save(figure_, path, datasheet.caption(text, runs[1][1].kind, dates), datasheet.comment(runs))


def plot_timing(path, events, constants, log, date):
    figure_, rows = datasheet.plt.subplots(2, 1, figsize=datasheet.FIGURE_SIZE, dpi=datasheet.DPI, sharex=True)
    for axes, mode in zip(rows, ("continuous", "duty")):
        enable, edges, strobes = timing_trace(events[mode])
        steps = [cycle for cycle, _ in enable]
        levels = [value for _, value in enable]
        axes.step(steps + [steps[-1] + 1e3], levels + [levels[-1]], where="post", color="tab:red", linewidth=1,
                  label="vfc_en")
        axes.vlines(edges, 1.3, 1.7, color="tab:blue", linewidth=0.2, label="OUT edges")
        for number, (cycle, code) in enumerate(strobes):
            # shade the gate between its two sampling edges, two cycles before each strobe
            end = cycle - constants["SYNC_STAGES"]
            axes.axvspan(end - 2**TIMING_GATE, end, color="0.9", zorder=0,
                         label="gate" if number == 0 else None)
            axes.plot([cycle, cycle], [2.0, 2.5], color="tab:green", linewidth=1.2)
            axes.annotate(f"{code}", (cycle, 2.5), textcoords="offset points", xytext=(2, 1), fontsize=6)
        axes.set_yticks([0.5, 1.5, 2.25], ["vfc_en", "OUT", "valid, code"], fontsize=7)
        axes.set_ylim(-0.2, 2.9)
        axes.set_title(f"{mode} mode, gate_log2 = {TIMING_GATE}", fontsize=9)
        axes.grid(True, axis="x", linewidth=0.3)
    rows[-1].set_xlim(-10, 410)
    rows[-1].set_xlabel("reference cycles after reset")
    text = "counter timing testbench, RTL with the converter model"
    line = f"{text}\nmake datasheet, run {date}"
    save(figure_, path, line, f"Generated by vfc/code_sheet.py (make datasheet) from the {text} ({log}, run {date})")


# write the tables
def resolution_rows(curves, supply, constants):
    rows = []
    for gate in GATES:
        codes = {corner: code_at(np.interp(1 / 3, *curves[corner]), gate) for corner in CORNERS}
        share = duty_share(gate, constants)
        current = average_current(supply["tt"]["idd_ua"], supply["tt"]["idd_off_ua"], share)
        rows.append([f"{gate}", f"{2**gate}", f"{gate_seconds(gate) * 1e3:.3g}", f"{codes['tt']}",
                     f"{min(codes.values())} to {max(codes.values())}", f"{math.log2(codes['tt']):.1f}",
                     f"{100 / codes['tt']:.3g}", f"{1.8 / 3 / codes['tt'] * 1e6:.4g}",
                     "continuous" if share == 1 else f"{share * 100:.1f}", f"{current:.1f}"])
    return rows


def duty_rows(supply, constants, gate=DUTY_EXAMPLE):
    share = duty_share(gate, constants)
    return [[corner, f"{supply[corner]['idd_ua']:.2f}", f"{supply[corner]['idd_off_ua']:.2f}", f"{share * 100:.2f}",
             f"{average_current(supply[corner]['idd_ua'], supply[corner]['idd_off_ua'], share):.1f}"]
            for corner in CORNERS]


def cosim_rows(cosim, duty):
    rows = [[f"{corner}, continuous, full scale", ", ".join(str(code) for code, _ in gates),
             ", ".join(str(edges) for _, edges in gates), f"{max(abs(c - e) for c, e in gates)}"]
            for corner, gates in cosim.items()]
    rows.append(["tt, duty-cycled, VDD/30", ", ".join(str(code) for code, _ in duty),
                 ", ".join(str(edges) for _, edges in duty), f"{max(abs(c - e) for c, e in duty)}"])
    return rows


def write_tables(path, resolution, duty, cosim, runs, constants):
    lines = [".. Generated by vfc/code_sheet.py (make datasheet) from the runs listed below it. Do not edit.", ""]
    lines += ["Resolution for each gate at the chip's 32.768 kHz reference, from the model at full scale",
              f"(run A). The duty-mode columns take a frame of two gates with vfc_en high for "
              f"{lead_cycles(constants)} cycles",
              "before the gate and during it, and the supply bench's currents at tt.", ""]
    lines += rst_table(["gate_log2", "Cycles", "Gate (ms)", "Code tt", "Code, all corners", "Bits", "1 count (% FS)",
                        "1 count at VIN (uV)", "EN high (%)", "Supply (uA)"], resolution)
    lines += ["", f"Duty-mode supply current for gate_log2 = {DUTY_EXAMPLE}, I_off + duty * (I_on - I_off), "
              "from the supply bench (run A).", ""]
    lines += rst_table(["Corner", "I_on (uA)", "I_off (uA)", "EN high (%)", "Average (uA)"], duty)
    lines += ["", "Codes of the RTL counter clocked by the converter's transistors, against OUT's rising edges",
              "counted in the same gate (runs F and G).", ""]
    lines += rst_table(["Case", "Codes", "OUT edges", "Largest error"], cosim)
    lines += datasheet.runs_table(runs)
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"code sheet: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the respiration code's plots and tables")
    parser.add_argument("--corners", type=Path, required=True, help="signoff sim folder with model and supply")
    parser.add_argument("--cosim", type=Path, required=True, help="signoff sim folder with counter_cosim")
    parser.add_argument("--duty", type=Path, required=True, help="signoff sim folder with counter_cosim_duty")
    parser.add_argument("--timing", type=Path, required=True, help="the counter timing testbench's log")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--benches", type=Path, default=Path("benches"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        # read and check every input before anything is written
        print("code sheet: reading the runs")
        constants = rtl_constants(args.rtl)
        corners = Run(args.corners, {"model", "supply"})
        cosim_run = Run(args.cosim, {"counter_cosim"})
        duty_run = Run(args.duty, {"counter_cosim_duty"})
        events = read_events(args.timing)
        settings = {"continuous": deck_settings(args.benches / "counter_cosim.sp"),
                    "duty": deck_settings(args.benches / "counter_cosim_duty.sp")}
        curves = {}
        for corner in CORNERS:
            ratios, frequencies, _ = read_curve(corners.case("model", corner) / "model_curve.csv")
            curves[corner] = (ratios, frequencies)
        supply = {corner: {name: corners.figure("supply", corner, name) for name in ("idd_ua", "idd_off_ua")}
                  for corner in CORNERS}
        cosim = {corner: cosim_gates(cosim_run, "counter_cosim", corner) for corner in CORNERS}
        duty = cosim_gates(duty_run, "counter_cosim_duty", "tt")
        timing_date = datasheet.file_date(args.timing)
        model_dates = corners.dates([(bench, corner, ()) for bench in ("model", "supply") for corner in CORNERS])
        cosim_dates = cosim_run.dates([("counter_cosim", corner, ()) for corner in CORNERS])
        duty_date = duty_run.date("counter_cosim_duty", "tt")
        runs = [
            ["A", f"``{corners.command}``", KINDS[corners.kind], model_dates],
            ["F", f"``{cosim_run.command}``", KINDS[cosim_run.kind], cosim_dates],
            ["G", f"``{duty_run.command}``", KINDS[duty_run.kind], duty_date],
            ["H", f"``make datasheet``, timing testbench ({args.timing})", "RTL and converter model", timing_date],
        ]

        # draw the plots and write the tables
        args.out.mkdir(parents=True, exist_ok=True)
        plot_code(args.out / "datasheet_code.png", curves, cosim, duty, settings,
                  [("model bench", corners, model_dates), ("counter_cosim bench", cosim_run, cosim_dates),
                   ("counter_cosim_duty bench", duty_run, duty_date)])
        plot_timing(args.out / "datasheet_code_timing.png", events, constants, args.timing, timing_date)
        write_tables(args.out / "code_characteristics.rst", resolution_rows(curves, supply, constants),
                     duty_rows(supply, constants), cosim_rows(cosim, duty), runs, constants)
    except (MeasurementError, OSError) as error:
        print(f"code sheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
