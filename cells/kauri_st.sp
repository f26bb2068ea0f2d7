.subckt kauri_st pin pd s ck vdd vss

* power-down control
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; long for low leakage in power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; minimum drive

* schmitt input stage
xp0 pa pd vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; header, off in power-down
xp1 pb pin pa vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; sets falling threshold
xp2 x pin pb vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; output pull-up
xp3 pb x vss vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.48u ps=2.48u  ; hysteresis feedback
xn0 na pdb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; footer, off in power-down
xn1 nb pin na vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; sets rising threshold
xn2 x pin nb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; output pull-down
xn3 nb x vdd vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u  ; hysteresis feedback
xpc x pdb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; holds x high in power-down

* switched rail for the output stages
xhd vsw pd vdd vdd sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.82u ps=38.54u  ; long for low leakage, about 1 kOhm
xcl vsw pd vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; rail to vss in power-down
xdc vsw vss cap_cmim w=25.77u l=25.77u  ; 1 pF, carries the s and ck edges
xcs s pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; s low in power-down
xck ck pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; ck low in power-down

* inner nodes of the switched stages low in power-down, where no input holds them
xcsa sa pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcd1 d1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcd2 d2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcd3 d3 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcd4 d4 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcyb yb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcdb d4b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size
xcz z pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum size

* pin-polarity copy
xyp y x vsw vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; light load on x
xyn y x vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.48u ps=2.48u  ; light load on x

* s output buffer
xsap sa y vsw vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; first buffer stage
xsan sa y vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.48u ps=2.48u  ; first buffer stage
xsp s sa vsw vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u  ; drives logic and dclk
xsn s sa vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=6.48u ps=6.48u  ; drives logic and dclk

* pulse width delay chain
xd1p d1 y vsw vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; long channel for delay
xd1n d1 y vss vss sg13_lv_nmos w=0.4u l=1u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; long channel for delay
xd2p d2 d1 vsw vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; long channel for delay
xd2n d2 d1 vss vss sg13_lv_nmos w=0.4u l=1u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; long channel for delay
xd3p d3 d2 vsw vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; long channel for delay
xd3n d3 d2 vss vss sg13_lv_nmos w=0.4u l=1u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; long channel for delay
xd4p d4 d3 vsw vdd sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; long channel for delay
xd4n d4 d3 vss vss sg13_lv_nmos w=0.4u l=1u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; long channel for delay

* complements for the xnor
xyb1p yb y vsw vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; local complement
xyb1n yb y vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; local complement
xdbp d4b d4 vsw vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; local complement
xdbn d4b d4 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; local complement

* xnor of y and its delayed copy
xe1 z y e1 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; both low
xe2 e1 d4 vsw vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; both low
xe3 z yb e2 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; both high
xe4 e2 d4b vsw vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; both high
xe5 z y e3 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.48u ps=2.48u  ; y high, delayed low
xe6 e3 d4b vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.48u ps=2.48u  ; y high, delayed low
xe7 z yb e4 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.48u ps=2.48u  ; y low, delayed high
xe8 e4 d4 vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.48u ps=2.48u  ; y low, delayed high

* ck driver
xckp ck z vsw vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=6.48u ps=6.48u  ; drives the logic clock input and its wire
xckn ck z vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=5.28u ps=5.28u  ; drives the logic clock input and its wire

.ends
