# ============================================================================
# bench_match.py  S11 into acoustic models against 200 ohm resistors
# ============================================================================
from pathlib import Path

from mfe import bench_frontend, phasor, records


def s11_of(path):
    _, pin_voltage, pin_current, _, _ = bench_frontend.port_phasors(records.read(path))
    return phasor.s11_db(pin_voltage, pin_current, bench_frontend.SOURCE_OHM)


def post(run_dir):
    acoustic = s11_of(Path(run_dir) / "rec_filter.txt")
    resistive = s11_of(Path(run_dir) / "rec_resistor.txt")
    return {"s11_filter_db": acoustic, "s11_resistor_db": resistive,
            "s11_delta_db": abs(acoustic - resistive)}
