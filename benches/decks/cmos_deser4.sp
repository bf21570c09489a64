deser4 captured by the word clock at 1.25 Gb/s
.include header.spice
.include cells.spice
* Shunt every node with 1 Tohm, because with the clock held low the TSPC output stages float and
* the operating point fails at ss_cold without it.
.option warn=1 rshunt=1e12

* supplies
vvdd vdd_rail 0 {vdd}
vvdd_word vdd_word 0 {vdd}
vvdd_deser vdd_deser 0 {vdd}
vvss vss 0 0

* CMOS shift clock, rising at 1 ns + k * 800 ps, behind about the c2c's output resistance
vck ck_src 0 pulse(0 {vdd} 980p 40p 40p 360p 800p)
rck ck_src ckcmos 300

* ck312 rises 100 ps after every fourth shift, midway between the word clock's ck312 samples,
* so this deck judges the capture and leaves the ck312 race to the word clock deck.
vck312 ck312_src 0 pulse(0 {vdd} 1080p 40p 40p 1.56n 3.2n)
rck312 ck312_src ck312 50

* word clock as in rx_slice, on the slice's clock wire and pins
xword ckcmos ck312 wck vdd_word vss wordclk
xwckcmos ckcmos vss cparasitic c=60f
xwwck wck vss cparasitic c=60f
xwckcmos_pins ckcmos vss cparasitic c=21f
xwwck_pins wck vss cparasitic c=21f

* data 11000010 10001111 00100010 11001110, bit k centred on the shift at 1 ns + k * 800 ps
* (nominal), 200 ps later (late) and 200 ps earlier (early), each behind the c2c's output
vd_nominal d_src_nominal 0 pwl(0.00n {vdd} 2.18n {vdd} 2.22n 0 5.38n 0 5.42n {vdd} 6.18n {vdd}
+ 6.22n 0 6.98n 0 7.02n {vdd} 7.78n {vdd} 7.82n 0 10.18n 0 10.22n {vdd} 13.38n {vdd} 13.42n 0
+ 14.98n 0 15.02n {vdd} 15.78n {vdd} 15.82n 0 18.18n 0 18.22n {vdd} 18.98n {vdd} 19.02n 0 19.78n 0
+ 19.82n {vdd} 21.38n {vdd} 21.42n 0 22.98n 0 23.02n {vdd} 25.38n {vdd} 25.42n 0)
vd_late d_src_late 0 pwl(0.00n {vdd} 2.38n {vdd} 2.42n 0 5.58n 0 5.62n {vdd} 6.38n {vdd} 6.42n 0
+ 7.18n 0 7.22n {vdd} 7.98n {vdd} 8.02n 0 10.38n 0 10.42n {vdd} 13.58n {vdd} 13.62n 0 15.18n 0
+ 15.22n {vdd} 15.98n {vdd} 16.02n 0 18.38n 0 18.42n {vdd} 19.18n {vdd} 19.22n 0 19.98n 0
+ 20.02n {vdd} 21.58n {vdd} 21.62n 0 23.18n 0 23.22n {vdd} 25.58n {vdd} 25.62n 0)
vd_early d_src_early 0 pwl(0.00n {vdd} 1.98n {vdd} 2.02n 0 5.18n 0 5.22n {vdd} 5.98n {vdd} 6.02n 0
+ 6.78n 0 6.82n {vdd} 7.58n {vdd} 7.62n 0 9.98n 0 10.02n {vdd} 13.18n {vdd} 13.22n 0 14.78n 0
+ 14.82n {vdd} 15.58n {vdd} 15.62n 0 17.98n 0 18.02n {vdd} 18.78n {vdd} 18.82n 0 19.58n 0
+ 19.62n {vdd} 21.18n {vdd} 21.22n 0 22.78n 0 22.82n {vdd} 25.18n {vdd} 25.22n 0)
rd_nominal d_src_nominal d_nominal 1k
rd_late d_src_late d_late 1k
rd_early d_src_early d_early 1k
xwd_nominal d_nominal vss cparasitic c=5f
xwd_late d_late vss cparasitic c=5f
xwd_early d_early vss cparasitic c=5f

* three deserialisers on the shared clocks, each with its output wire
xnominal d_nominal ckcmos wck q0_nominal q1_nominal q2_nominal q3_nominal vdd_deser vss deser4
xlate d_late ckcmos wck q0_late q1_late q2_late q3_late vdd_deser vss deser4
xearly d_early ckcmos wck q0_early q1_early q2_early q3_early vdd_deser vss deser4
xwq0_nominal q0_nominal vss cparasitic c=13f
xwq1_nominal q1_nominal vss cparasitic c=13f
xwq2_nominal q2_nominal vss cparasitic c=13f
xwq3_nominal q3_nominal vss cparasitic c=13f
xwq0_late q0_late vss cparasitic c=13f
xwq1_late q1_late vss cparasitic c=13f
xwq2_late q2_late vss cparasitic c=13f
xwq3_late q3_late vss cparasitic c=13f
xwq0_early q0_early vss cparasitic c=13f
xwq1_early q1_early vss cparasitic c=13f
xwq2_early q2_early vss cparasitic c=13f
xwq3_early q3_early vss cparasitic c=13f

.tran 10p 20.6n
.control
echo "running 20.6 ns of the word clock and three deserialisers"
run
let half = v(vdd_rail)[0] / 2
let shift_period = 800p
let word_period = 3.2n

* track worst cases over four words after the word clock has settled
let shift_tcq_max = 0
let shift_tcq_min = 1
let capture_after_shift = 1
let capture_before_shift = 1
let late_changes = 0
let missing_measures = 0
let errors = vector(3) * 0
let ones = vector(12) * 0
let zeros = vector(12) * 0
let word = 0
while word < 4
  let from = 1.1n + (2 + word) * word_period - 100p
  let t312 = -1
  meas tran t312 when v(ck312)=$&half rise=1 td=$&from
  let missing_measures = missing_measures + (t312 eq -1)
  let output = 0
  let copy_index = 0
  foreach copy nominal late early

    * find the capture edge and the shifts either side of it
    let capture = -1
    meas tran capture when v(x{$copy}.cw)=$&half rise=1 td=$&t312
    let missing_measures = missing_measures + (capture eq -1)
    let from = capture - shift_period
    let shift = -1
    meas tran shift when v(x{$copy}.clk)=$&half rise=1 td=$&from
    let missing_measures = missing_measures + (shift eq -1)
    let next_shift = -1
    meas tran next_shift when v(x{$copy}.clk)=$&half rise=1 td=$&capture
    let missing_measures = missing_measures + (next_shift eq -1)
    if copy_index eq 0
      let gap = capture - shift
      let capture_after_shift = capture_after_shift + (gap lt capture_after_shift) * (gap - capture_after_shift)
      let gap = next_shift - capture
      let capture_before_shift = capture_before_shift + (gap lt capture_before_shift) * (gap - capture_before_shift)
    end

    * read d at the last five ckcmos edges, newest first, which each bit is placed against
    let from = shift - 700p
    let edge = -1
    meas tran edge when v(ckcmos)=$&half rise=1 td=$&from
    let missing_measures = missing_measures + (edge eq -1)
    let bits = vector(5)
    let position = 0
    while position < 5
      let at = edge - position * shift_period
      let level = -1
      meas tran level find v(d_{$copy}) at=$&at
      let missing_measures = missing_measures + (level eq -1)
      let bits[position] = level gt half
      let position = position + 1
    end

    * time every shift register output that changes at this shift, the margins on the nominal copy
    let position = 0
    foreach stage s0 s1 s2 s3
      if bits[position] ne bits[position + 1]
        let change = -1
        meas tran change when v(x{$copy}.{$stage})=$&half cross=1 td=$&shift
        let missing_measures = missing_measures + (change eq -1)
        if change gt capture
          let late_changes = late_changes + 1
        end
        if copy_index eq 0
          let gap = change - shift
          let shift_tcq_max = shift_tcq_max + (gap gt shift_tcq_max) * (gap - shift_tcq_max)
          let shift_tcq_min = shift_tcq_min + (gap lt shift_tcq_min) * (gap - shift_tcq_min)
        end
      end
      let position = position + 1
    end

    * compare the word 1 ns after the capture edge with d, q3 the newest bit
    let position = 3
    foreach pin q0 q1 q2 q3
      let at = capture + 1n
      let level = -1
      meas tran level find v({$pin}_{$copy}) at=$&at
      let missing_measures = missing_measures + (level eq -1)
      let ones[output] = ones[output] + (level gt half)
      let zeros[output] = zeros[output] + (level lt half)
      if (level gt half) ne bits[position]
        echo "word $&word: $pin of $copy differs from d"
        let errors[copy_index] = errors[copy_index] + 1
      end
      let position = position - 1
      let output = output + 1
    end
    let copy_index = copy_index + 1
  end
  let word = word + 1
  echo "word $&word of 4 measured"
end

* an output that holds one level over the four words is stuck, because the pattern
* gives every bit position both levels
let stuck_outputs = 0
let output = 0
while output < 12
  let stuck_outputs = stuck_outputs + (ones[output] eq 0) + (zeros[output] eq 0)
  let output = output + 1
end

let deser_errors = errors[0]
let errors_data_late_200ps = errors[1]
let errors_data_early_200ps = errors[2]

* report the capture margins against the shift register outputs
let capture_after_ps = (capture_after_shift - shift_tcq_max) * 1e12
let capture_before_ps = (capture_before_shift + shift_tcq_min) * 1e12
let capture_margin_ps = capture_after_ps + (capture_before_ps lt capture_after_ps) * (capture_before_ps - capture_after_ps)
let capture_margin_pct = capture_margin_ps / 800 * 100
let no_margin = capture_margin_ps le 0
let shift_tcq_max_ps = shift_tcq_max * 1e12
let shift_tcq_min_ps = shift_tcq_min * 1e12
print capture_after_ps capture_before_ps capture_margin_ps capture_margin_pct shift_tcq_min_ps shift_tcq_max_ps
print deser_errors errors_data_late_200ps errors_data_early_200ps late_changes stuck_outputs no_margin

* measure supply currents over the same four words
let from = 1.1n + 2 * word_period
let to = from + 4 * word_period
let i_deser = -1
meas tran i_deser avg i(vvdd_deser) from=$&from to=$&to
let missing_measures = missing_measures + (i_deser eq -1)
let i_word = -1
meas tran i_word avg i(vvdd_word) from=$&from to=$&to
let missing_measures = missing_measures + (i_word eq -1)
let deser_ua = -i_deser * 1e6 / 3
let wordclk_vdd_ua = -i_word * 1e6
let dead_supplies = (deser_ua lt 1) + (wordclk_vdd_ua lt 1)
print deser_ua wordclk_vdd_ua dead_supplies missing_measures
.endc
.end
