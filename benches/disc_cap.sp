Caspar-TIA discriminator input capacitance
* ------------------------------------------------------------------------------
* disc_cap.sp  capacitance that the discriminator adds at out
* ------------------------------------------------------------------------------
.include ../cells/tia_channel_le.spice
.include fixture.spice

.param vdd=1.8 vddd=1.8 cdet=1.8p gain_code=1 threshold_code=4

* supplies and bits, shared
vsupply  vdd  0 {vdd}
vsupplyd vddd 0 {vddd}
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}
xthreshold t0 t1 t2 t3 vddd 0 bench_threshold code={threshold_code}

* The same channel with and without the discriminator. A unit AC current into
* each out gives its impedance, and the difference of the two admittances is
* the discriminator's own.
xreference_le iref_le vdd bench_reference
cdet_le in_le 0 {cdet}
xdut_le in_le out_le hit g0 g1 g2 t0 t1 t2 t3 iref_le vdd vddd 0 tia_channel_le
xhit hit vddd 0 bench_hit_load
iprobe_le 0 out_le dc 0 ac 1

xreference_ch iref_ch vdd bench_reference
cdet_ch in_ch 0 {cdet}
xdut_ch in_ch out_ch g0 g1 g2 iref_ch vdd 0 tia_channel
iprobe_ch 0 out_ch dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 290meg 310meg
wrdata disc_cap.dat v(out_le) v(out_ch)
.endc
.end
