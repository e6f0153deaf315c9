Design notes
============

These notes record where the first cut of Rigduo departed from the plan, and why. Each entry
gives the failure as it was seen, its cause, and the fix. Where a figure is quoted, the run that
made it is named: a bench command with its corner, and the commit it ran on.

Varactor banks
--------------

An anti-series pair of sg13_lv NMOS varactors with its channels at vrf and its body at vss has a
capacitance ratio of 2.6 at L = 0.3 um, 3.6 at 0.45 um and 4.5 at 0.6 um (10-finger pairs of
2 um fingers, 39 GHz, typical). The minimum is mostly the source and drain junctions on the RF
node, which do not scale with L, while the quality factor stays above 30 at every L. We use
L = 0.45 um, which matches the ratio of the reference design.

The C-V step is steep. Its 10 to 90% span is only six to nine DAC codes (``make blocks``,
cv_step, commit c9fb121: codes 12.4 to 21.3 at typical), so each bank has few useful codes and
the 1024 code pairs cover the circle with gaps of up to 37 degrees (load_coverage, commit
66db19d: 323 degrees covered at both 28 and 39 GHz). The plan's review expected 360 degrees over
the grid. The 16-state search still lands within 4 degrees RMS at typical, because it has two
controls to combine, but the gaps are the floor of the typical phase error.

Switched inductor
-----------------

The reference design's transformer (410 pH primary, k = 0.41) left a 48 degree gap at 28 GHz with
our varactors. A scan of the primary, secondary and coupling with the whole channel, searched
at typical, favoured a smaller primary, because the junction capacitance on the RF nodes lowers
the resonance. The chosen transformer is 180 pH, 250 pH and k = 0.35, with 65-finger banks
(search at typical, commit 66db19d: 3.8 degrees RMS at 28 GHz and 3.5 at 39 GHz; 200 pH gave 4.9
and 3.2, 220 pH gave 4.4 and 11.8). With the switch open, its 38 fF of Coff resonates the
secondary near 52 GHz, which lifts the primary's inductance at 28 GHz.

Varactor bias
-------------

The plan's complementary follower needs a PMOS follower whose gate sits below vss, since vrf is
only 0.15 to 0.3 V. Nothing would sink the replica's current or the charge that a full-scale code
step pushes into the RF and return nodes. rf_bias is therefore a flipped voltage follower: the
replica runs at a current fixed by a resistor from vref, and an NMOS sink to vss takes the
positive kick. A small NMOS follower from vref (a seventh of the replica's W/L) sources the
negative kick.

Three failures of the follower were met on the way:

- With vm at 0.75 V the follower's internal node sat only 10 to 40 mV above vrf at ff and 85 C,
  so the replica fell into triode and stopped tracking (midpoint moved by 65 mV over
  temperature). vm was lowered to about 0.5 V and the sink made long (2 um by 1 um), which keeps
  the replica's drain 100 mV or more above its source at every corner.
- A negative kick pulled vrf down by 107 mV, and the tap node vm, disturbed through the replica's
  gate capacitance, took about 30 ns to recover through a 120 kOhm divider. vrf was still 5 mV
  high 100 ns after the step, several degrees of phase. The tap now runs at about 30 uA and vm
  carries 4.1 pF, and the source device was widened to 20 um.
- The step midpoint still moved by -21 mV at -40 C and +16 mV at 85 C (``make blocks``, cv_step,
  commit 66db19d), because the replica's gate voltage falls faster with temperature than the
  varactor's mid-step voltage. The tap now mixes in a quarter of a weakly inverted diode's
  voltage, so vm falls by 0.3 mV/K. The shift is now within 2.4 mV at every process (cv_step,
  commit c9fb121), against a target of about 6 mV.

The follower's loop has a phase margin of 112 to 114 degrees at typical, ss_cold and ff_hot
(bias_loop, commit 66db19d), and vrf starts up within 1.1 us of a vref ramp.

State table search
------------------

Ranking loss flatness first, as the plan asked, chose sets whose phase error was 9.2 degrees RMS
at 39 GHz for a spread of 2.8 dB (search at typical, commit 66db19d). Ranking phase first gives
3.2 degrees with a spread of 5.5 dB. The two rows cannot both be met with this load, so the
search now minimises phase error and charges 1 degree for each dB that a state's loss lies more
than 2.3 dB from the set's mean at any judged frequency. The loss spread rows are not met and
are listed as open.

Each operating point of the whole channel takes 40 to 90 Newton iterations, because ngspice
starts every ``sp`` analysis from scratch and the DAC inverters flip between code pairs. The
search of one band therefore costs 60 to 100 CPU seconds. We accepted that for now.

Sign-off set-up
---------------

The sign-off command could not find the coil pair of the coupler, which is a lumped subcircuit
outside the drawn core. The coupler's schematic entry therefore lists spice/coils.spice beside
its netlist. The top level includes the same file for the switched-inductor transformers, so
ngspice reports that the second definition of hybrid_coils is ignored; the two are the same
text.
