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


def loop_gain(path, driven, returned):
    """-v(returned) / v(driven) from a wrdata record of an AC sweep.

    The injection source drives the node named driven and the loop brings
    its answer back to returned.
    """
    columns = records.read_complex(path)
    for name in (driven, returned):
        if name not in columns:
            raise RecordError(f"{path}: no column {name}")
    if np.any(columns[driven] == 0):
        raise LoopError(f"{path}: {driven} is zero at some frequency")
    return columns["frequency"], -columns[returned] / columns[driven]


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
