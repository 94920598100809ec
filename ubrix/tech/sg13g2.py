import sys
from pathlib import Path

from lclayout.layout.layers import (
    l_abutment_box,
    l_metal1,
    l_metal1_label,
    l_metal1_pin,
    l_metal2,
    l_metal2_label,
    l_metal2_pin,
    l_ndiff_contact,
    l_ndiffusion,
    l_nplus,
    l_nwell,
    l_pdiff_contact,
    l_pdiffusion,
    l_poly,
    l_poly_contact,
    l_pplus,
    l_pwell,
    l_via1,
    via_layers,
)
from lclayout.writer.gds_writer import GdsWriter

try:
    from ubrix import template
except ImportError:
    # lclayout loads this file by path, outside the package
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from ubrix import template

from ubrix.tech.rules import RuleError as TechError
from ubrix.tech.rules import load_rules as _load_rules


# kit rule names used below, with their meaning in the kit's rule documents
NEEDED = {
    "grid": "manufacturing grid",
    "Act_a": "Activ width",
    "Act_b": "Activ space",
    "Act_d": "Activ area",
    "Gat_a": "GatPoly width",
    "Gat_b": "GatPoly space",
    "Gat_c": "GatPoly end cap over Activ",
    "Gat_d": "GatPoly space to Activ",
    "Gat_e": "GatPoly area",
    "Cnt_a": "Cont size",
    "Cnt_b": "Cont space",
    "Cnt_c": "Activ enclosure of Cont",
    "Cnt_d": "GatPoly enclosure of Cont",
    "Cnt_e": "Cont on GatPoly space to Activ",
    "Cnt_f": "Cont on Activ space to GatPoly",
    "Cnt_g2": "pSD overlap of Cont on pSD-Activ",
    "NW_b": "NWell space",
    "NW_c": "NWell enclosure of P+Activ",
    "NW_d": "NWell space to N+Activ",
    "NW_e": "NWell enclosure of NWell tie",
    "NW_f": "NWell space to substrate tie",
    "pSD_c": "pSD enclosure of P+Activ in NWell",
    "pSD_d": "pSD space to N+Activ in PWell",
    "pSD_j": "pSD space to NFET gate",
    "pSD_k": "pSD area",
    "M1_a": "Metal1 width",
    "M1_b": "Metal1 space",
    "M1_c1": "Metal1 endcap enclosure of Cont",
    "M1_d": "Metal1 area",
    "V1_a": "Via1 size",
    "V1_b": "Via1 space",
    "V1_c1": "Metal1 endcap enclosure of Via1",
    "Mn_a": "Metal2 width",
    "Mn_b": "Metal2 space",
    "Vn_c1": "Metaln endcap enclosure of Vian",
    "Mn_d": "Metal2 area",
}


def load_rules(pdk_root=None, kit="ihp-sg13g2"):
    """The kit's 'drc_rules' table, checked for every rule this module needs."""
    return _load_rules(kit=kit, pdk_root=pdk_root, needed=NEEDED).values


_rules = load_rules()


def nm(key):
    """A length rule in database units (1 nm)."""
    return round(_rules[key] * 1000)


def nm2(key):
    """An area rule in square database units."""
    return round(_rules[key] * 1e6)


def dbu(length):
    """A template length (um) in database units, refused off the kit's grid."""
    value = round(length / template.DBU)
    if abs(length / template.DBU - value) > 1e-6 or value % nm("grid"):
        raise TechError(f"template length {length} um is off the {_rules['grid']} um grid")
    return value


# UNITS
db_unit = template.DBU * 1e-6
transistor_channel_width_sizing = 1

# LAYERS
# GDS numbers of the kit, as in sg13g2.lyp and the DRC deck's layers_def.drc
layermap = {
    l_ndiffusion: (1, 0),  # Activ
    l_pdiffusion: (1, 0),
    l_poly: (5, 0),  # GatPoly
    l_ndiff_contact: (6, 0),  # Cont
    l_pdiff_contact: (6, 0),
    l_poly_contact: (6, 0),
    l_nplus: (7, 0),  # nSD
    l_pplus: (14, 0),  # pSD
    l_metal1: (8, 0),
    l_metal1_pin: (8, 2),
    l_metal1_label: (8, 25),
    l_via1: (19, 0),
    l_metal2: (10, 0),
    l_metal2_pin: (10, 2),
    l_metal2_label: (10, 25),
    l_nwell: (31, 0),
    l_abutment_box: (189, 4),  # prBoundary.boundary
}

# Tap implants mark lclayout's well taps only, so they also carry the tap's Activ.
# The kit has no PWell layer, so lclayout's pwell is not written.
output_map = dict(layermap)
output_map[l_nplus] = [layermap[l_ndiffusion], layermap[l_nplus]]
output_map[l_pplus] = [layermap[l_pdiffusion], layermap[l_pplus]]

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "v",
    l_metal1: "hv",
    l_metal2: "hv",
}

pin_layer = l_metal2
power_layer = [l_metal1]
connectable_layers = {l_nwell}

# SPACING
# A substrate well is implied where NWell is absent, so the two abut.
WELL_ABUTMENT = 0

# lclayout spaces a via from a neighbour's wire, not from the neighbour's via pad, so each metal's space
# grows by the amount that a Via1 pad stands out beside a wire of least width
M1_PAD_OVERHANG = (nm("V1_a") + 2 * nm("V1_c1") - nm("M1_a")) // 2
M2_PAD_OVERHANG = (nm("V1_a") + 2 * nm("Vn_c1") - nm("Mn_a")) // 2

min_spacing = {
    (l_ndiffusion, l_ndiffusion): nm("Act_b"),
    (l_pdiffusion, l_pdiffusion): nm("Act_b"),
    (l_pdiffusion, l_ndiffusion): nm("Act_b"),
    (l_nplus, l_nplus): nm("Act_b"),
    (l_pplus, l_pplus): nm("Act_b"),
    (l_ndiffusion, l_nplus): nm("Act_b"),
    (l_pdiffusion, l_nplus): nm("Act_b"),
    (l_ndiffusion, l_pplus): max(nm("Act_b"), nm("pSD_d")),
    (l_ndiffusion, l_poly_contact): nm("Cnt_e"),
    (l_pdiffusion, l_poly_contact): nm("Cnt_e"),
    (l_nwell, l_nwell): nm("NW_b"),
    (l_pwell, l_pwell): nm("NW_b"),
    (l_nwell, l_pwell): WELL_ABUTMENT,
    (l_nwell, l_pplus): nm("NW_f"),
    (l_pwell, l_nplus): nm("NW_e"),
    (l_poly, l_poly): nm("Gat_b"),
    (l_poly, l_ndiffusion): nm("Gat_d"),
    (l_poly, l_pdiffusion): nm("Gat_d"),
    (l_poly, l_nplus): nm("Gat_d"),
    (l_poly, l_pplus): nm("Gat_d"),
    (l_poly, l_ndiff_contact): nm("Cnt_f"),
    (l_poly, l_pdiff_contact): nm("Cnt_f"),
    (l_ndiff_contact, l_ndiff_contact): nm("Cnt_b"),
    (l_pdiff_contact, l_pdiff_contact): nm("Cnt_b"),
    (l_poly_contact, l_poly_contact): nm("Cnt_b"),
    (l_ndiff_contact, l_poly_contact): nm("Cnt_b"),
    (l_pdiff_contact, l_poly_contact): nm("Cnt_b"),
    (l_metal1, l_metal1): nm("M1_b") + M1_PAD_OVERHANG,
    (l_via1, l_via1): nm("V1_b"),
    (l_metal2, l_metal2): nm("Mn_b") + M2_PAD_OVERHANG,
}

# WIDTHS AND VIAS
minimum_width = {
    l_ndiffusion: nm("Act_a"),
    l_pdiffusion: nm("Act_a"),
    l_poly: nm("Gat_a"),
    l_metal1: nm("M1_a"),
    l_metal2: nm("Mn_a"),
}

via_size = {
    l_poly_contact: nm("Cnt_a"),
    l_ndiff_contact: nm("Cnt_a"),
    l_pdiff_contact: nm("Cnt_a"),
    l_via1: nm("V1_a"),
}

# The table has no Mn_c1 (M2.c1, Metal2 endcap enclosure of Via1), so the
# endcap rule of the metal below a Vian stands in, which the kit sets equal.
metal2_via1_endcap = nm("Vn_c1")

# lclayout draws square enclosures, so the endcap rules (M1.c1, V1.c1, M2.c1) bind on every side.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): nm("Cnt_c"),
    (l_pdiffusion, l_pdiff_contact): nm("Cnt_c"),
    (l_nplus, l_ndiff_contact): nm("Cnt_c"),
    (l_pplus, l_pdiff_contact): max(nm("Cnt_c"), nm("Cnt_g2")),
    (l_nwell, l_nplus): nm("NW_e"),
    (l_pwell, l_pplus): nm("NW_f"),
    (l_nwell, l_pdiffusion): nm("NW_c"),
    (l_pwell, l_ndiffusion): nm("NW_d"),
    (l_poly, l_poly_contact): nm("Cnt_d"),
    (l_metal1, l_ndiff_contact): nm("M1_c1"),
    (l_metal1, l_pdiff_contact): nm("M1_c1"),
    (l_metal1, l_poly_contact): nm("M1_c1"),
    (l_metal1, l_via1): nm("V1_c1"),
    (l_metal2, l_via1): metal2_via1_endcap,
}

minimum_notch = {
    l_ndiffusion: nm("Act_b"),
    l_pdiffusion: nm("Act_b"),
    l_poly: nm("Gat_b"),
    l_metal1: nm("M1_b"),
    l_metal2: nm("Mn_b"),
    l_nwell: nm("NW_b"),
}

min_area = {
    l_poly: nm2("Gat_e"),
    l_metal1: nm2("M1_d"),
    l_metal2: nm2("Mn_d"),
    l_nplus: nm2("Act_d"),
    l_pplus: max(nm2("Act_d"), nm2("pSD_k")),
}

# TRANSISTORS
# No gate_length is set, so every gate takes its length from the netlist.
gate_extension = nm("Gat_c")
minimum_gate_width_nfet = nm("Act_a")
minimum_gate_width_pfet = nm("Act_a")

# SLICE GRID
unit_cell_width = dbu(template.GATE_PITCH)
unit_cell_height = dbu(template.HEIGHT)
power_rail_width = dbu(template.RAIL_WIDTH)
minimum_pin_width = dbu(template.PIN_WIDTH)

# Rows keep clear of the template's ptap pSD below and inside its pSD band above, and
# both gate end caps keep clear of the tap strips.
transistor_offset_y = max(
    dbu(template.PSD_TAP) + max(nm("pSD_d"), nm("pSD_j")),
    dbu(template.HEIGHT - template.PSD_TOP) + nm("pSD_c"),
    dbu(template.TAP_WIDTH / 2) + nm("Gat_d") + nm("Gat_c"),
)

routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = dbu(template.TRACK)
grid_offset_x = routing_grid_pitch_x
grid_offset_y = routing_grid_pitch_y

# The rail tracks must be in the grid, or the rails are no routing terminals and the supplies stay open. The
# tracks next to them are left out, because lclayout does not space a wire from a rail.
# lclayout appends to this list while it routes.
grid_ys = [dbu(template.track_y(index)) for index in [0, *range(2, template.TRACKS - 1), template.TRACKS]]

wire_width = {
    l_poly: nm("Gat_a"),
    l_metal1: nm("M1_a"),
    l_metal2: nm("Mn_a"),
}
wire_width_horizontal = dict(wire_width)

# ROUTING COSTS
orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 1,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 2,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_pplus): 1,
    (l_metal1, l_nplus): 1,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
