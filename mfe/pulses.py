# ============================================================================
# pulses.py  crossings, gaps, conduction and ready time of LO pulses
# ============================================================================
import numpy as np

from mfe.records import RecordError


class PulseError(RecordError):
    """The waveforms hold no measurable pulse train."""


class PhaseNotRunning(PulseError):
    """A phase is held high, stays below the level or stops part way."""


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------
def crossings(time, signal, level, direction):
    """Interpolated times where signal passes level, rising or falling."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    if time.ndim != 1 or offset.shape != time.shape:
        raise PulseError("time and signal differ in shape")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise PulseError("time does not increase")

    above = offset >= 0
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction {direction!r} is neither rise nor fall")

    share = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def pulses(time, signal, level):
    """Complete high pulses as (rise, fall) pairs, both at level."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    return pairs


def period(time, signal, level):
    """Median rise-to-rise interval."""
    rises = crossings(time, signal, level, "rise")
    if len(rises) < 2:
        raise PulseError("fewer than two rising edges, no period")
    return float(np.median(np.diff(rises)))


def running(time, phases, level):
    """Indices of the phases that pulse at least twice."""
    return [index for index, phase in enumerate(phases)
            if len(crossings(time, phase, level, "rise")) >= 2]


def lo_period(time, phases, level):
    """Median period over the phases that run."""
    alive = running(time, phases, level)
    if not alive:
        raise PulseError("no phase pulses, no period")
    return float(np.median([period(time, phases[index], level) for index in alive]))


# A running phase crosses the level both ways once a period. A stretch without
# a rise or a fall of 1.5 periods is allowed at the ends of the record, and
# anywhere it catches one missing pulse.
LONGEST_PAUSE = 1.5


def check_four_running(time, phases, level):
    """Fail unless all four phases pulse across level through the whole record.

    A phase held high is reported as an overlap with both of its neighbours,
    a phase that stays low or pulses below level as not running, and a phase
    that stops part way as a pause. Each raises PhaseNotRunning, and a
    garbled record raises PulseError.
    """
    time = np.asarray(time, dtype=float)
    if len(phases) != 4:
        raise PulseError(f"{len(phases)} phases given, four needed")
    if not np.isfinite(level):
        raise PulseError(f"level {level} is not a number")
    values = []
    for index, phase in enumerate(phases):
        phase = np.asarray(phase, dtype=float)
        if phase.shape != time.shape:
            raise PulseError(f"phase {index} differs in length from time")
        if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(time)):
            raise PulseError(f"phase {index} holds a value that is not a number")
        values.append(phase)

    for index, phase in enumerate(values):
        if phase.min() >= level:
            raise PhaseNotRunning(f"phase {index} is held high, an overlap with both neighbours")
        if phase.max() < level:
            raise PhaseNotRunning(f"phase {index} stays below {level:.3g} V and does not run")

    period_s = lo_period(time, values, level)
    for index, phase in enumerate(values):
        for direction in ("rise", "fall"):
            edges = crossings(time, phase, level, direction)
            marks = np.concatenate(([time[0]], edges, [time[-1]]))
            longest = np.max(np.diff(marks))
            if longest > LONGEST_PAUSE * period_s:
                raise PhaseNotRunning(
                    f"phase {index} has no {direction} at {level:.3g} V for "
                    f"{longest * 1e12:.1f} ps, over one LO period ({period_s * 1e12:.1f} ps)")
    return period_s


# ----------------------------------------------------------------------------
# gap, duty and edges of a running LO
# ----------------------------------------------------------------------------
def longest_overlap(time, phases, level):
    """Longest time that two phases, adjacent or not, are both above level."""
    spans = [pulses(time, phase, level) for phase in phases]
    longest = 0.0
    for first in range(len(phases)):
        for second in range(first + 1, len(phases)):
            for rise, fall in spans[first]:
                for other_rise, other_fall in spans[second]:
                    longest = max(longest, min(fall, other_fall) - max(rise, other_rise))
    return longest


def least_gap(time, phases, level):
    """Least fall-to-next-rise gap over adjacent phases, negative for overlap.

    All four phases must run through the record (check_four_running), else
    PulseError is raised. A phase held high or stuck low fails that way rather
    than with a gap. Where two phases are high together, the gap is minus the
    longest such overlap. Otherwise each fall of phase k is paired with the
    nearest rise of phase k+1 (lo3 wraps to lo0) within 3/8 of a period, and a
    fall without such a rise means the phases are out of order, which raises.
    """
    time = np.asarray(time, dtype=float)
    window = 0.375 * check_four_running(time, phases, level)
    overlap = longest_overlap(time, phases, level)
    if overlap > 0:
        return -overlap
    least = None
    for index, phase in enumerate(phases):
        following = phases[(index + 1) % len(phases)]
        falls = crossings(time, phase, level, "fall")
        rises = crossings(time, following, level, "rise")
        for fall in falls:
            if fall - window < time[0] or fall + window > time[-1]:
                continue
            near = rises[np.abs(rises - fall) <= window]
            if len(near) == 0:
                raise PulseError(f"phase {(index + 1) % len(phases)} does not follow phase {index}")
            gap = near[np.argmin(np.abs(near - fall))] - fall
            least = gap if least is None else min(least, gap)
    if least is None:
        raise PulseError("no complete fall-to-rise pair in the record")
    return least


def conduction_window(time, phases, threshold):
    """Least time above threshold of any whole pulse, as a fraction of the LO period.

    The least is taken over the four phases and every pulse that rises and
    falls inside the record. The period is the median rise-to-rise interval
    at the threshold. All four phases must run across the threshold through
    the record (check_four_running), else PulseError is raised.
    """
    time = np.asarray(time, dtype=float)
    period_s = check_four_running(time, phases, threshold)
    widths = [fall - rise for phase in phases for rise, fall in pulses(time, phase, threshold)]
    if not widths:
        raise PulseError("no whole pulse above the threshold in the record")
    return min(widths) / period_s


def widest_pulse(time, phases, level):
    """Widest high pulse of any phase, at level."""
    widths = [fall - rise for phase in phases for rise, fall in pulses(time, phase, level)]
    if not widths:
        raise PulseError("no complete pulse in the record")
    return max(widths)


def least_peak(time, phases, level):
    """Lowest crest of any whole pulse of any phase, the pulses cut at level.

    A phase with no whole pulse above level gives its highest value in the
    record, so a runt or a dead phase reads as a low peak rather than none.
    """
    time = np.asarray(time, dtype=float)
    if not phases:
        raise PulseError("no phase given")
    least = None
    for index, phase in enumerate(phases):
        phase = np.asarray(phase, dtype=float)
        if phase.shape != time.shape:
            raise PulseError(f"phase {index} differs in length from time")
        if not np.all(np.isfinite(phase)):
            raise PulseError(f"phase {index} holds a value that is not a number")
        crests = [phase[(time >= rise) & (time <= fall)].max(initial=level)
                  for rise, fall in pulses(time, phase, level)]
        peak = min(crests) if crests else float(phase.max())
        least = peak if least is None else min(least, peak)
    return least


def slowest_edge(time, phases, low, high):
    """Slowest low-to-high or high-to-low transition of any phase."""
    slowest = None
    for index, phase in enumerate(phases):
        for start, end, back in (("rise", "rise", "fall"), ("fall", "fall", "rise")):
            first, second = (low, high) if start == "rise" else (high, low)
            begins = crossings(time, phase, first, start)
            ends = crossings(time, phase, second, end)
            turns = crossings(time, phase, first, back)
            for begin in begins:
                later = ends[ends > begin]
                if len(later) == 0:
                    continue
                if np.any((turns > begin) & (turns < later[0])):
                    raise PulseError(f"phase {index} turns back inside an edge (runt)")
                edge = later[0] - begin
                slowest = edge if slowest is None else max(slowest, edge)
    if slowest is None:
        raise PulseError("no complete edge in the record")
    return slowest


# ----------------------------------------------------------------------------
# start-up
# ----------------------------------------------------------------------------
def ramp(time, supply):
    """Start, end and final level of a linear supply ramp, from its 10 and 90 percent points."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    final = float(np.median(supply[time >= time[0] + 0.9 * (time[-1] - time[0])]))
    if final <= 0 or supply[0] > 0.1 * final:
        raise PulseError("the record does not begin before the supply ramp")
    ten = crossings(time, supply, 0.1 * final, "rise")
    ninety = crossings(time, supply, 0.9 * final, "rise")
    if len(ten) == 0 or len(ninety) == 0:
        raise PulseError("the supply never ramps to its final value")
    span = ninety[0] - ten[0]
    return ten[0] - span / 8, ninety[0] + span / 8, final


def ramp_start(time, supply):
    """Start of a linear supply ramp and its final level."""
    start, _, final = ramp(time, supply)
    return start, final


def ready_time(time, supply, phases, lo_period, cycles=4):
    """Time from the supply ramp start to correct four-phase pulses, or None.

    A pulse counts when it crosses half the final supply, peaks above 80% of
    it and started from below 20%. From the ready time to the end of the
    record, pulses must follow lo0, lo1, lo2, lo3 without overlap, one every
    quarter period, for at least the given number of whole cycles.
    """
    time = np.asarray(time, dtype=float)
    start, final = ramp_start(time, supply)

    train = []
    for index, phase in enumerate(phases):
        phase = np.asarray(phase, dtype=float)
        if phase.shape != time.shape:
            raise PulseError(f"phase {index} differs in length from time")
        previous_fall = time[0]
        for rise, fall in pulses(time, phase, 0.5 * final):
            high = (time >= rise) & (time <= fall)
            low = (time >= previous_fall) & (time <= rise)
            full = phase[high].max(initial=0) >= 0.8 * final
            reset = phase[low].min(initial=final) <= 0.2 * final
            train.append((rise, fall, index, full and reset))
            previous_fall = fall
    train.sort()
    if not train:
        return None

    last_rise = train[-1][0]
    if time[-1] - last_rise > lo_period:
        return None

    first = len(train) - 1
    if not train[first][3]:
        return None
    while first > 0:
        before, after = train[first - 1], train[first]
        step = after[0] - before[0]
        if not (before[3]
                and after[2] == (before[2] + 1) % len(phases)
                and after[0] >= before[1]
                and 0.15 * lo_period <= step <= 0.35 * lo_period):
            break
        first -= 1

    if len(train) - first < cycles * len(phases):
        return None
    return train[first][0] - start
