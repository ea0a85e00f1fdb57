Caspar-TIA discriminator hits
* ------------------------------------------------------------------------------
* disc_hits.sp  hit count, leading edge and ToT against charge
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

* sensor, channel and hit load
xsensor in 0 bench_sensor q={qin} t0=5n
cdet in 0 {cdet}
xdut in out hit g0 g1 g2 t0 t1 t2 t3 iref vdd vddd 0 tia_channel_le
xhit hit vddd 0 bench_hit_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(hit) v(out)

* one run a charge; a single channel runs faster than five side by side
foreach charge 0 3 10 20 40
  alterparam qin = {$charge * 1e-15}
  reset
  tran 5p 30n
  wrdata disc_hits_{$charge}.dat v(vddd) v(hit) v(out)
  destroy all
end
.endc
.end
