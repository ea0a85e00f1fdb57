Caspar-TIA model gain stage with the discriminator as load
* ------------------------------------------------------------------------------
* model_loaded.sp  stage transfers with tia_disc on out
* ------------------------------------------------------------------------------
.include ../cells/tia_channel_le.spice
.include fixture.spice

.param vdd=1.8 vddd=1.8 cdet=1.8p gain_code=1 threshold_code=4

* supplies, reference, bits
vsupply  vdd  0 {vdd}
vsupplyd vddd 0 {vddd}
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}
xthreshold t0 t1 t2 t3 vddd 0 bench_threshold code={threshold_code}

* small-signal current drawn out of the input
iprobe in 0 dc 0 ac 1
cdet in 0 {cdet}

* channel, discriminator and hit load
xdut in out hit g0 g1 g2 t0 t1 t2 t3 iref vdd vddd 0 tia_channel_le
xhit hit vddd 0 bench_hit_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 50 1meg 10g
let fol_out = v(xdut.xopen.fol_out)
let out = v(out)
wrdata model_ac_loaded.dat fol_out out
.endc
.end
