Caspar-TIA peak against charge
* ------------------------------------------------------------------------------
* linearity.sp  peak at 3, 10, 20 and 40 fC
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

alterparam qin=3f
reset
tran 5p 45n
wrdata linearity0.dat v(out)
echo "qin 3e-15" > linearity_charge0.dat

alterparam qin=10f
reset
tran 5p 45n
wrdata linearity1.dat v(out)
echo "qin 10e-15" > linearity_charge1.dat

alterparam qin=20f
reset
tran 5p 45n
wrdata linearity2.dat v(out)
echo "qin 20e-15" > linearity_charge2.dat

alterparam qin=40f
reset
tran 5p 45n
wrdata linearity3.dat v(out)
echo "qin 40e-15" > linearity_charge3.dat
.endc
.end
