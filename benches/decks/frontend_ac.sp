Front end return loss and boost
.include header.spice
.include cells.spice
.include levels.spice
.include sg13g2_esd.lib
* Direct Newton iteration never converges on this deck, so the operating points go
* straight to gmin stepping.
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

* front end as in the slice, with its own bias and vterm
iiref vcc iref 100u
vsleep sleep 0 0
xpad pad_p pad_n in_p in_n vcc 0 rx_pad
xterm in_p in_n vterm 0 rx_term
xbias iref sleep nbias vterm vcas vcc vdd 0 bias
xctle in_p in_n out_p out_n boost0 boost1 boost2 nbias vcc vdd 0 ctle

* load with the wire and both phases' samplers as placed in rx_slice
xwire_p out_p 0 cparasitic c=60f
xwire_n out_n 0 cparasitic c=60f
rck5_p ck5_p 0 50
rck5_n ck5_n 0 50
xrck5_p ck5_p ck5_term 0 rppd w=4u l=0.5u
xrck5_n ck5_n ck5_term 0 rppd w=4u l=0.5u
xck5ev ck5_p ck5_n ckev_p ckev_n ckevd_p ckevd_n nbias vcc 0 clkbuf_cml
xck5od ck5_p ck5_n ckod_p ckod_n ckodd_p ckodd_n nbias vcc 0 clkbuf_cml
xeven out_p out_n ckev_p ckev_n od_q_p od_q_n ev_q_p ev_q_n ev_e_p ev_e_n 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcas nbias vcc vdd 0 rx_phase
xodd out_p out_n ckod_n ckod_p ev_q_p ev_q_n od_q_p od_q_n od_e_p od_e_n 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcas nbias vcc vdd 0 rx_phase

* probe a lone pad for its capacitance
vprobe probe line dc 0 ac 1
xpad_alone probe probe_n open_p open_n vcc 0 rx_pad
vprobe_n probe_n line 0

.control
op
let vterm_level = v(vterm)
echo vterm_v = $&vterm_level

* One sweep at code 0 on a 10 MHz grid gives the pad capacitance at 1 GHz, the return loss
* against 100 ohm differential and the gain at 10 MHz and 5 GHz, because each operating
* point of this deck solves both phases' samplers.
ac lin 500 10e6 5e9
let pad_cap = imag(-i(vprobe)[99]) / (2 * pi * frequency[99]) * 1e15
echo pad_cap_ff = $&pad_cap
let reflection = 2 * (v(pad_p) - v(pad_n)) - 1
let return_loss = -db(reflection)
meas ac return_loss_5g_db find return_loss at=5e9
meas ac return_loss_min_db min return_loss from=10e6 to=5e9

* measure boost at the sampler input for codes 0 and 7
foreach code 0 7
  let level = vdd_level * $code / 7
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  if $code gt 0
    ac lin 3 10e6 5e9
  end
  let gain = db(v(out_p) - v(out_n))
  let gain_low = gain[0]
  let gain_high = gain[length(gain) - 1]
  let boost = gain_high - gain_low
  echo frontend_gain_dc_db_code$code = $&gain_low
  echo frontend_gain_5g_db_code$code = $&gain_high
  echo frontend_boost_db_code$code = $&boost
end
.endc
.end
