Caspar-TIA two channels in one package
* ------------------------------------------------------------------------------
* package_pair.sp  two channels on shared bond wires
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=40f gain_code=1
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

* ------------------------------------------------------------------------------
* Channel b, the quiet neighbour on the same bond wires
* ------------------------------------------------------------------------------
xreference_b iref_b vdd bench_reference
xbits_b g0_b g1_b g2_b vdd vss bench_bits code={gain_code}
cdet_b in_b 0 1.8p
xchannel_b in_b out_b g0_b g1_b g2_b iref_b vdd vss tia_channel
xload_b out_b vss sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 40 fC on 1.8 pF into channel a, at the deck's inductance and at 3 nH
tran 5p 60n
wrdata package_pair.dat v(out_a) v(out_b) i(lbond_vdd) i(lbond_vss)
alterparam bond_inductance=3n
reset
tran 5p 60n
wrdata package_pair_long.dat v(out_a) v(out_b)
.endc
.end
