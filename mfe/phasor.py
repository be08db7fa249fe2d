# ============================================================================
# phasor.py  Fourier phasors and RF figures from transient records
# ============================================================================
"""Phasors follow x(t) = Re{X exp(j 2 pi f t)}, so a cosine of amplitude A and
phase p gives X = A exp(j p)."""
import math

import numpy as np

from mfe.records import RecordError

# Whole cycles must fit the window to this share of a cycle.
COHERENCE_TOLERANCE = 1e-3


def window(time, values, start, stop):
    """Samples of one window, checked to lie inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise RecordError("time and values differ in length or are empty")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time is not strictly increasing")
    if not stop > start:
        raise RecordError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise RecordError(
            f"window {start:g} to {stop:g} s is outside the record "
            f"({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    edge_times = np.array([start, stop])
    edge_values = np.interp(edge_times, time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([edge_values[0]], values[inside], [edge_values[1]]))
    return window_time, window_values


def phasor(time, values, frequency, start, stop):
    """Complex amplitude at one frequency over a coherent window.

    The samples need not be evenly spaced, because ngspice steps adaptively,
    so the integral is taken by the trapezoid rule on the samples themselves.
    """
    if frequency < 0:
        raise RecordError("negative frequency")
    check_coherent([frequency], start, stop)

    window_time, window_values = window(time, values, start, stop)
    rotor = np.exp(-2j * math.pi * frequency * window_time)
    integral = np.trapezoid(window_values * rotor, window_time)
    scale = 1.0 if frequency == 0 else 2.0
    return scale * integral / (stop - start)


# four-term Blackman-Harris, main lobe 4 bins either side, sidelobes -92 dB
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE_BINS = 4


def blackman_harris_phasor(time, values, frequency, start, stop):
    """Complex amplitude at one frequency over a Blackman-Harris window.

    The window need not hold whole cycles of any tone, but every other tone
    must lie outside the main lobe (check_resolved). The weighted integral is
    divided by the integral of the window, so a tone at the frequency reads
    its own amplitude.
    """
    if frequency <= 0:
        raise RecordError("frequency must be positive")
    window_time, window_values = window(time, values, start, stop)
    angle = 2 * math.pi * (window_time - start) / (stop - start)
    weight = sum((-1) ** order * coefficient * np.cos(order * angle)
                 for order, coefficient in enumerate(BLACKMAN_HARRIS))
    rotor = np.exp(-2j * math.pi * frequency * window_time)
    integral = np.trapezoid(window_values * weight * rotor, window_time)
    return 2.0 * integral / np.trapezoid(weight, window_time)


def check_resolved(frequency, others, start, stop):
    """Fail unless every other tone lies outside the window's main lobe."""
    for other in others:
        # A tone on the first null, a whole 4 bins off, is rejected.
        bins = abs(other - frequency) * (stop - start)
        if bins < MAIN_LOBE_BINS - 1e-6:
            raise RecordError(
                f"{other:g} Hz lies {bins:.2f} bins from {frequency:g} Hz, "
                f"inside the {MAIN_LOBE_BINS}-bin main lobe")


def mean(time, values, start, stop):
    """Mean value over a window (the phasor at DC)."""
    return phasor(time, values, 0.0, start, stop).real


def s11_db(voltage, current, reference_ohm=50.0):
    """Return loss at a port from the phasors of its voltage and inflowing current."""
    if current == 0:
        raise RecordError("no current into the port")
    impedance = voltage / current
    reflection = (impedance - reference_ohm) / (impedance + reference_ohm)
    if reflection == 0:
        raise RecordError("perfect match gives no finite S11 in dB")
    return 20 * math.log10(abs(reflection))


def power_dbm(voltage, resistance_ohm):
    """Power of a sine of peak phasor voltage into a resistor, in dBm."""
    power = abs(voltage) ** 2 / (2 * resistance_ohm)
    if power <= 0:
        raise RecordError("no signal power")
    return 10 * math.log10(power / 1e-3)


def image_rejection_db(i_phasor, q_phasor):
    """Ratio of the wanted sideband to the image after ideal recombination.

    With I leading Q in the LO and the RF above the LO, the wanted tone leaves
    Q leading I by 90 degrees, so I - jQ holds the wanted tone and I + jQ the
    image. The sign is fixed, so a reversed phase order reads negative.
    """
    wanted = abs(i_phasor - 1j * q_phasor)
    image = abs(i_phasor + 1j * q_phasor)
    if wanted == 0:
        raise RecordError("no wanted sideband")
    if image == 0:
        raise RecordError("no image at all, which no simulated record gives")
    return 20 * math.log10(wanted / image)


def check_coherent(frequencies, start, stop):
    """Fail unless every tone of a record fits the window in whole cycles."""
    for frequency in frequencies:
        cycles = frequency * (stop - start)
        if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE:
            raise RecordError(
                f"{cycles:.4f} cycles of {frequency:g} Hz in the window, not a whole number")
