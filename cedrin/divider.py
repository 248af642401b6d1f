# ============================================================================
# divider.py  Division ratio of a 2/3-cell divider chain
# ============================================================================

import operator

CELLS = 4              # 2/3 cells in the Cedrin divider
MIN_PRESCALER = 2      # lowest modulus M of an M/(M+1) prescaler


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

def _integer(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"{name} must be an integer, not a bool ({value!r})")
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be an integer, got {value!r}") from None


def _cells(cells):
    cells = _integer("cell count", cells)
    if cells < 1:
        raise ValueError(f"cell count {cells} is out of range: allowed 1 or more")
    return cells


def _program(program, cells):
    program = _integer("program word", program)
    top = 2**cells - 1
    if not 0 <= program <= top:
        raise ValueError(
            f"program word {program} is out of range for {cells} cells: allowed 0 to {top}")
    return program


# ----------------------------------------------------------------------------
# Ratios
# ----------------------------------------------------------------------------

def division_ratio(program, cells=CELLS, prescaler=None, mode=None):
    """Input periods per output period of a chain of 2/3 cells.

    Bit k of the program word is p_k, the program input of cell k, with
    cell 0 at the chain's input. The chain alone divides by
    2**cells + program, which is equation (1) of Li, Chen, Zhang and Zhang,
    "A Programmable 2.4 GHz CMOS Multi-Modulus Frequency Divider", section 2.2.

    prescaler is the lower modulus M of a dual-modulus M/(M+1) prescaler
    placed ahead of the chain (4 in the original), and mode its mode control
    bit: 0 divides by M and 1 by M + 1. The prescaler is set once and is not
    swallowed by the chain, so the total ratio is (M + mode) times the
    chain's ratio.
    """
    cells = _cells(cells)
    program = _program(program, cells)
    chain = 2**cells + program

    if prescaler is None:
        if mode is not None:
            raise ValueError(f"mode control {mode!r} given with no prescaler")
        return chain

    prescaler = _integer("prescaler modulus", prescaler)
    if prescaler < MIN_PRESCALER:
        raise ValueError(
            f"prescaler modulus {prescaler} is out of range: an M/(M+1) prescaler "
            f"needs M of at least {MIN_PRESCALER}")
    mode = _integer("prescaler mode control", mode)
    if mode not in (0, 1):
        raise ValueError(
            f"prescaler mode control {mode} is out of range: allowed 0 (divide by "
            f"{prescaler}) or 1 (divide by {prescaler + 1})")
    return (prescaler + mode) * chain


def ratio_range(cells=CELLS):
    """Lowest and highest ratio of a chain of 2/3 cells with no prescaler."""
    cells = _cells(cells)
    return 2**cells, 2**(cells + 1) - 1


def program_word(ratio, cells=CELLS):
    """Program word that sets a chain of 2/3 cells to divide by ratio."""
    cells = _cells(cells)
    ratio = _integer("ratio", ratio)
    low, high = ratio_range(cells)
    if not low <= ratio <= high:
        raise ValueError(
            f"ratio {ratio} is out of range for {cells} cells: allowed {low} to {high}")
    return ratio - low
