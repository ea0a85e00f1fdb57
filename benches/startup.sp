Caspar-TIA start-up
* ------------------------------------------------------------------------------
* startup.sp  output settling after a 1 us supply ramp
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=10f gain_code=1

* supply ramp, reference, gain bits
vsupply vdd 0 pwl(0 0 1u {vdd})
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}

* idle input
cdet in 0 {cdet}

* channel and discriminator input
xdut in out g0 g1 g2 iref vdd 0 tia_channel
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 15u uic
wrdata startup.dat v(out) v(vdd)
.endc
.end
