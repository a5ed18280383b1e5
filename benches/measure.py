"""Lane waveform measurements"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class Alignment:
    lag: int
    errors: int
    bits: int
    inverted: bool


@dataclass(frozen=True)
class Eye:
    height: float
    width_ui: float
    phase: int
    first_open: int
    last_open: int
    heights: tuple
    left_edge: float = 0.0
    right_edge: float = 0.0


@dataclass(frozen=True)
class PhaseEye:
    eye: Eye
    lag: int
    errors: int
    bits: int
    inverted: bool
    lags: tuple


@dataclass(frozen=True)
class Drift:
    first: float
    last: float
    fraction: float


@dataclass(frozen=True)
class Margins:
    setup: float
    hold: float
    setup_edge: float
    hold_edge: float
    edges: int


def _time_axis(t, what="time"):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError(f"{what} needs at least two points in one dimension, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise ValueError(f"{what} holds a value that is not finite")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{what} does not increase at point {index} ({t[index - 1]:.6e} then {t[index]:.6e})")
    return t


def _waveform(t, v, what="waveform"):
    t = _time_axis(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"{what} has shape {v.shape} but time has {t.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{what} holds a value that is not finite")
    return t, v


def _bit_array(bits, what):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what} must be a non-empty sequence of bits, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return array.astype(np.int8)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Return time and a dict of the named vectors from a wr_singlescale, wr_vecnames file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")

    # Read the header of vector names
    numbered = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise ValueError(f"{path} is empty")
    names_found = numbered[0][1]
    header = [name.lower() for name in names_found]
    if _is_number(header[0]):
        raise ValueError(f"{path} has no header line (write it with 'set wr_vecnames')")
    if header[0] != "time":
        raise ValueError(f"{path} starts with '{names_found[0]}', not a time column "
                         "(write it from a transient with 'set wr_singlescale')")

    # Map the requested names onto columns
    if isinstance(names, str):
        names = [names]
    columns = {}
    for name in names:
        matches = [index for index, column in enumerate(header) if column == name.lower()]
        if not matches:
            raise ValueError(f"{path} has no vector '{name}' (it has {', '.join(names_found[1:])})")
        if len(matches) > 1:
            raise ValueError(f"{path} has more than one vector named '{name}'")
        columns[name] = matches[0]

    # Parse every row
    rows = numbered[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, at least two are needed")
    for number, fields in rows:
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} columns, the header has {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            if not all(_is_number(field) for field in fields):
                raise ValueError(f"{path} line {number} is not numeric: {' '.join(fields)}") from None
        raise
    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        raise ValueError(f"{path} line {rows[int(np.argmin(finite))][0]} holds a value that is not finite")

    time = _time_axis(data[:, 0], f"time in {path}")
    return time, {name: data[:, column].copy() for name, column in columns.items()}


def resample(t, v, t_grid):
    """Interpolate v linearly onto t_grid, which must lie inside t."""
    t, v = _waveform(t, v)
    grid = np.asarray(t_grid, dtype=float)
    if grid.size == 0 or not np.all(np.isfinite(grid)):
        raise ValueError("the sample grid is empty or not finite")
    if grid.min() < t[0] or grid.max() > t[-1]:
        raise ValueError(f"the sample grid ({grid.min():.6e} to {grid.max():.6e}) "
                         f"leaves the waveform ({t[0]:.6e} to {t[-1]:.6e})")
    return np.interp(grid, t, v)


def sample_phases(t, v, ui, t_first, count, phases):
    """Sample count UIs from t_first at phases evenly spaced phases, one row a UI."""
    if ui <= 0 or count < 1 or phases < 1:
        raise ValueError(f"ui, count and phases must be positive (got {ui}, {count}, {phases})")
    offsets = np.arange(count)[:, None] + np.arange(phases)[None, :] / phases
    return resample(t, v, t_first + offsets * ui)


def align_bits(sent, received, min_bits=127):
    """Find the lag at which received[i] best matches sent[i + lag].

    Every received bit is compared. An inverted match is returned with inverted
    set, and the caller must count it as a failure.
    """
    sent = _bit_array(sent, "sent")
    received = _bit_array(received, "received")
    if min_bits < 1:
        raise ValueError(f"min_bits must be positive, got {min_bits}")
    if received.size < min_bits:
        raise ValueError(f"only {received.size} received bits, at least {min_bits} must be compared")
    if sent.size < received.size:
        raise ValueError(f"{sent.size} sent bits cannot cover {received.size} received bits")
    if np.all(sent == sent[0]):
        raise ValueError("the sent bits never change, so no lag can be found")

    # Count errors at every lag
    # Lags stop where the received window would run past the end of sent. A window
    # that shrank with the lag could drop its errored bits and win.
    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)
    errors = np.count_nonzero(windows != received, axis=1)
    inverted_errors = received.size - errors

    # Take the first lag with the fewest errors, true polarity first on a tie
    best_true = int(np.argmin(errors))
    best_inverted = int(np.argmin(inverted_errors))
    if inverted_errors[best_inverted] < errors[best_true]:
        return Alignment(best_inverted, int(inverted_errors[best_inverted]), int(received.size), True)
    return Alignment(best_true, int(errors[best_true]), int(received.size), False)


def _inner_height(values, bits):
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        return -np.inf
    return float(ones.min() - zeros.max())


def _profile(samples, bits, phase):
    """Inner heights from one UI before phase to one UI after it, against one alignment.

    samples holds a guard row before and after the rows that bits describe, so a
    phase past either end of the UI is read on the neighbouring row's samples
    against this row's bit. Wrapping inside one row would pair samples with the
    wrong bit.
    """
    phases = samples.shape[1]
    count = bits.size
    heights = []
    for k in range(phase - phases, phase + phases + 1):
        shift, column = divmod(k, phases)
        heights.append(_inner_height(samples[1 + shift:1 + shift + count, column], bits))
    return np.array(heights)


def _edges(profile, phases):
    """Interpolated zero crossings of the height profile either side of its centre."""
    centre = phases
    if profile[centre] <= 0:
        return float(centre), float(centre), centre, centre
    right = centre
    while right < 2 * phases and profile[right + 1] > 0:
        right += 1
    left = centre
    while left > 0 and profile[left - 1] > 0:
        left -= 1
    if right - left >= phases:
        return float(left), float(left + phases), left, left + phases - 1

    # Interpolate each edge between the last open phase and the first closed one
    def cross(inside, outside):
        high, low = profile[inside], profile[outside]
        if not np.isfinite(low):
            return float(inside)
        return inside + (outside - inside) * high / (high - low)

    return cross(left, left - 1), cross(right, right + 1), left, right


def _guarded(samples, bits):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] != bits.size + 2:
        raise ValueError(f"samples of shape {samples.shape} do not hold {bits.size} rows "
                         "and a guard row either side")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a value that is not finite")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("the bits need both ones and zeros to open an eye")
    return samples


def eye_metrics(samples, bits):
    """Inner eye height and width of samples against each row's bit.

    samples has one guard row before and one after the rows that bits describe
    (count + 2 rows, one column a phase). A 1 is expected above a 0. The width
    runs between the interpolated zero crossings of the inner height either side
    of the best phase, and can run across the UI boundary.
    """
    bits = _bit_array(bits, "bits")
    samples = _guarded(samples, bits)
    phases = samples.shape[1]
    heights = np.array([_inner_height(samples[1:-1, p], bits) for p in range(phases)])
    best = int(np.argmax(heights))
    return _eye_at(samples, bits, best, heights)


def _eye_at(samples, bits, best, heights):
    phases = samples.shape[1]
    profile = _profile(samples, bits, best)
    left, right, first, last = _edges(profile, phases)
    width = min(right - left, phases) / phases
    return Eye(float(heights[best]), width, best, first - phases + best, last - phases + best,
               tuple(float(h) for h in heights), (left - phases + best) / phases,
               (right - phases + best) / phases)


def phase_eye(samples, sent, min_bits=32):
    """Align every phase on its own with the sent bits and measure the eye at its centre.

    samples has count + 2 rows: a guard UI before and after the count compared UIs.
    Each phase takes the lag with the fewest errors at that phase. The decision
    phase has the fewest errors and, among those, the largest inner height against
    its own alignment. The width is measured against that alignment.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 3:
        raise ValueError(f"samples of shape {samples.shape} hold no compared rows")
    count = samples.shape[0] - 2
    sent = _bit_array(sent, "sent")
    phases = samples.shape[1]

    # Align and score each phase
    alignments, heights = [], []
    for p in range(phases):
        decided = (samples[1:-1, p] > 0).astype(np.int8)
        alignment = align_bits(sent, decided, min_bits)
        expected = sent[alignment.lag:alignment.lag + count]
        sign = -1 if alignment.inverted else 1
        alignments.append(alignment)
        heights.append(_inner_height(sign * samples[1:-1, p], expected))
    heights = np.array(heights)
    best = max(range(phases), key=lambda p: (-alignments[p].errors, heights[p]))
    chosen = alignments[best]

    # Measure the eye around the decision phase
    expected = sent[chosen.lag:chosen.lag + count]
    sign = -1 if chosen.inverted else 1
    eye = _eye_at(_guarded(sign * samples, expected), expected, best, heights)
    return PhaseEye(eye, chosen.lag, chosen.errors, count, chosen.inverted,
                    tuple(a.lag for a in alignments))


def supply_drift(t, current, t_start, t_stop):
    """Mean current of the first and last quarters of a window, and their difference."""
    t, current = _waveform(t, current, "supply current")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} is not inside the data "
                         f"({t[0]:.6e} to {t[-1]:.6e})")
    quarter = (t_stop - t_start) / 4

    # Average each quarter with its ends interpolated
    def mean(start, stop):
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(times, t, current)
        return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))

    first, last = mean(t_start, t_start + quarter), mean(t_stop - quarter, t_stop)
    if first <= 0:
        raise ValueError(f"the first quarter draws {first:.3e} A; pass the current drawn")
    return Drift(first, last, abs(last - first) / first)


def prbs_violations(bits, degree=7, tap=6):
    """Indices of bits that break b[n] = b[n - tap] ^ b[n - degree]."""
    bits = _bit_array(bits, "bits")
    if bits.size <= degree:
        raise ValueError(f"{bits.size} bits cannot be checked against a degree-{degree} recurrence")
    predicted = bits[degree - tap:bits.size - tap] ^ bits[:bits.size - degree]
    return np.flatnonzero(bits[degree:] != predicted) + degree


def energy_per_bit(t, current, vdd, t_start, t_stop, bits):
    """Supply energy per bit in joules.

    current is the current drawn from the supply. ngspice gives i(V) positive into
    the + node, so pass -i(V) for a supply source with + on the rail.
    """
    t, current = _waveform(t, current, "supply current")
    if bits <= 0:
        raise ValueError(f"bits must be positive, got {bits}")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} is not inside the data "
                         f"({t[0]:.6e} to {t[-1]:.6e})")

    # Integrate over the window, with its ends interpolated
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)
    charge = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))

    # Refuse a net charge back into the supply, which means i(V) came in unnegated
    if charge < 0:
        raise ValueError(f"the supply took back {-charge:.3e} C over the window. "
                         "Pass the current drawn, which is -i(V) in ngspice")
    return vdd * charge / bits


def crossing_times(t, v, level, direction="both"):
    """Linearly interpolated times at which v crosses level."""
    if direction not in ("rising", "falling", "both"):
        raise ValueError(f"direction must be rising, falling or both, not {direction!r}")
    t, v = _waveform(t, v)
    offset = v - level

    # Carry the last sign across samples that sit on the level
    signs = np.sign(offset)
    nonzero = np.flatnonzero(signs)
    if nonzero.size == 0:
        return np.array([])
    last = np.maximum.accumulate(np.where(signs != 0, np.arange(signs.size), nonzero[0]))
    carried = signs[last]

    # Interpolate each change of sign
    change = np.flatnonzero(carried[1:] != carried[:-1])
    if direction == "rising":
        change = change[carried[change + 1] > 0]
    elif direction == "falling":
        change = change[carried[change + 1] < 0]
    before, after = offset[change], offset[change + 1]
    return t[change] - before / (after - before) * (t[change + 1] - t[change])


def setup_hold(clock_edges, data_edges):
    """Worst setup and hold of the clock edges that have data edges on both sides."""
    clock = np.asarray(clock_edges, dtype=float)
    data = np.asarray(data_edges, dtype=float)
    if clock.ndim != 1 or data.ndim != 1 or clock.size == 0 or data.size == 0:
        raise ValueError("clock and data edges must be non-empty lists of times")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(data))):
        raise ValueError("an edge time is not finite")
    if np.any(np.diff(clock) <= 0):
        raise ValueError("clock edges must increase")
    if np.any(np.diff(data) < 0):
        raise ValueError("data edges must be sorted")

    # Pair each clock edge with the data edges on either side
    # A data edge exactly on the clock edge counts as setup, which gives a margin of zero.
    after_index = np.searchsorted(data, clock, side="right")
    usable = (after_index > 0) & (after_index < data.size)
    if not np.any(usable):
        raise ValueError("no clock edge has data transitions both before and after it")
    edges = clock[usable]
    setups = edges - data[after_index[usable] - 1]
    holds = data[after_index[usable]] - edges

    # Pick the worst of each
    worst_setup = int(np.argmin(setups))
    worst_hold = int(np.argmin(holds))
    return Margins(float(setups[worst_setup]), float(holds[worst_hold]),
                   float(edges[worst_setup]), float(edges[worst_hold]), int(edges.size))


def word_launches(clock_edges, data_edges):
    """Time that each word leaves, one typical launch delay after the clock edge before it.

    The delay is the median over the words of their median data edge. A word equal to the
    one before it has no data edge and takes the same delay.
    """
    clock = np.asarray(clock_edges, dtype=float)
    data = np.sort(np.asarray(data_edges, dtype=float))
    if clock.ndim != 1 or clock.size < 2 or np.any(np.diff(clock) <= 0):
        raise ValueError("clock edges must be at least two increasing times")
    delays = []
    for start, stop in zip(clock[:-1], clock[1:]):
        inside = data[(data > start) & (data < stop)]
        if inside.size:
            delays.append(float(np.median(inside)) - start)
    if not delays:
        raise ValueError(f"no data edge between the clock edges from {clock[0]:.6e} to {clock[-1]:.6e}")
    return clock[:-1] + float(np.median(delays))


def word_latency(clock_edges, data_edges, bits, t, v, ui, share=0.9):
    """Delay from each word's launch to the zero crossing of v at the start of each of its bits.

    clock_edges[k] and clock_edges[k + 1] bracket the launch of word k, which holds bits
    k * width to (k + 1) * width - 1, the first of them sent first.
    """
    bits = _bit_array(bits, "bits")
    launches = word_launches(clock_edges, data_edges)
    if bits.size % launches.size:
        raise ValueError(f"{bits.size} bits do not split into {launches.size} words")
    width = bits.size // launches.size
    starts = np.repeat(launches, width) + np.tile(np.arange(width), launches.size) * ui

    # Pair every crossing with every bit edge of its direction
    delays, owners = [], []
    for direction, level in (("rising", 1), ("falling", 0)):
        crossings = crossing_times(t, v, 0.0, direction)
        edges = np.flatnonzero((bits[1:] != bits[:-1]) & (bits[1:] == level)) + 1
        if crossings.size == 0 or edges.size == 0:
            continue
        pairs = crossings[:, None] - starts[edges][None, :]
        delays.append(pairs[pairs > 0])
        owners.append(np.broadcast_to(crossings[:, None], pairs.shape)[pairs > 0])
    if not delays:
        raise ValueError("v does not cross zero at any bit edge")
    delays, owners = np.concatenate(delays), np.concatenate(owners)

    # Take the delay that the most crossings share
    ordered = np.sort(delays)
    counts = np.searchsorted(ordered, ordered + ui / 4) - np.searchsorted(ordered, ordered - ui / 4)
    best = ordered[int(np.argmax(counts))]
    matched = np.abs(delays - best) < ui / 4
    delay = float(np.mean(delays[matched]))

    # Every crossing inside the span of the bits must sit at that delay
    span = (owners > starts[0] + delay - ui / 2) & (owners < starts[-1] + delay + ui / 2)
    inside = np.unique(owners[span])
    if inside.size < 8:
        raise ValueError(f"only {inside.size} crossings of v fall within the bits' span")
    if np.unique(owners[matched & span]).size < share * inside.size:
        raise ValueError(f"only {np.unique(owners[matched & span]).size} of {inside.size} crossings sit at "
                         f"one delay from their bits, so v does not carry the bits")
    return delay
