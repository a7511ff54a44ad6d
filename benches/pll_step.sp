Fielo PLL: reference steps 30 to 40 MHz and back, vctrl overshoot and slips
.option num_threads=1

.param trim0=0 trim1=0 trim2=0 trim3=0
.param f30=30meg f40=40meg tstep1=4u tstep2=7u

Vdd vdd 0 {vdd}

* trim pins, test mode off
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0

* ILRO for the trim search only, injection silent
Xilro vdd 0 0 t0 t1 t2 t3 test_en ib_ilro ilro_out ilro_cnt fielo_ilro

* bias, with a PMOS diode in place of the FE's mirror on ib_fe
Xbias vdd 0 ib_fe ib_cp ib_ilro ib_vco vref fielo_bias
Xfeload ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference: continuous-phase tone at 30, 40, then 30 MHz, about 0.5 ns edges, 1 kohm source
.func phase(t) { t < tstep1 ? f30*t : ( t < tstep2 ? f30*tstep1 + f40*(t-tstep1) : f30*tstep1 + f40*(tstep2-tstep1) + f30*(t-tstep2) ) }
Bref ref_src 0 V = {vdd}/2*(1 + tanh(20*sin(2*pi*phase(time))))
Rref ref_src ref 1k

* loop
Xpfd vdd 0 ref fb up dn fielo_pfd
Xcp vdd 0 up dn ib_cp vctrl fielo_cp
Xlf vctrl 0 fielo_lf
Xvco vdd 0 vctrl t0 t1 t2 t3 ib_vco fb fielo_vco

* Start vctrl near the 30 MHz point, because from the operating point it sits near
* vdd and the first acquisition would take most of the first segment.
.ic v(vctrl)=0.75

* a reset in the control section drops a save command, so the list stays here
.save v(vctrl) v(ref) v(fb) v(ilro_out) i(vdd)

.control
set wr_singlescale
set wr_vecnames

set trim_node = "ilro_out"
*@include benches/include/trim_search.ctl

tran 0.1n 10u 0 0.25n

* plain vctrl
meas tran vctrl_30_v avg v(vctrl) from=3.5u to=4u
meas tran vctrl_40_v avg v(vctrl) from=6.5u to=7u
meas tran vctrl_30b_v avg v(vctrl) from=9.5u to=10u
meas tran vctrl_max max v(vctrl) from=4u to=7u
meas tran vctrl_min min v(vctrl) from=7u to=10u
meas tran idd_avg avg i(vdd) from=3.5u to=4u
let overshoot_raw_up = 100*(vctrl_max - vctrl_40_v)/(vctrl_40_v - vctrl_30_v)
let overshoot_raw_down = 100*(vctrl_30b_v - vctrl_min)/(vctrl_40_v - vctrl_30b_v)
let idd_ua = -idd_avg*1e6

echo "vctrl_30_v = $&vctrl_30_v"
echo "vctrl_40_v = $&vctrl_40_v"
echo "overshoot_raw_up_pct = $&overshoot_raw_up"
echo "overshoot_raw_down_pct = $&overshoot_raw_down"
echo "idd_loop_ua = $&idd_ua"
set v30 = "$&vctrl_30_v"
set v40 = "$&vctrl_40_v"
set v30b = "$&vctrl_30b_v"

wrdata pll_step.txt v(vctrl) v(ref) v(fb)

* Average vctrl over one reference period from its running integral, so that the
* ripple of the pump pulses on R1 does not count as overshoot.
linearize v(vctrl) v(ref) v(fb)
let vint = integ(v(vctrl))
let dt = time[1] - time[0]
let npts = length(time)
let dv_up = $v40 - $v30
let dv_down = $v40 - $v30b

* 40 MHz segment, 25 ns window
let win = floor(25n/dt + 0.5)
let lo = floor(4u/dt + 0.5)
let hi = floor(7u/dt + 0.5) - win
let hiw = hi + win
let low = lo + win
let avg_up = (vint[$&low,$&hiw] - vint[$&lo,$&hi])/(win*dt)
let overshoot_up = 100*(vecmax(avg_up) - $v40)/dv_up
let index_up = vector(length(avg_up))
let late_up = abs(avg_up - $v40) gt 0.1*dv_up
let settle_up_ns = (vecmax(late_up*index_up) + 1 + win/2)*dt*1e9

* 30 MHz segment, 33.3 ns window
let win = floor(33.333n/dt + 0.5)
let lo = floor(7u/dt + 0.5)
let hi = npts - 1 - win
let hiw = hi + win
let low = lo + win
let avg_down = (vint[$&low,$&hiw] - vint[$&lo,$&hi])/(win*dt)
let overshoot_down = 100*($v30b - vecmin(avg_down))/dv_down
let index_down = vector(length(avg_down))
let late_down = abs(avg_down - $v30b) gt 0.1*dv_down
let settle_down_ns = (vecmax(late_down*index_down) + 1 + win/2)*dt*1e9

* Slips: rising edges of ref and fb counted between ref falling edges, which sit
* half a cycle away from both rising edges when the loop is locked.
let vref_wave = v(ref)
let vfb_wave = v(fb)
let half = vecmax(vref_wave)/2
let a1 = floor((4u - 0.5/30meg)/dt + 0.5)
let a2 = floor((7u - 0.5/40meg)/dt + 0.5)
let a3 = floor((10u - 0.5/30meg)/dt + 0.5)
let a1n = a1 + 1
let a2n = a2 + 1
let a2m = a2 - 1
let a3m = a3 - 1
let ref_up = mean((vref_wave[$&a1,$&a2m] lt half)*(vref_wave[$&a1n,$&a2] ge half))*(a2 - a1)
let fb_up = mean((vfb_wave[$&a1,$&a2m] lt half)*(vfb_wave[$&a1n,$&a2] ge half))*(a2 - a1)
let ref_down = mean((vref_wave[$&a2,$&a3m] lt half)*(vref_wave[$&a2n,$&a3] ge half))*(a3 - a2)
let fb_down = mean((vfb_wave[$&a2,$&a3m] lt half)*(vfb_wave[$&a2n,$&a3] ge half))*(a3 - a2)
let slips_up = abs(floor(ref_up - fb_up + 0.5))
let slips_down = abs(floor(ref_down - fb_down + 0.5))

let overshoot_pct = overshoot_up
if overshoot_down > overshoot_up
  let overshoot_pct = overshoot_down
end
let settle_ns = settle_up_ns
if settle_down_ns > settle_up_ns
  let settle_ns = settle_down_ns
end
let slips = slips_up
if slips_down > slips_up
  let slips = slips_down
end

echo "overshoot_up_pct = $&overshoot_up"
echo "overshoot_down_pct = $&overshoot_down"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
echo "ref_edges_up = $&ref_up"
echo "fb_edges_up = $&fb_up"
echo "ref_edges_down = $&ref_down"
echo "fb_edges_down = $&fb_down"
echo "slips = $&slips"
.endc
.end
