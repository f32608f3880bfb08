import pytest

from erdal import tile

TRACKS = (0, 1, 29, 75)


def on_grid(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-9


def test_height_is_whole_metal1_tracks():
    assert on_grid(tile.HEIGHT, tile.TRACK)
    assert tile.TRACK == 0.42


@pytest.mark.parametrize("name", [name for name, _track, _width in tile.RAILS])
def test_rail_centred_on_metal1_track(name):
    centre, _width = tile.rail(name)
    assert on_grid(centre, 0.42)


def test_supply_rails_centred_on_cell_edges():
    assert tile.rail("VEE")[0] == 0
    assert tile.rail("VCC")[0] == tile.HEIGHT


@pytest.mark.parametrize("name", ["VBB", "VCS"])
def test_bias_rail_inside_cell(name):
    centre, width = tile.rail(name)
    assert 0 < centre - width / 2 and centre + width / 2 < tile.HEIGHT


def test_unknown_rail_rejected():
    with pytest.raises(KeyError, match="VDD"):
        tile.rail("VDD")


@pytest.mark.parametrize("index", TRACKS)
def test_pin_track_x(index):
    assert tile.pin_track_x(index) == pytest.approx(0.24 + index * 0.48, abs=1e-9)


def test_pin_track_rejects_negative_index():
    with pytest.raises(ValueError, match="negative"):
        tile.pin_track_x(-1)


@pytest.mark.parametrize("index", TRACKS)
def test_on_pin_track_true_on_track(index):
    assert tile.on_pin_track(tile.pin_track_x(index))


# off by 0.01 um, and just past the 0.0005 um limit
@pytest.mark.parametrize("offset", [-0.01, 0.01, -0.0006, 0.0006])
@pytest.mark.parametrize("index", TRACKS)
def test_on_pin_track_false_off_track(index, offset):
    assert not tile.on_pin_track(tile.pin_track_x(index) + offset)


def test_on_pin_track_false_left_of_first_track():
    assert not tile.on_pin_track(-0.24)


# just inside the limit
@pytest.mark.parametrize("index, offset", [
    (0, -0.0004),
    (0, 0.0004),
    (29, -0.0004),
    (29, 0.0004),
])
def test_on_pin_track_true_within_tolerance(index, offset):
    assert tile.on_pin_track(tile.pin_track_x(index) + offset)


def test_width_in_sites():
    assert tile.width_in_sites(76 * 0.48) == 76


def test_width_in_sites_rejects_half_micron():
    with pytest.raises(ValueError, match="0.5 um"):
        tile.width_in_sites(0.5)


# POWER GRID
def test_rail_current_limit_from_metal1_width():
    assert tile.rail_current_limit_ma() == pytest.approx(1.0 * tile.SUPPLY_WIDTH)


def test_strap_side_current_from_two_half_pitches():
    assert tile.strap_side_current_ma(0.1, 20.0) == pytest.approx(2 * 0.1 * 10.0)


def test_strap_via_cuts_carry_both_sides():
    both_sides = 2 * tile.strap_side_current_ma()
    cuts = tile.strap_via_cuts()
    assert cuts * tile.VIA1_MA_PER_CUT >= both_sides
    assert (cuts - 1) * tile.VIA1_MA_PER_CUT < both_sides


def test_strap_pitch_keeps_shared_rail_within_limit():
    assert tile.strap_side_current_ma() <= tile.rail_current_limit_ma()


def test_strap_pitch_is_whole_sites():
    tile.width_in_sites(tile.STRAP_PITCH)
