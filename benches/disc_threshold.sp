Caspar-TIA discriminator threshold
* ------------------------------------------------------------------------------
* disc_threshold.sp  threshold in mV and fC from a slow ramp
* ------------------------------------------------------------------------------
.include ../cells/tia_channel_le.spice
.include fixture.spice

.param vdd=1.8 vddd=1.8 cdet=1.8p gain_code=1 threshold_code=4 qin=10f ramp_current=0

* supplies, reference, bits
vsupply  vdd  0 {vdd}
vsupplyd vddd 0 {vddd}
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}
xthreshold t0 t1 t2 t3 vddd 0 bench_threshold code={threshold_code}

* sensor beside the detector capacitance, and a slow ramp of input current
* The ramp moves out by about 0.3 mV/ns, slow against the comparator and fast
* against the offset-cancelling loop.
xsensor in 0 bench_sensor q={qin} t0=5n
cdet in 0 {cdet}
iramp in 0 pwl(0 0 10n 0 210n {ramp_current})

* channel and hit load
xdut in out hit g0 g1 g2 t0 t1 t2 t3 iref vdd vddd 0 tia_channel_le
xhit hit vddd 0 bench_hit_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(hit) v(out)

* 10 fC pulse for the charge gain
tran 5p 20n
wrdata disc_threshold_pulse.dat v(out)
destroy all

* ramp alone
alterparam qin = 0
alterparam ramp_current = 8u
reset
tran 50p 150n
wrdata disc_threshold_ramp.dat v(vddd) v(hit) v(out)
.endc
.end
