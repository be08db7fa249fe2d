# ============================================================================
# bench_core.py  gap and edges of the LO pulses of the drawn core
# ============================================================================
import os

import numpy as np

from mfe import pulses, records

PHASES = [f"v(xcore.lo{index})" for index in range(4)]
LEAST_CYCLES = 5


def post(run_dir):
    record = records.read(os.path.join(run_dir, "core.txt"))
    time = records.column(record, "time")
    supply = float(np.median(records.column(record, "v(vddlo)")))
    phases = [records.column(record, name) for name in PHASES]
    if supply <= 0:
        raise records.RecordError("core record: vddlo is not up")

    half = 0.5 * supply
    lo_period = pulses.lo_period(time, phases, half)
    cycles = int((time[-1] - time[0]) / lo_period + 0.01)
    if cycles < LEAST_CYCLES:
        raise records.RecordError(
            f"core record: {cycles} whole LO cycles, at least {LEAST_CYCLES} needed")

    return {
        "gap_ps": 1e12 * pulses.least_gap(time, phases, half),
        "edge_ps": 1e12 * pulses.slowest_edge(time, phases, 0.2 * supply, 0.8 * supply),
        "lo_period_ps": 1e12 * lo_period,
    }
