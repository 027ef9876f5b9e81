* trim_range: trim DAC transfer referred to the op-amp input
* ------------------------------------------------------------------------------
* trim_range.sp    Follower output at every trim code
* ------------------------------------------------------------------------------

* ---- Supplies and vcm ------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vref vref 0 0.9
Rcm  vref vcm 1k
Xdc1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xdc4 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ---- Bias ----------------------------------------------------------------------
Xbias vcm ibias ibias_spare itrim itrim_spare vdd 0 misfit_bias
Xdb ibias_spare ibias_spare 0 0 sky130_fd_pr__nfet_01v8_lvt w=16  l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdt itrim_spare itrim_spare 0 0 sky130_fd_pr__nfet_01v8_lvt w=5.6 l=4 ad=1.62 as=1.62 pd=11.78 ps=11.78

* ---- Trim code, set from the control section ---------------------------------------
Vt4  t4  0 0
Vt3  t3  0 0
Vt2  t2  0 0
Vt1  t1  0 0
Vt0  t0  0 0
Vcal cal 0 0

* ---- Follower ------------------------------------------------------------------
Xop vcm out out ibias itrim t4 t3 t2 t1 t0 cal vdd 0 misfit_opamp

.control
save out vdd
op
set first = $curplot
setplot const
set keep = $curplot
let high = {$first}.v(vdd)
let level = vector(32)
let code = 0

* ---- One operating point per code --------------------------------------------------
while code < 32
  let rest = code
  let weight = 16
  foreach bit 4 3 2 1 0
    let drive = 0
    if rest >= weight
      let drive = high
      let rest = rest - weight
    end
    alter vt$bit dc = $&drive
    let weight = weight/2
  end
  op
  set last = $curplot
  setplot $keep
  let level[code] = {$last}.v(out)
  let code = code + 1
end

* ---- Range, LSB and steps ------------------------------------------------------------
let up = (level[31] - level[16])*1000
let down = (level[16] - level[0])*1000
let range = down
if up < down
  let range = up
end
let lsb = (level[31] - level[0])*1000/31
let dnl = 0
let falls = 0
let step = 0
while step < 31
  let error = abs((level[step + 1] - level[step])*1000/lsb - 1)
  if error > dnl
    let dnl = error
  end
  if level[step + 1] < level[step]
    let falls = falls + 1
  end
  let step = step + 1
end
echo "range_mv = $&range"
echo "lsb_mv = $&lsb"
echo "dnl_lsb = $&dnl"
echo "monotonic_errors = $&falls"
.endc
.end
