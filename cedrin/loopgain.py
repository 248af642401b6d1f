# ============================================================================
# loopgain.py  Gain, bandwidth and peaking of the sampled PI loop
# ============================================================================

import operator

import numpy as np

FREF_HZ      = 250e6     # reference frequency
DROP_DB      = 3.0       # closed-loop drop that defines the bandwidth
GRID_POINTS  = 20001     # log-spaced frequency points up to fref/2
GRID_FLOOR   = 1e-6      # lowest grid frequency, in units of fref
REFINE_STEPS = 60        # bisection and golden-section steps


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

def _positive(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and above 0, got {number!r}")
    return number


def _loop(alpha, ratio, latency, fref_hz):
    alpha = _positive("alpha", alpha)
    if ratio is None or isinstance(ratio, (bool, str, bytes)):
        raise ValueError(f"ratio Ki/Kp must be a number, got {ratio!r}")
    try:
        ratio = float(ratio)
    except (TypeError, ValueError):
        raise ValueError(f"ratio Ki/Kp must be a number, got {ratio!r}") from None
    if not np.isfinite(ratio) or ratio < 0:
        raise ValueError(f"ratio Ki/Kp must be finite and at least 0, got {ratio!r}")
    if latency is None or isinstance(latency, bool):
        raise ValueError(f"latency must be a whole number of cycles, got {latency!r}")
    try:
        latency = operator.index(latency)
    except TypeError:
        raise ValueError(f"latency must be a whole number of cycles, got {latency!r}") from None
    if latency < 0:
        raise ValueError(f"latency must be 0 or more cycles, got {latency}")
    fref_hz = _positive("fref_hz", fref_hz)
    return alpha, ratio, latency, fref_hz


# ----------------------------------------------------------------------------
# Gain from block figures
# ----------------------------------------------------------------------------

def alpha(kp, kdco_hz, f0_hz, tlsb_s, fref_hz=FREF_HZ):
    """TDC codes of phase moved per cycle for one code of error, through Kp.

    kp is in fine codes per TDC code, kdco_hz the fine step, f0_hz the DCO
    frequency and tlsb_s the TDC tap delay.
    """
    kp = _positive("kp", kp)
    kdco_hz = _positive("kdco_hz", kdco_hz)
    f0_hz = _positive("f0_hz", f0_hz)
    tlsb_s = _positive("tlsb_s", tlsb_s)
    fref_hz = _positive("fref_hz", fref_hz)
    return kp * kdco_hz / (fref_hz * f0_hz * tlsb_s)


def kp_for_alpha(target, kdco_hz, f0_hz, tlsb_s, fref_hz=FREF_HZ):
    """Proportional gain Kp, in fine codes per TDC code, that gives alpha = target."""
    target = _positive("alpha", target)
    return target / alpha(1.0, kdco_hz, f0_hz, tlsb_s, fref_hz)


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------

def open_loop(freq_hz, alpha, ratio, latency, fref_hz=FREF_HZ):
    """L = alpha (1 + r z/(z - 1)) z^-latency / (z - 1) on z = exp(j 2 pi f / fref)."""
    alpha, ratio, latency, fref_hz = _loop(alpha, ratio, latency, fref_hz)
    z = np.exp(2j * np.pi * np.asarray(freq_hz, dtype=float) / fref_hz)
    with np.errstate(divide="ignore", invalid="ignore"):
        return alpha * (1 + ratio * z / (z - 1)) * z**(-latency) / (z - 1)


def closed_loop(freq_hz, alpha, ratio, latency, fref_hz=FREF_HZ):
    """H = L / (1 + L), which is 1 at DC."""
    gain = open_loop(freq_hz, alpha, ratio, latency, fref_hz)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(np.isfinite(gain), gain / (1 + gain), 1.0)


def poles(alpha, ratio, latency):
    """Closed-loop poles in z, the roots of (z - 1)^2 z^latency + alpha((1 + r) z - 1).

    With no integral path the factor (z - 1) cancels and the poles are the
    roots of (z - 1) z^latency + alpha.
    """
    alpha, ratio, latency, _ = _loop(alpha, ratio, latency, FREF_HZ)
    shift = np.zeros(latency + 1)
    shift[0] = 1.0
    if ratio == 0:
        polynomial = np.polymul([1.0, -1.0], shift)
        polynomial[-1] += alpha
    else:
        polynomial = np.polymul([1.0, -2.0, 1.0], shift)
        polynomial[-2] += alpha * (1 + ratio)
        polynomial[-1] -= alpha
    return np.roots(polynomial)


def is_stable(alpha, ratio, latency):
    """True when every closed-loop pole lies inside the unit circle."""
    return bool(np.all(np.abs(poles(alpha, ratio, latency)) < 1))


def _stable(alpha, ratio, latency):
    radius = np.abs(poles(alpha, ratio, latency)).max()
    if radius >= 1:
        raise ValueError(
            f"loop with alpha {alpha}, Ki/Kp {ratio} and latency {latency} is unstable "
            f"(largest pole radius {radius:.4f})")


def _magnitude_db(freq_hz, alpha, ratio, latency, fref_hz):
    return 20 * np.log10(np.abs(closed_loop(freq_hz, alpha, ratio, latency, fref_hz)))


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def bandwidth(alpha, ratio, latency, fref_hz=FREF_HZ):
    """Lowest frequency at which |H| falls DROP_DB below its DC value of 1."""
    alpha, ratio, latency, fref_hz = _loop(alpha, ratio, latency, fref_hz)
    _stable(alpha, ratio, latency)

    grid = np.geomspace(GRID_FLOOR * fref_hz, fref_hz / 2, GRID_POINTS)
    below = np.flatnonzero(_magnitude_db(grid, alpha, ratio, latency, fref_hz) <= -DROP_DB)
    if below.size == 0:
        raise ValueError(
            f"|H| stays within {DROP_DB} dB of DC up to fref/2 with alpha {alpha}, "
            f"so the loop has no bandwidth below the Nyquist frequency")
    if below[0] == 0:
        raise ValueError(
            f"|H| is already {DROP_DB} dB down at {grid[0]:.4g} Hz, the lowest frequency searched")

    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(REFINE_STEPS):
        middle = 0.5 * (low + high)
        if _magnitude_db(middle, alpha, ratio, latency, fref_hz) <= -DROP_DB:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def peaking(alpha, ratio, latency, fref_hz=FREF_HZ):
    """Largest |H| in dB up to fref/2 (0 dB when the response never rises above DC)."""
    alpha, ratio, latency, fref_hz = _loop(alpha, ratio, latency, fref_hz)
    _stable(alpha, ratio, latency)

    grid = np.geomspace(GRID_FLOOR * fref_hz, fref_hz / 2, GRID_POINTS)
    level = _magnitude_db(grid, alpha, ratio, latency, fref_hz)
    top = int(np.argmax(level))
    if level[top] <= 0:
        return 0.0

    # golden-section search between the grid neighbours of the peak
    golden = (np.sqrt(5) - 1) / 2
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    for _ in range(REFINE_STEPS):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if (_magnitude_db(left, alpha, ratio, latency, fref_hz)
                >= _magnitude_db(right, alpha, ratio, latency, fref_hz)):
            high = right
        else:
            low = left
    return float(max(level[top], _magnitude_db(0.5 * (low + high), alpha, ratio, latency, fref_hz)))
