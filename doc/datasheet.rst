.. ------------------------------------------------------------------------------
.. datasheet.rst  Caspar-TIA timing channel datasheet
.. ------------------------------------------------------------------------------

==============================
Caspar-TIA timing channel
==============================

1 Description
=============

Caspar-TIA is the timing channel of a thin-LGAD pixel readout ASIC in SKY130 at
1.8 V. A shunt-feedback common-source TIA with a cascoded nfet_01v8 input
converts the sensor current into a voltage. A native source follower buffers it,
and an AC-coupled, resistor-loaded common-source stage with a gain of about two
drives the 100 fF input of a later discriminator. Three res_high_po feedback
legs of 5, 15 and 30 kohm are enabled by static gain bits, and one cap_mim_m3_1
capacitor across them holds the loop damping from 0.5 to 3.8 pF of detector
capacitance. The 5 kohm setting is the timing setting. A cascode current-mirror
bias derives every bias from a 20 uA reference. It also sources 20 uA on
``vbd`` into the bias diode of the discriminator.

::

               g0 g1 g2
                  |
             +----+--- Rf legs 5k/15k/30k, Cf ---+
             |                                   |
      in ----+-- gate --[ M1 + cascode M2, load M3 ]-+-- tia_out --[ follower ]-- fol_out --||-- gain stage -- out
      (sensor, Cdet)                                                                       2 pF  |     |      (100 fF)
                                                                                               200 k  vddg: 30 ohm from vdd,
      iref --[ tia_bias ]-- vbp, vcas (core)   vbf (follower)   vbg (replica in the gain stage) --+     100 pF to vss

      vdd --[ tia_decap: 5.6 ohm, 100 pF ]-- vss

The sensor draws current out of ``in``, so ``tia_out`` rises and ``out`` falls
from a baseline near vdd - 0.7 V. A peak is the size of that excursion from the
quiescent baseline.

The gain stage's load hangs from a local filtered node, so its class A signal
current closes beside the stage and not through the bond wires, and each
channel carries its own damped decoupling (section 9).

2 Pins
======

The channel subcircuit ``tia_channel`` (cells/tia_channel.spice) has the pins
below.

==========  =========  ===============================================================
Pin         Direction  Function
==========  =========  ===============================================================
in          input      sensor node, DC set by the channel near the input device's Vgs
out         output     discriminator input, a negative-going pulse
g0, g1, g2  input      static gain bits at CMOS levels, 1 enables the 5, 15 or 30 kohm leg
iref        input      20 uA reference current, sunk by the channel
vdd         supply     1.7 to 1.9 V
vss         supply     ground
==========  =========  ===============================================================

3 Operating conditions
======================

The channel is specified over the conditions below.

==============================  =====  =====  =====  ====
Parameter                       Min    Typ    Max    Unit
==============================  =====  =====  =====  ====
Supply voltage (vdd)            1.7    1.8    1.9    V
Temperature                     -30    27     85     C
Reference current (iref)               20            uA
Detector capacitance at ``in``  0.5    1.8    3.8    pF
Input charge                    3      10     40     fC
Load at ``out``                        100           fF
==============================  =====  =====  =====  ====

The gain bits are static CMOS levels, and at least one of them must be set
(section 6.1). They select the transimpedance and are not a trim. The figures of
this datasheet are untrimmed.

Besides the sign-off corners of section 4.1, the quiescent, pulse, cdet_sweep
and stability benches and the discriminator's benches were run at six
crossings of process, supply, temperature and passives within these
conditions, and at typical process at -30 and 85 C (``make crossings``,
recorded in doc/crossings.rst, with every block extracted from its layout and
tia_disc as its schematic). No row of the specification missed there. The
lowest charge gain was 7.43 mV/fC and the largest peak change 21.6%, both at
ff, 85 C and 1.7 V, and the lowest phase margin 57.1 degrees at ss, -30 C and
1.7 V with low passives. The discriminator's tot_rising missed at ss, -30 C and
1.7 V (1.039) and there with low passives (1.012), where the gain stage's
swing limits the 40 fC pulse (section 10.4).

4 Electrical characteristics
============================

4.1 Test conditions
-------------------

The bench sensor is a triangular current pulse of 0.5 ns rise and 0.8 ns fall,
drawn out of ``in`` beside the detector capacitance, and ``out`` is loaded by a
100 fF cap_mim_m3_1. The sign-off corners are defined as follows.

=======  =======  ==========  ===============  ==============================
Corner   Process  Supply (V)  Temperature (C)  Resistors and capacitors
=======  =======  ==========  ===============  ==============================
tt       tt       1.8         27               nominal
ss_cold  ss       1.7         -30              high
ff_hot   ff       1.9         85               low
=======  =======  ==========  ===============  ==============================

The jitter is an estimate, the output ``.noise`` RMS from 1 MHz to 5 GHz over the
transient slope at 30% of the peak, since the devices of ngspice are silent in
a transient.

4.2 Characteristics table
-------------------------

The table below is generated by doc/characteristics.py (``make plots``) from the
values of the sign-off run of signoff/caspar_tia.toml and
signoff/caspar_tia_core.toml (``make signoff``), whose folders it names.

.. include:: characteristics.rst

4.3 Typical characteristics
---------------------------

The output pulse keeps its shape from 0.5 to 3.8 pF. The larger detector slows
the loop, which lowers and delays the peak and adds a small excursion past the
baseline after it.

.. figure:: pulse_cdet.png
   :width: 800px

   Output pulse at 10 fC on code 1 at tt, from the gain map (``make gain-map``)
   with every block extracted. The dashed pulses are the model's, from the model bench of the
   sign-off run.

The linearity row takes the peaks at 3, 10, 20 and 40 fC on the transistors,
and the model sweeps every charge from 3 to 40 fC. Each set is drawn against its
own least-squares line.

.. figure:: linearity.png
   :width: 800px

   Deviation of the peak from its line on 1.8 pF. Lines are the model, points
   the transistors of the sign-off run's linearity bench, with every block
   extracted.

The time walk and jitter of a 30% constant-fraction discriminator come from the
model, run over a Landau-distributed charge set on 1.8 pF.

.. figure:: walk_jitter.png
   :width: 800px

   Time walk relative to 10 fC without noise, and the jitter of the events in
   ten charge bins of equal count, from the model bench of the sign-off run.

5 Gain codes
============

Each gain bit enables one feedback leg, and a code enables the legs in
parallel. Code 000 is not a setting (section 6.1). The codes in the table below
are the ones that the gain map measures. Codes 011, 101 and 110 enable the
corresponding pairs of legs and have not been characterized.

.. include:: gain_codes.rst

Cf is shared by all legs, so the charge gain rises less than Rf on the 15 and
30 kohm legs, where Rf Cf shapes the pulse. The rows of section 4 apply to code
001 alone. Code 111 has the lowest gain, and in the gain map it falls below
6 mV/fC at ff_hot from 1.8 pF and at tt on 3.8 pF.

The higher gains reach the gain stage's headroom before 40 fC, most at
ss_cold and 1.7 V, so each code has a linear charge range of its own, which
the table below gives. Above it a code still gives a monotonic peak, but one
that a single line no longer describes within 5%.

.. include:: linear_ranges.rst

.. figure:: gain_cdet.png
   :width: 800px

   Charge gain at 10 fC against detector capacitance for each code, tt solid
   with markers, ss_cold dashed and ff_hot dotted. From the gain map
   (``make gain-map``) with every block extracted.

6 Application notes
===================

The runs of this section are outside CI, on crossings/caspar_tia_crossings.toml
with every block extracted from its layout, at tt, ss_cold and ff_hot on the 5 kohm setting unless stated. doc/design_notes.rst
(section 6) holds their full record.

6.1 Code 000
------------

Code 000 leaves the loop with no DC path, so it is not a setting. At least one
gain bit must be set at all times, including while the code is changed. The
sequence of section 6.2 keeps one bit set through every edge.

6.2 Settling after a change of code
-----------------------------------

``make code-change`` steps the code through 1, 7, 4, 7, 2, 7 and 1, 4 us apart,
with 2 ns bit edges driven through 1 kohm, and takes the time until ``out``
stays within 1 mV of its new baseline. The settling after each change is listed
below.

=======  ===========  ===========  ===========  ===========  ===================
Corner   7 to 4 (us)  7 to 2 (us)  4 to 7 (us)  2 to 7 (us)  1 to 7, 7 to 1 (us)
=======  ===========  ===========  ===========  ===========  ===================
tt       1.31         1.00         0.57         0.53         under 0.01
ss_cold  1.44         1.05         0.56         0.51         under 0.01
ff_hot   1.12         0.88         0.53         0.51         under 0.01
=======  ===========  ===========  ===========  ===========  ===================

A change that turns the 5 kohm leg off or on moves ``out`` by 0.57 to 0.86 V,
because the switch charge lands on ``in`` while the loop runs on the 15 or
30 kohm leg. Changes that keep the 5 kohm leg on settle within 10 ns.
``out`` settles within 1.5 us, but the discriminator's threshold does not: 1.5 us
after a change from 7 to 4 or from 7 to 2 it is still more than 1 mV from its
final value at tt, ss_cold and ff_hot, so hits may be used only once it has
settled.

6.3 Overload recovery
---------------------

``make overload`` puts 200 fC on 1.8 pF and takes the time from the pulse until
``out`` stays within 1% of a 10 fC peak of its baseline. The results are listed
below.

=======  ===============  ================  =======================  =============
Corner   10 fC peak (mV)  200 fC peak (mV)  Overshoot after it (mV)  Recovery (us)
=======  ===============  ================  =======================  =============
tt       79.4             738               34.0                     0.73
ss_cold  87.1             626               18.3                     0.82
ff_hot   72.0             848               61.6                     0.63
=======  ===============  ================  =======================  =============

The TIA and the gain stage leave their linear range at 200 fC, so the peak is
far below twenty times the 10 fC peak. The tail follows the 400 ns coupling
network of the gain stage, and a hit within 0.85 us of an overload reads wrong
by more than 1% of a 10 fC peak.

7 Behavioural model
===================

7.1 Equations
-------------

model/tia_model.sv is a real-number SystemVerilog model of the channel on
gain code 1, run in Icarus Verilog (``iverilog -g2012``). Its signals are
changes from the quiescent point, integrated in 2 ps steps, and its blocks are
listed below (s is the Laplace variable and Cdet the detector capacitance).

===========  ===============================================================  ============================
Block        Equation                                                         Parameters
===========  ===============================================================  ============================
Sensor       triangle of 0.5 ns rise and 1.3 ns width, peak 2 Q / 1.3 ns       charge Q, Cdet
Loop         v_tia = rf i (1 + s z) / (1 + b1 s + ... + b4 s^4), each b_k     rf, z, b_k0, b_kc
             linear in Cdet
Slow part    S(x) = (1 - a) x + a x / (1 + s tau_s), for each stage below     a, tau_s of each stage
Follower     v_fol = fol_gain S(v_tia + kf v_tia^2) / (1 + s tau_f)           fol_gain, kf, tau_f
Coupling     x = v_fol s tau_c / (1 + s tau_c)                                tau_c
Gain stage   out = -gain S(x + k x^2) / (1 + s tau_g)                         gain, k, tau_g
Noise        out + sigma n(t), n Gaussian of unit variance with               sigma, tau_n
             correlation exp(-t / tau_n), seeded
Comparator   hit rises a delay d_lead(od) after out falls through the         threshold, hysteresis,
             threshold, and falls a delay d_trail(od) after out rises         delay tables
             through the release level (threshold less the hysteresis);
             od is the pulse's largest overdrive, and each delay is
             interpolated in ln(od) in the block run's table
===========  ===============================================================  ============================

A 30% constant-fraction discriminator takes each pulse's peak and times the
last rise through 30% of it before the peak, with linear interpolation between
samples. For the comparator the gain stage takes the parameters that it has
with tia_disc as its load, about 30 fF in place of the modelled 100 fF.

7.2 Parameters from block runs
------------------------------

The command bench ``model`` of signoff/caspar_tia.toml (benches/model.py) fits
every parameter at each sign-off corner from block runs through signoff's
models and netlists, with every block extracted. Each deck takes its supply, temperature and seed from
signoff's header alone, which the bench places after every line of the deck's
own. The runs are these:

* benches/model_loop.sp draws a small-signal current out of ``in`` on 0.5,
  1.8 and 3.8 pF. The DC value and pole pair of ``tia_out`` are fitted over
  the band within 3 dB of DC, and b1 and b2 are fitted as lines in Cdet. The
  follower's and gain stage's transfers are the ratios of their output to
  input node voltages in the same runs, so each stage sees its own source and
  load, and each is fitted with one pole and a slow pole-zero part up to
  1 GHz. The loop's zero and four poles are fitted jointly over the three
  capacitances up to 2 GHz, with the zero shared. ``.noise`` at ``out`` on
  1.8 pF gives the RMS from 1 MHz to 5 GHz, and the corner tau_n = 1 / (2 pi
  fc) is the one whose one-pole spectrum halves its power in that band where
  the output's does. sigma is set so that the source's power in the band
  equals the output's.
* benches/model_stages.sp runs the DC transfers of the follower (input raised
  from its quiescent level) and of the gain stage (gate raised through its bias
  input). kf and k are fitted at the swings that 3, 10, 20 and 40 fC on 1.8 pF
  give in the model without curvature, and each quadratic must meet its
  transfer within 5% over the whole swing from 3 to 40 fC without turning
  back inside it.
* benches/model_loaded.sp runs the same small-signal transfer on
  tia_channel_le at 1.8 pF, for the gain stage with tia_disc as its load.
* benches/model_disc.sp runs tia_disc alone, with ``out`` driven at the
  channel's baseline. Pulses of the model's own 10 fC shape, scaled from
  about 9 to 400 mV of overdrive, give the leading and trailing delays of the
  comparator's tables, and two slow triangles give the threshold and the
  hysteresis, taken from ``out`` less ``ina`` and extrapolated to zero ramp
  rate. A pulse below the smallest one that gives a hit is left out of the
  table and counted, and an event of the model's scan or Landau sets that
  does not reach the table's smallest overdrive is taken as giving no hit and
  is counted.
* benches/disc_hits.sp runs the transistor hits at 3, 10, 20 and 40 fC on
  1.8 pF. They are only compared with the model's correction, never fitted.
* benches/model_reference.sp runs the channel's transient at 10 fC on 0.5, 1.8
  and 3.8 pF. These transistor pulses are only compared with the model's, in
  peak, in 30% crossing time from the sensor's start and in 10-90% rise, and
  are never fitted.

A fit whose form misses its data by more than 5% (of the DC value, the line or
the stage gain), a failed simulation or a missing file makes the bench exit
non-zero.

7.3 Charge set
--------------

The timing run holds 1000 charges on 1.8 pF, drawn from a Landau distribution
with seed 7301 and with noise seed 20261. Its most probable value is 10 fC, the
charge at which the specification states its rows. Its width is 0.82 fC, 0.082
of the most probable value, which is the ratio of the Landau width to the most
probable energy loss of a minimum-ionising particle in 50 um of silicon (0.078
to 0.086 for beta gamma from 3 to 10, from the energy-loss formulas of the
Review of Particle Physics, section "Passage of particles through matter").
The 50 um thickness is the sensor of the FAST3 slides ("LGAD performance"). The
gain fluctuations of an LGAD widen the real distribution and are not in the
set. Charges outside 3 to 40 fC, the specification's input range, are drawn
again.

7.4 Figures
-----------

The time walk is the spread of the noise-free crossings over the charge set,
and the jitter is the standard deviation about its mean of the shift that the
noise gives each crossing. The plot's charge bins use the same definition.

.. include:: model_figures.rst

In the model run of ``make disc-model`` the model's peaks are within 0.76% of
the transistors' at every corner and detector capacitance, its 30% crossing is
9.7 to 11.1 ps early and its rise within 0.62%. The model holds the static
curvatures of the follower and gain stage but not the core's compression
during a fast pulse, so its full sweep reads 1.15, 1.20 and 2.75% at tt,
ss_cold and ff_hot, against 0.59, 1.23 and 2.01% on the transistors at the
four charges of the linearity row in the sign-off run (section 4.3). The CFD
jitter over the charge set (9.6 to 14.0 ps) lies close to the estimate at
10 fC in the sign-off run (10.6 to 15.2 ps), because most charges of the set
lie near 10 fC.

7.5 Time-over-threshold correction
----------------------------------

The correction gives the leading edge against the ToT as lead = a + b g(ToT),
where g is the leading edge against the ToT of the model's own noiseless scan
of 60 charges from 3 to 40 fC, interpolated linearly and continued along its
end slopes. a and b are fitted on the clean leading edges of the Landau set
with seed 7301 and judged on a second set with seed 18119, and the rms of the
residual is the walk_corrected row. Because g is the model's own curve, that
residual is close to zero and mostly checks the fit. The row that tests the
correction is walk_transistor_corrected, which applies it to the transistor
hits of benches/disc_hits.sp and takes the largest departure of a corrected
time from their mean. A transistor charge that gives no hit cannot be
corrected, and the bench then leaves that figure out, so the row fails as not
measured. Earlier forms are recorded in doc/design_notes.rst, section 10.7.

.. include:: disc_model.rst

8 Layout
========

Every block is drawn in Magic by one Tcl script, with the kit's device
generators and the drawing procedures of layout/draw.tcl. Each drawn block's
extraction (capacitance only) replaces its schematic in every bench of
signoff/caspar_tia.toml, and each has a configuration of kind analog of its
own.

* tia_core (layout/tia_core.tcl) holds the input device in 80 fingers with a
  dummy at each end, its gates contacted at both ends, the cascode, the load,
  Cf and the twenty 2.5 kohm res_high_po units in one row, each leg symmetric
  about the centre with the 5 kohm leg in the middle and a dummy unit at each
  end.
* tia_bias (layout/tia_bias.tcl) holds the pfet mirror sources and their lvt
  cascodes in twelve interdigitated columns (dummy, three gain, follower,
  master, cascode bias, three gain, discriminator bias, dummy), the nfet units
  on ``vbn`` likewise (dummy, load, reference, sink, load, dummy), the resistor
  row and the two 5 pF MOS capacitors. Metal1 buses along both mirror rows
  meet every ring line, so no DC current flows in a guard ring's local
  interconnect.
* tia_follower (layout/tia_follower.tcl) holds the native follower, with the
  generator's thick-oxide and native layers, above its sink.
* tia_gain (layout/tia_gain.tcl) holds the gain device in 20 fingers with end
  dummies and its gates contacted at both ends, and its replica in two halves
  of two fingers mirrored about it, each in its own isolated p-well inside one
  deep n-well tied to vdd. RS, RL and the replica's degeneration share one row
  of 2.85 x 3.3 um units (dummy, replica, replica, RL, RS, RS, RL, replica,
  replica, dummy) with a common centroid. The two 1 pF MIMs, the ten 20 kohm
  gate-bias units, the 30 ohm metal1 supply resistor in four runs and the four
  25 pF MOS units of ``vddg`` complete it.
* tia_decap (layout/tia_decap.tcl) holds four 25 pF MOS units on shared ring
  lines, the 5.6 ohm metal1 damping resistor beside them and interleaved
  metal2 and metal3 combs on ``top`` and vss. The wiring adds about 0.5 ohm to
  the damping (hand estimate in the script).

.. figure:: tia_core_layout.png
   :width: 600px

   tia_core as drawn by layout/tia_core.tcl, plotted by doc/plot_layout.py
   (``make plot``) from build/gds/tia_core.gds.

.. figure:: tia_bias_layout.png
   :width: 600px

   tia_bias as drawn by layout/tia_bias.tcl, plotted the same way.

.. figure:: tia_follower_layout.png
   :width: 300px

   tia_follower as drawn by layout/tia_follower.tcl, plotted the same way.

.. figure:: tia_gain_layout.png
   :width: 600px

   tia_gain as drawn by layout/tia_gain.tcl, plotted the same way.

.. figure:: tia_decap_layout.png
   :width: 600px

   tia_decap as drawn by layout/tia_decap.tcl, plotted the same way.

The figures of the drawn blocks come from the sign-off runs of their own
configurations (``make signoff``), with wiring capacitances summed from the
extracted netlists, and are listed below.

==================================  ============  ============  ============  ==============  =============
Figure                              tia_core      tia_bias      tia_follower  tia_gain        tia_decap
==================================  ============  ============  ============  ==============  =============
Outline (um)                        52.3 by 55.3  90.7 by 97.4  8.3 by 15.5   168.5 by 138.5  193.6 by 92.6
Area, signoff's figure (um2)        2888          8831          129           23334           17920
DRC errors                          0             0             0             0               0
LVS                                 match         match         match         match           match
Extracted wiring, whole block (fF)  279           1027          14.9          839             1081
==================================  ============  ============  ============  ==============  =============

The extracted wiring on the nets between blocks is listed below.

===========  ============  =====================
Net          Block         Extracted wiring (fF)
===========  ============  =====================
``in``       tia_core      36.5
``gate``     tia_core      40.9
``tia_out``  tia_core      38.2
``tia_out``  tia_follower  4.6
``fol_out``  tia_follower  5.8
``fol_out``  tia_gain      112.9
``out``      tia_gain      19.1
``vbp``      tia_bias      107.1
``vcas``     tia_bias      101.2
``vbf``      tia_bias      23.2
``vbg``      tia_bias      45.1
``vbg``      tia_gain      14.0
``iref``     tia_bias      14.4
``vbd``      tia_bias      13.2
===========  ============  =====================

Most of the wiring on ``vbp`` and ``vcas`` is the gate strap of each line's own
5 pF MOS capacitor. Of the 112.9 fF on ``fol_out`` in the gain stage, 88.9 fF
is counted between the two plates of the coupling MIMs, on top of the MIM
device itself (design note 9.8). Every main current path of the five blocks is
stated in its script with its worst-corner current, and ``make
current-paths`` holds the drawn widths and cuts in the GDS to the kit's DC
ratings at 90 C from its technology LEF. The 1.82 mA of the core is the
largest, and its most used section is at 59% of its rating. Local
interconnect has no rating in the LEF, so the short li1 runs inside the
generated devices are not checked.

9 Package
=========

9.1 Supply, ground and the sensor's return
------------------------------------------

In a pixel ASIC each supply reaches the chip through bond wires, and each
sensor's back plane returns on the board, so every detector capacitance sits
between its channel's ``in`` and the package ground. A millivolt of on-chip
vss against that ground puts 1.8 fC into every channel on 1.8 pF. The gain
stage is class A, so it takes its signal current (about 0.3 mA at the peak of
40 fC) from the supply. Its load therefore hangs from a local node ``vddg``,
fed from vdd through a 30 ohm metal1 resistor and held by 100 pF of MOS
capacitance to vss beside the stage. Each pulse's current closes in that loop,
and vdd sees it spread over 3 ns. The node droops by about 0.7% of a 40 fC
peak, which reaches ``out`` in the pulse's own direction, and sits 18 mV below
vdd at rest.

Each channel carries tia_decap, 100 pF of MOS capacitance behind a 5.6 ohm
metal1 resistor between vdd and vss. Two channels share one pair of bond
wires, so their two blocks make 200 pF behind 2.8 ohm, which damps the
resonance with 2 nH of wire loop to a Q near 1. Undamped, 200 pF rings with
the wires near 250 MHz.

9.2 Package bench
-----------------

benches/package.sp and benches/package_pair.sp model the package outside the
IP. One bond wire of 0.2 ohm and ``bond_inductance`` (1 nH by default) on each
of vdd and vss serves every two channels, the supply is decoupled by 100 nF
off the chip, and every sensor and detector capacitance returns to the package
ground outside the bond wires. The first deck runs one channel on codes 1 and
4 at 0.5 and 3.8 pF, and at 1.8 pF in the package and again on an ideal
supply. The second runs two channels on the shared wires with 40 fC on 1.8 pF
into one, at 1 nH and at 3 nH. Their rows, which are the project's own, are
listed below with the figures of the sign-off run (``make signoff``, every
block extracted).

================================================  ====  ==============  =====  ==
Figure                                            tt    ss_cold ff_hot  Limit
================================================  ====  ==============  =====  ==
Overshoot, 0.5 and 3.8 pF, codes 1 and 4 (%)      4.09  2.89            5.53   15
Peak change, 0.5 to 3.8 pF, 10 fC (%)             18.2  16.7            20.8   30
10 fC peak on 1.8 pF against an ideal supply (%)  0.39  0.43            0.39   3
Crosstalk, 40 fC on 1.8 pF, 1 nH (%)              0.63  0.61            0.66   1
Crosstalk, 3 nH (%)                               1.01  0.95            1.10
Change of the vdd wire's current, 40 fC (uA)      89.9  95.4            90.0
Change of the vss wire's current, 40 fC (uA)      90.7  96.1            91.0
================================================  ====  ==============  =====  ==

The same channel with its gain stage on vdd and no decoupling (design note
9.1) read 3.1 to 3.5% against the ideal supply, 3.8 to 5.3% of crosstalk at
1 nH and 21 to 30% at 3 nH, with 300 to 340 uA of change in each wire. The
planted fault gain_load_on_vdd, the load fed from vdd again in schematic and
layout, reads 2.29 to 2.83% of crosstalk in the same sign-off run and is
caught by the crosstalk row.

9.3 Crosstalk against the bond wire
-----------------------------------

With the stage's current closed locally, what remains is the sensor's own
current, which leaves through the input device and the vss bond wire, and the
coupling enters the neighbour at ``in`` through its detector capacitance from
the on-chip ground. It therefore grows with the inductance of the vss wire.

.. include:: package_crosstalk.rst

Keep the vss bond wire short, or double it, and return the sensor's back plane
to the package ground next to the chip's vss pad. A row of 1% holds at 1 nH
only.

10 Leading-edge discriminator
=============================

10.1 Function
-------------

tia_disc (cells/tia_disc.spice) turns ``out`` into a CMOS pulse ``hit``. The
leading edge of ``hit`` carries the time of arrival, and its width is the time
over threshold (ToT), from which a later TDC corrects the walk. The channel
level tia_channel_le (cells/tia_channel_le.spice) is the channel's open level
with tia_disc in place of the modelled 100 fF, so both levels share one
netlist. The rows of sections 4 to 9 stay on tia_channel and its 100 fF,
which is more than the 30 fF that the discriminator presents (section 10.4),
so those rows are conservative.

::

      out --+-- pre pair 24/0.15 (80 uA, 10 k) --+-- pre_n, pre_p --[ 2nd stage, 15 k ]--[ to one side ]--[ inverters on vddd ]-- hit
            |                 ina                |                                                               |
            |                  ^                 +--( 200 k averaging with the replica )--[ loop pair ]--+       |
            |                  |                                                                          |       |
            |      vl --[ Rth 2.5 k ]-- ina --[ (code + 1) x 1 uA ]                                       |       |
            |       ^                                                                                    |       |
            |       +-----------[ pfet source, Miller integrator 2.9 pF ]<--------------------------------+       |
            |                                                                                                    |
            |      replica pair 40/5 across Rth: threshold x gain, compared by the loop                         |
            |                                                                                                    |
            +-- hysteresis: 1 uA steered from pre_p to pre_n while hit is high <---------------------------------+

The preamplifier compares ``out`` with its second input ``ina``. A slow loop
(a long pair in weak inversion and a Miller integrator of 2.9 pF, with a time
constant of 0.92 to 1.16 us at the three corners for tia_disc alone)
holds the preamplifier's differential output equal to that of a static replica
pair whose gates sit across the threshold resistor, so ``ina`` follows the
baseline of ``out`` and the preamplifier's own offset together, and stays one
threshold below it. The threshold is (code + 1) units of 1 uA, mirrored from
``vbd``, through one res_high_po unit of the feedback legs (w = 1.41 um,
l = 9.65 um) between the loop's driven node ``vl`` and ``ina``. The loop
supplies that current, so it never flows through a large resistance. The
charge gain scales with Rf and the threshold with its resistor, both
res_high_po. A 1 uA unit steered between the preamplifier's loads while
``hit`` is high gives 2.2 to 2.5 mV of hysteresis at ``out`` (section 7.5).
The output stage runs on vddd, with about 1 pF of MOS decoupling to vss
beside it.

The start-up row of section 4 holds ``out`` on tia_channel. On
tia_channel_le, ``hit`` can be high for microseconds after power-up, or after
the supply or the reference returns, while the offset loop settles. At ss_cold
with a 1 us ramp it is still not quiet 5 us after the ramp, so hits are valid
only once the loop has settled.

The pins of tia_disc are listed below.

=================  =========  ================================================================
Pin                Direction  Function
=================  =========  ================================================================
out                input      the gain stage's output, a negative-going pulse
hit                output     high while out is more than the threshold below its baseline, vddd levels
t0, t1, t2, t3     input      static threshold bits at CMOS levels, code = t3 t2 t1 t0
vbd                input      20 uA bias from tia_bias, sunk into the discriminator's diode
vdd                supply     analog supply, 1.7 to 1.9 V
vddd               supply     output stage supply, 1.7 to 1.9 V
vss                supply     ground, shared with the channel
=================  =========  ================================================================

tia_channel_le has the pins of tia_channel and, in addition, ``hit``,
``t0`` to ``t3`` and ``vddd``. Its ``out`` is the discriminator's input, for
observation. In the benches ``hit`` drives a sky130_fd_sc_hd__inv_2 and
20 fF of route.

10.2 Characteristics
--------------------

The discriminator's rows are the project's own, in signoff/caspar_tia.toml, at
threshold code 4 and gain code 1. The table below is generated by
doc/disc_tables.py (``make plots``) from the recorded run of the
discriminator's benches and the model (``make disc-runs``). In that run
tia_disc is its schematic and every other block is extracted from its layout.

.. include:: disc_rows.rst

The wrong hit counts hold on 1.8 pF with vddd equal to vdd. The jitter
estimate refers the band-limited noise of the preamplifier's output to ``out``
by the preamplifier's gain at 50 MHz, but divides it by the unfiltered slope
of ``out``, so it reads low. With noise and slope taken at one node, the
stretch goal of 20 ps is missed at ff_hot.

10.3 Threshold codes
--------------------

The threshold below was measured on a slow ramp of input current (about
0.3 mV/ns at ``out``) as the fall of ``out`` below its baseline when ``hit``
rises, and converted to charge with the charge gain of a 10 fC pulse in the
same run. Because of the comparator's delay, the ramp reads about 0.6 mV
above a ramp three times slower (tia_disc alone at tt, hand deck). The table is generated by
doc/disc_tables.py from ``make threshold-codes``.

.. include:: threshold_codes.rst

The fC columns hold for the slow ramp. A sensor pulse needs more charge to give
a hit. At code 4 a 3 fC pulse gives no hit on 3.8 pF at 1.7 V and 85 C, nor
on 1.8 pF at ff and 85 C with vdd at 1.9 V and vddd at 1.7 V.

Code 4 lies within 0.5 mV of its nominal 12.5 mV at the three corners. The
step is about 2.0 mV a code rather than 2.5 mV, so code 15 reads 32 to 35 mV.
The replica's load was set for code 4, and in runs of tia_disc alone the
replica's gain is about 4.5 against the preamplifier's 5.5 at tt, which sets
the step. Code 0 reads about 2 mV above its nominal 2.5 mV, from the
comparator's delay on the ramp and the second stage's residual offset.

The threshold against temperature at typical process (-30 and 85 C) and at
the crossing corners is recorded in doc/crossings.rst (``make crossings``).

10.4 Hit timing and ToT
-----------------------

The leading edge of ``hit`` is given below from the start of the sensor pulse,
with its ToT, on 1.8 pF at code 4, from the disc_hits bench of the same run
as section 10.2. The walk of the leading edge from 3 to 40 fC is given in the
last line in ns.

.. include:: hit_timing.rst

The ToT rises from 20 to 40 fC by 5 to 8% at the sign-off corners. At ss,
-30 C and 1.7 V it rises by 3.9%, and by 1.2% with low passives
(doc/crossings.rst), because the gain stage's swing limits the 40 fC pulse,
so a ToT correction there resolves charges above 20 fC poorly.

10.5 Noise hits
---------------

The noise-hit rate below is Rice's estimate, nu0 exp(-Vth^2 / 2 sigma^2),
with sigma and nu0 taken from the ``.noise`` spectrum at the preamplifier's
output (1 MHz to 5 GHz), referred to ``out`` by the preamplifier's gain at
50 MHz and to charge by the run's own charge gain. It is an estimate, not a
count of hits.

.. include:: noise_hits.rst

10.6 Application note: ToT correction of the walk
-------------------------------------------------

The leading edge walks by about 0.7 ns from 3 to 40 fC at tt (section 10.4).
A TDC that records both edges of ``hit`` can remove most of it, because the
ToT rises with charge at every corner. The behavioural model fits the
correction, the leading-edge time against ToT, on one seeded Landau set and
judges it on another (section 7.5). Applied to the transistor hits at 3, 10,
20 and 40 fC it leaves 2.3 to 10.9 ps. A Landau set with its most probable
value at 10 fC holds no charge below about 8 fC, so a correction fitted on
data alone must be calibrated down to the lowest charge of interest, or take
its shape from a charge scan as the model's does. Fit the correction per
corner and per threshold code, and do not extrapolate it beyond the ToT range
of the fit: above about 40 fC the gain stage limits the swing and the ToT rises
slowly (2.9 ns at 40 fC and 3.1 ns at 200 fC at tt in the package bench).
