# ============================================================================
# test_divider.py  Divider ratio against every program word
# ============================================================================

import pytest

from cedrin.divider import division_ratio, program_word, ratio_range


# ----------------------------------------------------------------------------
# Cedrin's four-cell chain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("program", range(16))
def test_every_program_word_of_four_cells(program):
    assert division_ratio(program) == 16 + program
    assert division_ratio(program, cells=4) == 16 + program


def test_four_cell_range_and_inverse():
    assert ratio_range(4) == (16, 31)
    assert [program_word(ratio) for ratio in range(16, 32)] == list(range(16))


def test_single_cell_is_a_two_three_divider():
    assert division_ratio(0, cells=1) == 2
    assert division_ratio(1, cells=1) == 3


# ----------------------------------------------------------------------------
# Settings measured on the original seven-cell chain
# ----------------------------------------------------------------------------

def test_original_divide_by_1275():
    # prescaler mode control 1 (divide by 5), P6 to P0 all 1
    assert division_ratio(0b1111111, cells=7, prescaler=4, mode=1) == 1275


def test_original_divide_by_684():
    # prescaler mode control 0 (divide by 4), P5 = P3 = P1 = P0 = 1, others 0
    assert division_ratio(0b0101011, cells=7, prescaler=4, mode=0) == 684


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("program", [-1, 16, 255])
def test_program_word_out_of_range(program):
    with pytest.raises(ValueError, match="allowed 0 to 15"):
        division_ratio(program, cells=4)


@pytest.mark.parametrize("program", [2.5, "3", True, None])
def test_program_word_not_an_integer(program):
    with pytest.raises(ValueError, match="program word"):
        division_ratio(program)


@pytest.mark.parametrize("cells", [0, -2])
def test_cell_count_out_of_range(cells):
    with pytest.raises(ValueError, match="cell count .* allowed 1 or more"):
        division_ratio(0, cells=cells)


def test_cell_count_not_an_integer():
    with pytest.raises(ValueError, match="cell count"):
        division_ratio(0, cells=4.0)


@pytest.mark.parametrize("prescaler", [1, 0, -4])
def test_prescaler_modulus_out_of_range(prescaler):
    with pytest.raises(ValueError, match="M of at least 2"):
        division_ratio(0, cells=7, prescaler=prescaler, mode=0)


@pytest.mark.parametrize("mode", [2, -1])
def test_prescaler_mode_out_of_range(mode):
    with pytest.raises(ValueError, match=r"allowed 0 \(divide by 4\) or 1 \(divide by 5\)"):
        division_ratio(0, cells=7, prescaler=4, mode=mode)


def test_prescaler_without_mode():
    with pytest.raises(ValueError, match="mode control is missing"):
        division_ratio(0, cells=7, prescaler=4)


def test_mode_without_prescaler():
    with pytest.raises(ValueError, match="no prescaler"):
        division_ratio(0, mode=1)


@pytest.mark.parametrize("ratio", [15, 32])
def test_ratio_out_of_range(ratio):
    with pytest.raises(ValueError, match="allowed 16 to 31"):
        program_word(ratio)
