Fielo detector and pump: mean pump current against phase error at 35 MHz
.option num_threads=1

.param period={1/35meg} phase=0 vhold=0.7
.param delay_ref={5n + max(0, -phase)*period} delay_fb={5n + max(0, phase)*period}

Vdd vdd 0 {vdd}

* reference and feedback edges at a fixed phase, 0.3 ns edges through 1 kohm
Vref ref_src 0 PULSE(0 {vdd} {delay_ref} 0.3n 0.3n {period/2 - 0.3n} {period})
Rref ref_src ref 1k
Vfb fb_src 0 PULSE(0 {vdd} {delay_fb} 0.3n 0.3n {period/2 - 0.3n} {period})
Rfb fb_src fb 1k

* bias, with diodes in place of the blocks it feeds
Xbias vdd 0 ib_fe ib_cp ib_ilro ib_vco vref fielo_bias
Xfe_diode ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xilro_diode ib_ilro ib_ilro 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvco_diode ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* detector on its own supply, and the pump with vctrl held where the loop sits near 35 MHz
Vdd_pfd vdd_pfd 0 {vdd}
Xpfd vdd_pfd 0 ref fb up dn fielo_pfd
Xcp vdd 0 up dn 0 ib_cp vctrl fielo_cp
Vhold vctrl 0 {vhold}

* Both output latches start cleared. Their DC state is otherwise the solver's choice, and
* with dn set at the start every point settles one cycle off, at phase - 1.
.ic v(xpfd.qu)=0 v(xpfd.qd)=0

.save v(up) v(dn) i(vhold) i(vdd_pfd)

* A 0.05 ns maximum step: at 0.25 ns the mean current near zero error moved by about
* 0.06 uA from point to point and an edge near a whole cycle was lost at ff_cold
.control
set wr_singlescale
set wr_vecnames
echo "supply_v = @VDD@"
let point = 0
foreach phase -0.95 -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 -0.05 -0.01 -0.005 -0.002 0 0.002 0.005 0.01 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95
  alterparam phase=$phase
  reset
  tran 0.01n 300n 0 0.05n
  set index = "$&point"
  echo "pfd_point $index $phase"
  wrdata pfd_cp_$index i(vhold) v(up) v(dn) i(vdd_pfd)
  let point = point + 1
end
.endc
.end
