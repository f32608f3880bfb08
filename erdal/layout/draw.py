import klayout.db as db

from erdal import kit, tile

DBU = 0.001

# VIA1 STACK (kit rules V1.a, V1.b, V1.c1, V2.c1 with margin)
VIA1_SIZE = 0.19
VIA1_SPACE = 0.22
VIA1_M1_ENCLOSURE = 0.05
VIA1_M2_ENCLOSURE = 0.05
METAL1_WIDTH = 0.20
METAL2_WIDTH = 0.26


class LayoutError(RuntimeError):
    pass


GRID = 5  # dbu, the kit's drawing grid
BIAS_BASE_WIDTH = 0.3  # Metal1 from a current source's base down to VCS

# WIRES ON A STAGE'S CURRENT PATH
# Sized for 1.19 mA, the largest DC current of any wire in the headroom runs (a tail at typ,
# 3.465 V and 125 C), against the kit tech LEF's average DC limits in erdal.tile.
WIDE_METAL1 = 1.4  # 85 % of the Metal1 limit
WIDE_METAL2 = 0.7  # 85 % of the Metal2 limit
WIDE_CUTS = 2  # Via1 array of 2 x 2 cuts, 74 % of four cuts' limit
STRAP_WIDTH = WIDE_METAL1  # Metal1 from a resistor head to a supply rail
WIDE_SPACE = 0.22  # Metal1 beside a wire over 0.3 um wide, for a run over 1 um (kit rule M1.e)
PLATE_RISE = 0.5  # Metal1 over a collector bar, above its top edge
PIN_HALF_LENGTH = 0.4  # an input pin's Metal2 beyond its via, up and down

# GATE STRAP OF A MOS CAPACITOR, BELOW ITS ACTIV (kit rules Gat.d, Cnt.a, Cnt.b, Cnt.c, M1.c1 with margin)
CONTACT_SIZE = 0.16
CONTACT_SPACE = 0.18
GATE_BAR = (-0.62, -0.10)  # GatPoly joining the fingers, y from the bottom of the Activ
GATE_CONTACT_Y = -0.36  # contact centres on the bar
GATE_STRAP = (-0.49, -0.23)  # Metal1 over the contacts, 0.23 um clear of the source and drain strips


def _dbu(value):
    """um to database units, on the drawing grid."""
    return int(round(value / DBU / GRID)) * GRID


class Box:
    """A rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = min(x0, x1), min(y0, y1)
        self.x1, self.y1 = max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Device:
    """A placed PCell: its bounding box and terminal shapes in cell um."""

    def __init__(self, name, bbox, pins):
        self.name = name
        self.bbox = bbox
        self.pins = pins  # terminal -> list of (layer, Box)

    def pin(self, terminal, layer=None):
        shapes = self.pins.get(terminal, [])
        for shape_layer, box in shapes:
            if layer is None or shape_layer == layer:
                return box
        raise LayoutError(f"{self.name} has no terminal {terminal} on {layer or 'any layer'}")


class Cell:
    """One row cell on the Erdal tile; device sizes come from its netlist where one is given."""

    def __init__(self, name, sites, netlist=None):
        self.name = name
        self.width = round(sites * tile.SITE_WIDTH, 3)
        try:
            whole = tile.width_in_sites(self.width)
        except ValueError as error:
            raise LayoutError(f"{name}: {error}") from None
        if whole < 1:
            raise LayoutError(f"{name}: {sites} sites is no width")
        self.height = tile.HEIGHT
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = kit.pcell_library()
        self.devices = {}
        self.ports = []
        self.labels = []
        self.netlist = netlist

    # SHAPES

    def layer(self, name):
        number, datatype = kit.LAYERS[name]
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) == (number, datatype):
                return index
        return self.layout.layer(number, datatype)

    def rect(self, layer, x0, y0, x1, y1):
        box = Box(x0, y0, x1, y1)
        if box.x1 - box.x0 <= 0 or box.y1 - box.y0 <= 0:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {box}")
        self.top.shapes(self.layer(layer)).insert(
            db.Box(_dbu(box.x0), _dbu(box.y0), _dbu(box.x1), _dbu(box.y1)))
        return box

    def wire(self, layer, points, width=None):
        """A Manhattan wire through points, each segment extended by half its width."""
        if width is None:
            width = METAL1_WIDTH if layer == "Metal1" else METAL2_WIDTH
        half = width / 2
        if len(points) < 2:
            raise LayoutError(f"{self.name}: a wire needs two points")
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise LayoutError(f"{self.name}: wire segment {xa},{ya} to {xb},{yb} is not Manhattan")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                      max(xa, xb) + half, max(ya, yb) + half)

    def via1(self, x, y, columns=1, rows=1, metal2_x=VIA1_M2_ENCLOSURE, metal1_y=VIA1_M1_ENCLOSURE):
        """Via1 cuts centred on x, y with Metal1 and Metal2 pads.

        metal2_x narrows the Metal2 pad sideways, so that a pad on a pin track keeps the
        Metal2 space to the next track; metal1_y narrows the Metal1 pad to fit a thin rail.
        Each pad keeps the full enclosure on its other two sides."""
        pitch = VIA1_SIZE + VIA1_SPACE
        span_x = columns * VIA1_SIZE + (columns - 1) * VIA1_SPACE
        span_y = rows * VIA1_SIZE + (rows - 1) * VIA1_SPACE
        x0, y0 = x - span_x / 2, y - span_y / 2
        for column in range(columns):
            for row in range(rows):
                cx0 = x0 + column * pitch
                cy0 = y0 + row * pitch
                self.rect("Via1", cx0, cy0, cx0 + VIA1_SIZE, cy0 + VIA1_SIZE)
        self.rect("Metal1", x0 - VIA1_M1_ENCLOSURE, y0 - metal1_y,
                  x0 + span_x + VIA1_M1_ENCLOSURE, y0 + span_y + metal1_y)
        self.rect("Metal2", x0 - metal2_x, y0 - VIA1_M2_ENCLOSURE,
                  x0 + span_x + metal2_x, y0 + span_y + VIA1_M2_ENCLOSURE)

    def label(self, net, layer, box):
        """A port: pin shape and text on metal, drawn in the top cell when written."""
        if layer not in ("Metal1", "Metal2"):
            raise LayoutError(f"{self.name}: port {net} on {layer}")
        self.ports.append((net, layer, box))

    def net_label(self, net, layer, x, y):
        """Text naming an inner net on the drawn metal, with no pin shape, so that the net keeps
        its name in extraction without becoming a port."""
        if layer not in ("Metal1", "Metal2"):
            raise LayoutError(f"{self.name}: net label {net} on {layer}")
        self.labels.append((net, layer, x, y))

    # DEVICES

    def device(self, name, pcell, params, x, y, rotation=0):
        """Place a kit PCell with its origin at x, y, turned by a multiple of 90 degrees."""
        if name in self.devices:
            raise LayoutError(f"{self.name}: device {name} placed twice")
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise LayoutError(f"{self.name}: the kit has no PCell {pcell}")
        trans = db.Trans(rotation // 90, False, _dbu(x), _dbu(y))
        self.top.insert(db.CellInstArray(variant.cell_index(), trans))
        bbox = variant.bbox().transformed(trans)
        pins = _terminals(self.layout, variant, pcell, trans)
        device = Device(name, Box(bbox.left * DBU, bbox.bottom * DBU, bbox.right * DBU, bbox.top * DBU), pins)
        device.placed = (variant, trans)
        self.devices[name] = device
        return device

    def _size(self, name, param):
        if self.netlist is None:
            raise LayoutError(f"{self.name}: no netlist gives the size of {name}")
        return self.netlist.size_um(name, param)

    def npn(self, name, x):
        """npn13G2 of the netlist's Nx, centred at x on the transistor line."""
        return self.device(name, "npn13G2", {"Nx": int(self._size(name, "Nx"))}, x, tile.TRANSISTOR_Y)

    def resistor(self, name, row_y, head, x):
        """rppd of the netlist's size lying along x in a row, its head L or R centred on x.

        Returns the device with its heads as terminals L and R."""
        width, length = self._size(name, "w"), self._size(name, "l")
        if width > tile.RESISTOR_MAX_WIDTH:
            raise LayoutError(f"{self.name}: {name} is {width} um wide, over the rows' {tile.RESISTOR_MAX_WIDTH} um")
        head_offset = 0.28  # head centre beyond the body end
        if head == "R":
            origin = x - head_offset
        elif head == "L":
            origin = x + head_offset + length
        else:
            raise LayoutError(f"{self.name}: head {head} is not L or R")
        device = self.device(name, "rppd", {"w": f"{width}u", "l": f"{length}u"}, origin, row_y, 90)
        heads = sorted((box for shapes in device.pins.values() for _layer, box in shapes), key=lambda box: box.cx)
        if len(heads) != 2:
            raise LayoutError(f"{self.name}: {name} has {len(heads)} heads")
        device.pins = {"L": [("Metal1", heads[0])], "R": [("Metal1", heads[1])]}
        if abs(device.pin(head).cx - x) > 0.002:
            raise LayoutError(f"{self.name}: {name} head {head} lands at {device.pin(head).cx:.3f}, not {x}")
        return device

    def mos_capacitor(self, name, x, y, vee_side, bar_y):
        """sg13_hv_nmos of the netlist's w, l and ng wired as a capacitor, its Activ's lower left corner at x, y.

        The fingers are joined by a GatPoly bar below the Activ and strapped on Metal1 (terminal G).
        Every source and drain strip takes a Via1 at bar_y onto a Metal2 bar, which goes down to the
        VEE rail over the first or last strip (vee_side L or R). The bulk is the substrate, tied to VEE
        by the cell's ties."""
        width, length = self._size(name, "w"), self._size(name, "l")
        fingers = self._size(name, "ng")
        if fingers != int(fingers) or fingers < 1:
            raise LayoutError(f"{self.name}: {name} has ng={fingers:g}")
        params = {"w": f"{width}u", "l": f"{length}u", "ng": int(fingers)}
        device = self.device(name, "nmosHV", params, x, y)
        strips, gates = self._mos_shapes(device)
        if len(gates) != int(fingers) or len(strips) != int(fingers) + 1:
            raise LayoutError(f"{self.name}: {name} has {len(gates)} gates and {len(strips)} strips, "
                              f"not {int(fingers)} and {int(fingers) + 1}")
        activ_y0 = min(strip.y0 for strip in strips)
        activ_y1 = max(strip.y1 for strip in strips)
        if abs(activ_y0 - y) > 0.002:
            raise LayoutError(f"{self.name}: {name} strips start at y {activ_y0:.3f}, not {y}")

        # GATE STRAP
        left, right = gates[0].x0, gates[-1].x1
        self.rect("GatPoly", left, y + GATE_BAR[0], right, y + GATE_BAR[1])
        contact_y = y + GATE_CONTACT_Y
        half = CONTACT_SIZE / 2
        for gate in gates:
            for offset in (-(CONTACT_SIZE + CONTACT_SPACE) / 2, (CONTACT_SIZE + CONTACT_SPACE) / 2):
                cx = gate.cx + offset
                self.rect("Cont", cx - half, contact_y - half, cx + half, contact_y + half)
        strap = self.rect("Metal1", left, y + GATE_STRAP[0], right, y + GATE_STRAP[1])

        # SOURCE AND DRAIN TO VEE
        if not activ_y0 + VIA1_SIZE / 2 + VIA1_M1_ENCLOSURE <= bar_y <= activ_y1 - VIA1_SIZE / 2 - VIA1_M1_ENCLOSURE:
            raise LayoutError(f"{self.name}: the Metal2 bar of {name} at y {bar_y} misses its strips")
        if vee_side not in ("L", "R"):
            raise LayoutError(f"{self.name}: side {vee_side} of {name} is not L or R")
        vee_x = strips[0].cx if vee_side == "L" else strips[-1].cx
        for strip in strips:
            self.via1(strip.cx, bar_y)
        self.wire("Metal2", [(strips[0].cx, bar_y), (strips[-1].cx, bar_y)])
        # The cut lands on the inner half of VEE, so that its Metal2 pad keeps the Metal2 space to
        # the pad of the mirrored row across the rail.
        vee, width = tile.rail("VEE")
        landing = vee + width / 4
        self.wire("Metal2", [(vee_x, bar_y), (vee_x, landing)])
        self.via1(vee_x, landing)
        device.pins = {"G": [("Metal1", strap)], "SD": [("Metal1", strip) for strip in strips]}
        return device

    def _mos_shapes(self, device):
        """Source and drain strips (Metal1) and gate fingers (GatPoly) of a placed MOS PCell, left to right."""
        variant, trans = device.placed
        found = {}
        for layer in ("Metal1", "GatPoly"):
            boxes = [_box(shape.bbox().transformed(trans)) for shape in variant.shapes(self.layer(layer)).each()]
            found[layer] = sorted(boxes, key=lambda box: box.cx)
        return found["Metal1"], found["GatPoly"]

    # TILE

    def rails(self):
        for net, _track, width in tile.RAILS:
            centre, _ = tile.rail(net)
            box = self.rect("Metal1", 0, centre - width / 2, self.width, centre + width / 2)
            self.label(net, "Metal1", box)

    def ties(self):
        """ptap1 substrate ties under VEE, across the whole width."""
        length = round(self.width - 2 * tile.TIE_INSET, 3)
        self.device("TIE", "ptap1", {"w": f"{length}u", "l": f"{tile.TIE_HEIGHT}u"}, tile.TIE_INSET, 0)

    def boundary(self):
        self.rect("prBoundary", 0, 0, self.width, self.height)

    def frame(self):
        """Rails, substrate ties and boundary, common to every cell."""
        self.rails()
        self.ties()
        self.boundary()

    # ROUTINES SHARED BY THE GENERATORS

    def to_rail(self, head, net, x=None):
        """Metal1 straight up or down from a whole resistor head to the VCC or VEE rail, centred on x."""
        if net not in ("VCC", "VEE"):
            raise LayoutError(f"{self.name}: a resistor head is strapped to VCC or VEE, not {net}")
        rail_y, _width = tile.rail(net)
        self._over_head(head, rail_y, STRAP_WIDTH, x)

    def _over_head(self, head, y, width, x=None):
        """Metal1 of a width from y over the whole of a head, centred on x or on the head."""
        x = head.cx if x is None else x
        if not (x - width / 2 <= head.x0 + 1e-6 and head.x1 <= x + width / 2 + 1e-6):
            raise LayoutError(f"{self.name}: Metal1 at x {x:.3f} does not cover the head at {head.cx:.3f}")
        return self.rect("Metal1", x - width / 2, min(y, head.y0), x + width / 2, max(y, head.y1))

    def base_on_rail(self, transistor, net):
        """Metal1 from a transistor's base contact down to a bias rail (VCS for a current source)."""
        rail_y, _width = tile.rail(net)
        base = transistor.pin("B")
        half = BIAS_BASE_WIDTH / 2
        self.rect("Metal1", base.cx - half, rail_y, base.cx + half, base.cy)

    def emitter_to(self, transistor, head):
        """Metal2 from a transistor's emitter straight to a resistor head above or below it, with vias along the head."""
        emitter = transistor.pin("E", "Metal2")
        if not emitter.x0 <= head.cx <= emitter.x1:
            raise LayoutError(f"{self.name}: head at x {head.cx:.3f} is not under the emitter of {transistor.name}")
        half = WIDE_METAL2 / 2
        self.rect("Metal2", head.cx - half, min(head.y0, emitter.cy), head.cx + half, max(head.y1, emitter.cy))
        self.head_vias(head)

    def head_vias(self, head, columns=1):
        """Via1 cuts along a resistor head, as many rows as it holds.

        A second column stands out of the 0.3 um head on Metal1 pads, for a head too short to hold
        enough cuts in one."""
        pitch = VIA1_SIZE + VIA1_SPACE
        rows = int((head.y1 - head.y0 - 2 * VIA1_M1_ENCLOSURE - VIA1_SIZE) / pitch + 1e-6) + 1
        self.via1(head.cx, head.cy, columns, rows)

    def rail_via(self, x, net, columns=1):
        """Via1 onto a thin bias rail, its Metal1 pad no wider than the rail."""
        rail_y, width = tile.rail(net)
        self.via1(x, rail_y, columns, metal1_y=(width - VIA1_SIZE) / 2)

    def riser(self, head, y, x=None):
        """Metal1 from a whole resistor head to y, where a collector or an emitter lies across it.

        x moves the riser sideways, off the head's centre, as long as it still covers the head."""
        return self._over_head(head, y, WIDE_METAL1, x)

    def collector_plate(self, transistor):
        """Metal1 over the whole of a collector bar and PLATE_RISE above it.

        The PCell's bar is 0.24 um wide, too narrow for a stage's current along it, so the
        current leaves the bar across its length into the plate."""
        bar = transistor.pin("C")
        return self.rect("Metal1", bar.x0, bar.y0, bar.x1, bar.y1 + PLATE_RISE)

    def collector_to_vcc(self, transistor, x):
        """Metal2 from a collector's plate, at x, up to the inner part of the VCC rail, with a via array at each end."""
        plate = self.collector_plate(transistor)
        rail_y, width = tile.rail("VCC")
        span = WIDE_CUTS * VIA1_SIZE + (WIDE_CUTS - 1) * VIA1_SPACE
        landing = rail_y - width / 2 + span / 2 + VIA1_M1_ENCLOSURE
        self.via1(x, plate.cy, WIDE_CUTS, WIDE_CUTS)
        self.wire("Metal2", [(x, plate.cy), (x, landing)], WIDE_METAL2)
        self.via1(x, landing, WIDE_CUTS, WIDE_CUTS)

    def pin(self, net, track, y0, y1):
        """A signal pin: Metal2 on its track from y0 to y1, labelled."""
        x = tile.pin_track_x(track)
        half = tile.PIN_WIDTH / 2
        box = self.rect(tile.PIN_LAYER, x - half, y0, x + half, y1)
        self.label(net, tile.PIN_LAYER, box)
        return box

    def input_pin(self, net, transistor, track):
        """A base on Metal1 run sideways to a pin track, where a via takes it up to the Metal2 pin."""
        return self._terminal_pin(net, transistor.pin("B"), track)

    def _terminal_pin(self, net, terminal, track):
        x = tile.pin_track_x(track)
        self._sideways(terminal, x)
        self.via1(x, terminal.cy, metal2_x=(tile.PIN_WIDTH - VIA1_SIZE) / 2)
        return self.pin(net, track, terminal.cy - PIN_HALF_LENGTH, terminal.cy + PIN_HALF_LENGTH)

    def _sideways(self, terminal, x):
        """Metal1 from a base or collector strip, as tall as the strip, out to x."""
        start = terminal.x1 - 0.1 if x > terminal.x1 else terminal.x0 + 0.1
        self.wire("Metal1", [(start, terminal.cy), (x, terminal.cy)], terminal.y1 - terminal.y0)

    def output_pin(self, net, transistor, track):
        """A collector on Metal1 run sideways to a pin track, where a via takes it up to the Metal2 pin."""
        return self._terminal_pin(net, transistor.pin("C"), track)

    def base_on_vbb(self, transistor, x):
        """A reference base on VBB: Metal1 sideways to x, then Metal2 down across VCS to a via on VBB."""
        base = transistor.pin("B")
        if base.x0 - 0.3 < x < base.x1 + 0.3:
            raise LayoutError(f"{self.name}: the VBB drop of {transistor.name} at x {x:.3f} is under its core")
        vbb, _width = tile.rail("VBB")
        self._sideways(base, x)
        self.via1(x, base.cy)
        self.wire("Metal2", [(x, base.cy), (x, vbb)])
        self.rail_via(x, "VBB")

    def emitter_bus(self, transistors, width, x0=None, x1=None):
        """Metal2 along the emitter line through the emitter pads of transistors, optionally on to x0 or x1."""
        pads = [transistor.pin("E", "Metal2") for transistor in transistors]
        left = min(pad.cx for pad in pads) if x0 is None else x0
        right = max(pad.cx for pad in pads) if x1 is None else x1
        y = pads[0].cy
        if any(abs(pad.cy - y) > 1e-6 for pad in pads):
            raise LayoutError(f"{self.name}: emitters of {[t.name for t in transistors]} are not on one line")
        return self.rect("Metal2", left, y - width / 2, right, y + width / 2)

    def ring_to_side(self, transistor):
        """pSD from a transistor's substrate ring out to the nearer cell side.

        A ring that stops short of the side by less than half the pSD space would clash with the
        mirrored neighbour's, so the gap is filled and the two meet at the side as usual."""
        ring = transistor.bbox
        if ring.x0 < self.width - ring.x1:
            if ring.x0 > 0:
                self.rect("pSD", 0, ring.y0, ring.x0, ring.y1)
        elif ring.x1 < self.width:
            self.rect("pSD", ring.x1, ring.y0, self.width, ring.y1)

    def write(self, path):
        # The PCells' own pin shapes and TEXT labels stay: the kit's DRC deck finds an
        # npn13G2 by its label and its emitter's Metal2 pin.
        self.top.flatten(True)
        self.layout.cleanup()
        for net, layer, box in self.ports:
            self.rect(f"{layer}.pin", box.x0, box.y0, box.x1, box.y1)
            text = db.Text(net, db.Trans(_dbu(box.cx), _dbu(box.cy)))
            self.top.shapes(self.layer(f"{layer}.text")).insert(text)
        for net, layer, x, y in self.labels:
            point = db.Point(_dbu(x), _dbu(y))
            metal = db.Region(self.top.shapes(self.layer(layer))).merged()
            if not any(polygon.inside(point) for polygon in metal.each()):
                raise LayoutError(f"{self.name}: net label {net} at {x}, {y} lies on no {layer}")
            self.top.shapes(self.layer(layer)).insert(db.Text(net, db.Trans(point)))
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(path, options)


def filler(name, sites, netlist=None):
    """A filler cell: rails, substrate ties and boundary, and nothing else."""
    if netlist is not None and netlist.elements:
        raise LayoutError(f"{name}: a filler holds no device, but its netlist has {netlist.elements[0].name}")
    cell = Cell(name, sites, netlist)
    cell.frame()
    return cell


def _terminals(layout, variant, pcell, trans):
    """Terminal shapes of a PCell variant, from its pin layers and labels."""
    shapes = []
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        for name in ("Metal1", "Metal2"):
            if layer == kit.LAYERS[f"{name}.pin"]:
                shapes += [(name, shape.bbox().transformed(trans)) for shape in variant.shapes(index).each()]
        if layer == kit.LAYERS["TEXT"]:
            labels += [(shape.text.string, shape.text.trans.disp)
                       for shape in variant.shapes(index).each() if shape.is_text()]
    pins = {}
    if pcell.startswith("npn"):
        for terminal in ("C", "B", "E"):
            points = [trans * db.Point(disp.x, disp.y) for text, disp in labels if text == terminal]
            if not points:
                raise LayoutError(f"{pcell} has no label {terminal}")
            for layer, box in shapes:
                if box.contains(points[0]):
                    pins.setdefault(terminal, []).append((layer, _box(box)))
            if terminal not in pins:
                raise LayoutError(f"{pcell} terminal {terminal} has no pin shape")
    else:
        # two-terminal devices: terminal 1 is the head at the lower PCell y
        heads = sorted((box for layer, box in shapes if layer == "Metal1"),
                       key=lambda box: (trans.inverted() * box).center().y)
        for number, box in enumerate(heads, start=1):
            pins[str(number)] = [("Metal1", _box(box))]
    return pins


def _box(box):
    return Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
