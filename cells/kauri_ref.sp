.subckt kauri_ref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss

* weak-inversion pmos pair, a = 8
xm1 vgp vgp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xm2 vbn vgp vr vdd sg13_lv_pmos w=160u l=1u ng=32 ad=30.4p as=31.9p pd=172u ps=183u
xr vdd vr vss rppd w=1u l=200u

* strong-inversion nmos mirror
xm3 vbn vbn vss vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm4 vgp vbn vss vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* outputs
xo1 ib_src vbn vss vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xo2 ib_cmp_a vbn vss vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xo3 ib_cmp_b vbn vss vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* power-down
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcgp vgp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcbn vbn pd vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcsx sx pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* current sense
xms sx vbn vss vss sg13_lv_nmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmu sx vss vdd vdd sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs sx vss cap_cmim w=7u l=7u

* start-up kick
xk1 vgp sx kick vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2 kick pdb vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bgood
xi1p sxb sx vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1n sxb sx vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xi2p bgb sxb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2n bgb sxb vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xi3p bgood bgb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi3n bgood bgb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends kauri_ref
