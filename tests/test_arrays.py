import pytest

from blocks.gyrator import devices
from jerboa.arrays import DUMMY, CapArray, Member, ResArray, centroid, grid_pattern, ringed, row_pattern


def names(grid):
    return {name for row in grid for name in row}


# GRID PATTERNS
@pytest.mark.parametrize("counts", [{"a": 8, "b": 8}, {"c": 16}, {"a": 5, "b": 4}, {"a": 3, "b": 2, "c": 4},
                                    {"a": 6, "b": 2}, {"a": 7}])
def test_every_member_shares_the_grid_centre(counts):
    grid = grid_pattern(counts)
    rows, cols = len(grid), len(grid[0])
    for name, count in counts.items():
        assert sum(row.count(name) for row in grid) == count
        assert centroid(grid, name) == pytest.approx(((rows - 1) / 2, (cols - 1) / 2))


def test_two_equal_capacitors_make_a_checkerboard():
    grid = grid_pattern({"a": 8, "b": 8})
    assert (len(grid), len(grid[0])) == (4, 4)
    for row in range(4):
        for col in range(4):
            assert grid[row][col] == ("a" if (row + col) % 2 == 0 else "b")


def test_leftover_places_are_dummies_on_mirrored_places():
    grid = grid_pattern({"a": 4, "b": 2}, rows=2, cols=4)
    assert sum(row.count(DUMMY) for row in grid) == 2
    assert centroid(grid, DUMMY) == pytest.approx((0.5, 1.5))


def test_ring_surrounds_the_core():
    grid = ringed(grid_pattern({"c": 16}))
    assert (len(grid), len(grid[0])) == (6, 6)
    assert sum(row.count(DUMMY) for row in grid) == 20
    assert all(name == DUMMY for name in grid[0] + grid[-1])


@pytest.mark.parametrize("counts, rows, cols, message", [
    ({}, None, None, "at least one unit"),
    ({"a": 3, "b": 3}, None, None, "odd members"),
    ({"a": 3}, 2, 2, "no centre unit"),
    ({"a": 9}, 2, 4, "fewer than 9"),
    ({"a": 4}, 2, None, "both rows and cols"),
])
def test_grid_refuses_counts_without_a_centroid_pattern(counts, rows, cols, message):
    with pytest.raises(ValueError, match=message):
        grid_pattern(counts, rows, cols)


# ROW PATTERNS
def test_divider_row_is_a_palindrome():
    row = row_pattern({"top": 16, "bottom": 9})
    assert row == tuple(reversed(row))
    assert row.count("top") == 16 and row.count("bottom") == 9
    assert row[len(row) // 2] == "bottom"


@pytest.mark.parametrize("counts, message", [({"a": 3, "b": 5}, "no centre unit"), ({"a": 1, "b": 1, "c": 1}, "one centre place")])
def test_row_refuses_more_than_one_odd_member(counts, message):
    with pytest.raises(ValueError, match=message):
        row_pattern(counts)


# SPECS
def test_series_chain_runs_through_its_bars_in_row_order():
    spec = ResArray("div", 9.8, (Member("top", 2, "vdd", "mid"), Member("bottom", 1, "mid", "vss")))
    assert spec.row() == (DUMMY, "top", "bottom", "top", DUMMY)
    assert spec.chains()["top"] == [(1, "vdd", "top_1"), (3, "top_1", "mid")]
    assert spec.chains()["bottom"] == [(2, "mid", "vss")]
    assert spec.ports == ("vdd", "mid", "vss")


def test_parallel_member_has_every_bar_between_its_ends():
    spec = ResArray("par", 5.0, (Member("r", 4, "a", "b", join="parallel"),), dummies=2)
    assert spec.row() == (DUMMY,) * 2 + ("r",) * 4 + (DUMMY,) * 2
    assert spec.chains()["r"] == [(place, "a", "b") for place in range(2, 6)]


@pytest.mark.parametrize("build, message", [
    (lambda: CapArray("x", 0.9, 5.0, (Member("c", 4, "a", "b"),)), "below the kit"),
    (lambda: CapArray("x", 1.0, 25.0, (Member("c", 4, "a", "b"),)), "20 to 1"),
    (lambda: CapArray("x", 5.0, 5.0, ()), "at least one member"),
    (lambda: CapArray("x", 5.0, 5.0, (Member("a", 3, "p", "q"), Member("b", 3, "r", "q"))), "odd members"),
    (lambda: ResArray("x", 0.4, (Member("r", 2, "a", "b"),)), "below the kit"),
    (lambda: ResArray("x", 5.0, (Member("r", 2, "a", "b"),), w=0.5), "not one of the kit"),
    (lambda: Member("r", 0, "a", "b"), "at least 1"),
    (lambda: Member("r", 2, "a", "a"), "both ends"),
    (lambda: Member("dummy", 2, "a", "b"), "dummy units"),
])
def test_bad_specs_are_refused(build, message):
    with pytest.raises(ValueError, match=message):
        build()


# GYRATOR CELLS FROM THE TABLES
def test_gyrator_arrays_hold_the_sized_units():
    assert devices.C_ARRAY.units().__len__() == 36
    assert sum(1 for *_, member in devices.C_ARRAY.units() if member) == devices.bank("c").count
    assert devices.RD_ARRAY.row().count("rd") == devices.chain("rd").count
    assert devices.RD_ARRAY.l == devices.RD_BAR.l
    divider = devices.DIVIDER_ARRAY.row()
    assert divider.count("divider_top") == 16 and divider.count("divider_bottom") == 9
    assert devices.DIVIDER_ARRAY.ports == ("vdd", "vdiv", "vss")
    assert names(devices.C_ARRAY.grid()) == {"c", DUMMY}
