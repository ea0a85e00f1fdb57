Caspar-TIA model stage runs
* ------------------------------------------------------------------------------
* model_stages.sp  DC transfers of the follower and gain stage
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 tia_level=0.75

* supply and reference
vsupply vdd 0 {vdd}
xreference iref vdd bench_reference
xbias iref vbp vcas vbf vbg vbd vdd 0 tia_bias
xmvbd_diode vbd vbd 0 0 sky130_fd_pr__nfet_01v8 l=8 w=10 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38

* follower from its quiescent input, loaded by the gain stage
vlevel tia_level 0 dc {tia_level}
vfollower tia_out tia_level dc 0
xfol tia_out fol_out vbf vdd 0 tia_follower

* Gain stage gate moved through its replica node, which the bias feeds with a
* current. A source forces that node from its rest level once the link closes.
.param force_link=1t
rforce vbg force {force_link}
vgate force 0 dc 0
xgain fol_out vbg out vdd 0 tia_gain
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* follower input up from its quiescent level
dc vfollower 0 0.3 1m
let fol_out = v(fol_out)
wrdata model_follower_dc.dat fol_out

* gain stage gate up from its rest level
op
let gate_rest = v(vbg)
let gate_top = gate_rest + 0.3
alter rforce = 1m
dc vgate $&gate_rest $&gate_top 1m
let out = v(out)
wrdata model_gain_dc.dat out
.endc
.end
