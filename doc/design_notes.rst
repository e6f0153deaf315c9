Design notes
============

These notes record where Rigduo had to depart from its architecture document, and why. Each
entry gives the failure as it was seen, its cause and the fix. A quoted figure names the run that
made it: the bench, its corner and the commit it ran on, or the working state it ran on when no
commit carried it.

RF devices
----------

The first cut simulated its varactors and band switch on sg13_lv_nmos with the default
rfmode=0. That model is quasi-static, with no NQS, gate resistance or substrate network, and it
showed a 0.45 um varactor with a Q near 25 at 39 GHz. Every MOS device on the RF path is now
sg13_lv_rf_nmos (rfmode=1), built of m copies of one-finger cells (banks) or two-finger cells
(switch), because the model's gate resistance and substrate network belong to each instance.

The unit-cell bench in ``make blocks`` (benches/unit_cell.py, typical, hand run on the working
state of commit e9749de) gives one cell of 1 um x L at 28 and 39 GHz. At 39 GHz, mid-step:

.. list-table::
   :header-rows: 1

   * - Arrangement
     - L (um)
     - Ratio
     - Q, low C / mid / high C (rfmode=1)
     - Mid-step Q, rfmode=0
   * - 1: channel on the RF node, gate on a bypassed control node
     - 0.13
     - 1.84
     - 6.2 / 4.2 / 5.2
     - 39
   * - 2: gate on the RF node, channel on a control node bypassed by 1.2 pF
     - 0.13
     - 1.96
     - 16.1 / 6.5 / 9.1
     - 26
   * - 3: anti-series pair, gates out, channels on the control node
     - 0.13
     - 1.81
     - 7.5 / 4.8 / 5.7
     - 27
   * - 4: gate on the RF node at the control voltage, channel on vrf
     - 0.13
     - 1.92
     - 13.1 / 6.5 / 8.7
     - 25
   * - 4
     - 0.2
     - 2.53
     - 8.9 / 3.8 / 6.8
     - 30
   * - 4
     - 0.3
     - 3.31
     - 5.7 / 2.4 / 4.6
     - 33

The quasi-static model overstates Q three to ten times. Under the RF model the first cut's
arrangement 1, whose drain and source junctions sit on the RF node, is the worst. We use
arrangement 4. The gates sit on the pi nodes, which take their control voltage through 2 kOhm
rppd feeds behind two series DC blocks per load (Cin at the coupler port, Cpi in series with the
transformer's primary). The channels sit on vrf, which is a bypassed bias node already, so no
control node carries a bypass. The DC blocks lie in paths of 50-ohm level, where they cost almost
no tuning ratio. The relation between gate and channel is the first cut's (gate at the control
voltage, channel at vrf), so rf_bias keeps its sign and its trim.

Loads on the RF device
----------------------

With a ratio of 2 to 3 the pi network covers 360 degrees only near its resonances. The loads'
reflections then reach every phase only because their losses pull the reflection circle around
the origin. In the shifter the coupler's leakage from input to output adds to that, so the loads
must surround the coupler's leakage point rather than the origin. We sized the loads with a
nodal probe of one load, then of the whole RTPS core, then with the table search itself on the
transistor-level channel at typical (scripts outside the repository; the figures below come from
the sparams bench). The parameters were the two bank sizes, the two DC blocks, the transformer's
primary, secondary and coupling, the coupler's centre and the varactor length.

The attempts that follow are design changes, each with its own sparams figures. They are the
records for the phase and loss rows that stay open.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Phase error 28 / 39 GHz (deg)
     - Mean loss n261 / n260 (dB)
     - Loss spread n261 / n260 (dB)
   * - 1
     - L 0.25 um, C1 24 cells, C2 54 cells, Cin 0.42 pF, Cpi 0.84 pF, transformer 390 pH /
       477 pH, k 0.513, coupler at 33 GHz, no wiring on the pi nodes
     - typ 42.1 / 4.29, ss_hot 42.2 / 13.1, ff_cold 41.6 / 8.9
     - typ 17.8 / 16.6, ss_hot 19.9 / 18.3, ff_cold 15.1 / 14.8
     - typ 3.1 / 2.9, ss_hot 3.9 / 7.3, ff_cold 3.2 / 3.8
   * - 2
     - C1 28 cells, C2 53 cells, Cin 0.32 pF, primary 310 pH, k 0.473, coupler recentred at
       36.7 GHz, 20 fF of estimated wiring on each pi node
     - typ 12.3 / 6.2, ff_cold 8.4 / 10.0, ff_hot 5.2 / 3.3
     - typ 14.6 / 17.0, ff_cold 14.0 / 15.2, ff_hot 15.2 / 16.5
     - typ 3.7 / 4.9, ff_cold 4.0 / 7.2, ff_hot 4.3 / 5.0
   * - 3
     - C1 31 cells, with the load pair drawn and extracted (15 fF on n1, 23 fF on n2, 7 fF on
       p2 and on the coupler port, 21 fF on the secondary)
     - typ 36.5 / 14.8, ss_cold 36.9 / 23.2, ss_hot 36.7 / 14.4, ff_cold 36.6 / 20.9, ff_hot
       35.7 / 14.9 (extracted)
     - typ 12.9 / 16.0, ss_hot 14.8 / 16.7, ff_cold 12.1 / 14.9 (extracted)
     - typ 2.8 / 4.2, ss_cold 3.6 / 8.1, ff_hot 4.1 / 6.8 (extracted)
   * - 4
     - Banks drawn as the kit's rfnmos cells (C1 32, C2 52 units, 38 fF on n1 and 60 fF on n2),
       then retuned against that extraction: Cin 0.26 pF, Cpi 0.76 pF, transformer 280 pH /
       385 pH with k 0.422, coupler recentred at 39.1 GHz, search off the foot of the step
     - typ 4.3 / 5.4, ss_cold 15.1 / 11.3, ss_hot 10.5 / 6.5, ff_cold 13.0 / 9.1, ff_hot
       5.4 / 6.4 (extracted)
     - typ 14.2 / 13.3, ss_cold 14.2 / 13.5, ss_hot 14.7 / 14.3, ff_cold 15.1 / 12.9, ff_hot
       15.7 / 14.1 (extracted)
     - typ 3.9 / 4.2, ss_cold 5.1 / 4.8, ss_hot 3.6 / 4.4, ff_cold 5.5 / 4.6, ff_hot 8.0 / 5.3
       (extracted)
   * - 5
     - Attempt 4 with the band switch gates held at RF ground (2 pF at the band driver), and the
       table searched on the real-number model
     - typ 4.9 / 5.8, ss_cold 20.9 / 12.2, ss_hot 11.9 / 6.7, ff_cold 10.5 / 9.4, ff_hot
       5.9 / 6.3 (extracted)
     - typ 14.1 / 13.4, ss_cold 14.5 / 13.3, ss_hot 15.3 / 14.0, ff_cold 14.4 / 12.9, ff_hot
       14.8 / 14.2 (extracted)
     - typ 4.0 / 4.4, ss_cold 6.8 / 4.6, ss_hot 4.6 / 4.4, ff_cold 7.9 / 4.7, ff_hot 5.9 / 5.4
       (extracted)
   * - 6
     - Attempt 5 with dac5 as an R-2R ladder whose span network puts its codes on 0.40 to
       0.98 V, and the search's slope cap at 1200 deg/V
     - typ 2.4 / 2.9, ss_cold 11.8 / 11.8, ss_hot 7.1 / 4.7, ff_cold 10.6 / 8.9, ff_hot
       5.6 / 3.0 (extracted)
     - typ 14.8 / 14.2, ss_cold 14.6 / 13.9, ss_hot 15.2 / 14.9, ff_cold 15.1 / 13.4, ff_hot
       15.8 / 14.9 (extracted)
     - typ 3.5 / 4.9, ss_cold 4.4 / 6.4, ss_hot 5.1 / 4.8, ff_cold 9.6 / 5.5, ff_hot 6.6 / 5.4
       (extracted)
   * - 7
     - Attempt 6 with the rf_bias tap retrimmed to hold the C-V step's midpoint over temperature
       (Varactor bias), and the foot rule taken at 27 and 85 C
     - typ 2.4 / 3.1, ss_cold 4.8 / 6.1, ss_hot 6.8 / 7.2, ff_cold 6.2 / 6.4, ff_hot
       5.7 / 8.7 (extracted)
     - typ 14.8 / 14.0, ss_cold 14.0 / 13.7, ss_hot 15.7 / 14.9, ff_cold 14.6 / 13.2, ff_hot
       16.5 / 14.6 (extracted)
     - typ 3.5 / 4.9, ss_cold 4.6 / 4.4, ss_hot 3.8 / 7.4, ff_cold 5.7 / 5.2, ff_hot 5.2 / 5.4
       (extracted)

Attempt 1 ran as ``signoff sim signoff/rigduo.toml sparams --corner typ`` and as the stand-alone
sparams bench at ss_hot and ff_cold, on the schematic of the working state before commit 815c45d.
Attempt 2 ran as the stand-alone bench on the same schematic with the estimated wiring added to
the built load netlist (ss_cold and ss_hot did not finish before the next change). The table
search on attempt 2's grid, run again offline with loss weights from 1 to 0 degrees per dB, gave
12.3 degrees at 28 GHz every time, so that miss is the load's coverage and not the search's trade
against loss. Attempt 3 is the design as it stands, and its figures come from the CI run of commit 0ddde41 on
the extracted load pair (the README's table).

The loads reach every phase only in a thin ring around the coupler's leakage point, so a few
femtofarads on a pi node, or a corner's shift of the C-V step, open a gap in the ring. On the
schematic with estimated wiring the search reached 4.8 and 4.6 degrees at typical in a probe of
attempt 3's sizes, but the extraction's wiring and couplings moved the typical figures to 36.5
and 14.8 degrees.

Attempt 4 tuned the loads against the layout. The rfnmos cells more than doubled the pi-node
wiring, and with attempt 3's DC blocks and coils the 28 GHz error stayed at 35.7 degrees. We
simulated one extracted load as a five-port (the coupler side, both ends of the primary, the
secondary and the C2 gate node) over all 1024 code pairs, once per band, at the search's and the
held conditions of the five corners. Numpy then added the transformer, small changes of Cin and
Cpi and the coupler (from its own small ngspice run) and ran the project's table search on the
result, which let a coordinate search weigh every corner at once (scripts outside the
repository). That model reproduced the n260 figures of the sparams bench to 0.4 degrees and the
n261 figures to 2.5 degrees, because it takes load B to equal load A. The figures in the table
come from the CI run of commit f9cc163 (the same to the last digit as ``signoff sim
signoff/rigduo.toml sparams`` on commit da73404, which has the same circuit). The
phase rows at 39 GHz hold at every corner and phase_error_28g_typ is met. phase_error_39g_typ
misses by 0.4 degrees, and phase_error_28g misses by 0.1 degrees at ss_cold, where the table
searched at 27 C is held at -40 C. The C-V step's top shifts with temperature (bias_tracking),
and the steep pairs near the leakage point carry that shift into phase. A lower slope cap gave
no relief: at 600 deg/V the model's error rose to 15 to 26 degrees at every corner.

Attempt 5 comes from the CI run of commit 08739b8. It changes no load, so it is a record for the
phase rows and not for the loss rows. The section on the real-number model compares its tables
with a transistor-level search of the same circuit.

Attempt 6 comes from ``make sparams CORNER=...`` at each of the five corners on commit eb70169,
on the extracted load pair (the same netlist as the sign-off). It changes no load either. Every
phase row is met at every corner, with the typical rows at 2.4 and 2.9 degrees, while the
band-wide rows still miss (15.3 to 22.4 degrees in n261, 18.1 to 21.8 in n260). The section on
the control DAC's span gives the change.

Attempt 7 comes from ``make sparams CORNER=...`` at the five corners on commit 9ddcc46 (extracted
load pair). It adds the retrimmed tap of the section on the varactor bias to attempt 6. Holding the
step's midpoint took the cold corners from 11.8 to 4.8 degrees at 28 GHz and from 11.8 to 6.1 at
39 GHz (ss_cold), and the worst centre row over the corners is now 8.7 degrees (39 GHz, ff_hot).
With the midpoint held, the foot moves by about one LSB each way, and a foot rule over -40, 27
and 85 C left out codes 3 to 8 at typical, which took the typical 39 GHz row to 5.54 degrees
(``make sparams CORNER=typ``, commit 5f2d7c7). The rule now looks at 27 and 85 C only (State
table search). Among the band-wide rows, n261 at ss_cold (13.6 degrees) is now met, and the rest
lie between 15.3 and 22.0 degrees. The CI run of commit 3a2b209 (the README's table) gave the
same sparams figures to the last digit.

Loss stays 2 to 9 dB above the 11 dB row in every attempt. The review's probes expected about
17 dB at 28 GHz, and lossless varactors lifted their worst state only to a reflection magnitude of 0.26 to 0.46. A
load that reaches every phase with a capacitance ratio near 2.5 must sit near its resonances,
where the coils' Q of 12 and the varactors' Q of 3 to 9 set the loss. We take the loss rows to be
out of reach on this kit's varactor, and they stay listed as open with these records.

Attempts 1 to 4 each have a plain-text record of their own as well, which gives the run, the
corners that ran and those that did not, and in the fourth the bound search of the design review
(D7 and E7). The locked limits name these records for the two mean loss rows.

Switched inductor
-----------------

The reference design's transformer (410 pH primary, k = 0.41) was sized for varactors with a
ratio of 3.4. Our ratio near 2.5 needs the inductance to follow the band more closely, so the
coupling is a little higher (k = 0.422, primary 280 pH, secondary 385 pH). With the switch open, its Coff
resonates the secondary well above 40 GHz and leaves the primary near its own inductance.

Layout of the load pair
-----------------------

The first drawing of load_pair placed every varactor as the kit's rfnmos cell in two long rows.
Its extraction put 184 fF on each load's n2 node and 91 fF on n1 (signoff extract, working state
of commit daf458c), more than the banks themselves, and the shifter lost its coverage. Most of it
was the cells' own gate and guard rings, about 2.4 fF per cell on the gate net. The second drawing
used a few rows of shared diffusion with one guard ring per bank, which gave 16 fF on n1, 23 fF on
n2 and 7 fF on p2 (signoff extract, commit 4dd13bb), but the review asked for the kit's RF cells.

The banks are now the kit's rfnmos cell again, with four fingers of 1 um / 0.25 um per cell, so C1
has 32 units (8 cells) and C2 52 units (13 cells) per load instead of 31 and 53. Each bank is two
rows of cells in an A B B A order with a dummy cell at each row end; the second row is the first
turned half round with A and B swapped, so both loads see the same wiring. Neighbouring cells share
their guard ring sides, the rings keep only those side contacts, each gate ring takes one via to a
Metal2 bus (A above its row, B below), and sources and drains join on a Metal2 strap to vrf on the
axis. The extraction gives 37.9 fF on n1, 59.6 fF on n2 and 5.4 fF on p2, the same for both loads
(signoff extract on commit b30ff1d). About 1.1 fF per cell is the gate ring against the
cell's own source and drain contacts and most of the rest is the gate ring against its guard ring,
so this is more than twice the pi-node wiring of the shared-diffusion drawing. The two loads'
reflections differ by at most 0.027 degrees at 39 GHz (load_pair sign-off, balance row, on commit
b30ff1d), and by at most 0.0064 degrees with the retuned DC blocks (CI run of commit f9cc163). The schematic follows the cells: MC1 is w=4u ng=4 m=8
and MC2 w=4u ng=4 m=13, so the RF model now gives each four-finger instance its 40 ohm of gate
resistance, while the extracted netlist simulates every varactor finger on the RF model
(rfmode=1) on its own. The band switch is still one RF cell per load.

Varactor bias
-------------

rf_bias is a flipped voltage follower: the replica runs at a current fixed by Rbias from vref,
a sink to vss takes the positive kick, and a small NMOS follower from vref sources the negative
kick. vm is a tap of vref with three quarters of a weakly inverted diode's voltage mixed in.

The first cut's sink ran in triode (Vds = vrf of 0.1 to 0.25 V against a Vdsat up to 0.33 V), so
the loop's DC gain was 7 to 10 dB. No thin-oxide sink can stay saturated there while the replica
keeps its drain 100 mV above saturation at ff_hot, because its threshold is only 0.14 to 0.17 V.
The sink is now a thick-oxide sg13_hv_nmos of 160 um / 0.45 um in weak inversion, whose threshold
of 0.53 to 0.73 V holds the replica's drain up. The loop gain is 20.6 to 24.0 dB and the phase
margin 52 to 65 degrees over the five corners, and the sink keeps 36 to 112 mV above its Vdsat
(bias bench, hand runs on the working state of commit 815c45d). The replica is 400 um x 0.25 um
and Cvm 6.5 pF, so a negative kick moves vm by no more than before.

The C-V step of the RF varactor is shaped differently from the quasi-static one. Its 10% point
held within 4.7 mV from -40 to 85 C, so the bias tracked the threshold, but its top flattens with
temperature at 39 GHz (the 90% point moved by -39 and +30 mV), which dragged the midpoint by 17 to
20 mV. The bias_tracking row, written for the midpoint, was therefore missed at every corner.

The bias bench runs on the extracted load pair, as the RF benches do. There the sink is 32 fingers
from vrf to vss on one gate net, and the bench moves every finger's gate onto the node behind the
injection sources. It stops when it finds no such device or more than one gate net. The loop is
measured at code 16 and at both ends of the largest step of the table that the sparams bench
searches at that corner, and each row takes the worst of them. The codes hardly matter: the four
states differ by 0.01 dB and 0.4 degrees at most, because the varactors reach vrf only through
their capacitance. The start-up run lasts 8 us after the 1 us ramp of vref and counts from the
ramp's end. If vrf has not stayed within 1 mV of its operating point for the last microsecond,
the bench fails. On the drawn pair as it was, the midpoint still moved by 18.9 mV at typ and 19.0
mV at ss_cold (``signoff sim signoff/rigduo.toml bias``, the bench of commit 911c5ad on the drawing
of commit 975fb8e).

The midpoint less vrf falls by 0.32 mV/K from -40 to 85 C, almost linearly, so vrf has to rise
by that much instead of 0.58 mV/K. We took the slope from the tap rather than from the replica,
which leaves the loop as it was. The diode is now 110 um x 0.5 um with 240 kOhm from vref, about
a fifth of its former current density, so d falls by 0.74 mV/K. Rmix of 5 kOhm gives d three
quarters of vm, and Rtop and Rbot (19.4 and 106 kOhm, Rbot 1 um wide) keep vm at 0.43 V at 27 C.
vrf at typ moved by 0.4 mV. At 27 C on the ss and ff processes it moved by about +12 and -11 mV
(hand runs of rf_bias alone), because the diode's larger share of vm carries its process shift
too, so the tables searched at those corners are not the former ones. A longer diode was no help.
At L = 2 um a diode of 200 um came close, but it widened the block from 124 um to 276 um, and at
L = 10 um the midpoint moved more than before. A denser replica also flattens vrf. A tenth of
Rbias, on the former tap, took the midpoint's shift to 7.9 mV at typ, but its sink left saturation
(the bias fault's run). A quarter of Rbias with a 2 um diode of 110 um came near 5 mV in hand runs
of rf_bias alone, at about 0.1 mW more dc_power. The drawn block keeps its width, LVS and DRC
are clean, and the load pair's balance row holds (``signoff run signoff/load_pair.toml``, commit
3009f7d).

.. list-table:: Bias rows on the extracted pair after the retrim (``signoff sim signoff/rigduo.toml bias --corner NAME``, commit 3009f7d)
   :header-rows: 1

   * - Corner
     - Midpoint shift (mV)
     - 10% point shift at -40 / 85 C (mV)
     - Loop gain (dB)
     - Phase margin (deg)
     - Sink margin (mV)
     - Start-up (us)
   * - typ
     - 1.27
     - +18.7 / -18.9
     - 22.17
     - 55.1
     - 78.8
     - 0.063
   * - ss_cold
     - 1.43
     - +19.1 / -16.1
     - 22.79
     - 50.3
     - 65.4
     - 0.080
   * - ss_hot
     - 1.43
     - +19.1 / -16.1
     - 20.64
     - 59.8
     - 66.1
     - 0.087
   * - ff_cold
     - 1.82
     - +17.4 / -21.9
     - 23.99
     - 50.0
     - 88.6
     - 0.044
   * - ff_hot
     - 1.82
     - +17.4 / -21.9
     - 21.54
     - 59.6
     - 87.0
     - 0.048

The midpoint now holds, and the 10% point moves by 16 to 22 mV instead, so the foot codes that
the search leaves out now differ with temperature (12 to 14 at typ, where they were 13 and 14).
The sparams bench at the five corners shows what the phase rows follow. Against the CI run of
commit 5796db6, which simulated the same circuit with the former tap, the worst phase_error_28g
fell from 20.9 to 17.3 degrees (ss_cold) and the worst phase_error_39g from 12.2 to 8.5 degrees
(now at ff_hot), while the typical centre rows moved by 0.03 degrees at most:

.. list-table:: sparams rows before (CI run of commit 5796db6) and after the retrim (``signoff sim signoff/rigduo.toml sparams --corner NAME``, commit 5ae9331)
   :header-rows: 1

   * - Row
     - typ
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - phase_error_28g (deg)
     - 4.86 / 4.89
     - 20.9 / 17.3
     - 11.9 / 12.3
     - 10.5 / 7.33
     - 5.94 / 7.39
   * - phase_error_39g (deg)
     - 5.76 / 5.76
     - 12.2 / 7.50
     - 6.71 / 7.55
     - 9.4 / 8.08
     - 6.28 / 8.51
   * - phase_error_band_n261 (deg)
     - 14.2 / 14.5
     - 28.4 / 20.2
     - 18.2 / 18.9
     - 18.8 / 16.2
     - 19.7 / 15.9
   * - phase_error_band_n260 (deg)
     - 18.0 / 18.3
     - 19.7 / 16.2
     - 18.8 / 14.4
     - 18.1 / 20.6
     - 21.6 / 16.6
   * - loss_spread_n261 (dB)
     - 3.98 / 3.99
     - 6.85 / 3.13
     - 4.58 / 3.35
     - 7.93 / 5.04
     - 5.92 / 4.79

At the hot corners the centre rows rose by 0.4 to 2.2 degrees, which we have not traced further.
With the binary DAC the beam bench at typ gives 0.441 mW of dc_power (0.428 mW in the CI run of
commit 5796db6) and 0.014 degrees of settling_39g (``signoff sim signoff/rigduo.toml beam --corner
typ``, commit 23fc6db). On attempt 7 (this tap with the span DAC, commit 9ddcc46) the mismatch bench gives at most
1.09 degrees (state 12) and 0.156 dB (state 3) over its 20 samples, and the beam bench at typ
applies all 32 entries, settles to 0.021 degrees and draws 0.552 mW at its worst entry
(``signoff sim signoff/rigduo.toml mismatch`` and ``beam``, ``--corner typ``). The compression
bench was not rerun with this change. The sink's margin at ss_cold grew from 36 to 65 mV, because vrf at -40 C
sits 29 mV higher. The C-V runs sweep -40, 27 and 85 C at each corner's process and supply, so
the two ss corners and the two ff corners share their tracking figures. On the schematic the
shift is larger, at most 4.2 mV (ff process at 85 C; C-V step bench of ``make blocks``, commit
3009f7d).

The bench takes 154 to 201 s of CPU per corner, of which the table search is 123 to 166 s and
the seven ngspice runs the rest.

Mismatch
--------

The tap resistors are now 2 um wide and the diode 40 um x 2 um. From single-offset sensitivities
sigma(vrf) is 0.42 mV (replica 61%, diode 19%, Rtop 9%), within the 0.5 mV budgeted. A 300-seed
Monte Carlo with the kit's full mismatch gives 0.63 mV, because the kit draws a 2 nm length error
once per instance, and on the replica alone that is 0.52 mV, which no width reduces. The R-2R
DAC of the first cut used units of 2 um x 30.6 um (4.0 kOhm), and its output sigma was 0.53 mV in a
200-seed run of the ladder, against 1.13 mV before. The binary-weighted DAC that replaced it (see
Control settling) keeps the unit width.

The kit draws each instance's length and width error once (sigma 2 nm in length), and the m
copies of one instance share that draw. Fingers that are drawn apart and extracted as separate
instances draw independently, so a bank of N drawn units carries a relative length error of
2 nm / L / sqrt(N). At L = 0.25 um a single unit gives 0.8%:

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn units N
     - Length sigma
     - Relative
   * - C1 bank
     - 32
     - 0.35 nm
     - 0.14%
   * - C2 bank
     - 52
     - 0.28 nm
     - 0.11%
   * - rf_bias replica
     - 80
     - 0.22 nm
     - 0.09%

On vrf, the replica's length term falls from 0.52 mV (the schematic's single instance) to about
0.06 mV in the drawn block.

The mismatch bench includes the extraction as it stands, so every varactor unit, switch finger and
replica finger is its own instance (443 MOS instances on the rfnmos banks, against 63 in the merged
netlist). The
nominal table search and the corner benches keep the merged netlist. Read finger by finger with
ngspice's default options, one sample's 16 states took 8.3 minutes (hand run at typ, seed 7, commit
4dd13bb). Sparse 1.3 spent seconds reordering the 12k-equation matrix at each operating point, and
with the replica's fingers apart under mismatch Newton needs 35 to 230 iterations (seeds 7, 11 and
12), so the default itl1 of 100 sent half the states into gmin stepping of over 1000 iterations.
The sample deck now sets klu and itl1=400 and runs each distinct code pair once, at 39 GHz only. It
takes about 20 s, and its S21 agrees with the Sparse run to 1e-4 degrees. Most of a sample's time
is now the table search on the merged netlist (about 2 minutes).

Over 20 samples (``signoff sim signoff/rigduo.toml mismatch --corner typ``, on the shared-diffusion
banks of commit 4dd13bb with this bench change, before the rfnmos cells of commit b30ff1d) the
phase sigma lies between 0.19 degrees (state 8) and 0.96 degrees (state 5), and the gain sigma
between 0.05 dB and 0.19 dB (state 2). With merged fingers the worst state had 1.37 degrees and
0.22 dB (mismatch, CI run of commit 0ddde41). The run took 11 minutes, with the sign-off command
running eight samples at a time. On the rfnmos banks and the retuned loads the worst state has
1.01 degrees (state 11) and 0.084 dB (state 2) over the 20 samples (mismatch, CI run of commit
f9cc163).

Control settling
----------------

The DC blocks put Cin and Cpi on the control nodes behind the 2 kOhm feeds, so va carries about
2.4 pF and vb about 1.9 pF. The largest step of the table (codes 19/31 to 30/17 and back) moves va
up and vb down, and that excites the slow mode. The Cpi of both loads sits between n1, which va
reaches through the transformer's primary, and n2, which vb feeds, so a step of va against vb
charges 1.7 pF through both DAC outputs and both pairs of feeds in series. With the first cut's
R-2R ladders (R = 4 kOhm) this mode had a time constant of 21 ns at typical and 25 ns at ss_hot
and ss_cold. 100 ns after the strobe, va and vb were still 8.3 mV and 7.0 mV from their final
values at ss_hot, and the phase error was 4.07 degrees (3.31 at ss_cold, 1.21 at typical; beam, CI
run of commit 0ddde41).

The control step deck (benches/control_step.py) runs the whole top on the extracted load pair
without a carrier and steps the codes through the logic's output buffers. In it n1 and n2 settle
with the same time constant and opposite signs, vrf stays within 0.05 mV, and halving Cpi removes
the tail. The DAC output resistance and Cpi therefore set the mode. The 1.08 V logic level plays
no part, because the DAC drivers run from vref.

A smaller ladder R was not an option. The ladders draw most of dc_power (0.36 of the 0.42 mW at
codes 19/31 at typical, by the ladder formula), so an R-2R ladder with R = 2 kOhm would have taken
the worst entry's 0.505 mW well past 0.6 mW. dac5 then became a binary-weighted resistor DAC with a 2 kOhm output at every code (it has since become an R-2R ladder with a span network, see Control DAC span). Leg k is 64 kOhm / 2^k,
and a 64 kOhm termination leg to vss keeps the output at vref code / 32. Such a DAC draws
v (vref - v) / Rout from vref, at most 0.18 mW at code 16, where the R-2R ladder of 4 kOhm drew
0.24 mW. The drivers are scaled with their legs, so Ron is 1.1% of every leg, and the termination
leg has an NMOS of the LSB driver's size in series. This also took the worst INL from 0.13 to
0.01 LSB (dac5 check at typical, hand runs on commits 3d2f108 and 31ef697), because the R-2R
termination had no driver resistance to match its legs.

The control step deck gives the figures below (hand runs on commit 3d2f108 before the change and
31ef697 after it).
The phase bound multiplies each gate voltage's residual by the deck's own slope of 1000 deg/V
(the search's cap is 1200 deg/V) and adds the two. It is pessimistic: before the change it gave
19.5 degrees at ss_hot where the beam bench measured 4.07.

.. list-table::
   :header-rows: 1

   * - Corner
     - DAC
     - Time constant (ns)
     - va / vb residual at 100 ns (mV)
     - n1 / n2 gate residual at 100 ns (mV)
     - Phase bound (deg)
     - Power at 19/31 (mW)
   * - typ
     - R-2R, 4 kOhm
     - 21.1
     - 3.72 / 3.27
     - 4.58 / 4.06
     - 8.63
     - 0.424
   * - typ
     - binary, 2 kOhm
     - 11.9
     - 0.10 / 0.09
     - 0.13 / 0.16
     - 0.28
     - 0.266
   * - ss_hot
     - R-2R, 4 kOhm
     - 25.6
     - 8.47 / 7.34
     - 10.49 / 9.08
     - 19.5
     - 0.381
   * - ss_hot
     - binary, 2 kOhm
     - 14.8
     - 0.47 / 0.41
     - 0.66 / 0.65
     - 1.29
     - 0.238
   * - ss_cold
     - R-2R, 4 kOhm
     - 25.2
     - 7.89 / 6.85
     - 9.77 / 8.49
     - 18.2
     - 0.383
   * - ss_cold
     - binary, 2 kOhm
     - 14.6
     - 0.42 / 0.36
     - 0.58 / 0.56
     - 1.14
     - 0.238

With the binary DAC the beam bench gives 0.64 degrees at ss_hot (``signoff sim
signoff/rigduo.toml beam --corner ss_hot`` on the working state of commit 31ef697), with tails
of 0.95 mV on va, 0.86 mV on vb and 0.38 mV on vrf, all 32 entries applied, and 0.385 mW of
supply power at the worst entry. The search found a different table at this change, so the
largest step was 31/0 to 0/18, which crosses the bands, and then 0/18 to 23/0. The deck gives
0.89, 0.78 and 0.39 mV for the first of these. That step is large enough to show a second,
smaller tail on vrf (37 ns), which the large swing of va and vb kicks through the varactors.
On the retuned loads the CI run of commit f9cc163 gives 0.0009 to 0.027 degrees over the five
corners and 0.428 mW of dc_power at typical. Its table moved again, so the beam bench's step at
ss_hot is entries 21 to 29 and back, with tails of 0.49 mV on va, 0.47 mV on vb and 0.21 mV on
vrf. That step swings va and vb less than the deck's, whose bound stays the worst case.

The deck's va and vb residuals before the change agree with the beam bench's tails at ss_hot
(8.5 and 7.3 mV against 8.3 and 7.0 mV). Under the kit's mismatch the DAC output sigma at code 16 is
0.41 mV, against 0.54 mV for the R-2R ladder (200 seeds each, DAC alone at typical, hand runs on
the two commits). The mismatch rows have not been run on this change.

Control DAC span
----------------

The binary DAC put its 32 codes over the whole 0 to 1.2 V rail, while the varactors' C-V step
covers only about a third of it (codes 14.6 to 24.3 at ss). Near mid-step one LSB moved a state by
22 to 31 degrees, as far as the states are apart, so the table held two states on one code pair
(states 3 and 4, and 5 and 6, of n261 at ss) and no search rule could mend that. The phase misses
of attempt 5 (20.9 degrees at 28 GHz at ss_cold, 5.76 at 39 GHz at typical) came from this and not
from temperature alone.

dac5 is now an R-2R ladder of rppd, as the specification names it, with an rppd span network at
its output: 1.5R to vref and 3R to vss. The ladder gives vref code / 32 behind R, so the output is
vref (1/3 + code / 64), 0.400 to 0.981 V at 1.2 V, behind R / 2. The 32 codes then cover the step
at every process with a few codes of plateau at each end, and the LSB is 18.75 mV. Every resistor
is a 5.5 kOhm unit (2 um x 42.17 um), 1.5R being one unit in series with two in parallel, so the
ratios hold at every corner. The five drivers are alike (Ron about 90 ohm, 0.8% of a 2R leg) and the
termination leg has the same NMOS in series, held on from vref.

R sets both budgets that the span network loads. At R = 5.5 kOhm one DAC draws at most 0.246 mW
from vref (code 11) at typical, and the worst pair with rf_bias stays under 0.55 mW. The slow mode
of va against vb (Control settling) sees R / 2 = 2.75 kOhm. The control step deck on the extracted
load pair at ss_hot, with the largest swing the DAC can make (codes 0/31 to 31/0 and back), gives
a tail of 16.3 to 16.7 ns on va, vb and the four gate nodes, 1.2 mV left on va and 1.5 mV on the
gates 100 ns after the strobe, and 0.05 mV on vrf (benches/control_step.py --corner ss_hot --codes
0 31 31 0, working state of commit f4c2c59). Its phase bound at 1000 deg/V is 3.0 degrees, against
the beam bench's measured settling of the table's own largest step (see below).

The dac5 check (benches/dac5_check.py in ``make blocks``, run on commit eb70169) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 / 31 (V)
     - Worst INL / DNL (LSB)
     - Rout (kOhm)
     - Worst vref power (mW)
     - 1/4 LSB settling into 2.1 pF (ns)
   * - typ
     - 0.4010 / 0.9806
     - 0.065 / 0.075
     - 2.75
     - 0.246
     - 29.5
   * - ss_cold
     - 0.4009 / 0.9806
     - 0.056 / 0.069
     - 3.00
     - 0.226
     - 32.2
   * - ss_hot
     - 0.4011 / 0.9805
     - 0.068 / 0.081
     - 3.06
     - 0.222
     - 32.8
   * - ff_cold
     - 0.4010 / 0.9807
     - 0.068 / 0.071
     - 2.45
     - 0.276
     - 26.3
   * - ff_hot
     - 0.4012 / 0.9806
     - 0.085 / 0.084
     - 2.50
     - 0.271
     - 26.9
   * - ss, -40 C, 1.08 V, bcs
     - 0.4011 / 0.9804
     - 0.068 / 0.084
     - 2.46
     - 0.276
     - 26.4
   * - ff, 85 C, 1.08 V, wcs
     - 0.4010 / 0.9807
     - 0.069 / 0.069
     - 3.06
     - 0.222
     - 32.7
   * - ff, 27 C, wcs
     - 0.4009 / 0.9808
     - 0.062 / 0.063
     - 3.02
     - 0.224
     - 32.4
   * - ss, 27 C, bcs
     - 0.4012 / 0.9803
     - 0.074 / 0.091
     - 2.48
     - 0.273
     - 26.7

The C-V step bench of ``make blocks`` (benches/cv_step.py, on the load sheet with the retrimmed
tap, commit 9ddcc46) puts the step's 10% point at code 6.9 at typical and between codes 3.9
(ff_hot) and 10.2 (ss_cold) over the corners, and its 90% point between codes 21.0 (ff_cold) and
24.7 (ss_hot), so the 32 codes span the step at every corner with a few codes of plateau beyond
each end.

INL is taken against vref (1/3 + code / 64) with no endpoint fit. Under the kit's mismatch the
output sigma is 0.33 mV at code 16 and 0.35 mV at code 11 (60 seeds, DAC alone at typical, hand
runs on commit eb70169), against 0.41 mV for the binary DAC and the 0.8 mV budgeted.

The search's slope cap is in degrees per volt, and its slopes are now taken from the DAC levels
that the model's block run measures rather than from a fixed 37.5 mV step. At 1000 deg/V the
n261 table at typical still held states 3 and 4 on one pair and 5 and 6 on another (0/13 and 0/9),
because the pairs between them were steeper, and gave 8.99 degrees at 28 GHz (``signoff sim
signoff/rigduo.toml sparams --corner typ`` on commit f4c2c59). The cap is now 1200 deg/V. The DAC's
sigma has fallen to less than half its budget, which keeps the mismatch sum at about 1.5 degrees
true sigma, and the settling bound above scales to 3.6 degrees for the worst swing the DAC can
make. With it the model's n261 table at typical reaches 2.33 degrees at 28 GHz. The foot rule
is unchanged in its shares (2% and 10% of the step), and on the finer LSB it drops codes 5 to 7
at typical and 5 to 8 on slow devices. The search also drops, at the typical process, every pair
whose DC power from vref with rf_bias exceeds the dc_power row (none does at R = 5.5 kOhm), and
prints the worst chosen pair's power at every corner.

In the CI run of commit 3a2b209 the beam bench applies all 32 entries at every corner and settles
to within 0.0079 to 0.597 degrees 100 ns after the strobe, the largest at ss_hot, where the table's
largest step (entries 20 to 28) leaves 0.91 mV on va and 0.83 mV on vb. dc_power is 0.552 mW at
typical, against 0.428 mW with the binary DAC, because the span network draws from vref at every
code.

State table search
------------------

The search keeps a hard cap of 1200 deg/V on a pair's phase slope in every pass, scans the start
phase and the loss level at the band centre, and then refines one state at a time against a cost
that counts the RMS error at every judged frequency (the band edges at half the weight of the
centre) and 1 degree for each dB that a state's loss lies more than 2.3 dB from the set's mean.
The chosen slopes are printed beside the table in every sparams log.

Neither bank is ever held on the foot of the C-V step. Before a table is searched, a short deck
drives the C1 bank of load A through its 32 codes at the search's process and at 27 and 85 C,
with vb at code 16, and reads its capacitance at 39 GHz. A code is on the foot when the bank has
left its bottom plateau (2% of the step) but not yet reached the 10% point at either temperature,
because there the capacitance rides on the weak-inversion charge and moves with kT. The run at
-40 C was dropped when the tap began to hold the step's midpoint (attempt 7). The cold foot then
sits one LSB above the warm one, and leaving it out as well cost 2.4 degrees at 39 GHz at typical
on the model (hand runs of rfmeas.search on the typical parameters of commit 5f2d7c7), while the
held table's cold error is what the phase rows at ss_cold and ff_cold judge. Both banks share the unit cell, the DAC and vrf, so one curve serves both, and
the search drops every pair with either code on the foot. On the span DAC the foot is codes 3 to 7
at typical, 5 to 9 on slow devices and 2 to 5 on fast ones (attempt 7's sparams logs), and every
sparams log prints it above the table.

Compression
-----------

One 2 ns transient of the whole top costs several CPU seconds on the RF device model. The
compression deck therefore screens every n260 state with one transient at the stretch target of
+3 dBm against its AC gain, and searches the 1 dB point only for the two states that compress
most there, against the gain of a transient at -10 dBm. That reference drive already compresses
the worst state, so the deck's figure overstates the 1 dB compression point and the stretch row
is missed by more than it shows. The deck gives -5.97 dBm for the worst state (p1db_39g, typical,
CI run of commit 3a2b209), against the stretch target of +3 dBm. It also reads 1.6 to 2 ns after
an abrupt carrier start, which the open list names.

Crossings
---------

Each block's shortest bench ran once outside CI at the crossings of the ranges: slow, cold and low
supply with bcs passives; fast, hot and low supply with wcs passives; fast MOS with wcs passives
and slow MOS with bcs passives at 27 C and 1.2 V. The coupler, cv_step and bias_loop rows
are hand runs on commit da73404 (binary-weighted DAC, coupler at 39.1 GHz, rfnmos banks in the
load sheet, the tap before its retrim), and the dac5 row is the dac5 check of commit eb70169
(R-2R ladder with its span network, see Control DAC span). The cv_step and bias_loop rows were not
run again on the span DAC and the retrimmed tap. The band driver has not changed since its row was run on commit 815c45d. Every
block still worked.

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical
     - ss, -40 C, 1.08 V, bcs
     - ff, 85 C, 1.08 V, wcs
     - ff, 27 C, wcs
     - ss, 27 C, bcs
   * - dac5 (R-2R with span network): worst INL (LSB), 1/4 LSB settling (ns)
     - 0.065, 29.5
     - 0.068, 26.4
     - 0.069, 32.7
     - 0.062, 32.4
     - 0.074, 26.7
   * - band_driver at 1.08 V: delay (ns)
     - 0.30
     - 0.37
     - 0.24
     - 0.24
     - 0.37
   * - coupler: least return loss n260 (dB), largest quadrature error n260 (deg)
     - 19.6, 1.6
     - 19.8, 0.8
     - 19.1, 2.6
     - 19.1, 2.6
     - 19.8, 0.8
   * - cv_step: codes of the 10, 50 and 90% points
     - 13.9, 17.3, 23.9
     - 14.7, 17.5, 23.3
     - 12.7, 16.7, 24.1
     - 13.0, 16.5, 23.4
     - 14.6, 17.9, 24.3
   * - bias_loop: gain (dB), margin (deg), vrf (mV)
     - 22.1, 58.4, 192
     - 22.4, 52.0, 127
     - 21.7, 65.6, 247
     - 22.8, 59.4, 214
     - 21.3, 57.5, 166

Real-number model
-----------------

model/rtps_model.sv computes S21 of one state from the RTPS equations. The coupler is reduced to a
four-port from its lumped elements (DC blocks, feeds, port and across-winding MIMs, the coil pair
with its coupling and loss). Each load is the series chain of Cin, the C1 node, the transformer's
primary with the switch across its secondary, the p2 node, Cpi and the C2 node, and its reflection
is put back on the coupler's thru and coupled ports. benches and ``make lut`` run it in Icarus.
rfmeas/model.py writes its parameter file from one ngspice block run at the corner: vrf from the
load pair's own bias, the 32 DAC levels, the C-V curve of each bank with its Q at 28 and 39 GHz
(5 mV steps), the switch on (Ron with its capacitance) and off (Coff with its Q), every MIM and
feed of the load and coupler sheets, and the coil values of spice/coils.spice. The table search
now runs on the model at 1.2 V and 27 C for each process corner, and the sparams bench runs the
model again at the corner to compare it with the transistors from the same table.

The first version took the banks and the switch from the load sheet as drawn there (four-finger
devices, pre-layout estimate on) and added the extraction's wiring to ground at each node. Against
the extracted channel at typical it was off by 12 to 15 degrees (standard deviation over 121 code
pairs at 39 GHz; hand runs on the working state before commit 6b717f8, scripts outside the
repository), while the same model matched the schematic channel to 0.8 degrees. There were three
causes, and each was fixed in the block run.

* The kit's RF MOS model changes its overlap and gate terms with the finger count, and
  pre_layout=1 adds an estimate of the wiring that the extraction already carries. The block run
  now builds each sheet device as the layout draws it, one finger per instance with pre_layout=0.
* The extraction puts 1.5 fF across Cin and 1.8 fF across Cpi. Counted as wiring to ground at
  both ends they moved the 39 GHz phase by up to 12 degrees near the loads' resonance. The model
  now adds them across the series elements.
* The switch fingers share their drains, so the drawn drain junctions are smaller than a
  one-finger device's own. Coff tunes the transformer in n261, so the block run takes the switch
  instances from the extraction when there is one.

That left the model within 1.2 degrees at 39 GHz but 4 degrees off at 28 GHz, with the error
growing with the C2 code. The cause was in the circuit. In n261 the switch is open and its drains
swing with the secondary, and about 35 fF of gate-drain capacitance of the 84 switch fingers drove
sw, which the band driver holds through some hundred ohms and 40 fF. An extracted channel with sw
held by a large capacitor matched the model to 0.5 degrees. The band driver now has a 2 pF MIM
(Csw_rf, 36.8 um square) from sw to vss as an RF ground for the switch gates, which slows its
edges to about 4 ns at ss, 85 C and 1.08 V (band_driver check deck). With it the model agrees to
0.4 degrees at 28 GHz and 1.2 degrees at 39 GHz over those pairs, and the sparams bench at typical
gives 0.40 degrees at 28 GHz and 1.20 degrees at 39 GHz on the chosen states (``signoff sim
signoff/rigduo.toml sparams --corner typ`` on commit c76ac86 with the band driver of commit 95bb8b4). The switch
gate belongs in the drawn core, beside the switches. The capacitor sits in the band driver's
sheet for now, which ngspice cannot tell apart because no wiring inductance is modelled.

The model takes the two loads as equal, and the wiring between them (2 fF between the C1 nodes,
3.4 fF between the C2 nodes) as wiring to ground. The rest of the 39 GHz error, up to 2.9 degrees
where C1 is high and C2 low, comes from such couplings.

The search on the model and the transistor-level search it replaced were both run on the circuit
as it stands (the load pair of commit b30ff1d, the loads of commit da73404 and the band driver of
commit 95bb8b4), each with ``signoff sim signoff/rigduo.toml sparams``. The transistor-level search
ran from commit 8b2cffc with this band driver. At typical both found the same n261 table (4.86
degrees at 28 GHz), and for n260 the transistor-level table is better at the centre (5.39 against
5.76 degrees at 39 GHz) and worse over the band (19.2 against 18.0 degrees). At ss_cold the
transistor-level tables give 19.4 and 11.0 degrees at 28 and 39 GHz, the model's 20.9 and 12.2.
The model's own figure at ss_cold is within 0.5 degrees of the transistors at 28 GHz and 1.3 at
39 GHz, so the difference comes from the model's small errors moving near ties of the search,
not from a missing effect. The foot rule of the design review costs about 0.9 degrees at 39 GHz:
the model's own best n260 table at typical gives 5.44 degrees with the foot codes left out and 4.55
without the rule (hand runs of rfmeas.search on the typical parameters of the sparams bench of
commit c76ac86 with the band driver of commit 95bb8b4). The switch gates' RF ground is the only change of the circuit since the
CI run of commit f9cc163, and it cost n261 at the cold slow corner, where the transistor-level
table gave 15.1 degrees before it.

Icarus 13 needed three workarounds. A module parameter declared as string cannot be passed on to an
instance, so PARAMS has no type. $isunknown on a concatenation returned 1 for known values, so
the model tests the XOR reduction against x. A task output bound to an element of an array
indexed by a loop variable crashed vvp, so the parameter reader returns each number from a
function.

Sign-off set-up
---------------

The coupler's schematic entry lists spice/coils.spice beside its netlist, because the sign-off
command must find the coil pair. The top level includes the same file for the transformers, so
ngspice reports that the second definition of hybrid_coils is ignored. In the same way the benches
include the extracted load_pair before spice/rigduo.spice, whose own .include of load_pair.spice
is then ignored. The bias bench breaks the follower's loop inside rf_bias, so it runs on the leaf
schematics of load and rf_bias.

Known gaps of the benches
-------------------------

The AC benches (sparams, mismatch and the table search) drive the DAC code inputs and the band
input from DC sources at 1.2 V at every corner, where the channel's standard-cell buffers would
give vdd. The beam bench drives them through the buffers.

The stand-alone ``make sparams``, ``make lut``, ``make beam`` and ``make control_step`` run the
extracted load pair that the sign-off simulates, with its parallel fingers merged in the same
way. Their cells file also carries the load and rf_bias sheets, which no instance uses. Only two runs still
use the load pair's schematic, which carries no wiring on the pi nodes. These are ``make tables``,
whose table feeds the hand-run compression deck that includes the sheets, and the schematic half
of ``make pex``. The lut and control step benches take ``--schematic`` to ask for it by name.
