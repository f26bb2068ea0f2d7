kauri-slicer comparator tail headroom with both inputs at the top of the range, and the pair at the floor

.param vin_top=0.65 vin_mid=0.40 vin_floor=0.10 vstep=1m
.param tail_units=4

vdd vdd 0 {vdd}
vss vss 0 0
vc1 c1 0 {vin_mid}
vc2 c2 0 {vin_mid}
vtop top 0 {vin_top}
vfloor floor 0 {vin_floor}
vmid mid 0 {vin_mid}
vstep_level step 0 {vstep}
btemp kelvin 0 v=temper+273.15

* compare phase, latch held reset
vint int_n 0 {vdd}
vdec dec_n 0 {vdd}
vpd pd_n 0 {vdd}
xint int int_n vdd vss sg13g2_inv_1
xdec dec dec_n vdd vss sg13g2_inv_1
xpd pd pd_n vdd vss sg13g2_inv_1

* reference, unused outputs on diode loads
xref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss kauri_ref
xld_src ib_src ib_src vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xld_b ib_cmp_b ib_cmp_b vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

xslice c1 c2 int dec ib_cmp_a pd q vdd vss kauri_slice

* tail unit replica, drain held at the slice's tail
* the extracted slice renumbers its devices, so the tail current and vdss are read from this copy
xtail_copy tail_copy ib_cmp_a vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; as one of the slice's four tail units
etail_copy tail_copy 0 xslice.tail 0 1
vtail_units units 0 {tail_units}

* 1 TOhm from every node to ground: at ss and -40 C the operating point failed without it at
* 1.2 and 1.32 V, with the reference and the slice together (each alone converged). Its
* 1.3 pA at most is below 1e-6 of the tail current
.options rshunt=1e12

.control
set ok = 1

* inputs in the middle of the range, gain from a step on c2
op
let vin_top = v(top)
set vin_top = "$&vin_top"
let vin_floor = v(floor)
set vin_floor = "$&vin_floor"
let vin_mid_step = v(mid) + v(step)
set vin_mid_step = "$&vin_mid_step"
let vin_floor_step = v(floor) + v(step)
set vin_floor_step = "$&vin_floor_step"
let id_mid = v(units)*abs(@n.xtail_copy.nsg13_lv_pmos[ids])
set id_mid = "$&id_mid"
let split_mid = v(xslice.d2) - v(xslice.d1)
set split_mid = "$&split_mid"
alter vc2 dc = $vin_mid_step
op
let gain_mid = (v(xslice.d2) - v(xslice.d1) - $split_mid)/v(step)
set gain_mid = "$&gain_mid"

* both inputs at the floor of the range
alter vc1 dc = $vin_floor
alter vc2 dc = $vin_floor
op
let id_floor = v(units)*abs(@n.xtail_copy.nsg13_lv_pmos[ids])
set id_floor = "$&id_floor"
let split_floor = v(xslice.d2) - v(xslice.d1)
set split_floor = "$&split_floor"
alter vc2 dc = $vin_floor_step
op
let gain_floor = (v(xslice.d2) - v(xslice.d1) - $split_floor)/v(step)
set gain_floor = "$&gain_floor"

* inputs at the top of the range
alter vc1 dc = $vin_top
alter vc2 dc = $vin_top
op
let id_top = v(units)*abs(@n.xtail_copy.nsg13_lv_pmos[ids])
let vsd = v(vdd) - v(xslice.tail)
let vsg = v(xslice.tail) - v(c2)
let vdsat = abs(@n.xtail_copy.nsg13_lv_pmos[vdss])
let four_ut = 4*1.380649e-23*v(kelvin)/1.602177e-19

* the margin is taken against the larger of the model's vdss and 4 U_T
let vdsat_used = vdsat
if four_ut > vdsat
  let vdsat_used = four_ut
end

* a solution with the latch released or the reference off is rejected
if abs(v(xslice.xa) - v(vdd)) > 0.05
  set ok = 0
end
if $id_mid < 0.5e-6
  set ok = 0
end

if $ok > 0
  let tail_current_ua = id_top*1e6
  let tail_vsd_mv = vsd*1000
  let tail_vdsat_mv = vdsat*1000
  let input_vsg_mv = vsg*1000
  let tail_four_ut_mv = four_ut*1000
  let tail_margin_mv = (vsd - vdsat_used)*1000
  let tail_current_error_pct = (id_top/$id_mid - 1)*100
  echo "tail_current_ua = $&tail_current_ua"
  echo "tail_vsd_mv = $&tail_vsd_mv"
  echo "tail_vdsat_mv = $&tail_vdsat_mv"
  echo "input_vsg_mv = $&input_vsg_mv"
  echo "tail_four_ut_mv = $&tail_four_ut_mv"
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "tail_current_error_pct = $&tail_current_error_pct"
  let floor_current_error_pct = ($id_floor/$id_mid - 1)*100
  let floor_gain_error_pct = ($gain_floor/$gain_mid - 1)*100
  let preamp_gain = $gain_mid
  echo "preamp_gain = $&preamp_gain"
  echo "floor_current_error_pct = $&floor_current_error_pct"
  echo "floor_gain_error_pct = $&floor_gain_error_pct"
else
  echo "headroom: invalid operating point, the latch is released or the reference is off"
end
.endc
.end
