* ------------------------------------------------------------------------------
* tia_decap.spice  damped supply decoupling of one channel
* ------------------------------------------------------------------------------

.subckt tia_decap vdd vss

* Two channels share one bond wire on each supply, about 2 nH of loop. Their
* two blocks make 200 pF behind 2.8 ohm, which damps the resonance with the
* wires (Z0 = 3.2 ohm) to a Q near 1. Undamped, it rings near 250 MHz.
* Metal1, since a poly resistor of a few ohms would be mostly its unmodelled
* contact heads.
rdamp    vdd      top      sky130_fd_pr__res_generic_m1  w=2 l=88

* nfet gate capacitance at 7.9 fF/um2, four units of sixteen 20/10 fingers
xc1      vss      top      vss  vss  sky130_fd_pr__nfet_01v8  l=10 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xc2      vss      top      vss  vss  sky130_fd_pr__nfet_01v8  l=10 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xc3      vss      top      vss  vss  sky130_fd_pr__nfet_01v8  l=10 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
xc4      vss      top      vss  vss  sky130_fd_pr__nfet_01v8  l=10 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22

.ends tia_decap
