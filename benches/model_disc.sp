Caspar-TIA model discriminator runs
* ------------------------------------------------------------------------------
* model_disc.sp  threshold, hysteresis and delays of tia_disc
* ------------------------------------------------------------------------------
.include ../cells/tia_disc.spice
.include fixture.spice

* out_level: the channel's quiescent out at the corner
* span, rate: depth and slope of the slow triangle
* depth: peak of the pulse, whose unit shape model_disc_shape.txt holds
.param vdd=1.8 vddd=1.8 out_level=1.14 threshold_code=4
.param span=20m rate=5e4 triangle=1 depth=0
.csparam span={span}

* supplies, bias, threshold bits
vsupply  vdd  0 {vdd}
vsupplyd vddd 0 {vddd}
ibias vdd vbd 20u
xthreshold t0 t1 t2 t3 vddd 0 bench_threshold code={threshold_code}

* out: the quiescent level less a triangle or a pulse
vtriangle triangle 0 pwl(0 0 2n 0 {2n + span/rate} {triangle*span} {2n + 2*span/rate} 0)
ashape %v([shape]) pulse_shape
.model pulse_shape filesource (file="model_disc_shape.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rshape shape 0 1meg
bout out 0 v = {out_level} - v(triangle) - {depth}*v(shape)

* discriminator and hit load
xdut out hit t0 t1 t2 t3 vbd vdd vddd 0 tia_disc
xhit hit vddd 0 bench_hit_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(hit) v(out) v(xdut.ina)

* Slow triangles at two rates. The loop moves ina while out is below the
* threshold, so the levels are read from out - ina.
foreach slope 5e4 1e5
  alterparam rate = $slope
  reset
  let stop = 4e-9 + 2*span/$slope
  tran 100p $&stop
  wrdata model_disc_triangle_{$slope}.dat v(vddd) v(hit) v(out) v(xdut.ina)
  if $slope = 5e4
    let level = 0.5*v(vddd)[0]
    meas tran trip find v(out) when v(hit)=$&level rise=1
    let guess = v(out)[0] - trip
    set threshold_guess = $&guess
  end
  destroy all
end

* Pulses of the model's shape past the threshold, overdrives in mV. The
* smallest can pass without a hit, and the bench leaves them out.
alterparam triangle = 0
foreach overdrive 8 9 10 12 16 20 24 32 48 64 96 128 192 256 320 400
  alterparam depth = {$threshold_guess + $overdrive*1e-3}
  reset
  tran 5p 12n
  wrdata model_disc_pulse_{$overdrive}.dat v(vddd) v(hit) v(out) v(xdut.ina)
  destroy all
end
.endc
.end
