Caspar-TIA supply power
* ------------------------------------------------------------------------------
* power.sp  idle supply power from a transient
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=10f gain_code=1

* supply, reference, gain bits
vsupply vdd 0 {vdd}
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}

* idle input
cdet in 0 {cdet}

* channel and discriminator input
xdut in out g0 g1 g2 iref vdd 0 tia_channel
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
tran 0.1n 200n
let supply_power = -v(vdd)*i(vsupply)
meas tran power_w avg supply_power from=100n to=200n
let power_mw = power_w*1000
print power_mw
.endc
.end
