* ------------------------------------------------------------------------------
* tia_channel.spice  timing channel, blocks joined with wire loads
* ------------------------------------------------------------------------------
.include tia_bias.spice
.include tia_core.spice
.include tia_follower.spice
.include tia_gain.spice
.include tia_decap.spice

* ------------------------------------------------------------------------------
* Channel with the loop open at the input gate
* ------------------------------------------------------------------------------
* Every block and wire load of the channel lives here, with in and gate as
* separate ports. The stability bench probes the loop between them, so it sees
* the same wiring as every other bench.
.subckt tia_channel_open in gate out g0 g1 g2 iref vbd vdd vss

* blocks
xbias  iref vbp vcas vbf vbg vbd vdd vss              tia_bias
xcore  in gate tia_out g0 g1 g2 vbp vcas vdd vss      tia_core
xfol   tia_out fol_out vbf vdd vss                    tia_follower
xgain  fol_out vbg out vdd vss                        tia_gain
xdecap vdd vss                                        tia_decap

* estimated wire loads
* The input bump and the routes between blocks only. The wiring inside every
* block comes from its extraction, so tia_out keeps just the short route from
* the core's pin to the follower.
* input bump and route to the core
cw_in      in       vss  25f
cw_tia     tia_out  vss  5f
cw_fol     fol_out  vss  10f
cw_out     out      vss  15f
cw_vbp     vbp      vss  20f
cw_vcas    vcas     vss  20f
cw_vbf     vbf      vss  10f
cw_vbg     vbg      vss  10f
cw_vbd     vbd      vss  10f
.ends tia_channel_open

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------
.subckt tia_channel in out g0 g1 g2 iref vdd vss
xopen  in in out g0 g1 g2 iref vbd vdd vss            tia_channel_open

* the discriminator's bias diode, same device as in tia_disc
xmvbd_diode vbd vbd vss vss sky130_fd_pr__nfet_01v8 l=8 w=10 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38
.ends tia_channel
