# ============================================================================
# bench_blocker.py  blocker 1 dB desensitization, 130 MHz offset
# ============================================================================
from pathlib import Path

from mfe import blocker, phasor, records
from mfe.records import RecordError

LO_HZ = 1.9e9
TONE_RF_HZ = 3.5e9
WINDOW_START_S = 50e-9
MOST_LEVELS = 4

# orders of the mixing products that must lie outside the window's main lobe
BLOCKER_ORDER = 3
TONE_ORDER = 2
LO_HARMONICS = 7


def tone_amplitude(record, tones_hz, start, stop, shape):
    """Small-tone amplitude at the I tank over one window.

    A coherent window must hold whole cycles of every tone of the record. A
    Blackman-Harris window needs the other tones outside its main lobe only.
    """
    time = records.column(record, "time")
    differential = records.column(record, "v(ifip)") - records.column(record, "v(ifin)")
    tone_if_hz = TONE_RF_HZ - LO_HZ
    if shape == "coherent":
        phasor.check_coherent(tones_hz, start, stop)
        return abs(phasor.phasor(time, differential, tone_if_hz, start, stop))
    if shape == "blackman-harris":
        others = [tone for tone in tones_hz if tone != tone_if_hz]
        phasor.check_resolved(tone_if_hz, others, start, stop)
        return abs(phasor.blackman_harris_phasor(time, differential, tone_if_hz, start, stop))
    raise ValueError(f"window shape {shape!r} is neither coherent nor blackman-harris")


def mixing_products(blocker_rf_hz):
    """Frequencies that the blocker makes with the tone and the LO harmonics.

    The switches mix every harmonic of the LO with the blocker, its own
    harmonics and the tone. At 130 MHz the products 2 fb - 3 fLO and
    2 fRF - 2 fb + fLO fall 40 MHz from the tone IF.
    """
    products = set()
    for blocker_order in range(-BLOCKER_ORDER, BLOCKER_ORDER + 1):
        if blocker_order == 0:
            continue
        for tone_order in range(-TONE_ORDER, TONE_ORDER + 1):
            for harmonic in range(-LO_HARMONICS, LO_HARMONICS + 1):
                frequency = abs(blocker_order * blocker_rf_hz + tone_order * TONE_RF_HZ
                                + harmonic * LO_HZ)
                if frequency > 0:
                    products.add(round(frequency))
    return sorted(products)


def level_of(record):
    levels = set(records.column(record, "level_dbm").round(6))
    if len(levels) != 1:
        raise RecordError("a level record holds more than one blocker level")
    return levels.pop()


def evaluate(run_dir, offset_hz, window_s, shape):
    run_dir = Path(run_dir)
    start = WINDOW_START_S
    stop = WINDOW_START_S + window_s
    tones = [TONE_RF_HZ, TONE_RF_HZ - LO_HZ]
    with_blocker = tones + mixing_products(TONE_RF_HZ + offset_hz)

    # The reference takes the same window as the levels, so that the filter's
    # own settling cancels.
    reference = tone_amplitude(records.read(run_dir / "ref.txt"), tones, start, stop, shape)

    level_files = sorted(run_dir.glob("blk*.txt"))
    if not level_files:
        raise RecordError(f"{run_dir}: no blocker level records")
    if len(level_files) > MOST_LEVELS:
        raise RecordError(
            f"{run_dir}: {len(level_files)} levels, the search allows {MOST_LEVELS}")

    levels = []
    desense = []
    for path in level_files:
        record = records.read(path)
        levels.append(level_of(record))
        amplitude = tone_amplitude(record, with_blocker, start, stop, shape)
        desense.append(blocker.desense_db(reference, amplitude))

    point, kind = blocker.one_db_point(levels, desense)
    figures = {"b1db_dbm": point, "levels_run": len(levels),
               "b1db_bound": {"interpolated": 0, "above": 1, "below": -1}[kind]}
    for number, (level, value) in enumerate(zip(levels, desense), start=1):
        figures[f"level{number}_dbm"] = level
        figures[f"desense{number}_db"] = value
    return figures


def post(run_dir):
    # The products 40 MHz off the tone lie on the window's first null, 4 bins
    # away in 100 ns. In 50 ns they were 2 bins away and beat with the tone.
    return evaluate(run_dir, 130e6, 100e-9, "blackman-harris")
