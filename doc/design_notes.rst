.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

==========================
Caspar-TIA design notes
==========================

1 Scope
=======

Each note records one failure met while the channel was designed, with its
cause and the fix. A figure names the run that gave it. "Scratch run" means a
block or channel deck run by hand on the schematics at one corner, outside the
sign-off configuration. "Bench run" means ``signoff sim
signoff/caspar_tia.toml BENCH --corner CORNER`` on the schematics, which runs
one bench of the configuration as sign-off would. "Sign-off run" means
``signoff run signoff/caspar_tia.toml`` on the schematics of all four blocks,
unless the note says that the core is extracted.

2 Core
======

2.1 Phase margin lost at 0.5 pF
-------------------------------

The first stability bench read 28 degrees at 0.5 pF on code 1, 20 degrees on
code 7 and 407 degrees on code 4 at tt, against a closed-loop pulse with only
2.3% overshoot on 0.5 pF (scratch runs). The cause was the bench. Its voltage
and current injection copies shared one set of gain-bit nodes, each driven
through 1 kohm, so the gate capacitance of the enabled switch carried the 1 V
probe signal from one copy into the other, and the two injections were no
longer independent. With separate bit sources for each copy the same core read
72, 100 and 60 degrees, and a single-copy run with two AC analyses agreed within
0.01 degree. The stability deck now gives each copy its own gain bits.

The 407 degrees also showed a fault in the measurement. The phase was unwrapped
from 10 kHz, and on the 30 kohm leg the feedforward through Cf and the leg's
distributed capacitance turns it by a whole cycle below the unity crossing.
measure.py now takes the principal value of the phase at each crossing, reports
the smallest margin of all crossings, and fails a loop gain that is not
positive at the lowest frequency.

2.2 Low mid-band gain at ff_hot
-------------------------------

With the stability bench mended, the first core missed at ff, 85 C with low
resistors: 34% peak change and 5.75 mV/fC charge gain (scratch runs with ideal
bias sources). The mid-band gain A0 was 31 to 33 against the planned 60 to 100,
because a 0.15 um cascode at 0.25 V below it gave only about 2 kohm of output
resistance, and the output node carried about 267 fF. The cascode was changed to
100/0.3, which raised its output resistance from 6.7 to 16 kohm and took about
60 fF off ``tia_out``, and the load to 45 fingers of 3.5/0.5, which took about
25 fF more. The output capacitance is near 192 fF. The first-cut sign-off run
gave 6.51 mV/fC and 28.6% at ff_hot. A0 at ff was still about 54, below the
planned 60, which section 2.4 takes up.

2.3 Switch resistance at ss and 1.7 V
-------------------------------------

The 40/0.15 switch of the 5 kohm leg was near 60 ohm at tt but about 0.32 kohm
at ss_cold (scratch operating point), because its gate is only 0.9 V above
``in``. The plan asked for 2% of 5 kohm there. The switch is now 180 um in 36
fingers, which gives 94 ohm at ss_cold. The 15 and 30 kohm switches were
widened in the same ratio in one scratch run (60 and 32 um), and the charge gain
at ff_hot fell from 6.85 to 6.50 mV/fC, because a disabled switch's drain and
source capacitance reaches ``tia_out`` through the long leg and acts like a
larger Cf. They were kept at 15 and 8 um. At ss_cold their gate sits 0.90 V
above ``in`` against a threshold of 0.90 to 0.91 V, so they are 1.06 and
2.11 kohm there, 7.0% of their legs (scratch operating point on code 7, the
schematic). An earlier version of this note gave 5.5%. Those legs are not the
timing setting.

2.4 Peak change without room for the layout
-------------------------------------------

The first cut gave 28.6% peak change at ff_hot, and a scratch run with 60 fF
more on ``tia_out`` (the order of what the drawn core adds) gave 30.7%. The
schematic was to be closed at 25% or less before drawing. The table below
gives the attempts, all bench runs of pulse, cdet_sweep and stability at
ff_hot without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Change
     - Peak change (%)
     - Charge gain (mV/fC)
     - Worst phase margin (deg)
   * - First cut (M1 400/0.15, Cf 50 fF)
     - 28.6
     - 6.51
     - 59.5
   * - M1 500, 600 and 700 um at L = 0.15 um
     - 28.2, 27.9, 27.6
     - 6.44, 6.36, 6.28
     - 59.6 to 60.2
   * - Cf 43, 57 and 67 fF at L = 0.15 um
     - 29.9, 27.4, 26.3
     - 6.79, 6.24, 5.99
     - 55.2, 63.7, 67.2
   * - M1 at L = 0.18 and 0.22 um, Cf 50 fF
     - 20.7, 21.6
     - 7.20, 7.11
     - 54.8, 54.5
   * - M1 at L = 0.18 um, Cf 57 fF, 5 kohm switch 180 um
     - 19.1
     - 6.63
     - 62.6

A wider M1 adds gate capacitance as fast as it adds gm, and a larger Cf trades
charge gain for peak change one for one. The cause was A0. At L = 0.15 um and
0.26 V of drain-source voltage, M1 had a gm/gds near 7, so the cascode's output
resistance was only about 7 kohm and A0 = gm1 (r_out || Rf) about 54 at ff_hot.
At L = 0.18 um gm/gds is 18 to 27, the cascode gives 18 to 35 kohm, and A0 is
68 at ff_hot, 86 at tt and 106 at ss_cold (scratch operating points). The
longer channel also raised gm1 at the same current, to 27.6, 31.0 and 36.6 mS.
A0 at ss_cold is a little above the planned 100, and the phase margin there is
67.8 degrees or more, so the damping term that a high A0 removes is not missed.

L = 0.18 um is the edge between two model bins of nfet_01v8 (section 4.2), so
M1's length was swept across it in bench runs at ff_hot with the gain stage of
section 4. The peak change was 22.3, 20.5, 20.1, 19.8, 19.9 and 20.4% at 0.16,
0.17, 0.175, 0.18, 0.19 and 0.20 um, and the charge gain 7.41 to 7.64 mV/fC.
The figures move smoothly through the edge, so the gain of the longer device is
not an artefact of the bin.

With 60 fF more on ``tia_out`` (cw_tia raised by hand) the chosen core gives
21.2% and a worst phase margin of 57.3 degrees in bench runs at ff_hot, which
is the room left for the layout.

2.5 Stability bench blind to the channel's wire loads
-----------------------------------------------------

The stability deck held its own copy of the blocks and wire loads, so a scratch
run with 60 fF more on ``tia_out`` in tia_channel moved the peak change and the
overshoot while the phase margin stayed at exactly 59.48 degrees. The blocks and
wire loads now live once, in ``tia_channel_open``, with ``in`` and ``gate`` as
separate ports. tia_channel joins them and the stability deck instantiates the
open level. The same change (cw_tia from 10 to 70 fF, first-cut core, bench run of
stability at ff_hot) now moves the worst phase margin from 59.48 to 53.54
degrees.

2.6 Unstable loop read as stable
--------------------------------

measure.py took the phase margin as 180 degrees plus the phase folded into
[-180, 180), so every negative margin came out above 180 degrees. A loop gain
with A0 = 200, one pole at 10 MHz and two at 300 MHz read 331.9 degrees. The
margin is now the principal value of (phase + 180 degrees) in (-180, 180], and
the same loop reads -28.3 degrees. Tests cover a negative margin and one near
180 degrees.

3 Bias
======

3.1 Bias lines followed the signal
----------------------------------

Without decoupling, ``vcas`` and ``vbp`` followed the pulse through the gate
capacitance of M2 and M3, and a 10 fC pulse gave 32.5 mV at ``tia_out`` against
49.7 mV with ideal bias sources (scratch run at tt). A MOS capacitor of about
5 pF now holds each line, ``vcas`` to vss and ``vbp`` to vdd, and the pulse came
back to 48.4 mV.

3.2 Headroom of the pfet mirror and the load diode
--------------------------------------------------

A pfet_01v8 needs about 1.0 V of Vsg on this kit, so a standard-Vt cascode did
not fit at ss and 1.7 V, and an all-lvt stack kept only 33 mV of margin at
ff_hot. The mirror devices are standard-Vt with lvt cascodes. ``vbp`` falls to
0.24 V at ss_cold, which leaves no room for a cascoded sink on the diode, so
the sink enters at the diode drain and an lvt level shift holds that drain near
``tia_out``. The level shift is saturated at tt and ss_cold, but at ff_hot it
runs in triode (Vsd 0.13 V against a Vdsat of 0.46 V, scratch operating point
on the schematic), where it still works as a level shift. The core current
holds between 1.79 and 1.81 mA over tt at 1.7 and 1.9 V, ss_cold and ff_hot
(scratch operating points).

4 Gain stage
============

4.1 Gain and linearity of the first stage
-----------------------------------------

The first stage was an 80/0.15 device in 4 um fingers at 0.6 mA with RS of
400 ohm and RL of 1.2 kohm. Its small-signal gain was 1.94 against the planned
2.2, because the device's gm/gds of about 21 cost about 13%. The sign-off run
gave 5.24% linearity at ss_cold, where the 40 fC peak fell short of the line.
At that peak the device had 0.17 V of drain-source voltage against a vdsat of
0.09 V, because RL and RS together dropped 1.05 V at 1.7 V with high resistors.
With the core of section 2.4 the same stage gives 3.56% there (table below).

A longer device alone does not solve it. The same 80 um device at 0.18 um gave
7% more gain but 4.3% at ss_cold, and once the resistor drop was cut to clear
the knee, ff_hot expanded to between 3 and 3.7% (scratch runs). At 7.5 uA/um
the device sits near moderate inversion, where gm rises quickly with current,
and ff_hot with low resistors has the smallest drop across RL, so the current
swings furthest there.

The stage now takes its gain from the split of the resistors and runs the
device in strong inversion. The device is 32/0.16 in 20 fingers of 1.6 um at
0.6 mA (vdsat near 0.1 V). RS is two 520 ohm units in parallel (260 ohm) and
RL two of the same units in series (1.04 kohm). Both drop 0.87 V at ss_cold,
which leaves 0.37 V of drain-source voltage at the 40 fC peak against a vdsat
of 0.12 V. The smaller device also cuts the Miller load on the coupling
capacitor, which now passes 97% of the follower output instead of 95%. The
replica in tia_bias is two fingers of the device at 60 uA over five units
(2.6 kohm). With a single 1.6 um finger the replica's Vt offset moved the stage
current enough to spread the ss_cold linearity of ten mismatch samples from
0.7 to 3.5%. With two fingers the spread is 0.8 to 2.6%.

The figures below come from bench runs on the schematics, with the core of
section 2.4, before and after the change. The stage gain
is out over gate at 10 MHz from a scratch AC run of the channel.

=====================================================  ============  ============  ============
Figure (before / after)                                tt            ss_cold       ff_hot
=====================================================  ============  ============  ============
Stage gain at 10 MHz                                   2.05 / 2.20   2.15 / 2.32   1.93 / 2.10
Linearity, 3 to 40 fC (%)                              1.24 / 0.50   3.56 / 1.63   1.98 / 2.13
Charge gain (mV/fC)                                    7.45 / 8.43   8.09 / 9.21   6.63 / 7.65
Charge gain, lowest of 10 mismatch samples (mV/fC)     7.35 / 8.34   7.98 / 9.12   6.54 / 7.57
10-90% rise on 3.8 pF (ns)                             0.66 / 0.64   0.68 / 0.66   0.64 / 0.63
Overshoot, worst of the four cases (%)                 3.61 / 3.69   2.45 / 2.52   4.87 / 4.93
Peak change, 0.5 to 3.8 pF (%)                         16.6 / 17.4   15.2 / 15.9   19.1 / 20.0
Jitter estimate (ps)                                   12.8 / 13.0   10.6 / 10.7   15.4 / 15.6
Pulse train repeat error (%)                           1.24 / 1.27   1.12 / 1.14   1.41 / 1.46
Start-up settling (us)                                 2.37 / 2.25   3.37 / 3.22   1.04 / 1.09
=====================================================  ============  ============  ============

The supply power at tt rose from 4.98 to 5.05 mW, of which 30 uA is the
replica's second finger. The faster stage passes more of the 0.5 pF peak than
of the 3.8 pF one, so the peak change at ff_hot rose by 0.9 points.

The crossings were run with the same benches, as bench runs of a configuration
that adds the crossing corners. Linearity and charge gain after
the change are listed below, with the figures before it in parentheses.

=======================================  ==============  ==============  ==============
Crossing                                 Linearity (%)   Gain (mV/fC)    Lowest sample
=======================================  ==============  ==============  ==============
ss, -30 C, 1.7 V, res and cap nominal    0.33 (1.75)     8.91 (7.99)     8.82 (7.87)
ss, -30 C, 1.7 V, res and cap low        0.96 (0.53)     8.27 (7.59)     8.17 (7.48)
ff, 85 C, 1.7 V, res and cap nominal     0.25 (3.98)     7.90 (6.51)     7.82 (6.42)
ff, 85 C, 1.7 V, res and cap low         1.61 (2.75)     7.33 (6.26)     7.26 (6.18)
ff, 85 C, 1.9 V, res and cap high        0.18 (4.03)     8.52 (6.93)     8.44 (6.84)
=======================================  ==============  ==============  ==============

4.2 Model bin edge at 0.18 um
-----------------------------

At L = 0.18 um the ff corner of nfet_01v8 in 2 um fingers drops gm/gds from 25
just below the bin edge to 17 at it, while tt stays continuous. A stage with
0.18 um fingers read 0.12% linearity at ff_hot, but 2.0% at 0.185 um and 3.1%
at 0.19 um (scratch runs), so the low figure came from the model. The stage
uses 0.16 um, inside the 0.15 to 0.18 um bin, where its ff_hot linearity moves
by about 0.15% for 0.005 um of length.

5 Follower
==========

5.1 Follower output above its input
-----------------------------------

The plan placed ``fol_out`` 0.3 to 0.5 V above ground. The native 20/0.5 device
at 0.2 mA has a Vgs near -0.02 V, so ``fol_out`` sits at 0.76 V with
``tia_out`` at 0.74 V (scratch operating point at tt). The sink has more
headroom than planned, and the gain stage is AC-coupled, so nothing was changed.

6 Overload and gain-code change
===============================

Both runs are outside CI, on crossings/caspar_tia_crossings.toml with every
block extracted from its layout, at tt, ss_cold and ff_hot on the 5 kohm
setting unless stated.

6.1 Recovery from 200 fC
------------------------

``make overload`` puts 200 fC on 1.8 pF and takes the time from the pulse until
``out`` stays within 1% of a 10 fC peak of its baseline. The results are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 10 fC peak (mV)
     - 200 fC peak (mV)
     - Overshoot after it (mV)
     - Recovery (us)
   * - tt
     - 79.4
     - 738
     - 34.0
     - 0.73
   * - ss_cold
     - 87.1
     - 626
     - 18.3
     - 0.82
   * - ff_hot
     - 72.0
     - 848
     - 61.6
     - 0.63

The 200 fC peak is far from twenty times the 10 fC peak because the TIA and the
gain stage leave their linear range. The tail is set by the 400 ns coupling
network of the gain stage, so a hit within about 0.85 us of an overload reads
low or high by more than 1% of a 10 fC peak.

6.2 Settling after a change of gain code
----------------------------------------

``make code-change`` drives the bits through 1 kohm with 2 ns edges, in the
order 1, 7, 4, 7, 2, 7 and 1, 4 us apart, so that one bit stays set through
every edge. The settling time is taken to within 1 mV of the new baseline.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - 7 to 4 (us)
     - 7 to 2 (us)
     - 4 to 7 (us)
     - 2 to 7 (us)
     - 1 to 7, 7 to 1 (us)
   * - tt
     - 1.31
     - 1.00
     - 0.57
     - 0.53
     - under 0.01
   * - ss_cold
     - 1.44
     - 1.05
     - 0.56
     - 0.51
     - under 0.01
   * - ff_hot
     - 1.12
     - 0.88
     - 0.53
     - 0.51
     - under 0.01

A change that turns the 5 kohm leg off or on moves ``out`` by 0.57 to 0.86 V,
because the switch charge lands on ``in`` while the loop runs on the 15 or
30 kohm leg. The 180 um switch of section 2.3 puts more charge there than the
first 40 um switch did. With the 40 um switch the largest settling time at tt
was 0.69 us and the largest excursion 0.52 V (same run with that switch), and
with the 180 um switch it is 1.31 us. The bits are static in use, so a channel
must be left 1.5 us after a change of code before its hits are used. Changes
that keep the 5 kohm leg on (1 to 7 and 7 to 1) settle within 10 ns.

7 Layout
========

7.1 Wiring capacitance at tia_out
---------------------------------

The first drawn core put 56 fF of wiring on ``tia_out`` (C-only extraction with
``signoff extract``), against the 10 fF or so that the plan leaves above the
devices. The drain stripes of M2 and M3 now reach 0.32 um straps on short
metal1 stubs, which brought the extraction to 36.5 fF. Of that, about 12.5 fF lies on M3's own drain
stripes inside the kit generator's device, 7 fF on M2, 3.5 fF on the M3 strap,
3 fF on the rest of the routing, and 3.1 fF couples the top plate of Cf to its
bottom plate at ``in``, which acts as a slightly larger Cf. In bench runs at
ff_hot the extracted core gives 7.32 mV/fC and 21.2% peak change, against 7.64
mV/fC and 19.8% on the schematic, which is inside the margin kept in section
2.4. The extraction holds no resistance, so the local-interconnect resistance
of the short stubs is not in any run.


7.2 Current paths of the core
-----------------------------

The first drawn core carried its 1.8 mA through paths that capacitance-only
extraction cannot see. The input device's 1.2 um metal2 source strap reached
metal1 through only the two via1 cuts on its end stripes, about 0.9 mA a cut
against the kit's 0.29 mA at 90 C, and the 0.32 um ``tia_out`` link carried
5.6 mA/um against 2.8 mA/um. Each end of the source strap now widens into a
block over a 2 by 13 via1 array (26 cuts, either end rated for the whole
current), the guard ring meets the vss rails over its full height, and the
rails are 1.5 um wide. ``drain1`` and ``tia_out`` run on 0.8 um straps with two
cuts a stripe and 1.2 um links, and the vdd feed and strap are 1.2 um. Every
main path is stated in layout/tia_core.tcl with its worst-corner current (1.82
mA at ff_hot, quiescent bench), and ``make current-paths`` holds it to the
kit's ratings. The most used section is the 0.32 um outer part of the M3 drain
strap at 59% of its rating. The repairs added 1.7 fF on ``tia_out``, and the
channel's bench figures moved by at most 0.1 point of peak change and 0.2
degree of phase margin at ff_hot.

7.3 Gate resistance of the input device
---------------------------------------

Below a gate length of 0.26 um the kit's generator contacts the gates of a
multi-finger device at alternate ends, because its 0.33 um square poly pads do
not fit side by side on the finger pitch. M1 (0.18 um) was therefore contacted
at one end only. It is now drawn without the generator's gate contacts, and the
script draws a full row of 0.27 by 0.33 um poly pads at each end, which leaves
exactly the 0.21 um poly spacing on the 0.48 um pitch. By hand from the kit's
sheet and contact resistances (poly 48.2 ohm/sq, licon on poly 152 ohm, mcon
9.3 ohm), a 5/0.18 finger is 1339 ohm end to end. Contacted at one end it
presented about 607 ohm (636 ohm with its stub to the pad), 7.6 ohm for 80
fingers in parallel. Contacted at both ends it presents about 192 ohm (219 ohm
with the stubs), 2.4 ohm (2.7 ohm) for the device. The metal1 gate straps,
fed from the right-hand frame, add about 1.3 ohm. Extraction with capacitance
alone sees none of this resistance, so no run holds it.

7.4 Metal over the resistor row
-------------------------------

The feedback legs crossed the row on metal2 drops over units 7, 10 and 20, one
unit of each leg and on one side only, while the units themselves are placed
in common centroid. Each leg's drop now runs in the gap beside its outer unit,
with a spur of the same net in the mirrored gap, so the pairs sit symmetric
about the centre and no metal lies over any unit body.

7.5 tia_out shorted to vdd by a wider link
------------------------------------------

The first widened ``tia_out`` link was drawn with the wire procedure, which
extends a wire by half its width past each end point. The 1.2 um link then
reached 0.6 um past the centre line of the M3 drain strap and onto the vdd
strap 0.55 um above it, and LVS reported ``tia_out`` and vdd shorted. Both
links (``drain1`` and ``tia_out``) are now rectangles that stop at the straps'
centre lines.

7.6 Drawing the bias
--------------------

The bias is drawn by layout/tia_bias.tcl in interdigitated rows. The pfet
mirror sources and their lvt cascodes stand in columns in the order dummy,
gain, follower, master, cascode bias, gain, gain, dummy, and the nfet units on
``vbn`` in the order dummy, load, reference, sink, load, dummy. These failures
were met on the way.

* Identical mirror units share one generated cell, and each was generated at
  the origin, so Magic refused the second copy on top of the first. Each unit
  is moved aside as soon as it is generated.
* The ``iref`` label sat 0.05 um beyond the end of its metal3 and attached to
  the vdd rail's metal1 below, so LVS shorted ``iref`` to vdd. Every pin now
  ends exactly on the block's edge over its own metal.
* The gain stage's three units and the load sink's two units each had a middle
  net of their own, 23 nets against 20 in the schematic. Metal2 bars now join
  them into ``gain_mid`` and ``load_mid``.
* The via1 pads of ``drain1_copy`` sat beside the gate pad of the short
  triode device and broke metal1 spacing (0.06 um). They moved to the
  stripe's centre.
* The generator's ring-side metal1 stops 0.025 um short of the ring line, which
  leaves a gap where units share a ring line. The script fills these sides
  across each row.
* A stated current section on the vdd strap also crossed a ring bar, and the
  current-path check refused it as ending inside metal. It was moved between
  the bars.

The units of the gain stage's bias pair and of the load sink are drawn apart
in their rows, so each has outer stripes of its own. The schematic's source
areas of the first and drain areas of the second were raised to the drawn
figures. No width or length changed.

7.7 Drawing the follower
------------------------

The follower stands above its sink in layout/tia_follower.tcl, both gates
contacted at both ends. Three failures were met.

* Both bodies first extracted on an untied substrate. The generator draws
  metal1 only on the left and right sides of its guard ring, and the vss rail
  over the ring's bottom side stopped 0.025 um short of that metal1. Metal1
  drops from the rail now reach both sides of the sink's ring, and the
  follower's ring steps out to the sink's in metal1.
* The native device's guard ring is its wider thick-oxide tap, whose centre
  line lies 0.325 um inside the cell box, not 0.265 um as for the 1.8 V
  devices. The script places it with its own inset.
* A via array in a box exactly one cut wide was refused, because the width
  came out 1e-5 um short in floating point. layout/draw.tcl now allows for
  that rounding.


8 Behavioural model
===================

The model's figures below come from the model bench (``benches/model.py``) in
bench runs at the named corner, or from the sign-off run where the note says
so, which has tia_bias, tia_core and tia_follower extracted and tia_gain as a
schematic. Its final figures are in section 7 of doc/datasheet.rst.

8.1 Coupling term lost in the stage fit
---------------------------------------

The first fit of the gain stage stopped the bench at tt with a coupling time
constant that was not positive. The fit solves 1/H against the terms 1, s and
1/s, which differ by about seventeen decades over 1 MHz to 1 GHz, and the
least-squares solver dropped the 1/s term as rounding noise (it returned
-2e-29 for a coefficient near 1e6). Every fit now scales its columns to unit
norm before the solve. The gain stage then fits a gain of 2.15, a pole at
1.26 GHz and a coupling time constant of 0.42 us at tt.

8.2 Follower beyond one pole
----------------------------

With the stage fits taken to 2 GHz, the follower missed its one-pole form by
6.9% of its gain at tt and the bench stopped. Its gain falls from 0.863 at
1 MHz to 0.80 at 1 GHz with only 12.6 degrees of phase, which no single pole
follows. The stage fits now end at 1 GHz, above the loop's pole pair (330 to
600 MHz), where the follower misses its form by 3.9 to 4.5% and the gain stage
by 2.1 to 2.6% at the three corners in the sign-off run with three blocks
drawn. The follower's margin to the 5% bound is thin, so a change of the
follower or its load should be checked against it first. The peak agreement
stays within 1.01%.

8.3 Noise corner of the source
------------------------------

The first noise source took the median frequency of the output's ``.noise``
power between 1 MHz and 5 GHz as its one-pole corner. Over that band a
one-pole spectrum with a 500 MHz corner has its median at 453 MHz, so the
corner came out about 10% low (test on a synthetic spectrum). The corner is
now the one whose band-limited one-pole spectrum has the measured median, which
moved it from 514 to 576 MHz at tt. The source's RMS is set so that its power
in the band equals the output's, which is the jitter bench's noise (1.50 mV at
tt in the sign-off run).

8.4 Planted faults of the model
-------------------------------

The first fault planted for the model drew the gain stage's load with three
units instead of two. It put the model's sweep at 11.2% at tt and 29.2% at
ss_cold, but at ff_hot the gain stage missed its one-pole form by 5.5% and the
bench stopped. signoff counts a row that a corner cannot measure as an error,
not as a caught fault. A gain device of twice its width stopped the bench the
same way at every corner (5.7 to 6.8%).

The second drew the gain stage's bias replica source with twelve fingers
instead of six. Run again with the model decks at the corner's own supply
(note 8.7) and with the curvature fit held to its 5% misfit bound, the stage
compresses near the edge of triode and no quadratic follows it: the bench
stopped at tt and ss_cold with misfits of 6.7 and 19.3%, and read 17.8% at
ff_hot (bench run of the patched copy with the bias as a schematic and the
first repaired core). The transistor linearity row failed at every corner
(39.8, 35.2 and 12.6%). It could no longer be a fault of the model, and once
the bias was drawn its schematic patch reached nothing simulated. The drawn
bias row cannot hold six units of that leg without a wider floorplan, so the
fault was withdrawn.

The model's fault is now the gain stage's bias leg drawn with two units
instead of three, in schematic and layout. The gain device runs at about two
thirds of its current, where its square-law expansion over the swing is
larger, and every fit holds. In the sign-off run the model's sweep reads 5.55
to 9.20% at the three corners while the transistor linearity row misses only
at ff_hot (6.2% in a bench run of the patched copy), so linearity_sweep is the
row that it fails at every corner.

8.5 Nonlinearity against the transistors
----------------------------------------

The model holds the static curvatures of the follower and the gain stage from
their DC transfers. At the corners' own supplies the gain stage expands at tt
and ff_hot (+0.074 and +0.152 per volt) and compresses slightly at ss_cold
(-0.028 per volt), and the follower compresses slightly (-0.019 to -0.021 per
volt). Each quadratic meets its transfer within 0.73% over the swing. The
core's own compression during a fast pulse is not in the model, because under
feedback its DC transfer is nearly straight while its loop gain at the
pulse's frequencies is low. The model's full sweep reads 1.44, 1.43 and 3.39%
at tt, ss_cold and ff_hot, against 0.55, 1.69 and 2.26% on the transistors at
the four charges of the linearity row (sign-off run).

8.6 Parameter names in Icarus
-----------------------------

Icarus Verilog 13 matched no ``string`` variable in a ``case`` statement, so
the first parameter reader left every parameter unset without an error. The
names are now read into a byte vector, and the reader fails unless each of the
14 parameters is set exactly once.

8.7 Model decks at 1.8 V
------------------------

The model bench composed each deck with signoff's header first and the deck's
own ``.param vdd=1.8`` after it, and ngspice keeps the later value, so the
block runs of ss_cold and ff_hot ran at 1.8 V. The bench's 10 fC reference on
1.8 pF read 71.62 mV at ff_hot against 73.18 mV in the pulse bench, and the
gain stage's fitted curvature had the wrong sign at ss_cold. The header now
comes after every line of the deck's own, and a test holds every composed
model deck to that. In the sign-off run the references equal the pulse bench's
peaks within 0.001 mV at the three corners. The model's sweep at ss_cold moved
from 0.17 to 1.43% and its walk from 0.10 to 0.86 ps.

8.8 Timing of the model
-----------------------

The peak agreement did not hold the pole pair: twice the fitted b2 agreed
within 8% in peak while its 30% crossing moved by about 90 ps. The bench now
compares the 30% crossing time from the sensor's start and the 10-90% rise of
the model's pulses with the transistors' at 0.5, 1.8 and 3.8 pF. The model is
12.6 to 15.5 ps early at the crossing and its rise is 2.9 to 3.0% longer at
every corner and capacitance (sign-off run), against bounds of 20 ps and 5%.
The fitted tt parameters with twice their b2 miss the crossing by 86 ps
(model test).


9 Package
=========

9.1 The channel in its package as it stood
------------------------------------------

The package benches (benches/package.sp, benches/package_pair.sp) were first
run on the channel as signed off before its gain stage had a local supply,
with tia_bias, tia_core and tia_follower extracted and tia_gain as a schematic
(``signoff sim`` of both benches at tt, ss_cold and ff_hot, with no on-chip
decoupling). Each supply comes through 1 nH and 0.2 ohm, shared by two
channels, and the detector returns to the package ground. The figures are
given below.

==============================================  ========  ========  ========  =======
Figure                                          tt        ss_cold   ff_hot    Limit
==============================================  ========  ========  ========  =======
Overshoot, 0.5 and 3.8 pF, codes 1 and 4 (%)    2.32      1.36      3.66      15
Peak change, 0.5 to 3.8 pF (%)                  16.5      14.9      19.4      30
10 fC peak against an ideal supply (%)          3.31      3.13      3.50      3
Crosstalk, 40 fC, 1 nH (%)                      4.56      3.83      5.26      1
Crosstalk, 40 fC, 3 nH (%)                      25.6      20.8      30.1
Largest change of the vdd wire's current (uA)   321       308       337
Largest change of the vss wire's current (uA)   307       298       318
==============================================  ========  ========  ========  =======

The gain stage's class A signal current, about 0.3 mA at the peak of 40 fC,
flowed through both bond wires. The vss wire's drop moved the on-chip ground
against the package ground, to which every detector returns, so the pulse
came back in at ``in`` through the detector capacitance: in the channel's own
peak (3.3% high) and in the neighbour.

9.2 Local supply of the gain stage
----------------------------------

The gain stage's load now hangs from a local node, fed from vdd through a
resistor and held by a capacitor to vss beside the stage, so each pulse's
current closes in that loop and reaches the bond wires spread over the time
constant. Scratch runs of the pair bench at tt (all blocks as schematics, ideal
filter elements, 100 pF with 5.6 ohm of decoupling in each channel) gave the
figures below. The droop is the local node's largest dip during the 40 fC
pulse, as a share of that pulse's peak at ``out``, which it reaches one to one.

==============  =========  ===================  =============================
Filter          Droop (%)  Crosstalk, 1 nH (%)  Bond-wire current change (uA)
==============  =========  ===================  =============================
20 ohm, 100 pF  0.68       0.73                 115
40 ohm, 100 pF  0.81       0.52                 75
20 ohm, 200 pF  0.40       0.48                 71
40 ohm, 200 pF  0.45       0.40                 44
==============  =========  ===================  =============================

The droop was far below the charge-over-capacitance estimate, because the
stage's current pulse is shorter than 2 ns. 30 ohm and 100 pF (3 ns) were
chosen: the droop stays under 1% with a quarter of the area that 200 pF of
MOS capacitance needs, and the drop at rest is 18 mV. The capacitor is four
nfet_01v8 units of sixteen 20 x 10 um fingers (7.9 fF/um2 at a gate voltage
of 1.78 V, from an AC run of one unit). The resistor is a metal1 resistor
(section 9.7).

9.3 Damped decoupling
---------------------

With the filter in place, the same scratch runs at tt and ff_hot compared the
decoupling of each channel (tia_decap). Without it (1 fF) the crosstalk was
1.05 and 1.08%, with 100 pF behind 5.6 ohm 0.60 and 0.64%, and with 200 pF
behind 5.6 ohm 0.55 and 0.60%. The package overshoot stayed between 3.7 and
5.1% in all three. Two channels share one pair of bond wires, so 100 pF behind
5.6 ohm in each channel makes 200 pF behind 2.8 ohm on the pair, against a
characteristic impedance of 3.2 ohm for 2 nH of loop, a Q near 1.

9.4 Spread of the output baseline
---------------------------------

The baseline of ``out`` spread by 18.7, 21.4 and 16.8 mV (one sigma of ten
mismatch samples at tt, ss_cold and ff_hot, bench runs of the pulse bench on
the schematics) with the replica of two fingers at 60 uA in the bias. The
enlarged replica at the same current density was tried three times, all as
schematics at the same seeds:

==============================================  =========  =========  =========
Replica (current)                               tt (mV)    ss_cold    ff_hot
==============================================  =========  =========  =========
4 fingers, 120 uA, in the gain stage            18.8       21.5       16.8
6 fingers, 180 uA                               19.3       22.8       16.6
20 fingers, 600 uA (beyond the power budget)    17.9       21.4       15.1
==============================================  =========  =========  =========

The replica is not the main term. A scratch run with an ideal 600 uA source
into a 20-finger replica gave 8.0 mV at tt, and the same ideal source into the
old two-finger replica 16.2 mV. The quiet node readings of those runs put the
rest on ``vbg`` itself (8.9 mV of its own spread with the bias's mirror, 2.2
mV with the ideal source): the bias's 20 uA chain (the nfet reference and
sink, then the pfet master in weak inversion) spreads the gain leg's current
by about 3%, and the stage turns each percent into 6.5 mV at ``out``. The gain
device and the resistors leave about 8 mV with a perfect replica and current.
Mirror devices of four times the area in the bias (nfet reference and sink,
pfet master and gain leg) brought tt from 18.8 to 15.0 mV. No replica within
the power row reaches 10 mV. With every block drawn, the sign-off run reads
18.8, 21.4 and 16.9 mV. The four-finger replica at 120 uA is kept, and
baseline_spread stays open with its figure. The discriminator takes its
threshold from its own channel's baseline, so the spread reaches its
threshold only through the preamplifier's own offset.

9.5 Package decks
-----------------

The first package deck held the neighbour channel inside an ngspice ``.if``
block chosen by a parameter. With that block present ngspice evaluated the
kit's model parameters too early and stopped on undefined parameters (for
example crdlm2 of the MIM model), so the deck could not run. A neighbour that
was only cut from the supply by large resistors made each one-channel
transient about four times slower. The one-channel and two-channel cases are
therefore two decks that share the package's description.

9.6 Gain stage transfer in the model bench
------------------------------------------

The model bench moved the gain stage's gate for its DC transfer by a source in
series with the bias's ``vbg`` output. With the replica in the gain stage,
``vbg`` is fed with a current and that source no longer moves the gate. The
deck now reads the replica node at rest, closes a link from it to a forcing
source, and sweeps that source from the rest level up by 0.3 V.

9.7 Contact heads of a small poly resistor
------------------------------------------

The filter's 30 ohm and the decoupling's 5.6 ohm were first drawn as
res_generic_po (48.2 ohm/sq), whose model has no contact head. The kit's
generator contacts each end with one row of licon about 1.9 um beyond the
body, so on a 20 um wide resistor each head adds about 4.6 ohm of poly and
2.6 ohm of contacts (from Magic's own 48.2 ohm/sq and 152 ohm a contact), and
the drawn 5.6 ohm is about 20 ohm on silicon. Extraction with capacitance
alone and LVS both see only the body, so no run showed it. A scratch run of
the pair bench with 20 ohm in the schematic raised the crosstalk from 0.59 to
0.83% at tt and 0.88% at ff_hot. Both resistors are now metal1
(sky130_fd_pr__res_generic_m1, 0.124 ohm/sq, no head): 0.8 x 184 um for the
filter (30.0 ohm at tt from an operating point of the kit's model) and
2 x 88 um for the decoupling (5.56 ohm). Their temperature coefficient is
0.32%/K, so both move by about 18% at -30 and 85 C.

9.8 Extraction of the drawn gain stage and decoupling
------------------------------------------------------

The gain stage's extraction (``signoff extract``) carries 88.9 fF between
``fol_out`` and ``gate`` as wiring, on top of the two MIM devices. It matches
the overlap of metal4 over metal3 at 84 aF/um2 across the 950 um2 of the top
plates, which the capacitor plate between them screens, so the extraction
counts that area twice. It adds about 4% to the 2 pF coupling, in the
direction that passes more signal, and Cf of the core carries the same few
percent, in the direction that lowers the charge gain. It is left as
extracted. Magic also keeps the body of each metal1 resistor as a net of its
own, held to ground through 1e15 ohm, with 10 to 15 fF of wiring that the
resistor's ends therefore do not carry. Both are small against the block
totals (839 and 1081 fF).

10 Discriminator
================

The figures of this section come from hand decks of tia_disc alone (``out``
from a voltage source at the corner's baseline, vbd from an ideal 20 uA) and
from ``signoff sim`` runs of the discriminator benches, tia_disc as schematic
and the other blocks extracted.

10.1 A loop that cancelled its own threshold
--------------------------------------------

The plan put the threshold resistor between the loop's driven node and the
preamplifier's second input, and let the loop null the preamplifier's own
output. In steady state the loop then nulls the threshold as well, and the
comparator fires at the baseline. The loop now nulls the difference between
the preamplifier's output and that of a static replica pair whose gates sit
across the threshold resistor. The replica gives the threshold times the
preamplifier's gain, so the loop cancels the baseline and the fast pair's
offset and keeps the threshold. The replica is large (40/5 a side) because its
own offset stays. Its load (300 um of res_high_po) sets its gain to that of
the preamplifier within a few percent at each corner.

10.2 Sensing the loop's difference
----------------------------------

A first sense amplifier had four inputs on one tail, two for the
preamplifier and two for the replica. It sums currents only for a few tens
of millivolts, but at rest each pair holds the threshold times the gain,
60 mV at code 4 and 180 mV at code 15, and the loop settled with 2.5 to 4 mV
between the two differences. Each sense node now averages one preamplifier
output and the opposite replica output through 200 kohm, so one long pair in
weak inversion sees a difference near zero at every code. Its first mirror,
narrow pfet_01v8 at about 50 nA, needed 1.0 V of Vsg and left its pair
without drain voltage. The mirror is pfet_01v8_lvt, 4/16.

10.3 Threshold units
--------------------

Units of 0.5/8 mirrored from a 10/8 diode gave 0.77 uA instead of 1 uA,
because the narrow unit has a higher threshold voltage than the wide diode.
The diode is now twenty fingers of the unit's width, so the ratio holds at
1:20 and code 4 puts 12.50 mV across the unit resistor at tt.

10.4 Second stage
-----------------

The first second stage was a pair with diode and cross-coupled pfet loads and
a one-sided output mirror. Its diodes needed 1.0 to 1.2 V of Vsg, which left
its input pair in triode, and at rest the stage is fully switched by the
threshold times the preamplifier's gain, so every hit began by turning a
diode back on from near zero current. The hit came 1.2 to 1.9 ns after the
preamplifier's output crossed zero, and a 24 mV pulse (3 fC) gave no hit at
tt or ss_cold. Cross-coupled loads at 1.25 of the diodes added some 40 mV of
hysteresis at the stage's input. The stage now has resistive loads (15 kohm,
40 uA), which leave saturation within a few hundred picoseconds, followed by
a pair with a pfet_01v8_lvt mirror whose output rests high and falls to about
0.9 V, and a first inverter with its threshold set high (pfet 4/0.15, nfet
0.42/2). A 24 mV pulse now gives one hit at every corner. With 10 kohm loads
the conversion's low level stayed close to the first inverter's threshold at
ff_hot, and a 60 mV ramp over 600 ns tripped 15.7 mV below the baseline
against 11.2 mV across the threshold resistor. With 15 kohm loads and the
inverter's threshold raised further (pfet 4/0.15, nfet 0.42/2), the same
hand deck read 12.3 mV on a ramp over 200 ns, and 12.5 and 12.6 mV at tt and
ss_cold. A current-comparing stage in place of the first inverter was tried
and dropped: it moved the thresholds by as much and lengthened the ToT by
0.6 ns.

10.5 Hysteresis
---------------

The hysteresis is one 1 uA unit steered from ``pre_p`` to ``pre_n`` while
``hit`` is high, which moves the preamplifier's output by twice the unit
times its load. The loop cancels the part that flows at rest, so only the
step between the two states is seen at ``out``. The model bench's block run
of tia_disc reads 2.2 to 2.4 mV at the three corners.

10.6 Bench time
---------------

Five channels side by side in one deck took 240 s for 30 ns at tt, against
21 s for one channel. The hit, threshold and package benches therefore run
one channel and step the charge with alterparam.

10.7 The model's ToT correction on the transistor hits
------------------------------------------------------

The row walk_transistor_corrected applies the model's correction to the
transistor hits at 3, 10, 20 and 40 fC on 1.8 pF. It took three forms of the
model to meet it. The figures are from the model bench at tt, ss_cold and
ff_hot.

=======================================================  =====  =======  ======
Model and correction                                     tt     ss_cold  ff_hot
=======================================================  =====  =======  ======
Two-pole loop, one-pole stages, quadratic in ln ToT      585    185      1797
Zero and four poles, slow parts, scan-shaped correction  6.0    1.1      no run
Same, with the comparator's delays as tables             7.7    2.3      10.9
=======================================================  =====  =======  ======

The first model's ToT was 68 to 178 ps short of the transistors' at 10 to
40 fC, because the release crosses at 3 to 12% of the peak, in the tail, where
the one-pole stage fits leave out slow droops (the loaded gain stage falls from
2.17 at 10 MHz to 2.09 at 250 MHz). The correction, a quadratic in ln ToT, was
fitted on a Landau set that holds no charge below about 7.8 fC and did not
extrapolate to the 3 fC hit (ToT 1.08 ns against 2.00 to 2.46 ns in the set).
Forms in 1/ToT and an exponential did no better. The second model fits the
loop with one zero and four poles over 0.5 to 3.8 pF up to 2 GHz and gives
each stage a slow pole-zero part, which brings its ToT within 30 ps of the
transistors'. Its correction takes the shape of the model's own noiseless
charge scan from 3 to 40 fC, with an offset and a scale fitted on the Landau
seed. Its comparator delays were a fitted curve, t0 + k od^-p + s ln od,
which could not follow the trailing delay at ff_hot: that delay is not
monotonic near the threshold (1161 ps at 12 mV of overdrive, 1298 ps at
16 mV), and the bench stopped there. The third takes both delays as tables
from the block run, interpolated in ln od, with block pulses down to 8 mV so
that the 3 fC pulse lies inside the table at every corner.
