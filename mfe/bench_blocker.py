# ============================================================================
# bench_blocker.py  blocker 1 dB desensitization, 130 MHz offset
# ============================================================================
from pathlib import Path

from mfe import blocker, phasor, records
from mfe.records import RecordError

LO_HZ = 1.9e9
TONE_RF_HZ = 3.5e9
SETTLE_S = 60e-9
REFERENCE_WINDOW_S = 10e-9


def tone_amplitude(record, frequencies, window_s):
    """Small-tone amplitude at the I filter input over one coherent window."""
    time = records.column(record, "time")
    differential = records.column(record, "v(ifip)") - records.column(record, "v(ifin)")
    start = SETTLE_S
    stop = SETTLE_S + window_s
    phasor.check_coherent(frequencies, start, stop)
    return abs(phasor.phasor(time, differential, TONE_RF_HZ - LO_HZ, start, stop))


def level_of(record):
    levels = set(records.column(record, "level_dbm").round(6))
    if len(levels) != 1:
        raise RecordError("a level record holds more than one blocker level")
    return levels.pop()


def evaluate(run_dir, offset_hz, window_s):
    run_dir = Path(run_dir)
    tone_frequencies = [TONE_RF_HZ, TONE_RF_HZ - LO_HZ]
    blocker_frequencies = [TONE_RF_HZ + offset_hz, TONE_RF_HZ + offset_hz - LO_HZ]

    reference = tone_amplitude(records.read(run_dir / "ref.txt"), tone_frequencies,
                               REFERENCE_WINDOW_S)

    level_files = sorted(run_dir.glob("blk*.txt"))
    if not level_files:
        raise RecordError(f"{run_dir}: no blocker level records")
    if len(level_files) > 5:
        raise RecordError(f"{run_dir}: {len(level_files)} levels, the search allows five")

    levels = []
    desense = []
    for path in level_files:
        record = records.read(path)
        levels.append(level_of(record))
        amplitude = tone_amplitude(record, tone_frequencies + blocker_frequencies, window_s)
        desense.append(blocker.desense_db(reference, amplitude))

    point, kind = blocker.one_db_point(levels, desense)
    figures = {"b1db_dbm": point, "levels_run": len(levels),
               "b1db_bound": {"interpolated": 0, "above": 1, "below": -1}[kind]}
    for number, (level, value) in enumerate(zip(levels, desense), start=1):
        figures[f"level{number}_dbm"] = level
        figures[f"desense{number}_db"] = value
    return figures


def post(run_dir):
    return evaluate(run_dir, 130e6, 100e-9)
