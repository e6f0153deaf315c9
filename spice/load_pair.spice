* Two reflective loads and their bias, the block that is laid out common-centroid
.subckt load_pair n1a n2a sa n1b n2b sb va vb sw vrf vref vss
Xload_a n1a n2a sa va vb sw vrf vss load
Xload_b n1b n2b sb va vb sw vrf vss load
Xbias vref vrf vss rf_bias

* estimated wiring between the two loads, not extracted
Cwire_va va vss 40f
Cwire_vb vb vss 40f
Cwire_sw sw vss 30f
Cwire_vrf vrf vss 30f
.ends load_pair
