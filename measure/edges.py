import numpy as np

from . import MeasurementError


def transitions(time, values, low, high):
    """Rises and falls of a logic waveform, with a dead band between low and high.

    A rise is counted when the signal passes high after last being below low,
    and a fall the other way round, so ringing inside the band counts once.
    Each event is (time, +1 or -1), timed where the signal crosses the band's middle.
    """
    if not low < high:
        raise MeasurementError(f"dead band {low:g} to {high:g} is empty")
    middle = (low + high) / 2
    state = None
    events = []
    for index, value in enumerate(values):
        if value <= low:
            new = 0
        elif value >= high:
            new = 1
        else:
            continue
        if state is not None and new != state:
            events.append((_middle_crossing(time, values, index, middle), 1 if new else -1))
        state = new
    return events


def _middle_crossing(time, values, index, middle):
    for back in range(index, 0, -1):
        before, after = values[back - 1], values[back]
        if (before - middle) * (after - middle) <= 0 and before != after:
            share = (middle - before) / (after - before)
            return time[back - 1] + share * (time[back] - time[back - 1])
    return time[index]


def count(events, direction, start=-np.inf, stop=np.inf):
    return sum(1 for when, sense in events if sense == direction and start <= when < stop)


def first(events, direction, start=-np.inf, stop=np.inf):
    for when, sense in events:
        if sense == direction and start <= when < stop:
            return when
    raise MeasurementError(f"no {'rise' if direction > 0 else 'fall'} between {start:g} and {stop:g} s")
