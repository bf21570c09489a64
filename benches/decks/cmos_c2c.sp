c2c delay and duty cycle on a 1.25 GHz clock
.include header.spice
.include cells.spice
.option warn=1

* supplies and nbias stand-in
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
ibias vcc nbias 100u
xunit nbias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u

* CML clock at data level, behind the 400 ohm load of a CML stage
vin_p src_p 0 pulse({vcc-0.3} {vcc} 1n 40p 40p 360p 800p)
vin_n src_n 0 pulse({vcc} {vcc-0.3} 1n 40p 40p 360p 800p)
rin_p src_p in_p 400
rin_n src_n in_n 400
xwin_p in_p vss cparasitic c=10f
xwin_n in_n vss cparasitic c=10f

* converters, one into a deser4 data input and one into a clock tree
xdata in_p in_n out_data nbias vcc vdd vss c2c drive=1
xclock in_p in_n out_clock nbias vcc vdd vss c2c drive=4

* loads: one d input, and four ck inputs with 50 fF of tree wire
xload0 out_data out_clock vss q0a q1a q2a q3a vdd vss deser4
xload1 vss out_clock vss q0b q1b q2b q3b vdd vss deser4
xload2 vss out_clock vss q0c q1c q2c q3c vdd vss deser4
xload3 vss out_clock vss q0d q1d q2d q3d vdd vss deser4
xwdata out_data vss cparasitic c=5f
xwclock out_clock vss cparasitic c=50f

.tran 5p 6n
.control
run
let diff = v(in_p) - v(in_n)

* delays from the input crossing in the fifth cycle
meas tran in_rise when diff=0 rise=5
meas tran in_fall when diff=0 fall=5
meas tran data_rise when v(out_data)='0.5*vdd' rise=5
meas tran data_fall when v(out_data)='0.5*vdd' fall=5
meas tran clock_rise when v(out_clock)='0.5*vdd' rise=5
meas tran clock_fall when v(out_clock)='0.5*vdd' fall=5
meas tran clock_next when v(out_clock)='0.5*vdd' rise=6
meas tran data_next when v(out_data)='0.5*vdd' rise=6
let c2c_delay_ps = ((data_rise - in_rise) + (data_fall - in_fall)) / 2 * 1e12
let c2c_rise_delay_ps = (data_rise - in_rise) * 1e12
let c2c_fall_delay_ps = (data_fall - in_fall) * 1e12
let duty_pct = (data_fall - data_rise) / (data_next - data_rise) * 100
let clock_delay_ps = ((clock_rise - in_rise) + (clock_fall - in_fall)) / 2 * 1e12
let clock_duty_pct = (clock_fall - clock_rise) / (clock_next - clock_rise) * 100
print c2c_delay_ps c2c_rise_delay_ps c2c_fall_delay_ps duty_pct clock_delay_ps clock_duty_pct

* supply current of the two converters with their loads, over four periods
meas tran idd avg i(vvdd) from=2n to=5.2n
let c2c_vdd_ma = -idd * 1000 / 2
print c2c_vdd_ma
.endc
.end
