* ilro_reach: free-running ILRO at trim codes 0000 and 1000, the ratio of their frequencies
.option num_threads=1
.param trim3=0

* supplies and pins
Vdd vdd 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0
Rinj inj 0 5k

* 1 uA reference with a 10 Mohm output resistance, standing in for fielo_bias
Iref vdd ib 1u
Rref vdd ib 10meg

Xdut vdd 0 inj t0 t1 t2 t3 test_en ib out cnt fielo_ilro
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* The ring starts from n1 at 0 V. From its exact operating point it could sit still for
* a whole 1 us transient, with nothing in the simulation to tip it over.
.ic v(xdut.n1)=0

.save v(out)

.control
* each tran opens a new plot, so the first result is carried in a shell variable
* code 0000
alterparam trim3=0
reset
tran 0.2n 1u
meas tran reach_a1 when v(out)=0.9 td=0.3u rise=1
meas tran reach_a2 when v(out)=0.9 td=0.3u rise=11
let f_low = 10/(reach_a2 - reach_a1)/1e6
set f_low = "$&f_low"
echo "f_0000_mhz = $f_low"

* code 1000
alterparam trim3=1
reset
tran 0.2n 1u
meas tran reach_b1 when v(out)=0.9 td=0.3u rise=1
meas tran reach_b2 when v(out)=0.9 td=0.3u rise=11
let f_high = 10/(reach_b2 - reach_b1)/1e6
echo "f_1000_mhz = $&f_high"
let reach = $f_low/f_high
echo "reach = $&reach"
.endc
.end
