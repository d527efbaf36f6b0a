import math

import numpy as np
import skrf
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline

from beatank import MeasureError

REFERENCE_OHMS = 50.0
SAMPLES_PER_PERIOD = 8
GRID_PER_PERIOD = 32
PRINT_RESOLUTION = 2e-7


def db20(ratio):
    return 20.0 * np.log10(np.abs(ratio))


def peak(frequency, gain_db):
    """Frequency and height of the maximum of a gain curve, refined between points."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    index = int(np.argmax(gain_db))
    if index == 0 or index == len(frequency) - 1:
        edge = "first" if index == 0 else "last"
        raise MeasureError(
            f"the peak lies on the {edge} point of the sweep ({frequency[index] / 1e6:.6g} MHz), "
            "so the centre is outside the data"
        )

    curve = CubicSpline(frequency, gain_db)
    low, high = frequency[index - 1], frequency[index + 1]
    candidates = [frequency[index]]
    candidates += [root for root in curve.derivative().roots() if low <= root <= high]
    values = curve(candidates)
    best = int(np.argmax(values))
    return float(candidates[best]), float(values[best])


def gain_at(frequency, gain_db, at):
    return value_at(frequency, gain_db, at)


def value_at(frequency, values, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(
            f"{at / 1e6:.6g} MHz lies outside the data "
            f"({frequency[0] / 1e6:.6g} to {frequency[-1] / 1e6:.6g} MHz)"
        )
    return float(CubicSpline(frequency, values)(at))


def input_impedance(term, emf, source_ohms=REFERENCE_OHMS):
    """Impedance loading a source from its terminal and open-circuit voltages."""
    term = np.asarray(term)
    drop = np.asarray(emf) - term
    if np.any(drop == 0):
        raise MeasureError("emf equals term at some point, so the input impedance is infinite")
    return source_ohms * term / drop


def pin_impedance(pin, term, emf, source_ohms=REFERENCE_OHMS):
    """Impedance at the pins, from their voltage and the current that the source drop gives."""
    pin = np.asarray(pin)
    drop = np.asarray(emf) - np.asarray(term)
    if np.any(drop == 0):
        raise MeasureError("emf equals term at some point, so no current flows into the pins")
    return source_ohms * pin / drop


def s11_worst_db(frequency, zin, band, z0=REFERENCE_OHMS):
    """Largest |S11| in dB over a band, with the band edges interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    zin = np.asarray(zin, dtype=complex)
    low, high = band
    slack = 1e-9 * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasureError(
            f"the data ({frequency[0] / 1e6:.6g} to {frequency[-1] / 1e6:.6g} MHz) "
            f"do not cover {low / 1e6:.6g} to {high / 1e6:.6g} MHz"
        )

    # the band edges rarely fall on the grid, so add them by interpolation
    inside = (frequency > low) & (frequency < high)
    edges = np.array([max(low, frequency[0]), min(high, frequency[-1])])
    edge_z = np.interp(edges, frequency, zin.real) + 1j * np.interp(edges, frequency, zin.imag)
    points = np.concatenate(([edges[0]], frequency[inside], [edges[1]]))
    values = np.concatenate(([edge_z[0]], zin[inside], [edge_z[1]]))

    network = skrf.Network.from_z(
        values.reshape(-1, 1, 1), frequency=skrf.Frequency.from_f(points, unit="hz"), z0=z0
    )
    with np.errstate(divide="ignore"):
        return float(np.max(network.s_db[:, 0, 0]))


def tones(time, values, frequencies, start, stop):
    """Amplitude and phase of each tone over a window, in the order given.

    The window is cut to a whole number of periods of the lowest tone, the
    samples are resampled onto a uniform grid, and a DC term and one cosine and
    sine pair per tone are fitted together by least squares. The phase is that
    of a cosine against absolute time, in radians.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float).ravel()
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise MeasureError("tone frequencies must be positive")
    start, stop = _inside(time, start, stop)

    lowest, highest = frequencies.min(), frequencies.max()
    periods = math.floor((stop - start) * lowest + 1e-9)
    if periods < 1:
        raise MeasureError(f"the window is shorter than one period of {lowest:.6g} Hz")
    stop = start + periods / lowest
    ordered = np.sort(frequencies)
    if frequencies.size > 1 and np.min(np.diff(ordered)) * (stop - start) < 1:
        raise MeasureError("two tones are closer than the window resolves (one over its length)")

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), len(time) - 1)
    if last - first < 3:
        raise MeasureError(f"only {last - first + 1} samples span the window")
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > 1 / (SAMPLES_PER_PERIOD * highest):
        raise MeasureError(
            f"a time step of {widest:.3g} s in the window is too coarse for {highest:.6g} Hz; "
            f"limit the step to {1 / (SAMPLES_PER_PERIOD * highest):.3g} s"
        )

    # resample
    lo, hi = max(first - 2, 0), min(last + 3, len(time))
    spline = CubicSpline(time[lo:hi], values[lo:hi])
    count = max(last - first + 1, int(math.ceil(GRID_PER_PERIOD * periods * highest / lowest)))
    grid = start + (stop - start) * np.arange(count) / count
    samples = spline(grid)

    # fit
    columns = [np.ones(count)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    cosine, sine = coefficients[1::2], coefficients[2::2]
    return [(float(math.hypot(c, s)), float(math.atan2(-s, c))) for c, s in zip(cosine, sine)]


def tone(time, values, frequency, start, stop):
    return tones(time, values, [frequency], start, stop)[0]


def mean(time, values, start, stop):
    """Time average over a window by the trapezoidal rule, ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start, stop = _inside(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(trapezoid(samples, points) / (stop - start))


def _inside(time, start, stop):
    if not start < stop:
        raise MeasureError(f"the window start {start:.6g} s is not before its stop {stop:.6g} s")

    # a window given as the run's own start or stop must not fail on the
    # last printed digit
    slack = PRINT_RESOLUTION * max(abs(time[0]), abs(time[-1]))
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"the window {start:.6g} to {stop:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    return max(start, time[0]), min(stop, time[-1])


def available_power_dbm(emf_amplitude, source_ohms=REFERENCE_OHMS):
    watts = emf_amplitude ** 2 / (8 * source_ohms)
    return 10 * math.log10(watts / 1e-3)


def _power_steps(powers_dbm, values, what):
    powers_dbm = np.asarray(powers_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(powers_dbm) < 2 or len(powers_dbm) != len(values):
        raise MeasureError(f"at least two steps, each with a power and a {what}, are needed")
    if np.any(np.diff(powers_dbm) <= 0):
        raise MeasureError("the step powers must increase")
    return powers_dbm, values


def _power_between(powers_dbm, values, index, target):
    """Power at which values reach target, linear between steps index - 1 and index."""
    fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
    return float(powers_dbm[index - 1] + fraction * (powers_dbm[index] - powers_dbm[index - 1]))


def compression_point(powers_dbm, gains_db, drop_db=1.0):
    """Power at which the gain has fallen drop_db below the first step's gain."""
    powers_dbm, gains_db = _power_steps(powers_dbm, gains_db, "gain")

    compression = gains_db - gains_db[0]
    below = np.nonzero(compression <= -drop_db)[0]
    if below.size == 0:
        raise MeasureError(
            f"the gain never falls {drop_db:g} dB (at most {-compression.min():.3f} dB at "
            f"{powers_dbm[np.argmin(compression)]:.6g} dBm), so the steps must reach higher powers"
        )
    return _power_between(powers_dbm, compression, int(below[0]), -drop_db)


def peak_in(time, values, start, stop):
    """Largest sample over a window, the window's ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start, stop = _inside(time, start, stop)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return float(max(np.max(values[inside], initial=-np.inf), *ends))


def crossing_power(powers_dbm, levels, limit):
    """First power at which a level rising with power reaches limit.

    The power is interpolated linearly between the steps around the crossing.
    When no step reaches the limit, the top step is returned with reached
    False, so the true crossing lies above it. A limit reached at the first
    step is an error, because the crossing then lies below the data.
    """
    powers_dbm, levels = _power_steps(powers_dbm, levels, "level")

    over = np.nonzero(levels >= limit)[0]
    if over.size == 0:
        return float(powers_dbm[-1]), False
    index = int(over[0])
    if index == 0:
        raise MeasureError(
            f"{levels[0]:.4g} V at the first step ({powers_dbm[0]:.6g} dBm) already reaches "
            f"{limit:g} V, so the steps must start lower"
        )
    return _power_between(powers_dbm, levels, index, limit), True


def impulse_peak(time, out, pin, start, stop, band, step=5e-12, resolution=100e3):
    """Peak of |OUT/PIN| from a transient that has rung down within the window.

    Both records are taken relative to their first sample, put on a uniform
    grid of `step` by linear interpolation and zero-padded, so that the ratio
    of their transforms is the transfer function at a spacing of `resolution`
    Hz. The excitation must have no spectral null in the band. The peak is
    refined between grid points as in peak().
    """
    time = np.asarray(time, dtype=float)
    start, stop = _inside(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError("fewer than 16 samples lie in the impulse window")
    grid = np.arange(start, stop, step)
    records = []
    for values in (out, pin):
        samples = np.interp(grid, time, np.asarray(values, dtype=float))
        records.append(samples - samples[0])

    size = 1 << int(math.ceil(math.log2(max(len(grid), 1 / (step * resolution)))))
    frequency = np.fft.rfftfreq(size, step)
    spectra = [np.fft.rfft(record, size) for record in records]
    low, high = band
    if high > frequency[-1]:
        raise MeasureError(f"the time step {step:.3g} s does not reach {high:.6g} Hz")
    keep = (frequency >= low) & (frequency <= high)
    if np.any(np.abs(spectra[1][keep]) == 0):
        raise MeasureError("the input record has no energy in part of the band")
    gain = db20(spectra[0][keep] / spectra[1][keep])
    return peak(frequency[keep], gain)


def oscillation_frequency(time, values, start, stop, min_periods=20):
    """Frequency from the rising zero crossings of a record over a window.

    Each crossing is placed by linear interpolation between the samples
    around it, and the frequency is the number of whole periods between the
    first and the last crossing over their distance in time.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start, stop = _inside(time, start, stop)
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = values[inside]
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if rising.size < min_periods + 1:
        raise MeasureError(
            f"{rising.size} rising crossings between {start:.6g} and {stop:.6g} s, "
            f"fewer than the {min_periods + 1} needed"
        )
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))
