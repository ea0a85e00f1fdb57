* ------------------------------------------------------------------------------
* tia_gain.spice  AC-coupled gain stage on a local filtered supply
* ------------------------------------------------------------------------------

.subckt tia_gain fol_out vbg out vdd vss

* ------------------------------------------------------------------------------
* Local supply
* ------------------------------------------------------------------------------
* The stage is class A, so its signal current would flow in the bond wires.
* 30 ohm from vdd and 100 pF to vss close each pulse's current locally and
* pass it to vdd smoothed over 3 ns. The drop at rest is 18 mV. The local node
* droops by 0.7% of a 40 fC peak, which reaches out one to one.
* Metal1, since a poly resistor of 30 ohm would be mostly its unmodelled
* contact heads.
rsupply  vdd      vddg     sky130_fd_pr__res_generic_m1  w=0.8 l=184
* nfet gate capacitance at 7.9 fF/um2, four units of sixteen 20/10 fingers
xcsupply1 vss     vddg     vss  vss  sky130_fd_pr__nfet_01v8  l=10 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xcsupply2 vss     vddg     vss  vss  sky130_fd_pr__nfet_01v8  l=10 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xcsupply3 vss     vddg     vss  vss  sky130_fd_pr__nfet_01v8  l=10 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xcsupply4 vss     vddg     vss  vss  sky130_fd_pr__nfet_01v8  l=10 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22

* ------------------------------------------------------------------------------
* Coupling and gate bias
* ------------------------------------------------------------------------------
* Two 1 pF plates give 2 pF against about 55 fF of device load at the gate,
* Miller included, and about 20 fF of wiring in the drawn stage. The bottom
* plates are on fol_out, so their load to the substrate falls on the follower.
xcc1     gate     fol_out  sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
xcc2     gate     fol_out  sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2

* Ten 20 kohm units make 200 kohm, which puts the high-pass corner near 0.4 MHz.
xrb1     vbg      bias1    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb2     bias1    bias2    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb3     bias2    bias3    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb4     bias3    bias4    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb5     bias4    bias5    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb6     bias5    bias6    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb7     bias6    bias7    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb8     bias7    bias8    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb9     bias8    bias9    vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4
xrb10    bias9    gate     vss  sky130_fd_pr__res_high_po  w=0.69 l=41.4

* ------------------------------------------------------------------------------
* Gain device
* ------------------------------------------------------------------------------
* 32/0.16 in 1.6 um fingers at 0.6 mA runs in strong inversion, where gm rises
* more slowly with current. An 80 um device sits nearer moderate inversion and,
* at the same gain, gave 3 to 4% linearity error at ff_hot. Keep L off 0.18 um:
* at that bin edge the ff model's gm/gds drops by a third and hides the
* expansion.
* The body sits on the source in its own p-well to avoid body effect.
xm1      out      gate     source  source  sky130_fd_pr__nfet_01v8
+        l=0.16 w=32 nf=20 ad=4.64 as=5.104 pd=37.8 ps=41.58

* degeneration
* Two 520 ohm units in parallel give 260 ohm. RS and RL use one unit, so the
* gain tracks the resistor corner.
xrs1     source   vss      vss  sky130_fd_pr__res_high_po  w=2.85 l=3.3
xrs2     source   vss      vss  sky130_fd_pr__res_high_po  w=2.85 l=3.3

* load
* Two units in series give 1.04 kohm, four times RS. Both resistors and the
* local supply drop 0.89 V at ss_cold, which leaves the device 0.35 V at the
* 40 fC peak.
xrl1     vddg     load1    vss  sky130_fd_pr__res_high_po  w=2.85 l=3.3
xrl2     load1    out      vss  sky130_fd_pr__res_high_po  w=2.85 l=3.3

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* Four fingers of the gain device at a fifth of its current (120 uA from the
* bias), body on its source, so the stage copies the replica through vbg. Two
* fingers left a 7.5 mV Vt spread, which the stage's gain put on the baseline.
xmrep    vbg      vbg      rep_src rep_src  sky130_fd_pr__nfet_01v8
+        l=0.16 w=6.4 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34

* Five times RS from the same units: two in series and a parallel pair.
xrrep1   rep_src  rep1     vss  sky130_fd_pr__res_high_po  w=2.85 l=3.3
xrrep2   rep1     rep2     vss  sky130_fd_pr__res_high_po  w=2.85 l=3.3
xrrep3   rep2     vss      vss  sky130_fd_pr__res_high_po  w=2.85 l=3.3
xrrep4   rep2     vss      vss  sky130_fd_pr__res_high_po  w=2.85 l=3.3

.ends tia_gain
