import math

# SITE
SITE_NAME = "erdal_site"
SITE_WIDTH = 0.48  # Metal2 pitch
TRACK = 0.42  # horizontal Metal1 pitch
HEIGHT_TRACKS = 42
HEIGHT = round(HEIGHT_TRACKS * TRACK, 3)

# RAILS ON METAL1, CENTRED ON TRACKS
# (name, centre track, width in um)
SUPPLY_WIDTH = 1.68
BIAS_WIDTH = 0.24
RAILS = (
    ("VEE", 0, SUPPLY_WIDTH),
    ("VBB", 12, BIAS_WIDTH),
    ("VCS", 13, BIAS_WIDTH),
    ("VCC", HEIGHT_TRACKS, SUPPLY_WIDTH),
)

# DEVICE ROWS
# npn13G2 centres sit on one line; VBB and VCS run inside their substrate rings, under the
# base contacts. rppd resistors lie along x in three rows, each given by the bottom of the
# body: one under the transistors for resistors to VEE, two over them, the upper for resistors
# to VCC. For bodies up to RESISTOR_MAX_WIDTH wide the rows keep EXTBlock 0.31 um from any pSD
# (EXTB.c) and the two upper rows keep their SalBlock 0.42 um apart (Sal.b).
TRANSISTOR_Y = 7.17
RESISTOR_MAX_WIDTH = 2.0
LOWER_ROW_Y = 1.33
MIDDLE_ROW_Y = 11.46
UPPER_ROW_Y = 14.28
NPN_PITCH = 6.70  # npn13G2 substrate rings side by side, pSD edges meeting

# PIN TRACKS ON METAL2
PIN_OFFSET = 0.24
PIN_WIDTH = 0.26
PIN_LAYER = "Metal2"

# SUBSTRATE TIES UNDER VEE
TIE_HEIGHT = 0.78  # ptap1 Activ, from the bottom edge
TIE_INSET = 0.0  # ties run to both sides and merge with the neighbour's

# BLOCK POWER GRID
# Two rows share each VCC and VEE rail. Between two straps the rail current grows towards the
# nearer strap, so one side of a strap carries CELL_MA_PER_UM times STRAP_PITCH.
METAL1_MA_PER_UM = 1.0  # kit tech LEF, DC
METAL1_OHM_PER_SQUARE = 0.135  # kit tech LEF
VIA1_MA_PER_CUT = 0.4  # kit tech LEF, DC
CELL_MA_PER_UM = 0.10  # densest cell: erdal_bias_1, 2.74 mA in 27.36 um at 3.465 V and 125 C
STRAP_PITCH = 16.32  # 34 sites
DROP_LIMIT_MV = 10.0


def rail(name):
    """Centre y and width of a rail."""
    for rail_name, track, width in RAILS:
        if rail_name == name:
            return round(track * TRACK, 3), width
    raise KeyError(f"no rail named {name}")


def pin_track_x(index):
    """x of Metal2 pin track number index, from the cell origin."""
    if index < 0:
        raise ValueError(f"pin track {index} is negative")
    return round(PIN_OFFSET + index * SITE_WIDTH, 3)


def on_pin_track(x, tolerance=0.0005):
    offset = (x - PIN_OFFSET) / SITE_WIDTH
    return offset * SITE_WIDTH > -tolerance and abs(offset - round(offset)) * SITE_WIDTH <= tolerance


def width_in_sites(width):
    sites = width / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        raise ValueError(f"width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return round(sites)


def rail_current_limit_ma():
    """DC limit of one shared supply rail."""
    return METAL1_MA_PER_UM * SUPPLY_WIDTH


def strap_side_current_ma(cell_ma_per_um=CELL_MA_PER_UM, pitch=STRAP_PITCH):
    """Rail current arriving at a strap from one side: two rows, half a pitch each."""
    return 2 * cell_ma_per_um * pitch / 2


def strap_via_cuts(cell_ma_per_um=CELL_MA_PER_UM, pitch=STRAP_PITCH):
    """Via1 cuts from a strap down to a shared rail, fed from both sides."""
    return math.ceil(round(2 * strap_side_current_ma(cell_ma_per_um, pitch) / VIA1_MA_PER_CUT, 9))


def rail_drop_mv(cell_ma_per_um=CELL_MA_PER_UM, pitch=STRAP_PITCH):
    """Largest drop along a shared rail between two straps, midway, under an even load."""
    ma_per_um = 2 * cell_ma_per_um
    half = pitch / 2
    return ma_per_um * METAL1_OHM_PER_SQUARE / SUPPLY_WIDTH * half * half / 2


def grid_faults(cell_ma_per_um=CELL_MA_PER_UM, pitch=STRAP_PITCH):
    """The limits of a shared rail that a strap pitch breaks, as messages."""
    faults = []
    current = strap_side_current_ma(cell_ma_per_um, pitch)
    if round(current, 9) > rail_current_limit_ma():
        faults.append(f"{current:.3f} mA into a strap from one side is over the rail's {rail_current_limit_ma():g} mA")
    drop = rail_drop_mv(cell_ma_per_um, pitch)
    if round(drop, 9) > DROP_LIMIT_MV:
        faults.append(f"{drop:.3f} mV of drop between straps is over {DROP_LIMIT_MV:g} mV")
    return faults
