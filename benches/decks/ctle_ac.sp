CTLE gain and boost over codes
.include header.spice
.include cells.spice
.option warn=1
.csparam vdd_level = {vdd}

* apply supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vref vcc_ref 0 {vcc}

* stand in for the bias block
iref vcc_ref nbias 100u
xm_ref nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* drive through 50 ohm into the termination
vterm vterm 0 {vcc-0.5}
vsrc_p src_p vterm dc 0 ac 0.5
vsrc_n src_n vterm dc 0 ac -0.5
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
rterm_p in_p vterm 50
rterm_n in_n vterm 50

* set the boost code
vb0 boost0 0 0
vb1 boost1 0 0
vb2 boost2 0 0

xctle in_p in_n out_p out_n boost0 boost1 boost2 nbias vcc vdd 0 ctle

* load with six sampler inputs and wire
xload_p out_p 0 cparasitic c=180f
xload_n out_n 0 cparasitic c=180f
xwire_p out_p 0 cparasitic c=50f
xwire_n out_n 0 cparasitic c=50f

.control
* check the operating point
op
let out_cm = (v(out_p) + v(out_n)) / 2
let out_drop = v(vcc) - out_cm
let vcc_current = -i(vvcc) * 1000
let vdd_current = -i(vvdd) * 1e6
let emitter = v(xctle.emit_p)
let vds_p = @n.xctle.xm_tail_p.nsg13_hv_nmos[vds]
let vdsat_p = @n.xctle.xm_tail_p.nsg13_hv_nmos[vdss]
let vds_n = @n.xctle.xm_tail_n.nsg13_hv_nmos[vds]
let vdsat_n = @n.xctle.xm_tail_n.nsg13_hv_nmos[vdss]
let margin = 1000 * min(vds_p - vdsat_p, vds_n - vdsat_n)
let vce_p = v(out_n) - v(xctle.emit_p)
let vce_n = v(out_p) - v(xctle.emit_n)
echo out_cm_v = $&out_cm
echo out_cm_below_vcc_v = $&out_drop
echo vcc_current_ma = $&vcc_current
echo vdd_current_ua = $&vdd_current
echo emitter_v = $&emitter
echo vds_minus_vdsat_mv = $&margin
echo vce_p_v = $&vce_p
echo vce_n_v = $&vce_n

* cut the tails as in sleep
alter iref dc = 0
op
let sleep_bias = v(nbias)
let sleep_vce_p = v(out_n) - v(xctle.emit_p)
let sleep_vce_n = v(out_p) - v(xctle.emit_n)
let sleep_current = -i(vvcc) * 1e6
echo sleep_nbias_v = $&sleep_bias
echo sleep_vce_p_v = $&sleep_vce_p
echo sleep_vce_n_v = $&sleep_vce_n
echo sleep_vcc_current_ua = $&sleep_current
alter iref dc = 100u

* sweep the boost code
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  let level0 = bit0 * vdd_level
  let level1 = bit1 * vdd_level
  let level2 = bit2 * vdd_level
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  ac lin 1 10e6 10e6
  let gain_low = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  set gain_dc_value = $&gain_low
  ac lin 1 5e9 5e9
  let gain_5g = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  let boost = gain_5g - $gain_dc_value
  echo gain_dc_db_code$code = $gain_dc_value
  echo gain_5g_db_code$code = $&gain_5g
  echo boost_db_code$code = $&boost
end
.endc
.end
