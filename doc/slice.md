# The ubrix slice

Every ubrix cell is a slice on our site `ubx_cml`, 0.48 um wide and 13.44 um (32 tracks of 0.42 um) tall. Slices abut left to right in a row and rows alternate orientation, so two rows share a rail. The numbers live in `ubrix/template.py` and every generator reads them from there.

## Floorplan

| Item | Layer | Position |
|---|---|---|
| VSS rail | Metal1 | 0.44 um wide, centred on the bottom edge |
| VDD rail | Metal1 | 0.44 um wide, centred on the top edge |
| ptap1 strip | Activ, pSD | 0.30 um under the VSS rail, 0.24 um in from each side, contacts on site centres |
| ntap1 strip | Activ in NWell | 0.30 um under the VDD rail, 0.24 um in from each side, contacts on site centres |
| VBN | Metal3 | track 2 (0.84 um), full width |
| NWell | NWell | from track 23 (9.66 um) to 0.39 um past the top edge, full width |
| pSD band | pSD | from 9.66 um to 13.24 um, full width; also 0.30 um either side of the bottom edge |
| Signal pins | Metal2 | 0.20 um wide, 0.84 um long, on site-centre tracks, true and complement adjacent |

NMOS rows sit below 9.35 um, and PMOS rows and rppd resistors sit in the band above 9.66 um. Every slice draws the NWell and pSD band, with or without a PMOS row, so that the wells and implants are the same in every slice and meet at abutment and the ntap strip always sits in NWell. The tap contacts sit on site centres, so a rail shared by two rows gets identical contacts from either side.

## Height

The architecture ("ubrix architecture", section Slice template) started at 18 tracks (7.56 um, twice the kit's `CoreSite`). With 1 um fingers `ubx_buf` fitted in it, but sizing at both corners asked for 2 um fingers: a tail of 24 um at 0.5 um length in 12 fingers (a 6-finger tail entered triode at the slow corner), a 6 um pair in 3 fingers and 4 um loads in 2 fingers. The row drawer reported that these three rows need 9.72 um.

The height was then set by the stacked latch rather than the buffer. It has four rows (tail, clock pair, data and hold pairs, loads). In a 24-track slice its NMOS fingers would have to be 0.9 um or less. At the slow corner a 24 um tail in 1 um fingers carries 6.3 % less current than in 2 um fingers (`benches/review/slice_tail_fingers.sp`), and a schematic hold bench with D opposite on such a latch gave 255 mV of swing with the PMOS loads of commit f5d55b9, against 334 mV with the tail on 2 um fingers and 344 mV with 2 um fingers throughout. With rppd loads the deck now gives 343, 374 and 379 mV, so narrow tail fingers still cost about 30 mV (`benches/review/slice_stacked_hold_slow.sp`; both run by `make review`). Four rows of 2 um fingers fit in 32 tracks (13.44 um), with the NWell edge on track 23. Later slices keep this height.

NMOS rows are pushed up against the NWell edge, so the output straps between the pair and the loads stay short.

## Rows and channels

A cell's plan (`cells/NAME.toml`) lists its device rows from the bottom. Each row is one Activ strip whose devices share diffusions where their nets allow. Every diffusion is strapped on Metal1 to the rail or to a Metal1 bus in the channel above or below its row, and every gate net has one bar of GatPoly under its fingers with a contact under a diffusion that leaves upwards. The distances come from the kit's rule table (`sg13g2_tech_default.json`).

| Layer | Use inside the slice |
|---|---|
| Metal1 | straps, buses, gate pads, rails |
| Metal2 | pins and their jogs, bias stubs |
| Metal3 | VBN only |

## Resistors

Loads are straight rppd resistors laid along x in the NWell band, in a resistor row above the NMOS rows. Each is drawn as the kit's rppd device is: a GatPoly body under SalBlock, PolyRes and HeatRes, a head at each end with a contact bar and its Metal1 pad, and pSD and EXTBlock around it, every distance from the kit's rule table (Rppd, Sal, EXTB and CntB rules). The band's NWell is the resistor's bulk, so its schematic bulk terminal is `VDD`. A head on `VDD` is strapped up to the rail, a head on `VBN` takes a Metal2 stub to its track, and any other head is strapped down to a Metal1 bus in the channel below. Neighbours are turned so that the ends they share sit side by side. Resistor layers keep half the EXTBlock space (0.155 um) from the slice edge.

`ubx_buf` holds its two 2.41 um loads side by side in 11.52 um, with their `VDD` heads in the middle. `ubx_bias` holds one 2.41 um rppd between the diode and the `VBN` track.

## Gates that the drawer wires

A gate reaches a signal pin, the `VBN` track (a Metal2 stub from its contact), or a drain of its own row (a Metal2 tie from its contact up to that drain's bus, as in the bias diode). A gate whose diffusions all leave downwards, such as the MOS capacitor in `ubx_bias`, takes its contact past the end of its row. A gate on a rail, a gate net that crosses rows, and a MOS diffusion on a bias net are refused. A cross-coupled gate whose own drain is not beside its fingers, as in the hold pair of `ubx_lat_st`, takes its contact past the row's end when its fingers end the row, and its tie runs up from there clear of every strap.

A VDD diffusion inside an NMOS row, such as a shunt's drain, is allowed in the row right under the resistor row when a load ends on VDD: the diffusion meets a VDD bus in the channel, and the load's VDD end, which runs up to the rail, also runs down to that bus.

A pin's jog runs level with its via where it can. Where a pad of another port lies between a true and complement pair, one or both jogs are lifted or lowered by a track or two on a Metal2 riser, and the pin groups are placed in whichever order lets every group find its tracks.

A row may be broken into strips with `|` in its plan, each strip a chain of shared diffusions. Two strips keep the Activ space and room for a gate pad between them, and a gate whose fingers open or close a strip may take its contact in that break. `ubx_lat_lv` holds its sampling pair, its two shunts and its hold pair in four strips of one row.

## Channels of several tracks

When two nets' buses overlap in a channel, they take two tracks. A strap that would cross the nearer bus of another net stops on a Metal1 landing pad at its row's edge, and a Metal2 jumper with a Via1 at each end carries it over the nearer bus to its own. The drawer stacks the tracks in the order that needs the fewest jumpers and puts no jumper where a gate tie or another net's jumper rises. Over a resistor row it also slides the resistors along the band, from the centre outwards, to the first place where the channel below needs no such clash. In `ubx_lat_st` the clock channel needs one track, because the sampling pair sits over the clock device that feeds it and the hold pair over the other, and the output channel needs two.

## CMOS parts

A converter holds CML devices and a small CMOS circuit in one slice. The CML devices (pair, tail, loads) are drawn as rows by the row drawer, and the CMOS devices (the PMOS mirror and inverters of `ubx_cml2cmos`, the inverters of `ubx_cmos2cml`) form a two-row part that lclayout places and wires, with one NMOS row near VSS and one PMOS row in the NWell band. The part sits to the right of the rows, and the slice is padded to whole sites past its PMOS Activ so that the NWell, which ends at the slice's side, encloses it.

The finisher draws the rails, taps, NWell, pSD band and VBN track over the whole width, so only lclayout's Activ, GatPoly, Cont, Metal1, Via1 and Metal2 are kept. Its via pads under the least Metal1 and Metal2 area are stretched to the side that has room, because lclayout's own area pass has no solution on this kit.

The nets between the parts (the pair's drains in `ubx_cml2cmos`, the pair's gates in `ubx_cmos2cml`) leave the rows on Metal2 stubs, from buses above the top row or from gate pads, and cross to the part on Metal3. Each join has a Via2 at either end, on a Metal2 pad of the part's net that keeps clear of the VBN track, and runs on a horizontal track between two vertical legs; the joins are chosen so that no two nets come within the Metal3 space. The part's own CMOS pin (Y of `ubx_cml2cmos`, A of `ubx_cmos2cml`) is lclayout's Metal2 pin, which sits on lclayout's grid rather than on a site centre.

lclayout needs, on this kit: sizes written in whole nanometres (it truncates a gate length to database units, and the driver refuses a size that still reads short), the rail tracks in its routing grid and their neighbours left out, Metal1 and Metal2 spacing grown by a Via1 pad's overhang, a first column far enough in that a long gate's Activ stays inside the part, and fingers of different widths on separate diffusions, since it steps a shared Activ within the GatPoly-to-Activ space of the narrower gate.

lclayout's wiring is repeatable only when its run is: it iterates over sets of objects that hash by string and by address. The driver fixes `PYTHONHASHSEED` and runs lclayout under `setarch --addr-no-randomize`; without the second, two runs from one stored placement wired the converters' parts differently. `tests/test_driver.py` builds the part of `ubx_cmos2cml` twice and compares the layouts.
