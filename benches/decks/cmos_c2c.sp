c2c delay and duty cycle on a 1.25 GHz clock
.include header.spice
.include cells.spice
* Shunt every node with 1 Tohm, because the cold operating point fails to converge without it.
.option warn=1 rshunt=1e12

* supplies and nbias stand-in
vvcc vcc 0 {vcc}
vvdd_data vdd_data 0 {vdd}
vvdd_clock vdd_clock 0 {vdd}
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vref 0 {vcc}
ibias vref nbias 100u
xunit nbias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* data input behind the 1 kohm load of a demux12 output
vdata_p data_src_p 0 pulse({vcc-0.3} {vcc} 1n 40p 40p 360p 800p)
vdata_n data_src_n 0 pulse({vcc} {vcc-0.3} 1n 40p 40p 360p 800p)
rdata_p data_src_p data_p 1k
rdata_n data_src_n data_n 1k
xwdata_p data_p vss cparasitic c=10f
xwdata_n data_n vss cparasitic c=10f

* clock input behind the 68 ohm load of clkbuf_cml
vclock_p clock_src_p 0 pulse({vcc-0.3} {vcc} 1n 40p 40p 360p 800p)
vclock_n clock_src_n 0 pulse({vcc} {vcc-0.3} 1n 40p 40p 360p 800p)
rclock_p clock_src_p clock_p 68
rclock_n clock_src_n clock_n 68
xwclock_p clock_p vss cparasitic c=20f
xwclock_n clock_n vss cparasitic c=20f

* converters on their own vdd sources
xdata data_p data_n out_data nbias vcc vdd_data vss c2c drive=1
xclock clock_p clock_n out_clock nbias vcc vdd_clock vss c2c drive=8

* one d input, and ten ck inputs with 60 fF of tree wire
xload0 out_data out_clock vss q0a q1a q2a q3a vdd vss deser4
xload1 vss out_clock vss q0b q1b q2b q3b vdd vss deser4
xload2 vss out_clock vss q0c q1c q2c q3c vdd vss deser4
xload3 vss out_clock vss q0d q1d q2d q3d vdd vss deser4
xload4 vss out_clock vss q0e q1e q2e q3e vdd vss deser4
xload5 vss out_clock vss q0f q1f q2f q3f vdd vss deser4
xload6 vss out_clock vss q0g q1g q2g q3g vdd vss deser4
xload7 vss out_clock vss q0h q1h q2h q3h vdd vss deser4
xload8 vss out_clock vss q0i q1i q2i q3i vdd vss deser4
xload9 vss out_clock vss q0j q1j q2j q3j vdd vss deser4
xwout_data out_data vss cparasitic c=5f
xwout_clock out_clock vss cparasitic c=60f

.control
* check the operating point on its own
echo "operating point"
op
print v(xdata.emit_a) v(xdata.cut_a) v(xdata.diode_a) v(xdata.sum) v(xdata.inv1) v(xdata.awake)

echo "clock at 1.25 GHz"
tran 5p 6n
let data_in = v(data_p) - v(data_n)
let clock_in = v(clock_p) - v(clock_n)

* delays from the input crossings in the fifth cycle
meas tran data_in_rise when data_in=0 rise=5
meas tran data_in_fall when data_in=0 fall=5
meas tran clock_in_rise when clock_in=0 rise=5
meas tran clock_in_fall when clock_in=0 fall=5
meas tran data_rise when v(out_data)='0.5*vdd' rise=5
meas tran data_fall when v(out_data)='0.5*vdd' fall=5
meas tran data_next when v(out_data)='0.5*vdd' rise=6
meas tran clock_rise when v(out_clock)='0.5*vdd' rise=5
meas tran clock_fall when v(out_clock)='0.5*vdd' fall=5
meas tran clock_next when v(out_clock)='0.5*vdd' rise=6
let c2c_rise_delay_ps = (data_rise - data_in_rise) * 1e12
let c2c_fall_delay_ps = (data_fall - data_in_fall) * 1e12
let c2c_delay_ps = (c2c_rise_delay_ps + c2c_fall_delay_ps) / 2
let duty_pct = (data_fall - data_rise) / (data_next - data_rise) * 100
let clock_rise_delay_ps = (clock_rise - clock_in_rise) * 1e12
let clock_fall_delay_ps = (clock_fall - clock_in_fall) * 1e12
let clock_delay_ps = (clock_rise_delay_ps + clock_fall_delay_ps) / 2
let clock_duty_pct = (clock_fall - clock_rise) / (clock_next - clock_rise) * 100
print c2c_delay_ps c2c_rise_delay_ps c2c_fall_delay_ps duty_pct
print clock_delay_ps clock_rise_delay_ps clock_fall_delay_ps clock_duty_pct

* supply currents over four periods
meas tran icc avg i(vvcc) from=2n to=5.2n
meas tran idd_data avg i(vvdd_data) from=2n to=5.2n
meas tran idd_clock avg i(vvdd_clock) from=2n to=5.2n
let c2c_vcc_ma = -icc * 1000 / 2
let data_vdd_ma = -idd_data * 1000
let clock_vdd_ma = -idd_clock * 1000
print c2c_vcc_ma data_vdd_ma clock_vdd_ma

* Count a duty cycle outside 40 to 60 %, the sign of a converter that has lost its gain.
let bad_duty = (duty_pct lt 40) + (duty_pct gt 60) + (clock_duty_pct lt 40) + (clock_duty_pct gt 60)
print bad_duty
set duty_count = "$&bad_duty"

* cut nbias and check the sleep state
echo "asleep with nbias at vss"
alter ibias dc=0
op
let sleep_vcc_ua = -i(vvcc) * 1e6 / 2
let data_sleep_vdd_ua = -i(vvdd_data) * 1e6
let clock_sleep_vdd_ua = -i(vvdd_clock) * 1e6
let sleep_vdd_ua = data_sleep_vdd_ua + (clock_sleep_vdd_ua gt data_sleep_vdd_ua) * (clock_sleep_vdd_ua - data_sleep_vdd_ua)
let sleep_out_v = v(out_data) + (v(out_clock) gt v(out_data)) * (v(out_clock) - v(out_data))
print sleep_vcc_ua data_sleep_vdd_ua clock_sleep_vdd_ua sleep_vdd_ua sleep_out_v

* Fail on a converter that draws current or leaves its output off a rail asleep.
let bad_sleep = (sleep_vdd_ua gt 1) + (sleep_vcc_ua gt 1) + (sleep_out_v gt 0.1)
print bad_sleep
if ($duty_count gt 0) or (bad_sleep gt 0)
  echo "error: c2c duty or sleep state out of range"
  quit 1
end
.endc
.end
