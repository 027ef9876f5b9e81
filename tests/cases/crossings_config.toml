# ------------------------------------------------------------------------------
# crossings_config.toml    Crossings configuration of the crossings test case
# ------------------------------------------------------------------------------
kind = "models"
kit = "sky130"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "fast_cold_res_high"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "low"

[library]
cells     = ["misfit_opamp", "misfit_trimdac", "misfit_tgate"]
schematic = "ip/{cell}.spice"

[[cell]]
name       = "misfit_opamp"
layout     = "build/layout/misfit_opamp.gds"
parasitics = "c"

[[bench]]
name = "opamp_step"
deck = "benches/opamp_step.sp"

[[bench]]
name = "opamp_headroom"
deck = "benches/opamp_headroom.sp"

[[bench]]
name = "tgate_ron"
deck = "benches/tgate_ron.sp"

[[bench]]
name = "bias_start"
deck = "benches/bias_start.sp"

[[spec]]
name = "settle"
figure = "opamp_step.settle_ns"
max = 80
unit = "ns"
about = "Op-amp settling to 0.1% of a 0.5 V step"

[[spec]]
name = "ron"
figure = "tgate_ron.ron_kohm"
max = 3
unit = "kOhm"
about = "Switch on-resistance"

[[spec]]
name = "replica_headroom"
figure = "opamp_headroom.replica_headroom_mv"
stretch = true
unit = "mV"
about = "Headroom of the nulling gate's source, reported"

[[spec]]
name = "vds_margin"
figure = "opamp_headroom.vds_margin_mv"
min = 50
unit = "mV"
about = "Least VDS - VDSAT of the op-amp's devices"

[[spec]]
name = "bias_startup"
figure = "bias_start.start_us"
max = 5
unit = "us"
at = {tramp = [1e-6, 1e-4]}
about = "Bias start-up time"
