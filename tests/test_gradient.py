# ----------------------------------------------------------------------------
# test_gradient.py    gradient figures of known placements
# ----------------------------------------------------------------------------
import pytest

import gradient

TINY = [["L1", "M1"],
        ["M1", "D"]]


def common_centroid():
    quadrant = [[None] * 8 for _ in range(8)]
    places = [(r, c) for r in range(8) for c in range(8) if (r, c) not in ((7, 7), (7, 6))]
    for index, (r, c) in enumerate(places):
        quadrant[r][c] = f"M{index // 2 + 1}"
    table = [row + row[::-1] for row in quadrant]
    table = table + [list(row) for row in table[::-1]]
    centre = [(7, 7), (7, 8), (8, 7), (8, 8), (7, 6), (7, 9), (8, 6), (8, 9)]
    for k, (r, c) in enumerate(centre):
        table[r][c] = f"L{k + 1}" if k < 7 else "D"
    return table


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_tiny_by_hand():
    # Along x, L1 carries 1 - g/2 and M1 exactly 2, so the codes give
    # 0, 1 - g/2, 2, 3 - g/2 and the step is 1 - g/6. Along y, L1 carries
    # 1 + g/2 and the step is 1 + g/6, which gives the smaller figures.
    g = 0.01
    figures = gradient.figures(TINY, g)
    assert figures["linear_inl_lsb"] == pytest.approx((g / 3) / (1 - g / 6), rel=1e-9)
    assert figures["linear_dnl_lsb"] == pytest.approx((2 * g / 3) / (1 - g / 6), rel=1e-9)
    assert figures["quadratic_inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["quadratic_dnl_lsb"] == pytest.approx(0, abs=1e-12)


def test_tiny_centroids():
    offsets = gradient.centroids(gradient.read_table(TINY))
    assert offsets == {"L1": (-0.5, 0.5), "M1": (0.0, 0.0)}


def test_mirrored_centroids_at_centre():
    offsets = gradient.centroids(gradient.read_table(common_centroid()))
    assert all(offsets[f"M{k}"] == (0.0, 0.0) for k in range(1, 32))


# ----------------------------------------------------------------------------
# Placements compared
# ----------------------------------------------------------------------------

def test_blocks_worse_than_common_centroid():
    blocked = gradient.figures(gradient.blocked())
    mirrored = gradient.figures(common_centroid())
    assert blocked["linear_inl_lsb"] > 10 * mirrored["linear_inl_lsb"]
    assert blocked["linear_dnl_lsb"] > mirrored["linear_dnl_lsb"]


def test_blocks_move_centroids():
    offsets = gradient.centroids(gradient.read_table(gradient.blocked()))
    assert max(abs(x) + abs(y) for x, y in offsets.values()) > 5


# ----------------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [
    None,
    [],
    [[]],
    [["L1", "M1"], ["M1"]],
    [["L1", "M1"], ["M1", "X"]],
    [["L1", "M1"], ["M1", "M1"]],
    [["L1", "M2"], ["M2", "D"]],
    [["L1", "L2"], ["M1", "M1"]],
    [["L1", "M1"], ["M1", None]],
    ["L1 M1", "M1 D"],
])
def test_bad_table_raises(rows):
    with pytest.raises(gradient.PlacementError):
        gradient.figures(rows)


def test_blocked_table_counts():
    table = gradient.read_table(gradient.blocked())
    assert table.shape == (16, 16)
    assert (table == "M16").sum() == 8
    assert (table == "D").sum() == 1
