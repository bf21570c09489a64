Retimer clock-to-q, setup, headroom and SOA
.include header.spice
.include cells.spice
* Shunt every node with 1 Tohm, because the cold HBT operating point fails to converge without it.
.option warn=1 rshunt=1e12
.param ckcm={vcc-0.85}
.param setup=50p

* supplies and bias stand-in
vvcc vcc 0 {vcc}
vdut vcc vcc_dut 0
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* 5 GHz clock, rising crossings at 300 ps + n * 200 ps
vckp ckp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 290p 20p 20p 80p 200p)
vckn ckn_src 0 pulse({ckcm+0.15} {ckcm-0.15} 290p 20p 20p 80p 200p)
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50

* 10 Gb/s data, every sampled bit preceded by a transition
vdp dp_src 0 pwl(0 {vcc} 390p {vcc} 410p {vcc-0.3} 590p {vcc-0.3} 610p {vcc} 690p {vcc} 710p {vcc-0.3} 790p {vcc-0.3} 810p {vcc} 990p {vcc} 1010p {vcc-0.3} 1090p {vcc-0.3} 1110p {vcc} 1190p {vcc} 1210p {vcc-0.3} 1390p {vcc-0.3} 1410p {vcc} 1590p {vcc} 1610p {vcc-0.3} 1790p {vcc-0.3} 1810p {vcc} 1990p {vcc} 2010p {vcc-0.3} 2090p {vcc-0.3} 2110p {vcc}) td={100p-setup}
vdn dn_src 0 pwl(0 {vcc-0.3} 390p {vcc-0.3} 410p {vcc} 590p {vcc} 610p {vcc-0.3} 690p {vcc-0.3} 710p {vcc} 790p {vcc} 810p {vcc-0.3} 990p {vcc-0.3} 1010p {vcc} 1090p {vcc} 1110p {vcc-0.3} 1190p {vcc-0.3} 1210p {vcc} 1390p {vcc} 1410p {vcc-0.3} 1590p {vcc-0.3} 1610p {vcc} 1790p {vcc} 1810p {vcc-0.3} 1990p {vcc-0.3} 2010p {vcc} 2090p {vcc} 2110p {vcc-0.3}) td={100p-setup}
rdp dp_src d_p 50
rdn dn_src d_n 50

xdut d_p d_n ck_p ck_n q_p q_n nbias vcc_dut 0 retimer

* start each latch in a definite state, since the symmetric point is hard to converge
.nodeset v(xdut.m_p)={vcc} v(xdut.m_n)={vcc-0.3} v(q_p)={vcc-0.3} v(q_n)={vcc} v(r_p)={vcc-0.3} v(r_n)={vcc}

* load: select level shift, relaunch on the falling edge, wire
xqfp vcc q_p sel_p 0 npn13G2 Nx=1
xqfn vcc q_n sel_n 0 npn13G2 Nx=1
xmfp sel_p nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=3 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xmfn sel_n nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=3 ad=2.9p as=2.9p pd=20.6u ps=20.6u
xnext q_p q_n ck_n ck_p r_p r_n nbias vcc 0 relaunch
xwp q_p 0 cparasitic c=30f
xwn q_n 0 cparasitic c=30f
xwrp r_p 0 cparasitic c=20f
xwrn r_n 0 cparasitic c=20f

.control
set noaskquit
compose expect values 1 0 1 1 0 0 1 0 1 0

echo "checking 10 captures at setup 50 ps"
tran 0.5p 2.45n
let qd = v(q_p) - v(q_n)
let ckd = v(ck_p) - v(ck_n)
let errors = 0
let tcq_max = 0
let tcq_sum = 0
let edges = 0
let swing = 1
let j = 0
while j < 10
  let tq = 450p + j * 200p
  meas tran qv find qd at=$&tq
  if (qv > 0) ne (expect[j] > 0)
    let errors = errors + 1
  end
  if abs(qv) < swing
    let swing = abs(qv)
  end
  if j > 0
    if expect[j] ne expect[j-1]
      let tstart = 280p + j * 200p
      let nclk = j + 1
      meas tran tclk when ckd=0 rise=$&nclk
      meas tran tout when qd=0 td=$&tstart cross=1
      let delay = tout - tclk
      let tcq_sum = tcq_sum + delay
      let edges = edges + 1
      if delay > tcq_max
        let tcq_max = delay
      end
    end
  end
  let j = j + 1
end
let vdss = @n.xdut.xm1.nsg13_hv_nmos[vdss]
set vdss_master = "$&vdss"
let vdss = @n.xdut.xm2.nsg13_hv_nmos[vdss]
set vdss_slave = "$&vdss"
let tail_master = vecmin(v(xdut.m_tail)) - $vdss_master
let tail_slave = vecmin(v(xdut.s_tail)) - $vdss_slave
let tail_margin_mv = 1000 * tail_master
if tail_slave < tail_master
  let tail_margin_mv = 1000 * tail_slave
end
let supply_ma = 1000 * mean(i(vdut))
let tcq_ps = 1e12 * tcq_max
let tcq_mean_ps = 1e12 * tcq_sum / edges
let swing_mv = 1000 * swing
* bound every collector-emitter voltage, collectors taken at vcc
let peaks = vector(8)
let peaks[0] = vecmax(v(vcc_dut) - v(xdut.m_track))
let peaks[1] = vecmax(v(vcc_dut) - v(xdut.m_hold))
let peaks[2] = vecmax(v(xdut.m_track) - v(xdut.m_tail))
let peaks[3] = vecmax(v(xdut.m_hold) - v(xdut.m_tail))
let peaks[4] = vecmax(v(vcc_dut) - v(xdut.s_track))
let peaks[5] = vecmax(v(vcc_dut) - v(xdut.s_hold))
let peaks[6] = vecmax(v(xdut.s_track) - v(xdut.s_tail))
let peaks[7] = vecmax(v(xdut.s_hold) - v(xdut.s_tail))
let vce = vecmax(peaks)
let vce_awake_v = vce
print errors tcq_ps tcq_mean_ps swing_mv tail_margin_mv supply_ma vce_awake_v

* bisect the setup time at 10 % clock-to-q push-out
echo "searching the setup time"
set tcq_nominal = "$&tcq_max"
set good = 50e-12
set bad = -20e-12
repeat 7
  let trial = ($good + $bad) / 2
  set trial = "$&trial"
  alterparam setup=$trial
  reset
  tran 0.5p 2.45n
  let qd = v(q_p) - v(q_n)
  let ckd = v(ck_p) - v(ck_n)
  compose expect values 1 0 1 1 0 0 1 0 1 0
  let fails = 0
  let worst = 0
  let j = 1
  while j < 10
    let tq = 450p + j * 200p
    meas tran qv find qd at=$&tq
    if (qv > 0) ne (expect[j] > 0)
      let fails = fails + 1
    end
    if expect[j] ne expect[j-1]
      let tstart = 280p + j * 200p
      let nclk = j + 1
      meas tran tclk when ckd=0 rise=$&nclk
      meas tran tout when qd=0 td=$&tstart cross=1
      if (tout - tclk) > worst
        let worst = tout - tclk
      end
    end
    let j = j + 1
  end
  let limit = 1.1 * $tcq_nominal
  echo "setup $trial s: $&fails errors, worst clock-to-q $&worst s"
  if fails = 0 and worst < limit
    set good = "$trial"
  else
    set bad = "$trial"
  end
end
let setup_ps = 1e12 * $good
print setup_ps

* cut the tails and recount SOA warnings
echo "checking sleep with nbias at vss"
alter ibias dc=0
op
let peaks = vector(8)
let peaks[0] = vecmax(v(vcc_dut) - v(xdut.m_track))
let peaks[1] = vecmax(v(vcc_dut) - v(xdut.m_hold))
let peaks[2] = vecmax(v(xdut.m_track) - v(xdut.m_tail))
let peaks[3] = vecmax(v(xdut.m_hold) - v(xdut.m_tail))
let peaks[4] = vecmax(v(vcc_dut) - v(xdut.s_track))
let peaks[5] = vecmax(v(vcc_dut) - v(xdut.s_hold))
let peaks[6] = vecmax(v(xdut.s_track) - v(xdut.s_tail))
let peaks[7] = vecmax(v(xdut.s_hold) - v(xdut.s_tail))
let vce = vecmax(peaks)
let vce_asleep_v = vce
print v(nbias) vce_asleep_v
.endc
.end
