* Lumped coils of the coupler and the switched-inductor transformers
*
* Each winding is L with a series R (Rs = a L) and a parallel R across the L (Rp = L / b),
* so 1/Q = a/w + b w. With b = 1/(12 (w1 + w2)) and a = b w1 w2 at w1, w2 = 2 pi 28 GHz,
* 2 pi 39 GHz, Q is 12.0 at both band centres and 12.2 at 33 GHz.
* a = 8.530e9 1/s, b = 1.979e-13 s.

* Quadrature hybrid coils: 288 pH each, k = 0.707 (3 dB coupling at 39.1 GHz).
* Coil a runs from a1 to a2, coil b from b1 to b2; the dots are at a1 and b1.
.subckt hybrid_coils a1 a2 b1 b2
.param lw=288p k=0.707
Rs_a a1 ia {8.530e9*lw}
L_a ia a2 {lw}
Rp_a ia a2 {lw/1.979e-13}
Rs_b b1 ib {8.530e9*lw}
L_b ib b2 {lw}
Rp_b ib b2 {lw/1.979e-13}
K_ab L_a L_b {k}
.ends hybrid_coils

* Switched-inductor transformer: primary 280 pH (p1 to p2), secondary 385 pH (s1 to s2), k = 0.422.
* With the secondary shorted the primary looks like about 230 pH; open, the switch's Coff leaves
* it near 280 pH. The coupling was tuned with the loads for the widest reflection disc in both bands.
.subckt switch_transformer p1 p2 s1 s2
.param lp=280p ls=385p k=0.422
Rs_p p1 ip {8.530e9*lp}
L_p ip p2 {lp}
Rp_p ip p2 {lp/1.979e-13}
Rs_s s1 is {8.530e9*ls}
L_s is s2 {ls}
Rp_s is s2 {ls/1.979e-13}
K_ps L_p L_s {k}
.ends switch_transformer
