* ------------------------------------------------------------------------------
* tia_disc.spice  leading-edge discriminator with time over threshold
* ------------------------------------------------------------------------------
.subckt tia_disc out hit t0 t1 t2 t3 vbd vdd vddd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 20 uA from tia_bias. The long diode sets the threshold units, and a second,
* short diode gives the tails a vdsat near 0.15 V.
xmbias_diode       vbd         vbd    vss         vss         sky130_fd_pr__nfet_01v8     l=8    w=10    nf=20 ad=1.45   as=1.595  pd=15.8   ps=17.38
xmbias_sink        bias_p      vbd    vss         vss         sky130_fd_pr__nfet_01v8     l=8    w=10    nf=20 ad=1.45   as=1.595  pd=15.8   ps=17.38
xmbias_pdiode      bias_p      bias_p vdd         vdd         sky130_fd_pr__pfet_01v8     l=1    w=16    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmbias_psrc        bias_n      bias_p vdd         vdd         sky130_fd_pr__pfet_01v8     l=1    w=16    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmbias_ndiode      bias_n      bias_n vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=8     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* The loop cancels its offset, so the pair can stay short and light on out
xmpre_out          pre_p       out    pre_tail    vss         sky130_fd_pr__nfet_01v8     l=0.15 w=24    nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74
xmpre_ref          pre_n       ina    pre_tail    vss         sky130_fd_pr__nfet_01v8     l=0.15 w=24    nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74
* 80 uA, four tail units
xmpre_tail         pre_tail    bias_n vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=32    nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74
xrpre_p            vdd         pre_p  vss                     sky130_fd_pr__res_high_po   w=1.41 l=42
xrpre_n            vdd         pre_n  vss                     sky130_fd_pr__res_high_po   w=1.41 l=42

* ------------------------------------------------------------------------------
* Threshold replica
* ------------------------------------------------------------------------------
* Large static pair across the threshold resistor. It gives the threshold times
* the preamplifier's gain, which the loop holds between pre_n and pre_p.
xmrep_vl           rep_p       vl     rep_tail    vss         sky130_fd_pr__nfet_01v8     l=5    w=40    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
xmrep_ina          rep_n       ina    rep_tail    vss         sky130_fd_pr__nfet_01v8     l=5    w=40    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
* 10 uA, half a tail unit
xmrep_tail         rep_tail    bias_n vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrrep_p            vdd         rep_p  vss                     sky130_fd_pr__res_high_po   w=1.41 l=300
xrrep_n            vdd         rep_n  vss                     sky130_fd_pr__res_high_po   w=1.41 l=300

* ------------------------------------------------------------------------------
* Offset-cancelling loop
* ------------------------------------------------------------------------------
* Each sense node averages a preamplifier output and the opposite replica
* output, so the pair below sees (pre_n - pre_p) - (rep_n - rep_p) near zero
* and stays linear at every code. 200 kohm loads the replica by about 12%.
xrsum_pre_n        pre_n       sum_n  vss                     sky130_fd_pr__res_high_po   w=0.35 l=215
xrsum_rep_p        rep_p       sum_n  vss                     sky130_fd_pr__res_high_po   w=0.35 l=215
xrsum_pre_p        pre_p       sum_p  vss                     sky130_fd_pr__res_high_po   w=0.35 l=215
xrsum_rep_n        rep_n       sum_p  vss                     sky130_fd_pr__res_high_po   w=0.35 l=215

* long devices in weak inversion, for offset rather than speed
xmloop_n           loop_out    sum_n  loop_tail   vss         sky130_fd_pr__nfet_01v8     l=16   w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmloop_p           loop_diode  sum_p  loop_tail   vss         sky130_fd_pr__nfet_01v8     l=16   w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmloop_diode       loop_diode  loop_diode vdd     vdd         sky130_fd_pr__pfet_01v8_lvt l=16   w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmloop_mirror      loop_out    loop_diode vdd     vdd         sky130_fd_pr__pfet_01v8_lvt l=16   w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* about 70 nA
xmloop_tail        loop_tail   bias_n vss         vss         sky130_fd_pr__nfet_01v8     l=15   w=0.42  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Miller integrator driving vl
xmvl_src           vl          loop_out vdd       vdd         sky130_fd_pr__pfet_01v8_lvt l=1    w=16    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmvl_sink          vl          bias_n vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=8     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xcloop             vl          loop_out                       sky130_fd_pr__cap_mim_m3_1  w=38   l=38

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
* One feedback-leg unit, so the threshold in fC tracks the charge gain
xrth               vl          ina    vss                     sky130_fd_pr__res_high_po   w=1.41 l=9.65

* (code + 1) units of 1 uA
xmth_on            ina         vbd    vss         vss         sky130_fd_pr__nfet_01v8     l=8    w=0.5   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmth0              th0         vbd    vss         vss         sky130_fd_pr__nfet_01v8     l=8    w=0.5   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmth1              th1         vbd    vss         vss         sky130_fd_pr__nfet_01v8     l=8    w=1     nf=2  ad=0.145  as=0.29   pd=1.58   ps=3.16
xmth2              th2         vbd    vss         vss         sky130_fd_pr__nfet_01v8     l=8    w=2     nf=4  ad=0.29   as=0.435  pd=3.16   ps=4.74
xmth3              th3         vbd    vss         vss         sky130_fd_pr__nfet_01v8     l=8    w=4     nf=8  ad=0.58   as=0.725  pd=6.32   ps=7.9
xmsw0              ina         t0     th0         vss         sky130_fd_pr__nfet_01v8     l=0.15 w=1     nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmsw1              ina         t1     th1         vss         sky130_fd_pr__nfet_01v8     l=0.15 w=1     nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmsw2              ina         t2     th2         vss         sky130_fd_pr__nfet_01v8     l=0.15 w=1     nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmsw3              ina         t3     th3         vss         sky130_fd_pr__nfet_01v8     l=0.15 w=1     nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* Resistive loads, so the stage leaves saturation quickly: at rest it holds
* the threshold times both gains, which saturates it at every code.
* 8/0.5 keeps its offset near 1 mV at out
xmamp_n            amp_p       pre_n  amp_tail    vss         sky130_fd_pr__nfet_01v8     l=0.5  w=8     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
xmamp_p            amp_n       pre_p  amp_tail    vss         sky130_fd_pr__nfet_01v8     l=0.5  w=8     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
* 40 uA, two tail units
xmamp_tail         amp_tail    bias_n vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=16    nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xramp_p            vdd         amp_p  vss                     sky130_fd_pr__res_high_po   w=1.41 l=63
xramp_n            vdd         amp_n  vss                     sky130_fd_pr__res_high_po   w=1.41 l=63

* ------------------------------------------------------------------------------
* Conversion to one side
* ------------------------------------------------------------------------------
* conv rests high and falls to about 0.9 V during a hit
xmconv_ref         conv_m      amp_n  conv_tail   vss         sky130_fd_pr__nfet_01v8     l=0.15 w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmconv_out         conv        amp_p  conv_tail   vss         sky130_fd_pr__nfet_01v8     l=0.15 w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmconv_tail        conv_tail   bias_n vss         vss         sky130_fd_pr__nfet_01v8     l=1    w=12    nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xmconv_diode       conv_m      conv_m vdd         vdd         sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmconv_mirror      conv        conv_m vdd         vdd         sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Hysteresis
* ------------------------------------------------------------------------------
* One threshold unit steered from pre_p to pre_n while hit is high. The loop
* cancels the resting part, and only the step between the two states, about
* 2 mV at out, is seen.
xmhys_sink         hys_tail    vbd    vss         vss         sky130_fd_pr__nfet_01v8     l=8    w=0.5   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmhys_hit          pre_n       inv1   hys_tail    vss         sky130_fd_pr__nfet_01v8     l=0.15 w=1     nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmhys_idle         pre_p       inv2   hys_tail    vss         sky130_fd_pr__nfet_01v8     l=0.15 w=1     nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Output on vddd
* ------------------------------------------------------------------------------
* conv falls only to about 0.9 V, so the first inverter switches high, near the
* level where conv rests when the second stage is balanced
xminv1_n           inv1        conv   vss         vss         sky130_fd_pr__nfet_01v8     l=2    w=0.42  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xminv1_p           inv1        conv   vddd        vddd        sky130_fd_pr__pfet_01v8     l=0.15 w=4     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xminv2_n           inv2        inv1   vss         vss         sky130_fd_pr__nfet_01v8     l=0.15 w=1     nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xminv2_p           inv2        inv1   vddd        vddd        sky130_fd_pr__pfet_01v8     l=0.15 w=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xminv3_n           hit         inv2   vss         vss         sky130_fd_pr__nfet_01v8     l=0.15 w=2     nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16
xminv3_p           hit         inv2   vddd        vddd        sky130_fd_pr__pfet_01v8     l=0.15 w=4     nf=2  ad=0.58   as=1.16   pd=5.16   ps=10.32

* vddd decoupling beside the output stage, about 1 pF
xcvddd             vss         vddd   vss         vss         sky130_fd_pr__nfet_01v8     l=2    w=60    nf=6  ad=8.7    as=11.6   pd=61.74  ps=82.32
.ends tia_disc
