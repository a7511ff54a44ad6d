Fielo front end: self-bias loop gain of each stage by Tian's method
.option num_threads=1

Vdd vdd 0 {vdd}
Vrf src 0 0
Rs src rf_in 50
Xfe vdd 0 rf_in inj ib_fe fielo_fe
Xilro vdd 0 inj 0 0 0 0 0 ib_ilro ilro_out ilro_cnt fielo_ilro
* ib_cp and ib_vco parked on the rails
Xbias vdd 0 ib_fe vdd ib_ilro 0 vref fielo_bias
* the squelch on inj and the front end's reference, off the front end's own supply
Xsq vdd 0 inj ib_fe carrier fielo_sq

* Tian probes
* A cell's feedback resistor cannot be cut from the bench, so each one is opened by alter below
* and rebuilt here from the same kit resistor with the probe in series. The copies must keep the
* sizes of Xrf1 and Xrf2 in ip/fielo_fe.spice.
Vt1 xfe.o1 t1 dc 0 ac 0
It1 0 xfe.o1 dc 0 ac 0
Xrt1 t1 xfe.x1 0 sky130_fd_pr__res_high_po w=0.35 l=1000
Vt2 inj t2 dc 0 ac 0
It2 0 inj dc 0 ac 0
Xrt2 t2 xfe.x2 0 sky130_fd_pr__res_high_po w=0.35 l=500

.control
* open the originals and drop the copies' substrate capacitance, which the originals still add
alter r.xfe.xrf1.rbody resistance = 1e15
alter r.xfe.xrf2.rbody resistance = 1e15
alter c.xrt1.xc0.c0 capacitance = 0
alter c.xrt1.xc1.c0 capacitance = 0
alter c.xrt2.xc0.c0 capacitance = 0
alter c.xrt2.xc1.c0 capacitance = 0

* stage 1, voltage then current injection
alter vt1 acmag = 1
ac dec 40 10k 3g
set vrun = $curplot
let vx = v(xfe.o1)
let ix = i(vt1)
alter vt1 acmag = 0
alter it1 acmag = 1
ac dec 40 10k 3g
let tloop = -1/(1-1/(2*({$vrun}.ix*v(xfe.o1)-{$vrun}.vx*i(vt1))+{$vrun}.vx+i(vt1)))
let tdb = db(tloop)
let tph = 180*cph(tloop)/pi
meas ac ugf1 when tdb=0 fall=last
meas ac ph1 find tph at=ugf1
let pm1_deg = 180 + ph1
let ugf1_mhz = ugf1/1e6
set pm1 = $&pm1_deg
set ugf1 = $&ugf1_mhz
alter it1 acmag = 0

* stage 2
alter vt2 acmag = 1
ac dec 40 10k 3g
set vrun = $curplot
let vx = v(inj)
let ix = i(vt2)
alter vt2 acmag = 0
alter it2 acmag = 1
ac dec 40 10k 3g
let tloop = -1/(1-1/(2*({$vrun}.ix*v(inj)-{$vrun}.vx*i(vt2))+{$vrun}.vx+i(vt2)))
let tdb = db(tloop)
let tph = 180*cph(tloop)/pi
meas ac ugf2 when tdb=0 fall=last
meas ac ph2 find tph at=ugf2
let pm2_deg = 180 + ph2
let ugf2_mhz = ugf2/1e6

let pm1_deg = $pm1
let pm_deg = (pm1_deg + pm2_deg)/2 - abs(pm1_deg - pm2_deg)/2
echo "pm1_deg = $pm1"
echo "pm2_deg = $&pm2_deg"
echo "ugf1_mhz = $ugf1"
echo "ugf2_mhz = $&ugf2_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
