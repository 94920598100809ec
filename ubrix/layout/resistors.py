from dataclasses import dataclass, field

from ubrix.layout.rows import LayoutError, Rect, nm

# Straight rppd resistors laid along x in the NWell band, drawn as the kit's rppd device is:
# a GatPoly body under SalBlock, PolyRes and HeatRes, a contacted head at each end, pSD and EXTBlock around.


class ResistorGrid:
    """Rule-derived distances of a resistor row, in nm."""

    def __init__(self, rules):
        r = rules.nm
        self.salblock_to_cont = r("Rppd_c")
        self.psd_over_poly = r("Rppd_b")
        self.extblock_over_poly = r("Rppd_d")
        self.salblock_over_poly = r("Sal_c")
        self.salblock_to_poly = r("Sal_d")  # to unrelated Activ or GatPoly
        self.least_width = r("Rppd_a")
        self.least_length = r("Rppd_e")
        self.cont = r("Cnt_a")
        self.poly_over_cont = r("Cnt_d")
        self.bar_least = r("CntB_a1")
        self.poly_over_bar = r("CntB_d")
        self.m1_over_bar = r("CntB_h1")
        self.m1_space = r("M1_b")
        self.poly_space = r("Gat_b")
        self.extblock_space = r("EXTB_b")
        self.head = self.salblock_to_cont + self.cont + max(self.poly_over_cont, self.poly_over_bar)
        self.pad_inset = self.head - self.salblock_to_cont - self.cont - self.m1_over_bar  # pad edge to poly end
        # heads of neighbours keep both the poly space and the Metal1 space between their pads
        self.gap = max(self.poly_space, self.m1_space - 2 * self.pad_inset)
        self.overhang = max(self.psd_over_poly, self.extblock_over_poly, self.salblock_over_poly)


@dataclass
class ResistorRow:
    """Resistors side by side along x; each end is a terminal, kept in `diffusions` for the channel code."""

    resistors: list
    width: int  # poly width across the row
    lengths: list  # body length of each resistor
    flipped: list  # True where a resistor's second end is on the left
    geometry: ResistorGrid = None  # the row's own distances; the `grid` that callers pass is not used
    y0: int = 0  # bottom edge of the poly
    x0: int = 0  # left edge of the first poly head
    straps: dict = field(default_factory=dict)  # terminal index -> "up", "down" or "bias"
    contacts: dict = field(default_factory=dict)  # no gates: always empty

    kind = "r"
    gates = ()

    @property
    def diffusions(self):
        nets = []
        for resistor, flipped in zip(self.resistors, self.flipped):
            nets.extend(reversed(resistor.ends) if flipped else resistor.ends)
        return nets

    @property
    def top(self):
        return self.y0 + self.width

    def _starts(self, grid=None):
        grid = self.geometry
        starts, x = [], self.x0
        for length in self.lengths:
            starts.append(x)
            x += length + 2 * grid.head + grid.gap
        return starts

    def span(self, grid=None):
        grid = self.geometry
        return sum(length + 2 * grid.head for length in self.lengths) + (len(self.lengths) - 1) * grid.gap

    def diffusion_x(self, grid, index):
        grid = self.geometry
        start = self._starts()[index // 2]
        near = grid.head - grid.salblock_to_cont - grid.cont // 2
        if index % 2 == 0:
            return start + near
        return start + self.lengths[index // 2] + 2 * grid.head - near

    def strap_ends(self, grid=None):
        grid = self.geometry
        inset = grid.poly_over_bar - grid.m1_over_bar
        return self.y0 + inset, self.top - inset


def build_resistor_row(resistors, grid):
    if not resistors:
        raise LayoutError("a row needs at least one device")
    widths = {resistor.w for resistor in resistors}
    if len(widths) != 1:
        raise LayoutError("a resistor row holds resistors of one width: " + ", ".join(r.name for r in resistors))
    width = nm(widths.pop())
    for resistor in resistors:
        if width < grid.least_width:
            raise LayoutError(f"{resistor.name}: w={resistor.w} um is under the kit's least rppd width")
        if nm(resistor.l) < grid.least_length:
            raise LayoutError(f"{resistor.name}: l={resistor.l} um is under the kit's least rppd length")
        if width - 2 * grid.poly_over_bar < grid.bar_least and width - 2 * grid.poly_over_cont < grid.cont:
            raise LayoutError(f"{resistor.name}: w={resistor.w} um holds no contact")

    # orient each resistor so that an end it shares with the one before sits next to it
    flipped = []
    for position, resistor in enumerate(resistors):
        if position == 0:
            following = resistors[1].ends if len(resistors) > 1 else ()
            flipped.append(resistor.ends[0] in following and resistor.ends[1] not in following)
        else:
            previous = resistors[position - 1]
            right = previous.ends[0] if flipped[-1] else previous.ends[1]
            flipped.append(resistor.ends[1] == right and resistor.ends[0] != right)
    return ResistorRow(list(resistors), width, [nm(r.l) for r in resistors], flipped, grid)


def draw_resistor_row(row, grid):
    shapes = []
    low, high = row.y0, row.top
    bar_inset = grid.poly_over_bar if row.width - 2 * grid.poly_over_bar >= grid.bar_least else None
    for index, (resistor, start) in enumerate(zip(row.resistors, row._starts(grid))):
        length = row.lengths[index]
        body0, body1 = start + grid.head, start + grid.head + length
        end = body1 + grid.head
        over = grid.overhang
        shapes.append(Rect("GatPoly", start, low, end, high))
        for layer in ("PolyRes", "HeatRes"):
            shapes.append(Rect(layer, body0, low, body1, high))
        shapes.append(Rect("SalBlock", body0, low - grid.salblock_over_poly, body1, high + grid.salblock_over_poly))
        shapes.append(Rect("EXTBlock", start - over, low - over, end + over, high + over))
        shapes.append(Rect("pSD", start - grid.psd_over_poly, low - grid.psd_over_poly,
                           end + grid.psd_over_poly, high + grid.psd_over_poly))

        # contact bar or one contact at each head, with its Metal1 pad
        for terminal in (2 * index, 2 * index + 1):
            net = row.diffusions[terminal]
            x = row.diffusion_x(grid, terminal)
            half = grid.cont // 2
            if bar_inset is not None:
                y0, y1 = low + bar_inset, high - bar_inset
            else:
                middle = (low + high) // 2
                y0, y1 = middle - half, middle + half
            shapes.append(Rect("Cont", x - half, y0, x + half, y1, net))
            shapes.append(Rect("Metal1", x - half - grid.m1_over_bar, y0 - grid.m1_over_bar,
                               x + half + grid.m1_over_bar, y1 + grid.m1_over_bar, net))
    return shapes
