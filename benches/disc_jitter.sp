Caspar-TIA discriminator jitter and noise hits
* ------------------------------------------------------------------------------
* disc_jitter.sp  noise at the comparator and the slope of out
* ------------------------------------------------------------------------------
.include ../cells/tia_channel_le.spice
.include fixture.spice

.param vdd=1.8 vddd=1.8 cdet=1.8p gain_code=1 threshold_code=4 qin=10f

* supplies, reference, bits
vsupply  vdd  0 {vdd}
vsupplyd vddd 0 {vddd}
xreference iref vdd bench_reference
xbits g0 g1 g2 vdd 0 bench_bits code={gain_code}
xthreshold t0 t1 t2 t3 vddd 0 bench_threshold code={threshold_code}

* sensor beside the detector capacitance
xsensor in 0 bench_sensor q={qin} t0=5n
cdet in 0 {cdet}
* noise reference input, no signal
inoise in 0 dc 0 ac 1

* channel and hit load
xdut in out hit g0 g1 g2 t0 t1 t2 t3 iref vdd vddd 0 tia_channel_le
xhit hit vddd 0 bench_hit_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* threshold across the threshold resistor
op
let threshold = v(xdut.xdisc.vl) - v(xdut.xdisc.ina)
echo "threshold_v $&threshold" > disc_jitter_op.dat

* preamplifier gain from out
ac dec 20 1meg 5g
wrdata disc_jitter_ac.dat v(out) v(xdut.xdisc.pre_n) v(xdut.xdisc.pre_p)

* noise at the preamplifier output
noise v(xdut.xdisc.pre_n, xdut.xdisc.pre_p) inoise dec 20 1meg 5g
setplot noise1
wrdata disc_jitter_noise.dat onoise_spectrum

* slope of out
tran 5p 20n
wrdata disc_jitter_tran.dat v(out) v(hit)
.endc
.end
