Caspar-TIA discriminator in the package
* ------------------------------------------------------------------------------
* package_hits.sp  one channel with its discriminator on bond wires
* ------------------------------------------------------------------------------
.include ../cells/tia_channel_le.spice
.include fixture.spice

.param vdd=1.8 vddd=1.8 cdet=1.8p gain_code=1 threshold_code=4 qin=10f
.param bond_inductance=1n bond_resistance=0.2

* ------------------------------------------------------------------------------
* Package
* ------------------------------------------------------------------------------
* Node 0 is the package ground on the board. vdd and vss have one bond wire
* each, as for two channels, and vddd has its own. The hit edges return
* through the vss wire.
vsupply     board_vdd  0 {vdd}
vsupplyd    board_vddd 0 {vddd}
cboard      board_vdd  0 100n
cboardd     board_vddd 0 100n
lbond_vdd   board_vdd  bond_vdd  {bond_inductance}
rbond_vdd   bond_vdd   vdd       {bond_resistance}
lbond_vddd  board_vddd bond_vddd {bond_inductance}
rbond_vddd  bond_vddd  vddd      {bond_resistance}
lbond_vss   0          bond_vss  {bond_inductance}
rbond_vss   bond_vss   vss       {bond_resistance}

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
* The sensor and its detector capacitance return to the package ground. The
* reference and the bits are on-chip sources.
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd vss bench_bits code={gain_code}
xthreshold t0 t1 t2 t3 vddd vss bench_threshold code={threshold_code}
xsensor in 0 bench_sensor q={qin} t0=5n
cdet in 0 {cdet}
xdut in out hit g0 g1 g2 t0 t1 t2 t3 iref vdd vddd vss tia_channel_le
xhit hit vddd vss bench_hit_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(vss) v(hit) v(out)

* one run a charge
foreach charge 0 3 40 200
  alterparam qin = {$charge * 1e-15}
  reset
  tran 5p 60n
  let hit_local = v(hit) - v(vss)
  let vddd_local = v(vddd) - v(vss)
  wrdata package_hits_{$charge}.dat vddd_local hit_local v(out)
  destroy all
end
.endc
.end
