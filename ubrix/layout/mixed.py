import itertools
from dataclasses import dataclass, field
from pathlib import Path

from ubrix import template
from ubrix.layout.rows import LayoutError, Rect, nm
from ubrix.netlist import Subckt

RAILS = ("VSS", "VDD")
BIAS = tuple(template.BIAS_TRACKS)

# layers taken from lclayout's GDS; the finisher draws the rails, taps, NWell and pSD of the whole slice
PART_LAYERS = {(1, 0): "Activ", (5, 0): "GatPoly", (6, 0): "Cont", (8, 0): "Metal1", (19, 0): "Via1",
               (10, 0): "Metal2"}
PIN = (10, 2)
LABEL = (10, 25)


class MixedError(LayoutError):
    pass


@dataclass
class Part:
    """A two-row CMOS part drawn by lclayout, in its own coordinates from x = 0."""

    width: int
    shapes: list
    pins: dict = field(default_factory=dict)  # port -> Metal2 Rects of its pin
    landings: dict = field(default_factory=dict)  # net -> (x, y) where a Via2 may land on its Metal2


# SPLIT

def split(subckt, cmos_devices):
    """The CML devices and the CMOS devices of a cell as two subcircuits, and the nets that join them.

    Each part's ports are the cell's ports that it uses, in the cell's order, then the nets it shares
    with the other part.
    """
    names = {device.name for device in subckt.elements}
    unknown = [name for name in cmos_devices if name not in names]
    if unknown:
        raise MixedError(f"{subckt.name}: CMOS device {unknown[0]} is not in the schematic")
    cmos = [d for d in subckt.devices if d.name in cmos_devices]
    if any(r.name in cmos_devices for r in subckt.resistors):
        raise MixedError(f"{subckt.name}: a resistor cannot go into the CMOS part")
    cml_devices = [d for d in subckt.devices if d.name not in cmos_devices]
    cml_resistors = list(subckt.resistors)

    def nets(devices, resistors):
        found = set()
        for device in devices:
            found |= {device.drain, device.gate, device.source}
        for resistor in resistors:
            found |= set(resistor.ends)
        return found

    cml_nets = nets(cml_devices, cml_resistors)
    cmos_nets = nets(cmos, [])
    joined = sorted((cml_nets & cmos_nets) - set(RAILS) - set(subckt.ports))
    if not cmos:
        raise MixedError(f"{subckt.name}: the CMOS part has no devices")
    for device in cmos:
        if device.gate in BIAS or device.drain in BIAS or device.source in BIAS:
            raise MixedError(f"{subckt.name}: {device.name} meets {BIAS[0]}, which only the CML part carries")

    def ports(used):
        own = [p for p in subckt.ports if p in used or p in RAILS]
        return own + [net for net in joined if net not in own]

    cml = Subckt(subckt.name, ports(cml_nets), cml_devices, cml_resistors)
    part = Subckt(f"{subckt.name}_cmos", ports(cmos_nets), cmos)
    return cml, part, joined


# LCLAYOUT'S GDS

def read_part(gds, cell, ports, joined, rules):
    """lclayout's shapes of a part, with pins for the cell's ports and Via2 landings for the joined nets."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise MixedError(f"{gds} has no cell {cell}")
    if abs(layout.dbu - template.DBU) > 1e-12:
        raise MixedError(f"{gds}: database unit {layout.dbu} um, not {template.DBU}")
    boundary = layout.find_layer(189, 4)
    if boundary is None or top.shapes(boundary).is_empty():
        raise MixedError(f"{gds}: no abutment box")
    box = db.Region(top.shapes(boundary)).bbox()
    if box.left != 0 or box.bottom != 0 or box.top != nm(template.HEIGHT):
        raise MixedError(f"{gds}: abutment box {box} is not 0..{nm(template.HEIGHT)} nm high from the origin")
    width = box.width()

    def region(key):
        index = layout.find_layer(*key)
        return db.Region() if index is None else db.Region(top.shapes(index)).merged()

    labels = {}
    index = layout.find_layer(*LABEL)
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((shape.text.trans.disp.x, shape.text.trans.disp.y))
    wanted = [p for p in ports if p not in RAILS] + list(joined)
    missing = [net for net in dict.fromkeys(wanted) if net not in labels]
    if missing:
        raise MixedError(f"{gds}: lclayout gave no pin for {', '.join(missing)}")

    pin_region = region(PIN)
    metal2 = region((10, 0))
    shapes, pins, landings = [], {}, {}
    named = {}
    for polygon in metal2.each():
        nets = {net for net in wanted for x, y in labels[net] if polygon.inside(db.Point(x, y))}
        if len(nets) > 1:
            raise MixedError(f"{gds}: one Metal2 shape carries the pins of {', '.join(sorted(nets))}")
        named[polygon.bbox().to_s()] = nets.pop() if nets else None

    rail = nm(template.RAIL_WIDTH) // 2
    for key, layer in PART_LAYERS.items():
        merged = region(key)
        if layer == "Metal1":
            # lclayout's rails are drawn again by the finisher over the whole slice
            merged -= db.Region(db.Box(0, -rail, box.right, rail)) + db.Region(
                db.Box(0, box.top - rail, box.right, box.top + rail))
        for number, polygon in enumerate(merged.each()):
            net = f"{cell}:{layer}:{number}"
            if layer == "Metal2":
                net = named.get(polygon.bbox().to_s()) or net
            for piece in _boxes(polygon):
                shapes.append(Rect(layer, piece.left, piece.bottom, piece.right, piece.top, net))

    for port in ports:
        if port in RAILS or port in joined:
            continue
        x, y = labels[port][0]
        found = [p for p in pin_region.each() if p.inside(db.Point(x, y))]
        if not found:
            raise MixedError(f"{gds}: the label of {port} lies on no pin shape")
        pins[port] = [Rect("Metal2", b.left, b.bottom, b.right, b.top, port) for b in _boxes(found[0])]
    for net in joined:
        x, y = labels[net][0]
        found = [p for p in metal2.each() if p.inside(db.Point(x, y))]
        # the label comes first, then points along the net's Metal2, nearest the CML part first
        points = [(x, y)]
        for piece in _boxes(found[0]):
            centre = piece.center()
            # a pad may move along itself by up to one pad's length, to clear a bias track
            points += [(centre.x, centre.y + step) for step in (-210, -105, 105, 210)]
            points += [(centre.x + step, centre.y) for step in (-210, -105, 105, 210)]
            if piece.height() >= piece.width():
                points += [(piece.center().x, y) for y in range(piece.bottom, piece.top + 1, 105)]
            else:
                points += [(x, piece.center().y) for x in range(piece.left, piece.right + 1, 105)]
        landings[net] = sorted(dict.fromkeys(points), key=lambda p: (p != (x, y), p[0], p[1]))
    return Part(width, shapes, pins, landings)


def _boxes(polygon):
    import klayout.db as db

    pieces = []
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise MixedError(f"shape {polygon} does not split into rectangles")
        pieces.append(piece.bbox())
    return pieces


# PART CHECKS AND REPAIRS

def fit_width(part, grid):
    """Pad the part to whole sites, far enough past its PMOS Activ that the slice's NWell, which ends at the
    slice's side, encloses it."""
    edge = nm(template.NWELL_Y)
    reach = [s.x1 + grid.nwell_over_pactiv for s in part.shapes if s.layer == "Activ" and s.y0 >= edge]
    part.width = nm(template.slice_width(max([part.width] + reach) / 1000))


def check_wells(part, grid):
    """NMOS Activ below the slice's NWell band and PMOS Activ inside it, with the kit's distances."""
    edge = nm(template.NWELL_Y)
    for shape in part.shapes:
        if shape.layer != "Activ":
            continue
        if shape.y1 <= edge and shape.y1 > edge - grid.nwell_to_nactiv:
            raise MixedError(f"NMOS Activ of the CMOS part reaches {shape.y1 / 1000:.3f} um, within "
                             f"{grid.nwell_to_nactiv} nm of the NWell edge at {edge / 1000:.3f} um")
        if shape.y0 >= edge and shape.y0 < edge + grid.nwell_over_pactiv:
            raise MixedError(f"PMOS Activ of the CMOS part starts at {shape.y0 / 1000:.3f} um, less than "
                             f"{grid.nwell_over_pactiv} nm inside the NWell edge")
        if shape.y0 < edge < shape.y1:
            raise MixedError(f"Activ of the CMOS part crosses the NWell edge at x = {shape.x0 / 1000:.3f} um")
        if shape.y1 > nm(template.PSD_TOP) - grid.psd_over_pgate and shape.y0 >= edge:
            raise MixedError(f"PMOS Activ of the CMOS part reaches past the pSD band at {shape.y1 / 1000:.3f} um")
        margin = grid.activ_space // 2
        if shape.x0 < margin or shape.x1 > part.width - margin:
            raise MixedError(f"Activ of the CMOS part at x = {shape.x0 / 1000:.3f} um comes within "
                             f"{margin} nm of the part's side")


def choose_landings(part, grid, rules):
    """For each joined net, the first landing whose Via2 pads keep the Metal2 space to the part's other nets and
    the Metal3 space to the bias tracks; its Metal2 pad is added to the part."""
    end = grid.via2 // 2 + nm(rules["Vn_c1"])
    metal3_space = nm(rules["Mn_b"])
    tracks = [nm(template.bias_y(net)) for net in BIAS]
    half_track = nm(template.BIAS_WIDTH) // 2
    for net, points in part.landings.items():
        others = [s for s in part.shapes if s.layer == "Metal2" and s.net != net]
        own = [s for s in part.shapes if s.layer == "Metal2" and s.net == net]
        for x, y in points:
            pad = Rect("Metal2", x - end, y - end, x + end, y + end, net)
            # a pad beside another pad of its own net would leave a notch between them
            if (pad.x0 >= grid.m2_space // 2 and pad.x1 <= part.width - grid.m2_space // 2
                    and all(other.gap(pad) >= grid.m2_space for other in others)
                    and all(not 0 <= shape.gap(pad) < grid.m2_space for shape in own)
                    and all(abs(y - track) >= end + metal3_space + half_track for track in tracks)):
                part.shapes.append(pad)
                part.landings[net] = (x, y)
                break
        else:
            raise MixedError(f"{net} of the CMOS part has no place for a Via2 clear of the Metal2 of other nets "
                             f"and of the bias tracks")


def grow_small(part, layer, area, space):
    """Stretch every shape of `layer` under the kit's least area, along whichever side has room.

    lclayout's own area pass found no solution on this kit, so its via pads come out too small.
    """
    pieces = [s for s in part.shapes if s.layer == layer]
    by_net = {}
    for shape in pieces:
        by_net.setdefault(shape.net, []).append(shape)
    for net, shapes in by_net.items():
        x0 = min(s.x0 for s in shapes)
        y0 = min(s.y0 for s in shapes)
        x1 = max(s.x1 for s in shapes)
        y1 = max(s.y1 for s in shapes)
        have = _area(shapes)
        if have >= area:
            continue
        # pads grown before this one count at their new size
        others = [s for s in part.shapes if s.layer == layer and s.net != net]
        width, height = x1 - x0, y1 - y0
        grow_y = _up5(-(-area // width) - height)
        grow_x = _up5(-(-area // height) - width)
        trials = [(0, -grow_y // 2 // 5 * 5, 0, grow_y - grow_y // 2 // 5 * 5), (0, 0, 0, grow_y),
                  (0, -grow_y, 0, 0), (-grow_x // 2 // 5 * 5, 0, grow_x - grow_x // 2 // 5 * 5, 0),
                  (0, 0, grow_x, 0), (-grow_x, 0, 0, 0)]
        for dx0, dy0, dx1, dy1 in trials:
            grown = Rect(layer, x0 + dx0, y0 + dy0, x1 + dx1, y1 + dy1, net)
            if (grown.x0 >= space // 2 and grown.x1 <= part.width - space // 2
                    and all(other.gap(grown) >= space for other in others)):
                # a small piece is a pad or a pad and a stub, so its box stands for it
                part.shapes = [s for s in part.shapes if not (s.layer == layer and s.net == net)] + [grown]
                break
        else:
            raise MixedError(f"a {layer} pad of the CMOS part at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um is under "
                             f"the least area and has no room to grow")


def _area(shapes):
    import klayout.db as db

    region = db.Region()
    for s in shapes:
        region.insert(db.Box(s.x0, s.y0, s.x1, s.y1))
    return region.merged().area()


def _up5(value):
    return -(-int(value) // 5) * 5


# JOINS ON METAL3

class Joiner:
    """Metal3 from a CML part's pin stub to the CMOS part's landing of the same net, with a Via2 at each end."""

    def __init__(self, grid, rules, finisher):
        self.grid = grid
        self.finisher = finisher
        self.width = nm(rules["Mn_a"]) + 10
        self.space = nm(rules["Mn_b"])
        self.end = grid.via2 // 2 + nm(rules["Vn_c1"])  # half of a pad that holds a Via2 with endcaps all round
        self.area = round(rules["Mn_d"] * 1e6)

    def routes(self, start, stop, net):
        """Metal3 routes between two points, each a vertical leg, a horizontal leg on a track and a second
        vertical leg, as lists of Rects; the legs at the two points' own heights come first."""
        (xa, ya), (xb, yb) = start, stop
        half = self.width // 2
        end = self.end
        heights = [ya, yb] + [nm(template.track_y(k)) for k in range(1, template.TRACKS)]
        out = []
        for level in dict.fromkeys(heights):
            points = [start, (xa, level), (xb, level), stop]
            shapes = []
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                if (x0, y0) == (x1, y1):
                    continue
                if y0 == y1:
                    shapes.append(Rect("Metal3", min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half, net))
                else:
                    shapes.append(Rect("Metal3", x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end, net))
            for x, y in (start, stop):
                shapes.append(Rect("Metal3", x - end, y - end, x + end, y + end, net))
            length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))
            out.append((length, shapes))
        return [shapes for _, shapes in sorted(out, key=lambda item: item[0])]

    def join(self, ends, blocked):
        """Route every net of `ends` (net -> (stub point, landing point)) so that no two nets' Metal3 come
        closer than the Metal3 space, nor come near `blocked` Metal3 shapes; returns the Rects drawn."""
        nets = list(ends)
        options = [self.routes(*ends[net], net) for net in nets]
        # shortest total first
        choices = sorted(itertools.product(*(range(len(o)) for o in options)), key=sum)
        for choice in choices:
            drawn = [shape for net_options, k in zip(options, choice) for shape in net_options[k]]
            # pieces of one net either meet or keep the space, or they leave a notch between them
            if all((a.gap(b) < 0 or a.gap(b) >= self.space) if a.net == b.net else a.gap(b) >= self.space
                   for index, a in enumerate(drawn) for b in drawn[index + 1:] + blocked):
                for net in nets:
                    for point in ends[net]:
                        self.finisher.via2(*point, net)
                return drawn
        raise MixedError(f"no Metal3 routes join {', '.join(nets)} without coming closer than the Metal3 space")


# A CELL OF TWO ROUTES

def read_cmos_plan(plan):
    where = plan.get("path", "the layout plan")
    cmos = plan["cmos"]
    if not isinstance(cmos, dict):
        raise MixedError(f"{where}: [cmos] must be a table")
    for key in ("route", "devices", "reason"):
        if key not in cmos:
            raise MixedError(f"{where}: [cmos] has no '{key}'")
    if cmos["route"] != "lclayout":
        raise MixedError(f"{where}: the CMOS part's route is {cmos['route']!r}; only 'lclayout' draws it")
    devices = cmos["devices"]
    if not isinstance(devices, list) or not devices or not all(isinstance(d, str) for d in devices):
        raise MixedError(f"{where}: [cmos] devices must be a list of device names")
    if len(set(devices)) != len(devices):
        raise MixedError(f"{where}: a device is listed twice in [cmos]")
    return cmos


def build_mixed(name, plan, schematic, rules, root=Path("."), out=None):
    """A slice whose CML devices come from the row drawer and whose CMOS devices come from lclayout, with
    the nets between them joined on Metal3."""
    from ubrix.layout import lclayout_driver
    from ubrix.layout.cell import CellLayout
    from ubrix.layout.rows import Grid
    from ubrix.netlist import read_subckt

    cmos_plan = read_cmos_plan(plan)
    subckt = read_subckt(schematic, name)
    cml, cmos, joined = split(subckt, cmos_plan["devices"])
    out = Path(out) if out else Path(root) / "build" / "lclayout" / name
    result = lclayout_driver.run_subckt(cmos, out, Path(root) / "cells" / "placement",
                                        command=f"make build/gds/{name}.gds")
    if not result.lvs_clean:
        raise MixedError(f"{cmos.name}: lclayout's own LVS failed; see {result.log}")

    grid = Grid(rules)
    part = read_part(result.gds, cmos.name, cmos.ports, joined, rules)
    fit_width(part, grid)
    check_wells(part, grid)
    choose_landings(part, grid, rules)
    grow_small(part, "Metal1", round(rules["M1_d"] * 1e6), grid.m1_space)
    grow_small(part, "Metal2", grid.m2_area, grid.m2_space)

    cell = CellLayout(name, cml, plan, rules, leaving=joined, part=part).build()
    ends = {}
    for net in joined:
        stub = [r for r in cell.pins.pop(net) if r.y1 - r.y0 == 2 * nm(template.PIN_HALF_LENGTH)]
        x, y = part.landings[net]
        ends[net] = (((stub[0].x0 + stub[0].x1) // 2, (stub[0].y0 + stub[0].y1) // 2), (x + cell.rows_width, y))
    blocked = [s for s in cell.shapes if s.layer == "Metal3"]
    cell.shapes.extend(Joiner(grid, rules, cell.finisher).join(ends, blocked))
    for port, rects in part.pins.items():
        cell.pins[port] = [r.shifted(cell.rows_width) for r in rects]
    cell.lclayout_seconds = result.seconds
    return cell
