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
xs2 vbn pdb vd2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; 27 mV drop at most, leaks 1 nA at ff_hot when off

* strong-inversion mirror
xm3 vdn vbn vsn vss sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; strong inversion at 1.2 uA, long for output resistance
xs3 vbn pdb vdn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; outside the gate loop, stops the diode draining vsn in power-down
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
xmu sx pd vdd vdd sg13_lv_pmos w=0.4u l=20u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; trips at 27 to 67 % of the branch current over the corners
xcs sx vss cap_cmim w=7u l=7u  ; holds the kick through the charge that vd2 dumps on release

* start-up kick
xk1 vgp bgb kick vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; long and narrow for a gentle kick
xk2 kick pdb vsn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size

* bgood
xi1p sxb sx vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long, sx moves slowly
xi1n sxb sx vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; long, sx moves slowly
xi2p bgb sxb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; minimum drive
xi2n bgb sxb vsn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum drive
xi3p bgood bgb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; long for low leakage in power-down
xi3n bgood bgb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; drives the wire to the logic

.ends kauri_ref
