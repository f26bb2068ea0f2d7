* local gates for the steering drivers
.subckt kauri_src_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; balanced edges with the nmos
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum drive, light switch gates
.ends kauri_src_inv

.subckt kauri_src_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xna y a m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; doubled for the stack
xnb m b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; doubled for the stack
.ends kauri_src_nand2

.subckt kauri_src_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xna y a m1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; tripled for the stack
xnb m1 b m2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; tripled for the stack
xnc m2 c vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; tripled for the stack
.ends kauri_src_nand3

.subckt kauri_src_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; doubled for the stack
xpb y b m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; doubled for the stack
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as the inverter
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as the inverter
.ends kauri_src_nor2

* unit steering switch, one per capacitor unit
.subckt kauri_src_tgate a b on off vdd vss
xn a on b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; few kOhm, small charge
xp a off b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; cancels the nmos charge in part
.ends kauri_src_tgate

* unit mirror device, 1.2 uA
.subckt kauri_src_unit d g vdd
xm d g vdd vdd sg13_lv_pmos w=6u l=4.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; strong inversion; at a given current the current mismatch falls as 1/L, so 4.5 um instead of 3 takes the source's share of the threshold spread to about two thirds
.ends kauri_src_unit

* unit cascode, 1.2 uA
.subckt kauri_src_cascode d g s vdd
xm d g s vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; wide, so little headroom
.ends kauri_src_cascode

.subckt kauri_src ib pd int_a int_b smp_a smp_b c1a c1b c2a c2b vdd vss

* power-down
xipd pd pdn vdd vss kauri_src_inv
xclamp_ib ib pdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; mirror gates to vdd
xclamp_bc bc pdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; cascode gates to vdd
xclamp_nb nb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; bias sink gate to vss

* input branch, its own cascode so that input and outputs see one drain voltage
xui xi ib vdd kauri_src_unit
xci ib bc xi vdd kauri_src_cascode

* cascode bias
xub nd ib vdd kauri_src_unit
xnd nd nd vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; long, for a quiet sink bias
xnb bc nd vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; copies the diode current
xpb bc bc vdd vdd sg13_lv_pmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; weak diode sets the cascode gate low enough for the mirror's saturation
xfbc bc vss cap_cmim w=7u l=7u  ; filters the cascode gate

* output 1, four units
xu1a x1 ib vdd kauri_src_unit
xu1b x1 ib vdd kauri_src_unit
xu1c x1 ib vdd kauri_src_unit
xu1d x1 ib vdd kauri_src_unit
xc1a out1 bc x1 vdd kauri_src_cascode
xc1b out1 bc x1 vdd kauri_src_cascode
xc1c out1 bc x1 vdd kauri_src_cascode
xc1d out1 bc x1 vdd kauri_src_cascode

* output 2, four units
xu2a x2 ib vdd kauri_src_unit
xu2b x2 ib vdd kauri_src_unit
xu2c x2 ib vdd kauri_src_unit
xu2d x2 ib vdd kauri_src_unit
xc2a out2 bc x2 vdd kauri_src_cascode
xc2b out2 bc x2 vdd kauri_src_cascode
xc2c out2 bc x2 vdd kauri_src_cascode
xc2d out2 bc x2 vdd kauri_src_cascode

* output 1 steering, break before make
xn1a int_a p1b n1a vdd vss kauri_src_nand2
xe1a n1a e1a vdd vss kauri_src_inv
xp1a e1a p1a vdd vss kauri_src_inv
xn1b int_b p1a n1b vdd vss kauri_src_nand2
xe1b n1b e1b vdd vss kauri_src_inv
xp1b e1b p1b vdd vss kauri_src_inv

* two units on each c1
xs1a1 out1 c1a e1a p1a vdd vss kauri_src_tgate
xs1a2 out1 c1a e1a p1a vdd vss kauri_src_tgate
xs1b1 out1 c1b e1b p1b vdd vss kauri_src_tgate
xs1b2 out1 c1b e1b p1b vdd vss kauri_src_tgate

* output 2 steering, break before make
xreq smp_a smp_b dreq vdd vss kauri_src_nor2
xn2a smp_a pd2 n2a vdd vss kauri_src_nand2
xe2a n2a e2a vdd vss kauri_src_inv
xp2a e2a p2a vdd vss kauri_src_inv
xn2b smp_b pd2 n2b vdd vss kauri_src_nand2
xe2b n2b e2b vdd vss kauri_src_inv
xp2b e2b p2b vdd vss kauri_src_inv
xn2d dreq p2a p2b n2d vdd vss kauri_src_nand3
xe2d n2d e2d vdd vss kauri_src_inv
xp2d e2d pd2 vdd vss kauri_src_inv

* one unit on each c2 and on the dump
xs2a out2 c2a e2a p2a vdd vss kauri_src_tgate
xs2b out2 c2b e2b p2b vdd vss kauri_src_tgate
xs2d out2 dump e2d pd2 vdd vss kauri_src_tgate

* dump unit, loaded as a c2 node
xcdump dump vss cap_cmim w=25.77u l=25.77u  ; 1 pF, as one c2 unit
xdin vdd dump vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; gate load of one comparator input unit

* dump reset while output 2 feeds a c2, or in power-down
xrq dreq e2d rqn vdd vss kauri_src_nor2
xrp rqn pd rpn vdd vss kauri_src_nor2
xrd rpn rdump vdd vss kauri_src_inv
xrst dump rdump vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; same unit as the slice's reset switch

.ends kauri_src
