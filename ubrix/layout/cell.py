import sys
import tomllib
from pathlib import Path

from ubrix import template
from ubrix.layout.rows import (Grid, LayoutError, Rect, build_row, choose_contacts, draw_row, gate_pad,
                               nm, strap_ends)
from ubrix.netlist import read_subckt
from ubrix.tech.rules import load_rules

RAILS = ("VSS", "VDD")
BIAS = tuple(template.BIAS_TRACKS)


def read_plan(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout plan at {path}")
    with path.open("rb") as handle:
        plan = tomllib.load(handle)
    for key in ("route", "rows"):
        if key not in plan:
            raise LayoutError(f"{path}: no '{key}'")
    return plan


class CellLayout:
    def __init__(self, name, schematic, plan, rules):
        self.name = name
        self.subckt = read_subckt(schematic, name)
        self.plan = plan
        self.grid = Grid(rules)
        self.shapes = []
        self.pins = {}  # net -> list of Rect on a pin layer
        self.rows = [build_row([self.subckt.device(d) for d in names], self.grid) for names in plan["rows"]]
        self.height = nm(template.HEIGHT)

    # STRAP DIRECTIONS
    def assign_straps(self):
        for level, row in enumerate(self.rows):
            below = {n for r in self.rows[:level] for n in r.diffusions}
            above = {n for r in self.rows[level + 1:] for n in r.diffusions}
            for index, net in enumerate(row.diffusions):
                if net == "VSS":
                    direction = "down"
                elif net == "VDD":
                    direction = "up"
                elif net in below and net in above:
                    raise LayoutError(f"{net} in row {level} is needed both above and below")
                elif net in below:
                    direction = "down"
                else:
                    direction = "up"
                row.straps[index] = direction
            if "down" in (row.straps[i] for i, n in enumerate(row.diffusions) if n == "VSS") and level:
                raise LayoutError(f"VSS diffusion in row {level}, which does not touch the VSS rail")
            if level != len(self.rows) - 1 and "VDD" in row.diffusions:
                raise LayoutError(f"VDD diffusion in row {level}, which does not touch the VDD rail")
            choose_contacts(row)

    # HORIZONTAL PLACEMENT
    def place_x(self):
        margin = max(self.grid.activ_space // 2 + 5, self.grid.m1_space // 2 + 5)
        widest = max(row.span(self.grid) for row in self.rows)
        self.width = nm(template.slice_width((widest + 2 * margin) / 1000))
        for row in self.rows:
            row.x0 = ((self.width - row.span(self.grid)) // 2) // 5 * 5

    # BUSES
    def channel_nets(self, channel):
        """Nets that meet on Metal1 between row channel-1 and row channel, with their strap x."""
        nets = {}
        if channel > 0:
            lower = self.rows[channel - 1]
            for index, net in enumerate(lower.diffusions):
                if lower.straps[index] == "up" and net not in RAILS:
                    nets.setdefault(net, []).append(lower.diffusion_x(self.grid, index))
        if channel < len(self.rows):
            upper = self.rows[channel]
            for index, net in enumerate(upper.diffusions):
                if upper.straps[index] == "down" and net not in RAILS:
                    nets.setdefault(net, []).append(upper.diffusion_x(self.grid, index))
        return nets

    def bus_tracks(self, nets):
        half = self.grid.strap // 2
        spans = sorted((min(xs) - half, max(xs) + half, net) for net, xs in nets.items())
        tracks = []
        for start, end, net in spans:
            for track in tracks:
                if all(start > other_end + self.grid.m1_space or end < other_start - self.grid.m1_space
                       for other_start, other_end, _ in track):
                    track.append((start, end, net))
                    break
            else:
                tracks.append([(start, end, net)])
        return tracks

    # VERTICAL PLACEMENT
    def place_y(self):
        grid = self.grid
        rail_top = nm(template.RAIL_WIDTH) // 2
        psd_tap_top = grid.psd_over_ptap + nm(template.TAP_WIDTH) // 2
        self.channels = []
        first = self.rows[0]
        y0 = rail_top + grid.m1_space + grid.pad_bottom
        if first.kind == "n":
            y0 = max(y0, nm(template.PSD_TAP) + grid.psd_to_ngate)
        bias = [net for net in first.contacts if net in BIAS]
        if bias:
            aligned = nm(template.bias_y(bias[0])) + grid.contact_drop
            if aligned >= y0:
                y0 = aligned
        first.y0 = _up5(y0)
        self.channels.append([])
        for level in range(1, len(self.rows)):
            lower, upper = self.rows[level - 1], self.rows[level]
            tracks = self.bus_tracks(self.channel_nets(level))
            strap_top = strap_ends(lower, grid)[1]
            bus_bottom = strap_top + grid.m1_space
            buses = []
            for k, track in enumerate(tracks):
                y = bus_bottom + k * (grid.bus + grid.m1_space)
                buses.append((y, y + grid.bus, track))
            top_metal = buses[-1][1] if buses else strap_top
            y0 = top_metal + grid.m1_space + grid.pad_bottom
            y0 = max(y0, lower.top + grid.endcap + grid.poly_space + grid.bar_bottom)
            if lower.kind == "n" and upper.kind == "p":
                y0 = max(y0, nm(template.NWELL_Y) + max(grid.nwell_over_pactiv, grid.psd_over_pgate))
                if lower.top > nm(template.NWELL_Y) - max(grid.nwell_to_nactiv, grid.psd_to_ngate):
                    raise LayoutError(f"{self.name}: NMOS row {level - 1} reaches into the NWell band")
            elif lower.kind != upper.kind:
                raise LayoutError("a PMOS row below an NMOS row is not supported by the slice")
            upper.y0 = _up5(y0)
            self.channels.append(buses)
        last = self.rows[-1]
        ntap_bottom = self.height - nm(template.TAP_WIDTH) // 2
        limits = [self.height - rail_top - grid.m1_space - (strap_ends(last, grid)[1] - last.y0) + last.width]
        if last.kind == "p":
            limits.append(nm(template.PSD_TOP) - grid.psd_over_pgate)
        if nm(template.PSD_TOP) > ntap_bottom - grid.psd_to_ntap:
            raise LayoutError("the pSD band reaches the ntap strip")
        if last.top > min(limits):
            raise LayoutError(f"{self.name}: rows need {(last.top - min(limits)) / 1000:.3f} um more than "
                              f"the {template.HEIGHT} um slice")

    # DRAWING
    def draw(self):
        grid = self.grid
        for row in self.rows:
            self.shapes.extend(draw_row(row, grid))

        # straps out to buses and rails
        rail_top = nm(template.RAIL_WIDTH) // 2
        for level, row in enumerate(self.rows):
            low, high = strap_ends(row, grid)
            for index, net in enumerate(row.diffusions):
                x = row.diffusion_x(grid, index)
                if row.straps[index] == "down":
                    target = 0 if net == "VSS" else self._bus_y(level, net)[1]
                    self._strap(x, target, low, net)
                else:
                    target = self.height if net == "VDD" else self._bus_y(level + 1, net)[0]
                    self._strap(x, high, target, net)
        for buses in self.channels:
            for y0, y1, track in buses:
                for start, end, net in track:
                    self.shapes.append(Rect("Metal1", start, y0, end, y1, net))
        del rail_top

        # bias stubs up or down to the Metal3 tracks
        for row in self.rows:
            for net in row.contacts:
                if net in BIAS:
                    x, y = gate_pad(row, grid, net)
                    self._bias_stub(net, x, y)

        self._finish()
        self._pins()

    def _bus_y(self, channel, net):
        for y0, y1, track in self.channels[channel]:
            if any(n == net for _, _, n in track):
                return y0, y1
        raise LayoutError(f"{net} has no bus in channel {channel}")

    def _strap(self, x, y0, y1, net):
        half = self.grid.strap // 2
        self.shapes.append(Rect("Metal1", x - half, y0, x + half, y1, net))

    def _via1(self, x, y, net):
        half = self.grid.via1 // 2
        self.shapes.append(Rect("Via1", x - half, y - half, x + half, y + half, net))

    def _via2(self, x, y, net):
        half = self.grid.via2 // 2
        self.shapes.append(Rect("Via2", x - half, y - half, x + half, y + half, net))

    def _bias_stub(self, net, x, y):
        grid = self.grid
        track = nm(template.bias_y(net))
        self._via1(x, y, net)
        self._via2(x, track, net)
        reach = grid.via1 // 2 + grid.m2_end
        low, high = min(y, track) - reach, max(y, track) + reach
        least = -(-grid.m2_area // grid.m2_line)
        if high - low < least:
            grow = (least - (high - low) + 9) // 10 * 5
            low, high = low - grow, high + grow
        half = grid.m2_line // 2
        self.shapes.append(Rect("Metal2", x - half, low, x + half, high, net))

    # RAILS, TAPS, WELLS, BIAS TRACKS
    def _finish(self):
        grid = self.grid
        width, height = self.width, self.height
        rail = nm(template.RAIL_WIDTH) // 2
        tap = nm(template.TAP_WIDTH) // 2
        inset = grid.nwell_over_ntap
        for net, y in template.TAPS.values():
            y = nm(y)
            shape = Rect("Metal1", 0, y - rail, width, y + rail, net)
            self.shapes.append(shape)
            self.pins[net] = [shape]
            self.shapes.append(Rect("Activ", inset, y - tap, width - inset, y + tap, net))
            # tap contacts sit on site centres, so that a shared rail gets the same contacts from either row
            for site in range(width // nm(template.SITE)):
                x = nm(template.pin_track_x(site))
                if x - grid.cont // 2 - grid.cont_in_activ < inset or x + grid.cont // 2 + grid.cont_in_activ > width - inset:
                    continue
                self.shapes.append(Rect("Cont", x - grid.cont // 2, y - grid.cont // 2, x + grid.cont // 2,
                                        y + grid.cont // 2, net))
        self.shapes.append(Rect("pSD", 0, -nm(template.PSD_TAP), width, nm(template.PSD_TAP)))
        if any(row.kind == "p" for row in self.rows):
            self.shapes.append(Rect("NWell", 0, nm(template.NWELL_Y), width, height + tap + inset))
            self.shapes.append(Rect("pSD", 0, nm(template.NWELL_Y), width, nm(template.PSD_TOP)))

        for net in BIAS:
            y = nm(template.bias_y(net))
            half = nm(template.BIAS_WIDTH) // 2
            line = Rect("Metal3", 0, y - half, width, y + half, net)
            self.shapes.append(line)
            self.pins[net] = [line]
        self.shapes.append(Rect("prBoundary", 0, 0, width, height))

    # SIGNAL PINS ON METAL2
    def _connection(self, net):
        for row in self.rows:
            if net in row.contacts:
                x, y = gate_pad(row, self.grid, net)
                return ("pad", x, x, y)
        for channel, buses in enumerate(self.channels):
            for y0, y1, track in buses:
                for start, end, other in track:
                    if other == net:
                        return ("bus", start, end, (y0 + y1) // 2)
        raise LayoutError(f"port {net} reaches no gate pad or bus")

    def _pin_shapes(self, net, connection, track_x):
        grid = self.grid
        kind, start, end, y = connection
        margin = grid.via1 // 2 + grid.via1_end
        via_x = start if kind == "pad" else min(max(track_x, start + margin), end - margin)
        half = grid.m2_line // 2
        reach = grid.via1 // 2 + grid.m2_end
        pin_half = nm(template.PIN_WIDTH) // 2
        if via_x <= track_x:
            jog = Rect("Metal2", via_x - reach, y - half, max(via_x + reach, track_x + pin_half), y + half, net)
        else:
            jog = Rect("Metal2", min(via_x - reach, track_x - pin_half), y - half, via_x + reach, y + half, net)
        shapes = [jog]
        length = nm(template.PIN_HALF_LENGTH)
        shapes.append(Rect("Metal2", track_x - pin_half, y - length, track_x + pin_half, y + length, net))
        return via_x, y, shapes

    def _fits(self, shapes, placed):
        for shape in shapes:
            if shape.x0 < self.grid.m2_space // 2 or shape.x1 > self.width - self.grid.m2_space // 2:
                return False
            for other in placed:
                if other.net != shape.net and other.gap(shape) < self.grid.m2_space:
                    return False
        return True

    def _pins(self):
        ports = [p for p in self.subckt.ports if p not in RAILS and p not in BIAS]
        pairs = []
        for port in ports:
            if port.endswith("_N"):
                continue
            if port + "_N" not in ports:
                raise LayoutError(f"port {port} has no complement")
            pairs.append((port, port + "_N"))
        sites = self.width // nm(template.SITE)
        placed = [s for s in self.shapes if s.layer == "Metal2"]
        for true, complement in pairs:
            connections = {net: self._connection(net) for net in (true, complement)}
            best = None
            for track in range(sites - 1):
                for order in ((true, complement), (complement, true)):
                    trial, cost = [], 0
                    vias = []
                    for offset, net in enumerate(order):
                        x = nm(template.pin_track_x(track + offset))
                        via_x, via_y, shapes = self._pin_shapes(net, connections[net], x)
                        cost += abs(via_x - x)
                        trial.extend(shapes)
                        vias.append((via_x, via_y, net))
                    if self._fits(trial, placed + []) and self._fits(trial[2:], trial[:2]) and (best is None or cost < best[0]):
                        best = (cost, trial, vias)
            if best is None:
                raise LayoutError(f"{self.name}: no pair of adjacent Metal2 tracks for {true} and {complement}")
            _, trial, vias = best
            for via_x, via_y, net in vias:
                self._via1(via_x, via_y, net)
            self.shapes.extend(trial)
            placed.extend(trial)
            for shape in trial:
                self.pins.setdefault(shape.net, []).append(shape)

    def build(self):
        self.assign_straps()
        self.place_x()
        self.place_y()
        self.draw()
        return self


def _up5(value):
    return -(-int(value) // 5) * 5


def build_cell(name, root=Path("."), rules=None):
    rules = rules or load_rules()
    plan = read_plan(root / "cells" / f"{name}.toml")
    return CellLayout(name, root / "cells" / f"{name}.spice", plan, rules).build()


def write_gds(cell, path):
    import klayout.db as db

    from ubrix.layout.layers import LAYERS

    layout = db.Layout()
    layout.dbu = template.DBU
    top = layout.create_cell(cell.name)
    for shape in cell.shapes:
        layer = layout.layer(*LAYERS[shape.layer])
        top.shapes(layer).insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    # pin shapes and labels
    for net, shapes in cell.pins.items():
        for shape in shapes:
            pin_layer = layout.layer(*LAYERS[shape.layer + ".pin"])
            top.shapes(pin_layer).insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
        label = shapes[0]
        text_layer = layout.layer(*LAYERS[label.layer + ".text"])
        top.shapes(text_layer).insert(db.Text(net, db.Trans((label.x0 + label.x1) // 2, (label.y0 + label.y1) // 2)))
    # merge each layer so that abutting pieces are one polygon
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (2, 25) or (info.layer, info.datatype) == LAYERS["prBoundary"]:
            continue
        region = db.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main(argv):
    out = Path("build/gds")
    for name in argv:
        cell = build_cell(name)
        write_gds(cell, out / f"{name}.gds")
        print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, route {cell.plan['route']}")


if __name__ == "__main__":
    main(sys.argv[1:])
