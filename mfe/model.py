# ============================================================================
# model.py  harmonic-gain model of the four-path front end
# ============================================================================
"""Four switches of time-varying conductance g_k(t) join the RF node to four
IF nodes of a linear network. A tone at f (harmonic 0) leaves currents at
every f + h f_lo, so each switch current obeys

    i_k(h) = sum_l g_k(h - l) (v_rf(l) - v_k(l)) + n_k(h)

with g_k(m) the Fourier coefficients of the conductance, and the network
answers every harmonic with its own impedance matrix. Solving both together
over harmonics -M..M is the harmonic-gain solution of the reference thesis
(Seo, "Impedance- and Spatial-Domain Aliasing in Interference Management
Techniques", Appendix A), here with measured pulses in place of ideal 25%
switching and with the IP's own coupled I and Q ports in place of one load
per path. To first order it reduces to

    Z_in = R_sw + sum_n gamma_n Z(f - n f_lo),    gamma_n = N |a_n|^2,

with a_n the Fourier coefficients of the switching function; an ideal 25%
pulse gives gamma_n = sinc^2(n pi/4)/4, so gamma_1 = 2/pi^2. Odd n see half
the differential load of a port, even n the common-mode load of a node.

Noise sources are the RF source (at 290 K), the switch channels, whose
thermal current follows sqrt(g_k(t)), and the network, whose open-circuit
noise is 4kT times the Hermitian part of its impedance matrix (Twiss's
theorem for a passive network) less the parts of the noiseless source and
load resistors. Every source is folded from every harmonic onto the IF.
"""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
PATHS = 4

# Rows and columns of a network matrix. Column PIN is the RF source voltage,
# every other column a unit current into that node; rows are node voltages.
PIN, RFC, IF0, IF1, IF2, IF3, OUT_I, OUT_Q = range(8)
NODES = ("rf", "rfc", "if0", "if1", "if2", "if3", "out_i", "out_q")
SWITCH_NODES = (IF0, IF1, IF2, IF3)


class ModelError(ValueError):
    """A model input is missing, inconsistent or out of range."""


# ----------------------------------------------------------------------------
# Pulse shape
# ----------------------------------------------------------------------------
def fourier_coefficients(time, values, lo_hz, orders):
    """c(m) = (1/T) integral of x(t) exp(-j m 2 pi f_lo t) over whole periods.

    The record is cut to the largest number of whole LO periods and resampled
    on a uniform grid of 4096 points a period.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 16:
        raise ModelError("pulse record: time and values differ in shape or are too short")
    if np.any(np.diff(time) <= 0):
        raise ModelError("pulse record: time is not strictly increasing")
    period = 1.0 / lo_hz
    cycles = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if cycles < 1:
        raise ModelError("pulse record: shorter than one LO period")
    points = 4096 * cycles
    grid = time[0] + np.arange(points) * (cycles * period / points)
    sampled = np.interp(grid, time, values)
    spectrum = np.fft.fft(sampled) / points
    orders = np.asarray(orders)
    return spectrum[(orders * cycles) % points]


def switch_conductance(gate_source, sweep_gate_source, sweep_resistance):
    """Conductance of a switch along its gate-source waveform, from an Ron sweep."""
    sweep_gate_source = np.asarray(sweep_gate_source, dtype=float)
    sweep_resistance = np.asarray(sweep_resistance, dtype=float)
    if sweep_gate_source.size < 3 or sweep_gate_source.shape != sweep_resistance.shape:
        raise ModelError("Ron sweep: too short or columns of unequal length")
    if np.any(np.diff(sweep_gate_source) <= 0) or np.any(sweep_resistance <= 0):
        raise ModelError("Ron sweep: gate voltage not increasing or resistance not positive")
    gate_source = np.asarray(gate_source, dtype=float)
    if np.max(gate_source) > sweep_gate_source[-1] + 1e-3:
        raise ModelError(
            f"Ron sweep ends at {sweep_gate_source[-1]:.3f} V, below the gate's "
            f"{np.max(gate_source):.3f} V")
    log_resistance = np.interp(gate_source, sweep_gate_source, np.log(sweep_resistance))
    return np.exp(-log_resistance)


def ideal_coefficients(orders, paths=PATHS):
    """a_n of the ideal 1/N-duty switching function that starts at t = 0."""
    orders = np.asarray(orders, dtype=float)
    return np.sinc(orders / paths) / paths * np.exp(-1j * np.pi * orders / paths)


def harmonic_gain(shape_coefficients, paths=PATHS):
    """gamma_n = N |a_n|^2, averaged over the switches given (rows)."""
    shape_coefficients = np.atleast_2d(shape_coefficients)
    return paths * np.mean(np.abs(shape_coefficients) ** 2, axis=0)


def alias_impedance(r_sw, gamma, orders, node_impedance, rf_hz, lo_hz):
    """First-order input impedance R_sw + sum of gamma_n Z(f_rf - n f_lo).

    node_impedance(f, odd) gives the impedance that one IF node presents at
    frequency f (which may be negative): half the port's differential
    impedance for odd n, the node's common-mode impedance for even n.
    """
    total = complex(r_sw)
    for order, gain in zip(orders, gamma):
        total += gain * node_impedance(rf_hz - order * lo_hz, order % 2 != 0)
    return total


# ----------------------------------------------------------------------------
# Harmonic solution
# ----------------------------------------------------------------------------
def harmonic_frequencies(rf_hz, lo_hz, harmonics):
    """Frequencies f_rf + h f_lo for h = -M..M."""
    return rf_hz + np.arange(-harmonics, harmonics + 1) * lo_hz


def network_at(matrices_by_hz, frequency):
    """The network matrix at a frequency, conjugated for a negative one."""
    key = round(abs(frequency))
    if key not in matrices_by_hz:
        raise ModelError(f"network: no simulation at {abs(frequency) / 1e9:.4f} GHz")
    matrix = matrices_by_hz[key]
    return matrix if frequency > 0 else np.conj(matrix)


def _toeplitz(coefficients_by_order, harmonics):
    """Harmonic-transfer matrix of a periodic gain: entry (h, l) = c(h - l)."""
    size = 2 * harmonics + 1
    index = np.arange(size)
    return coefficients_by_order(index[:, None] - index[None, :])


class Solution:
    """The front end solved at one RF and LO frequency."""

    def __init__(self, matrices_by_hz, conductances, noise_coefficients, rf_hz, lo_hz,
                 harmonics, source_ohm=50.0, load_ohm=200.0):
        self.rf_hz = rf_hz
        self.lo_hz = lo_hz
        self.harmonics = harmonics
        self.source_ohm = source_ohm
        self.load_ohm = load_ohm
        self.frequencies = harmonic_frequencies(rf_hz, lo_hz, harmonics)
        self.networks = [network_at(matrices_by_hz, f) for f in self.frequencies]
        if len(conductances) != PATHS:
            raise ModelError(f"{len(conductances)} switch conductances, the model needs {PATHS}")
        self.conductances = conductances
        self.noise_coefficients = noise_coefficients
        size = len(self.frequencies)
        self.size = size
        self.if_index = harmonics - 1
        self.rf_index = harmonics

        # switch current into IF node k leaves the RF node
        self.incidence = np.zeros((8, PATHS))
        self.incidence[RFC, :] = -1
        for path, node in enumerate(SWITCH_NODES):
            self.incidence[node, path] = 1
        # voltage across switch k, RF side less IF side
        self.across = -self.incidence.T

        # loop impedances and the conductance matrix, ordered (harmonic, switch)
        self.loop = np.zeros((size * PATHS, size * PATHS), dtype=complex)
        for h, network in enumerate(self.networks):
            block = slice(h * PATHS, (h + 1) * PATHS)
            self.loop[block, block] = self.across @ network @ self.incidence
        self.conductance = np.zeros_like(self.loop)
        for path, coefficients in enumerate(conductances):
            rows = _toeplitz(coefficients, harmonics)
            self.conductance[path::PATHS, path::PATHS] = rows
        self.system = np.eye(size * PATHS) - self.conductance @ self.loop

        # adjoint row of the I output at the IF
        output = np.zeros(size * PATHS, dtype=complex)
        block = slice(self.if_index * PATHS, (self.if_index + 1) * PATHS)
        output[block] = self.networks[self.if_index][OUT_I] @ self.incidence
        self.current_to_output = np.linalg.solve(self.system.T, output)
        self.drive_to_output = self.current_to_output @ self.conductance

        # switch currents of a unit source voltage at the RF
        drive = np.zeros(size * PATHS, dtype=complex)
        block = slice(self.rf_index * PATHS, (self.rf_index + 1) * PATHS)
        drive[block] = self.across @ self.networks[self.rf_index][:, PIN]
        self.signal_currents = np.linalg.solve(self.system, self.conductance @ drive)

    # signal ------------------------------------------------------------------
    def output_gain(self, node=OUT_I):
        """Output at the IF per volt of source at the RF."""
        network = self.networks[self.if_index]
        block = self.signal_currents[self.if_index * PATHS:(self.if_index + 1) * PATHS]
        return network[node] @ self.incidence @ block

    def conversion_loss_db(self):
        """Available source power over the power in the I load, as the frontend bench."""
        available = 1.0 / (8 * self.source_ohm)
        delivered = abs(self.output_gain(OUT_I)) ** 2 / (2 * self.load_ohm)
        return 10 * math.log10(available / delivered)

    def input_impedance(self):
        network = self.networks[self.rf_index]
        block = self.signal_currents[self.rf_index * PATHS:(self.rf_index + 1) * PATHS]
        pin = network[PIN] @ self.incidence @ block + network[PIN, PIN]
        current = (1.0 - pin) / self.source_ohm
        return pin / current

    def s11_db(self):
        z = self.input_impedance()
        return 20 * math.log10(abs((z - self.source_ohm) / (z + self.source_ohm)))

    # noise ---------------------------------------------------------------
    def _node_weights(self, harmonic):
        """Output per open-circuit noise voltage at each node, one harmonic."""
        block = slice(harmonic * PATHS, (harmonic + 1) * PATHS)
        weights = self.drive_to_output[block] @ self.across
        if harmonic == self.if_index:
            weights = weights.copy()
            weights[OUT_I] += 1
        return weights

    def source_noise(self):
        """Output noise of the source resistance at 290 K, V^2/Hz, and its signal-band part."""
        density = 4 * BOLTZMANN * REFERENCE_KELVIN * self.source_ohm
        parts = np.array([abs(self._node_weights(h) @ self.networks[h][:, PIN]) ** 2 * density
                          for h in range(self.size)])
        return parts.sum(), parts[self.rf_index]

    def network_noise(self, kelvin):
        """Output noise of the network's own resistances, V^2/Hz."""
        total = 0.0
        for h, network in enumerate(self.networks):
            weights = self._node_weights(h)[1:]
            covariance = network_covariance(network, kelvin, self.source_ohm, self.load_ohm)
            total += float(np.real(weights @ covariance @ weights.conj()))
        return total

    def switch_noise(self, kelvin, excess=1.0):
        """Output noise of the switch channels, current density 4kT g(t) times excess."""
        total = 0.0
        span = 2 * self.harmonics
        for path, coefficients in enumerate(self.noise_coefficients):
            weights = self.current_to_output[path::PATHS]
            for order in range(-span, span + 1):
                shift = np.arange(-self.harmonics, self.harmonics + 1) - order
                total += abs(weights @ coefficients(shift)) ** 2
        return 4 * BOLTZMANN * kelvin * excess * total

    def noise_figure_db(self, kelvin, switch_excess=1.0):
        source, signal_band = self.source_noise()
        network = self.network_noise(kelvin)
        switches = self.switch_noise(kelvin, switch_excess)
        total = source + network + switches
        self.noise_parts = {"source": source, "network": network, "switches": switches}
        return 10 * math.log10(total / signal_band)


def network_covariance(network, kelvin, source_ohm, load_ohm):
    """Open-circuit noise covariance of nodes RFC..OUT_Q, one-sided V^2/Hz.

    The source and load resistors are noiseless in the bench, so their share
    of the thermal noise of the whole network is taken out.
    """
    impedance = network[1:, 1:]
    covariance = 2 * BOLTZMANN * kelvin * (impedance + impedance.conj().T)
    source = network[1:, PIN]
    covariance -= 4 * BOLTZMANN * kelvin * source_ohm * np.outer(source, source.conj())
    for output in (OUT_I, OUT_Q):
        column = network[1:, output]
        covariance -= 4 * BOLTZMANN * kelvin / load_ohm * np.outer(column, column.conj())
    return covariance


def periodic(coefficients_by_order):
    """Wrap an array of coefficients over orders -K..K as a function of order."""
    values = np.asarray(coefficients_by_order)
    half = (len(values) - 1) // 2

    def lookup(order):
        order = np.asarray(order)
        if np.any(np.abs(order) > half):
            raise ModelError(f"coefficient of order {int(np.max(np.abs(order)))} beyond {half}")
        return values[order + half]
    return lookup


def solve(matrices_by_hz, conductance_waveforms, time, rf_hz, lo_hz, harmonics, **keywords):
    """Solution from sampled conductance waveforms of the four switches."""
    span = 3 * harmonics
    orders = np.arange(-span, span + 1)
    conductances = [periodic(fourier_coefficients(time, g, lo_hz, orders))
                    for g in conductance_waveforms]
    roots = [periodic(fourier_coefficients(time, np.sqrt(np.clip(g, 0, None)), lo_hz, orders))
             for g in conductance_waveforms]
    return Solution(matrices_by_hz, conductances, roots, rf_hz, lo_hz, harmonics, **keywords)
