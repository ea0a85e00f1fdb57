Caspar-TIA model block runs on the channel
* ------------------------------------------------------------------------------
* model_loop.sp  loop transimpedance, stage transfers and noise
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p gain_code=1

* supply, reference, gain bits
vsupply vdd 0 {vdd}
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}

* small-signal current drawn out of the input, as the sensor does
iprobe in 0 dc 0 ac 1
cdet in 0 {cdet}

* channel and discriminator input
xdut in out g0 g1 g2 iref vdd 0 tia_channel
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output noise on 1.8 pF, over the jitter row's band
noise v(out) iprobe dec 50 1meg 5g
setplot noise1
let density = onoise_spectrum
wrdata model_noise.dat density
setplot noise2
echo "onoise_total $&onoise_total" > model_noise_total.dat

* quiescent input of the follower, for the stage runs
op
echo "tia_out $&v(xdut.xopen.tia_out)" > model_levels.dat

* loop transimpedance and stage transfers at each detector capacitance
alterparam cdet=0.5p
reset
ac dec 50 1meg 10g
let tia_out = v(xdut.xopen.tia_out)
let fol_out = v(xdut.xopen.fol_out)
let out = v(out)
wrdata model_ac0.dat tia_out fol_out out

alterparam cdet=1.8p
reset
ac dec 50 1meg 10g
let tia_out = v(xdut.xopen.tia_out)
let fol_out = v(xdut.xopen.fol_out)
let out = v(out)
wrdata model_ac1.dat tia_out fol_out out

alterparam cdet=3.8p
reset
ac dec 50 1meg 10g
let tia_out = v(xdut.xopen.tia_out)
let fol_out = v(xdut.xopen.fol_out)
let out = v(out)
wrdata model_ac2.dat tia_out fol_out out

.endc
.end
