Clock buffer at 5 GHz into ten latch clock pairs
.include header.spice
.include cells.spice
* Shunt every node with 1 Tohm, because the cold HBT operating point fails to converge without it.
.option warn=1 rshunt=1e12
.param incm=1.0

* supplies and bias stand-in
vvcc vcc 0 {vcc}
vdut vcc vcc_dut 0
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* 5 GHz source, 600 mVppd open circuit per side, starts at its crossing so the couplings start settled
vinp inp_src 0 pwl(0 {incm} 200p {incm} 210p {incm+0.3} 290p {incm+0.3} 310p {incm-0.3} 390p {incm-0.3} 410p {incm+0.3}) r=210p
vinn inn_src 0 pwl(0 {incm} 200p {incm} 210p {incm-0.3} 290p {incm-0.3} 310p {incm+0.3} 390p {incm+0.3} 410p {incm-0.3}) r=210p
rinp inp_src ck_in_p 50
rinn inn_src ck_in_n 50

* pin termination, 50 ohm per side as rx_slice places it
xrtp ck_in_p ck_term 0 rppd w=4u l=0.5u
xrtn ck_in_n ck_term 0 rppd w=4u l=0.5u

xdut ck_in_p ck_in_n ck_p ck_n cd_p cd_n nbias vcc_dut 0 clkbuf_cml unit=44

* load: ten relaunch latch clock pairs, 150 fF of wire per side, and a data-level user of cd
vdatp dat_p 0 {vcc}
vdatn dat_n 0 {vcc-0.3}
xlatch0 dat_p dat_n ck_p ck_n l0_p l0_n nbias vcc 0 relaunch
xlatch1 dat_p dat_n ck_p ck_n l1_p l1_n nbias vcc 0 relaunch
xlatch2 dat_p dat_n ck_p ck_n l2_p l2_n nbias vcc 0 relaunch
xlatch3 dat_p dat_n ck_p ck_n l3_p l3_n nbias vcc 0 relaunch
xlatch4 dat_p dat_n ck_p ck_n l4_p l4_n nbias vcc 0 relaunch
xlatch5 dat_p dat_n ck_p ck_n l5_p l5_n nbias vcc 0 relaunch
xlatch6 dat_p dat_n ck_p ck_n l6_p l6_n nbias vcc 0 relaunch
xlatch7 dat_p dat_n ck_p ck_n l7_p l7_n nbias vcc 0 relaunch
xlatch8 dat_p dat_n ck_p ck_n l8_p l8_n nbias vcc 0 relaunch
xlatch9 dat_p dat_n ck_p ck_n l9_p l9_n nbias vcc 0 relaunch
xwckp ck_p 0 cparasitic c=150f
xwckn ck_n 0 cparasitic c=150f
xwcdp cd_p 0 cparasitic c=20f
xwcdn cd_n 0 cparasitic c=20f

.control
set noaskquit
echo "running 20 clock periods"
tran 0.5p 4.2n
let ind = v(ck_in_p) - v(ck_in_n)
let ckd = v(ck_p) - v(ck_n)
let ckcm = (v(ck_p) + v(ck_n)) / 2

* delay over the last 10 periods, both edges
let delay_sum = 0
let j = 0
while j < 10
  let tstart = 2190p + j * 200p
  meas tran tin when ind=0 rise=1 td=$&tstart
  meas tran tout when ckd=0 rise=1 td=$&tin
  let delay_sum = delay_sum + tout - tin
  meas tran tin when ind=0 fall=1 td=$&tstart
  meas tran tout when ckd=0 fall=1 td=$&tin
  let delay_sum = delay_sum + tout - tin
  let j = j + 1
end
let ck_delay_ps = 1e12 * delay_sum / 20

* levels and 20-80 % rise time of the clock at the latch bases
meas tran ck_high max ckd from=2.2n to=4.2n
meas tran ck_low min ckd from=2.2n to=4.2n
meas tran ck_cm avg ckcm from=2.2n to=4.2n
meas tran cd_high max v(cd_p) from=2.2n to=4.2n
meas tran cd_low min v(cd_p) from=2.2n to=4.2n
let level20 = ck_low + 0.2 * (ck_high - ck_low)
let level80 = ck_low + 0.8 * (ck_high - ck_low)
meas tran t20 when ckd=$&level20 rise=1 td=3.2n
meas tran t80 when ckd=$&level80 rise=1 td=3.2n
meas tran f80 when ckd=$&level80 fall=1 td=3.2n
meas tran f20 when ckd=$&level20 fall=1 td=3.2n
let ck_rise_ps = 1e12 * (t80 - t20)
let ck_fall_ps = 1e12 * (f20 - f80)
let ck_swing_mvppd = 1000 * (ck_high - ck_low)
let ck_cm_v = ck_cm
let cd_high_v = cd_high
let cd_low_v = cd_low
let ck_bias_v = v(xdut.ck_bias)[length(ckd) - 1]
let supply_ma = 1000 * mean(i(vdut))

* headroom of the buffer tails and of the latches it clocks
let margins = vector(3)
let vdss = @n.xdut.xm1.nsg13_hv_nmos[vdss]
let margins[0] = vecmin(v(xdut.s1_tail)) - vdss
let vdss = @n.xdut.xm2.nsg13_hv_nmos[vdss]
let margins[1] = vecmin(v(xdut.s2_tail)) - vdss
let vdss = @n.xdut.xmr.nsg13_hv_nmos[vdss]
let margins[2] = vecmin(v(xdut.ck_bias)) - vdss
let vdss = @n.xlatch0.xm1.nsg13_hv_nmos[vdss]
let latch_margin = vecmin(v(xlatch0.tail)) - vdss
let tail_margin_mv = 1000 * vecmin(margins)
let latch_tail_margin_mv = 1000 * latch_margin

* collector-emitter bound, collectors taken at vcc
let peaks = vector(5)
let peaks[0] = vecmax(v(vcc_dut) - v(xdut.s1_tail))
let peaks[1] = vecmax(v(vcc_dut) - v(xdut.s2_tail))
let peaks[2] = vecmax(v(vcc_dut) - v(xdut.ck_bias))
let peaks[3] = vecmax(v(vcc) - v(xlatch0.hold))
let peaks[4] = vecmax(v(xlatch0.track) - v(xlatch0.tail))
let vce_awake_v = vecmax(peaks)
print ck_delay_ps ck_rise_ps ck_fall_ps ck_swing_mvppd ck_cm_v ck_bias_v cd_high_v cd_low_v
print supply_ma tail_margin_mv latch_tail_margin_mv vce_awake_v

* cut the tails
echo "checking sleep with nbias at vss"
alter ibias dc=0
op
let peaks = vector(5)
let peaks[0] = v(vcc_dut) - v(xdut.s1_tail)
let peaks[1] = v(vcc_dut) - v(xdut.s2_tail)
let peaks[2] = v(vcc_dut) - v(xdut.ck_bias)
let peaks[3] = v(vcc) - v(xlatch0.hold)
let peaks[4] = v(xlatch0.track) - v(xlatch0.tail)
let vce_asleep_v = vecmax(peaks)
print v(nbias) vce_asleep_v
.endc
.end
