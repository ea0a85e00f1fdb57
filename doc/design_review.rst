.. ------------------------------------------------------------------------------
.. design_review.rst  review findings against the channel plan
.. ------------------------------------------------------------------------------

================================
Caspar-TIA design review record
================================

1 Scope
=======

The channel plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and with small
linear models of the loop, and reported only faults with a failing case. A
second reading of the plan added case S1. Each finding below has its fix and
the run that covers it.

2 Serious findings
==================

The serious findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stability row at every corner and code: the legs, Cf and the input
       gate shared the one port ``in`` of tia_core, so no loop-gain probe
       could be placed and the row could not run.
     - serious
     - tia_core has a separate port ``gate``. tia_channel joins ``in`` and
       ``gate``, and benches/stability.sp puts a two-injection probe between
       them.
     - stability row (benches/stability.sp), and LVS of the drawn core with
       both pins (signoff/caspar_tia_core.toml).
   * - R2
     - Charge gain at ff_hot with res low (Rf 4.39 kohm), 10 fC on 1.8 pF,
       came to 5.3 to 6.4 mV/fC once body effect in the gain device was
       counted.
     - serious
     - Gain device with its body on its source in an isolated p-well, gain
       stage sized for RL / (RS + 1/gm) of 2.2 or more, chain budgeted at
       ff_hot.
     - charge_gain and charge_gain_mismatch rows at ff_hot in both
       configurations, and the crossing ss_cold_1v7_res_cap_low
       (doc/crossings.rst).
   * - R3
     - Peak change and damping at 10 fC, 0.5 against 3.8 pF: A0 of 31 to 40
       gave 30 to 37% peak change, and A0 near 150 gave 25% undershoot and
       43 degrees of phase margin at code 7.
     - serious
     - gm1 of at least 30 mS from width at 1.8 mA, C_out at most 200 fF, A0
       between 60 and 100 at every corner, Cf sized for a damping of 0.6 at
       code 7 on 3.8 pF at ff_hot.
     - peak_change, overshoot and stability rows at ff_hot.
   * - R4
     - Cf of 100 fF put the Rf Cf pole at 318 MHz and gave 5.3 to 5.75 mV/fC
       at tt.
     - serious
     - Cf between 40 and 80 fF.
     - charge_gain, peak_change, overshoot and stability rows, and the Cf
       sweep in design note 2.4.
   * - R5
     - Ten mismatch samples at ff_hot on 1.8 pF: 0.35 um resistor heads gave
       a 2.6% spread of Rf and 5.3% on RS, and the lowest sample fell to
       6.0 mV/fC.
     - serious
     - Rf units 1.41 um wide, RS and RL units 2.85 um wide, a mismatch term
       in the gain budget.
     - charge_gain_mismatch row (ten samples at each corner).

3 Minor findings
================

The minor findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - Linearity over 3 to 40 fC on 1.8 pF: the gain stage's square-law
       expansion left a 3.6 to 4.6% residual at 3 fC.
     - minor
     - About 0.7 V across RL so the device current swings by at most half at
       40 fC, and no gain bought by cutting degeneration.
     - linearity row at every corner.
   * - R7
     - Linearity sweep on the model: a fitted compression had the wrong sign
       for an expanding gain stage, and the model was compared at 10 fC only.
     - minor
     - The model fits a signed curvature from block runs at 3, 10, 20 and
       40 fC.
     - linearity_sweep row at every corner, where the gain stage's fitted
       curvature is positive (expanding) and the follower's negative, and
       model_agreement at 0.5, 1.8 and 3.8 pF. The model's tests check that
       a positive curvature bends the sweep upward and a negative one
       downward. The planted fault gain_bias_leg_short lowers the gain
       device's current, its expansion grows, and linearity_sweep catches
       it at every corner.
   * - R8
     - Pulse train at tt with a 200 ns coupling time constant left a 2.1 to
       2.5% error against 3%, and the baseline of a peak was not defined.
     - minor
     - Rb of 200 kohm (400 ns), and every train peak taken from the
       quiescent baseline before the first pulse.
     - function_typical, function and startup rows.
   * - R9
     - The bias legs as described need 0.14 to 0.20 mA, not the 0.12 mA of
       the budget.
     - minor
     - 0.20 mA for the bias in the budget, 5.04 mW in all.
     - power row.
   * - R10
     - Toggling g0 puts about 13 fC of switch charge on ``in``, and code 000
       leaves the loop with no DC path.
     - minor
     - The gain bits are static, code 000 is not a setting, and the
       datasheet gives the settling time after a change of code.
     - ``make code-change`` outside CI, recorded in design note 6.2 and in
       section 6.2 of the datasheet.
   * - S1
     - Charge gain, rise time and jitter must hold on the extracted core, but
       every row sits in one configuration of kind models, which judges the
       schematics. A tia_core layout with an LVS error or too much
       capacitance on ``tia_out`` would leave the three rows green.
       Converting the whole configuration to kind analog fails too, since
       the bias, follower and gain stage are never drawn.
     - serious
     - A second configuration of kind analog with tia_core drawn and the
       other blocks as schematics, holding the charge gain, rise time and
       jitter rows. Those rows stay open until it passes.
     - signoff/caspar_tia_core.toml, which holds charge_gain,
       charge_gain_mismatch, rise_time and jitter on the extracted core and
       requires zero DRC errors and an LVS match.

4 Review of the first cut
=========================

The first cut of the whole channel was reviewed on its netlists, benches and
waveforms, with single benches run at single corners and one reading of the
measurement code against a made-up loop. Its findings are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A loop gain with A0 = 200, one pole at 10 MHz and two at 300 MHz
       crosses unity with 208 degrees of lag, a margin of -28 degrees, and
       the measurement returned 331.9 degrees. Every negative margin was
       folded above 180 degrees.
     - serious
     - The margin is the principal value of (phase + 180 degrees), in
       (-180, 180].
     - stability row, and the measurement tests of a negative margin
       (-28.3 degrees on that loop) and of one near 180 degrees.
   * - C2
     - Peak change at ff_hot was 28.6% on the schematic and 30.7% with
       60 fF more on ``tia_out``, so the layout had no room.
     - serious
     - M1 at L = 0.18 um for A0 of 68 or more, Cf of 57 fF. Bench runs at
       ff_hot give 19.8% on the schematic and 21.2% on the extracted core.
     - peak_change row on the extracted core (caspar_tia.toml), the
       crossing runs (doc/crossings.rst) and design note 2.4.
   * - C3
     - With 60 fF more on ``tia_out`` in tia_channel the stability row did
       not move, because the stability deck kept its own copy of the blocks
       and wire loads.
     - serious
     - One level, ``tia_channel_open``, holds the blocks and wire loads with
       ``in`` and ``gate`` apart. tia_channel and the stability deck both
       instantiate it.
     - stability row, and design note 2.5 (the same change now moves the
       worst margin from 59.48 to 53.54 degrees).
   * - C4
     - Charge gain 6.51 mV/fC at ff_hot, 6.42 on the lowest of ten mismatch
       samples, with extraction still to come.
     - serious
     - Higher A0 in the core and more gain in the gain stage. Bench runs at
       ff_hot give 7.57 mV/fC on the lowest sample on the schematic and 7.18
       on the extracted core.
     - charge_gain_mismatch on the extracted core, in both configurations,
       and the crossing runs.
   * - C5
     - Linearity 5.24% at ss_cold against 5%.
     - minor
     - Gain stage in strong inversion with a 4:1 split of RL and RS and
       0.37 V of headroom at the 40 fC peak at ss_cold (design note 4.1).
       Bench runs give 2.14% at worst (ff_hot) on the schematic and 2.12% on
       the extracted core.
     - linearity row at every corner, and the crossing runs.
   * - C6
     - The 5 kohm switch was about 0.42 kohm at ss, 1.7 V and -30 C, A0 at ff
       was 45 to 48, and the gain stage's gain was 1.94 against 2.2.
     - minor
     - The switch is 180 um (94 ohm at ss_cold), A0 is 68 or more (design
       note 2.4), and the gain stage is reworked (design note 4).
     - the corner rows, and the scratch operating points in the design
       notes.

5 Review of the signed-off channel
==================================

The channel as first signed off, with the core drawn, was reviewed on its
netlists, benches, layout, model and documents, with single benches run at
single corners, a reading of the GDS and perturbations of the model's
parameters. Its findings are listed in the table below. The figures of the
fixes come from the sign-off run of signoff/caspar_tia.toml (``make
signoff``) with tia_bias, tia_core and tia_follower extracted and tia_gain as
a schematic, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model bench's decks set ``.param vdd=1.8`` after the corner's
       header, so ss_cold and ff_hot were simulated at 1.8 V. Its 10 fC
       reference on 1.8 pF read 71.62 mV at ff_hot against 73.18 mV in the
       pulse bench.
     - serious
     - benches/model.py places signoff's header after every line of the
       deck's own, so the corner's supply, temperature and seed come last.
       The reference peaks now equal the pulse bench's within 0.001 mV
       (80.66, 88.74 and 72.84 mV at tt, ss_cold and ff_hot), and every
       model figure in the documents was taken again.
     - tests that no composed model deck sets a corner parameter after the
       header, and the model rows.
   * - M2
     - Twice the fitted b2 at tt moved the 30% crossing by about 90 ps and
       still agreed within 8.1% in peak, inside the 10% row.
     - serious
     - The model bench prints crossing_error_ps and rise_error_pct, held by
       the rows model_crossing (20 ps) and model_rise (5%). They read 12.6
       to 15.5 ps and 2.87 to 3.05%.
     - model_crossing and model_rise rows, and a test in which the fitted
       tt parameters pass and twice their b2 misses the crossing bound
       (86 ps).
   * - M3
     - The curvature fit had no misfit bound. Under the planted fault
       gain_bias_source_doubled at the right supply the quadratic missed
       the stage's transfer by 13% at the 3 fC swing, yet linearity_sweep
       reported a catch.
     - minor
     - The curvature fit meets the same 5% misfit bound over the swing it
       stands for and must not turn back inside it. The doubled fault then
       leaves the model unable to describe the stage at tt and ss_cold
       (misfit 6.7 and 19.3%), so it was withdrawn as the model fault
       (design note 8.4). The model fault is now gain_bias_leg_short, whose
       fits all hold and whose sweep reads 5.55 to 9.20%.
     - the curvature tests (both ends of the swing, a folding quadratic),
       and the fault entries, each naming a row that it fails at every
       corner.
   * - M4
     - The README gave power at ss_cold and ff_hot, but the sign-off run
       measures power at tt only.
     - minor
     - ``make power-corners`` runs the power bench at the three corners
       (5.05, 4.73 and 5.41 mW), and the README names it.
     - that run.
   * - M5
     - cfd_jitter_ps took the standard deviation of the noise's shift, the
       datasheet called it an RMS and the plot's bins took the RMS with the
       mean included.
     - minor
     - One definition, the standard deviation about the mean, in the bench,
       the plot bins and the datasheet.
     - a test in which a mean shift adds nothing to either.
   * - D1
     - Every gain code above 1 compresses inside 3 to 40 fC at ss_cold
       (code 4 reads 17.4%).
     - minor for the rows
     - The headroom cannot reach 40 fC on the higher codes (P2). The
       datasheet gives each code's linear charge range at every corner
       (section 5): code 100 reaches 30 fC at ss_cold, code 010
       35 fC, and code 001 the whole 40 fC.
     - ``make code-ranges``, the charge sweep from 3 to 40 fC on codes 1, 2,
       4 and 7 at the three corners, recorded in the datasheet with its run.
   * - D2
     - The output baseline spreads by about 20 mV (one sigma) over mismatch,
       about 2.5 fC, from the gain stage's replica.
     - serious for the discriminator
     - The replica moved into the gain stage beside its device, at twice
       the area and the same current density (four fingers at 120 uA). The
       spread is now held by the row baseline_spread and reads 18.8, 21.4
       and 16.9 mV in the sign-off run with every block extracted, still
       above its 10 mV. The replica is not its main
       term: the bias chain's current spread and the gain device and
       resistors leave about 16 and 8 mV (design note 9.4), and three
       replica sizes all missed. The discriminator takes its threshold from
       its own channel's baseline.
     - the baseline_spread row, open on signoff/pending with its figure.
   * - D3
     - The bias's level shift runs in triode at ff_hot (Vsd 0.13 V against
       0.46 V), and the 15 and 30 kohm switches are about 7% of their legs
       at ss_cold with no gate overdrive, against the 5.5% that their note
       gave.
     - minor
     - The comments in cells/tia_bias.spice and cells/tia_core.spice and
       design notes 2.3 and 3.2 state these operating points. The core
       current holds within 1%.
     - scratch operating points at ss_cold, tt and ff_hot (design notes 2.3
       and 3.2), and the quiescent bench at the crossings.
   * - L1
     - The input device's source current left its strap through two via1
       cuts, three times the kit's rating each.
     - serious
     - 26 via1 cuts at each end of the strap, each end rated for the whole
       1.82 mA, and 1.5 um vss rails (design note 7.2).
     - ``make current-paths`` in CI, which reads the GDS, and the DRC and
       LVS runs.
   * - L2
     - The 0.32 um ``tia_out`` link carried 1.8 mA, 5.6 mA/um against
       2.8 mA/um.
     - serious
     - 1.2 um links for ``drain1`` and ``tia_out``, 0.8 um straps with two
       cuts a stripe, and a 1.2 um vdd feed. The busiest section is at 59%
       of its rating.
     - ``make current-paths``, whose tests fail the old 0.32 um link.
   * - L3
     - M1's gates were contacted at one end only (about 7.6 ohm).
     - minor
     - Rows of poly contacts at both gate ends, about 2.4 ohm by hand
       (design note 7.3).
     - the jitter row on the extracted core, and design note 7.3.
   * - L4
     - Metal2 drops of the feedback legs ran over one unit of each leg, on
       one side of the common-centroid row.
     - minor
     - Each drop runs in the gap beside its leg's outer unit, with a spur
       of the same net in the mirrored gap, and no metal lies over a unit.
     - the layout plot and the LVS run.

6 Review of the plan beyond the specification
=============================================

The plan for the discriminator, the drawn channel and the array was reviewed
before design by one reviewer with the specification, the plan and this
record, by hand and with small numerical models on the channel's transistor
pulses. Its findings are listed in the table below, E1 and E10 on the supply
and the package, E2 to E9 on the discriminator. E11 was found in the
discriminator's design, and E12 in a later review of its documents. The
figures of E1 and E10 come from the sign-off run of signoff/caspar_tia.toml
(``make signoff``) with every block extracted. The
figures of E2 to E11 come from the recorded run of the discriminator's
benches (``make disc-runs``), with tia_disc as its schematic and every other
block extracted, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The class A gain stage draws about 0.3 mA of signal current from the
       supply at 40 fC. Through 1 nH and 0.2 ohm on each supply it moves the
       on-chip ground against the package ground, to which every detector
       returns, and a neighbour's ``out`` dips far beyond 1% of the peak. A
       bench that returned the detector to on-chip vss would hide the path.
     - serious
     - The package benches return every sensor and detector to the package
       ground outside the bond wires. The gain stage runs from a local
       filtered node (30 ohm, 100 pF), and each channel carries 100 pF of
       decoupling behind 5.6 ohm (tia_decap). The crosstalk fell from
       3.8 to 5.3 to 0.61 to 0.66% at 1 nH (design note 9.1). The array, its
       pads and the discriminator's vddd decoupling come with those blocks.
     - the crosstalk row (benches/package_pair.sp), the planted fault
       gain_load_on_vdd, which feeds the load from vdd and reads
       2.29 to 2.83%, and signoff/caspar_tia_decap.toml on the drawn
       decoupling. The array's rows stay on signoff/pending.
   * - E10
     - In its package the channel couples to itself: with 200 pF of
       undamped decoupling the overshoot on 3.8 pF went from 3.6 to 11.2%
       at tt, and no row of the specification sees a package.
     - serious
     - The local supply and the damped decoupling, and the specification's
       overshoot and peak-change limits repeated on the package bench,
       with the channel's own peak against an ideal supply in the same run.
       Overshoot 2.9 to 5.5%, peak change 16.7 to 20.8% and the channel's own
       peak within 0.43% at the three corners.
     - the package_overshoot, package_peak_change and package_self rows
       (benches/package.sp).

   * - E2
     - A comparator offset near 1 mV needs 22 to 58 um2 a device, which
       puts 87 to 221 fF on ``out`` against the 100 fF that the
       specification's rows model.
     - serious
     - An offset-cancelling loop around the preamplifier takes out the
       baseline of ``out`` and the pair's offset together, so the pair is
       24/0.15. The input capacitance is 29 to 30 fF, and the threshold's
       sigma over 30 samples 0.068 to 0.116 fC.
     - the disc_input_cap and threshold_spread rows.
   * - E3
     - A threshold current sunk through the baseline copy's large resistor
       depends on that resistor and on the match of two mirrors, 0.65 fC for
       1% of mismatch.
     - serious
     - (code + 1) units of 1 uA flow through one res_high_po unit between
       the loop's driven node and the preamplifier's second input. A pfet
       source driven by the loop supplies the current.
     - the threshold_spread row, and the threshold at -30 and 85 C and at
       the crossing corners in doc/crossings.rst (``make crossings``).
   * - E4
     - The model's timing is checked at 30% of the peak but a hit is taken
       at 12.5 mV, where the model is 6 to 22 ps early, and the model has no
       comparator.
     - minor
     - The model gains a comparator from block runs of tia_disc (its delays
       against overdrive as tables, its threshold and its hysteresis), and
       its ToT correction is applied to the transistor hits, where it leaves
       2.3 to 10.9 ps (``make disc-model``). Its 30% crossing is now 9.7 to
       11.1 ps early.
     - the walk_corrected and walk_transistor_corrected rows.
   * - E5
     - The slope of ``out`` at a 12.5 mV threshold is 78 to 84 mV/ns, so the
       leading-edge jitter is 18 to 23 ps and the 20 ps stretch may be
       missed.
     - minor
     - None needed. The slope is 84 mV/ns at tt and the discriminator's own
       noise is small against the channel's, so the jitter estimate is 10 to
       17 ps at the three corners.
     - the disc_jitter and disc_jitter_stretch rows.
   * - E6
     - The macro's extracted rows will have the real discriminator as load,
       not the modelled 100 fF.
     - minor
     - The specification's rows stay on tia_channel and its 100 fF. The
       discriminator adds 29 to 30 fF, so they are conservative. The
       datasheet states it (section 10.1).
     - the disc_input_cap row; the macro's rows come with the macro and stay
       on signoff/pending until then.
   * - E7
     - A sigma over ten samples has a standard error of 24%.
     - minor
     - The threshold spread is taken over 30 samples.
     - the threshold_spread row (samples = 30).
   * - E8
     - 0.22 fF between ``hit`` and a neighbouring ``in`` carries 1% of a
       40 fC hit.
     - minor
     - ``hit`` must run away from every ``in`` in the drawn channel and
       array.
     - nothing yet: tia_disc is not drawn, and the layout and the array
       stay on signoff/pending.
   * - E9
     - "5 to 40 mV in 16 steps" put code 4 at 14.3 mV.
     - minor
     - The threshold is (code + 1) units of 2.5 mV, 12.50 mV across the
       resistor at code 4 and tt.
     - the threshold-code table of the datasheet (``make threshold-codes``).
   * - E11
     - With the threshold resistor between the loop's driven node and the
       preamplifier's second input, a loop that nulls the preamplifier's own
       output also nulls the threshold, and the comparator fires at the
       baseline.
     - serious
     - The loop nulls the difference between the preamplifier's output and
       that of a static replica pair across the threshold resistor (design
       note 10.1).
     - the disc_threshold bench, which reads the threshold itself at every
       corner (the threshold-code table of the datasheet), and the planted
       fault disc_loop_sense_crossed on the loop's sense, caught by the
       single_hit row.
   * - E12
     - Four statements on tia_disc held only in the benches' cases: 3 fC
       hits, the jitter stretch goal, hits after power-up and after a code
       change.
     - minor
     - Datasheet sections 6.2 and 10.1 to 10.3 and README state their limits.
     - documents alone.

7 Review of the package plan
============================

The package plan first replaced the class A gain stage with a differential
pair. One reviewer worked it through with transistor runs of the channel and
a sizing sweep of the pair at ss_cold, and the plan kept the class A stage on
a local filtered supply. Its findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A differential pair at 0.6 mA needs about twice the load for a gain
       of two from one output, which put the output pole near 0.3 GHz:
       4.86 mV/fC at ff_hot and 5.76% linearity at ss_cold.
     - serious
     - The class A stage stays, with its load on a local node fed through
       30 ohm of metal1 and held by 100 pF of MOS capacitance beside it.
       Every row of the specification holds (section 3 of the README).
     - the package rows and every row of the specification on the drawn
       stage; signoff/caspar_tia_gain.toml holds its linearity.
   * - P2
     - Finding D1 cannot be fixed by headroom: 40 fC needs 0.52 and 0.60 V
       of swing at ss_cold on codes 2 and 4.
     - serious for the promise
     - The datasheet gives each code's linear charge range at every corner
       (section 5). Code 100 reaches 30 fC at ss_cold and code 010
       35 fC.
     - ``make code-ranges``, a recorded run of the charge sweep at codes 1,
       2, 4 and 7 and the three corners.
   * - P3
     - The 1% crosstalk rests on the bond wire's inductance: it grows with
       the inductance and crosses 1% near 2.5 nH, because most of it enters
       at ``in`` through the detector from the on-chip ground.
     - serious for what the row means
     - The inductance is a bench parameter. The row holds at 1 nH, the
       figure at 3 nH is printed beside it (0.95 to 1.10%), and the datasheet
       gives the crosstalk against the inductance.
     - the crosstalk row and its printed crosstalk_3nh_pct, and
       ``make package-sweep`` (0.5 to 3 nH, recorded in the datasheet).
   * - P4
     - A pair's two loads would have to match in capacitance too, or the
       supply current moves with the signal.
     - moderate
     - None needed, since the pair was not built.
     - nothing: no pair is built.
