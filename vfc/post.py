"""Post-processing of the converter's benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def function(folder, vdd):
    wave = measure.read_wrdata(folder / "function.dat")
    freq = measure.toggle_frequency(wave["time"], wave["v(out)"], wave["v(q)"], vdd)
    emit("freq_khz", freq / 1e3)


def fullscale(folder, vdd):
    wave = measure.read_wrdata(folder / "fullscale.dat")
    freq = measure.mean_frequency(wave["time"], wave["v(out)"], vdd, skip=1, minimum_periods=3)
    emit("freq_khz", freq / 1e3)


def linearity(folder, vdd):
    ratios = read_ratios(folder / "linearity.ratios")
    freqs = []
    for index in range(1, len(ratios) + 1):
        wave = measure.read_wrdata(folder / f"linearity{index}")
        freq = measure.mean_frequency(wave["time"], wave["v(out)"], vdd, skip=0, minimum_periods=1)
        emit(f"freq{index}_khz", freq / 1e3)
        freqs.append(freq)
    emit("nonlinearity_pct", measure.endpoint_nonlinearity(ratios, freqs))


def ratiometric(folder, vdd):
    ratio = read_ratios(folder / "ratiometric.ratios")[0]
    gains = {}
    for supply_volts, tag in ((1.62, "1.62"), (1.8, "1.8"), (1.98, "1.98")):
        wave = measure.read_wrdata(folder / f"ratiometric{tag}")
        freq = measure.mean_frequency(wave["time"], wave["v(out)"], supply_volts, skip=1, minimum_periods=3)
        emit(f"freq_{tag.replace('.', 'v')}_khz", freq / 1e3)
        gains[supply_volts] = freq / ratio
    emit("ratiometric_error_pct", measure.ratiometric_error(gains))


def startup(folder, vdd):
    worst = 0.0
    for tag, ratio in (("fs", 1 / 3), ("min", 1 / 150)):
        wave = measure.read_wrdata(folder / f"startup_{tag}")
        periods = measure.first_edge_periods(wave["time"], wave["v(xfix.en)"], wave["v(out)"], vdd,
                                             measure.nominal_frequency(ratio))
        emit(f"first_edge_{tag}_periods", periods)
        worst = max(worst, periods)
    emit("first_edge_periods", worst)


# the jitter bench's sense CCVS gives 1 V per uA of ramp current
SENSE_VOLTS_PER_AMP = 1e6


def jitter(folder, vdd):
    names = ["td_hi_ns", "td_lo_ns", "slope_mv_per_ns", "period_us", "i_fs_ua"]
    figures = measure.read_figures(folder / "run.log", names)
    slope = figures["slope_mv_per_ns"] * 1e6
    sigma = {}
    for side in ("hi", "lo"):
        frequency, density = measure.read_spectrum(folder / f"jitter_noise_{side}")
        sigma[side] = measure.comparator_sigma(frequency, density, figures[f"td_{side}_ns"] * 1e-9)
        emit(f"comparator_sigma_{side}_mv", sigma[side] * 1e3)
    charge_frequency, charge = measure.read_spectrum(folder / "jitter_noise_charge")
    discharge_frequency, discharge = measure.read_spectrum(folder / "jitter_noise_discharge")
    if not np.array_equal(charge_frequency, discharge_frequency):
        raise measure.MeasurementError("charge and discharge spectra have different frequencies")
    current_term = measure.current_noise_jitter(charge_frequency, charge / SENSE_VOLTS_PER_AMP,
                                                discharge / SENSE_VOLTS_PER_AMP, figures["period_us"] * 1e-6,
                                                figures["i_fs_ua"] * 1e-6)
    voltage_term = measure.period_jitter(sigma["hi"], sigma["lo"], slope)
    emit("jitter_voltage_ns", voltage_term * 1e9)
    emit("jitter_current_ns", current_term * 1e9)
    emit("period_jitter_ns", measure.period_jitter(sigma["hi"], sigma["lo"], slope, current_term) * 1e9)


def jitter_check(folder, vdd):
    wave = measure.read_wrdata(folder / "jitter_check.dat")
    time = wave["time"]
    settled = time > 20e-6
    high = float(np.mean(wave["v(vhi)"][settled]))
    low = float(np.mean(wave["v(vlo)"][settled]))
    window = high - low
    slope = measure.rising_slope(time[settled], wave["v(ramp)"][settled], low + window / 4, high - window / 4)
    sigma = {}
    for side in ("hi", "lo"):
        sigma[side] = measure.time_rms(time[settled], wave[f"noise_{side}"][settled])
        emit(f"injected_sigma_{side}_mv", sigma[side] * 1e3)
    mean_period, spread = measure.period_spread(time[settled], wave["v(out)"][settled], vdd)
    predicted = measure.period_jitter(sigma["hi"], sigma["lo"], slope)
    emit("slope_mv_per_ns", slope * 1e-6)
    emit("mean_period_us", mean_period * 1e6)
    emit("measured_jitter_ns", spread * 1e9)
    emit("predicted_jitter_ns", predicted * 1e9)
    if predicted > 0:
        emit("prediction_error_pct", abs(spread / predicted - 1) * 100)


# the counter's first synchroniser stage catches each sample this many reference edges before it is registered
SYNC_STAGES = 2
COSIM_MIN_GATES = 2


def counter_cosim(folder, vdd):
    wave = measure.read_wrdata(folder / "counter_cosim.dat")
    gate, records = read_codes(folder / "counter_cosim.codes")
    time = wave["time"]
    reference = measure.crossings(time, wave["v(clkref)"], vdd / 2, 1)
    strobes = measure.crossings(time, wave["v(valid)"], vdd / 2, 1)
    edges = measure.crossings(time, wave["v(out)"], vdd / 2, 1)
    counts = gate_edges(reference, strobes, edges, gate)
    if len(records) != len(counts):
        raise measure.MeasurementError(f"{len(records)} codes written for {len(counts)} valid strobes")
    if len(counts) < COSIM_MIN_GATES:
        raise measure.MeasurementError(f"only {len(counts)} gates, need {COSIM_MIN_GATES}")

    # match each code to its strobe, which it must follow within a reference cycle
    period = float(np.median(np.diff(reference)))
    worst = 0
    for number, ((written, code), strobe, count) in enumerate(zip(records, strobes, counts), start=1):
        if not strobe < written < strobe + period:
            raise measure.MeasurementError(f"code {number} written at {written:.6g} s, "
                                           f"outside the reference cycle of its strobe at {strobe:.6g} s")
        emit(f"code_{number}", code)
        emit(f"edges_{number}", count)
        worst = max(worst, abs(code - count))
    emit("code_error_counts", worst)


def gate_edges(reference, strobes, edges, gate):
    """OUT's rising edges in the gate that each valid strobe closes.

    A code registered at reference edge n is the difference of the words that the first
    synchroniser stage caught at edges n - 2 - gate and n - 2.
    """
    if len(reference) < 2:
        raise measure.MeasurementError("fewer than two reference clock edges")
    period = float(np.median(np.diff(reference)))
    counts = []
    for strobe in strobes:
        index = int(np.searchsorted(reference, strobe, side="right")) - 1
        if index < 0 or strobe - reference[index] > period / 4:
            raise measure.MeasurementError(f"valid rose at {strobe:.6g} s, not just after a reference edge")
        start = index - SYNC_STAGES - gate
        end = index - SYNC_STAGES
        if start < 0:
            raise measure.MeasurementError(f"valid rose at {strobe:.6g} s, before a whole gate of reference edges")
        counts.append(int(np.count_nonzero((edges > reference[start]) & (edges <= reference[end]))))
    return counts


def read_codes(path):
    """Gate length in reference cycles, and each code with the time in seconds at which it was written."""
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines or len(lines[0][1]) != 2 or lines[0][1][0] != "gate_cycles":
        raise measure.MeasurementError(f"{path}: no gate_cycles line first")
    try:
        gate = int(lines[0][1][1])
    except ValueError:
        raise measure.MeasurementError(f"{path}: unreadable gate length {lines[0][1][1]}") from None
    if gate < 1:
        raise measure.MeasurementError(f"{path}: gate length {gate}")
    records = []
    for number, fields in lines[1:]:
        try:
            if len(fields) != 2:
                raise ValueError(f"{len(fields)} fields, expected 2")
            written, code = float(fields[0]) * 1e-9, int(fields[1])
        except ValueError as error:
            raise measure.MeasurementError(f"{path}:{number}: {error}") from None
        if not 0 <= code < 1 << 16 or not np.isfinite(written):
            raise measure.MeasurementError(f"{path}:{number}: code {code} at {written:.6g} s")
        records.append((written, code))
    return gate, records


def read_ratios(path):
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    try:
        values = [float(field) for field in path.read_text().split()]
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if not values:
        raise measure.MeasurementError(f"{path}: no input ratios")
    return values


BENCHES = {
    "counter_cosim": counter_cosim,
    "function": function,
    "jitter": jitter,
    "jitter_check": jitter_check,
    "fullscale": fullscale,
    "linearity": linearity,
    "ratiometric": ratiometric,
    "startup": startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](run_folder(), supply())
    except measure.MeasurementError as error:
        print(f"{args.bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
