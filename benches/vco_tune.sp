* vco_tune: VCO with the code held from the ILRO's search
.option num_threads=1
.param trim0=0 trim1=0 trim2=0 trim3=0 control=0.5

* supplies and pins
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*trim0}
Vt1 t1 0 {vdd*trim1}
Vt2 t2 0 {vdd*trim2}
Vt3 t3 0 {vdd*trim3}
Vtest test_en 0 0
Vtone tone 0 0
Rsource tone inj 5k
Vcontrol control_src 0 {control}
Rcontrol control_src vctrl 1k

* bias and the diodes of the blocks it feeds
Xbias vdd 0 fe_ib cp_ib ilro_ib vco_ib vref fielo_bias
Xfe_diode fe_ib fe_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp_diode cp_ib cp_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ILRO for the search, VCO into the PFD
Xilro vdd 0 inj t0 t1 t2 t3 test_en ilro_ib ilro_out cnt fielo_ilro
Xvco vdd 0 vctrl t0 t1 t2 t3 vco_ib vco_out fielo_vco
Xpfd vdd 0 ilro_out vco_out up dn fielo_pfd

* The ring starts from n1 at 0 V. From its exact operating point it could sit still for
* a whole 1 us transient, with nothing in the simulation to tip it over.
.ic v(xilro.n1)=0

* a reset in the control section drops a save command, so the list stays here
.save v(ilro_out) v(vco_out) v(vref)

.control
set trim_node = "ilro_out"
*@include benches/include/trim_search.ctl

* sweep vctrl, then hold it at the level of vref
set vref_level = 0.7
foreach point 1 2 3 4 5
  if $point = 1
    alterparam control=0.5
  end
  if $point = 2
    alterparam control=0.7
  end
  if $point = 3
    alterparam control=0.9
  end
  if $point = 4
    alterparam control=1.1
  end
  if $point = 5
    alterparam control=$vref_level
  end
  reset
  tran 0.2n 1.5u
  let mid = @VDD@/2
  meas tran vco_t1 when v(vco_out)=$&mid td=0.3u rise=1
  meas tran vco_t2 when v(vco_out)=$&mid td=0.3u rise=21
  meas tran vref_avg avg v(vref) from=0.3u to=1.5u
  let vco_f = 20/(vco_t2-vco_t1)/1e6
  set f_$point = "$&vco_f"
  set vref_level = "$&vref_avg"
  echo "point $point: $&vco_f MHz, vref $&vref_avg V"
end
let f_low = $f_1
let f_high = $f_4
let kvco = ($f_3 - $f_2)/0.2
echo "f_low_mhz = $&f_low"
echo "f_high_mhz = $&f_high"
echo "kvco_mhz_per_v = $&kvco"
echo "f_vref_mhz = $f_5"
.endc
.end
