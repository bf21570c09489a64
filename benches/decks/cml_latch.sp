Relaunch and sub-sampling latches
.include header.spice
.include cells.spice
* Shunt every node with 1 Tohm, because the cold HBT operating point fails to converge without it.
.option warn=1 rshunt=1e12
.param ckcm={vcc-0.85}
.param shift=0

* supplies and bias stand-in
vvcc vcc 0 {vcc}
vrelaunch vcc vcc_relaunch 0
vsubsample vcc vcc_subsample 0
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* 5 GHz clock, rising crossings at 300 ps + n * 200 ps
vckp ckp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 290p 20p 20p 80p 200p)
vckn ckn_src 0 pulse({ckcm+0.15} {ckcm-0.15} 290p 20p 20p 80p 200p)
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50

* 1.25 GHz clock, rising crossings at 300 ps + n * 800 ps
vslowp slowp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 290p 20p 20p 380p 800p)
vslown slown_src 0 pulse({ckcm+0.15} {ckcm-0.15} 290p 20p 20p 380p 800p)
rslowp slowp_src slow_p 50
rslown slown_src slow_n 50

* 5 Gb/s data into the relaunch latch, changing in the middle of its hold phase
vdp dp_src 0 pwl(0 {vcc} 440p {vcc} 460p {vcc-0.3} 640p {vcc-0.3} 660p {vcc} 1040p {vcc} 1060p {vcc-0.3} 1440p {vcc-0.3} 1460p {vcc} 1640p {vcc} 1660p {vcc-0.3} 1840p {vcc-0.3} 1860p {vcc} 2040p {vcc} 2060p {vcc-0.3}) td={shift}
vdn dn_src 0 pwl(0 {vcc-0.3} 440p {vcc-0.3} 460p {vcc} 640p {vcc} 660p {vcc-0.3} 1040p {vcc-0.3} 1060p {vcc} 1440p {vcc} 1460p {vcc-0.3} 1640p {vcc-0.3} 1660p {vcc} 1840p {vcc} 1860p {vcc-0.3} 2040p {vcc-0.3} 2060p {vcc}) td={shift}
rdp dp_src d_p 50
rdn dn_src d_n 50

* 5 Gb/s error stream into the sub-sampling latch
vep ep_src 0 pwl(0 {vcc-0.3} 190p {vcc-0.3} 210p {vcc} 790p {vcc} 810p {vcc-0.3} 1190p {vcc-0.3} 1210p {vcc} 1390p {vcc} 1410p {vcc-0.3} 1590p {vcc-0.3} 1610p {vcc} 2190p {vcc} 2210p {vcc-0.3} 2390p {vcc-0.3} 2410p {vcc} 2590p {vcc} 2610p {vcc-0.3} 3190p {vcc-0.3} 3210p {vcc} 3590p {vcc} 3610p {vcc-0.3} 3790p {vcc-0.3} 3810p {vcc} 3990p {vcc} 4010p {vcc-0.3} 4390p {vcc-0.3} 4410p {vcc} 5190p {vcc} 5210p {vcc-0.3} 5390p {vcc-0.3} 5410p {vcc} 5590p {vcc} 5610p {vcc-0.3} 5990p {vcc-0.3} 6010p {vcc} 6190p {vcc} 6210p {vcc-0.3} 6590p {vcc-0.3} 6610p {vcc} 6790p {vcc} 6810p {vcc-0.3} 7190p {vcc-0.3} 7210p {vcc} 7590p {vcc} 7610p {vcc-0.3} 7790p {vcc-0.3} 7810p {vcc} 7990p {vcc} 8010p {vcc-0.3})
ven en_src 0 pwl(0 {vcc} 190p {vcc} 210p {vcc-0.3} 790p {vcc-0.3} 810p {vcc} 1190p {vcc} 1210p {vcc-0.3} 1390p {vcc-0.3} 1410p {vcc} 1590p {vcc} 1610p {vcc-0.3} 2190p {vcc-0.3} 2210p {vcc} 2390p {vcc} 2410p {vcc-0.3} 2590p {vcc-0.3} 2610p {vcc} 3190p {vcc} 3210p {vcc-0.3} 3590p {vcc-0.3} 3610p {vcc} 3790p {vcc} 3810p {vcc-0.3} 3990p {vcc-0.3} 4010p {vcc} 4390p {vcc} 4410p {vcc-0.3} 5190p {vcc-0.3} 5210p {vcc} 5390p {vcc} 5410p {vcc-0.3} 5590p {vcc-0.3} 5610p {vcc} 5990p {vcc} 6010p {vcc-0.3} 6190p {vcc-0.3} 6210p {vcc} 6590p {vcc} 6610p {vcc-0.3} 6790p {vcc-0.3} 6810p {vcc} 7190p {vcc} 7210p {vcc-0.3} 7590p {vcc-0.3} 7610p {vcc} 7790p {vcc} 7810p {vcc-0.3} 7990p {vcc-0.3} 8010p {vcc})
rep ep_src e_p 50
ren en_src e_n 50

* devices under test
xrelaunch d_p d_n ck_p ck_n q_p q_n nbias vcc_relaunch 0 relaunch
xsubsample e_p e_n slow_p slow_n s_p s_n nbias vcc_subsample 0 subsample

* start each latch in a definite state, since the symmetric point is hard to converge
.nodeset v(q_p)={vcc-0.3} v(q_n)={vcc} v(s_p)={vcc-0.3} v(s_n)={vcc}

* relaunch load: two 0.6 mA demux12 latch inputs and wire
xdemux_rise q_p q_n slow_p slow_n rise_p rise_n nbias vcc 0 subsample
xdemux_fall q_p q_n slow_n slow_p fall_p fall_n nbias vcc 0 subsample
xwqp q_p 0 cparasitic c=20f
xwqn q_n 0 cparasitic c=20f

* sub-sampling latch load: c2c input pair and wire
xc2cp c2c_n s_p c2c_tail 0 npn13G2 Nx=1
xc2cn c2c_p s_n c2c_tail 0 npn13G2 Nx=1
rc2cp vcc c2c_p 1k
rc2cn vcc c2c_n 1k
xmc2c c2c_tail nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xwsp s_p 0 cparasitic c=20f
xwsn s_n 0 cparasitic c=20f

.control
set noaskquit
echo "running both latches with data changing while they hold"
tran 0.5p 8.2n
let qd = v(q_p) - v(q_n)
let ckd = v(ck_p) - v(ck_n)
let sd = v(s_p) - v(s_n)
let ed = v(e_p) - v(e_n)

* relaunch: q at the end of each transparent phase, clock-to-q where q changes
compose expect values 1 0 1 1 0 0 1 0 1 0
let relaunch_errors = 0
let relaunch_tcq = 0
let relaunch_swing = 1
let j = 0
while j < 10
  let tq = 390p + j * 200p
  meas tran qv find qd at=$&tq
  if (qv > 0) ne (expect[j] > 0)
    let relaunch_errors = relaunch_errors + 1
  end
  if abs(qv) < relaunch_swing
    let relaunch_swing = abs(qv)
  end
  if j > 0
    if expect[j] ne expect[j-1]
      let tstart = 280p + j * 200p
      let nclk = j + 1
      meas tran tclk when ckd=0 rise=$&nclk
      meas tran tout when qd=0 td=$&tstart cross=1
      if (tout - tclk) > relaunch_tcq
        let relaunch_tcq = tout - tclk
      end
    end
  end
  let j = j + 1
end

* sub-sampling latch: q late in each hold phase, data-to-q while transparent
compose stream values 0 1 1 1 0 0 1 0 1 1 1 0 1 0 0 0 1 1 0 1 0 0 1 1 1 1 0 1 0 0 1 0 0 1 0 0 1 1 0 1 0
let subsample_errors = 0
let subsample_tdq = 0
let subsample_swing = 1
let n = 0
while n < 9
  let tq = 1090p + n * 800p
  let k = 3 + 4 * n
  meas tran sv find sd at=$&tq
  if (sv > 0) ne (stream[k] > 0)
    let subsample_errors = subsample_errors + 1
  end
  if abs(sv) < subsample_swing
    let subsample_swing = abs(sv)
  end
  let k = 2 + 4 * n
  if stream[k] ne stream[k-1]
    let tdata = 200p * k
    let tstart = tdata - 20p
    meas tran tin when ed=0 td=$&tstart cross=1
    meas tran tout when sd=0 td=$&tstart cross=1
    if (tout - tin) > subsample_tdq
      let subsample_tdq = tout - tin
    end
  end
  let n = n + 1
end

* headroom, current and collector-emitter bound
let vdss = @n.xrelaunch.xm1.nsg13_hv_nmos[vdss]
set vdss_relaunch = "$&vdss"
let vdss = @n.xsubsample.xm1.nsg13_hv_nmos[vdss]
set vdss_subsample = "$&vdss"
let margin = vecmin(v(xrelaunch.tail)) - $vdss_relaunch
let relaunch_tail_margin_mv = 1000 * margin
let margin = vecmin(v(xsubsample.tail)) - $vdss_subsample
let subsample_tail_margin_mv = 1000 * margin
let relaunch_ma = 1000 * mean(i(vrelaunch))
let subsample_ma = 1000 * mean(i(vsubsample))
let relaunch_tcq_ps = 1e12 * relaunch_tcq
let relaunch_swing_mv = 1000 * relaunch_swing
let subsample_tdq_ps = 1e12 * subsample_tdq
let subsample_swing_mv = 1000 * subsample_swing
let peaks = vector(6)
let peaks[0] = vecmax(v(vcc) - v(xrelaunch.track))
let peaks[1] = vecmax(v(vcc) - v(xrelaunch.hold))
let peaks[2] = vecmax(v(xrelaunch.hold) - v(xrelaunch.tail))
let peaks[3] = vecmax(v(xrelaunch.track) - v(xrelaunch.tail))
let peaks[4] = vecmax(v(vcc) - v(xsubsample.track))
let peaks[5] = vecmax(v(xsubsample.hold) - v(xsubsample.tail))
let vce_awake_v = vecmax(peaks)
print relaunch_errors relaunch_tcq_ps relaunch_swing_mv relaunch_tail_margin_mv relaunch_ma
print subsample_errors subsample_tdq_ps subsample_swing_mv subsample_tail_margin_mv subsample_ma
print vce_awake_v

* move the relaunch data into its transparent phase
echo "running the relaunch latch with data changing while it is transparent"
alterparam shift=100p
reset
tran 0.5p 2.4n
let qd = v(q_p) - v(q_n)
let dd = v(d_p) - v(d_n)
compose expect values 1 0 1 1 0 0 1 0 1 0
let relaunch_tdq = 0
let j = 1
while j < 10
  if expect[j] ne expect[j-1]
    let tstart = 330p + j * 200p
    meas tran tin when dd=0 td=$&tstart cross=1
    meas tran tout when qd=0 td=$&tstart cross=1
    if (tout - tin) > relaunch_tdq
      let relaunch_tdq = tout - tin
    end
  end
  let j = j + 1
end
let relaunch_tdq_ps = 1e12 * relaunch_tdq
print relaunch_tdq_ps

* cut the tails
echo "checking sleep with nbias at vss"
alter ibias dc=0
op
let peaks = vector(6)
let peaks[0] = v(vcc) - v(xrelaunch.track)
let peaks[1] = v(vcc) - v(xrelaunch.hold)
let peaks[2] = v(xrelaunch.hold) - v(xrelaunch.tail)
let peaks[3] = v(xrelaunch.track) - v(xrelaunch.tail)
let peaks[4] = v(vcc) - v(xsubsample.track)
let peaks[5] = v(xsubsample.hold) - v(xsubsample.tail)
let vce_asleep_v = vecmax(peaks)
print v(nbias) vce_asleep_v
.endc
.end
