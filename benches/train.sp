Caspar-TIA pulse train
* ------------------------------------------------------------------------------
* train.sp  four pulses 25 ns apart
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=10f gain_code=1

* supply, reference, gain bits
vsupply vdd 0 {vdd}
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}

* sensor pulses of 10, 3, 40 and 10 fC
xpulse0 in 0 bench_sensor q=10f t0=20n
xpulse1 in 0 bench_sensor q=3f t0=45n
xpulse2 in 0 bench_sensor q=40f t0=70n
xpulse3 in 0 bench_sensor q=10f t0=95n
cdet in 0 {cdet}

* channel and discriminator input
xdut in out g0 g1 g2 iref vdd 0 tia_channel
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 120n
wrdata train.dat v(out)
.endc
.end
