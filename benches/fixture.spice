* ------------------------------------------------------------------------------
* fixture.spice  sensor, reference and gain-bit sources for benches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sensor pulse
* ------------------------------------------------------------------------------
* Triangle of 0.5 ns rise and 0.8 ns fall drawn out of the input node, so a
* charge q gives a peak current of 2 q / 1.3 ns.
.subckt bench_sensor in vss q=10f t0=20n
isensor in vss pwl(0 0 {t0} 0 {t0+0.5n} {2*q/1.3n} {t0+1.3n} 0)
.ends bench_sensor

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------
.subckt bench_reference iref vdd
ireference vdd iref 20u
rshunt     vdd iref 10meg
.ends bench_reference

* ------------------------------------------------------------------------------
* Gain bits
* ------------------------------------------------------------------------------
* Each bit is 1 kohm to vdd when set and 1 kohm to vss when clear, so the
* levels follow the supply during start-up.
.subckt bench_bits g0 g1 g2 vdd vss code=1
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
rhigh0 g0 vdd {bit0 > 0.5 ? 1k : 1t}
rlow0  g0 vss {bit0 > 0.5 ? 1t : 1k}
rhigh1 g1 vdd {bit1 > 0.5 ? 1k : 1t}
rlow1  g1 vss {bit1 > 0.5 ? 1t : 1k}
rhigh2 g2 vdd {bit2 > 0.5 ? 1k : 1t}
rlow2  g2 vss {bit2 > 0.5 ? 1t : 1k}
.ends bench_bits

* ------------------------------------------------------------------------------
* Threshold bits
* ------------------------------------------------------------------------------
* Static CMOS levels on vddd, one bit each, from the threshold code
.subckt bench_threshold t0 t1 t2 t3 vddd vss code=4
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
rhigh0 t0 vddd {bit0 > 0.5 ? 1k : 1t}
rlow0  t0 vss  {bit0 > 0.5 ? 1t : 1k}
rhigh1 t1 vddd {bit1 > 0.5 ? 1k : 1t}
rlow1  t1 vss  {bit1 > 0.5 ? 1t : 1k}
rhigh2 t2 vddd {bit2 > 0.5 ? 1k : 1t}
rlow2  t2 vss  {bit2 > 0.5 ? 1t : 1k}
rhigh3 t3 vddd {bit3 > 0.5 ? 1k : 1t}
rlow3  t3 vss  {bit3 > 0.5 ? 1t : 1k}
.ends bench_threshold

* ------------------------------------------------------------------------------
* Hit load
* ------------------------------------------------------------------------------
* A standard-cell inverter input and 20 fF of route
.subckt bench_hit_load hit vddd vss
xinv  hit vss vss vddd vddd hit_b sky130_fd_sc_hd__inv_2
croute hit vss 20f
.ends bench_hit_load
