* ilro_trim: ILRO with its bias, trim search, held drift and the steps between codes
.option num_threads=1
.param trim0=0 trim1=0 trim2=0 trim3=0
.csparam mismatch_on={MC_MM_SWITCH}

* supplies and pins
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0
Vtone tone 0 0
Rsource tone inj 5k

* bias and the diodes of the blocks it feeds
Xbias vdd 0 fe_ib cp_ib ilro_ib vco_ib vref fielo_bias
Xfe_diode fe_ib fe_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp_diode cp_ib cp_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvco_diode vco_ib vco_ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ILRO with the PFD's input load
Xdut vdd 0 inj t0 t1 t2 t3 test_en ilro_ib out cnt fielo_ilro
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* The ring starts from n1 at 0 V. From its exact operating point it could sit still for
* a whole 1 us transient, with nothing in the simulation to tip it over.
.ic v(xdut.n1)=0

* a reset in the control section drops a save command, so the list stays here
.save v(out)

.control
* read before the first reset, from the header's mismatch switch
* held drift is judged at the corners only, so a mismatch seed skips it
if mismatch_on > 0
  set sweep_codes = ( 3 4 7 8 11 12 )
  set held_runs = 0
else
  set sweep_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  set held_runs = 1
end

set trim_node = "out"
*@include benches/include/trim_search.ctl
let trim_err_mhz = abs($trim_best_f - 35)
echo "trim_err_mhz = $&trim_err_mhz"
if $trim_lo > 0
  let lsb_mhz = abs($trim_f - $trim_lo)
  echo "lsb_mhz = $&lsb_mhz"
end
if $held_runs > 0
  set held_err = 0
  * held code over supply and temperature
  foreach supply 1.62 1.98
    foreach celsius 0 85
      alterparam vdd=$supply
      reset
      option temp=$celsius
      tran 0.2n 1u
      let held_mid = $supply/2
      meas tran held_t1 when v(out)=$&held_mid td=0.25u rise=1
      meas tran held_t2 when v(out)=$&held_mid td=0.25u rise=16
      let held_f = 15/(held_t2-held_t1)/1e6
      echo "held at $supply V $celsius C: $&held_f MHz"
      if abs(held_f - 35) > $held_err
        let held_abs = abs(held_f - 35)
        set held_err = "$&held_abs"
      end
    end
  end
  echo "held_err_mhz = $held_err"
end

* codes at 27 C and 1.8 V, each read 0.25 us into its 1 us transient, before the ring settles
alterparam vdd=1.8
foreach code $sweep_codes
  let sweep_bit = floor($code/8)
  set sweep_b = "$&sweep_bit"
  alterparam trim3=$sweep_b
  let sweep_bit = floor(($code - 8*floor($code/8))/4)
  set sweep_b = "$&sweep_bit"
  alterparam trim2=$sweep_b
  let sweep_bit = floor(($code - 4*floor($code/4))/2)
  set sweep_b = "$&sweep_bit"
  alterparam trim1=$sweep_b
  let sweep_bit = $code - 2*floor($code/2)
  set sweep_b = "$&sweep_bit"
  alterparam trim0=$sweep_b
  reset
  option temp=27
  tran 0.2n 1u
  meas tran sweep_t1 when v(out)=0.9 td=0.25u rise=1
  meas tran sweep_t2 when v(out)=0.9 td=0.25u rise=16
  let sweep_f = 15/(sweep_t2-sweep_t1)/1e6
  echo "freq_code_$code = $&sweep_f"
end
.endc
.end
