Caspar-TIA jitter estimate
* ------------------------------------------------------------------------------
* jitter.sp  output noise and leading-edge slope
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=10f gain_code=1

* supply, reference, gain bits
vsupply vdd 0 {vdd}
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}

* sensor beside the detector capacitance
xsensor in 0 bench_sensor q={qin} t0=20n
cdet in 0 {cdet}
* noise reference input, no signal
inoise in 0 dc 0 ac 1

* channel and discriminator input
xdut in out g0 g1 g2 iref vdd 0 tia_channel
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) inoise dec 20 1meg 5g
setplot noise2
echo "onoise_total $&onoise_total" > jitter_noise.dat
tran 5p 45n
wrdata jitter.dat v(out)
.endc
.end
