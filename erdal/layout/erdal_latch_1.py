from erdal import tile
from erdal.layout.draw import VIA1_M2_ENCLOSURE, VIA1_SIZE, Cell

SITES = 98
ROW = ("Q4", "Q3", "Q1", "Q2", "Q5", "Q6", "Q7")
PIN_TRACKS = {"Q_N": 27, "Q": 28, "D": 41, "D_N": 42, "CLK": 69, "CLK_N": 70}

# CHANNELS OVER THE CORES, ON METAL2
HOLD_Y = 8.82  # Q6 collector to the hold pair's emitters
Q_Y = 9.66  # Q from R_L2 to Q4's collector and Q3's base
Q_N_Y = 11.34  # Q_N over the hold pair to Q4's base, far from Q
PIN_TOP = Q_N_Y + 0.85

# WIDTHS FOR THE 1 mA PATHS
CHANNEL_WIDTH = 0.5
BUS_WIDTH = 0.9  # emitter buses on Metal2
LINK_WIDTH = 0.4  # Metal1 between collector bars
RISER_WIDTH = 0.5  # Metal1
JOG = 1.6  # from a transistor's centre to a jog in the gap beside it


def build(netlist):
    cell = Cell("erdal_latch_1", SITES, netlist)
    cell.frame()

    # TRANSISTORS
    q4, q3, q1, q2, q5, q6, q7 = (cell.npn(name, tile.NPN_PITCH * (index + 0.5)) for index, name in enumerate(ROW))
    cell.ring_to_side(q7)

    # RESISTORS
    r_l1 = cell.resistor("R_L1", tile.UPPER_ROW_Y, "R", q1.pin("C").x1 - 0.45)
    r_l2 = cell.resistor("R_L2", tile.UPPER_ROW_Y, "L", q2.pin("C").x0 + 0.45)
    r_e = cell.resistor("R_E", tile.LOWER_ROW_Y, "R", q7.bbox.cx)

    # SUPPLY CONNECTIONS
    cell.to_rail(r_l1.pin("L"), "VCC")
    cell.to_rail(r_l2.pin("R"), "VCC")
    cell.to_rail(r_e.pin("L"), "VEE")

    # TAIL SOURCE
    cell.base_on_rail(q7, "VCS")
    cell.emitter_to(q7, r_e.pin("R"))

    # DATA AND CLOCK INPUTS
    cell.input_pin("D", q1, PIN_TRACKS["D"])
    cell.input_pin("D_N", q2, PIN_TRACKS["D_N"])
    cell.input_pin("CLK", q5, PIN_TRACKS["CLK"])
    cell.input_pin("CLK_N", q6, PIN_TRACKS["CLK_N"])

    # DATA AND TAIL: EMITTER BUS, THEN A JOG UP TO THE NEXT COLLECTOR
    for pair, upper in (((q1, q2), q5), ((q5, q6), q7)):
        x = pair[1].bbox.cx + JOG
        bus = cell.emitter_bus(pair, BUS_WIDTH, x1=x + 0.35)
        collector = upper.pin("C")
        cell.via1(x, bus.cy, columns=2, rows=2)
        cell.wire("Metal1", [(x, bus.cy), (x, collector.cy)], RISER_WIDTH)
        cell.rect("Metal1", x, collector.y0, collector.x0 + 0.1, collector.y1)

    # HOLD: Q6 COLLECTOR BACK OVER THE ROW TO THE HOLD PAIR
    collector = q6.pin("C")
    x = q6.bbox.cx - JOG
    cell.rect("Metal1", x, collector.y0, collector.x0 + 0.1, collector.y1)
    cell.via1(x, collector.cy, columns=2, rows=2)
    landing = q3.pin("E", "Metal2")
    cell.wire("Metal2", [(x, collector.cy), (x, HOLD_Y), (landing.cx + 0.45, HOLD_Y),
                         (landing.cx + 0.45, landing.cy)], CHANNEL_WIDTH)
    cell.emitter_bus((q4, q3), BUS_WIDTH)

    # LOADS ON THE DATA PAIR'S COLLECTORS
    # The risers stop at the collector bars, clear of the emitter Metal1 under them.
    for load, side, transistor in ((r_l1, "R", q1), (r_l2, "L", q2)):
        head, collector = load.pin(side), transistor.pin("C")
        cell.rect("Metal1", head.cx - RISER_WIDTH / 2, collector.y0, head.cx + RISER_WIDTH / 2, head.y0 + 0.3)

    # Q_N: Q3 AND Q1 COLLECTORS, ACROSS TO Q4'S BASE
    left, right = q3.pin("C"), q1.pin("C")
    cell.rect("Metal1", left.x1 - 0.1, left.cy - LINK_WIDTH / 2, right.x0 + 0.1, left.cy + LINK_WIDTH / 2)
    pin_x = tile.pin_track_x(PIN_TRACKS["Q_N"])
    cell.wire("Metal1", [(pin_x, left.cy), (pin_x, Q_N_Y)])
    cell.via1(pin_x, Q_N_Y, metal2_x=(tile.PIN_WIDTH - VIA1_SIZE) / 2)
    base = q4.pin("B")
    x = q4.bbox.cx - JOG
    cell.wire("Metal1", [(base.x0 + 0.1, base.cy), (x, base.cy), (x, Q_N_Y)], base.y1 - base.y0)
    cell.via1(x, Q_N_Y)
    half = tile.PIN_WIDTH / 2
    cell.rect("Metal2", x - VIA1_SIZE / 2 - VIA1_M2_ENCLOSURE, Q_N_Y - half, pin_x, Q_N_Y + half)
    cell.pin("Q_N", PIN_TRACKS["Q_N"], Q_N_Y - half, PIN_TOP)

    # Q: R_L2 BACK TO Q4'S COLLECTOR AND Q3'S BASE
    collector, base = q4.pin("C"), q3.pin("B")
    x = q4.bbox.cx + JOG
    cell.rect("Metal1", collector.x1 - 0.1, collector.cy - LINK_WIDTH / 2, x, collector.cy + LINK_WIDTH / 2)
    cell.rect("Metal1", x - RISER_WIDTH / 2, base.y0, x + RISER_WIDTH / 2, Q_Y)
    cell.rect("Metal1", x, base.y0, base.x0 + 0.1, base.y1)
    cell.via1(x, Q_Y, columns=3)
    load = r_l2.pin("L")
    cell.via1(load.cx, Q_Y, columns=3)
    cell.wire("Metal2", [(x, Q_Y), (load.cx, Q_Y)], CHANNEL_WIDTH)
    cell.pin("Q", PIN_TRACKS["Q"], Q_Y - CHANNEL_WIDTH / 2, PIN_TOP)
    return cell
