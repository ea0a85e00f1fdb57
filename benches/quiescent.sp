Caspar-TIA quiescent currents, bias levels and headroom
* ------------------------------------------------------------------------------
* quiescent.sp  block currents, bias outputs and stack headroom at rest
* ------------------------------------------------------------------------------
.include ../cells/tia_bias.spice
.include ../cells/tia_core.spice
.include ../cells/tia_follower.spice
.include ../cells/tia_gain.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=10f gain_code=1

* ------------------------------------------------------------------------------
* Supply and bench sources
* ------------------------------------------------------------------------------
* Each block takes its supply through its own 0 V source, which reads its
* current. The blocks are joined as in tia_channel. Its wire loads and the
* decoupling are left out, because they carry no current at rest.
vsupply vdd 0 {vdd}
vbias_supply     vdd vdd_bias     0
vcore_supply     vdd vdd_core     0
vfollower_supply vdd vdd_follower 0
vgain_supply     vdd vdd_gain     0

xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}

* idle input
cdet in 0 {cdet}

* ------------------------------------------------------------------------------
* Blocks and discriminator input
* ------------------------------------------------------------------------------
xbias  iref vbp vcas vbf vbg vbd vdd_bias 0           tia_bias
xcore  in in tia_out g0 g1 g2 vbp vcas vdd_core 0     tia_core
xfol   tia_out fol_out vbf vdd_follower 0             tia_follower
xgain  fol_out vbg out vdd_gain 0                     tia_gain
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
xmvbd_diode vbd vbd 0 0 sky130_fd_pr__nfet_01v8 l=8 w=10 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The figures come from the end of a transient, never from an operating point,
* because a failed operating point falls back silently to a transient one.
save v(vdd) i(vsupply) i(vbias_supply) i(vcore_supply) i(vfollower_supply) i(vgain_supply)
+ v(in) v(out) v(vbp) v(vcas) v(vbf) v(vbg) v(tia_out) v(fol_out)
+ v(xcore.drain1) v(xgain.gate) v(xgain.source) v(xgain.vddg)
+ v(xbias.vbn) v(xbias.ref_mid) v(xbias.vgp) v(xbias.sink_mid)
+ v(xbias.master_mid) v(xbias.vcp) v(xbias.load_drain) v(xbias.load_mid)
+ v(xbias.cas_mid) v(xbias.fol_mid) v(xbias.gain_mid)
tran 1n 400n

let supply_current = -i(vsupply)
let bias_current = i(vbias_supply)
let core_current = i(vcore_supply)
let follower_current = i(vfollower_supply)
let gain_current = i(vgain_supply)

wrdata quiescent.dat v(vdd) supply_current bias_current core_current follower_current gain_current
+ v(in) v(out) v(vbp) v(vcas) v(vbf) v(vbg) v(tia_out) v(fol_out)
+ v(xcore.drain1) v(xgain.gate) v(xgain.source) v(xgain.vddg)
+ v(xbias.vbn) v(xbias.ref_mid) v(xbias.vgp) v(xbias.sink_mid)
+ v(xbias.master_mid) v(xbias.vcp) v(xbias.load_drain) v(xbias.load_mid)
+ v(xbias.cas_mid) v(xbias.fol_mid) v(xbias.gain_mid)
.endc
.end
