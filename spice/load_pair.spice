* Two reflective loads and their bias, the block that is laid out common-centroid
.subckt load_pair ta n1a p2a sa tb n1b p2b sb va vb sw vrf vref vss
Xload_a ta n1a p2a sa va vb sw vrf vss load
Xload_b tb n1b p2b sb va vb sw vrf vss load
Xbias vref vrf vss rf_bias
.ends load_pair
