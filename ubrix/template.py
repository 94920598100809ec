from math import isclose

DBU = 0.001  # layout database unit

# GRID
TRACK = 0.42  # horizontal tracks, Metal1 and Metal3
SITE = 0.48  # site width and vertical Metal2 tracks
# 18 tracks held ubx_buf only with 1 um fingers. Its sized devices (a 12-finger tail of 2 um at
# L = 0.5 um, 2 um pair and load fingers) need 9.72 um in three rows, and the stacked latch needs
# four rows of 2 um fingers under the NWell edge, because 1 um tail fingers carry 6 % less current
# and its hold swing at the slow corner fell by about 30 mV (benches/review/slice_stacked_hold_slow.sp). Four such
# rows fit in 32 tracks.
TRACKS = 32
HEIGHT = round(TRACKS * TRACK, 6)  # 13.44
SITE_NAME = "ubx_cml"
GATE_PITCH = 0.51  # lclayout column pitch, the kit's contacted gate pitch

# RAILS
RAIL_WIDTH = 0.44  # Metal1, centred on the bottom (VSS) and top (VDD) edges
RAILS = {"VSS": 0.0, "VDD": HEIGHT}

# BIAS TRACKS
BIAS_WIDTH = 0.20  # Metal3
# VBP went with the PMOS loads: the rppd loads of ubx_buf swing 400 mV with no bias net of their own.
BIAS_TRACKS = {"VBN": 2}  # track index from the VSS edge

# SIGNAL PINS
PIN_WIDTH = 0.20  # Metal2, on vertical tracks at site centres
PIN_HALF_LENGTH = 0.42

# WELLS, IMPLANT AND TAPS
NWELL_Y = 23 * TRACK  # NWell and pSD band from here to past the VDD edge, the same in every slice
PSD_TOP = 13.24  # pSD band top, clear of the ntap strip
TAP_WIDTH = 0.30  # Activ strip under each rail, inset from the slice sides by the NWell enclosure
PSD_TAP = 0.30  # pSD half-height over the ptap strip, shared with the row below
TAPS = {"ptap1": ("VSS", 0.0), "ntap1": ("VDD", HEIGHT)}  # net and strip centre line


def track_y(index):
    """Centre of horizontal track `index`."""
    if not 0 <= index <= TRACKS:
        raise ValueError(f"track {index} is outside the slice (0..{TRACKS})")
    return round(index * TRACK, 6)


def pin_track_x(index):
    """Centre of vertical Metal2 track `index`, at a site centre."""
    if index < 0:
        raise ValueError(f"pin track {index} is negative")
    return round((index + 0.5) * SITE, 6)


def sites_for(width):
    """Whole sites that hold a drawn width; a width of a whole number of sites is kept."""
    if width <= 0:
        raise ValueError(f"width {width} um is not positive")
    sites = width / SITE
    whole = round(sites)
    if isclose(sites, whole, abs_tol=1e-6):
        return int(whole)
    return int(sites) + 1


def slice_width(width):
    """Drawn width padded to whole sites."""
    return round(sites_for(width) * SITE, 6)


def check_width(width):
    """Refuse a slice width that is not a whole number of sites."""
    sites = width / SITE
    if not isclose(sites, round(sites), abs_tol=1e-6):
        raise ValueError(f"slice width {width} um is not a whole number of {SITE} um sites")
    return int(round(sites))


def bias_y(net):
    return track_y(BIAS_TRACKS[net])


def occupied_bands():
    """Vertical extent of each fixed horizontal feature, for overlap checks."""
    bands = {}
    for net, y in RAILS.items():
        bands[f"rail:{net}"] = ("Metal1", y - RAIL_WIDTH / 2, y + RAIL_WIDTH / 2)
    for net in BIAS_TRACKS:
        y = bias_y(net)
        bands[f"bias:{net}"] = ("Metal3", y - BIAS_WIDTH / 2, y + BIAS_WIDTH / 2)
    return bands
