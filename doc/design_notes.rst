Design notes
============

These notes record where the first cut of Rigduo had to depart from the Rigduo architecture
document, and why. Each entry gives the failure as it was seen, its cause and the fix. A quoted
figure names the run that made it: the bench, its corner and the commit it ran on.

Varactor banks
--------------

An anti-series pair of sg13_lv NMOS varactors with its channels at vrf and its body at vss has a
capacitance ratio of 2.6 at L = 0.3 um, 3.6 at 0.45 um and 4.5 at 0.6 um (pairs of ten 2 um
fingers at 39 GHz, typical, hand-run ngspice C-V sweeps). The minimum is mostly the source and
drain junctions on the RF node, which do not scale with L, and the quality factor stays above 30
at every L. We use L = 0.45 um, which matches the ratio of the reference design.

The C-V step is steep. Its 10 to 90% span is six to nine DAC codes (``make blocks``, cv_step,
commit c9fb121: codes 12.4 to 21.3 at typical), so each bank has few useful codes and the 1024
code pairs leave gaps of up to 37 degrees on the circle (load_coverage, commit 66db19d: 323
degrees covered at 28 and at 39 GHz, where the design review expected 360). The search still
lands within 4 degrees RMS at typical because it combines two controls, but the gaps set the
floor of the typical phase error.

Switched inductor
-----------------

The reference design's transformer (410 pH primary, k = 0.41) left a 48 degree gap at 28 GHz with
our varactors. A scan of primary, secondary and coupling with the whole channel, searched at
typical, favoured a smaller primary, because the junction capacitance on the RF nodes lowers the
resonance. The chosen transformer is 180 pH, 250 pH and k = 0.35 with 65-finger banks (search at
typical, commit 66db19d: 3.8 degrees RMS at 28 GHz and 3.5 at 39 GHz, where 200 pH gave 4.9 and
3.2 and 220 pH gave 4.4 and 11.8). With the switch open, its 38 fF of Coff resonates the
secondary near 52 GHz, which lifts the primary's inductance at 28 GHz.

Varactor bias
-------------

A complementary follower cannot work here, because its PMOS would need a gate below vss with vrf
at only 0.15 to 0.3 V. Nothing would sink the replica's current or the charge that a full-scale
code step pushes into the RF and return nodes. rf_bias is therefore a flipped voltage follower:
the replica runs at a current fixed by a resistor from vref, and an NMOS sink to vss takes the
positive kick. A small NMOS follower from vref, with a seventh of the replica's W/L, sources the
negative kick.

Three failures of the follower were met on the way:

- With vm at 0.75 V the follower's inner node sat only 10 to 40 mV above vrf at ff and 85 C, so
  the replica fell into triode and stopped tracking (the step midpoint moved by 65 mV over
  temperature in a hand-run sweep). vm was lowered to about 0.5 V and the sink made long (2 um
  by 1 um), which keeps the replica's drain 100 mV or more above its source at every corner.
- A negative kick pulled vrf down by 107 mV, and the tap node vm, disturbed through the
  replica's gate capacitance, took about 30 ns to recover through a 120 kOhm divider. vrf was
  still 5 mV high 100 ns after the step, several degrees of phase. The tap now has a Thevenin
  resistance of 7.5 kOhm and 4.1 pF on vm, and the source device was widened to 20 um.
- The step midpoint still moved by -21 mV at -40 C and +16 mV at 85 C (``make blocks``, cv_step,
  commit 66db19d), because the replica's gate voltage falls faster with temperature than the
  varactor's mid-step voltage. The tap now mixes in a quarter of a weakly inverted diode's
  voltage, so vm falls by 0.3 mV/K, and the shift is within 2.4 mV at every process (cv_step,
  commit c9fb121) against a target of about 6 mV. The bias bench holds it to 6 mV at every corner.

The follower's loop has a phase margin of 112 to 114 degrees at typ, ss_cold and ff_hot
(bias_loop, commit 66db19d), and vrf settles within 1.1 us of a vref ramp from zero.

Control settling
----------------

With 5 kOhm DACs and 1 kOhm gate feeds the control node of each bank group (about 2.8 pF of
gates) settled with a time constant near 17 ns at ss_hot. 100 ns after the largest step vb was
still 3.3 mV short, and the phase was 5.2 degrees from its final value (beam, ss_hot, commit
04d5ce7). The DAC ladders now use R = 4 kOhm and the gate feeds 500 ohm, which cuts the time
constant by a quarter at the cost of about 0.1 mW more in the ladders. The settling error is now
1.3 degrees at typical but still 2.35 at ss_hot, where vb is 1.9 mV short, and 2.13 at ff_cold,
where vrf is 1.2 mV high (signoff run, commit da0568f). The DC power at typical rose to 0.54 mW.
Both misses are listed as open.

State table search
------------------

Ranking loss flatness first, as the architecture asked, chose sets whose phase error was 9.2
degrees RMS at 39 GHz for a spread of 2.8 dB (search at typical, commit 66db19d). Ranking phase
first gives 3.2 degrees with a spread of 5.5 dB. With this load the two rows cannot both be met,
so the search minimises phase error and charges 1 degree for each dB that a state's loss lies
more than 2.3 dB from the set's mean at any judged frequency. The loss spread rows are not met
and are listed as open.

Each operating point of the whole channel takes 40 to 90 Newton iterations, because ngspice
starts every ``sp`` analysis afresh and the DAC inverters flip between code pairs. The search of
one band therefore costs 60 to 100 CPU seconds. We accepted that for this cut.

Mismatch
--------

Three n260 states miss the 2.5 degree sigma by up to 0.23 degrees (mismatch, 20 samples, signoff
run, commit da0568f). Their code pairs have phase slopes of 1220 to 1540 deg/V, above the 1200 deg/V that the
architecture budgets, so the DAC and replica offsets move them most. The search's slope rule
acts only among near ties of 0.5 degrees, which is too narrow to keep them off the steep part.

Compression
-----------

The 39 GHz compression deck simulates each state from a 50-ohm source over input power and
brackets the 1 dB point. States with both codes on the C-V step compress first, down to -5.3 dBm
(compression, typ, signoff run, commit da0568f), against a stretch target of +3 dBm. The deck costs
about 20 CPU minutes because the whole channel is simulated at every step, the DACs included,
and it is the longest job of the sign-off run.

Sign-off set-up
---------------

The sign-off command could not find the coil pair of the coupler, which is a lumped subcircuit
outside the drawn core. The coupler's schematic entry therefore lists spice/coils.spice beside
its netlist. The top level includes the same file for the switched-inductor transformers, so
ngspice reports that the second definition of hybrid_coils is ignored. The two are the same
text.

Known gaps of the benches
-------------------------

The AC benches (sparams, mismatch and the table search) drive the DAC code inputs and the band
input from DC sources at 1.2 V at every corner, where the channel's standard-cell buffers would
give vdd (1.08 V at the slow corners and ff_hot, 1.32 V at ff_cold). The beam bench drives them
through the buffers. The DAC inputs pass two inverters on vref before the ladder, so the ladder
voltages are not expected to move, but this has not been simulated yet.
