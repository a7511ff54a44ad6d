* model_ber: baseband model on random bits with its input noise estimate
.option num_threads=1

* tone frequency in MHz, open-circuit amplitude at the 50 ohm source
Vfreq freq 0 PWL(@FREQ@)
Vamp amp 0 @AMP@

* input-referred noise, in-phase and quadrature parts, held for each step
Vnoise_i noise_i 0 dc 0 trrandom(2 @NOISE_STEP@ 0 @NOISE@ 0)
Vnoise_q noise_q 0 dc 0 trrandom(2 @NOISE_STEP@ 0 @NOISE@ 0)

Nrx freq amp noise_i noise_q vctrl vavg fielo
@MODEL@

* The cubic VCO has more than one root, so the operating point starts from the 35 MHz one
.nodeset v(vctrl)=@IDLE@ v(vavg)=@IDLE@

.save v(vctrl) v(vavg)

.control
pre_osdi @OSDI@
* The header sets the run's seed first and a second .option seed is ignored, so the noise takes its own here
setseed @SEED@
set wr_singlescale
set wr_vecnames
tran 5n @STOP@ 0 10n
wrdata model_ber.txt v(vctrl) v(vavg)
.endc
.end
