Caspar-TIA channel in its package
* ------------------------------------------------------------------------------
* package.sp  one channel on bond wires, detector on package ground
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=10f gain_code=1
.param bond_inductance=1n bond_resistance=0.2

* ------------------------------------------------------------------------------
* Package
* ------------------------------------------------------------------------------
* Node 0 is the package ground on the board. One bond wire on each of vdd and
* vss serves every two channels, and the supply is decoupled off the chip.
vsupply     board_vdd 0 {vdd}
cboard      board_vdd 0 100n
lbond_vdd   board_vdd bond_vdd {bond_inductance}
rbond_vdd   bond_vdd  vdd      {bond_resistance}
lbond_vss   0         bond_vss {bond_inductance}
rbond_vss   bond_vss  vss      {bond_resistance}

* ------------------------------------------------------------------------------
* Channel a
* ------------------------------------------------------------------------------
* The sensor's back plane returns on the board, so the sensor and its
* detector capacitance sit between the input and the package ground, outside
* the vss bond wire. The reference and the gain bits are on-chip sources.
xreference_a iref_a vdd bench_reference
xbits_a g0_a g1_a g2_a vdd vss bench_bits code={gain_code}
xsensor_a in_a 0 bench_sensor q={qin} t0=20n
cdet_a in_a 0 {cdet}
xchannel_a in_a out_a g0_a g1_a g2_a iref_a vdd vss tia_channel
xload_a out_a vss sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* codes 1 and 4 at 0.5 and 3.8 pF
alterparam gain_code=1
alterparam cdet=0.5p
reset
tran 5p 60n
wrdata package_small_code1.dat v(out_a)
alterparam cdet=3.8p
reset
tran 5p 60n
wrdata package_large_code1.dat v(out_a)
alterparam gain_code=4
alterparam cdet=0.5p
reset
tran 5p 60n
wrdata package_small_code4.dat v(out_a)
alterparam cdet=3.8p
reset
tran 5p 60n
wrdata package_large_code4.dat v(out_a)

* 1.8 pF in the package, then on an ideal supply
alterparam gain_code=1
alterparam cdet=1.8p
reset
tran 5p 60n
wrdata package_nominal.dat v(out_a)
alterparam bond_inductance=1e-15
alterparam bond_resistance=1e-6
reset
tran 5p 60n
wrdata package_ideal.dat v(out_a)
.endc
.end
