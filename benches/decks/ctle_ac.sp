CTLE gain and boost over codes on the slice's front end and sampler inputs
.include header.spice
.include cells.spice
.include levels.spice
.include sg13g2_esd.lib
* Direct Newton iteration never converges on this deck, so every operating point goes
* straight to gmin stepping, which saves about a third of each.
.option warn=1 noopiter
.csparam vdd_level = {vdd}

* apply supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* drive through 50 ohm per side at the line's DC level
vline line 0 {vcc-0.5}
vsrc_p src_p line dc 0 ac 0.5
vsrc_n src_n line dc 0 ac -0.5
rsrc_p src_p pad_p 50
rsrc_n src_n pad_n 50

* set the boost code
vb0 boost0 0 0
vb1 boost1 0 0
vb2 boost2 0 0

* front end as in the slice
iiref vcc iref 100u
vsleep sleep 0 0
xpad pad_p pad_n in_p in_n vcc 0 rx_pad
xterm in_p in_n vterm 0 rx_term
xbias iref sleep nbias vterm vcas vcc vdd 0 bias
xctle in_p in_n out_p out_n boost0 boost1 boost2 nbias vcc vdd 0 ctle
xwire_p out_p 0 cparasitic c=60f
xwire_n out_n 0 cparasitic c=60f

* both phases' samplers on sense sources
vsense_p out_p load_p 0
vsense_n out_n load_n 0
* bench clock at rest behind 50 ohm, and the pins' own termination as in rx_slice
rck5_p ck5_p 0 50
rck5_n ck5_n 0 50
xrck5_p ck5_p ck5_term 0 rppd w=4u l=0.5u
xrck5_n ck5_n ck5_term 0 rppd w=4u l=0.5u
xck5ev ck5_p ck5_n ckev_p ckev_n ckevd_p ckevd_n nbias vcc 0 clkbuf_cml
xck5od ck5_p ck5_n ckod_p ckod_n ckodd_p ckodd_n nbias vcc 0 clkbuf_cml
xeven load_p load_n ckev_p ckev_n od_q_p od_q_n ev_q_p ev_q_n ev_e_p ev_e_n 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcas nbias vcc vdd 0 rx_phase
xodd load_p load_n ckod_n ckod_p ev_q_p ev_q_n od_q_p od_q_n od_e_p od_e_n 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcas nbias vcc vdd 0 rx_phase

.control
* check the operating point
op
let out_cm = (v(out_p) + v(out_n)) / 2
let out_drop = v(vcc) - out_cm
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
echo emitter_v = $&emitter
echo vds_minus_vdsat_mv = $&margin
echo vce_p_v = $&vce_p
echo vce_n_v = $&vce_n

* cut the tails as in sleep
alter vsleep dc = $&vdd_level
op
let sleep_bias = v(nbias)
let sleep_vce_p = v(out_n) - v(xctle.emit_p)
let sleep_vce_n = v(out_p) - v(xctle.emit_n)
echo sleep_nbias_v = $&sleep_bias
echo sleep_vce_p_v = $&sleep_vce_p
echo sleep_vce_n_v = $&sleep_vce_n
alter vsleep dc = 0

* sweep the boost code, its ends only
* Each AC analysis solves the operating point of both phases' samplers again, through
* gmin stepping at some 6 CPU s, so the codes between the ends are left to the step decks,
* and the samplers' input capacitance is read from code 0's sweep.
foreach code 0 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  let level0 = bit0 * vdd_level
  let level1 = bit1 * vdd_level
  let level2 = bit2 * vdd_level
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  ac lin 3 10e6 5e9
  let gain = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
  let gain_low = gain[0]
  let gain_5g = gain[2]
  let boost = gain_5g - gain_low
  echo gain_dc_db_code$code = $&gain_low
  echo gain_5g_db_code$code = $&gain_5g
  echo boost_db_code$code = $&boost
  if $code eq 0
    let load = (i(vsense_p) - i(vsense_n)) / (v(load_p) - v(load_n))
    let sampler_load = 1e15 * imag(load[2]) / (2 * pi * frequency[2])
    set sampler_load_value = $&sampler_load
  end
end

* input capacitance of the six samplers at 5 GHz, a side
echo sampler_load_ff = $sampler_load_value
.endc
.end
