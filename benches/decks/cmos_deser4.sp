deser4 pattern test at 1.25 Gb/s
.include header.spice
.include cells.spice
.option warn=1

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clocks, ck rising at 1 ns + k * 800 ps and ckw midway after every fourth
* Each copy of the block has its own clocks, moved by its skew (ps), so the
* margins come from one run: late and early move the data against both
* clocks, word_early and word_late move ckw alone.
vck_nominal ck_src_nominal 0 pulse(0 {vdd} 980p 40p 40p 360p 800p)
rck_nominal ck_src_nominal ck_nominal 300
vckw_nominal ckw_src_nominal 0 pulse(0 {vdd} 3780p 40p 40p 1.56n 3.2n)
rckw_nominal ckw_src_nominal ckw_nominal 300
vck_late ck_src_late 0 pulse(0 {vdd} 780p 40p 40p 360p 800p)
rck_late ck_src_late ck_late 300
vckw_late ckw_src_late 0 pulse(0 {vdd} 3580p 40p 40p 1.56n 3.2n)
rckw_late ckw_src_late ckw_late 300
vck_early ck_src_early 0 pulse(0 {vdd} 1180p 40p 40p 360p 800p)
rck_early ck_src_early ck_early 300
vckw_early ckw_src_early 0 pulse(0 {vdd} 3980p 40p 40p 1.56n 3.2n)
rckw_early ckw_src_early ckw_early 300
vck_word_early ck_src_word_early 0 pulse(0 {vdd} 980p 40p 40p 360p 800p)
rck_word_early ck_src_word_early ck_word_early 300
vckw_word_early ckw_src_word_early 0 pulse(0 {vdd} 3580p 40p 40p 1.56n 3.2n)
rckw_word_early ckw_src_word_early ckw_word_early 300
vck_word_late ck_src_word_late 0 pulse(0 {vdd} 980p 40p 40p 360p 800p)
rck_word_late ck_src_word_late ck_word_late 300
vckw_word_late ckw_src_word_late 0 pulse(0 {vdd} 3980p 40p 40p 1.56n 3.2n)
rckw_word_late ckw_src_word_late ckw_word_late 300

* data 1011 0100 1110 0011, each bit centred on its ck edge
.param tb=0.58n
vd d_src 0 pwl(0 {vdd}
+ {tb+0.8n} {vdd}  {tb+0.84n} 0      {tb+1.6n} 0      {tb+1.64n} {vdd}
+ {tb+3.2n} {vdd}  {tb+3.24n} 0      {tb+4.0n} 0      {tb+4.04n} {vdd}
+ {tb+4.8n} {vdd}  {tb+4.84n} 0      {tb+6.4n} 0      {tb+6.44n} {vdd}
+ {tb+8.8n} {vdd}  {tb+8.84n} 0      {tb+11.2n} 0     {tb+11.24n} {vdd})
rd d_src d 1k

* blocks under test and their loads
xnominal d ck_nominal ckw_nominal q0_nominal q1_nominal q2_nominal q3_nominal vdd vss deser4
xw0_nominal q0_nominal vss cparasitic c=13f
xw1_nominal q1_nominal vss cparasitic c=13f
xw2_nominal q2_nominal vss cparasitic c=13f
xw3_nominal q3_nominal vss cparasitic c=13f
xwck_nominal ck_nominal vss cparasitic c=5f
xwckw_nominal ckw_nominal vss cparasitic c=5f
xlate d ck_late ckw_late q0_late q1_late q2_late q3_late vdd vss deser4
xw0_late q0_late vss cparasitic c=13f
xw1_late q1_late vss cparasitic c=13f
xw2_late q2_late vss cparasitic c=13f
xw3_late q3_late vss cparasitic c=13f
xwck_late ck_late vss cparasitic c=5f
xwckw_late ckw_late vss cparasitic c=5f
xearly d ck_early ckw_early q0_early q1_early q2_early q3_early vdd vss deser4
xw0_early q0_early vss cparasitic c=13f
xw1_early q1_early vss cparasitic c=13f
xw2_early q2_early vss cparasitic c=13f
xw3_early q3_early vss cparasitic c=13f
xwck_early ck_early vss cparasitic c=5f
xwckw_early ckw_early vss cparasitic c=5f
xword_early d ck_word_early ckw_word_early q0_word_early q1_word_early q2_word_early q3_word_early vdd vss deser4
xw0_word_early q0_word_early vss cparasitic c=13f
xw1_word_early q1_word_early vss cparasitic c=13f
xw2_word_early q2_word_early vss cparasitic c=13f
xw3_word_early q3_word_early vss cparasitic c=13f
xwck_word_early ck_word_early vss cparasitic c=5f
xwckw_word_early ckw_word_early vss cparasitic c=5f
xword_late d ck_word_late ckw_word_late q0_word_late q1_word_late q2_word_late q3_word_late vdd vss deser4
xw0_word_late q0_word_late vss cparasitic c=13f
xw1_word_late q1_word_late vss cparasitic c=13f
xw2_word_late q2_word_late vss cparasitic c=13f
xw3_word_late q3_word_late vss cparasitic c=13f
xwck_word_late ck_word_late vss cparasitic c=5f
xwckw_word_late ckw_word_late vss cparasitic c=5f
xwd d vss cparasitic c=15f

.tran 10p 18.0n
.control
run

* read every word halfway through its ckw period
let expected = vector(16)
compose expected values 1 0 1 1  0 1 0 0  1 1 1 0  0 0 1 1
let half = v(vdd)[0] / 2
let deser_errors = 0
let errors_data_late_200ps = 0
let errors_data_early_200ps = 0
let errors_ckw_early_200ps = 0
let errors_ckw_late_200ps = 0
let word = 0
while word < 4
  let when = (3780 + 20 + word * 3200 + 1600) * 1p
  meas tran level find v(q0_nominal) at=$&when
  if (level gt half) ne expected[word * 4 + 0]
    echo "nominal: mismatch in word $&word bit 0"
    let deser_errors = deser_errors + 1
  end
  meas tran level find v(q1_nominal) at=$&when
  if (level gt half) ne expected[word * 4 + 1]
    echo "nominal: mismatch in word $&word bit 1"
    let deser_errors = deser_errors + 1
  end
  meas tran level find v(q2_nominal) at=$&when
  if (level gt half) ne expected[word * 4 + 2]
    echo "nominal: mismatch in word $&word bit 2"
    let deser_errors = deser_errors + 1
  end
  meas tran level find v(q3_nominal) at=$&when
  if (level gt half) ne expected[word * 4 + 3]
    echo "nominal: mismatch in word $&word bit 3"
    let deser_errors = deser_errors + 1
  end
  let word = word + 1
end
let word = 0
while word < 4
  let when = (3580 + 20 + word * 3200 + 1600) * 1p
  meas tran level find v(q0_late) at=$&when
  if (level gt half) ne expected[word * 4 + 0]
    echo "late: mismatch in word $&word bit 0"
    let errors_data_late_200ps = errors_data_late_200ps + 1
  end
  meas tran level find v(q1_late) at=$&when
  if (level gt half) ne expected[word * 4 + 1]
    echo "late: mismatch in word $&word bit 1"
    let errors_data_late_200ps = errors_data_late_200ps + 1
  end
  meas tran level find v(q2_late) at=$&when
  if (level gt half) ne expected[word * 4 + 2]
    echo "late: mismatch in word $&word bit 2"
    let errors_data_late_200ps = errors_data_late_200ps + 1
  end
  meas tran level find v(q3_late) at=$&when
  if (level gt half) ne expected[word * 4 + 3]
    echo "late: mismatch in word $&word bit 3"
    let errors_data_late_200ps = errors_data_late_200ps + 1
  end
  let word = word + 1
end
let word = 0
while word < 4
  let when = (3980 + 20 + word * 3200 + 1600) * 1p
  meas tran level find v(q0_early) at=$&when
  if (level gt half) ne expected[word * 4 + 0]
    echo "early: mismatch in word $&word bit 0"
    let errors_data_early_200ps = errors_data_early_200ps + 1
  end
  meas tran level find v(q1_early) at=$&when
  if (level gt half) ne expected[word * 4 + 1]
    echo "early: mismatch in word $&word bit 1"
    let errors_data_early_200ps = errors_data_early_200ps + 1
  end
  meas tran level find v(q2_early) at=$&when
  if (level gt half) ne expected[word * 4 + 2]
    echo "early: mismatch in word $&word bit 2"
    let errors_data_early_200ps = errors_data_early_200ps + 1
  end
  meas tran level find v(q3_early) at=$&when
  if (level gt half) ne expected[word * 4 + 3]
    echo "early: mismatch in word $&word bit 3"
    let errors_data_early_200ps = errors_data_early_200ps + 1
  end
  let word = word + 1
end
let word = 0
while word < 4
  let when = (3580 + 20 + word * 3200 + 1600) * 1p
  meas tran level find v(q0_word_early) at=$&when
  if (level gt half) ne expected[word * 4 + 0]
    echo "word_early: mismatch in word $&word bit 0"
    let errors_ckw_early_200ps = errors_ckw_early_200ps + 1
  end
  meas tran level find v(q1_word_early) at=$&when
  if (level gt half) ne expected[word * 4 + 1]
    echo "word_early: mismatch in word $&word bit 1"
    let errors_ckw_early_200ps = errors_ckw_early_200ps + 1
  end
  meas tran level find v(q2_word_early) at=$&when
  if (level gt half) ne expected[word * 4 + 2]
    echo "word_early: mismatch in word $&word bit 2"
    let errors_ckw_early_200ps = errors_ckw_early_200ps + 1
  end
  meas tran level find v(q3_word_early) at=$&when
  if (level gt half) ne expected[word * 4 + 3]
    echo "word_early: mismatch in word $&word bit 3"
    let errors_ckw_early_200ps = errors_ckw_early_200ps + 1
  end
  let word = word + 1
end
let word = 0
while word < 4
  let when = (3980 + 20 + word * 3200 + 1600) * 1p
  meas tran level find v(q0_word_late) at=$&when
  if (level gt half) ne expected[word * 4 + 0]
    echo "word_late: mismatch in word $&word bit 0"
    let errors_ckw_late_200ps = errors_ckw_late_200ps + 1
  end
  meas tran level find v(q1_word_late) at=$&when
  if (level gt half) ne expected[word * 4 + 1]
    echo "word_late: mismatch in word $&word bit 1"
    let errors_ckw_late_200ps = errors_ckw_late_200ps + 1
  end
  meas tran level find v(q2_word_late) at=$&when
  if (level gt half) ne expected[word * 4 + 2]
    echo "word_late: mismatch in word $&word bit 2"
    let errors_ckw_late_200ps = errors_ckw_late_200ps + 1
  end
  meas tran level find v(q3_word_late) at=$&when
  if (level gt half) ne expected[word * 4 + 3]
    echo "word_late: mismatch in word $&word bit 3"
    let errors_ckw_late_200ps = errors_ckw_late_200ps + 1
  end
  let word = word + 1
end
print deser_errors errors_data_late_200ps errors_data_early_200ps errors_ckw_early_200ps errors_ckw_late_200ps

* supply current of one copy, without the shared data source
meas tran ivdd avg i(vvdd) from=1n to=13.8n
let deser_ma = -ivdd * 1000 / 5
print deser_ma

* clock-to-q of the shift register and the output register
meas tran ckrise when v(ck_nominal)='0.5*vdd' rise=1
meas tran srise when v(xnominal.s0)='0.5*vdd' rise=1
let shift_ck_to_q_ps = (srise - ckrise) * 1e12
meas tran wrise when v(ckw_nominal)='0.5*vdd' rise=1
meas tran qrise when v(q3_nominal)='0.5*vdd' rise=1
let ckw_to_q_ps = (qrise - wrise) * 1e12
print shift_ck_to_q_ps ckw_to_q_ps
.endc
.end
