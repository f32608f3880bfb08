import pytest

from erdal import tile


# TILE AND RAILS
def test_height():
    assert tile.HEIGHT == pytest.approx(17.64)


@pytest.mark.parametrize("name, centre, width", [
    ("VEE", 0.0, 1.68),
    ("VBB", 5.04, 0.24),
    ("VCS", 5.46, 0.24),
    ("VCC", 17.64, 1.68),
])
def test_rail_centre_and_width(name, centre, width):
    assert tile.rail(name) == (pytest.approx(centre), pytest.approx(width))


def test_bias_rails_keep_the_metal1_space():
    vbb, vbb_width = tile.rail("VBB")
    vcs, vcs_width = tile.rail("VCS")
    assert (vcs - vcs_width / 2) - (vbb + vbb_width / 2) >= 0.18 - 1e-9


def test_unknown_rail_rejected():
    with pytest.raises(KeyError, match="VDD"):
        tile.rail("VDD")


# PIN TRACKS
@pytest.mark.parametrize("index, x", [(0, 0.24), (1, 0.72), (29, 14.16), (32, 15.6), (75, 36.24)])
def test_pin_track_x(index, x):
    assert tile.pin_track_x(index) == pytest.approx(x)


def test_pin_track_rejects_negative_index():
    with pytest.raises(ValueError, match="negative"):
        tile.pin_track_x(-1)


@pytest.mark.parametrize("x", [0.24, 14.16, 14.1596, 14.1604, 36.24])
def test_on_pin_track(x):
    assert tile.on_pin_track(x)


# off by 0.01 um, just past the 0.0005 um tolerance, between tracks and left of the first
@pytest.mark.parametrize("x", [14.15, 14.17, 14.1594, 14.1606, 14.4, 0.0, -0.24])
def test_off_pin_track(x):
    assert not tile.on_pin_track(x)


def test_width_in_sites():
    assert tile.width_in_sites(36.48) == 76


def test_width_in_sites_rejects_half_micron():
    with pytest.raises(ValueError, match="0.5 um"):
        tile.width_in_sites(0.5)


# POWER GRID
# Hand figures for 0.10 mA per um of row at a 16.32 um strap pitch: 0.2 mA/um on the shared rail,
# 0.135 / 1.68 ohm per um, and w r L^2 / 8 midway between straps.
def test_rail_current_limit():
    assert tile.rail_current_limit_ma() == pytest.approx(1.68)


def test_strap_side_current_at_the_recorded_pitch():
    assert tile.strap_side_current_ma() == pytest.approx(1.632)


def test_strap_via_cuts_at_the_recorded_pitch():
    assert tile.strap_via_cuts() == 9


def test_rail_drop_at_the_recorded_pitch():
    assert tile.rail_drop_mv() == pytest.approx(0.535, abs=0.001)


def test_recorded_pitch_is_34_sites_and_within_the_limits():
    assert tile.width_in_sites(tile.STRAP_PITCH) == 34
    assert tile.grid_faults() == []


# 16.80 um (35 sites) carries exactly the 1.68 mA limit
def test_pitch_at_the_rail_current_limit_passes():
    assert tile.grid_faults(pitch=16.80) == []


def test_pitch_just_past_the_rail_current_limit_fails():
    assert tile.grid_faults(pitch=16.81) == ["1.681 mA into a strap from one side is over the rail's 1.68 mA"]


# At 0.005 mA per um the drop reaches 10 mV at a pitch of 315.5 um, before the current limit at 336 um.
def test_pitch_just_under_the_drop_limit_passes():
    assert tile.grid_faults(0.005, 315.4) == []


def test_pitch_just_past_the_drop_limit_fails():
    assert tile.grid_faults(0.005, 315.6) == ["10.005 mV of drop between straps is over 10 mV"]
