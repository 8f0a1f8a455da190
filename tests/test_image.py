# Image run arithmetic tests

import numpy as np
import pytest

from akasha.image import (LAPLACIAN, MASKS, SOBEL, STEERED, edge_image, errors,
                          partial_masks, partial_sums, row_frames)


def step_image(level, left_negative=True, size=6):
    image = np.full((size, size), level if not left_negative else -level)
    image[:, size // 2:] = level if left_negative else -level
    return image


def test_masks_split_into_groups_of_four():
    assert [len(group[0]) for group in partial_masks(SOBEL)] == [4, 4]
    assert [len(group[0]) for group in partial_masks(LAPLACIAN)] == [4, 4]
    assert [len(group[0]) for group in partial_masks(STEERED)] == [4]
    # the padding of a short group carries zero weight
    assert partial_masks(LAPLACIAN)[1][1][1:] == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("name", sorted(MASKS))
def test_flat_image_gives_zero(name):
    operands, sums = partial_sums(np.full((6, 6), 0.7), MASKS[name])
    groups = len(partial_masks(MASKS[name]))
    assert len(operands) == len(sums) == 16 * groups
    assert np.allclose(sums.reshape(groups, 16).sum(axis=0), 0.0)


def test_flat_image_partial_sums():
    # Sobel's groups cancel on their own, the Laplacian's centre tap does not
    _, sobel = partial_sums(np.full((6, 6), 0.7), SOBEL)
    _, laplacian = partial_sums(np.full((6, 6), 0.7), LAPLACIAN)
    assert np.allclose(sobel, 0.0)
    assert np.allclose(laplacian[:16], -0.175) and np.allclose(laplacian[16:], 0.175)


@pytest.mark.parametrize("left_negative, sign", [(True, 1), (False, -1)])
def test_step_edge_gives_known_sobel_sums(left_negative, sign):
    image = step_image(0.8, left_negative)
    operands, sums = partial_sums(image, SOBEL)
    groups = len(partial_masks(SOBEL))
    per_group = len(sums) // groups
    # pixel in row 1, column 2: its right neighbours sit across the edge
    first = sums[:per_group].reshape(4, 4)
    second = sums[per_group:].reshape(4, 4)
    # taps -1/2 and +1/2 in the top row, -1 and +1 in the middle row
    assert first[0, 1] == pytest.approx(sign * 2.4)
    assert second[0, 1] == pytest.approx(sign * 0.8)
    # far from the edge every partial sum is zero
    assert first[0, 0] == pytest.approx(0.0) and second[0, 3] == pytest.approx(0.0)


def test_partial_sums_add_up_to_the_whole_mask():
    image = edge_image()
    for name, mask in MASKS.items():
        _, sums = partial_sums(image, mask)
        groups = len(partial_masks(mask))
        per_group = len(sums) // groups
        whole = np.zeros(per_group)
        for group in range(groups):
            whole += sums[group * per_group:(group + 1) * per_group]
        inside = image.shape[0] - 2
        expected = [np.sum(mask * image[row - 1:row + 2, column - 1:column + 2])
                    for row in range(1, inside + 1) for column in range(1, inside + 1)]
        assert whole == pytest.approx(expected), name


def test_operands_carry_pixels_then_weights():
    image = step_image(0.5)
    operands, sums = partial_sums(image, STEERED)
    for entry, total in zip(operands, sums):
        assert len(entry) == 8
        assert np.dot(entry[:4], entry[4:]) == pytest.approx(total)
        assert max(abs(value) for value in entry) <= 1.0


def test_edge_image_has_both_levels_in_every_quadrant():
    image = edge_image()
    assert image.shape == (16, 16)
    for row in (0, 8):
        for column in (0, 8):
            quadrant = image[row:row + 8, column:column + 8]
            assert set(np.unique(quadrant)) == {-0.8, 0.8}


def test_errors_against_the_corrected_line():
    # zero reads 1 and +4 reads 13, so a sum of 2 should read 7
    found = errors([7, 9, 4], [2.0, 2.0, 1.0], zero=1, full=13)
    assert found == pytest.approx([0.0, 2.0, 0.0])


def test_row_frames_deal_one_sum_a_column():
    operands = [(float(k),) * 8 for k in range(1, 7)]
    frames, places = row_frames(operands, 4)
    assert frames[0] == [(0.0,) * 8] * 4 and frames[1] == [(1.0,) * 8] * 4
    assert len(frames) == 4
    assert places == [(2, 0), (2, 1), (2, 2), (2, 3), (3, 0), (3, 1)]
    assert frames[3][1] == (6.0,) * 8 and frames[3][2] == (0.0,) * 8 and frames[3][3] == (0.0,) * 8
    for entry, (frame, column) in zip(operands, places):
        assert frames[frame][column] == entry
