# ------------------------------------------------------------------------------
# datasheet_limits.toml    Corners and rows of the datasheet test case
# ------------------------------------------------------------------------------
kind = "models"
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

[[spec]]
name = "settle"
figure = "opamp_step.settle_ns"
max = 80
unit = "ns"
about = "Op-amp settling to 0.1% of a 0.5 V step"

[[spec]]
name = "phase_margin"
figure = "opamp_loop.pm_deg"
min = 55
unit = "deg"
about = "Op-amp loop phase margin in every phase"

[[spec]]
name = "gain"
figure = "filter_tone.gain_err_db"
max = 0.3
unit = "dB"
about = "Gain error at 100 kHz"

[[spec]]
name = "power"
figure = "filter_tone.power_mw"
max = 3
unit = "mW"
corners = ["tt"]
reason = "the power is bounded at the typical corner only"
about = "Supply power"

[[spec]]
name = "offset_trimmed"
figure = "cal.offset_mv"
max = 4
unit = "mV"
samples = 2
corners = ["tt", "slow_cold", "fast_hot"]
about = "Output offset after trim"

[[spec]]
name = "cal_cycles"
figure = "cal.cal_cycles"
max = 256
unit = "cycles"
samples = 2
corners = ["tt", "slow_cold", "fast_hot"]
about = "Cycles from reset release to the end of calibration"

[[spec]]
name = "offset_untrimmed"
figure = "cal.offset_untrimmed_mv"
stretch = true
unit = "mV"
samples = 2
corners = ["tt", "slow_cold"]
about = "Output offset before trim, reported"

[[spec]]
name = "bias_startup"
figure = "bias_start.start_us"
max = 5
unit = "us"
at = {tramp = [1e-6, 1e-4]}
about = "Bias start-up time after the supply crosses 1.62 V"

[[spec]]
name = "model_gain"
figure = "model.gain_diff_db"
max = 0.1
unit = "dB"
about = "Model gain against the transistors"

[[spec]]
name = "noise"
figure = "noise.out_noise_uvrms"
max = 150
unit = "uVrms"
stretch = true
about = "Output noise, an estimate from .noise"

[[spec]]
name = "logic_bench"
figure = "cal_logic.failures"
max = 0
corners = ["tt"]
reason = "the logic runs in Icarus, which no analog corner bears on"
about = "Failed checks of the logic's bench"

[[spec]]
name = "logic_reset"
figure = "cal_logic.unknown_outputs"
max = 0
corners = ["tt"]
reason = "the reset test runs in Icarus, which no analog corner bears on"
about = "Outputs unknown after reset"

[[spec]]
name = "opamp_area"
figure = "misfit_opamp.area_um2"
stretch = true
unit = "um2"
about = "Area of the drawn op-amp"
