import os
import sys
from pathlib import Path

import klayout.db as db

from ubrix.cli import guarded
from ubrix.errors import UbrixError, UsageError
from ubrix.layout.layers import LAYERS

USAGE = "usage: python -m ubrix.block.stream DEF OUT.gds TECH_LEF LEF... -- GDS..."
MACRO_FROM_GDS = 2  # KLayout's LEF/DEF reader: take each macro from the given layouts, never from its LEF
SUPPLIES = ("VDD", "VSS")
STRAP_TEXT = (67, 25)  # Metal5 label
FEED = "ubx_bias"


class StreamError(UbrixError):
    pass


def kit_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StreamError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    if not path.is_file():
        raise StreamError(f"no LEF/DEF layer map at {path}")
    return path


def stream(def_path, out, lefs, gds_files):
    """The routed block as GDS: the DEF's wires and vias, and every slice as its own drawn layout."""
    for path in [def_path, *lefs, *gds_files]:
        if not Path(path).is_file():
            raise StreamError(f"no file {path}")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_map())
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = MACRO_FROM_GDS
    drawn = []
    for path in gds_files:
        layout = db.Layout()
        layout.read(str(path))
        drawn.append(layout)
    config.macro_layouts = drawn

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.top_cell()
    names = {cell.name for one in drawn for cell in one.each_cell()}
    active = layout.find_layer(*LAYERS["Activ"])
    for index in top.each_child_cell():
        cell = layout.cell(index)
        if cell.name.startswith("VIA_"):
            continue
        if cell.name not in names:
            raise StreamError(f"slice master {cell.name} has no drawn layout among the GDS files")
        if active is None or cell.bbox_per_layer(active).empty():
            raise StreamError(f"slice master {cell.name} came out with no Activ: it was not taken from its GDS")
    feed_supplies(layout, top)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.name


def feed_supplies(layout, top):
    """One VDD and one VSS label, on their Metal5 straps over ubx_bias.

    An extraction takes a port where its label lies, and every tail is referred to the VSS of ubx_bias, so the
    supplies are fed there. The reader labels each pin shape of a strap and of the rails' ends.
    """
    feeds = [inst.bbox().center().x for inst in top.each_inst() if inst.cell.name == FEED]
    if len(feeds) != 1:
        raise StreamError(f"the block holds {len(feeds)} instances of {FEED}, not one")
    strap = layout.find_layer(*STRAP_TEXT)
    heights = {}
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string in SUPPLIES:
                if index == strap:
                    heights.setdefault(shape.text.string, shape.text.trans.disp.y)
                top.shapes(index).erase(shape)
    missing = [net for net in SUPPLIES if net not in heights]
    if missing:
        raise StreamError(f"no Metal5 strap pin of {', '.join(missing)}")
    for net in SUPPLIES:
        top.shapes(strap).insert(db.Text(net, db.Trans(feeds[0], heights[net])))


def main(argv):
    if "--" not in argv or len(argv) < 5:
        raise UsageError(USAGE)
    split = argv.index("--")
    def_path, out, *lefs = argv[:split]
    gds_files = argv[split + 1:]
    if not lefs or not gds_files:
        raise UsageError(USAGE)
    name = stream(def_path, out, lefs, gds_files)
    print(f"{name}: streamed to {out}")


if __name__ == "__main__":
    sys.exit(guarded("ubrix.block.stream", main))
