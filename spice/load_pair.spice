* Two reflective loads and their bias, the block that is laid out common-centroid
.subckt load_pair ta n1a p2a sa tb n1b p2b sb va vb sw vrf vref vss
Xload_a ta n1a p2a sa va vb sw vrf vss load
Xload_b tb n1b p2b sb va vb sw vrf vss load
Xbias vref vrf vss rf_bias

* estimated wiring between the two loads, not extracted
Cwire_va va vss 40f
Cwire_vb vb vss 40f
Cwire_sw sw vss 30f
Cwire_vrf vrf vss 30f
Cwire_n1a n1a vss 8f
Cwire_n1b n1b vss 8f
Cwire_n2a p2a vss 8f
Cwire_n2b p2b vss 8f
Cwire_sa sa vss 5f
Cwire_sb sb vss 5f
.ends load_pair
