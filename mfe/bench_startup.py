# ============================================================================
# bench_startup.py  LO ready time after a supply ramp
# ============================================================================
import os

from mfe import pulses, records

LO_PERIOD = 1 / 1.9e9
PHASES = [f"v(xcore.lo{index})" for index in range(4)]


def post(run_dir):
    record = records.read(os.path.join(run_dir, "startup.txt"))
    time = records.column(record, "time")
    supply = records.column(record, "v(vddlo)")
    phases = [records.column(record, name) for name in PHASES]

    ready = pulses.ready_time(time, supply, phases, LO_PERIOD)
    if ready is None:
        raise pulses.PulseError("startup record: no correct four-phase LO up to its end")
    return {"ready_ns": 1e9 * ready}
