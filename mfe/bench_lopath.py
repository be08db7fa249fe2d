# ============================================================================
# bench_lopath.py  gap, duty, edges and current of the LO path
# ============================================================================
import os
import sys

import numpy as np

from mfe import conduction, pulses, records

PHASES = [f"v(xcore.lo{index})" for index in range(4)]


def post(run_dir):
    record = records.read(os.path.join(run_dir, "lopath.txt"))
    time = records.column(record, "time")
    supply_trace = records.column(record, "v(vddlo)")
    current = records.column(record, "i(vddlo)")
    phases = [records.column(record, name) for name in PHASES]

    supply = float(np.median(supply_trace))
    if supply <= 0:
        raise records.RecordError("lopath record: vddlo is not up")
    half = 0.5 * supply
    lo_period = pulses.lo_period(time, phases, half)
    cycles = int((time[-1] - time[0]) / lo_period)
    if cycles < 5:
        raise records.RecordError(f"lopath record: {cycles} whole LO cycles, at least 5 needed")

    # supply current over whole cycles
    window = time <= time[0] + cycles * lo_period
    mean_current = -np.trapezoid(current[window], time[window]) / (cycles * lo_period)

    # conduction level of the switches at this run's vcm
    vcm = float(np.mean(records.column(record, "v(vcm)")))
    sweep = records.read(os.path.join(run_dir, "ron.txt"))
    gate_source, ron = records.column(sweep, "gate_source"), records.column(sweep, "ron")
    level = vcm + conduction.ten_times_gate_voltage(gate_source, ron, supply - vcm)

    # R_sw with the gate at the lowest crest that any phase reaches. A crest
    # above vddlo comes from the next gate's kick through the rf node at the
    # end of the pulse, not from the drive, so R_sw is then read at vddlo.
    # A phase that never rises above vcm is read at the foot of the sweep, an
    # off switch, so the R_sw rows fail with a figure.
    peak = pulses.least_peak(time, phases, half)
    drive = min(peak, supply) - vcm
    if drive < gate_source[0]:
        print(f"post: lopath: a gate peaks at {peak:.3f} V, below vcm", file=sys.stderr)
        drive = gate_source[0]
    figures = {
        "peak_pct": 100 * peak / supply,
        "r_sw_ohm": conduction.resistance_at(gate_source, ron, drive),
    }
    try:
        figures["gap_ps"] = 1e12 * pulses.least_gap(time, phases, half)
        running = True
    except pulses.PhaseNotRunning as error:
        # A held or dead phase is a broken LO. It is reported as minus a
        # quarter period of gap, so that the gap rows fail with a figure.
        print(f"post: lopath: {error}; gap taken as minus a quarter period", file=sys.stderr)
        figures["gap_ps"] = -0.25e12 * lo_period
        running = False
    try:
        figures["window_pct"] = 100 * pulses.conduction_window(time, phases, level)
    except pulses.PhaseNotRunning as error:
        # a gate that never reaches the conduction level conducts for no time
        print(f"post: lopath: {error}; no conduction window", file=sys.stderr)
        figures["window_pct"] = 0.0
    figures.update({
        "conduction_level_v": level,
        "vcm_v": vcm,
        "lo_period_ps": 1e12 * lo_period,
        "phases_running": len(pulses.running(time, phases, half)),
        "i_vddlo_ma": 1e3 * mean_current,
        "lo_power_mw": 1e3 * mean_current * supply,
    })
    if running:
        figures["duty_pct"] = 100 * pulses.widest_pulse(time, phases, half) / lo_period
        figures["edge_ps"] = 1e12 * pulses.slowest_edge(time, phases, 0.2 * supply, 0.8 * supply)
    else:
        print("post: lopath: duty and edges are not measured on a broken LO", file=sys.stderr)
    return figures
