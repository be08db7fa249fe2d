# ============================================================================
# bench_bias_startup.py  bias settling after a supply ramp
# ============================================================================
import os

import numpy as np

from mfe import pulses, records
from mfe.records import RecordError

RECORD   = "bias_startup.txt"
SUPPLIES = ["v(vdd)", "v(vddlo)"]
SIGNALS  = {"nbias": "v(xdut.nbias)", "vcm": "v(xdut.xvcm.vcm)"}

BAND       = 0.02
TAIL       = 0.1
DRIFT      = 0.25
TAIL_STEPS = 10
# Below this final level the bias is taken as not started. A dead bias sits
# flat at 0 V and would otherwise read as settled from the start.
STARTED_V  = 0.05


class SettleError(RecordError):
    """A bias node has not settled, or did not start, by the end of the record."""


# ----------------------------------------------------------------------------
# supply ramp
# ----------------------------------------------------------------------------
def ramp_end(time, supply):
    """End of a linear supply ramp."""
    return pulses.ramp(time, supply)[1]


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------
def settle_time(time, signal, after, name="signal"):
    """Time from after until signal enters and stays within BAND of its end value.

    The end value is the last sample. The last TAIL of the record must lie
    after the ramp, stay within the band and drift by less than DRIFT of the
    band, else SettleError is raised.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise RecordError(f"{name}: time and signal differ in shape")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RecordError(f"{name}: time does not increase")

    final = float(signal[-1])
    if final < STARTED_V:
        raise SettleError(f"{name} ends at {final:.3g} V, the bias did not start")
    band = BAND * final

    # decided only on a quiet tail after the ramp
    tail = time >= time[-1] - TAIL * (time[-1] - time[0])
    if time[tail][0] < after:
        raise SettleError(f"{name}: the record ends too soon after the ramp")
    if np.count_nonzero(tail) < TAIL_STEPS:
        raise SettleError(f"{name}: fewer than {TAIL_STEPS} points in the last part of the record")
    outside = np.abs(signal - final) > band
    if np.any(outside[tail]):
        raise SettleError(f"{name} leaves the {100 * BAND:g}% band in the last part of the record")
    drift = float(np.ptp(signal[tail]))
    if drift > DRIFT * band:
        raise SettleError(f"{name} still drifts by {1e3 * drift:.3g} mV at the end of the record")

    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    edge = final + np.copysign(band, signal[last] - final)
    share = (signal[last] - edge) / (signal[last] - signal[last + 1])
    entered = time[last] + share * (time[last + 1] - time[last])
    # A node already within the band at the ramp end reads 0 rather than a
    # negative time, because a negative figure against a lone max is refused.
    return max(0.0, float(entered - after))


def figures(record):
    time = records.column(record, "time")
    after = max(ramp_end(time, records.column(record, name)) for name in SUPPLIES)

    result = {}
    for label, name in SIGNALS.items():
        signal = records.column(record, name)
        result[f"{label}_ns"] = 1e9 * settle_time(time, signal, after, label)
        result[f"{label}_v"] = float(signal[-1])
    return result


def post(run_dir):
    return figures(records.read(os.path.join(run_dir, RECORD)))
