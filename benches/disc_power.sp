Caspar-TIA discriminator power
* ------------------------------------------------------------------------------
* disc_power.sp  supply power of the discriminator and its bias leg
* ------------------------------------------------------------------------------
.include ../cells/tia_channel_le.spice
.include fixture.spice

.param vdd=1.8 vddd=1.8 cdet=1.8p gain_code=1 threshold_code=4

* The channel with its discriminator, and the open level with vbd left open so
* that its bias leg carries nothing. Each has its own supplies, and the
* difference is the discriminator's power with its leg.
vsupply_le  vdd_le  0 {vdd}
vsupplyd_le vddd_le 0 {vddd}
xreference_le iref_le vdd_le bench_reference
xbits_le g0_le g1_le g2_le vdd_le 0 bench_bits code={gain_code}
xthreshold t0 t1 t2 t3 vddd_le 0 bench_threshold code={threshold_code}
cdet_le in_le 0 {cdet}
xdut_le in_le out_le hit g0_le g1_le g2_le t0 t1 t2 t3 iref_le vdd_le vddd_le 0 tia_channel_le
xhit hit vddd_le 0 bench_hit_load

vsupply_open vdd_open 0 {vdd}
xreference_open iref_open vdd_open bench_reference
xbits_open g0_open g1_open g2_open vdd_open 0 bench_bits code={gain_code}
cdet_open in_open 0 {cdet}
xdut_open in_open in_open out_open g0_open g1_open g2_open iref_open vbd_open vdd_open 0 tia_channel_open

.control
set num_threads=1
tran 0.1n 200n
let supply_le = -v(vdd_le)*i(vsupply_le) - v(vddd_le)*i(vsupplyd_le)
let supply_open = -v(vdd_open)*i(vsupply_open)
meas tran power_le_w avg supply_le from=100n to=200n
meas tran power_open_w avg supply_open from=100n to=200n
let power_mw = (power_le_w - power_open_w)*1000
print power_mw
.endc
.end
