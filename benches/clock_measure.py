"""Clock path measurements"""

import numpy as np

from benches import measure


class ClockError(ValueError):
    pass


def edges(t, v, level):
    """Crossings of level in time order, each as (time, +1 rising or -1 falling)."""
    rising = measure.crossing_times(t, v, level, "rising")
    falling = measure.crossing_times(t, v, level, "falling")
    merged = sorted([(time, 1) for time in rising] + [(time, -1) for time in falling])
    return merged


def edge_moves(reference, displaced, shifted_at, direction, shift, count=3):
    """Moves of the output edges that a shift of one input edge at shifted_at causes.

    reference and displaced are the output's edges of the two runs, from edges(). The first
    output edge of the input edge's direction after shifted_at that moves by more than a quarter
    of the shift is the same edge. Returns the moves of it and of the count - 1 edges after it,
    the largest move of the edges before shifted_at (the noise floor) and the same edge's index."""
    if len(reference) != len(displaced):
        raise ClockError(f"the runs have {len(reference)} and {len(displaced)} output edges, "
                         "so their edges cannot be paired")
    for index, (first, second) in enumerate(zip(reference, displaced)):
        if first[1] != second[1]:
            raise ClockError(f"output edge {index} rises in one run and falls in the other")
    if direction not in (1, -1):
        raise ClockError(f"direction must be 1 or -1, not {direction!r}")
    if not shift > 0:
        raise ClockError(f"the input shift must be positive, not {shift!r}")

    moves = [second[0] - first[0] for first, second in zip(reference, displaced)]
    before = [abs(move) for (time, _), move in zip(reference, moves) if time < shifted_at]
    if not before:
        raise ClockError("no output edge precedes the shifted input edge, so the noise floor is unknown")

    # Find the same edge
    same = None
    for index, ((time, sense), move) in enumerate(zip(reference, moves)):
        if time > shifted_at and sense == direction and abs(move) > shift / 4:
            same = index
            break
    if same is None:
        raise ClockError("no output edge after the shifted input edge moved by a quarter of the shift")
    if same + count > len(moves):
        raise ClockError(f"the run ends {len(moves) - same - 1} edges after the same edge, "
                         f"{count - 1} are needed")
    return moves[same:same + count], max(before), same


def period_mismatch(clock_edges, start, periods):
    """High time minus low time, averaged over the given number of whole periods from the
    first rising edge at or after start."""
    if periods < 1:
        raise ClockError("at least one period is needed")
    index = next((i for i, (time, sense) in enumerate(clock_edges) if time >= start and sense == 1), None)
    if index is None:
        raise ClockError(f"the clock has no rising edge after {start:.4g} s")
    window = clock_edges[index:index + 2 * periods + 1]
    if len(window) < 2 * periods + 1:
        raise ClockError(f"the clock has {len(window) // 2} whole periods after {start:.4g} s, "
                         f"{periods} are needed")
    senses = [sense for _, sense in window]
    if senses != [1, -1] * periods + [1]:
        raise ClockError("the clock's edges do not alternate")
    total = 0.0
    for period in range(periods):
        rise, fall, next_rise = (window[2 * period + k][0] for k in range(3))
        total += (fall - rise) - (next_rise - fall)
    return total / periods


def duty_gain(output_reference, output_changed, input_reference, input_changed):
    """Change of the output's high-minus-low time over that of the input."""
    change = input_changed - input_reference
    if abs(change) < 0.5e-12:
        raise ClockError(f"the input's high-minus-low time changed by {change * 1e12:.3f} ps, "
                         "too little to divide by")
    return (output_changed - output_reference) / change


def rail_share(t, v, vdd, start, stop):
    """Lowest share of the rail that v reaches in its half periods between start and stop.

    A high half period runs from a rising crossing of vdd/2 to the next falling one, and its
    share is the peak over vdd. A low half period's share is one minus its trough over vdd.
    Only half periods wholly inside the window count, and at least two of each kind are needed."""
    if not vdd > 0:
        raise ClockError(f"vdd must be positive, not {vdd!r}")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4:
        raise ClockError(f"fewer than four samples lie between {start:.4g} and {stop:.4g} s")
    t, v = t[inside], v[inside]
    crossings = edges(t, v, vdd / 2)
    highs, lows = [], []
    for (begin, sense), (end, _) in zip(crossings, crossings[1:]):
        part = v[(t >= begin) & (t <= end)]
        if part.size == 0:
            continue
        if sense == 1:
            highs.append(part.max() / vdd)
        else:
            lows.append(1 - part.min() / vdd)
    if len(highs) < 2 or len(lows) < 2:
        raise ClockError(f"the node has {len(highs)} high and {len(lows)} low half periods in the window, "
                         "at least two of each are needed")
    return min(min(highs), min(lows))


def lowest(values):
    """The name and value of the lowest entry of a dict."""
    if not values:
        raise ClockError("no values to choose from")
    name = min(values, key=lambda key: values[key])
    return name, values[name]
