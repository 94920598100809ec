# two rows that share VSS, each slice driven from the row or a pin
route = "openroad"
name = "ubx_case"
sites = 30
margin_tracks = 3

[straps]
vss_width = 4.0
vdd_width = 2.0
cut_pitch = 0.82

[[row]]
orient = "MX"
slices = [
  {name = "first", cell = "ubx_a", nets = {A = "A", Y = "n1"}},
  {name = "second", cell = "ubx_b", nets = {A = "n1", Y = "n2"}},
]

[[row]]
orient = "R0"
slices = [
  {name = "third", cell = "ubx_b", nets = {A = "n2", Y = "Y"}},
]

[[pin]]
name = "A"
side = "left"
track = 16

[[pin]]
name = "Y"
side = "right"
track = 16
