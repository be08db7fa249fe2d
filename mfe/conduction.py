# ============================================================================
# conduction.py  switch conduction level from an Ron sweep
# ============================================================================
import numpy as np

from mfe.records import RecordError

RATIO = 10.0


def check_sweep(gate_source, resistance):
    gate_source = np.asarray(gate_source, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if gate_source.ndim != 1 or resistance.shape != gate_source.shape or len(gate_source) < 3:
        raise RecordError("Ron sweep: gate voltage and resistance differ in shape or are too short")
    if not np.all(np.isfinite(gate_source)) or not np.all(np.isfinite(resistance)):
        raise RecordError("Ron sweep: a value is not a number")
    if np.any(np.diff(gate_source) <= 0):
        raise RecordError("Ron sweep: gate voltage does not increase")
    if np.any(resistance <= 0):
        raise RecordError("Ron sweep: resistance not positive")
    return gate_source, resistance


def resistance_at(gate_source, resistance, at):
    """Ron at one gate-source voltage, interpolated in log Ron."""
    gate_source, resistance = check_sweep(gate_source, resistance)
    if not gate_source[0] <= at <= gate_source[-1]:
        raise RecordError(f"Ron sweep does not reach the gate voltage {at:.3f} V")
    return float(np.exp(np.interp(at, gate_source, np.log(resistance))))


def ten_times_gate_voltage(gate_source, resistance, on_gate_source, ratio=RATIO):
    """Gate-source voltage at which Ron is ratio times its value when on.

    The on value is read at on_gate_source. The level is the highest crossing
    of ratio x Ron(on) below on_gate_source, interpolated in log Ron.
    """
    gate_source, resistance = check_sweep(gate_source, resistance)
    if not gate_source[0] < on_gate_source <= gate_source[-1]:
        raise RecordError(f"Ron sweep does not reach the on gate voltage {on_gate_source:.3f} V")

    log_resistance = np.log(resistance)
    on_value = np.interp(on_gate_source, gate_source, log_resistance)
    level = on_value + np.log(ratio)
    below = gate_source <= on_gate_source
    index = np.nonzero(below[1:] & (log_resistance[:-1] >= level) & (log_resistance[1:] < level))[0]
    if len(index) == 0:
        raise RecordError("Ron sweep never falls through ten times its on value")
    last = index[-1]
    share = (log_resistance[last] - level) / (log_resistance[last] - log_resistance[last + 1])
    return gate_source[last] + share * (gate_source[last + 1] - gate_source[last])
