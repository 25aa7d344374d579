from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from measure import checks
from measure.errors import MeasureError


class Worst(NamedTuple):
    key: object
    level: float
    error: float


def mean_between(time, value, start, stop):
    """Time-weighted mean of the value from start to stop."""
    times, values = _window(time, value, start, stop)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (times[-1] - times[0]))


def settled_before(time, value, event, span):
    """Mean of the value over the span that ends at the event."""
    span = checks.number("span", span)
    if span <= 0:
        raise MeasureError(f"span must be positive, is {span:.6g}")
    return mean_between(time, value, checks.number("event", event) - span, event)


def undershoot(time, value, step_time, stop, before):
    """How far the value dips below `before` between step_time and stop, 0 if never."""
    before = checks.number("before", before)
    _, values = _window(time, value, step_time, stop)
    return max(0.0, before - float(np.min(values)))


def overshoot(time, value, release_time, stop, before):
    """How far the value rises above `before` between release_time and stop, 0 if never."""
    before = checks.number("before", before)
    _, values = _window(time, value, release_time, stop)
    return max(0.0, float(np.max(values)) - before)


def settle_distance(time, value, start, stop, level):
    """Largest distance of the value from level between start and stop."""
    level = checks.number("level", level)
    _, values = _window(time, value, start, stop)
    return float(np.max(np.abs(values - level)))


def reversals(time, value, start, stop, threshold):
    """Turning points between start and stop after which the value moves back by more than threshold.

    The first move of more than threshold only sets the direction, and ripple
    smaller than threshold counts nothing.
    """
    threshold = checks.number("threshold", threshold)
    if threshold <= 0:
        raise MeasureError(f"threshold must be positive, is {threshold:.6g}")
    _, values = _window(time, value, start, stop)

    count, direction = 0, 0
    high = low = float(values[0])
    for point in values[1:].tolist():
        high, low = max(high, point), min(low, point)
        if direction >= 0 and high - point > threshold:
            count += direction > 0
            direction, low = -1, point
        elif direction <= 0 and point - low > threshold:
            count += direction < 0
            direction, high = 1, point
    return int(count)


def largest_fall(time, value, level, stop):
    """Deepest fall below the running peak, from the first time the value reaches level until stop."""
    level = checks.number("level", level)
    time, value = _waveform(time, value)
    stop = checks.point("stop", stop, "time", time)
    reached = np.flatnonzero(value >= level)
    if not reached.size or time[reached[0]] >= stop:
        raise MeasureError(f"value never reaches {level:.6g} before {stop:.6g}")
    times, values = _window(time, value, time[reached[0]], stop)
    return float(np.max(np.maximum.accumulate(values) - values))


def time_to_stay_above(time, value, level, start):
    """Time from start until the value stays at or above level to the end of the data.

    The result is 0 when the value never falls below the level after start.
    """
    level = checks.number("level", level)
    time, value = _waveform(time, value)
    if value[-1] < level:
        raise MeasureError(
            f"value ends at {value[-1]:.6g}, below the level {level:.6g}, "
            f"so it never stays above it")
    times, values = _window(time, value, start, time[-1])

    below = np.flatnonzero(values < level)
    if not below.size:
        return 0.0
    k = below[-1]
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - times[0])


def worst_error(levels, target):
    """The settled level farthest from target, as (key, level, |level - target|).

    Levels are a mapping of names to values or a sequence, whose keys are
    then the indices.
    """
    target = checks.number("target", target)
    items = list(levels.items()) if isinstance(levels, Mapping) else list(enumerate(levels))
    if not items:
        raise MeasureError("no levels given")
    items = [(key, checks.number(f"level {key!r}", level)) for key, level in items]
    key, level = max(items, key=lambda item: abs(item[1] - target))
    return Worst(key, level, abs(level - target))


def _waveform(time, value):
    time = checks.axis("time", time)
    value = checks.trace("value", value, time.size, real=True)
    return time, value


def _window(time, value, start, stop):
    time, value = _waveform(time, value)
    start = checks.point("start", start, "time", time)
    stop = checks.point("stop", stop, "time", time)
    if not start < stop:
        raise MeasureError(f"window is empty or reversed: start {start:.6g}, stop {stop:.6g}")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    return times, values

