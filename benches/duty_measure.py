"""Duty bench measurements and loop rules"""

import math
import re

import numpy as np

TOP_CODE = 127
NOMINAL_CODE = 64
SATURATION_STEPS = 8

DEVICE = re.compile(r"^(n\S*)\s+(.*)$", re.I)


class DutyError(RuntimeError):
    pass


# Netlist with per-instance mismatch

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DutyError(f"continuation line with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """Map each subcircuit name (lower case) to its ports and body lines."""
    subckts = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DutyError(f"subcircuit {words[1]} starts inside {current}")
            if len(words) < 2:
                raise DutyError(f"subcircuit without a name: {line}")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            defaults = [word for word in words[2:] if "=" in word]
            subckts[current] = {"ports": ports, "defaults": defaults, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise DutyError(f".ends outside a subcircuit: {line}")
            current = None
        elif current is not None:
            subckts[current]["body"].append(line)
    if current is not None:
        raise DutyError(f"subcircuit {current} has no .ends")
    return subckts


def _instance_target(line):
    # The subcircuit name is the last word before the first parameter
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise DutyError(f"instance without a subcircuit: {line}")
    return words[-1].lower()


def _device_size(line):
    fields = dict(word.split("=", 1) for word in line.split() if "=" in word)
    try:
        nfin = float(fields["nfin"])
        count = float(fields.get("m", "1"))
    except (KeyError, ValueError):
        raise DutyError(f"device without a numeric nfin and m: {line}") from None
    if nfin <= 0 or count <= 0:
        raise DutyError(f"device with a size of zero: {line}")
    return nfin, count


def _contains(name, subckts, cells, seen=()):
    if name in cells:
        return True
    if name not in subckts or name in seen:
        return False
    return any(_contains(_instance_target(line), subckts, cells, seen + (name,))
               for line in subckts[name]["body"] if line[0] in "xX")


def mismatch_netlist(top_lines, subckts, cells, sigma_fin, rng):
    """Give every instance of a mismatch cell its own copy with a threshold offset on each device.

    Returns the new top lines, the copied subcircuits as text and the list of offsets drawn.
    """
    cells = {cell.lower() for cell in cells}
    missing = [cell for cell in cells if cell not in subckts]
    if missing:
        raise DutyError("no subcircuit for " + ", ".join(sorted(missing)))
    copies = []
    drawn = []

    def expand(lines, path):
        result = []
        for line in lines:
            if not line.strip() or line.lstrip().startswith("*"):
                result.append(line)
            elif line[0] in "nN" and path.split("/")[-1].split("__")[0] in cells:
                nfin, count = _device_size(line)
                offset = float(rng.normal(0.0, sigma_fin / math.sqrt(nfin * count)))
                drawn.append((f"{path}.{line.split()[0]}", nfin * count, offset))
                result.append(f"{line} delvtrand={offset:.6e}")
            elif line[0] in "xX" and _contains(_instance_target(line), subckts, cells):
                target = _instance_target(line)
                name = f"{target}__{len(copies)}"
                copies.append(None)
                index = len(copies) - 1
                body = expand(subckts[target]["body"], f"{name}")
                header = " ".join([".subckt", name] + subckts[target]["ports"] + subckts[target]["defaults"])
                copies[index] = "\n".join([header] + body + [f".ends {name}"])
                words = line.split()
                position = max(i for i, word in enumerate(words) if "=" not in word)
                words[position] = name
                result.append(" ".join(words))
            else:
                result.append(line)
        return result

    top = expand(top_lines, "top")
    return top, "\n\n".join(copies), drawn


# UI widths from differential crossings

def _grid_offsets(crossings, ui, first_even):
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size == 0 or not np.all(np.isfinite(crossings)):
        raise DutyError("no usable crossings")
    if not ui > 0:
        raise DutyError(f"UI must be positive, got {ui}")
    index = np.rint((crossings - first_even) / ui).astype(int)
    offset = crossings - (first_even + index * ui)
    if np.max(np.abs(offset)) > 0.4 * ui:
        raise DutyError(f"a crossing sits {np.max(np.abs(offset)) / ui:.2f} UI from the grid")
    if np.unique(index).size != index.size:
        raise DutyError("two crossings sit on one bit boundary")
    return index, offset


def paired_mismatch(crossings, ui, first_even, period, first_index):
    """Mean even-UI width minus mean odd-UI width from a pattern of odd period sent twice.

    Boundaries j and j + period carry the same transition after the same bits, and one of
    them starts an even UI while the other starts an odd UI. Their difference therefore holds
    the UI mismatch alone, and rise/fall asymmetry and inter-symbol interference drop out.
    The window is boundaries first_index to first_index + 2 * period - 1.
    """
    if period < 3 or period % 2 == 0:
        raise DutyError(f"the pattern period must be odd, got {period}")
    index, offset = _grid_offsets(crossings, ui, first_even)
    at = dict(zip(index.tolist(), offset.tolist()))

    differences = []
    for j in range(first_index, first_index + period):
        if (j in at) != (j + period in at):
            raise DutyError(f"boundaries {j} and {j + period} do not both carry a transition, "
                            "so the pattern is not periodic there")
        if j in at:
            later = at[j + period] - at[j]
            differences.append(later if j % 2 == 0 else -later)
    if len(differences) < 4:
        raise DutyError(f"too few transitions in one period ({len(differences)})")

    # an even UI runs from an even-start boundary to the next odd-start one
    return 2.0 * float(np.mean(differences))


def pulse_width_distortion(crossings, rising, ui, first_even, period, first_index):
    """Mean falling-crossing offset minus mean rising-crossing offset over the paired window.

    Positive when ones last longer than zeros. Every transition appears at both parities in
    the window, so the UI mismatch does not enter.
    """
    rising = np.asarray(rising, dtype=bool)
    if rising.shape != np.shape(crossings):
        raise DutyError("one direction is needed for each crossing")
    index, offset = _grid_offsets(crossings, ui, first_even)
    inside = (index >= first_index) & (index < first_index + 2 * period)
    up = offset[inside & rising]
    down = offset[inside & ~rising]
    if up.size < 2 or down.size < 2:
        raise DutyError(f"too few crossings of each direction ({up.size} rising, {down.size} falling)")
    return float(np.mean(down)) - float(np.mean(up))


def grid_start(crossings, ui, reference):
    """First boundary at or after reference of the UI grid that the crossings sit on.

    The grid phase is the circular mean of the crossing times modulo one UI, so every segment
    of a run can be measured against one grid and keeps the same even and odd UIs.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 8 or not np.all(np.isfinite(crossings)):
        raise DutyError("too few usable crossings to place the UI grid")
    phase, concentration = _circular_mean(crossings - reference, ui)
    if concentration < 0.5:
        raise DutyError(f"the crossings do not sit on one UI grid (spread {1 - concentration:.2f})")
    return reference + phase


def _circular_mean(times, period):
    """Mean phase of times within one period, and the length of their mean unit vector."""
    vector = np.mean(np.exp(2j * np.pi * (times % period) / period))
    return (np.angle(vector) % (2 * np.pi)) / (2 * np.pi) * period, abs(vector)


def clock_phase(edges, period, spread_limit=None):
    """Phase within one period of a set of edge times, their circular mean.

    Fails on fewer than two edges, and when spread_limit is given and an edge lies further
    than that from the mean phase.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise DutyError("at least two finite edge times are needed for a clock phase")
    phase, _ = _circular_mean(edges, period)
    offsets = (edges - phase + period / 2) % period - period / 2
    if spread_limit is not None and np.max(np.abs(offsets)) > spread_limit:
        raise DutyError(f"the edges lie up to {np.max(np.abs(offsets)) * 1e12:.2f} ps from their mean phase")
    return float(phase)


def pad_grid_start(tap_crossings, pad_crossings, ui, reference, period):
    """First boundary of the pad's UI grid that starts the same UI as the tap line's first
    boundary at or after reference. With reference at a CKD rise, that UI is one that the
    selector passes while CKD is high, so the even UIs of the grid are the high-phase UIs.

    The pad's crossings trail the tap line's by the driver's delay, which can lie near a whole
    UI, so the pad grid's phase alone cannot tell even from odd. The tap line's crossings follow
    the CKD edge by the selector's delay alone, well under a UI. The transitions of both carry
    the same pattern, whose shift from the tap line to the pad is found by matching the
    boundaries that carry a transition; causality then fixes the driver's delay to under one
    pattern period.
    """
    first_tap = grid_start(tap_crossings, ui, reference)
    tap_index, _ = _grid_offsets(tap_crossings, ui, first_tap)
    pad_phase = grid_start(pad_crossings, ui, first_tap) - first_tap
    pad_index, _ = _grid_offsets(pad_crossings, ui, first_tap + pad_phase)
    if tap_index.max() - tap_index.min() < 2 * period or pad_index.max() - pad_index.min() < 2 * period:
        raise DutyError("the tap line and the pad must each cross over at least two pattern periods")

    # Count the boundaries that carry a transition in one record and not in the other, over
    # the UIs that both records cover, for each shift
    scores = []
    for shift in range(period):
        moved = pad_index - shift
        low = max(int(tap_index.min()), int(moved.min()))
        high = min(int(tap_index.max()), int(moved.max()))
        if high - low < 2 * period:
            raise DutyError("the tap line's and the pad's crossings overlap by under two pattern periods")
        tap_set = {int(index) for index in tap_index if low <= index <= high}
        pad_set = {int(index) for index in moved if low <= index <= high}
        scores.append((len(tap_set ^ pad_set), shift))
    scores.sort()
    best_misses, shift = scores[0]
    if best_misses > 2 or scores[1][0] < 4 * max(best_misses, 1):
        raise DutyError(f"the pad's transitions match no single shift of the tap line's "
                        f"(best {best_misses} boundaries apart, next {scores[1][0]})")
    return first_tap + pad_phase + shift * ui


def three_sigma(values):
    """Mean, sample standard deviation and |mean| + 3 sigma of the signed figures of the seeds.

    Sigma is the sample standard deviation (n - 1 in the divisor), which one seed cannot give.
    """
    values = dict(values)
    for seed, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DutyError(f"seed {seed} gave no finite figure")
    if len(values) < 2:
        raise DutyError(f"a standard deviation needs at least two seeds, got {len(values)}")
    figures = np.array(list(values.values()), dtype=float)
    mean = float(np.mean(figures))
    sigma = float(np.std(figures, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def high_minus_low(rises, falls):
    """(rise time, high time minus low time) for every whole period of a clock, from its
    mid-supply crossings."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    for times in (rises, falls):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise DutyError("the crossing times are not a finite rising list")
    periods = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise DutyError(f"{inside.size} falls between the rises at {begin:.4e} and {end:.4e}")
        periods.append((float(begin), float((inside[0] - begin) - (end - inside[0]))))
    if not periods:
        raise DutyError("no whole period between the crossings")
    return periods


def worst_magnitude(values):
    """Largest magnitude over the seeds, with the seed that gave it."""
    values = dict(values)
    if not values:
        raise DutyError("no seed gave a figure")
    for seed, value in values.items():
        if value is None or not math.isfinite(value):
            raise DutyError(f"seed {seed} gave no finite figure")
    seed = max(values, key=lambda key: abs(values[key]))
    return abs(values[seed]), seed


# Loop rules on a deterministic decision

def loop_lock(asks_up, start=NOMINAL_CODE):
    """Run one lock of the duty loop against a decision function.

    asks_up(code) is the loop's direction at a code (DCC_UP, already inverted while SWAP is set).
    Each step takes a majority of three equal decisions, since the decision at a code does not
    change. Returns the lock code and whether the lock ended at a rail.
    """
    code = start
    reversals = 0
    moved = False
    rising = False
    rail_steps = 0
    for _ in range(4 * (TOP_CODE + 1) + SATURATION_STEPS):
        up = bool(asks_up(code))
        at_rail = code == TOP_CODE if up else code == 0
        reversal = moved and up != rising
        if at_rail:
            if rail_steps == SATURATION_STEPS - 1:
                return code, True
            rail_steps += 1
        else:
            if reversal and reversals == 1:
                return code, False
            rail_steps = 0
            if reversal:
                reversals += 1
            code = code + 1 if up else code - 1
        rising = up
        moved = True
    raise DutyError("the loop did not lock")


def combine_locks(clear, set_):
    """Code the loop applies after both locks: a lone rail code wins, else the mean rounded up."""
    (code_clear, railed_clear), (code_set, railed_set) = clear, set_
    if railed_clear and not railed_set:
        return code_clear, True
    if railed_set and not railed_clear:
        return code_set, True
    return (code_clear + code_set + 1) // 2, railed_clear or railed_set


def majority(votes):
    """The logic's majority of three StrongARM decisions, or None while two disagree.

    Two equal votes settle the majority, so a third is needed only after a split.
    """
    votes = list(votes)
    if not 2 <= len(votes) <= 3 or not all(isinstance(vote, bool) for vote in votes):
        raise DutyError(f"garbled votes {votes!r}")
    ups = sum(votes)
    if len(votes) == 2:
        return votes[0] if ups != 1 else None
    return ups >= 2


def flip_code(asks_up, low=0, high=TOP_CODE):
    """First code at which a falling-with-code decision stops asking up, by bisection.

    Returns high + 1 when every code asks up, and low when none does.
    """
    if asks_up(high):
        return high + 1
    if not asks_up(low):
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if asks_up(middle):
            low = middle
        else:
            high = middle
    return high


# Averaging network: two RC sections a side, states (MID, OUT)

def rc_matrices(resistance, first_farads, second_farads):
    if min(resistance, first_farads, second_farads) <= 0:
        raise DutyError("the averaging network needs positive R and C")
    a = np.array([[-2.0 / (resistance * first_farads), 1.0 / (resistance * first_farads)],
                  [1.0 / (resistance * second_farads), -1.0 / (resistance * second_farads)]])
    b = np.array([1.0 / (resistance * first_farads), 0.0])
    return a, b


def _expm(matrix):
    from scipy.linalg import expm
    return expm(matrix)


def rc_response(a, b, t, u, t_from, t_to, state, step=0.1e-12):
    """State at t_to from state at t_from, driven by the sampled input u(t)."""
    t, u = np.asarray(t, dtype=float), np.asarray(u, dtype=float)
    if t_from < t[0] or t_to > t[-1] or t_to < t_from:
        raise DutyError(f"the input does not cover {t_from:.4e} to {t_to:.4e}")
    count = max(1, int(round((t_to - t_from) / step)))
    h = (t_to - t_from) / count
    decay = _expm(a * h)
    gain = np.linalg.solve(a, (decay - np.eye(2)) @ b)
    middles = t_from + (np.arange(count) + 0.5) * h
    x = np.array(state, dtype=float)
    for value in np.interp(middles, t, u):
        x = decay @ x + gain * value
    return x


def rc_periodic(a, b, t, u, t_end, period):
    """Periodic steady state at t_end for the input's last period before t_end, and the
    OUT ripple over that period (deviation from its mean) with its times."""
    t_start = t_end - period
    forced = rc_response(a, b, t, u, t_start, t_end, [0.0, 0.0])
    cycle = _expm(a * period)
    start = np.linalg.solve(np.eye(2) - cycle, forced)

    # walk one period to get the ripple
    times = np.linspace(t_start, t_end, 81)
    x = start.copy()
    outs = [x[1]]
    for before, after in zip(times[:-1], times[1:]):
        x = rc_response(a, b, t, u, before, after, x)
        outs.append(x[1])
    outs = np.array(outs)
    return start, times, outs - np.mean(outs[:-1])


def initial_for(a, state_now, state_wanted, elapsed):
    """Change of the starting state that moves the state at `elapsed` by the wanted amount."""
    return _expm(-a * elapsed) @ (np.asarray(state_wanted, dtype=float) - np.asarray(state_now, dtype=float))


# Trip point of the comparator alone

def trip_bracket(points):
    """Bracket (low, high) of the differential input at which the decisions turn from down to up.

    points holds (differential, up) pairs in any order; every down must lie below every up.
    """
    points = list(points)
    if not points:
        raise DutyError("no trip decisions")
    for value, up in points:
        if not isinstance(up, bool) or not math.isfinite(value):
            raise DutyError(f"garbled trip decision {value!r}, {up!r}")
    downs = [value for value, up in points if not up]
    ups = [value for value, up in points if up]
    if not downs or not ups:
        raise DutyError("the trip decisions do not change side, so the sweep misses the trip point")
    low, high = max(downs), min(ups)
    if low >= high:
        raise DutyError(f"the comparator decided down at {low:.6g} and up at {high:.6g}")
    return low, high


def parse_trip_log(text, vdd):
    """(half differential, up) pairs from the trip_point lines of a sweep log."""
    points = []
    for line in text.splitlines():
        if not line.startswith("trip_point"):
            continue
        words = line.split()
        if len(words) != 3:
            raise DutyError(f"unparsed trip line: {line!r}")
        try:
            half, level = float(words[1]), float(words[2])
        except ValueError as error:
            raise DutyError(f"unparsed trip line: {line!r}") from error
        if 0.2 * vdd < level < 0.8 * vdd:
            raise DutyError(f"DCC_UP at {level:.3f} V in the trip sweep at {2 * half:.6g} V")
        points.append((2 * half, level > vdd / 2))
    if not points:
        raise DutyError("no trip_point lines in the sweep log")
    return points


# Flip search on the settled input

def trip_estimate(alone, low, high, margin, spread=0.0):
    """Trip point to aim at, from the detector alone and the bracket (low, high) that the
    transistor decisions leave. A bracket crossed by less than spread gives its middle.

    The detector alone lies close to the trip point in the deck, so it is taken as it is inside
    the bracket, and margin inside the nearer end (at most a quarter of the bracket) outside it.
    With one end known the trip point is taken at most margin past it.
    """
    for value in (alone, low, high, margin):
        if value is None or math.isnan(value):
            raise DutyError(f"garbled trip bracket {alone!r}, {low!r}, {high!r}")
    if low >= high + spread:
        raise DutyError(f"the trip bracket is crossed ({low:.6g} above {high:.6g})")
    if low >= high:
        return (low + high) / 2
    inside = min(margin, (high - low) / 4)
    if alone <= low:
        return low + inside
    if alone >= high:
        return high - inside
    return alone


def crossing_code(settled, trip, slope):
    """Code at which the settled input of one SWAP is expected to reach trip.

    settled maps codes to their settled inputs. Between the two neighbouring codes whose inputs
    lie on either side of trip the crossing is interpolated. Otherwise it is extrapolated from
    the two codes whose inputs lie nearest trip, or from a lone code with slope (input a code),
    which also stands in for a measured slope more than three times off it or of the wrong sign.
    """
    points = sorted(dict(settled).items())
    if not points:
        raise DutyError("no settled input to aim the flip search")
    for code, value in points:
        if not isinstance(code, int) or not math.isfinite(value):
            raise DutyError(f"garbled settled input {value!r} at code {code!r}")
    if not math.isfinite(trip) or not math.isfinite(slope) or slope == 0:
        raise DutyError(f"garbled trip point {trip!r} or slope {slope!r}")

    # interpolate inside the narrowest pair of neighbours that straddles the trip point
    pairs = [(first, second) for first, second in zip(points, points[1:])
             if (first[1] - trip) * (second[1] - trip) <= 0 and first[1] != second[1]]
    if pairs:
        (low, at_low), (high, at_high) = min(pairs, key=lambda pair: pair[1][0] - pair[0][0])
        return low + (trip - at_low) / (at_high - at_low) * (high - low)

    # extrapolate from the nearest two, or from one with the given slope
    nearest = sorted(points, key=lambda point: abs(point[1] - trip))
    code, value = nearest[0]
    if len(nearest) > 1:
        other, other_value = nearest[1]
        measured = (value - other_value) / (code - other)
        if 1 / 3 < measured / slope < 3:
            slope = measured
    return code + (trip - value) / slope


def next_code(estimate, low, high, stride=1):
    """Code to decide next, strictly between low (the highest code known to ask up) and high
    (the lowest known not to).

    The flip is expected at the first code at or above the estimate, so that code and the one
    under it are tried, the nearer to the estimate first. An estimate outside the bracket takes
    the code stride codes inside the nearer end (at most the middle), and no estimate takes the middle.
    """
    if not isinstance(stride, int) or stride < 1:
        raise DutyError(f"garbled stride {stride!r}")
    if high - low < 2:
        raise DutyError(f"no code is left between {low} and {high}")
    if estimate is None:
        return (low + high) // 2
    if not math.isfinite(estimate):
        raise DutyError(f"garbled flip estimate {estimate!r}")
    above = math.ceil(estimate)
    for code in sorted((above, above - 1), key=lambda code: (abs(code - estimate), code)):
        if low < code < high:
            return code
    middle = (low + high) // 2
    return min(low + stride, middle) if estimate <= low else max(high - stride, middle)


def interpolated_start(starts, code):
    """duty_rc start for a code, linear in the code between the settled starts of the nearest
    known code on either side, or beyond the nearest two.

    starts maps codes to arrays of node voltages; a lone code gives None.
    """
    starts = {known: np.asarray(value, dtype=float) for known, value in dict(starts).items()}
    for known, value in starts.items():
        if value.ndim != 1 or value.size == 0 or not np.all(np.isfinite(value)):
            raise DutyError(f"garbled duty_rc start at code {known}")
    if len({value.size for value in starts.values()}) > 1:
        raise DutyError("the duty_rc starts do not hold the same nodes")
    if code in starts:
        return starts[code]
    if len(starts) < 2:
        return None
    below = [known for known in starts if known < code]
    above = [known for known in starts if known > code]
    if below and above:
        first, second = max(below), min(above)
    else:
        first, second = sorted(starts, key=lambda known: (abs(known - code), known))[:2]
    weight = (code - first) / (second - first)
    return starts[first] + weight * (starts[second] - starts[first])


def standing_side(settled, error, up, lowest_up, highest_down, alone, tolerance, droop, spread=0.0):
    """Side (True for up) that the comparator takes at the settled input of one run, or None
    when the run leaves it open.

    error is how far duty_rc was from its steady state at the sample (both sections), and the
    settled input read from the run may be off by droop times it. lowest_up and highest_down
    bound the trip point from the decisions of every run, and alone = (low, high) bounds it from
    the detector alone. A side stands when the settled input lies at or beyond an input of that
    side by that margin. The run's own side stands when its settled input lies beyond the bound
    of the detector alone by that margin, or when duty_rc was within tolerance of its steady state.
    Decisions may cross by less than spread, and a settled input between them then stands only
    by its own run.
    """
    for value in (settled, error, tolerance, droop) + tuple(alone):
        if value is None or not math.isfinite(value):
            raise DutyError(f"garbled decision: settled {settled!r}, start error {error!r}, trip {alone!r}")
    if error < 0 or alone[0] > alone[1] or not isinstance(up, bool) or math.isnan(lowest_up) or math.isnan(highest_down):
        raise DutyError(f"garbled decision: error {error!r}, up {up!r}, bracket {highest_down!r} to {lowest_up!r}")
    if highest_down >= lowest_up + spread:
        raise DutyError(f"one trip point cannot explain a down at {highest_down:.6g} and an up at {lowest_up:.6g}")

    # Inside a crossed bracket the input alone does not set the side
    margin = droop * error
    if settled - margin >= lowest_up and settled - margin > highest_down:
        return True
    if settled + margin <= highest_down and settled + margin < lowest_up:
        return False
    if up and settled - margin >= alone[1]:
        return True
    if not up and settled + margin <= alone[0]:
        return False
    if error < tolerance:
        return up
    return None


# Operating point of a run, to start the next one from

def parse_initial_solution(text):
    """Node voltages of the "Initial Transient Solution" table of an ngspice log."""
    if "Initial Transient Solution" not in text:
        raise DutyError("the log holds no initial transient solution")
    table = text.split("Initial Transient Solution", 1)[1]
    solution = {}
    started = False
    for line in table.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            if started and not words:
                break
            continue
        if words[0] in ("Node", "----"):
            started = True
            continue
        if not started:
            continue
        if len(words) != 2:
            raise DutyError(f"unparsed line in the initial solution: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise DutyError(f"unparsed line in the initial solution: {line!r}") from None
        if not math.isfinite(value):
            raise DutyError(f"unparsed line in the initial solution: {line!r}")
        if "#" not in words[0]:
            solution[words[0]] = value
    if not solution:
        raise DutyError("the initial transient solution lists no node")
    return solution


def nodeset_lines(solution, leave_out, per_line=6):
    """.nodeset lines for the node voltages of a solution, less the nodes named in leave_out."""
    pairs = [f"v({node})={value:.6g}" for node, value in sorted(solution.items()) if node not in set(leave_out)]
    if not pairs:
        raise DutyError("no node is left for the nodeset")
    return [(".nodeset " if index == 0 else "+ ") + " ".join(pairs[index:index + per_line])
            for index in range(0, len(pairs), per_line)]
