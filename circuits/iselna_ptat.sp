* iselna_ptat
.subckt iselna_ptat iref pg na sn vcc vss

* CORE PAIR 1:8
xqa na na vss vss npn13G2 Nx=1                   ; unit side, one instance
xqb1 pg na ne vss npn13G2 Nx=1                   ; eight side, repeated so each draws its own mismatch
xqb2 pg na ne vss npn13G2 Nx=1
xqb3 pg na ne vss npn13G2 Nx=1
xqb4 pg na ne vss npn13G2 Nx=1
xqb5 pg na ne vss npn13G2 Nx=1
xqb6 pg na ne vss npn13G2 Nx=1
xqb7 pg na ne vss npn13G2 Nx=1
xqb8 pg na ne vss npn13G2 Nx=1
xrptat ne vss vss rppd w=2u l=21.3u               ; delta-Vbe of 56 mV at 20 uA, wide for matching

* PMOS MIRROR AND OUTPUT
* Junctions follow the kit layout rule: 0.34 um end diffusion, 0.38 um shared, sources outside for even ng.
* xm1 and xm2 are each two 15u halves, drawn A B B A so both sides share the same gradient.
xm1a pg pg vcc vcc sg13_lv_pmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; W/L 10 with xm1b, Vdsat near 0.1 V
xm1b pg pg vcc vcc sg13_lv_pmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
xm2a na pg vcc vcc sg13_lv_pmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u   ; matches xm1a
xm2b na pg vcc vcc sg13_lv_pmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
* The output leg is 15 x xm1 in 30 fingers of 15u, folded into three rows of ten so the cell stays
* near square. Each row is its own instance and PCell.
xmouta iref pg vcc vcc sg13_lv_pmos w=150u l=3u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u
xmoutb iref pg vcc vcc sg13_lv_pmos w=150u l=3u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u
xmoutc iref pg vcc vcc sg13_lv_pmos w=150u l=3u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u

* IREF FILTER
* TopMetal1 plate (the first terminal) on iref, Metal5 plate on vss beneath it, so the grounded
* plate screens iref from the vcc straps under the cmim. 1.95 pF on the kit's typical card.
xciref iref vss cap_cmim w=36u l=36u   ; filters iref against vcc, so supply ringing on the bond wire does not reach the input bias

* START-UP
* xmsense carries a quarter of the leg current into a weak sink, so sn rises only once the core runs.
* Until then the hv inverter holds st at vcc and xmkick pulls pg down, which also feeds na through xm2.
xmsense sn pg vcc vcc sg13_lv_pmos w=7.5u l=3u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u ; xm1 / 4
xmsink sn vcc vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.5 to 1.6 uA standby
xminvp st sn vcc vcc sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminvn st sn vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkick pg st vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak, so pg never falls far

.ends iselna_ptat
