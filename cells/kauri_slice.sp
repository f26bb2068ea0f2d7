* local gates
.subckt kauri_slice_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; balanced edges with the nmos
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum drive
.ends kauri_slice_inv

* trips low, so only the node that wins the latch is read as low
.subckt kauri_slice_sense a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak pull-up puts the trip point near 0.35 V
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; strong pull-down
.ends kauri_slice_sense

.subckt kauri_slice_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xna y a m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; doubled for the stack
xnb m b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; doubled for the stack
.ends kauri_slice_nand2

.subckt kauri_slice_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the inverter
xna y a m1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; tripled for the stack
xnb m1 b m2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; tripled for the stack
xnc m2 c vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; tripled for the stack
.ends kauri_slice_nand3

.subckt kauri_slice_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; doubled for the stack
xpb y b m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; doubled for the stack
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as the inverter
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as the inverter
.ends kauri_slice_nor2

* one capacitor unit with its input device and reset switch
.subckt kauri_slice_unit top drain tail rst vss
xc top vss cap_cmim w=25.77u l=25.77u  ; 1 pF
xin drain top tail tail sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 1.6 uA in weak inversion, 8 um2 for about 0.8 mV sigma; one 8 um finger carries 1.94 times a 4 um one (ss, 85 C)
xrst top rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clears 1 pF in a few ns
.ends kauri_slice_unit

* diode load unit, 1.6 uA
.subckt kauri_slice_load d vss
xm d d vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; deep strong inversion, preamp gain near 3 and 8 ns at typical; twice the width and current of a 0.5 um unit, so 0.71 times its offset at the same speed
.ends kauri_slice_load

.subckt kauri_slice_sink d g vss
xm d g vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; copies one load unit
.ends kauri_slice_sink

.subckt kauri_slice c1 c2 int dec ib pd q vdd vss

* controls
xipd pd pdn vdd vss kauri_slice_inv
xiint int intn vdd vss kauri_slice_inv
xidec dec decn vdd vss kauri_slice_inv
xlen decn pd len vdd vss kauri_slice_nor2

* tail bias, 1.2 uA in, 4.8 uA out: with the loads widened alike, their input-referred offset falls as the square root of the current
xbd ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; weak inversion, small saturation voltage
xt1 tail ib vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; tail, four diode units
xt2 tail ib vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; tail, four diode units
xt3 tail ib vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; tail, four diode units
xt4 tail ib vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; tail, four diode units
xcib ib pdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; tail off in power-down

* capacitors, two units on c1 and one on c2
xu1a c1 d1 tail rst vss kauri_slice_unit
xu1b c1 d1 tail rst vss kauri_slice_unit
xu2 c2 d2 tail rst vss kauri_slice_unit

* preamp loads, 2:1 as the pair
xl1a d1 vss kauri_slice_load
xl1b d1 vss kauri_slice_load
xl2 d2 vss kauri_slice_load
xcd1 d1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; clamp in power-down
xcd2 d2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; clamp in power-down

* current subtractor, half of side 1 against side 2
xsa xa d1 vss kauri_slice_sink
xsb xb d2 vss kauri_slice_sink

* latch floor: a small equal sink on each latch node, so that the latch resolves and the
* capacitors are reset even when the inputs are above the pair's range and the pair is starved
xfp fb ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; a quarter of a tail unit, 0.3 uA, off with the tail in power-down
xfd fb fb vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; diode, one floor unit
xfa xa fb vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 0.3 uA: by estimate (15 fF, 0.7 V) a latch node falls to the sense trip in about 35 ns with no sink current
xfb xb fb vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as xfa, long for match

* regenerative latch, held at vdd while len is low
xla xa xb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; cross-coupled, long for match
xlb xb xa vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; cross-coupled, long for match
xra xa len vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; reset against a 1.9 uA sink and floor
xrb xb len vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; reset against a 1.9 uA sink and floor
xre xa len xb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; equalises the two nodes

* latch sense
xya xa ya vdd vss kauri_slice_sense
xyb xb yb vdd vss kauri_slice_sense
xres ya yb resolvedn vdd vss kauri_slice_nor2
xresi resolvedn resolved vdd vss kauri_slice_inv

* capacitor reset once the latch has resolved, held through power-down
xrq resolved dec intn rqn vdd vss kauri_slice_nand3
xrs rqn pdn rst vdd vss kauri_slice_nand2

* output latch, open while dec is high and int low
xset ya dec intn setn vdd vss kauri_slice_nand3
xclr yb dec intn clrn vdd vss kauri_slice_nand3
xqa setn qbar qi vdd vss kauri_slice_nand2
xqb clrn qi pdn qbar vdd vss kauri_slice_nand3

* output buffer
xo1 qi qo vdd vss kauri_slice_inv
xo2 qo q vdd vss kauri_slice_inv

.ends kauri_slice
