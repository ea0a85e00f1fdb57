Caspar-TIA gain-code change
* ------------------------------------------------------------------------------
* code_change.sp  output settling after each change of gain code
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=10f gain_code=1

* ------------------------------------------------------------------------------
* Code sequence
* ------------------------------------------------------------------------------
* Codes 1, 7, 4, 7, 2, 7, 1. Every change keeps one bit set through its edges,
* so code 000 never occurs, not even between two edges.
.param edge=2n dwell=4u
.param change1=1u
.param change2={change1+dwell}
.param change3={change2+dwell}
.param change4={change3+dwell}
.param change5={change4+dwell}
.param change6={change5+dwell}
.param finish={change6+dwell}
.csparam finish={finish}

* supply, reference
vsupply vdd 0 {vdd}
xreference iref vdd bench_reference

* gain bits, each driven through 1 kohm
vdrive0 drive0 0 pwl(0 {vdd}
+   {change2} {vdd} {change2+edge} 0     {change3} 0     {change3+edge} {vdd}
+   {change4} {vdd} {change4+edge} 0     {change5} 0     {change5+edge} {vdd})
vdrive1 drive1 0 pwl(0 0
+   {change1} 0     {change1+edge} {vdd} {change2} {vdd} {change2+edge} 0
+   {change3} 0     {change3+edge} {vdd} {change6} {vdd} {change6+edge} 0)
vdrive2 drive2 0 pwl(0 0
+   {change1} 0     {change1+edge} {vdd} {change4} {vdd} {change4+edge} 0
+   {change5} 0     {change5+edge} {vdd} {change6} {vdd} {change6+edge} 0)
rdrive0 drive0 g0 1k
rdrive1 drive1 g1 1k
rdrive2 drive2 g2 1k

* idle input
cdet in 0 {cdet}

* channel and discriminator input
xdut in out g0 g1 g2 iref vdd 0 tia_channel
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&finish
wrdata code_change.dat v(out) v(vdd) v(g0) v(g1) v(g2)
.endc
.end
