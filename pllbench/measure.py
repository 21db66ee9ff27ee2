"""Edge times, frequency, settling and averages from transient waveforms."""
import math
import resource
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or table that can't give the figure asked for."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        rows = stream.read()
    if not header or not rows.strip():
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.loadtxt(rows.splitlines(), ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.size == 0:
        raise MeasureError(f"{path} holds no data")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under a header of {len(header)}")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return {name: columns[name.lower()] for name in names}


def crossings(time, voltage, level, rising=True):
    """Times at which the voltage crosses the level, linearly interpolated between samples."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more samples of time and voltage")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    below = voltage < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start, stop):
    """Mean frequency of the edges that fall in [start, stop], from the first to the last of them."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} edges between {start:.4g} s and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ppm(value, target):
    """Distance of value from target in parts per million, always positive."""
    if not target:
        raise MeasureError("the target is zero")
    return abs(value / target - 1) * 1e6


def window_frequencies(edges, window):
    """Frequency at each edge from a least-squares line through the edges of the window before it (nan until a
    whole window has passed), so that the modulator's wander of the edges averages out."""
    edges = np.asarray(edges, float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise MeasureError("a frequency track needs three or more increasing edge times")
    first = np.searchsorted(edges, edges - window)
    count = np.arange(1, edges.size + 1, dtype=float)
    time = edges - edges[0]
    sums = [np.concatenate(([0.0], np.cumsum(values))) for values in (np.ones_like(time), count, count * count,
                                                                          time, count * time)]
    end = np.arange(edges.size) + 1
    n, k, kk, t, kt = (total[end] - total[first] for total in sums)
    with np.errstate(divide="ignore", invalid="ignore"):
        period = (n * kt - k * t) / (n * kk - k * k)
        frequency = 1 / period
    frequency[(edges - edges[0] < window) | (n < 3)] = math.nan
    return frequency


def settle_time(edges, start, target, tolerance_ppm, window):
    """Time after start from which the frequency, averaged over the window before each edge, stays in tolerance.

    Returns nan when it never settles, and 0 when it is in tolerance from the first full window on."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= start]
    if edges.size < 3 or edges[-1] - edges[0] < 2 * window:
        raise MeasureError("too few edges after the start for a settling time")
    first = np.searchsorted(edges, edges - window)
    full = edges - edges[0] >= window
    count = np.arange(edges.size) - first
    span = edges - edges[first]
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.abs(count / span / target - 1) * 1e6
    return _settled(edges, start, full & ~(error <= tolerance_ppm))


def fitted_settle_time(edges, start, target, tolerance_ppm, window):
    """As settle_time, with the frequency of each window from a least-squares line through its edges, which
    holds against the modulator's wander where a first-to-last average does not."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= start]
    if edges.size < 3 or edges[-1] - edges[0] < 2 * window:
        raise MeasureError("too few edges after the start for a settling time")
    error = np.abs(window_frequencies(edges, window) / target - 1) * 1e6
    full = edges - edges[0] >= window
    return _settled(edges, start, full & ~(error <= tolerance_ppm))


def _settled(edges, start, outside):
    outside = np.nonzero(outside)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == edges.size - 1:
        return math.nan
    return edges[outside[-1] + 1] - start


def preset_time(time, voltage, target, tolerance, start):
    """Time after start from which the voltage stays within tolerance of target to the end of the record."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more samples of time and voltage")
    after = time >= start
    t, v = time[after], voltage[after]
    if t.size == 0:
        raise MeasureError("no samples after the start")
    outside = np.nonzero(np.abs(v - target) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        return math.nan
    # Interpolate the last crossing into the band
    i = outside[-1]
    edge = target + math.copysign(tolerance, v[i] - target)
    return t[i] + (edge - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) - start


def average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if stop <= start:
        raise MeasureError("the averaging window is empty")
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record does not span {start:.4g} s to {stop:.4g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def sample_at(time, value, instants):
    """The waveform's values at the given instants, linearly interpolated."""
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, np.asarray(value, float))


def fitted_frequency(edges, start, stop):
    """Frequency from the slope of a least-squares line through the edges in [start, stop] against their count.

    Every edge counts, so a deterministic wander of the edges (the modulator's, through the control voltage)
    averages out, where a first-to-last frequency would take the wander of two edges at full weight."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} edges between {start:.4g} s and {stop:.4g} s")
    if np.any(np.diff(inside) <= 0):
        raise MeasureError("edge times do not increase")
    count = np.arange(inside.size) - (inside.size - 1) / 2
    period = np.sum(count * (inside - inside.mean())) / np.sum(count * count)
    return 1 / period


def offset_ppm(value, target):
    """Signed distance of value from target in parts per million."""
    if not target:
        raise MeasureError("the target is zero")
    return (value / target - 1) * 1e6


def phase_errors(reference, feedback, start, count):
    """Feedback edge minus reference edge for the first count reference edges from start on, each paired with the
    nearest feedback edge. A pair further apart than a third of the reference period is refused."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    chosen = reference[reference >= start][:count]
    if chosen.size < count:
        raise MeasureError(f"only {chosen.size} reference edges after {start:.4g} s, {count} wanted")
    if feedback.size == 0 or reference.size < 2:
        raise MeasureError("no feedback edge or too few reference edges")
    period = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(feedback, chosen), 1, max(feedback.size - 1, 1))
    before, after = feedback[index - 1], feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(after - chosen) < np.abs(chosen - before), after, before)
    errors = nearest - chosen
    if np.any(np.abs(errors) > period / 3):
        worst = errors[np.argmax(np.abs(errors))]
        raise MeasureError(f"a feedback edge lies {worst * 1e12:.0f} ps from its reference edge")
    return errors


def edges_per_cycle(edges, boundaries):
    """Number of edges in each interval (boundaries[k], boundaries[k + 1]]."""
    boundaries = np.asarray(boundaries, float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise MeasureError("cycle boundaries must be two or more increasing times")
    return np.diff(np.searchsorted(np.asarray(edges, float), boundaries, side="right"))


def mismatches(seen, expected):
    """Positions at which two sequences of whole numbers differ; both must have the same length."""
    seen, expected = np.asarray(seen), np.asarray(expected)
    if seen.shape != expected.shape or seen.ndim != 1:
        raise MeasureError(f"sequences of {seen.size} and {expected.size} values can't be compared")
    return np.nonzero(seen != expected)[0]


def against_unstepped(runs):
    """Each stepped run less the run with no step, at the same instants.

    runs maps each reference phase step (s, positive when the reference leads, 0 for the run with no step) to a
    value or a sequence of values of that run. Returns the same map without the run with no step."""
    if 0.0 not in runs:
        raise MeasureError("no run without a step to judge the stepped runs against")
    still = np.asarray(runs[0.0], float)
    differences = {}
    for step, values in runs.items():
        if step == 0:
            continue
        values = np.asarray(values, float)
        if not math.isfinite(step) or values.shape != still.shape:
            raise MeasureError(f"can't set the run with a step of {step} s against the run with no step")
        if not (np.all(np.isfinite(values)) and np.all(np.isfinite(still))):
            raise MeasureError(f"step {step}: a value is not a number")
        differences[step] = values - still
    if not differences:
        raise MeasureError("no stepped run to judge")
    return differences


def wrong_sign_corrections(levels, floor):
    """Stepped runs whose control voltage, against the run with no step, moves the wrong way or less than floor.

    levels maps each reference phase step (s, 0 for the run with no step) to the control voltage of that run at
    the same instant (V). A leading reference gives up pulses, so the control voltage must rise."""
    wrong = 0
    for step, change in against_unstepped(levels).items():
        if change.ndim != 0:
            raise MeasureError(f"step {step}: one control voltage a run is needed")
        if math.copysign(1, step) * float(change) <= floor:
            wrong += 1
    return wrong


def model_error_pct(model, transistors):
    """Largest difference between model and transistors of the response to a phase step, cycle by cycle, as a
    share of the correction that the transistors made over the same cycles; worst over the steps.

    Both map each step (s, 0 for the run with no step) to the phase error of that run at each comparison from the
    step on (s). The response to a step is its run less the run with no step."""
    if not transistors or set(model) != set(transistors):
        raise MeasureError("model and transistors must cover the same steps")
    measured_responses = against_unstepped(transistors)
    modelled_responses = against_unstepped(model)
    worst = 0.0
    for step, measured in measured_responses.items():
        modelled = modelled_responses[step]
        if measured.shape != modelled.shape or measured.ndim != 1 or measured.size < 2:
            raise MeasureError(f"step {step}: {modelled.size} model cycles against {measured.size}")
        correction = abs(measured[0] - measured[-1])
        if correction < 1e-3 * abs(measured[0]) or correction == 0:
            raise MeasureError(f"step {step}: the transistors made no correction to compare against")
        worst = max(worst, float(np.max(np.abs(modelled - measured))) / correction * 100)
    return worst


def settling_model_error_pct(model, settling, cycles):
    """Largest difference between model and settling run of the phase error over the first cycles comparisons
    after the close, as a share of the settling run's starting step (its first phase error). Both give the phase
    error at each comparison from the close on (s), and each must reach cycles comparisons after the first."""
    model, settling = np.asarray(model, float), np.asarray(settling, float)
    if cycles < 1 or model.ndim != 1 or settling.ndim != 1 or min(model.size, settling.size) < cycles + 1:
        raise MeasureError(f"the settling comparison needs {cycles + 1} cycles, and has {model.size} from the model "
                           f"and {settling.size} from the settling run")
    model, settling = model[:cycles + 1], settling[:cycles + 1]
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(settling))):
        raise MeasureError("a phase error of the settling comparison is not a number")
    if settling[0] == 0:
        raise MeasureError("the settling run starts without a phase step")
    return float(np.max(np.abs(model - settling))) / abs(settling[0]) * 100


EVENT_FIELDS = {"reset": 2, "osc": 1, "div": 2, "clock": 3}


def read_events(path):
    """Events that the co-simulated logic logged: {kind: array of rows}, times in seconds.

    Lines are 'reset T MODULUS', 'osc T', 'div T LENGTH' and 'clock T RUN MODULUS', T in ps."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = {kind: [] for kind in EVENT_FIELDS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind not in EVENT_FIELDS or len(words) != EVENT_FIELDS[kind] + 1:
            raise MeasureError(f"{path}:{number}: unreadable event '{line}'")
        try:
            values = [float(words[1]) * 1e-12] + [int(word) for word in words[2:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable event '{line}'") from None
        if not math.isfinite(values[0]):
            raise MeasureError(f"{path}:{number}: unreadable event '{line}'")
        rows[kind].append(values)
    if not any(rows.values()):
        raise MeasureError(f"{path} holds no event")
    return {kind: np.array(found, float).reshape(-1, EVENT_FIELDS[kind]) for kind, found in rows.items()}


def children_cpu_seconds():
    """User and system time of the finished child processes (the simulators), in seconds."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
