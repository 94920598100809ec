import itertools

from ubrix import template
from ubrix.layout.rows import LayoutError, Rect, nm


class Finisher:
    """Slice frame and pins around a cell's devices: rails, taps, wells, pSD, bias tracks, Metal2 pins."""

    # Jogs of a pin pair run level with their vias first; where pads between them block that, one or both
    # jogs are lifted or lowered by a track or two on a Metal2 riser.
    RISES = [(0, 0)] + [(a, b) for step in (420, 840) for a, b in
                        ((step, step), (-step, -step), (step, 0), (0, step), (-step, 0), (0, -step),
                         (step, -step), (-step, step))]

    def __init__(self, name, width, grid, shapes):
        template.check_width(width / 1000)
        self.name = name
        self.width = width
        self.height = nm(template.HEIGHT)
        self.grid = grid
        self.shapes = shapes
        self.pins = {}  # net -> Rects on a pin layer, labelled on the first

    def via1(self, x, y, net):
        half = self.grid.via1 // 2
        via = Rect("Via1", x - half, y - half, x + half, y + half, net)
        # a second via of the same net closer than the via space would merge into one odd shape, so the first serves
        for other in self.shapes:
            if other.layer == "Via1" and other.net == net and other.gap(via) < self.grid.via1_space:
                return
        self.shapes.append(via)

    def via2(self, x, y, net):
        half = self.grid.via2 // 2
        self.shapes.append(Rect("Via2", x - half, y - half, x + half, y + half, net))

    # BIAS STUBS
    def bias_stub(self, net, x, y):
        """Metal2 from a gate pad at (x, y) to the net's Metal3 track."""
        grid = self.grid
        track = nm(template.bias_y(net))
        self.via1(x, y, net)
        self.via2(x, track, net)
        reach = grid.via1 // 2 + grid.m2_end
        low, high = min(y, track) - reach, max(y, track) + reach
        least = -(-grid.m2_area // grid.m2_line)
        if high - low < least:
            grow = (least - (high - low) + 9) // 10 * 5
            low, high = low - grow, high + grow
        half = grid.m2_line // 2
        self.shapes.append(Rect("Metal2", x - half, low, x + half, high, net))

    # RAILS, TAPS, WELLS, BIAS TRACKS
    def frame(self):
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
                half = grid.cont // 2
                if x - half - grid.cont_in_activ < inset or x + half + grid.cont_in_activ > width - inset:
                    continue
                self.shapes.append(Rect("Cont", x - half, y - half, x + half, y + half, net))
        self.shapes.append(Rect("pSD", 0, -nm(template.PSD_TAP), width, nm(template.PSD_TAP)))
        # every slice has the band, so wells and implants meet at abutment and the ntap sits in NWell
        self.shapes.append(Rect("NWell", 0, nm(template.NWELL_Y), width, height + tap + inset))
        self.shapes.append(Rect("pSD", 0, nm(template.NWELL_Y), width, nm(template.PSD_TOP)))

        for net in template.BIAS_TRACKS:
            y = nm(template.bias_y(net))
            half = nm(template.BIAS_WIDTH) // 2
            line = Rect("Metal3", 0, y - half, width, y + half, net)
            self.shapes.append(line)
            self.pins[net] = [line]
        self.shapes.append(Rect("prBoundary", 0, 0, width, height))

    # SIGNAL PINS ON METAL2
    def _pin_shapes(self, net, connection, track_x, rise=0):
        """Via, jog and pin of one port; with `rise`, a Metal2 riser lifts the jog off the via's row by that much."""
        grid = self.grid
        kind, start, end, via_y = connection
        y = via_y + rise
        margin = grid.via1 // 2 + grid.via1_end
        if kind == "bus" and end - start < 2 * margin:
            raise LayoutError(f"{self.name}: the {net} bus is {end - start} nm long, "
                              f"shorter than the {2 * margin} nm that its Via1 needs")
        via_x = start if kind == "pad" else min(max(track_x, start + margin), end - margin)
        half = grid.m2_line // 2
        reach = grid.via1 // 2 + grid.m2_end
        pin_half = nm(template.PIN_WIDTH) // 2
        if via_x <= track_x:
            jog = Rect("Metal2", via_x - reach, y - half, max(via_x + reach, track_x + pin_half), y + half, net)
        else:
            jog = Rect("Metal2", min(via_x - reach, track_x - pin_half), y - half, via_x + reach, y + half, net)
        length = nm(template.PIN_HALF_LENGTH)
        pin = Rect("Metal2", track_x - pin_half, y - length, track_x + pin_half, y + length, net)
        if not rise:
            return via_x, via_y, [jog, pin]
        riser = Rect("Metal2", via_x - half, min(via_y, y) - reach, via_x + half, max(via_y, y) + reach, net)
        return via_x, via_y, [jog, pin, riser]

    def _fits(self, shapes, placed):
        edge = self.grid.m2_space // 2
        for shape in shapes:
            if shape.x0 < edge or shape.x1 > self.width - edge:
                return False
            for other in placed:
                gap = other.gap(shape)
                if other.net != shape.net and gap < self.grid.m2_space:
                    return False
                # shapes of one net either meet or keep the space, or they leave a notch
                if other.net == shape.net and 0 <= gap < self.grid.m2_space:
                    return False
        return True

    def _fits_itself(self, shapes):
        return all(self._fits([shape], shapes[:index]) for index, shape in enumerate(shapes))

    def signal_pins(self, connections):
        """Pins for each true and complement pair on adjacent tracks, with the shortest Metal2 jogs.

        `connections` maps a port to ("pad", x, x, y) for a gate pad or ("bus", x0, x1, y) for a Metal1 bus.
        """
        pairs = []
        for port in connections:
            if port.endswith("_N"):
                continue
            # a port with no complement (a reference current, a CMOS pin) takes one track
            pairs.append((port, port + "_N") if port + "_N" in connections else (port,))
        orphans = [p for p in connections if p.endswith("_N") and p[:-2] not in connections]
        if orphans:
            raise LayoutError(f"port {orphans[0]} has no true side")
        sites = self.width // nm(template.SITE)
        # a port may be reached at a gate pad or along a bus; each is tried
        options = {port: [value] if isinstance(value[0], str) else list(value) for port, value in connections.items()}
        placed = [s for s in self.shapes if s.layer == "Metal2"]

        # Pins are placed one group at a time, in port order first; a group that finds no track makes the
        # drawer try the other orders of the groups, since an early pin can block a later one.
        failure = None
        for sequence in itertools.permutations(pairs):
            chosen, failure = self._place_pins(sequence, options, placed, sites)
            if failure is None:
                break
        if failure is not None:
            pair = failure
            if len(pair) == 1:
                raise LayoutError(f"{self.name}: no Metal2 track for {pair[0]}")
            raise LayoutError(f"{self.name}: no pair of adjacent Metal2 tracks for {pair[0]} and {pair[1]}")
        for trial, vias in chosen:
            for via_x, via_y, net in vias:
                self.via1(via_x, via_y, net)
            self.shapes.extend(trial)
            for shape in trial:
                self.pins.setdefault(shape.net, []).append(shape)

    def _place_pins(self, sequence, options, placed, sites):
        """Each group's cheapest fitting tracks, in the given order; the first group that fits nowhere is returned."""
        placed = list(placed)
        chosen = []
        for pair in sequence:
            best = None
            orders = (pair, pair[::-1]) if len(pair) == 2 else (pair,)
            for rises in self.RISES:
                for track in range(sites - len(pair) + 1):
                    for order in orders:
                        for picked in itertools.product(*(options[net] for net in order)):
                            groups, vias, cost = [], [], 0
                            for offset, (net, connection) in enumerate(zip(order, picked)):
                                x = nm(template.pin_track_x(track + offset))
                                rise = rises[offset] if len(pair) == 2 else rises[0]
                                via_x, via_y, shapes = self._pin_shapes(net, connection, x, rise)
                                cost += abs(via_x - x) + abs(rise)
                                groups.append(shapes)
                                vias.append((via_x, via_y, net))
                            trial = [shape for group in groups for shape in group]
                            fits = (self._fits(trial, placed) and self._fits_itself(trial)
                                    and (len(groups) == 1 or self._fits(groups[1], groups[0])))
                            if fits and (best is None or cost < best[0]):
                                best = (cost, trial, vias)
                if best is not None:
                    break
            if best is None:
                return chosen, pair
            _, trial, vias = best
            placed.extend(trial)
            chosen.append((trial, vias))
        return chosen, None
