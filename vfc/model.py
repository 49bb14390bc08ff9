"""Errors-and-noise model of the converter"""

from dataclasses import dataclass, replace

import numpy as np

from .measure import MeasurementError, endpoint_error, endpoint_nonlinearity, period_jitter, ratiometric_error

# ramp levels of the current tables, as fractions of VDD
LEVELS = (1 / 3, 1 / 2, 2 / 3)

# the specification's five linearity inputs, and the model's curve
LINEARITY_RATIOS = tuple(np.linspace(1 / 150, 1 / 3, 5))
CURVE_POINTS = 101
FULL_SCALE = 1 / 3

# Magic counts the metal4 contact strips over the MIM top plates against the bottom plate, which
# the MIM layer shields in silicon: 68.0 um2 of strip at 85.9 aF/um2, from extractions of the
# timing capacitor at two contact coverages.
PLATE_COUNT = 5.8e-15


@dataclass(frozen=True)
class Table:
    """A measured figure against one variable, linear between points and flat past the ends."""

    x: tuple
    y: tuple
    log: bool = False

    def __post_init__(self):
        x = np.asarray(self.x, dtype=float)
        y = np.asarray(self.y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 1:
            raise MeasurementError("a table needs matching one-dimensional points")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise MeasurementError("a table holds a non-finite point")
        if np.any(np.diff(x) <= 0):
            raise MeasurementError("a table's points must rise strictly")
        if self.log and x[0] <= 0:
            raise MeasurementError("a logarithmic table needs positive points")

    def __call__(self, value):
        x = np.asarray(self.x, dtype=float)
        y = np.asarray(self.y, dtype=float)
        if self.log:
            return np.interp(np.log(value), np.log(x), y)
        return np.interp(value, x, y)


def constant(value):
    """A table that gives one value everywhere."""
    return Table((1.0,), (float(value),))


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, each from its own simulation."""

    vdd: float
    resistance: float
    vi_error: Table
    source_ratio: tuple
    sink_ratio: tuple
    capacitance: float
    tap_high: float
    tap_low: float
    offset_high: float
    offset_low: float
    comparator_delay_high: Table
    comparator_delay_low: Table
    reversal_top: Table
    reversal_bottom: Table
    compensation: float = 0.0

    def __post_init__(self):
        for name in ("vdd", "resistance", "capacitance"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise MeasurementError(f"{name} must be positive, got {value}")
        if not np.isfinite(self.compensation) or self.compensation < 0:
            raise MeasurementError(f"compensation must be zero or positive, got {self.compensation}")
        if not 0 < self.tap_low < self.tap_high < 1:
            raise MeasurementError(f"taps must satisfy 0 < low < high < 1, got {self.tap_low}, {self.tap_high}")
        if len(self.source_ratio) != len(LEVELS) or len(self.sink_ratio) != len(LEVELS):
            raise MeasurementError(f"mirror ratios need one table at each of {len(LEVELS)} ramp levels")


def ideal(resistance, capacitance, vdd=1.8):
    """Parameters of the textbook loop: exact taps, no offset, delay or mirror error."""
    zero = constant(0.0)
    unity = tuple(constant(1.0) for _ in LEVELS)
    return Parameters(vdd, resistance, zero, unity, unity, capacitance, 2 / 3, 1 / 3, 0.0, 0.0,
                      zero, zero, zero, zero)


def reference_current(parameters, vin):
    """I_ref = (VIN - e(VIN)) / R, with e the V-I converter's error (opamp offset and loop gain)."""
    current = (vin - parameters.vi_error(vin)) / parameters.resistance
    if np.any(current <= 0):
        raise MeasurementError(f"no reference current at VIN = {vin} V")
    return current


def ramp_currents(parameters, vin):
    """I_charge and I_discharge at each ramp level: k(I_ref) * I_ref for the source and the sink."""
    reference = reference_current(parameters, vin)
    charge = np.array([ratio(reference) * reference for ratio in parameters.source_ratio])
    discharge = np.array([ratio(reference) * reference for ratio in parameters.sink_ratio])
    return charge, discharge


def thresholds(parameters, vdd):
    """V_high = tap_high*VDD + Vos_high and V_low = tap_low*VDD - Vos_low, where each comparator trips."""
    return parameters.tap_high * vdd + parameters.offset_high, parameters.tap_low * vdd - parameters.offset_low


def current_at(level_voltages, currents, voltage):
    """The ramp current at one ramp voltage, from the quadratic through the three levels."""
    return np.polyval(np.polyfit(level_voltages, currents, len(level_voltages) - 1), voltage)


def turn_currents(parameters, vin, vdd=None):
    """I_charge and I_discharge where the ramp turns: (Ic at V_high, Id at V_high, Ic at V_low, Id at V_low)."""
    vdd = parameters.vdd if vdd is None else vdd
    levels = np.array(LEVELS) * vdd
    charge, discharge = ramp_currents(parameters, vin)
    high, low = thresholds(parameters, vdd)
    return (current_at(levels, charge, high), current_at(levels, discharge, high),
            current_at(levels, charge, low), current_at(levels, discharge, low))


def ramp_time(capacitance, low, high, level_voltages, currents, points=64):
    """t = C * integral of dV / I(V) from the lower to the upper threshold."""
    voltage = np.linspace(low, high, points)
    current = current_at(level_voltages, currents, voltage)
    if np.any(current <= 0):
        raise MeasurementError("the ramp current reaches zero inside the window")
    return capacitance * np.trapezoid(1 / current, voltage)


def turn_time(delay, current_in, current_out):
    """A reversal late by td overshoots by I_in*td/C and takes I_in*td/I_out to return: td*(1 + I_in/I_out)."""
    return delay * (1 + current_in / current_out)


def compensation_delay(resistance, capacitance):
    """A resistor r in series with the timing capacitor makes each crossing r*C early."""
    return resistance * capacitance


def rising_slope(parameters, vin, vdd=None):
    """The rising ramp's slope at the upper threshold, in V/s."""
    charge_high, _, _, _ = turn_currents(parameters, vin, vdd)
    return charge_high / parameters.capacitance


def loop_delays(parameters, charge_high, discharge_low):
    """td at each threshold: comparator at its ramp slope, plus latch and switches, less the compensation."""
    rising = charge_high / parameters.capacitance
    falling = discharge_low / parameters.capacitance
    high = parameters.comparator_delay_high(rising) + parameters.reversal_top(charge_high) - parameters.compensation
    low = parameters.comparator_delay_low(falling) + parameters.reversal_bottom(discharge_low) - parameters.compensation
    return high, low


def period(parameters, vin, vdd=None):
    """T = C*int dV/I_charge + C*int dV/I_discharge + td_high*(1 + Ic/Id) + td_low*(1 + Id/Ic)."""
    vdd = parameters.vdd if vdd is None else vdd
    levels = np.array(LEVELS) * vdd
    charge, discharge = ramp_currents(parameters, vin)
    high, low = thresholds(parameters, vdd)
    if not low < high:
        raise MeasurementError("the thresholds cross")
    charge_high, discharge_high, charge_low, discharge_low = turn_currents(parameters, vin, vdd)
    delay_high, delay_low = loop_delays(parameters, charge_high, discharge_low)
    ramps = ramp_time(parameters.capacitance, low, high, levels, charge) + \
        ramp_time(parameters.capacitance, low, high, levels, discharge)
    turns = turn_time(delay_high, charge_high, discharge_high) + turn_time(delay_low, discharge_low, charge_low)
    return ramps + turns


def startup(parameters, ratio, vdd=None):
    """EN to OUT's first rise: C*V_low/I_charge(V_low) from the clamped 0 V, C*int dV/I_charge up to V_high, and td_high.

    The current tables start at VDD/3, so the ramp below V_low is taken at the charge current there.
    The V-I loop's own settling after EN is not in the blocks' figures and is left out.
    """
    vdd = parameters.vdd if vdd is None else vdd
    levels = np.array(LEVELS) * vdd
    charge, _ = ramp_currents(parameters, ratio * vdd)
    high, low = thresholds(parameters, vdd)
    if not 0 < low < high:
        raise MeasurementError("the thresholds cross or sit below 0 V")
    charge_high, _, _, discharge_low = turn_currents(parameters, ratio * vdd, vdd)
    delay_high, _ = loop_delays(parameters, charge_high, discharge_low)
    first = parameters.capacitance * low / current_at(levels, charge, low)
    return first + ramp_time(parameters.capacitance, low, high, levels, charge) + delay_high


def frequency(parameters, ratio, vdd=None):
    """f = 1/T at VIN = ratio*VDD."""
    vdd = parameters.vdd if vdd is None else vdd
    return 1 / period(parameters, ratio * vdd, vdd)


def curve(parameters, points=CURVE_POINTS):
    """Input ratios from VDD/150 to VDD/3 and the model's frequency at each."""
    ratios = np.linspace(1 / 150, FULL_SCALE, points)
    return ratios, np.array([frequency(parameters, ratio) for ratio in ratios])


def nonlinearity(parameters, ratios):
    """Endpoint-fit nonlinearity over the given inputs, in percent of full scale."""
    return endpoint_nonlinearity(ratios, [frequency(parameters, ratio) for ratio in ratios])


def ratiometric(parameters, ratio=0.25, supplies=(1.62, 1.8, 1.98)):
    """Deviation of f*VDD/VIN from its value at 1.8 V, holding the delays and offsets in volts."""
    gains = {vdd: frequency(parameters, ratio, vdd) / ratio for vdd in supplies}
    return ratiometric_error(gains)


def jitter(sigma_high, sigma_low, slope, current_term):
    """sigma_T = sqrt(2*sigma_high^2 + 4*sigma_low^2)/slope, with the current noise in quadrature."""
    return period_jitter(sigma_high, sigma_low, slope, current_term)


def without_plate_count(parameters, count=PLATE_COUNT):
    """The parameters with the extraction's count over the MIM plates taken off the ramp."""
    if not 0 <= count < parameters.capacitance:
        raise MeasurementError(f"a plate count of {count} F does not fit a ramp of {parameters.capacitance} F")
    return replace(parameters, capacitance=parameters.capacitance - count)


def agreement(predicted, measured):
    """|f_model / f_transistor - 1|, in percent."""
    if not (np.isfinite(predicted) and np.isfinite(measured)) or predicted <= 0 or measured <= 0:
        raise MeasurementError(f"frequencies must be positive, got {predicted} and {measured}")
    return 100 * abs(predicted / measured - 1)
