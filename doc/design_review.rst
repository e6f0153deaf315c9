Design review
=============

The architecture was reviewed twice before the circuits were drawn. Each finding below is a case
that breaks it, the fix in the design, and the bench or test that covers it.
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
     - No clock wait and no bypass on the control node. The DAC is now binary-weighted with
       a 2 kOhm output at every code, which draws less than the 4 kOhm R-2R ladder it replaced.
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
     - logic bench (logic_failures): a strobe while load is high, a strobe one sclk period
       after the write, 14- and 16-bit frames; beam bench (states_applied)
   * - R11
     - A free-running register clock costs about 1 mW.
     - moderate
     - sclk runs only during frames and the strobe clocks the outputs.
     - flow bench (flow.idle_leakage_nw, 442 nW at the typical corner on the routed register)
   * - R12
     - A k = 0.7 coupler at 33 GHz reaches 7 to 9 degrees of quadrature error at 40 GHz.
     - minor
     - Sub-budgets of 10 degrees and 14 dB.
     - ``make blocks`` coupler bench; return_loss rows
   * - R13
     - Fault reruns and the 39 GHz carrier transient cost CI time.
     - minor
     - The band-driver fault is aimed at a sparams row at typical (phase_error_28g_typ); the
       carrier is switched on only around the measurement windows.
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
     - Typical carried as 4.5 degrees and temperature as 7.5. The tap of vm mixes in three
       quarters of a diode voltage, so the step's midpoint holds within 2 mV from -40 to 85 C
       on the drawn pair.
     - bias_tracking (at most 6 mV) at every corner on the extracted pair; C-V step bench in
       ``make blocks``

Review of the first cut
-----------------------

The first cut was reviewed after it landed: its netlists, benches and measurement code were read,
single benches were rerun, and the loads were probed with the kit's RF device model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The varactors and the band switch used the quasi-static MOS model (rfmode=0), which
       shows a 0.45 um varactor with a Q near 25 at 39 GHz where the RF model gives 1.4 to 2.6.
       Under the RF model the first cut's load covered only 60 to 70 degrees.
     - serious
     - Every MOS device on the RF path is sg13_lv_rf_nmos (rfmode=1), built of m copies of
       one- or two-finger cells, and the extraction simulates every drawn finger on it. The
       loads were designed again on it: gates on the pi nodes, channels on vrf, L = 0.25 um.
     - ``make blocks`` unit-cell bench (Q and C over L, both rfmodes, four arrangements);
       every RF row at five corners
   * - C2
     - Under the RF model the capacitance ratio falls to 2 to 3, and the pi network covers
       360 degrees only near its resonances, so the probes reached about 17 dB of loss.
     - serious
     - None that eases a limit. The loads were sized for the widest reflection disc around
       the coupler's leakage point in both bands and then retuned against the extracted
       layout. Four attempts on the phase and loss rows are recorded in the design notes.
     - phase_error, loss_mean and loss_spread at every corner (the loss rows and two phase
       rows are not met and are listed as open)
   * - C3
     - sigma(vrf) was 1.17 mV against 0.5 mV and the DAC output sigma 1.08 to 1.24 mV
       against 0.8 mV.
     - serious
     - Tap resistors 2 um wide, diode 40 um x 2 um, DAC units 2 um x 30.6 um (0.53 mV in a
       200-sample run of the ladder).
     - mismatch_phase and mismatch_gain rows; sensitivity table in the design notes
   * - C4
     - The slope rule acted only among near ties, so five states sat above the slope cap.
     - serious
     - A hard cap of 1200 deg/V in every pass of the search; the chosen slopes are printed
       beside the table.
     - tests/test_search.py (a steep pair that is the nearest phase, too few pairs under the
       cap); the search line of every sparams log
   * - C5
     - Held states at the foot of the C-V step lost 4 to 8 dB more at ss_hot.
     - serious
     - The search runs the C-V step of a bank at its own process and at 27 and 85 C, and
       never holds a code on the foot (between 2% and 10% of the step at either temperature) on
       either bank. The foot codes are printed beside the table. The bias
       bench prints the 10% and 90% points of the step over temperature beside its midpoint.
     - tests/test_search.py (the exact phases lie on the foot), tests/test_foot.py; the search
       lines of every sparams log; loss rows at ss_hot
   * - C6
     - The settling tail sat on vrf through the vm node, not on vb.
     - serious
     - The beam bench prints the va, vb and vrf tails of each step beside its settling figure.
       The slow mode was va against vb through both loads' Cpi behind the 4 kOhm ladders (25 ns
       at the slow corners). The binary-weighted DAC with a 2 kOhm output halves it.
     - settling_39g with the tails of its own step; benches/control_step.py
   * - C7
     - The flipped follower's sink ran in triode, so the loop's DC gain was only 1.5 to 2.2.
     - moderate
     - The sink is sized to stay saturated at every corner, and the bias bench prints the
       loop's DC gain beside its phase margin.
     - bias bench at every corner
   * - C8
     - The search aimed at 39 GHz alone and left 17.5 degrees RMS at 37 GHz.
     - moderate
     - The search weighs the RMS error at every judged frequency of the band, the band edges
       at half the weight of the centre.
     - tests/test_search.py (band edges weigh in)
   * - C9
     - A failed netlist build left a netlist that make reused; one band's table overwrote the
       other's; sparams ran n260 only and printed neither conditions nor column meanings.
     - minor
     - .DELETE_ON_ERROR and part files for the netlists, an early stop without the kit,
       tables per band, conditions and code-pair meaning printed, both bands by default.
     - tests/test_make.py (a build without PDK_ROOT fails with the reason and leaves no
       netlist)
   * - C10
     - The leaf sheets were written by a Python script, and four ngspice runners used three
       error patterns.
     - minor
     - The sheets are the source on the kit's own symbols; one runner with one list of
       error patterns serves every bench.
     - the leaves netlisted by xschem in CI; tests/test_runner.py; the fault patch applies to
       the band driver's sheet

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A bypass on the control node sits in series with the varactor and costs ratio,
       settling and power at once.
     - serious
     - No bypass on any control node. The gates sit on the pi nodes and the channels on vrf,
       which is already a bypassed bias node. The control voltage reaches the pi nodes
       through 2 kOhm feeds behind two series DC blocks per load (0.26 pF at the coupler,
       0.76 pF in the pi), which sit in 50-ohm-level paths and cost little ratio.
     - unit-cell bench (arrangement 4); settling_39g
   * - G2
     - With gates on the RF net at vrf near 1 V, rf_bias needs a PMOS source and a trim of
       the opposite sign.
     - serious
     - Does not arise: the pi nodes carry the control voltage, not vrf, so vrf stays near
       0.18 V and the first cut's follower and trim keep their sign.
     - bias_tracking and bias_stability at every corner
   * - G3
     - Split half-banks and gates on the RF net do not combine without a cost.
     - serious
     - Not split. The slope cap of the search is enforced instead.
     - mismatch and settling rows
   * - G4
     - m copies share one channel-length draw, so the mismatch row would flip between
       schematic and layout.
     - serious
     - Fixed. The mismatch bench includes the extraction as it stands, so every drawn
       varactor unit and replica finger draws its own length, and only the table search
       keeps the merged netlist. KLU and itl1=400 bring a sample's operating points from
       minutes per state to about 20 s for all 16.
     - mismatch rows; length budget per bank in the design notes
   * - G5
     - NQS cells, drawn cells and transistor searches cost CI time.
     - serious
     - The corner benches keep identical cells merged in m; only the mismatch bench reads
       them apart.
     - CI wall time in the README

Found with the model
--------------------

The model's first comparison with the extracted channel (design notes, Real-number model) showed
one fault of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - In n261 the open switches' drains swing with the secondary, and their gate-drain
       capacitance moves sw, which the band driver holds through some hundred ohms. The
       transformer's tuning then depends on the gate's bounce, 4 degrees at 28 GHz at typical.
     - serious
     - A 2 pF MIM from sw to vss in the band driver holds the switch gates at RF ground.
     - model_agreement_39g at every corner; the sparams log's n261 model error

Review of the drawn shifter
---------------------------

The drawn shifter (load pair, model, logic and flow) was reviewed by reading its sheets, script and
benches, by short runs at typical and ss_cold on copies of the extraction, and by a bound search of
the whole shifter in numpy, which ran outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D6
     - The C-V step covers only DAC codes 14.6 to 24.3 at ss, so near mid-step one LSB moves a
       state by 22 to 31 degrees. The ss table gives 14.35 degrees at 28 GHz at its own search
       conditions and 20.9 held at -40 C, and perfect tracking of the step's midpoint still
       leaves 16.5.
     - serious
     - dac5 is an R-2R ladder of rppd whose output an rppd network (1.5R to vref, 3R to vss)
       scales and offsets, so that the 32 codes span about 0.40 to 0.98 V across the step.
     - phase_error rows at every corner; the dac5 check's span and INL
   * - D7
     - A bound search of the specified architecture found at best 13.4 dB mean loss at 28 GHz
       and 14.3 dB at 39 GHz, with the varactors dissipating 61 to 65% of the loads' loss, so
       with the four attempts (12.1 to 19.9 dB) the mean loss rows are out of reach. The same
       search met the loss spread (+-2.4 and +-2.5 dB at typical, no wiring) at 0.35 um, a
       length no attempt had tried.
     - serious
     - None that eases a limit. The locked limits mark loss_mean_n261 and loss_mean_n260 out of
       reach with the records of attempts 1 to 4, which give each attempt's runs and the bound
       search. The loss spread rows are not marked and stay open.
     - the out_of_reach entries of the locked limits, with the four attempt records
   * - D8
     - The bias bench ran on the leaf schematics of load and rf_bias and never read the
       start-up transient of its deck. On the extraction at typical the loop gives 55.7 degrees
       and 22.2 dB, against 58.4 and 22.1 on the schematic.
     - serious
     - The bias bench runs on the drawn block at every corner, also at the codes of the
       table's largest step, and prints the start-up time. bias_stability and bias_startup are
       locked rows.
     - bias_stability and bias_startup on the extracted load pair at every corner

Two of the lesser findings of the same review changed the design or its build.

.. list-table::
   :header-rows: 1
   :widths: 35 8 32 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - dac5 is binary-weighted where the specification names an R-2R ladder.
     - lesser
     - dac5 is the R-2R ladder of rppd with the span network of D6.
     - the dac5 check's span and INL
   * - ``make sparams`` simulates the schematic pair while the sign-off and ``make lut``
       simulate the extraction.
     - lesser
     - ``make sparams`` simulates the extracted load pair, as the sign-off and ``make lut`` do.
     - a test of the make targets (tests/test_make.py)

Review of the plan's third revision
-----------------------------------

The changes after D6 to D8 (the DAC's span network, the bias rows on the drawn block and the
out-of-reach records) were reviewed again by reading and hand calculation with the kit's rppd and
cap_rfcmim models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At R = 5 kOhm the span network (Rout = R/2) draws 0.272 mW per DAC at code 11, so the
       pair 11/11 reaches 0.61 mW at typical with the rest of the circuit, and the search never
       looks at power. A 12.8 ns slow mode (Cpi through both DAC outputs and feeds) would need R
       of at most 3.3 kOhm, where the worst pair draws 0.90 mW.
     - serious
     - R is near 5.5 kOhm, so Rout is about 2.75 kOhm. The search keeps every chosen pair within
       the power row, and the control-step deck runs the largest step at ss_hot.
     - dc_power and settling_39g; the control-step deck at ss_hot
   * - E4
     - The design notes hold the mean loss of attempts 1 to 3 at three corners only (attempt 2's
       ss_cold and ss_hot did not finish), and attempts 1 and 2 ran on the schematic with a
       stand-alone bench.
     - moderate
     - Each attempt record gives the corners that ran, names those that did not or whose figures
       were not recorded, and says whether its figures came from the schematic or the
       extraction.
     - the four attempt records named by the out_of_reach entries of the locked limits
   * - E5
     - bias_startup allows 5 us from the end of the 1 us vref ramp, but the deck ran 4 us in all
       and counted from the ramp's start.
     - minor
     - The start-up transient runs for at least 7 us, and the time is counted from the end of
       the ramp.
     - bias_startup
   * - E6
     - A design at 0.35 um that covers 360 degrees at typical, with its pairs held from 27 C,
       gives 15.5 degrees at 28 GHz and -40 C with vrf held, 12.1 with the C-V midpoint tracked
       within 15 mV and 6.4 with ideal tracking, because the C-V shape changes too. The budget
       allowed 8 degrees for a 15 mV residual.
     - serious
     - The temperature budget carries these figures (6 to 8 degrees with the midpoint held
       within 5 mV). bias_tracking allows 6 mV and is at 15.6 to 16.1 mV, listed as open. The
       search prefers low slopes among near ties.
     - bias_tracking; phase_error_28g at ss_cold and ff_cold
   * - E7
     - With the cells as drawn, the RF capacitors as cap_rfcmim tiles, the vrf bypass in the
       RF return and the bank wiring's resistance, the bound search's best mean loss is 15.4 dB
       in both bands, not 13.4 and 14.3 dB. Its spread (+-2.43 and +-2.52 dB) is at the limit.
     - moderate
     - The attempt records carry this figure and the bound model's check against the reference
       design. The loss spread rows stay a design target with no margin expected.
     - the four attempt records; loss_spread_n261 and loss_spread_n260 at every corner
