# Rigduo

Rigduo is a dual-band reflection-type phase shifter (RTPS) on IHP SG13G2 for one beamforming channel of a 5G NR FR2 array. It gives 16 phase states over 360 degrees in n261 (27.5 to 28.35 GHz) and in n260 (37 to 40 GHz), chosen by a band bit and two 5-bit DAC codes that a serially loaded beam-state register applies on a strobe. A lumped transformer quadrature hybrid centred near 33 GHz splits the input into two identical reflective loads. Each load is a pi network of MOS varactor banks around a switched-inductor transformer, whose secondary an NMOS switch shorts for n260. The design follows the dual-band RTPS of Jeong, Kang, Oh and Lee, "Frequency Reconfigurable Dual-Band Reflection-Type Phase Shifter with 360° Phase Shift Range for 5G NR FR2 Applications" (Sections II and III).

This is a first cut at transistor level: every block is simulated from its schematic, nothing is drawn yet, and the state table is searched on the transistors.

## Block diagram

```
                 vref (1.2 V reference)                          vdd
                   |                                              |
 code_a[4:0] --> [dac5 a] --va------+            band --> [band_driver] --sw----+
 code_b[4:0] --> [dac5 b] --vb---+  |                                           |
                                 |  |                                           |
          +----------------------|--|-------------------------------------------|----+
          | load_pair            |  |                                           |    |
          |  load a:  n1a ==C1(va)==  [transformer a: n1a to n2a]  ==C2(vb)== n2a     |
          |                        secondary sa --- switch(sw) --- vss               |
          |  load b:  n1b ==C1(va)==  [transformer b: n1b to n2b]  ==C2(vb)== n2b     |
          |                        secondary sb --- switch(sw) --- vss               |
          |  rf_bias: vref -> tap vm -> replica follower -> vrf (bypassed)           |
          +------|------------------|-----------------------------------------------+
                 | thru             | cpl
  rf_in --||--+--[ hybrid coils, 33 GHz ]--+--||-- rf_out
              vrf feed               vrf feed
  ==C(v)== is an anti-series pair of NMOS varactors whose gates sit on the control node v
```

## Results

<!-- results begin -->
Not filled in yet.
<!-- results end -->

Rows that are not met, and parts that are not built yet, are listed with their reasons in signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in, rf_out | RF | 50-ohm input and output, DC-blocked inside the coupler |
| a0 to a4, b0 to b4 | input | DAC codes of the C1 and C2 banks (a4 and b4 are the MSBs), from the beam-state register through standard-cell buffers on vdd |
| band | input | 0 selects n261, 1 selects n260 |
| vdd | supply | 1.08 to 1.32 V, band driver and register |
| vref | supply | 1.2 V reference rail of the DAC drivers and the varactor bias |
| vss | ground | |

## Getting started

The machine needs ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with venv, and the sign-off command `signoff`, which the project needs to judge every figure. Only the last line of `signoff run`, SIGNOFF PASS, means signed off.

```
make sparams BAND=n260 CORNER=ss    # 16 Touchstone files in build/sparams/ss/n260/
make test                           # the measurement code's tests
```

`make sparams` builds the Python environment and the leaf netlists first. CORNER takes a corner of the locked limits (typ, ss_cold, ss_hot, ff_cold, ff_hot) or a process alone (tt, ss, ff) at 1.2 V and 27 C. The state table is searched at 1.2 V and 27 C with the corner's process, res and cap, then held at the corner. `make beam` runs the whole channel in transient with the register in Icarus, and `make blocks` runs the block benches of the design review. `make lut`, `make pex` and `make datasheet` are not built yet and stop with an error. CI runs `.ci/run`, which builds everything, runs `make test` and `signoff run signoff/rigduo.toml`.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: coupler, load, rf_bias, dac5, band_driver |
| spice/ | levels above the leaves (load_pair, rigduo) and the lumped coils |
| rtl/ | beam-state register |
| benches/ | ngspice decks and the bench commands |
| rfmeas/ | measurement code: Touchstone conversion, phase error, loss, table search |
| tests/ | tests of the measurement code, their inputs and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design review, design notes |
