from dataclasses import dataclass, field

from ubrix import template
from ubrix.errors import UbrixError

# Device rows drawn with klayout.db. All lengths here are integer nm.


class LayoutError(UbrixError):
    pass


def nm(value_um):
    return round(value_um * 1000)


@dataclass
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def __post_init__(self):
        if self.x1 < self.x0:
            self.x0, self.x1 = self.x1, self.x0
        if self.y1 < self.y0:
            self.y0, self.y1 = self.y1, self.y0

    def shifted(self, dx, dy=0):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

    def gap(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        if dx and dy:
            return (dx * dx + dy * dy) ** 0.5
        return max(dx, dy) if (dx or dy) else -1


class Grid:
    """Rule-derived distances of the device rows, in nm."""

    def __init__(self, rules):
        r = rules.nm
        self.cont = r("Cnt_a")
        self.cont_space = r("Cnt_b")
        self.cont_in_activ = r("Cnt_c")
        self.cont_in_poly = r("Cnt_d")
        self.poly_cont_to_activ = r("Cnt_e")
        self.cont_to_gate = r("Cnt_f")
        self.endcap = r("Gat_c")
        self.poly_space = r("Gat_b")
        self.poly_to_activ = r("Gat_d")
        self.activ_space = r("Act_b")
        self.m1_width = r("M1_a")
        self.m1_space = r("M1_b")
        self.m1_end = r("M1_c1")
        self.via1 = r("V1_a")
        self.via1_space = r("V1_b")
        self.via1_in_m1 = r("V1_c")
        self.via1_end = r("V1_c1")
        self.m2_width = r("Mn_a")
        self.m2_area = round(rules["Mn_d"] * 1e6)  # nm^2
        self.m2_space = r("Mn_b")
        # The table has no key for M2.c1 (Metal2 endcap over Via1); Vn_c1, the Metal2 endcap
        # under Via2, is the same 0.05 um in the deck.
        self.m2_end = r("Vn_c1")
        self.via2 = r("Vn_a")
        self.nwell_over_pactiv = r("NW_c")
        self.nwell_to_nactiv = r("NW_d")
        self.nwell_over_ntap = r("NW_e")
        self.psd_over_pgate = r("pSD_i")
        self.psd_to_ngate = r("pSD_j")
        self.psd_to_ntap = r("pSD_d1")
        self.psd_over_ptap = r("pSD_c1")

        # derived
        self.diffusion = self.cont + 2 * self.cont_to_gate  # between two gates
        self.end_diffusion = self.cont_in_activ + self.cont + self.cont_to_gate
        self.strap = self.m1_width + 20  # straps carry a 10 nm margin each side
        self.pad = _even(max(self.cont + 2 * self.m1_end, self.via1 + 2 * self.via1_end,
                             _ceil_sqrt(rules["M1_d"]) + 10))
        self.poly_pad = self.cont + 2 * self.cont_in_poly
        # between two strips of a row: the Activ space, or room for a gate pad clear of the straps either side
        edge = self.cont // 2 + self.cont_in_activ
        self.group_gap = _round5(max(2 * edge + self.activ_space, self.pad + 2 * self.m1_space + self.strap))
        self.bus = self.via1 + 2 * self.via1_in_m1 + 10
        self.m2_line = self.m2_width + 10
        # gate contact below its row, as a drop from the Activ edge to the contact centre
        self.contact_drop = _round5(max(
            self.poly_cont_to_activ + self.cont // 2,
            self.poly_to_activ + self.cont_in_poly + self.cont // 2,
            self.m1_space + self.pad // 2 - self.cont_in_activ + self.m1_end,
        ))
        self.pad_bottom = self.contact_drop + self.pad // 2
        self.bar_bottom = self.contact_drop + self.cont // 2 + self.cont_in_poly

    def contacts_along(self, length):
        """Contact centres, from the start of a span of `length` nm, that keep the Activ enclosure."""
        usable = length - 2 * self.cont_in_activ
        count = (usable - self.cont) // (self.cont + self.cont_space) + 1
        if count < 1:
            raise LayoutError(f"a {length} nm finger holds no contact")
        span = count * self.cont + (count - 1) * self.cont_space
        start = _round5((length - span) // 2) + self.cont // 2
        return [start + i * (self.cont + self.cont_space) for i in range(count)]


def _ceil_sqrt(area_um2):
    side = int((area_um2 ** 0.5) * 1000) + 1
    return side


def _even(value):
    value = int(value)
    value += value % 10 and (10 - value % 10)
    return value


def _round5(value):
    return int(-(-int(value) // 5) * 5)


@dataclass
class Finger:
    gate: str
    left: str
    right: str


@dataclass
class Row:
    """Diffusion strips of one device kind: nets d0 g0 d1 g1 ... dk, where a gate of None is a break between strips."""

    kind: str
    width: int  # finger width
    length: int  # gate length
    diffusions: list
    gates: list
    devices: list = field(default_factory=list)
    y0: int = 0
    x0: int = 0
    straps: dict = field(default_factory=dict)  # diffusion index -> "up" or "down"
    contacts: dict = field(default_factory=dict)  # gate net -> diffusion index of its contact
    lead: int = 0  # room left of the Activ for a gate contact past the row's end
    trail: int = 0  # the same on the right

    @property
    def fingers(self):
        return len(self.gates)

    def offsets(self, grid):
        """Centre of each diffusion from the left Activ edge."""
        found = [grid.end_diffusion - grid.cont_to_gate - grid.cont // 2]
        for gate in self.gates:
            found.append(found[-1] + (grid.group_gap if gate is None else self.length + grid.diffusion))
        return found

    def span(self, grid):
        return self.offsets(grid)[-1] + grid.end_diffusion - grid.cont_to_gate - grid.cont // 2

    def extent(self, grid):
        return self.lead + self.span(grid) + self.trail

    def gate_x(self, grid, index):
        left = self.x0 + self.offsets(grid)[index] + grid.cont // 2 + grid.cont_to_gate
        return left, left + self.length

    def diffusion_x(self, grid, index):
        offsets = self.offsets(grid)
        if index < 0:
            return self.x0 + offsets[0] - (self.length + grid.diffusion)
        if index >= len(offsets):
            return self.x0 + offsets[-1] + (self.length + grid.diffusion)
        if index != int(index):
            # a contact in the break between two strips sits half way
            return self.x0 + (offsets[int(index)] + offsets[int(index) + 1]) // 2
        return self.x0 + offsets[index]

    def groups(self):
        """(first, last) diffusion index of each strip."""
        found, first = [], 0
        for index, gate in enumerate(self.gates):
            if gate is None:
                found.append((first, index))
                first = index + 1
        found.append((first, len(self.diffusions) - 1))
        return found

    @property
    def top(self):
        return self.y0 + self.width


def build_row(devices, grid, breaks=()):
    """Chain the devices' fingers into strips, sharing a diffusion wherever the nets allow.

    `breaks` holds the positions in `devices` where a new strip starts.
    """
    if not devices:
        raise LayoutError("a row needs at least one device")
    kinds = {device.kind for device in devices}
    lengths = {device.l for device in devices}
    widths = {device.finger_w for device in devices}
    if len(kinds) != 1 or len(lengths) != 1 or len(widths) != 1:
        raise LayoutError("a row holds devices of one kind, one length and one finger width: "
                          + ", ".join(d.name for d in devices))
    diffusions, gates = [], []
    for position, device in enumerate(devices):
        ends = (device.source, device.drain)
        if position in breaks:
            gates.append(None)
        if not diffusions or position in breaks:
            first = device.source
            if device.ng % 2 and position + 1 < len(devices):
                # an odd finger count ends on the other net: start on the side that the next device does not share
                following = devices[position + 1]
                if device.drain not in (following.source, following.drain):
                    first = device.drain
        elif diffusions[-1] in ends:
            first = diffusions[-1]
        else:
            raise LayoutError(f"{device.name} shares no diffusion with the device before it in its row")
        other = device.drain if first == device.source else device.source
        chain = [first]
        for finger in range(device.ng):
            chain.append(other if finger % 2 == 0 else first)
        if diffusions and position not in breaks:
            diffusions.extend(chain[1:])
        else:
            diffusions.extend(chain)
        gates.extend([device.gate] * device.ng)
    return Row(kinds.pop(), nm(widths.pop()), nm(lengths.pop()), diffusions, gates, list(devices))


def draw_row(row, grid):
    """Activ, gates with their bars below the strip, contacts and straps up to the strip's edges."""
    shapes = []
    edge = grid.cont // 2 + grid.cont_in_activ
    for first, last in row.groups():
        shapes.append(Rect("Activ", row.diffusion_x(grid, first) - edge, row.y0,
                           row.diffusion_x(grid, last) + edge, row.top))

    # diffusion contacts and straps
    contact_y = [row.y0 + y for y in grid.contacts_along(row.width)]
    for index, net in enumerate(row.diffusions):
        x = row.diffusion_x(grid, index)
        for y in contact_y:
            shapes.append(Rect("Cont", x - grid.cont // 2, y - grid.cont // 2, x + grid.cont // 2, y + grid.cont // 2, net))
        low = contact_y[0] - grid.cont // 2 - grid.m1_end
        high = contact_y[-1] + grid.cont // 2 + grid.m1_end
        shapes.append(Rect("Metal1", x - grid.strap // 2, low, x + grid.strap // 2, high, net))

    # gates, grouped by net into bars below the strip
    bar_top = row.y0 - grid.contact_drop + grid.cont // 2 + grid.cont_in_poly
    bar_bottom = bar_top - grid.poly_pad
    groups = []
    for index, net in enumerate(row.gates):
        if groups and groups[-1][0] == net:
            groups[-1][2] = index
        else:
            groups.append([net, index, index])
    for net, first, last in groups:
        if net is None:
            continue
        for index in range(first, last + 1):
            left, right = row.gate_x(grid, index)
            shapes.append(Rect("GatPoly", left, bar_top, right, row.top + grid.endcap, net))
        left = row.gate_x(grid, first)[0]
        right = row.gate_x(grid, last)[1]
        contact = row.contacts.get(net)
        if contact is not None:
            x = row.diffusion_x(grid, contact)
            left = min(left, x - grid.poly_pad // 2)
            right = max(right, x + grid.poly_pad // 2)
        shapes.append(Rect("GatPoly", left, bar_bottom, right, bar_top, net))

    # gate contacts and their Metal1 pads
    for net, index in row.contacts.items():
        x = row.diffusion_x(grid, index)
        y = row.y0 - grid.contact_drop
        shapes.append(Rect("Cont", x - grid.cont // 2, y - grid.cont // 2, x + grid.cont // 2, y + grid.cont // 2, net))
        shapes.append(Rect("Metal1", x - grid.pad // 2, y - grid.pad // 2, x + grid.pad // 2, y + grid.pad // 2, net))
    return shapes


def gate_pad(row, grid, net):
    index = row.contacts[net]
    return row.diffusion_x(grid, index), row.y0 - grid.contact_drop


def strap_ends(row, grid):
    """Lowest and highest Metal1 of the diffusion straps, before they are run out to buses."""
    if row.kind == "r":
        return row.strap_ends(grid)
    contact_y = grid.contacts_along(row.width)
    return (row.y0 + contact_y[0] - grid.cont // 2 - grid.m1_end,
            row.y0 + contact_y[-1] + grid.cont // 2 + grid.m1_end)


def choose_contacts(row, grid=None):
    """Put each gate net's contact under a diffusion whose strap leaves upwards, so the space below is free."""
    taken = set()
    for net in dict.fromkeys(gate for gate in row.gates if gate is not None):
        indices = [i for i, gate in enumerate(row.gates) if gate == net]
        if indices != list(range(indices[0], indices[-1] + 1)):
            raise LayoutError(f"gate {net} has fingers in separate groups of its row, which one bar cannot join")
        candidates = []
        for diffusion in range(indices[0], indices[-1] + 2):
            # a contact beside another gate's finger would bring its bar within the poly space of that finger
            beside_other = ((diffusion == indices[0] and diffusion > 0 and row.gates[diffusion - 1] is not None)
                            or (diffusion == indices[-1] + 1 and diffusion < len(row.gates)
                                and row.gates[diffusion] is not None))
            if row.straps.get(diffusion) == "up" and diffusion not in taken and not beside_other:
                candidates.append(diffusion)
        own = [d for d in candidates if row.diffusions[d] == net]
        starts = indices[0] == 0 or row.gates[indices[0] - 1] is None
        ends = indices[-1] == len(row.gates) - 1 or row.gates[indices[-1] + 1] is None
        at_end = starts or ends
        if own:
            # a gate tied to its own drain takes its contact under that drain, where the tie meets the bus
            candidates = own
        elif net in row.diffusions and at_end and grid is not None:
            # a cross-coupled gate takes its contact past the row's end, where its tie is clear of every strap
            candidates = []
        if not candidates and grid is None:
            raise LayoutError(f"gate {net}: no diffusion beside its fingers leaves upwards, so its contact has no room")
        if not candidates:
            # a gate whose diffusions all leave downwards (a MOS capacitor) takes its contact past the row's end
            pitch = row.length + grid.diffusion
            reach = grid.pad // 2 + pitch - (row.diffusion_x(grid, 0) - row.x0)
            if indices[0] == 0 and -1 not in taken:
                row.contacts[net] = -1
                row.lead = max(row.lead, _round5(reach))
            elif starts and indices[0] > 0 and indices[0] - 0.5 not in taken:
                row.contacts[net] = indices[0] - 0.5  # in the break before its strip
            elif indices[-1] == len(row.gates) - 1 and len(row.diffusions) not in taken:
                row.contacts[net] = len(row.diffusions)
                row.trail = max(row.trail, _round5(reach))
            elif ends and indices[-1] < len(row.gates) - 1 and indices[-1] + 1.5 not in taken:
                row.contacts[net] = indices[-1] + 1.5  # in the break after its strip
            else:
                raise LayoutError(f"gate {net}: no diffusion beside its fingers leaves upwards, so its contact has no room")
            taken.add(row.contacts[net])
            continue
        if net in template.BIAS_TRACKS:
            # bias stubs rise through the slice, so keep them at the row's nearer end, clear of the pin tracks
            last = len(row.diffusions) - 1
            row.contacts[net] = min(candidates, key=lambda d: (min(d, last - d), d))
        else:
            middle = (indices[0] + indices[-1] + 1) / 2
            row.contacts[net] = min(candidates, key=lambda d: (abs(d - middle), d))
        taken.add(row.contacts[net])


def edge_grid(value, step=template.SITE):
    step_nm = nm(step)
    return -(-value // step_nm) * step_nm
