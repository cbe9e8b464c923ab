# Source matrix placement

import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from source_matrix import DUMMY, SIZE, UNARY, placement, tracks  # noqa: E402

CENTRE = (SIZE - 1) / 2
UNITS = {0: 1, 1: 2, 2: 4, **{cell: 8 for cell in UNARY}}
CELLS = placement()


def centroid(places):
    rows, columns = zip(*places)
    return sum(rows) / len(rows), sum(columns) / len(columns)


def quadrant(place):
    row, column = place
    return (row > CENTRE, column > CENTRE)


def test_every_cell_is_placed():
    print(f"placement: {len(CELLS)} entries")
    assert set(CELLS) == set(UNITS) | {DUMMY}


@pytest.mark.parametrize("cell", sorted(UNITS))
def test_unit_count(cell):
    assert len(CELLS[cell]) == UNITS[cell]


@pytest.mark.parametrize("cell", sorted(UNITS))
def test_centroid_at_centre(cell):
    row, column = centroid(CELLS[cell])
    print(f"cell {cell}: centroid ({row}, {column})")

    # A lone unit can only sit on one of the four middle sites
    if UNITS[cell] == 1:
        assert abs(row - CENTRE) == 0.5 and abs(column - CENTRE) == 0.5
    else:
        assert (row, column) == (CENTRE, CENTRE)


@pytest.mark.parametrize("cell", UNARY)
def test_unary_cell_is_point_symmetric(cell):
    places = set(CELLS[cell])
    mirrored = {(SIZE - 1 - row, SIZE - 1 - column) for row, column in places}
    assert mirrored == places


@pytest.mark.parametrize("cell", UNARY)
def test_unary_cell_has_two_units_in_each_quadrant(cell):
    counts = {}
    for place in CELLS[cell]:
        counts[quadrant(place)] = counts.get(quadrant(place), 0) + 1
    assert counts == {key: 2 for key in itertools.product((False, True), repeat=2)}


@pytest.mark.parametrize("cell", sorted(CELLS, key=str))
def test_positions_inside_and_unique_within_cell(cell):
    places = CELLS[cell]
    assert len(set(places)) == len(places)
    assert all(0 <= row < SIZE and 0 <= column < SIZE for row, column in places)


@pytest.mark.parametrize("first, second", list(itertools.permutations(sorted(CELLS, key=str), 2)))
def test_cells_share_no_position(first, second):
    assert not set(CELLS[first]) & set(CELLS[second])


def test_matrix_is_full():
    places = [place for places in CELLS.values() for place in places]
    print(f"placement: {len(places)} of {SIZE * SIZE} sites")
    assert sorted(places) == sorted(itertools.product(range(SIZE), repeat=2))


def test_binary_cells_nearest_centre():
    binary = [place for cell in (0, 1, 2, DUMMY) for place in CELLS[cell]]
    unary = [place for cell in UNARY for place in CELLS[cell]]
    spread = max(max(abs(row - CENTRE), abs(column - CENTRE)) for row, column in binary)
    nearest = min(max(abs(row - CENTRE), abs(column - CENTRE)) for row, column in unary)
    assert spread <= nearest


@pytest.mark.parametrize("column", range(SIZE))
def test_column_tracks_are_distinct(column):
    offsets = [offset for (track_column, _), offset in tracks(CELLS).items() if track_column == column]
    assert len(set(offsets)) == len(offsets)
