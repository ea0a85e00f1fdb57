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
