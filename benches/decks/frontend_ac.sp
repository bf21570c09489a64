Front end return loss and boost
.include header.spice
.include cells.spice
.include sg13g2_esd.lib
.option warn=1
.csparam vdd_level = {vdd}

* apply supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vref vcc_ref 0 {vcc}

* stand in for the bias block
iref vcc_ref nbias 100u
xm_ref nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* stand in for the vterm generator
vterm_source vterm_ideal 0 {vcc-0.5}
rterm_source vterm_ideal vterm 10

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

xpad pad_p pad_n in_p in_n vcc 0 rx_pad
xterm in_p in_n vterm 0 rx_term
xctle in_p in_n out_p out_n boost0 boost1 boost2 nbias vcc vdd 0 ctle

* load with six sampler inputs and wire
xload_p out_p 0 cparasitic c=180f
xload_n out_n 0 cparasitic c=180f
xwire_p out_p 0 cparasitic c=50f
xwire_n out_n 0 cparasitic c=50f

* probe a lone pad for its capacitance
vprobe probe line dc 0 ac 1
xpad_alone probe probe_n open_p open_n vcc 0 rx_pad
vprobe_n probe_n line 0

.control
* measure the pad capacitance at 1 GHz
op
let vterm_level = v(vterm)
echo vterm_v = $&vterm_level
ac lin 1 1e9 1e9
let pad_cap = imag(-i(vprobe)) / (2 * pi * 1e9) * 1e15
echo pad_cap_ff = $&pad_cap

* measure return loss against 100 ohm differential
ac lin 500 10e6 5e9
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
  ac lin 1 10e6 10e6
  let gain_low = db(v(out_p) - v(out_n))
  set gain_dc_value = $&gain_low
  ac lin 1 5e9 5e9
  let gain_high = db(v(out_p) - v(out_n))
  let boost = gain_high - $gain_dc_value
  echo frontend_gain_dc_db_code$code = $gain_dc_value
  echo frontend_gain_5g_db_code$code = $&gain_high
  echo frontend_boost_db_code$code = $&boost
end
.endc
.end
