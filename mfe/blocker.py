# ============================================================================
# blocker.py  blocker desensitization from stepped-level records
# ============================================================================
import math

from mfe.records import RecordError

DESENSE_DB = 1.0


def desense_db(reference_amplitude, amplitude):
    """Drop of the small-tone amplitude against its blocker-free reference."""
    if reference_amplitude <= 0 or amplitude <= 0:
        raise RecordError("small tone missing from a record")
    return 20 * math.log10(reference_amplitude / amplitude)


def one_db_point(levels_dbm, desense):
    """Blocker level of 1 dB desensitization, and how it was found.

    The levels are the ones the bench ran, in any order. Between the highest
    level below 1 dB and the next level above it the point is interpolated with
    the desensitization in dB taken as a power law of the blocker power, which
    compression follows, or linearly where a value is not positive. Where no
    level reaches 1 dB the highest level is a lower bound and is returned with
    the kind 'above'; where even the lowest level is past 1 dB it is an upper
    bound, kind 'below'.
    """
    if len(levels_dbm) != len(desense) or not levels_dbm:
        raise RecordError("levels and desensitizations differ in number or are empty")
    if len(set(levels_dbm)) != len(levels_dbm):
        raise RecordError("a blocker level appears twice")
    points = sorted(zip(levels_dbm, desense))

    for (low_level, low_desense), (high_level, high_desense) in zip(points, points[1:]):
        if low_desense < DESENSE_DB <= high_desense:
            if low_desense > 0:
                share = (math.log10(DESENSE_DB) - math.log10(low_desense)) / (
                    math.log10(high_desense) - math.log10(low_desense))
            else:
                share = (DESENSE_DB - low_desense) / (high_desense - low_desense)
            return low_level + share * (high_level - low_level), "interpolated"

    if points[0][1] >= DESENSE_DB:
        return points[0][0], "below"
    return points[-1][0], "above"
