Word clock and deser4 capture behind the 1.25 GHz clock chain
.include header.spice
.include cells.spice
* Shunt every node with 1 Tohm, because the cold HBT operating point of clkbuf_cml fails to converge without it.
.option warn=1 rshunt=1e12

* supplies and bias
vvcc vcc_rail 0 {vcc}
vvdd vdd_rail 0 {vdd}
vvdd_word vdd_word 0 {vdd}
vvdd_deser vdd_deser 0 {vdd}
vvss vss 0 0
iiref vcc_rail iref 100u
vsleep sleep 0 0
xbias iref sleep nbias vterm vcas vcc_rail vdd_rail vss bias

* 1.25 GHz bench clock, rising crossings at 1 ns + k * 800 ps
* Hold it low until then, so ckcmos sits at a rail in the operating point. The input
* coupling of clkbuf_cml (2.5 ns) has settled to 2 % by the first measured word.
vck_p ck_src_p 0 pulse(-0.3 0.3 990p 20p 20p 380p 800p)
vck_n ck_src_n 0 pulse(0.3 -0.3 990p 20p 20p 380p 800p)
rck_p ck_src_p ck_in_p 50
rck_n ck_src_n ck_in_n 50
xrck_p ck_in_p ck_term vss rppd w=4u l=0.5u
xrck_n ck_in_n ck_term vss rppd w=4u l=0.5u

* bench ck312, rising with every fourth 1.25 GHz edge
vck312 ck312_src 0 pulse(0 {vdd} 990p 20p 20p 1.58n 3.2n)
rck312 ck312_src ck312 50

* clock chain as in rx_slice
xclkbuf ck_in_p ck_in_n ck1_p ck1_n ck1d_p ck1d_n nbias vcc_rail vss clkbuf_cml unit=24
xwck1_p ck1_p vss cparasitic c=60f
xwck1_n ck1_n vss cparasitic c=60f
xwck1d_p ck1d_p vss cparasitic c=20f
xwck1d_n ck1d_n vss cparasitic c=20f
xc2cclock ck1d_n ck1d_p ckcmos nbias vcc_rail vdd_rail vss c2c drive=8
xwckcmos ckcmos vss cparasitic c=60f
xword ckcmos ck312 wck vdd_word vss wordclk
xwwck wck vss cparasitic c=60f

* nine more deser4 clock pins of about 3 fF on each clock
xwckcmos_pins ckcmos vss cparasitic c=27f
xwwck_pins wck vss cparasitic c=27f

* data, PRBS-4 at 1.25 Gb/s from a demux12-like CML output behind 1 kohm per side
* Send it through its own c2c as in rx_slice, so its edges track the clock through the corners.
vd_p d_src_p 0 pwl(0p {vcc-0.3} 1000p {vcc-0.3} 1040p {vcc} 4200p {vcc} 4240p {vcc-0.3}
+ 6600p {vcc-0.3} 6640p {vcc} 7400p {vcc} 7440p {vcc-0.3} 9000p {vcc-0.3} 9040p {vcc} 10600p {vcc}
+ 10640p {vcc-0.3} 11400p {vcc-0.3} 11440p {vcc} 12200p {vcc} 12240p {vcc-0.3} 13000p {vcc-0.3}) r=1000p
vd_n d_src_n 0 pwl(0p {vcc} 1000p {vcc} 1040p {vcc-0.3} 4200p {vcc-0.3} 4240p {vcc} 6600p {vcc}
+ 6640p {vcc-0.3} 7400p {vcc-0.3} 7440p {vcc} 9000p {vcc} 9040p {vcc-0.3} 10600p {vcc-0.3}
+ 10640p {vcc} 11400p {vcc} 11440p {vcc-0.3} 12200p {vcc-0.3} 12240p {vcc} 13000p {vcc}) r=1000p
rd_p d_src_p d_p 1k
rd_n d_src_n d_n 1k
xwd_p d_p vss cparasitic c=10f
xwd_n d_n vss cparasitic c=10f
xc2cdata d_p d_n d nbias vcc_rail vdd_rail vss c2c
xwd d vss cparasitic c=5f

* block under test and its loads
xdeser d ckcmos wck q0 q1 q2 q3 vdd_deser vss deser4
xwq0 q0 vss cparasitic c=13f
xwq1 q1 vss cparasitic c=13f
xwq2 q2 vss cparasitic c=13f
xwq3 q3 vss cparasitic c=13f

.tran 2p 23.8n
.control
echo "running 23.8 ns of the clock chain, word clock and deser4"
run
let half = v(vdd_rail)[0] / 2
let shift_period = 800p
let word_period = 3.2n

* track worst cases over four words after the clock chain has settled
let ck312_margin = 1
let shift_tcq_max = 0
let shift_tcq_min = 1
let capture_after_shift = 1
let capture_before_shift = 1
let enable_slack = 1
let select_slack = 1
let wck_glitch_v = 0
let dout_delay_max = 0
let dout_delay_min = 1
let word_errors = 0
let late_changes = 0
let missing_measures = 0
let word = 0
while word < 4

  * time ck312 edges against the sampling edge of flip-flop A
  let from = 1n + (3 + word) * word_period - 100p
  let t312 = -1
  meas tran t312 when v(ck312)=$&half rise=1 td=$&from
  let missing_measures = missing_measures + (t312 eq -1)
  let t312_fall = -1
  meas tran t312_fall when v(ck312)=$&half fall=1 td=$&t312
  let missing_measures = missing_measures + (t312_fall eq -1)
  foreach edge t312 t312_fall
    let from = $edge - shift_period
    let sample_before = -1
    meas tran sample_before when v(xword.ckd)=$&half rise=1 td=$&from
    let missing_measures = missing_measures + (sample_before eq -1)
    let at = $edge
    let sample_after = -1
    meas tran sample_after when v(xword.ckd)=$&half rise=1 td=$&at
    let missing_measures = missing_measures + (sample_after eq -1)
    let gap = at - sample_before
    let ck312_margin = ck312_margin + (gap lt ck312_margin) * (gap - ck312_margin)
    let gap = sample_after - at
    let ck312_margin = ck312_margin + (gap lt ck312_margin) * (gap - ck312_margin)
  end

  * check that enable settles before the latch opens and select before ckg falls
  foreach edge rise fall
    let enable_change = -1
    meas tran enable_change when v(xword.enable)=$&half $edge=1 td=$&t312
    let missing_measures = missing_measures + (enable_change eq -1)
    let opening = -1
    meas tran opening when v(xword.ckg)=$&half rise=1 td=$&enable_change
    let missing_measures = missing_measures + (opening eq -1)
    let gap = opening - enable_change
    let enable_slack = enable_slack + (gap lt enable_slack) * (gap - enable_slack)
    let select_change = -1
    meas tran select_change when v(xword.select)=$&half $edge=1 td=$&t312
    let missing_measures = missing_measures + (select_change eq -1)
    let from = select_change - shift_period
    let launch = -1
    meas tran launch when v(xword.ckg)=$&half rise=1 td=$&from
    let missing_measures = missing_measures + (launch eq -1)
    let ck_fall = -1
    meas tran ck_fall when v(xword.ckg)=$&half fall=1 td=$&launch
    let missing_measures = missing_measures + (ck_fall eq -1)
    let gap = ck_fall - select_change
    let select_slack = select_slack + (gap lt select_slack) * (gap - select_slack)
  end

  * find the capture edge and the shifts either side of it
  let capture = -1
  meas tran capture when v(xdeser.cw)=$&half rise=1 td=$&t312
  let missing_measures = missing_measures + (capture eq -1)
  let from = capture - shift_period
  let shift = -1
  meas tran shift when v(xdeser.clk)=$&half rise=1 td=$&from
  let missing_measures = missing_measures + (shift eq -1)
  let next_shift = -1
  meas tran next_shift when v(xdeser.clk)=$&half rise=1 td=$&capture
  let missing_measures = missing_measures + (next_shift eq -1)
  let gap = capture - shift
  let capture_after_shift = capture_after_shift + (gap lt capture_after_shift) * (gap - capture_after_shift)
  let gap = next_shift - capture
  let capture_before_shift = capture_before_shift + (gap lt capture_before_shift) * (gap - capture_before_shift)

  * check that wck stays low between pulses
  let wck_rise = -1
  meas tran wck_rise when v(wck)=$&half rise=1 td=$&t312
  let missing_measures = missing_measures + (wck_rise eq -1)
  let wck_fall = -1
  meas tran wck_fall when v(wck)=$&half fall=1 td=$&wck_rise
  let missing_measures = missing_measures + (wck_fall eq -1)
  let from = wck_fall + 200p
  let to = wck_rise + word_period - 200p
  let wck_low = -1
  meas tran wck_low max v(wck) from=$&from to=$&to
  let missing_measures = missing_measures + (wck_low eq -1)
  let wck_glitch_v = wck_glitch_v + (wck_low gt wck_glitch_v) * (wck_low - wck_glitch_v)

  * read d at the last five shifts, newest first
  let bits = vector(5)
  let position = 0
  while position < 5
    let at = shift - position * shift_period
    let level = -1
    meas tran level find v(d) at=$&at
    let missing_measures = missing_measures + (level eq -1)
    let bits[position] = level gt half
    let position = position + 1
  end

  * time every shift register output that changes at this shift
  let position = 0
  foreach node xdeser.s0 xdeser.s1 xdeser.s2 xdeser.s3
    if bits[position] ne bits[position + 1]
      let change = -1
      meas tran change when v($node)=$&half cross=1 td=$&shift
      let missing_measures = missing_measures + (change eq -1)
      if change gt capture
        let late_changes = late_changes + 1
      end
      let gap = change - shift
      let shift_tcq_max = shift_tcq_max + (gap gt shift_tcq_max) * (gap - shift_tcq_max)
      let shift_tcq_min = shift_tcq_min + (gap lt shift_tcq_min) * (gap - shift_tcq_min)
    end
    let position = position + 1
  end

  * compare the word 1 ns after the capture edge with d, q3 the newest bit
  let position = 3
  foreach node q0 q1 q2 q3
    let at = capture - 100p
    let before = -1
    meas tran before find v($node) at=$&at
    let missing_measures = missing_measures + (before eq -1)
    let at = capture + 1n
    let after = -1
    meas tran after find v($node) at=$&at
    let missing_measures = missing_measures + (after eq -1)
    if (after gt half) ne bits[position]
      echo "word $&word: $node differs from d"
      let word_errors = word_errors + 1
    end
    if (before gt half) ne (after gt half)
      let change = -1
      meas tran change when v($node)=$&half cross=1 td=$&capture
      let missing_measures = missing_measures + (change eq -1)
      let gap = change - t312
      let dout_delay_max = dout_delay_max + (gap gt dout_delay_max) * (gap - dout_delay_max)
      let dout_delay_min = dout_delay_min + (gap lt dout_delay_min) * (gap - dout_delay_min)
    end
    let position = position - 1
  end
  let word = word + 1
  echo "word $&word of 4 measured"
end

* report margins against the shift register outputs
let capture_after_ps = (capture_after_shift - shift_tcq_max) * 1e12
let capture_before_ps = (capture_before_shift + shift_tcq_min) * 1e12
let capture_margin_ps = capture_after_ps + (capture_before_ps lt capture_after_ps) * (capture_before_ps - capture_after_ps)
let capture_margin_pct = capture_margin_ps / 800 * 100
let shift_tcq_max_ps = shift_tcq_max * 1e12
let shift_tcq_min_ps = shift_tcq_min * 1e12
let ck312_margin_ps = ck312_margin * 1e12
let enable_slack_ps = enable_slack * 1e12
let select_slack_ps = select_slack * 1e12
let dout_delay_max_ps = dout_delay_max * 1e12
let dout_delay_min_ps = dout_delay_min * 1e12
print capture_after_ps capture_before_ps capture_margin_ps capture_margin_pct
print shift_tcq_min_ps shift_tcq_max_ps ck312_margin_ps enable_slack_ps select_slack_ps wck_glitch_v
print dout_delay_min_ps dout_delay_max_ps word_errors late_changes

* measure supply currents over the same four words
let from = 1n + 3 * word_period
let to = from + 4 * word_period
let i_word = -1
meas tran i_word avg i(vvdd_word) from=$&from to=$&to
let missing_measures = missing_measures + (i_word eq -1)
let i_deser = -1
meas tran i_deser avg i(vvdd_deser) from=$&from to=$&to
let missing_measures = missing_measures + (i_deser eq -1)
let i_rail = -1
meas tran i_rail avg i(vvdd) from=$&from to=$&to
let missing_measures = missing_measures + (i_rail eq -1)
let i_vcc = -1
meas tran i_vcc avg i(vvcc) from=$&from to=$&to
let missing_measures = missing_measures + (i_vcc eq -1)
let wordclk_vdd_ua = -i_word * 1e6
let deser_vdd_ua = -i_deser * 1e6
let rail_vdd_ua = -i_rail * 1e6
let vcc_ua = -i_vcc * 1e6
let dead_supplies = (wordclk_vdd_ua lt 1) + (deser_vdd_ua lt 1) + (rail_vdd_ua lt 1) + (vcc_ua lt 1)
print wordclk_vdd_ua deser_vdd_ua rail_vdd_ua vcc_ua dead_supplies missing_measures
.endc
.end
