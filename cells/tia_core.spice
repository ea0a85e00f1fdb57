* ------------------------------------------------------------------------------
* tia_core.spice  cascoded shunt-feedback transimpedance core
* ------------------------------------------------------------------------------
.subckt tia_core in gate tia_out g0 g1 g2 vbp vcas vdd vss

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* input device, 400 um in 5 um fingers at 1.8 mA. L = 0.18 um, because at 0.15 um
* gm/gds was near 7 and held A0 near 50 at ff; here A0 is 68 to 106 over corners
xm1   drain1   gate     vss      vss  sky130_fd_pr__nfet_01v8
+     l=0.18 w=400    nf=80  ad=58      as=59.45   pd=423.2   ps=433.8
* cascode, 100/0.3: L = 0.3 um for output resistance (A0 at ff), and the
* narrow device keeps its drain capacitance off tia_out
xm2   tia_out  vcas     drain1   vss  sky130_fd_pr__nfet_01v8
+     l=0.3  w=100   nf=20 ad=14.5   as=15.95  pd=105.8  ps=116.38
* load, 45 fingers of 3.5/0.5 at 40 uA a finger, mirrored from the bias diode
xm3   tia_out  vbp      vdd      vdd  sky130_fd_pr__pfet_01v8
+     l=0.5  w=157.5 nf=45 ad=23.345 as=23.345 pd=174.34 ps=174.34

* ------------------------------------------------------------------------------
* Feedback legs
* ------------------------------------------------------------------------------
* 2.5 kohm units, 1.41 um wide so the contact heads match within 0.5% of a leg
* A switch gate has only 0.9 V over in at ss, 1.7 V and -30 C, so its
* resistance there is set by width. The 5 kohm switch is 180 um for 94 ohm (2%).
* The other two stay small, because a disabled switch's capacitance reaches
* tia_out through its leg and slows the loop like a larger Cf. At ss_cold their
* gate overdrive is near zero, so they are 1.06 and 2.11 kohm there, 7% of
* their legs.

* 5 kohm leg
xs0   in       g0       leg0     vss  sky130_fd_pr__nfet_01v8
+     l=0.15 w=180    nf=36  ad=26.1    as=27.55   pd=190.4   ps=201
xr0a  leg0     leg0a    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr0b  leg0a    tia_out  vss  sky130_fd_pr__res_high_po w=1.41 l=9.65

* 15 kohm leg
xs1   in       g1       leg1     vss  sky130_fd_pr__nfet_01v8
+     l=0.15 w=15     nf=3   ad=2.9     as=2.9     pd=21.16   ps=21.16
xr1a  leg1     leg1a    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr1b  leg1a    leg1b    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr1c  leg1b    leg1c    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr1d  leg1c    leg1d    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr1e  leg1d    leg1e    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr1f  leg1e    tia_out  vss  sky130_fd_pr__res_high_po w=1.41 l=9.65

* 30 kohm leg
xs2   in       g2       leg2     vss  sky130_fd_pr__nfet_01v8
+     l=0.15 w=8      nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xr2a  leg2     leg2a    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2b  leg2a    leg2b    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2c  leg2b    leg2c    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2d  leg2c    leg2d    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2e  leg2d    leg2e    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2f  leg2e    leg2f    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2g  leg2f    leg2g    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2h  leg2g    leg2h    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2i  leg2h    leg2i    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2j  leg2i    leg2j    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2k  leg2j    leg2k    vss  sky130_fd_pr__res_high_po w=1.41 l=9.65
xr2l  leg2k    tia_out  vss  sky130_fd_pr__res_high_po w=1.41 l=9.65

* ------------------------------------------------------------------------------
* Feedback capacitor
* ------------------------------------------------------------------------------
* 57 fF: worst phase margin 63 deg at ff_hot, 61 deg with the core extracted
xcf   tia_out  in  sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35
.ends tia_core
