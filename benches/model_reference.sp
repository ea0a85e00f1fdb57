Caspar-TIA model reference pulses
* ------------------------------------------------------------------------------
* model_reference.sp  10 fC pulses at 0.5, 1.8 and 3.8 pF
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

alterparam cdet=0.5p
reset
tran 5p 45n
wrdata reference0.dat v(out)

alterparam cdet=1.8p
reset
tran 5p 45n
wrdata reference1.dat v(out)

alterparam cdet=3.8p
reset
tran 5p 45n
wrdata reference2.dat v(out)
.endc
.end
