CTLE large-signal linearity at 1 GHz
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

* drive 1 GHz through 50 ohm into the termination
.param amplitude = 0.01
vterm vterm 0 {vcc-0.5}
vsrc_p src_p vterm sin(0 {amplitude} 1e9)
vsrc_n src_n vterm sin(0 {-amplitude} 1e9)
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
* compare small and large signal gain at codes 0 and 7
foreach code 0 7
  let level = vdd_level * $code / 7
  set level_value = $&level

  * measure the gain at 20 mVppd on the pins
  alterparam amplitude = 0.01
  reset
  alter vb0 dc = $level_value
  alter vb1 dc = $level_value
  alter vb2 dc = $level_value
  tran 1p 4n 1n
  let out_diff = v(out_p) - v(out_n)
  let in_diff = v(in_p) - v(in_n)
  meas tran out_small_code$code pp out_diff from=2n to=4n
  meas tran in_small_code$code pp in_diff from=2n to=4n
  let gain_small = out_small_code$code / in_small_code$code
  set gain_small_value = $&gain_small

  * drive the output to 400 mVppd
  let drive = 0.2 / gain_small
  alterparam amplitude = $&drive
  reset
  alter vb0 dc = $level_value
  alter vb1 dc = $level_value
  alter vb2 dc = $level_value
  tran 1p 4n 1n
  let out_diff = v(out_p) - v(out_n)
  let in_diff = v(in_p) - v(in_n)
  meas tran out_large_code$code pp out_diff from=2n to=4n
  meas tran in_large_code$code pp in_diff from=2n to=4n
  let out_mv = out_large_code$code * 1000
  let compression = db(out_large_code$code / in_large_code$code / $gain_small_value)
  echo out_ppd_mv_code$code = $&out_mv
  echo compression_db_code$code = $&compression
end
.endc
.end
