import itertools
import sys
import tomllib
from pathlib import Path

from ubrix import template
from ubrix.cli import guarded
from ubrix.errors import UsageError
from ubrix.layout.finisher import Finisher
from ubrix.layout.resistors import ResistorGrid, build_resistor_row, draw_resistor_row
from ubrix.layout.rows import (Grid, LayoutError, Rect, build_row, choose_contacts, draw_row, gate_pad,
                               nm, strap_ends)
from ubrix.netlist import Subckt, read_subckt
from ubrix.tech.rules import load_rules

RAILS = ("VSS", "VDD")
BIAS = tuple(template.BIAS_TRACKS)


ROUTES = {"klayout.db": "ubrix.layout.cell", "lclayout": "ubrix.layout.lclayout_driver"}
BREAK = "|"  # in a plan's row, starts a new diffusion strip


def read_plan(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout plan at {path}")
    try:
        with path.open("rb") as handle:
            plan = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutError(f"{path}: not a TOML layout plan ({error})") from None
    for key in ("route", "rows"):
        if key not in plan:
            raise LayoutError(f"{path}: no '{key}'")
    route = plan["route"]
    if route not in ROUTES:
        raise LayoutError(f"{path}: unknown route {route!r}; the routes are {', '.join(ROUTES)}")
    if route != "klayout.db":
        raise LayoutError(f"{path}: route {route!r} is drawn by {ROUTES[route]}, not by the row drawer")
    rows = plan["rows"]
    if (not isinstance(rows, list) or not rows
            or not all(isinstance(row, list) and row and all(isinstance(d, str) for d in row) for row in rows)):
        raise LayoutError(f"{path}: 'rows' must be a list of rows, each a list of device names")
    plan["path"] = str(path)
    return plan


def check_plan(plan, subckt):
    """Every device of the schematic in exactly one row of its layout plan."""
    where = plan.get("path", "the layout plan")
    listed = [name for row in plan["rows"] for name in row if name != BREAK]
    for name in dict.fromkeys(listed):
        if listed.count(name) > 1:
            raise LayoutError(f"{where}: device {name} is placed {listed.count(name)} times")
    known = {device.name for device in subckt.elements}
    for name in listed:
        if name not in known:
            raise LayoutError(f"{where}: device {name} is not in the schematic of {subckt.name}")
    for device in subckt.elements:
        if device.name not in listed:
            raise LayoutError(f"{where}: device {device.name} of {subckt.name} is in no row")


class CellLayout:
    def __init__(self, name, schematic, plan, rules, leaving=(), part=None):
        self.name = name
        self.subckt = schematic if isinstance(schematic, Subckt) else read_subckt(schematic, name)
        # nets that leave for a part drawn by another route, and may end on a bus above the top row
        self.leaving = set(leaving)
        # shapes and width of that part, placed to the right of the rows before the pins are drawn
        self.part = part
        check_plan(plan, self.subckt)
        self.plan = plan
        self.grid = Grid(rules)
        self.resistor_grid = ResistorGrid(rules)
        self.shapes = []
        self.pins = {}
        self.ties = []
        self.rows = [self._build_row(names) for names in plan["rows"]]
        self.height = nm(template.HEIGHT)

    def _build_row(self, names):
        breaks, elements = set(), []
        for name in names:
            if name == BREAK:
                if not elements or breaks and max(breaks) == len(elements):
                    raise LayoutError(f"{self.name}: a strip break must stand between two devices: {', '.join(names)}")
                breaks.add(len(elements))
            else:
                elements.append(self.subckt.device(name))
        if names[-1] == BREAK:
            raise LayoutError(f"{self.name}: a strip break must stand between two devices: {', '.join(names)}")
        kinds = {element.kind == "r" for element in elements}
        if len(kinds) != 1:
            raise LayoutError(f"{self.name}: a row holds transistors or resistors, not both: {', '.join(names)}")
        if kinds.pop():
            if breaks:
                raise LayoutError(f"{self.name}: a resistor row has no strips to break")
            return build_resistor_row(elements, self.resistor_grid)
        return build_row(elements, self.grid, breaks)

    def _x(self, row, index):
        return row.diffusion_x(self.resistor_grid if row.kind == "r" else self.grid, index)

    # GATE NETS
    def check_gates(self):
        """Gates reach only pins and bias tracks in this drawer, so refuse what it would leave open."""
        diffusions = {n for row in self.rows for n in row.diffusions}
        seen = {}
        for level, row in enumerate(self.rows):
            for net in dict.fromkeys(gate for gate in row.gates if gate is not None):
                if net in seen:
                    raise LayoutError(f"{self.name}: gate {net} is in rows {seen[net]} and {level}; "
                                      "a gate net that crosses rows is not wired by this drawer")
                seen[net] = level
                if net in RAILS:
                    raise LayoutError(f"{self.name}: gate {net} sits on a rail, which this drawer does not wire to a gate")
                if net in diffusions and net in BIAS:
                    continue
                if net in diffusions:
                    if net not in row.diffusions:
                        raise LayoutError(f"{self.name}: gate {net} is a diffusion net of another row; "
                                          "a gate tied to a drain is wired only within its own row")
                    continue
                if net not in self.subckt.ports:
                    raise LayoutError(f"{self.name}: gate {net} is an inner net, which this drawer leaves open")

    # STRAP DIRECTIONS
    def assign_straps(self):
        for level, row in enumerate(self.rows):
            if row.kind == "r":
                self._resistor_straps(level, row)
                continue
            bias = [net for net in row.diffusions if net in BIAS]
            if bias:
                raise LayoutError(f"{self.name}: {bias[0]} is a diffusion net in row {level}; "
                                  "only a resistor end reaches a bias track in this drawer")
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
            if level != len(self.rows) - 1 and "VDD" in row.diffusions and not self._inner_vdd(level + 1):
                raise LayoutError(f"VDD diffusion in row {level}, which does not touch the VDD rail")
            choose_contacts(row, self.grid)
        levels = {}
        for level, row in enumerate(self.rows):
            for net in row.diffusions:
                if net not in RAILS:
                    levels.setdefault(net, set()).add(level)
        for net, found in levels.items():
            if max(found) - min(found) > 1:
                raise LayoutError(f"{self.name}: {net} joins rows {min(found)} and {max(found)}, which are not "
                                  "neighbours; this drawer joins nets only through the channel between two rows")
        top = self.rows[-1]
        for index, net in enumerate(top.diffusions):
            if top.kind != "r" and top.straps[index] == "up" and net != "VDD" and net not in self.leaving:
                raise LayoutError(f"{self.name}: {net} in the top row meets no row above it, "
                                  "and this drawer has no bus above the top row")

    def _inner_vdd(self, channel):
        """Whether VDD runs as a bus in `channel`: from VDD diffusions below up to the VDD ends of the resistor row
        above, which take it on to the rail."""
        if not 0 < channel == len(self.rows) - 1:
            return False
        lower, upper = self.rows[channel - 1], self.rows[channel]
        return upper.kind == "r" and "VDD" in upper.diffusions and lower.kind != "r" and "VDD" in lower.diffusions

    def _channel_straps(self, channel):
        """(net, x, side) of every strap that meets a bus in `channel`."""
        found = []
        inner = self._inner_vdd(channel)
        if channel > 0:
            lower = self.rows[channel - 1]
            for index, net in enumerate(lower.diffusions):
                if lower.straps[index] == "up" and (net not in RAILS or (inner and net == "VDD")):
                    found.append((net, self._x(lower, index), "up"))
        if channel < len(self.rows):
            upper = self.rows[channel]
            for index, net in enumerate(upper.diffusions):
                if upper.straps[index] == "down" and net not in RAILS:
                    found.append((net, self._x(upper, index), "down"))
                elif inner and net == "VDD":
                    found.append((net, self._x(upper, index), "down"))
        return found

    def _resistor_straps(self, level, row):
        if level != len(self.rows) - 1:
            raise LayoutError(f"{self.name}: the resistor row {level} must be the top row, in the NWell band")
        for index, net in enumerate(row.diffusions):
            if net == "VDD":
                direction = "up"
            elif net in BIAS:
                direction = "bias"
            elif net == "VSS" or level == 0:
                raise LayoutError(f"{self.name}: resistor end {net} in row {level} reaches no rail or row")
            else:
                direction = "down"
            row.straps[index] = direction

    # HORIZONTAL PLACEMENT
    def place_x(self):
        margin = max(self.grid.activ_space // 2 + 5, self.grid.m1_space // 2 + 5)
        # resistor layers keep half the EXTBlock space from the slice edge, for whatever abuts there
        resistor_margin = self.resistor_grid.overhang + max(self.resistor_grid.extblock_space // 2 + 5, margin)
        extents = []
        for row in self.rows:
            if row.kind == "r":
                extents.append(row.span(self.resistor_grid) + 2 * resistor_margin)
            else:
                extents.append(row.extent(self.grid) + 2 * margin)
        self.width = nm(template.slice_width(max(extents) / 1000))
        self.rows_width = self.width
        if self.part is not None:
            self.width += self.part.width
        for row in self.rows:
            if row.kind == "r":
                row.x0 = ((self.rows_width - row.span(self.resistor_grid)) // 2) // 5 * 5
                self.resistor_range = (resistor_margin // 5 * 5,
                                       (self.rows_width - row.span(self.resistor_grid) - resistor_margin) // 5 * 5)
            else:
                row.x0 = ((self.rows_width - row.extent(self.grid)) // 2) // 5 * 5 + row.lead

    # BUSES
    def channel_nets(self, channel):
        """Nets that meet on Metal1 between row channel-1 and row channel, with their strap x."""
        nets = {}
        for net, x, _ in self._channel_straps(channel):
            nets.setdefault(net, []).append(x)
        if channel > 0:
            lower = self.rows[channel - 1]
            ties = [(net, gate_pad(lower, self.grid, net)[0]) for net in self._tied(lower)]
        # a tie lands on its net's bus, which must already meet a strap there
        for net, x in (ties if channel > 0 else []):
            if net in nets:
                nets[net].append(x)
        return nets

    def order_tracks(self, channel, tracks):
        """Stack the tracks of a channel so that the fewest straps need a jumper, and none meets a tie."""
        score, stacked = self._best_order(channel, tracks)
        if score[0]:
            raise LayoutError(f"{self.name}: in channel {channel} a jumper meets a gate tie in every order of its tracks")
        return stacked

    def _best_order(self, channel, tracks):
        if len(tracks) < 2:
            return (0, 0, ()), tracks
        straps = self._channel_straps(channel)
        lower = self.rows[channel - 1]
        ties = [(net, gate_pad(lower, self.grid, net)[0]) for net in self._tied(lower)]
        clear = self.grid.m2_line + self.grid.m2_space
        best = None
        for order in itertools.permutations(range(len(tracks))):
            stacked = [tracks[k] for k in order]
            jumps = [(net, x) for net, x, side in straps if self._passes(stacked, side, x, net)]
            clashes = sum(1 for net, x in jumps for other, tie_x in ties if other != net and abs(x - tie_x) < clear)
            # jumpers of two nets this close would run side by side through the channel on one Metal2 line
            clashes += sum(1 for index, (net, x) in enumerate(jumps) for other, other_x in jumps[index + 1:]
                           if other != net and abs(x - other_x) < clear)
            score = (clashes, len(jumps), order)
            if best is None or score < best[0]:
                best = (score, stacked)
        return best

    def shift_resistors(self, channel):
        """Slide the resistor row along its band to the place where the channel below it needs the fewest
        jumpers and none of them meets a tie or another net's jumper; the centre is kept where it serves."""
        row = self.rows[channel]
        low, high = self.resistor_range
        centre = row.x0
        best = None
        for x0 in [centre] + sorted(range(low, high + 1, 10), key=lambda x: abs(x - centre)):
            row.x0 = x0
            tracks = self.bus_tracks(self.channel_nets(channel), set(self._tied(self.rows[channel - 1])))
            score = self._best_order(channel, tracks)[0]
            key = (score[0], score[1], len(tracks), abs(x0 - centre))
            if best is None or key < best[0]:
                best = (key, x0)
            if key[:3] == (0, 0, 1):
                break
        row.x0 = best[1]

    def _passes(self, tracks, side, x, net):
        """Whether a strap from `side` to its net's track passes a nearer track's bus of another net."""
        order = range(len(tracks)) if side == "up" else range(len(tracks) - 1, -1, -1)
        reach = self.grid.strap // 2 + self.grid.m1_space
        for k in order:
            if any(other == net for _, _, other in tracks[k]):
                return False
            if any(start - reach < x < end + reach for start, end, _ in tracks[k]):
                return True
        raise LayoutError(f"{self.name}: {net} has no bus in its channel")

    def _tied(self, row):
        return [net for net in row.contacts if net in row.diffusions and net not in BIAS]

    def bus_tracks(self, nets, tied=()):
        tracks = self._pack(nets, tied)
        if len(tracks) > 1:
            # in a channel of several tracks any bus may take a jumper's Via1, so every bus runs on past its ends
            tracks = self._pack(nets, set(nets))
        return tracks

    def _pack(self, nets, tied):
        half = self.grid.strap // 2
        # a tied net's bus takes a Via1 over its strap, so it runs on past the strap by the via's end
        via = self.grid.via1 // 2 + self.grid.via1_end
        spans = sorted((min(xs) - (via if net in tied else half), max(xs) + (via if net in tied else half), net)
                       for net, xs in nets.items())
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
    def place_y(self, lift=0):
        grid = self.grid
        rail_top = nm(template.RAIL_WIDTH) // 2
        self.channels = []
        first = self.rows[0]
        if first.kind == "r":
            raise LayoutError(f"{self.name}: a resistor row cannot be the first row")
        y0 = rail_top + grid.m1_space + grid.pad_bottom
        if first.kind == "n":
            y0 = max(y0, nm(template.PSD_TAP) + grid.psd_to_ngate)
        bias = [net for net in first.contacts if net in BIAS]
        if bias:
            aligned = nm(template.bias_y(bias[0])) + grid.contact_drop
            if aligned >= y0:
                y0 = aligned
        first.y0 = _up5(y0) + lift
        self.channels.append([])
        for level in range(1, len(self.rows)):
            lower, upper = self.rows[level - 1], self.rows[level]
            if upper.kind == "r" and self.channel_nets(level) and not lift:
                self.shift_resistors(level)
            tracks = self.order_tracks(level, self.bus_tracks(self.channel_nets(level), set(self._tied(lower))))
            strap_top = strap_ends(lower, grid)[1]
            bus_bottom = strap_top + grid.m1_space
            buses = []
            for k, track in enumerate(tracks):
                y = bus_bottom + k * (grid.bus + grid.m1_space)
                buses.append((y, y + grid.bus, track))
            top_metal = buses[-1][1] if buses else strap_top
            if upper.kind == "r":
                if lower.kind != "n":
                    raise LayoutError(f"{self.name}: a resistor row sits only above NMOS rows in this drawer")
                pad_low = strap_ends(upper, grid)[0] - upper.y0
                resistor = self.resistor_grid
                y0 = max(top_metal + grid.m1_space - pad_low,
                         lower.top + grid.endcap + resistor.salblock_over_poly + resistor.salblock_to_poly,
                         nm(template.NWELL_Y) + resistor.overhang)
                upper.y0 = _up5(y0)
                self.channels.append(buses)
                continue
            y0 = top_metal + grid.m1_space + grid.pad_bottom
            y0 = max(y0, lower.top + grid.endcap + grid.poly_space + grid.bar_bottom)
            if lower.kind == "n" and upper.kind == "p":
                y0 = max(y0, nm(template.NWELL_Y) + max(grid.nwell_over_pactiv, grid.psd_over_pgate))
            elif lower.kind != upper.kind:
                raise LayoutError("a PMOS row below an NMOS row is not supported by the slice")
            upper.y0 = _up5(y0)
            self.channels.append(buses)
        self._top_channel()
        nmos = [row for row in self.rows if row.kind == "n"]
        if nmos:
            slack = nm(template.NWELL_Y) - max(grid.nwell_to_nactiv, grid.psd_to_ngate) - nmos[-1].top
            if slack < 0:
                raise LayoutError(f"{self.name}: NMOS rows reach {-slack / 1000:.3f} um into the NWell band")
            if slack >= 5 and not lift:
                # NMOS rows are pushed up against the NWell edge to keep the output straps short
                return self.place_y(lift=slack // 5 * 5)
        last = self.rows[-1]
        ntap_bottom = self.height - nm(template.TAP_WIDTH) // 2
        limits = [self.height - rail_top - grid.m1_space - (strap_ends(last, grid)[1] - last.y0) + last.width]
        if len(self.channels) > len(self.rows) and self.channels[-1]:
            limits.append(self.height - rail_top - grid.m1_space - (self.channels[-1][-1][1] - last.top))
        if last.kind == "p":
            limits.append(nm(template.PSD_TOP) - grid.psd_over_pgate)
        if last.kind == "r":
            limits.append(nm(template.PSD_TOP) - self.resistor_grid.overhang)
        if nm(template.PSD_TOP) > ntap_bottom - grid.psd_to_ntap:
            raise LayoutError("the pSD band reaches the ntap strip")
        if last.top > min(limits):
            raise LayoutError(f"{self.name}: rows need {(last.top - min(limits)) / 1000:.3f} um more than "
                              f"the {template.HEIGHT} um slice")

    def _top_channel(self):
        """Buses above the top row for the nets that leave there for another part."""
        channel = len(self.rows)
        nets = self.channel_nets(channel)
        if not nets:
            return
        lower = self.rows[-1]
        # a leaving net's bus takes its pin's Via1, so it runs on past its straps as a tied net's does
        tracks = self.order_tracks(channel, self.bus_tracks(nets, set(self._tied(lower)) | self.leaving))
        bus_bottom = strap_ends(lower, self.grid)[1] + self.grid.m1_space
        self.channels.append([(bus_bottom + k * (self.grid.bus + self.grid.m1_space),
                               bus_bottom + k * (self.grid.bus + self.grid.m1_space) + self.grid.bus, track)
                              for k, track in enumerate(tracks)])

    # DRAWING
    def draw(self):
        grid = self.grid
        for row in self.rows:
            if row.kind == "r":
                self.shapes.extend(draw_resistor_row(row, self.resistor_grid))
            else:
                self.shapes.extend(draw_row(row, grid))

        # straps out to buses and rails
        stubs, jumpers = [], []
        for level, row in enumerate(self.rows):
            low, high = strap_ends(row, grid)
            for index, net in enumerate(row.diffusions):
                x = self._x(row, index)
                if row.straps[index] == "bias":
                    stubs.append((net, x, (low + high) // 2))
                elif row.straps[index] == "down" and net != "VSS" and self._crosses(level, "down", x, net):
                    jumpers.append((x, self._landing(row, x, low, "down", net), self._bus_y(level, net), net))
                elif row.straps[index] == "down":
                    target = 0 if net == "VSS" else self._bus_y(level, net)[1]
                    self._strap(x, target, low, net)
                elif row.kind == "r" and net == "VDD":
                    self._strap(x, high, self.height, net)
                    # a VDD end also meets the VDD bus below, which brings the inner VDD diffusions to the rail
                    if self._inner_vdd(level) and self._crosses(level, "down", x, net):
                        jumpers.append((x, self._landing(row, x, low, "down", net), self._bus_y(level, net), net))
                    elif self._inner_vdd(level):
                        self._strap(x, self._bus_y(level, net)[1], low, net)
                elif (net != "VDD" or self._inner_vdd(level + 1)) and self._crosses(level + 1, "up", x, net):
                    jumpers.append((x, self._landing(row, x, high, "up", net), self._bus_y(level + 1, net), net))
                else:
                    inner = net == "VDD" and self._inner_vdd(level + 1)
                    target = self.height if net == "VDD" and not inner else self._bus_y(level + 1, net)[0]
                    self._strap(x, high, target, net)
        for buses in self.channels:
            for y0, y1, track in buses:
                for start, end, net in track:
                    self.shapes.append(Rect("Metal1", start, y0, end, y1, net))

        if self.part is not None:
            self.shapes.extend(shape.shifted(self.rows_width) for shape in self.part.shapes)
        finisher = Finisher(self.name, self.width, grid, self.shapes)
        for x, landing, (bus0, bus1), net in jumpers:
            self._jumper(finisher, x, landing, (bus0 + bus1) // 2, net)
        for row in self.rows:
            for net in row.contacts:
                if net in BIAS:
                    finisher.bias_stub(net, *gate_pad(row, grid, net))
        for net, x, y in stubs:
            finisher.bias_stub(net, x, y)
        self._ties(finisher)
        self._check_metal2()
        finisher.frame()
        ports = [p for p in self.subckt.ports if p not in RAILS and p not in BIAS]
        finisher.signal_pins({port: self._connection(port) for port in ports})
        self.pins = finisher.pins
        self.finisher = finisher

    # TWO-TRACK CHANNELS
    def _crosses(self, channel, side, x, net):
        """Whether a strap from `side` to the net's bus passes a nearer bus of another net."""
        return self._passes([track for _, _, track in self.channels[channel]], side, x, net)

    def _landing(self, row, x, edge, side, net):
        """A Metal1 pad for a jumper's Via1 at the row's strap end; returns the via's y."""
        grid = self.grid
        if row.kind == "r":
            return (strap_ends(row, grid)[0] + strap_ends(row, grid)[1]) // 2
        half_width = grid.via1 // 2 + grid.via1_in_m1
        height = grid.via1 + 2 * grid.via1_end
        low, high = (edge - height, edge) if side == "up" else (edge, edge + height)
        self.shapes.append(Rect("Metal1", x - half_width, low, x + half_width, high, net))
        return (low + high) // 2

    def _jumper(self, finisher, x, y_from, y_to, net):
        """Metal2 over a nearer bus, from a strap's landing pad to its own bus."""
        grid = self.grid
        finisher.via1(x, y_from, net)
        finisher.via1(x, y_to, net)
        reach = grid.via1 // 2 + grid.m2_end
        half = grid.m2_line // 2
        self.shapes.append(Rect("Metal2", x - half, min(y_from, y_to) - reach, x + half, max(y_from, y_to) + reach, net))

    def _ties(self, finisher):
        """Metal2 from the gate pad of a gate tied to its own row's drain up to that drain's bus."""
        grid = self.grid
        for level, row in enumerate(self.rows):
            for net in row.contacts:
                if net in BIAS or net not in row.diffusions:
                    continue
                x, y = gate_pad(row, grid, net)
                start, end, bus_y = self._bus_span(level + 1, net)
                margin = grid.via1 // 2 + grid.via1_end
                if not start + margin <= x <= end - margin:
                    raise LayoutError(f"{self.name}: gate {net}'s contact at x = {x / 1000:.3f} um lies off its "
                                      f"bus ({start / 1000:.3f} to {end / 1000:.3f} um), so the tie is not drawn")
                finisher.via1(x, y, net)
                finisher.via1(x, bus_y, net)
                reach = grid.via1 // 2 + grid.m2_end
                half = grid.m2_line // 2
                self.shapes.append(Rect("Metal2", x - half, y - reach, x + half, bus_y + reach, net))
                self.ties.append((net, x))

    def _check_metal2(self):
        """Stubs and ties run across rows on Metal2, so two of other nets must keep the Metal2 space."""
        wires = [shape for shape in self.shapes if shape.layer == "Metal2"]
        for index, shape in enumerate(wires):
            for other in wires[index + 1:]:
                if other.net != shape.net and shape.gap(other) < self.grid.m2_space:
                    raise LayoutError(f"{self.name}: the Metal2 of {shape.net} at x = {shape.x0 / 1000:.3f} um and of "
                                      f"{other.net} at x = {other.x0 / 1000:.3f} um are closer than the Metal2 space")

    def _bus_span(self, channel, net):
        if channel < len(self.channels):
            for y0, y1, track in self.channels[channel]:
                for start, end, other in track:
                    if other == net:
                        return start, end, (y0 + y1) // 2
        raise LayoutError(f"{self.name}: gate {net} is tied to a drain with no bus above its row")

    def _bus_y(self, channel, net):
        for y0, y1, track in self.channels[channel]:
            if any(n == net for _, _, n in track):
                return y0, y1
        raise LayoutError(f"{net} has no bus in channel {channel}")

    def _strap(self, x, y0, y1, net):
        half = self.grid.strap // 2
        self.shapes.append(Rect("Metal1", x - half, y0, x + half, y1, net))

    def _connection(self, net):
        """Every gate pad and bus where a pin of `net` may take its via."""
        found = []
        for row in self.rows:
            if net in row.contacts:
                x, y = gate_pad(row, self.grid, net)
                found.append(("pad", x, x, y))
        for channel, buses in enumerate(self.channels):
            for y0, y1, track in buses:
                for start, end, other in track:
                    if other == net:
                        found.append(("bus", start, end, (y0 + y1) // 2))
        if not found:
            raise LayoutError(f"port {net} reaches no gate pad or bus")
        return found

    def build(self):
        self.check_gates()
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
    if "cmos" in plan:
        from ubrix.layout.mixed import build_mixed

        return build_mixed(name, plan, root / "cells" / f"{name}.spice", rules, root)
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
    if not argv:
        raise UsageError("usage: python -m ubrix.layout.cell CELL [CELL ...]")
    out = Path("build/gds")
    for name in argv:
        cell = build_cell(name)
        write_gds(cell, out / f"{name}.gds")
        routes = cell.plan["route"]
        if "cmos" in cell.plan:
            routes += f" and {cell.plan['cmos']['route']} ({cell.lclayout_seconds:.1f} s)"
        print(f"{name}: {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, route {routes}")


if __name__ == "__main__":
    sys.exit(guarded("ubrix.layout.cell", main))
