Caspar-TIA loop stability
* ------------------------------------------------------------------------------
* stability.sp  transimpedance loop gain broken at the input gate
* ------------------------------------------------------------------------------
.include ../cells/tia_channel.spice
.include fixture.spice

.param vdd=1.8 cdet=1.8p qin=10f gain_code=1

* supply
vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Voltage injection
* ------------------------------------------------------------------------------
* Each copy has its own gain bits. Shared bit nodes would couple the probe
* signal from one copy to the other through the switch gates.
xreference_v iref_v vdd bench_reference
xbits_v g0_v g1_v g2_v vdd 0 bench_bits code={gain_code}
xchannel_v in_v gate_v out_v g0_v g1_v g2_v iref_v vbd_v vdd 0 tia_channel_open
xmvbd_diode_v vbd_v vbd_v 0 0 sky130_fd_pr__nfet_01v8 l=8 w=10 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38
vprobe_v gate_v in_v dc 0 ac 1
cdet_v in_v 0 {cdet}
xload_v out_v 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

* ------------------------------------------------------------------------------
* Current injection
* ------------------------------------------------------------------------------
xreference_i iref_i vdd bench_reference
xbits_i g0_i g1_i g2_i vdd 0 bench_bits code={gain_code}
xchannel_i in_i gate_i out_i g0_i g1_i g2_i iref_i vbd_i vdd 0 tia_channel_open
xmvbd_diode_i vbd_i vbd_i 0 0 sky130_fd_pr__nfet_01v8 l=8 w=10 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38
vprobe_i gate_i in_i dc 0 ac 0
iinject_i 0 in_i dc 0 ac 1
cdet_i in_i 0 {cdet}
xload_i out_i 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 100g
let v_return_voltage = v(in_v)
let v_forward_voltage = v(gate_v)
let i_probe_current = i(vprobe_i)
wrdata stability.dat v_return_voltage v_forward_voltage i_probe_current
.endc
.end
