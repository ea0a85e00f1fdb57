* ------------------------------------------------------------------------------
* tia_bias.spice  cascode current-mirror bias from 20 uA reference
* ------------------------------------------------------------------------------
.subckt tia_bias iref vbp vcas vbf vbg vbd vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The bench reference pin doubles as the nfet cascode gate. The resistor from
* iref down to vbn self-biases the cascode, so no second reference leg is needed.

* cascode, same unit as the mirror device
xmref_cas          vbn         iref   ref_mid     vss         sky130_fd_pr__nfet_01v8     l=1    w=8     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
* 8/1 per 20 uA unit for a vdsat near 0.15 V
xmref              ref_mid     vbn    vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=8     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

* 17.5 kohm puts the mirror drains near 0.29 V
xrref0             iref        ref1   vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65
xrref1             ref1        ref2   vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65
xrref2             ref2        ref3   vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65
xrref3             ref3        ref4   vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65
xrref4             ref4        ref5   vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65
xrref5             ref5        ref6   vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65
xrref6             ref6        vbn    vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* master sink, one unit
xmsink_cas         vgp         iref   sink_mid    vss         sky130_fd_pr__nfet_01v8     l=1    w=8     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xmsink             sink_mid    vbn    vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=8     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

* Standard-Vt mirror devices carry lvt cascodes. The lvt cascode is diode
* connected and the resistor below it drops vgp under vcp, which leaves the
* mirror devices about 0.27 V of Vsd. A standard-Vt cascode or an all-lvt stack
* runs out of room at ss or ff.

* 80/1 in 40 um fingers runs in weak inversion, which keeps vgp high enough for
* the cascoded sink at ss and 1.7 V
xmmaster           master_mid  vgp    vdd         vdd         sky130_fd_pr__pfet_01v8     l=1    w=80    nf=2  ad=11.6   as=23.2   pd=80.58  ps=161.2
* lvt 40/1 at a Vsg near 0.65 V
xmmaster_cas       vcp         vcp    master_mid  vdd         sky130_fd_pr__pfet_01v8_lvt l=1    w=40    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16

* 7.5 kohm sets the mirror Vsd
xrvcp0             vcp         vcp1   vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65
xrvcp1             vcp1        vcp2   vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65
xrvcp2             vcp2        vgp    vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65

* ------------------------------------------------------------------------------
* Core load bias
* ------------------------------------------------------------------------------
* The 40 uA sink enters at load_drain, not at vbp. The lvt level shift holds
* load_drain near tia_out, so the diode sees the Vsd of the load at every supply,
* and the sink keeps its cascode although vbp falls to 0.24 V at ss, 1.7 V.

* 3.94/0.5 at 45 uA is 1:40 of the 157.5 um load (1.8 mA), trimmed for 1.80 mA
xmload_diode       load_drain  vbp    vdd         vdd         sky130_fd_pr__pfet_01v8     l=0.5  w=3.94  nf=1  ad=1.143  as=1.143  pd=8.46   ps=8.46
* lvt 2/1 with gate at vss and body on its source, Vsg near 0.75 V at 5 uA.
* Saturated at tt and ss_cold, but in triode at ff_hot (Vsd 0.13 V against a
* Vdsat of 0.46 V), where it still holds the core current within 1%.
xmload_shift       vbp         vss    load_drain  load_drain  sky130_fd_pr__pfet_01v8_lvt l=1    w=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* 40 uA sink, two units. They sit at both ends of the mirror row, so each
* finger has a drain stripe of its own.
xmload_sink_cas    load_drain  iref   load_mid    vss         sky130_fd_pr__nfet_01v8     l=1    w=16    nf=2  ad=4.64   as=4.64   pd=33.16  ps=33.16
xmload_sink        load_mid    vbn    vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=16    nf=2  ad=4.64   as=4.64   pd=33.16  ps=33.16
* 5 uA pull-down, a quarter unit without cascode for the low vbp. Its error is
* diluted 1:9 in the diode current.
xmload_pull        vbp         vbn    vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Core cascode bias
* ------------------------------------------------------------------------------
* 20 uA source and cascode, one master unit
xmcas_src          cas_mid     vgp    vdd         vdd         sky130_fd_pr__pfet_01v8     l=1    w=80    nf=2  ad=11.6   as=23.2   pd=80.58  ps=161.2
xmcas_cas          vcas        vcp    cas_mid     vdd         sky130_fd_pr__pfet_01v8_lvt l=1    w=40    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16
* copy of M2 at its 18 uA/um and l = 0.3 to track its Vgs
xmcas_copy         vcas        vcas   drain1_copy vss         sky130_fd_pr__nfet_01v8     l=0.3  w=1.11  nf=1  ad=0.3219 as=0.3219 pd=2.8    ps=2.8
* triode device gated by vcas, 0.52/0.5 puts drain1_copy (and drain1) near 0.25 V
xmcas_triode       drain1_copy vcas   vss         vss         sky130_fd_pr__nfet_01v8     l=0.5  w=0.52  nf=1  ad=0.1508 as=0.1508 pd=1.62   ps=1.62

* ------------------------------------------------------------------------------
* Follower sink bias
* ------------------------------------------------------------------------------
* 20 uA source and cascode, one master unit
xmfol_src          fol_mid     vgp    vdd         vdd         sky130_fd_pr__pfet_01v8     l=1    w=80    nf=2  ad=11.6   as=23.2   pd=80.58  ps=161.2
xmfol_cas          vbf         vcp    fol_mid     vdd         sky130_fd_pr__pfet_01v8_lvt l=1    w=40    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16
* 3.2/2.3 is 1/10 of the sink W/L. The long, wide device cancels the narrow-width
* Vt shift that a 1.6/1 diode shows against the 4 um sink fingers at ss and ff.
xmfol_diode        vbf         vbf    vss         vss         sky130_fd_pr__nfet_01v8     l=2.3  w=3.2   nf=1  ad=0.928  as=0.928  pd=6.98   ps=6.98

* ------------------------------------------------------------------------------
* Gain stage bias
* ------------------------------------------------------------------------------
* 120 uA into the gain stage's replica, six master units. The units are drawn
* apart in the interdigitated rows, so each has both outer source stripes of
* its own.
xmgain_src         gain_mid    vgp    vdd         vdd         sky130_fd_pr__pfet_01v8     l=1    w=480   nf=12 ad=69.6   as=139.2  pd=483.48 ps=966.96
xmgain_cas         vbg         vcp    gain_mid    vdd         sky130_fd_pr__pfet_01v8_lvt l=1    w=240   nf=12 ad=34.8   as=69.6   pd=243.48 ps=486.96

* ------------------------------------------------------------------------------
* Discriminator bias
* ------------------------------------------------------------------------------
* 20 uA source and cascode, one master unit. The diode that sets vbd sits in
* the discriminator.
xmdisc_src         disc_mid    vgp    vdd         vdd         sky130_fd_pr__pfet_01v8     l=1    w=80    nf=2  ad=11.6   as=23.2   pd=80.58  ps=161.2
xmdisc_cas         vbd         vcp    disc_mid    vdd         sky130_fd_pr__pfet_01v8_lvt l=1    w=40    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* The cascode and load gates must be AC grounded. Without these caps they follow
* the signal through M2 and M3, and the core gain drops by about a third.

* MOS cap near 5 pF in 10/2 fingers, which keep the channel resistance low
xcvcas             vss         vcas   vss         vss         sky130_fd_pr__nfet_01v8     l=2    w=320   nf=32 ad=46.4   as=49.3   pd=329.3  ps=349.9
* MOS cap near 5 pF to vdd, so the load Vsg holds through supply steps
xcvbp              vdd         vbp    vdd         vdd         sky130_fd_pr__pfet_01v8     l=2    w=360   nf=36 ad=52.2   as=55.1   pd=370.4  ps=391

.ends tia_bias
