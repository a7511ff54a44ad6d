* model_sep: baseband model on a clean tone, 30 then 40 MHz
.option num_threads=1

* tone frequency in MHz, open-circuit amplitude at the 50 ohm source
Vfreq freq 0 PWL(@FREQ@)
Vamp amp 0 @AMP@
Vnoise_i noise_i 0 0
Vnoise_q noise_q 0 0

Nrx freq amp noise_i noise_q vctrl vavg fielo
@MODEL@

* The cubic VCO has more than one root, so the operating point starts from the 35 MHz one
.nodeset v(vctrl)=@IDLE@ v(vavg)=@IDLE@

.save v(vctrl) v(vavg)

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
tran 1n @STOP@ 0 5n
wrdata model_sep.txt v(vctrl) v(vavg)
.endc
.end
