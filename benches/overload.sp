Caspar-TIA overload recovery
* ------------------------------------------------------------------------------
* overload.sp  200 fC on the 5 kohm setting and its recovery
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

* channel and discriminator input
xdut in out g0 g1 g2 iref vdd 0 tia_channel
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 fC reference peak
alterparam qin=10f
reset
tran 5p 45n
wrdata overload_reference.dat v(out)

* The 200 fC run is long, because the 2 pF and 200 kohm coupling network
* recovers over microseconds. A 0.5 ns step keeps it to seconds.
alterparam qin=200f
reset
tran 0.5n 6u
wrdata overload.dat v(out)
.endc
.end
