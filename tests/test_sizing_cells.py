import pytest

from blocks.gyrator import devices
from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.cells import cells_section, divider_ratio, member_value
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import lock_corners
from blocks.gyrator.sizing.passives import passive_corners
from jerboa.arrays import Member, ResArray


def test_divider_ratio_is_the_bottom_share_of_the_bars():
    assert divider_ratio() == pytest.approx(9 / 25)


def test_divider_with_other_ends_is_refused():
    spec = ResArray("d", 9.8, (Member("top", 3, "vdd", "mid"), Member("bottom", 1, "mid", "vss")))
    with pytest.raises(SizingError, match="vdiv"):
        divider_ratio(spec)


def test_series_and_parallel_members():
    bar = passives.bar_resistance(9.8, "nominal", 27.0, "simulator")
    spec = ResArray("r", 9.8, (Member("s", 4, "a", "b"), Member("p", 4, "c", "d", join="parallel")))
    assert member_value(spec, spec.members[0], 27.0, "nominal", "nominal") == pytest.approx(4 * bar)
    assert member_value(spec, spec.members[1], 27.0, "nominal", "nominal") == pytest.approx(bar / 4)


def test_rd_and_c_at_tt_match_the_loop_figures():
    rd = member_value(devices.RD_ARRAY, devices.RD_ARRAY.members[0], 27.0, "nominal", "nominal")
    c = member_value(devices.C_ARRAY, devices.C_ARRAY.members[0], 27.0, "nominal", "nominal")
    assert rd == pytest.approx(4.10e6, rel=0.01)
    assert c == pytest.approx(5.0e-12, rel=0.01)


def test_section_lists_every_cell_at_every_corner():
    corners = lock_corners()
    lines, outcomes = cells_section(corners, passive_corners())
    assert outcomes == []
    for spec in devices.PASSIVE_ARRAYS:
        assert any(line.split()[:1] == [spec.name] for line in lines)
    assert all(corner.name in lines[1] for corner in corners)


def test_section_without_the_levels_of_a_corner_fails():
    with pytest.raises(SizingError, match="no passive levels"):
        cells_section(lock_corners(), {})
