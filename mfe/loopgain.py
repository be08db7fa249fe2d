# ============================================================================
# loopgain.py  margins of a loop gain from an AC sweep
# ============================================================================
import math

import numpy as np

from mfe import records
from mfe.records import RecordError

# A loop read with the right sign is within this many degrees of zero at
# the lowest frequency.
DC_PHASE_LIMIT_DEG = 30


class LoopError(RecordError):
    """A loop gain that gives no margins: wrong sign, no gain or no crossing."""


def loop_gain(voltage_path, current_path, driven, returned, through):
    """Loop gain from voltage and current injection at one break.

    In the voltage run a source between returned and driven carries AC 1 V.
    In the current run it carries 0 V, AC 1 A is pushed into driven, and
    through is the current in that source from driven to returned.
    Middlebrook's combination of the two ratios holds whatever the
    impedances on the two sides of the break.
    """
    voltage = records.read_complex(voltage_path)
    current = records.read_complex(current_path)
    for path, columns, names in ((voltage_path, voltage, (driven, returned)),
                                 (current_path, current, (driven, returned, through))):
        for name in names:
            if name not in columns:
                raise RecordError(f"{path}: no column {name}")
    frequency = voltage["frequency"]
    if current["frequency"].shape != frequency.shape or np.any(
            np.abs(current["frequency"] / frequency - 1) > 1e-9):
        raise RecordError(f"{voltage_path} and {current_path} differ in frequency")

    # each run must hold the injection that the combination assumes
    if np.any(np.abs(voltage[driven] - voltage[returned] - 1) > 1e-6):
        raise LoopError(f"{voltage_path}: the source does not carry 1 V")
    if np.any(np.abs(current[driven] - current[returned]) > 1e-6 * np.abs(current[driven])):
        raise LoopError(f"{current_path}: the source does not carry 0 V")
    if np.any(voltage[driven] == 0) or np.any(current[through] == 1):
        raise LoopError("an injection ratio is infinite at some frequency")

    voltage_ratio = -voltage[returned] / voltage[driven]
    current_ratio = current[through] / (1 - current[through])
    return frequency, ((voltage_ratio * current_ratio - 1)
                       / (voltage_ratio + current_ratio + 2))


def margins(frequency, gain):
    """DC gain, unity-gain frequency and least phase margin of a loop gain.

    The gain is taken as positive at the lowest frequency of the sweep, as a
    negative feedback loop is. Where the magnitude falls through one more
    than once, the crossing of least margin is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise LoopError("frequency and gain are not one sweep of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies do not rise from above zero")
    if np.any(gain == 0):
        raise LoopError("the loop gain is zero at some frequency")

    dc_phase = math.degrees(np.angle(gain[0]))
    if abs(dc_phase) > DC_PHASE_LIMIT_DEG:
        raise LoopError(f"loop gain at {dc_phase:.0f} degrees at the lowest frequency, "
                        "positive feedback or a loop read with the wrong sign")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0:
        raise LoopError(f"loop gain {magnitude_db[0]:.1f} dB at the lowest frequency, "
                        "no unity-gain crossing")
    if magnitude_db[-1] >= 0:
        raise LoopError("loop gain still at or above one at the end of the sweep")

    # falling crossings of 0 dB, interpolated in log frequency
    log_frequency = np.log10(frequency)
    crossings = []
    for index in np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        unity = log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        crossings.append((180 + phase, 10 ** unity))

    margin, unity_hz = min(crossings)
    return {"dc_gain_db": float(magnitude_db[0]), "unity_hz": float(unity_hz),
            "phase_margin_deg": float(margin)}
