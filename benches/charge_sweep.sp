Caspar-TIA peak over the charge range of a gain code
* ------------------------------------------------------------------------------
* charge_sweep.sp  peak from 3 to 40 fC on one gain code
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
wrdata sweep0.dat v(out)
echo "qin 3e-15" > sweep_charge0.dat

alterparam qin=5f
reset
tran 5p 45n
wrdata sweep1.dat v(out)
echo "qin 5e-15" > sweep_charge1.dat

alterparam qin=7.5f
reset
tran 5p 45n
wrdata sweep2.dat v(out)
echo "qin 7.5e-15" > sweep_charge2.dat

alterparam qin=10f
reset
tran 5p 45n
wrdata sweep3.dat v(out)
echo "qin 10e-15" > sweep_charge3.dat

alterparam qin=15f
reset
tran 5p 45n
wrdata sweep4.dat v(out)
echo "qin 15e-15" > sweep_charge4.dat

alterparam qin=20f
reset
tran 5p 45n
wrdata sweep5.dat v(out)
echo "qin 20e-15" > sweep_charge5.dat

alterparam qin=25f
reset
tran 5p 45n
wrdata sweep6.dat v(out)
echo "qin 25e-15" > sweep_charge6.dat

alterparam qin=30f
reset
tran 5p 45n
wrdata sweep7.dat v(out)
echo "qin 30e-15" > sweep_charge7.dat

alterparam qin=35f
reset
tran 5p 45n
wrdata sweep8.dat v(out)
echo "qin 35e-15" > sweep_charge8.dat

alterparam qin=40f
reset
tran 5p 45n
wrdata sweep9.dat v(out)
echo "qin 40e-15" > sweep_charge9.dat
.endc
.end
