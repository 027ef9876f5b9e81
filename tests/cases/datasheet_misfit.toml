# ------------------------------------------------------------------------------
# datasheet_misfit.toml    Filter configuration of the datasheet test case
# ------------------------------------------------------------------------------
include = "tests/cases/datasheet_limits.toml"

[library]
cells     = ["misfit_opamp", "misfit_trimdac", "misfit_tgate"]
schematic = "ip/{cell}.spice"

[[cell]]
name       = "misfit_opamp"
layout     = "build/layout/misfit_opamp.gds"
parasitics = "c"

# ---- Benches -------------------------------------------------------------------
[[bench]]
name = "opamp_step"
deck = "benches/opamp_step.sp"

[[bench]]
name = "opamp_loop"
deck = "benches/opamp_loop.sp"

[[bench]]
name = "trim_range"
deck = "benches/trim_range.sp"

[[bench]]
name = "bias_start"
deck = "benches/bias_start.sp"

[[bench]]
name = "tgate_ron"
deck = "benches/tgate_ron.sp"

[[bench]]
name = "filter_tone"
deck = "benches/filter_tone.sp"

[[bench]]
name = "cal"
deck = "benches/cal.sp"

[[bench]]
name = "model"
command = "python3 -m misfit.model bench"
cell = ["misfit_opamp"]

[[bench]]
name = "noise"
command = "python3 -m misfit.noise"
cell = ["misfit_opamp"]

[[bench]]
name = "cal_logic"
command = "sh benches/cal_logic/run.sh"
no_corners = "the logic runs in Icarus"

# ---- Project rows --------------------------------------------------------------
[[spec]]
name = "gbw"
figure = "opamp_loop.gbw_mhz"
min = 44
unit = "MHz"
at = {temp = [-40, 27, 125]}
about = "Op-amp unity-gain frequency"

[[spec]]
name = "trim_lsb"
figure = "trim_range.lsb_mv"
min = 1.07
max = 1.3
unit = "mV"
out_of_reach = ["tests/cases/datasheet_limits.toml", "tests/cases/datasheet_opamp.toml", "tests/cases/datasheet_misfit.toml"]
about = "Trim LSB referred to the op-amp input"

[[spec]]
name = "ron"
figure = "tgate_ron.ron_kohm"
max = 3
unit = "kOhm"
about = "Switch on-resistance"
