.subckt kauri_ref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss

* power-down control
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; long for low leakage in power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum drive

* footer
xft vsn pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; shared by the whole mirror, 17 mV at most, minimum length leaks least

* weak-inversion pair, a = 8
xm1 vgp vgp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 4 unit fingers, weak inversion at 1.2 uA
xm2 vd2 vgp vr vdd sg13_lv_pmos w=160u l=1u ng=32 ad=30.4p as=31.9p pd=172.16u ps=182.76u  ; 32 unit fingers for a = 8
xr vdd vr vss rppd w=1u l=230u  ; sets 1.2 uA at typ
xs2 vbn pdb vd2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; wide, so the loop keeps its current down to a low supply

* strong-inversion mirror
xm3 vdn vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; strong inversion at 1.2 uA, long for output resistance
xs3 vbn pdb vdn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; outside the gate loop, stops the diode draining vsn in power-down, wide as xs2
xm4 vgp vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy of xm3

* outputs
xo1 ib_src vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy of xm3
xo2 ib_cmp_a vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy of xm3
xo3 ib_cmp_b vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy of xm3
xcf vbn vss cap_cmim w=10u l=10u  ; 150 fF filter, costs 0.1 us of start-up

* power-down clamps
xcgp vgp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; resets the pair gate well inside 0.3 us
xcbn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; empties the mirror gate well inside 0.3 us
xcsx sx pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; rearms the kick well inside 0.3 us

* branch current sense
xms sx vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy of xm3
xmu sx pd vdd vdd sg13_lv_pmos w=0.4u l=40u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; weak pull-up that stays below the branch current up to 1.32 V at -40 C
xcs sx vss cap_cmim w=7u l=7u  ; holds the kick through the charge that vd2 dumps on release

* start-up kick
xk1 vgp bgb kick vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; long and narrow for a gentle kick
xk2 kick pdb vsn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size

* branch current up
xi1p sxb sx vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long, sx moves slowly
xi1n sxb sx vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long, sx moves slowly
xi2p bgb sxb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum drive
xi2n bgb sxb vsn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum drive

* replica bias, made as the source makes its own
xo4 gr vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy of xm3 into the replica diode
xo5 bcr vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy of xm3 into the cascode bias
xdu xd gr vdd vdd sg13_lv_pmos w=6u l=4.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; the source's unit mirror device
xdc gr bcr xd vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; the source's unit cascode
xbc bcr bcr vdd vdd sg13_lv_pmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; the source's cascode bias diode
xcgr gr pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; replica mirror off in power-down
xcbc bcr pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; replica cascode off in power-down

* replica of one source output unit, drain at the top of c2's range
xru xu gr vdd vdd sg13_lv_pmos w=6u l=4.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; the source's unit mirror device
xrc rd bcr xu vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; the source's unit cascode
xrt rd vss vss rppd w=0.5u l=813u  ; full unit current gives c2's end at +4 %, 6 MHz, with resistors and capacitors both low

* level for 85 % of the reference current
xlu rl vgp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; copy of xm1
xlt rl vss vss rppd w=0.5u l=691u  ; 0.85 of xrt

* replica against the level
xch ch pd vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; off in power-down, long for low leakage
xca na rd ch vdd sg13_lv_pmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; long, a fraction of a microampere
xcb full rl ch vdd sg13_lv_pmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; matched to xca
xna na na vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; mirror load
xnb full na vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; mirror load
xcf full pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; low in power-down
xfp short full vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long, full moves slowly
xfn short full vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum length leaks least with short high in power-down

* loop headroom, the second branch again with twice its resistor drop
xhp hp vgp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; copy of xm1
xhr hp hr vss rppd w=1u l=460u  ; twice xr
xh2 hb pdb hr vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; a quarter of xs2, so the replica runs out of gate drive first
xh3 hb pdb hn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; a quarter of xs3
xhm hn hb vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as xm3
xhc starved hb vsn vss sg13_lv_nmos w=1u l=10.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 0.295 of xhm by length
xhu starved vgp vdd vdd sg13_lv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; one finger of xm1, so starved is low above 85 % of the current
xhb hb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; replica gate low in power-down
xhs starved pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; starved high in power-down

* comparator input stage with every input at the top of c2's range
xqt1 qt ib_cmp_b vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; the slice's tail unit, on its bias
xqt2 qt ib_cmp_b vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; the slice's tail unit, on its bias
xqi1 qd rd qt qt sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half of the slice's input unit at its current density, as the tail units are half of its tail
xqi2 qd rd qt qt sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half of the slice's input unit at its current density, as the tail units are half of its tail
xqi3 qd rd qt qt sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; half of the slice's input unit at its current density, as the tail units are half of its tail
xqs1 qd vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; unit copy of xm3
xqs2 qd vbn vsn vss sg13_lv_nmos w=1u l=4.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 0.7 of xm3 by length, so qd is high above 85 % of the tail current
xqc qd pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; low in power-down
xqp cramped qd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long, qd moves slowly
xqn cramped qd vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long, qd moves slowly

* bgood once the branch is up, the loop has headroom, the replica is full and the comparator has headroom
xg1p bg1 bgb vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; long for low leakage in power-down
xg2p bg2 starved bg1 vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; long for low leakage in power-down
xg3p bg3 short bg2 vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; long for low leakage in power-down
xg4p bgr cramped bg3 vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; long for low leakage in power-down
xg1n bgr bgb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pulls down the stack's output
xg2n bgr starved vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pulls down the stack's output
xg3n bgr short vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pulls down the stack's output
xg4n bgr cramped vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pulls down the stack's output

* bgood through two inverters: the stack's output follows the slow cramped node, and a slow
* rise on the phase generator's asynchronous clear stopped the gate-level wake run on the
* time step at ss_hot_low as it crossed 0.4 V
xb1p bgi bgr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; balanced edges with the nmos
xb1n bgi bgr vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum drive
xb2p bgood bgi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; balanced edges with the nmos
xb2n bgood bgi vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; drives the wire to the logic

.ends kauri_ref
