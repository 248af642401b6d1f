# ============================================================================
# plots.py  Small PNG plots of tuning and lock runs
# ============================================================================

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

WIDTH_IN       = 6.0
HEIGHT_IN      = 4.0
DPI            = 100
BAND_LOW_GHZ   = 4.0
BAND_HIGH_GHZ  = 6.0
TUNING_COLUMNS = ("coarse", "f_fine0_ghz", "f_fine127_ghz")
LOCK_COLUMNS   = ("time_ns", "delay_ps", "fine_code", "lock")
PNG_METADATA   = {"Software": "cedrin.plots", "Comment": "Generated file"}


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _column(name, values, length=None):
    if values is None:
        raise ValueError(f"{name} is missing")
    raw = np.asarray(values)
    if raw.dtype.kind not in "biuf" or raw.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional numeric sequence")
    if raw.size == 0:
        raise ValueError(f"{name} is empty")
    if length is not None and raw.size != length:
        raise ValueError(f"{name} holds {raw.size} values where {length} are expected")
    array = raw.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata=PNG_METADATA)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def tuning_curve(bands, png):
    """Generated PNG: frequency range of every coarse band of the DCO.

    bands is a sequence of (coarse, f_fine0_ghz, f_fine127_ghz), one per
    coarse code. Lines mark the 4.0 and 6.0 GHz ends of the output range.
    """
    if bands is None or len(bands) == 0:
        raise ValueError("bands is missing or empty")
    try:
        table = np.array([[float(value) for value in band] for band in bands])
    except (TypeError, ValueError):
        raise ValueError("every band must be three numbers (coarse, f_fine0_ghz, f_fine127_ghz)") from None
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError("every band must be three numbers (coarse, f_fine0_ghz, f_fine127_ghz)")
    if not np.all(np.isfinite(table)):
        raise ValueError("bands hold NaN or infinity")
    coarse, fine0, fine127 = table.T
    if np.any(coarse != np.round(coarse)) or np.any(coarse < 0):
        raise ValueError("coarse codes must be whole numbers of 0 or more")
    if np.unique(coarse).size != coarse.size:
        raise ValueError("coarse codes are repeated")
    if np.any(table[:, 1:] <= 0):
        raise ValueError("band frequencies must be above 0 GHz")

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.vlines(coarse, np.minimum(fine0, fine127), np.maximum(fine0, fine127),
                colors="tab:blue", linewidth=3, label="fine code 0 to 127")
    axes.plot(coarse, fine0, "v", color="tab:blue", markersize=3, label="fine code 0")
    axes.plot(coarse, fine127, "^", color="tab:orange", markersize=3, label="fine code 127")
    for limit in (BAND_LOW_GHZ, BAND_HIGH_GHZ):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel("Coarse code")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title("DCO tuning range by coarse band")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize="small")
    _save(figure, png)


def _lock_spans(time, lock):
    # every flag holds until the next sample, the last one for one more step
    step = time[-1] - time[-2] if time.size > 1 else 0.0
    edges = np.append(time, time[-1] + step)
    spans = []
    start = None
    for index, held in enumerate(lock):
        if held and start is None:
            start = edges[index]
        if not held and start is not None:
            spans.append((start, edges[index]))
            start = None
    if start is not None:
        spans.append((start, edges[-1]))
    return spans


def lock_transient(time_ns, delay_ps, fine_code, lock, png, set_point_ps=None):
    """Generated PNG: REF-to-DIV delay and fine code per reference cycle.

    Cycles with the lock flag at 1 are shaded. set_point_ps, when given, is
    drawn as a line on the delay plot.
    """
    time_ns = _column("time_ns", time_ns)
    if np.any(np.diff(time_ns) <= 0):
        raise ValueError("time_ns is not strictly increasing")
    delay_ps = _column("delay_ps", delay_ps, time_ns.size)
    fine_code = _column("fine_code", fine_code, time_ns.size)
    lock = _column("lock", lock, time_ns.size)
    if not np.all((lock == 0) | (lock == 1)):
        raise ValueError("lock must hold 0 or 1 only")
    if set_point_ps is not None:
        set_point_ps = _column("set_point_ps", [set_point_ps])[0]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    for start, end in _lock_spans(time_ns, lock.astype(bool)):
        for axes in (upper, lower):
            axes.axvspan(start, end, color="tab:green", alpha=0.15, linewidth=0)

    upper.plot(time_ns, delay_ps, ".-", color="tab:blue", markersize=3)
    if set_point_ps is not None:
        upper.axhline(set_point_ps, color="tab:red", linestyle="--", linewidth=1)
    upper.set_ylabel("REF to DIV (ps)")
    upper.grid(True, alpha=0.3)

    lower.step(time_ns, fine_code, where="post", color="tab:purple")
    lower.yaxis.set_major_locator(MaxNLocator(integer=True))
    lower.set_ylabel("Fine code")
    lower.set_xlabel("Time (ns), lock shaded")
    lower.grid(True, alpha=0.3)
    _save(figure, png)


# ----------------------------------------------------------------------------
# CSV input and command line
# ----------------------------------------------------------------------------

def read_csv(path, columns):
    """Columns of a CSV file with a header line, as float arrays by name."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            rows = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows:
        raise ValueError(f"{path}: empty file")

    header = [cell.strip() for cell in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: header {header} lacks column(s) {missing}")
    if len(rows) < 2:
        raise ValueError(f"{path}: header but no data")

    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise ValueError(f"{path}, line {number}: {len(row)} fields where {len(header)} are expected")
        for name in columns:
            cell = row[header.index(name)].strip()
            try:
                value = float(cell)
            except ValueError:
                raise ValueError(f"{path}, line {number}: {name} is not a number ({cell!r})") from None
            if not np.isfinite(value):
                raise ValueError(f"{path}, line {number}: {name} is NaN or infinite")
            table[name].append(value)
    return {name: np.array(values) for name, values in table.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cedrin.plots",
                                     description="Write a small PNG plot from a CSV file.")
    commands = parser.add_subparsers(dest="plot", required=True)
    tuning = commands.add_parser("tuning", help="DCO bands, columns " + ",".join(TUNING_COLUMNS))
    tuning.add_argument("csv")
    tuning.add_argument("png")
    lock = commands.add_parser("lock", help="lock run, columns " + ",".join(LOCK_COLUMNS))
    lock.add_argument("csv")
    lock.add_argument("png")
    lock.add_argument("--set-point-ps", type=float, default=None)
    arguments = parser.parse_args(argv)

    try:
        if arguments.plot == "tuning":
            table = read_csv(arguments.csv, TUNING_COLUMNS)
            tuning_curve(list(zip(*(table[name] for name in TUNING_COLUMNS))), arguments.png)
        else:
            table = read_csv(arguments.csv, LOCK_COLUMNS)
            lock_transient(*(table[name] for name in LOCK_COLUMNS), arguments.png,
                           set_point_ps=arguments.set_point_ps)
    except ValueError as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
