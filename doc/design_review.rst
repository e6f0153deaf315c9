Design review
=============

The architecture was reviewed twice before the circuits were drawn. Each finding below is a case
that breaks it, the fix that went into the design, and the bench or test that now shows it.
Severity is the reviewers' own grading.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A diode replica from vss puts the C-V step near the top code and lets it move by twice
       the threshold drift over temperature.
     - serious
     - vrf = vm - Vgs of a replica follower at the varactor's length and source-to-body
       voltage, gates on the control node.
     - ``make blocks`` C-V step bench at five corners (step codes, midpoint shift)
   * - R2
     - A bypass in series with one varactor cuts the tuning ratio and about 45 degrees of range
       at 28 GHz.
     - serious
     - Each bank is an anti-series pair with a bypassed return node at vrf.
     - ``make blocks`` load coverage bench; phase_error_28g_typ
   * - R3
     - The settling budget missed the RF-net pole and the corner tempco of rppd and cap_cmim.
     - serious
     - The strobe clocks the output register; the RF net is fed from vrf through 2 kOhm, the
       return nodes through 1 kOhm; vrf has a flipped follower with a source device.
     - settling_39g at every corner, with the va, vb and vrf tails printed beside it
   * - R4
     - No DAC resistance met both the settling and the power row with the old node
       capacitance.
     - serious
     - No clock wait and no bypass on the control node; R = 4 kOhm and 500-ohm gate feeds.
     - dc_power and settling_39g from the same beam run
   * - R5
     - The replica's offset moves every state at once, and a true sigma of 2.2 degrees fails
       a 20-sample sigma too often.
     - serious
     - Replica gate of 63 um2; true sigma budgeted at 1.8 degrees.
     - mismatch_phase_s00 to s15, mismatch_gain_s00 to s15
   * - R6
     - Lossy varactors and a shorted secondary push the loss spread to the limit over 37 to
       40 GHz.
     - serious
     - The search weighs loss deviation at every judged frequency; the switch is sized for
       1.08 V and 85 C.
     - loss_mean and loss_spread at every corner (loss_spread is not met, see the design
       notes)
   * - R7
     - A search that inherits the corner's header absorbs the cold shift and hides the held
       table's error.
     - serious
     - The search rewrites .temp 27 and vdd 1.2 over the corner's header, keeps the corner's
       process, res and cap, and prints the conditions it ran at.
     - tests/test_header.py on a cold header; the printed conditions in every sparams, mismatch
       and beam log
   * - R8
     - Fixed errors at one corner add linearly, and Ron rises 42% at 85 C and 1.08 V.
     - moderate
     - Linear budget per corner; the search runs at 1.2 V, the rows at the corner.
     - phase_error_28g and phase_error_39g at ss_hot
   * - R9
     - The largest step can end on a shallow state one way and a steep one the other, or on an
       n261 entry.
     - moderate
     - Only steps that end on an n260 entry, both directions, the worse one reported.
     - tests/test_steps.py (both orders, cross-band pair); settling_39g
   * - R10
     - A strobe sampled on the write edge applies the old entry; 14- and 16-bit frames write a
       shifted address.
     - moderate
     - The strobe clocks the output register; frames of any length but 15 are dropped.
     - beam bench (states_applied); the logic bench comes later
   * - R11
     - A free-running register clock costs about 1 mW.
     - moderate
     - sclk runs only during frames and the strobe clocks the outputs.
     - the flow's power report, not built yet
   * - R12
     - A k = 0.7 coupler at 33 GHz reaches 7 to 9 degrees of quadrature error at 40 GHz.
     - minor
     - Sub-budgets of 10 degrees and 14 dB.
     - ``make blocks`` coupler bench; return_loss rows
   * - R13
     - Fault reruns and the 39 GHz carrier transient cost CI time.
     - minor
     - The fault is aimed at the sparams row at typical; the carrier is switched on only around
       the measurement windows.
     - CI wall time in the CI log

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A PMOS follower on vrf needs a gate below vss, so nothing sinks the replica's current or
       the 2.5 pC kick of a full-scale code step.
     - serious
     - Flipped voltage follower: the replica runs at a fixed current and an NMOS sink to vss
       takes the kick; a small NMOS follower from vref sources the opposite kick.
     - settling_39g and the vrf tail in the beam bench; bias_stability (phase margin at least 45
       degrees) at every corner
   * - S2
     - The 15 mV allowed for C-V step drift is worth 9 to 16 degrees, not 8, so the corner sum
       exceeds 15 degrees.
     - serious
     - Typical carried as 4.5 degrees and temperature as 7.5. The tap of vm mixes in a diode
       voltage, so the step holds within 3 mV from -40 to 85 C.
     - bias_tracking (at most 6 mV) at every corner; C-V step bench in ``make blocks``
