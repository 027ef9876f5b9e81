clkgen: two-phase clock generator into its switch loads
* ------------------------------------------------------------------------------
* clkgen.sp    Clock generator phases, edges and stop
* ------------------------------------------------------------------------------

* ---- Supply, clock and enable -------------------------------------------------------
* clk starts high and falls at 10 ns plus whole periods. en changes 1 ns after a rising
* edge, as from the calibration logic: low, high from 111 ns, low from 511 ns, high from 711 ns.
Vdd  vdd  0 {vdd}
Vclk clks 0 PULSE({vdd} 0 10n 1n 1n 99n 200n)
Rclk clks clk 50
Ven  ens  0 PWL(0 0 111n 0 112n {vdd} 511n {vdd} 512n 0 711n 0 712n {vdd})
Ren  ens  en 1k

Xdut clk en p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b vdd 0 misfit_clkgen

* ---- Switch loads ------------------------------------------------------------------
* Each early phase drives the PMOS of two right-plate switches and the clamp of
* one, with 30 fF of wire. Delayed phases drive four left-plate switches and 40 fF.
Vcm  cms 0 0.9
Rcm  cms cm 1k
Xdcm cm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

Xs1a cm cm p1 p1_b vdd 0 misfit_tgate_vg
Xs1b cm cm 0  p1_b vdd 0 misfit_tgate_vg
Xs2a cm cm p2 p2_b vdd 0 misfit_tgate_vg
Xs2b cm cm 0  p2_b vdd 0 misfit_tgate_vg

Xd1a cm cm p1d p1d_b vdd 0 misfit_tgate
Xd1b cm cm p1d p1d_b vdd 0 misfit_tgate
Xd1c cm cm p1d p1d_b vdd 0 misfit_tgate
Xd1d cm cm p1d p1d_b vdd 0 misfit_tgate
Xd2a cm cm p2d p2d_b vdd 0 misfit_tgate
Xd2b cm cm p2d p2d_b vdd 0 misfit_tgate
Xd2c cm cm p2d p2d_b vdd 0 misfit_tgate
Xd2d cm cm p2d p2d_b vdd 0 misfit_tgate

Xw1   p1    0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
Xw1b  p1_b  0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
Xw2   p2    0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
Xw2b  p2_b  0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
Xw1d  p1d   0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
Xw1db p1d_b 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
Xw2d  p2d   0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
Xw2db p2d_b 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* ---- Run and figures ---------------------------------------------------------------
* Every count starts at 50 ns, after the first falling edge has retimed en. Pulses
* then run p2, p1, p2, p1, stop, p2, and the run ends as the next p1 has risen.
* Each figure is preset to a failing value, because a failed meas keeps the old one.
* trtol is tightened and the step held to 0.5 ns, because longer steps straddle
* the sub-ns phase edges and read them up to twice as slow.
* KLU takes a third off the run time of this netlist of many small cells.
.options trtol=2 klu
.control
save vdd p1 p1_b p2 p2_b p1d p1d_b p2d p2d_b
tran 20p 925n 0 0.5n

let supply = v(vdd)[0]
let half   = supply / 2
let low    = 0.1 * supply
let high   = 0.9 * supply

* on-levels: a side is on while any of its four phases is (complements from vdd)
let early1 = (v(p1) + supply - v(p1_b) + abs(v(p1) - supply + v(p1_b))) / 2
let early2 = (v(p2) + supply - v(p2_b) + abs(v(p2) - supply + v(p2_b))) / 2
let late1  = (v(p1d) + supply - v(p1d_b) - abs(v(p1d) - supply + v(p1d_b))) / 2
let late2  = (v(p2d) + supply - v(p2d_b) - abs(v(p2d) - supply + v(p2d_b))) / 2
let on1 = (early1 + v(p1d) + abs(early1 - v(p1d))) / 2
let on1 = (on1 + supply - v(p1d_b) + abs(on1 - supply + v(p1d_b))) / 2
let on2 = (early2 + v(p2d) + abs(early2 - v(p2d))) / 2
let on2 = (on2 + supply - v(p2d_b) + abs(on2 - supply + v(p2d_b))) / 2

let nonoverlap_ns = 1e3
let width_ns      = 1e3
let edge_ns       = 0
let delay_ns      = 1e3

* non-overlap, p2 to p1
foreach n 1 2 3
  let gap = -1
  meas tran gap trig on2 val=$&half fall=$n td=50n targ on1 val=$&half rise=$n td=50n
  let nonoverlap_ns = (nonoverlap_ns + gap * 1e9 - abs(nonoverlap_ns - gap * 1e9)) / 2
end

* non-overlap, p1 to the next p2
foreach n 1 2
  let gap = -1
  let next = $n + 1
  meas tran gap trig on1 val=$&half fall=$n td=50n targ on2 val=$&half rise=$&next td=50n
  let nonoverlap_ns = (nonoverlap_ns + gap * 1e9 - abs(nonoverlap_ns - gap * 1e9)) / 2
end

* delayed phases, from the last early phase off to the first delayed one off
foreach n 1 2
  let lag = -1
  meas tran lag trig early1 val=$&half fall=$n td=50n targ late1 val=$&half fall=$n td=50n
  let delay_ns = (delay_ns + lag * 1e9 - abs(delay_ns - lag * 1e9)) / 2
end
foreach n 1 2 3
  let lag = -1
  meas tran lag trig early2 val=$&half fall=$n td=50n targ late2 val=$&half fall=$n td=50n
  let delay_ns = (delay_ns + lag * 1e9 - abs(delay_ns - lag * 1e9)) / 2
end

* widths and 10-90 % edges of every phase and complement
foreach phase p1 p1d
  foreach n 1 2
    let width = 0
    meas tran width trig v($phase) val=$&half rise=$n td=50n targ v($phase) val=$&half fall=$n td=50n
    let width_ns = (width_ns + width * 1e9 - abs(width_ns - width * 1e9)) / 2
    let width = 0
    meas tran width trig v({$phase}_b) val=$&half fall=$n td=50n targ v({$phase}_b) val=$&half rise=$n td=50n
    let width_ns = (width_ns + width * 1e9 - abs(width_ns - width * 1e9)) / 2
    let edge = 1
    meas tran edge trig v($phase) val=$&low rise=$n td=50n targ v($phase) val=$&high rise=$n td=50n
    let edge_ns = (edge_ns + edge * 1e9 + abs(edge_ns - edge * 1e9)) / 2
    let edge = 1
    meas tran edge trig v($phase) val=$&high fall=$n td=50n targ v($phase) val=$&low fall=$n td=50n
    let edge_ns = (edge_ns + edge * 1e9 + abs(edge_ns - edge * 1e9)) / 2
    let edge = 1
    meas tran edge trig v({$phase}_b) val=$&low rise=$n td=50n targ v({$phase}_b) val=$&high rise=$n td=50n
    let edge_ns = (edge_ns + edge * 1e9 + abs(edge_ns - edge * 1e9)) / 2
    let edge = 1
    meas tran edge trig v({$phase}_b) val=$&high fall=$n td=50n targ v({$phase}_b) val=$&low fall=$n td=50n
    let edge_ns = (edge_ns + edge * 1e9 + abs(edge_ns - edge * 1e9)) / 2
  end
end
foreach phase p2 p2d
  foreach n 1 2 3
    let width = 0
    meas tran width trig v($phase) val=$&half rise=$n td=50n targ v($phase) val=$&half fall=$n td=50n
    let width_ns = (width_ns + width * 1e9 - abs(width_ns - width * 1e9)) / 2
    let width = 0
    meas tran width trig v({$phase}_b) val=$&half fall=$n td=50n targ v({$phase}_b) val=$&half rise=$n td=50n
    let width_ns = (width_ns + width * 1e9 - abs(width_ns - width * 1e9)) / 2
    let edge = 1
    meas tran edge trig v($phase) val=$&low rise=$n td=50n targ v($phase) val=$&high rise=$n td=50n
    let edge_ns = (edge_ns + edge * 1e9 + abs(edge_ns - edge * 1e9)) / 2
    let edge = 1
    meas tran edge trig v($phase) val=$&high fall=$n td=50n targ v($phase) val=$&low fall=$n td=50n
    let edge_ns = (edge_ns + edge * 1e9 + abs(edge_ns - edge * 1e9)) / 2
    let edge = 1
    meas tran edge trig v({$phase}_b) val=$&low rise=$n td=50n targ v({$phase}_b) val=$&high rise=$n td=50n
    let edge_ns = (edge_ns + edge * 1e9 + abs(edge_ns - edge * 1e9)) / 2
    let edge = 1
    meas tran edge trig v({$phase}_b) val=$&high fall=$n td=50n targ v({$phase}_b) val=$&low fall=$n td=50n
    let edge_ns = (edge_ns + edge * 1e9 + abs(edge_ns - edge * 1e9)) / 2
  end
end

* stop, before the first run and across one blocked p2 and p1
let stopped_v = 0
meas tran stop_first max on1 from=40n to=200n
meas tran stop_second max on2 from=40n to=200n
let stopped_v = (stop_first + stop_second + abs(stop_first - stop_second)) / 2
meas tran stop_first max on1 from=640n to=800n
meas tran stop_second max on2 from=640n to=800n
let stopped_v = (stopped_v + stop_first + abs(stopped_v - stop_first)) / 2
let stopped_v = abs((stopped_v + stop_second + abs(stopped_v - stop_second)) / 2)

print nonoverlap_ns width_ns edge_ns delay_ns stopped_v
.endc
.end
