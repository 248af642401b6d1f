# ============================================================================
# measure.py  Edge and lock measurements on simulated waveforms
# ============================================================================

import numpy as np

EDGES = ("rise", "fall")
BOUNDS = ("max", "min")
WORST_KINDS = ("max", "min", "abs")


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    raw = np.asarray(values)
    if raw.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric, got {raw.dtype} data")
    if raw.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {raw.shape}")
    if raw.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} value(s), got {raw.size}")
    array = raw.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} holds NaN or infinity at index {bad[0]}")
    return array


def _increasing(name, values, minimum=1):
    array = _vector(name, values, minimum)
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        index = bad[0] + 1
        raise ValueError(
            f"{name} is not strictly increasing: index {index} holds {array[index]!r} "
            f"after {array[index - 1]!r}")
    return array


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise ValueError(
            f"{first_name} and {second_name} differ in length ({first.size} and {second.size})")


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number!r}")
    return number


def _flags(name, values):
    array = _vector(name, values)
    if not np.all((array == 0) | (array == 1)):
        index = np.flatnonzero((array != 0) & (array != 1))[0]
        raise ValueError(f"{name} must hold 0 or 1 only, index {index} holds {array[index]!r}")
    return array.astype(bool)


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def _numbers(path, number, tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        raise ValueError(f"{path}, line {number}: not a number in {' '.join(tokens)!r}") from None


def read_wrdata(path, names=None, single_scale=False):
    """Read a file written by ngspice's wrdata command.

    By default ngspice writes a (scale, value) column pair for every
    vector, and a header line of vector names when wr_vecnames is set. A
    header whose only scale column is the first one marks a file written
    with wr_singlescale. A file with no header is read as pairs unless
    single_scale is true. names, when given, replaces the vector names
    (v1, v2, ... in a file with no header).

    Returns the scale (time, for a transient) and a dict of vectors by name,
    in file order.
    """
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read wrdata file {path}: {error}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")

    # header line
    header = None
    first = rows[0][1]
    try:
        [float(token) for token in first]
    except ValueError:
        header = first
        rows = rows[1:]
        if not rows:
            raise ValueError(f"{path}: header line but no data")

    columns = len(rows[0][1])
    if columns < 2:
        raise ValueError(f"{path}: a wrdata file needs a scale and at least one vector")

    if header is not None:
        if len(header) != columns:
            raise ValueError(
                f"{path}: the header names {len(header)} columns but line {rows[0][0]} "
                f"holds {columns}")
        scale_name = header[0]
        if columns > 2 and header[2] == scale_name:
            if columns % 2 or any(label != scale_name for label in header[0::2]):
                raise ValueError(f"{path}: the header has no (scale, value) pair layout")
            single_scale = False
            vector_names = header[1::2]
        else:
            if scale_name in header[1:]:
                raise ValueError(f"{path}: the scale {scale_name!r} is repeated out of pair order")
            single_scale = True
            vector_names = header[1:]
    else:
        scale_name = "time"
        if not single_scale and columns % 2:
            raise ValueError(
                f"{path}: {columns} columns cannot be (scale, value) pairs; "
                f"pass single_scale=True for a wr_singlescale file")
        count = columns - 1 if single_scale else columns // 2
        vector_names = [f"v{index + 1}" for index in range(count)]

    # numeric table
    table = []
    for number, tokens in rows:
        if len(tokens) != columns:
            raise ValueError(
                f"{path}, line {number}: {len(tokens)} columns where {columns} are expected")
        table.append(_numbers(path, number, tokens))
    data = np.array(table)

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        raise ValueError(f"{path}, line {rows[bad[0][0]][0]}: NaN or infinity")

    scale = data[:, 0]
    if single_scale:
        vectors = [data[:, index] for index in range(1, columns)]
    else:
        for index in range(2, columns, 2):
            if not np.array_equal(data[:, index], scale):
                row = np.flatnonzero(data[:, index] != scale)[0]
                raise ValueError(
                    f"{path}, line {rows[row][0]}: scale column {index + 1} differs from "
                    f"column 1, so the vectors do not share one scale")
        vectors = [data[:, index] for index in range(1, columns, 2)]

    bad = np.flatnonzero(np.diff(scale) <= 0)
    if bad.size:
        raise ValueError(
            f"{path}, line {rows[bad[0] + 1][0]}: {scale_name} is not strictly increasing")

    if names is not None:
        names = list(names)
        if len(names) != len(vector_names):
            raise ValueError(
                f"{path}: {len(names)} names given for {len(vector_names)} vectors")
        vector_names = names
    if len(set(vector_names)) != len(vector_names):
        raise ValueError(f"{path}: repeated vector names {vector_names}")

    return scale, dict(zip(vector_names, vectors))


# ----------------------------------------------------------------------------
# Edges, periods and frequency
# ----------------------------------------------------------------------------

def crossings(time, voltage, level, edge="rise"):
    """Times at which voltage crosses level, linearly interpolated.

    A rising crossing lies between samples v[i] < level and v[i+1] >= level,
    a falling one between v[i] > level and v[i+1] <= level.
    """
    time = _increasing("time", time, minimum=2)
    voltage = _vector("voltage", voltage, minimum=2)
    _same_length("time", time, "voltage", voltage)
    level = _scalar("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")

    before, after = voltage[:-1], voltage[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))

    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clean_rises(time, voltage, level, low):
    """Rising crossings of level, each taken only once the voltage has been
    under low since the last one taken. A charge kick that lands on a
    falling edge can lift the node back over level for a moment, and that
    crossing is no edge of the waveform."""
    rises = crossings(time, voltage, level, "rise")
    low = _scalar("low", low)
    if not low < level:
        raise ValueError(f"low must lie under level, got {low!r} and {level!r}")
    under = time[np.asarray(voltage) < low]
    kept, last = [], -np.inf
    for rise in rises:
        first = np.searchsorted(under, last, side="right")
        if first < under.size and under[first] < rise:
            kept.append(rise)
            last = rise
    return np.asarray(kept, dtype=float)


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_increasing("edges", edges, minimum=2))


def mean_frequency(edges):
    """Mean frequency over the span from the first edge to the last."""
    edges = _increasing("edges", edges, minimum=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Loop timing
# ----------------------------------------------------------------------------

def ref_to_div_delays(ref_edges, div_edges):
    """Delay of every DIV edge from the latest REF edge at or before it.

    DIV edges ahead of the first REF edge are left out, so the result lines
    up with the last len(result) DIV edges. Two DIV edges in one REF period,
    or a REF period with no DIV edge between two that have one, is a cycle
    slip or a wrong ratio and raises ValueError.
    """
    ref_edges = _increasing("REF edges", ref_edges)
    div_edges = _increasing("DIV edges", div_edges)

    latest = np.searchsorted(ref_edges, div_edges, side="right") - 1
    kept = latest >= 0
    if not np.any(kept):
        raise ValueError("no DIV edge follows the first REF edge")
    div_edges, latest = div_edges[kept], latest[kept]

    step = np.diff(latest)
    if np.any(step == 0):
        index = np.flatnonzero(step == 0)[0]
        raise ValueError(
            f"cycle slip or wrong ratio: DIV edges at {div_edges[index]!r} and "
            f"{div_edges[index + 1]!r} both follow the REF edge at {ref_edges[latest[index]]!r}")
    if np.any(step > 1):
        index = np.flatnonzero(step > 1)[0]
        raise ValueError(
            f"cycle slip or wrong ratio: no DIV edge in the REF period from "
            f"{ref_edges[latest[index] + 1]!r} between DIV edges at {div_edges[index]!r} "
            f"and {div_edges[index + 1]!r}")

    return div_edges - ref_edges[latest]


def cycles_between(clock_edges, div_edges):
    """Clock edges counted in every DIV period, from just after one DIV edge
    up to and including the next."""
    clock_edges = _increasing("clock edges", clock_edges)
    div_edges = _increasing("DIV edges", div_edges, minimum=2)
    if clock_edges[0] >= div_edges[0] or clock_edges[-1] <= div_edges[-1]:
        raise ValueError(
            f"clock edges from {clock_edges[0]!r} to {clock_edges[-1]!r} do not span "
            f"the DIV edges from {div_edges[0]!r} to {div_edges[-1]!r}")
    return np.diff(np.searchsorted(clock_edges, div_edges, side="right"))


def held_cycles(delays, set_point, tolerance, lock_flags):
    """Consecutive cycles at the end of a run that are in lock.

    A cycle counts while its delay lies within set_point +/- tolerance and
    its lock flag (the lock output sampled at its DIV edge) is 1.
    """
    delays = _vector("delays", delays)
    lock_flags = _flags("lock flags", lock_flags)
    _same_length("delays", delays, "lock flags", lock_flags)
    set_point = _scalar("set point", set_point)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance < 0:
        raise ValueError(f"tolerance must not be negative, got {tolerance!r}")

    held = (np.abs(delays - set_point) <= tolerance) & lock_flags
    broken = np.flatnonzero(~held)
    return int(held.size if broken.size == 0 else held.size - 1 - broken[-1])


def period_sign_errors(codes, periods):
    """Cycles in which the code moves, and those of them whose period moved
    the same way.

    codes[n] is the code in force over periods[n]. A higher code must give a
    shorter period, so every move from codes[n - 1] to codes[n] is checked
    against the change from periods[n - 1] to periods[n]. A period that does
    not change shows no sign and counts as wrong. Returns two index arrays,
    (moved, wrong).
    """
    codes = _vector("codes", codes, minimum=2)
    periods = _vector("periods", periods, minimum=2)
    _same_length("codes", codes, "periods", periods)
    if np.any(periods <= 0):
        raise ValueError(f"periods must be above 0, index {np.flatnonzero(periods <= 0)[0]} is not")

    step = np.diff(codes)
    change = np.diff(periods)
    moved = np.flatnonzero(step != 0) + 1
    wrong = moved[step[moved - 1] * change[moved - 1] >= 0]
    return moved, wrong


def pi_sign_errors(codes, errors, kp, ki):
    """Cycles in which a PI-set code moves, and those of them whose move
    does not follow the update that the decoded errors call for.

    codes[n] is set by errors[n - 1] as round(I[n] + kp * errors[n - 1]),
    with I[n] = I[n - 1] + ki * errors[n - 1]. Rounding keeps the order, so
    a move from codes[n - 1] to codes[n] must have the sign of
    ki * errors[n - 1] + kp * (errors[n - 1] - errors[n - 2]); a move where
    that update is zero counts as wrong. An error above zero (a DIV edge
    late on the set point) must raise the code through both terms. The
    moves into codes[0] and codes[1] are left out, since the sample ahead
    of the first error is not known. Returns two index arrays, (moved, wrong).
    """
    codes = _vector("codes", codes, minimum=3)
    errors = _vector("errors", errors, minimum=3)
    _same_length("codes", codes, "errors", errors)
    kp, ki = _scalar("kp", kp), _scalar("ki", ki)
    if kp < 0 or ki < 0 or kp + ki == 0:
        raise ValueError(f"need kp >= 0 and ki >= 0, not both zero, got {kp!r} and {ki!r}")

    update = ki * errors[1:-1] + kp * np.diff(errors[:-1])
    step = np.diff(codes[1:])
    moved = np.flatnonzero(step != 0)
    wrong = moved[step[moved] * update[moved] <= 0]
    return moved + 2, wrong + 2


def integrator_sign_error(codes, errors, kp, ki, floor=1.0):
    """Sign of a PI integrator, seen through the codes it sets.

    codes[n] is the code set by errors[n - 1], as round(I[n] + kp * errors[n - 1])
    with I[n] = I[n - 1] + ki * errors[n - 1] for an integrator of the right
    sign. The integrator's change from the first update to the last is
    estimated from the codes less their proportional parts, to within one
    code, and must have the sign of the errors summed between the two. The
    check fires when ki times that sum reaches floor codes. Returns None when
    it does not fire, else True for a wrong sign (or no change) and False for
    a right one.
    """
    codes = _vector("codes", codes, minimum=3)
    errors = _vector("errors", errors, minimum=3)
    _same_length("codes", codes, "errors", errors)
    kp, ki, floor = _scalar("kp", kp), _scalar("ki", ki), _scalar("floor", floor)
    if ki <= 0 or kp < 0 or floor < 1:
        raise ValueError(f"need kp >= 0, ki > 0 and floor >= 1, got {kp!r}, {ki!r} and {floor!r}")

    summed = errors[1:-1].sum()
    if ki * abs(summed) < floor:
        return None
    integrator = codes[1:] - kp * errors[:-1]
    return bool((integrator[-1] - integrator[0]) * summed <= 0)


# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------

def worst(values, kind):
    """Worst of values: the largest for kind 'max', the smallest for 'min',
    and the one of largest magnitude, sign kept, for 'abs'."""
    values = _vector("values", values)
    if kind not in WORST_KINDS:
        raise ValueError(f"kind must be one of {WORST_KINDS}, got {kind!r}")
    if kind == "max":
        return float(values.max())
    if kind == "min":
        return float(values.min())
    return float(values[np.argmax(np.abs(values))])


def margin(values, bound, kind):
    """Distance of the worst value inside bound, negative when bound is broken.

    kind is 'max' when bound is an upper limit and 'min' when it is a lower one.
    """
    if kind not in BOUNDS:
        raise ValueError(f"kind must be one of {BOUNDS}, got {kind!r}")
    bound = _scalar("bound", bound)
    if kind == "max":
        return bound - worst(values, "max")
    return worst(values, "min") - bound
