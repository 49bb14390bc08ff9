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
