# ------------------------------------------------------------------------------
# datasheet_opamp.toml    Drawn op-amp configuration of the datasheet test case
# ------------------------------------------------------------------------------
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[library]
cells     = ["misfit_opamp", "misfit_trimdac"]
schematic = "ip/{cell}.spice"
layout    = "build/layout/{cell}.gds"

[[bench]]
name = "opamp_loop"
deck = "benches/opamp_loop.sp"

[[spec]]
name = "phase_margin"
figure = "opamp_loop.pm_deg"
min = 55
unit = "deg"
cell = "misfit_opamp"
at = {temp = [-40, 27, 125]}
about = "Extracted op-amp loop phase margin from -40 C to 125 C"
