* Rigduo top level: coupler, two loads with their transformers, two DACs, band driver
.include coils.spice
.include load_pair.spice

.subckt rigduo rf_in rf_out a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 band vdd vref vss
Xcoupler rf_in rf_out ta tb vrf vss coupler
Xtransformer_a n1a p2a sa vss switch_transformer
Xtransformer_b n1b p2b sb vss switch_transformer
Xpair ta n1a p2a sa tb n1b p2b sb va vb sw vrf vref vss load_pair

Xdac_a a0 a1 a2 a3 a4 va vref vss dac5
Xdac_b b0 b1 b2 b3 b4 vb vref vss dac5
Xband band sw vdd vss band_driver

* estimated wiring from the DACs and the band driver to the load pair, not extracted
Cwire_va va vss 60f
Cwire_vb vb vss 60f
Cwire_sw sw vss 40f
.ends rigduo
