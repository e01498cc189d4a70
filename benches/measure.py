"""Waveform measurements shared by the benches' post scripts."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run(main, name):
    """Run a bench script; a figure that cannot be measured exits non-zero."""
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape} values under {len(header)} names")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name)]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return columns


def crossings(time, signal, level, edge="rise"):
    """Times at which signal crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("a waveform needs two or more points of time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    before, after = signal[:-1], signal[1:]
    if edge == "rise":
        index = np.where((before < 0) & (after >= 0))[0]
    elif edge == "fall":
        index = np.where((before > 0) & (after <= 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge}")
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, moment):
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run")
    return float(np.interp(moment, time, np.asarray(signal, dtype=float)))


def rise_delay(time, signal, start, level):
    """Time from start to the first rise of signal through level, which must be low at start."""
    if value_at(time, signal, start) >= level:
        raise MeasureError("the signal is already high at the start")
    rises = crossings(time, signal, level, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise MeasureError("the signal never rises after the start")
    return rises[0] - start


def rises_after(time, signal, start, level):
    """Times after start at which signal rises through level; start must lie inside the run."""
    if not time[0] <= start <= time[-1]:
        raise MeasureError("the start lies outside the run")
    rises = crossings(time, signal, level, "rise")
    return rises[rises > start]


def first_pulse_width(time, signal, start, level):
    """Width of the first high pulse after start, from its rise through level to the next fall."""
    if value_at(time, signal, start) >= level:
        raise MeasureError("the signal is already high at the start, so its first pulse is not whole")
    rises = crossings(time, signal, level, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise MeasureError("the signal never rises after the start")
    falls = crossings(time, signal, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("the first pulse never falls")
    return falls[0] - rises[0]


def final_period(edges, window):
    """Mean period of the edges in the last window seconds."""
    edges = np.asarray(edges, dtype=float)
    last = edges[edges >= edges[-1] - window] if edges.size else edges
    if last.size < 3:
        raise MeasureError(f"fewer than three edges in the last {window:g} s")
    return (last[-1] - last[0]) / (last.size - 1)


def frequency(edges, window):
    return 1.0 / final_period(edges, window)


def live_frequency(time, signal, level, window, swing):
    """Frequency over the last window of a signal that still toggles, with at least swing, at the run's end.

    A clock that stopped or a ring that died out still leaves edges inside a
    window counted back from its last edge, so both are refused.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    period = final_period(crossings(time, signal, level, "rise"), window)
    last = crossings(time, signal, level, "rise")[-1]
    if time[-1] - last > 2 * period:
        raise MeasureError(f"the last rising edge is {(time[-1] - last) * 1e9:.1f} ns before the end "
                           f"of the run, more than two periods")
    tail = signal[time >= time[-1] - window]
    if tail.max() - tail.min() < swing:
        raise MeasureError(f"the signal swings {tail.max() - tail.min():.4g} in the last window, "
                           f"less than {swing:g}")
    return 1.0 / period


def duty_cycle(time, signal, level, window):
    """Share of whole cycles in the last window that signal spends above level."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    rises = rises[rises >= time[-1] - window]
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasureError("a cycle without exactly one falling edge")
        high += fall[0] - start
    return high / (rises[-1] - rises[0])


def settling_time(edges, start, window, tolerance=0.01):
    """Time from start to the end of the last period outside tolerance of the final one."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > start]
    if edges.size < 4:
        raise MeasureError("fewer than four edges after the start")
    final = final_period(edges, window)
    periods = np.diff(edges)
    outside = np.where(np.abs(periods / final - 1.0) > tolerance)[0]
    if outside.size == 0:
        return edges[1] - start
    worst = outside[-1]
    if edges[worst + 1] >= edges[-1] - window:
        raise MeasureError("the last window is not yet within tolerance")
    return edges[worst + 1] - start


def level_settling_time(time, signal, start, tolerance=0.01):
    """Time from start until signal stays within tolerance of its last value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    final = signal[-1]
    if final == 0:
        raise MeasureError("a final value of zero has no relative tolerance")
    outside = np.where(np.abs(signal / final - 1.0) > tolerance)[0]
    if outside.size == 0:
        return max(time[0] - start, 0.0)
    if outside[-1] == time.size - 1:
        raise MeasureError("the signal is not yet within tolerance at the end")
    return max(time[outside[-1] + 1] - start, 0.0)


def cycle_average(time, signal, edges, count):
    """Mean of signal over the last count whole cycles between edges."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < count + 1:
        raise MeasureError(f"fewer than {count + 1} edges")
    start, stop = edges[-count - 1], edges[-1]
    # integrate on the simulator's own points: a grid locked to the edges lands on the
    # current spike of every edge and read the macro's supply current 33 uA high
    inside = time[(time > start) & (time < stop)]
    grid = np.concatenate([[start], inside, [stop]])
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def drift(time, signal, window):
    """Mean of signal over the second half of the last window less its mean over the first half.

    Ripple that repeats within each half cancels, and a steady ramp of slope s
    gives s * window / 2.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("a waveform needs two or more points of time and value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal holds a value that is not finite")
    if not 0 < window < time[-1] - time[0]:
        raise MeasureError(f"a window of {window:g} s does not fit in the run")
    start, middle, stop = time[-1] - window, time[-1] - window / 2, time[-1]
    halves = []
    for low, high in ((start, middle), (middle, stop)):
        inside = time[(time > low) & (time < high)]
        grid = np.concatenate([[low], inside, [high]])
        halves.append(np.trapezoid(np.interp(grid, time, signal), grid) / (high - low))
    return float(halves[1] - halves[0])


def frequency_creep(edges, window):
    """Mean frequency over the second half of the last window against the first half, less one.

    A clock still speeding up gives a positive creep, one slowing down a negative one.
    """
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    if edges.size < 2 or not 0 < window <= edges[-1] - edges[0]:
        raise MeasureError(f"a window of {window:g} s does not fit in the edges")
    stop = edges[-1]
    middle = stop - window / 2
    halves = (edges[(edges >= stop - window) & (edges <= middle)], edges[edges >= middle])
    for half in halves:
        if half.size < 3:
            raise MeasureError(f"fewer than three edges in half of a {window:g} s window")
    first, second = ((half.size - 1) / (half[-1] - half[0]) for half in halves)
    return float(second / first - 1.0)


def tuning_nonlinearity(control, freq, low=16e6, high=48e6, full_scale=32e6, samples=4001):
    """Largest deviation from the least-squares line over the whole span from low to high.

    The curve is linear between the points, its ends are where it crosses low and
    high, and the line is fitted to the curve itself (uniform in control), so that
    the figure does not depend on where the points fall.
    """
    control = np.asarray(control, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if control.size != freq.size or control.size < 3:
        raise MeasureError("tuning needs three or more points of control and frequency")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(freq))):
        raise MeasureError("a tuning point is not finite")
    if np.any(np.diff(control) <= 0):
        raise MeasureError("the control voltages must rise from point to point")
    if freq.min() > low or freq.max() < high:
        raise MeasureError(
            f"the sweep covers {freq.min() / 1e6:.2f} to {freq.max() / 1e6:.2f} MHz, "
            f"not {low / 1e6:g} to {high / 1e6:g} MHz")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency does not rise at every step of the sweep")

    start = np.interp(low, freq, control)
    stop = np.interp(high, freq, control)
    knots = control[(control > start) & (control < stop)]
    grid = np.union1d(np.linspace(start, stop, samples), knots)
    curve = np.interp(grid, control, freq)

    # least squares on a uniform grid, which stands for the integral over the span
    uniform = np.linspace(start, stop, samples)
    slope, offset = np.polyfit(uniform, np.interp(uniform, control, freq), 1)
    deviation = curve - (slope * grid + offset)
    return 100.0 * np.max(np.abs(deviation)) / full_scale


def density_at(freq, density, target):
    """A noise density at one frequency, interpolated on log scales."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.size != density.size:
        raise MeasureError("a noise spectrum needs two or more frequencies")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("the frequencies of a noise spectrum must rise from above zero")
    if np.any(density <= 0):
        raise MeasureError("a noise density must be positive")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(np.log(target), np.log(freq), np.log(density))))


def double_injection(drive, gate, probe, injected):
    """Loop gain at a break from one voltage and one current injection (Middlebrook; Tian et al.).

    A series voltage source joins the driving net to the broken gate, and a
    current source feeds the gate.  With the voltage injection on, drive and
    gate are the two nets' voltages; with the current injection (injected
    amperes into the gate) on instead, probe is the current from the driving
    net through the series source into the gate.
        Tv = -drive / gate
        Ti = (current into the driving side) / (current into the gate side)
           = -probe / (probe + injected)
        T  = (Tv Ti - 1) / (Tv + Ti + 2)
    T is the loop gain with the gate left on its driving net, positive at DC
    for negative feedback.
    """
    drive, gate, probe = (np.asarray(value, dtype=complex) for value in (drive, gate, probe))
    if not drive.size or drive.shape != gate.shape or drive.shape != probe.shape:
        raise MeasureError("the injections need equal, non-empty vectors")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(gate)) and np.all(np.isfinite(probe))):
        raise MeasureError("an injection's value is not finite")
    if np.any(gate == 0) or np.any(probe + injected == 0):
        raise MeasureError("an injection leaves the gate side without signal")
    voltage_ratio = -drive / gate
    current_ratio = -probe / (probe + injected)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, loop):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through 1."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 2 or freq.size != loop.size:
        raise MeasureError("a loop gain needs two or more frequencies")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.where(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to one")
    k = below[0]
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) > math.pi / 4:
        raise MeasureError("the loop gain is not positive at the lowest frequency")
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # a phase that has risen above zero (a second path, a pole in the right half-plane) or fallen
    # past -360 degrees before the gain reaches one gives no margin to read
    if not -2 * math.pi < crossing <= 0.0:
        raise MeasureError(f"the loop's phase is {math.degrees(crossing):.1f} degrees at its crossing, "
                           "outside -360 to 0, where no phase margin reads")
    return 180.0 + math.degrees(crossing), freq[k - 1] * (freq[k] / freq[k - 1]) ** share


def cycle_minimum(time, signal, edges, count):
    """Mean of the minima of signal in each of the last count whole cycles between edges."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("a waveform needs two or more points of time and value")
    if not (np.all(np.isfinite(signal)) and np.all(np.isfinite(edges))):
        raise MeasureError("a waveform or edge that is not finite")
    if count < 1 or edges.size < count + 1:
        raise MeasureError(f"fewer than {count + 1} edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges do not increase")
    minima = []
    for start, stop in zip(edges[-count - 1:-1], edges[-count:]):
        inside = signal[(time >= start) & (time <= stop)]
        if inside.size == 0:
            raise MeasureError("a cycle without a sample")
        minima.append(inside.min())
    return float(np.mean(minima))
