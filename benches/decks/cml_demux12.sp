Demultiplexer at 2.5 GHz into its 1.25 GHz successors
.include header.spice
.include cells.spice
* Shunt every node with 1 Tohm, because the cold HBT operating point fails to converge without it.
.option warn=1 rshunt=1e12
.param ckcm={vcc-0.85}

* supplies and bias stand-in
vvcc vcc 0 {vcc}
vdut vcc vcc_dut 0
vnext vcc vcc_next 0
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* 2.5 GHz clock, rising crossings at 300 ps + n * 400 ps
vckp ckp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 290p 20p 20p 180p 400p)
vckn ckn_src 0 pulse({ckcm+0.15} {ckcm-0.15} 290p 20p 20p 180p 400p)
rckp ckp_src ck_p 50
rckn ckn_src ck_n 50

* 1.25 GHz clock, every edge on a rising 2.5 GHz edge
vslowp slowp_src 0 pulse({ckcm-0.15} {ckcm+0.15} 290p 20p 20p 380p 800p)
vslown slown_src 0 pulse({ckcm+0.15} {ckcm-0.15} 290p 20p 20p 380p 800p)
rslowp slowp_src slow_p 50
rslown slown_src slow_n 50

* 16 bits at 5 Gb/s, bit k centred on 300 ps + k * 200 ps
vdp dp_src 0 pwl(0 {vcc-0.3} 390p {vcc-0.3} 410p {vcc} 790p {vcc} 810p {vcc-0.3} 990p {vcc-0.3} 1010p {vcc} 1190p {vcc} 1210p {vcc-0.3} 1790p {vcc-0.3} 1810p {vcc} 2390p {vcc} 2410p {vcc-0.3} 2790p {vcc-0.3} 2810p {vcc} 2990p {vcc} 3010p {vcc-0.3} 3190p {vcc-0.3} 3210p {vcc})
vdn dn_src 0 pwl(0 {vcc} 390p {vcc} 410p {vcc-0.3} 790p {vcc-0.3} 810p {vcc} 990p {vcc} 1010p {vcc-0.3} 1190p {vcc-0.3} 1210p {vcc} 1790p {vcc} 1810p {vcc-0.3} 2390p {vcc-0.3} 2410p {vcc} 2790p {vcc} 2810p {vcc-0.3} 2990p {vcc-0.3} 3010p {vcc} 3190p {vcc} 3210p {vcc-0.3})
rdp dp_src d_p 50
rdn dn_src d_n 50

xdut d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n nbias vcc_dut 0 demux12 unit=6

* next stage: two demux12 at 1.25 GHz and wire
xnext0 q0_p q0_n slow_p slow_n a0_p a0_n a1_p a1_n nbias vcc_next 0 demux12 unit=3
xnext1 q1_p q1_n slow_p slow_n b0_p b0_n b1_p b1_n nbias vcc 0 demux12 unit=3
xw0p q0_p 0 cparasitic c=20f
xw0n q0_n 0 cparasitic c=20f
xw1p q1_p 0 cparasitic c=20f
xw1n q1_n 0 cparasitic c=20f
xwa0p a0_p 0 cparasitic c=20f
xwa0n a0_n 0 cparasitic c=20f
xwa1p a1_p 0 cparasitic c=20f
xwa1n a1_n 0 cparasitic c=20f
xwb0p b0_p 0 cparasitic c=20f
xwb0n b0_n 0 cparasitic c=20f
xwb1p b1_p 0 cparasitic c=20f
xwb1n b1_n 0 cparasitic c=20f

.control
set noaskquit
echo "running 16 bits through the demultiplexer"
tran 0.5p 3.9n
let ckd = v(ck_p) - v(ck_n)
let q0d = v(q0_p) - v(q0_n)
let q1d = v(q1_p) - v(q1_n)
compose bits values 0 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1

* check q0 and q1 late in each clock period, time them where they change
let demux_errors = 0
let q0_delay = 0
let q1_delay = 0
let q0_early = 1
let q1_early = 1
let swing = 1
let n = 0
while n < 8
  let tq = 850p + n * 400p
  let k0 = 2 * n
  let k1 = 2 * n + 1
  meas tran v0 find q0d at=$&tq
  meas tran v1 find q1d at=$&tq
  if (v0 > 0) ne (bits[k0] > 0)
    let demux_errors = demux_errors + 1
  end
  if (v1 > 0) ne (bits[k1] > 0)
    let demux_errors = demux_errors + 1
  end
  if abs(v0) < swing
    let swing = abs(v0)
  end
  if abs(v1) < swing
    let swing = abs(v1)
  end
  let nclk = n + 1
  let tstart = 480p + n * 400p
  meas tran tclk when ckd=0 fall=$&nclk
  if n > 0
    if bits[k0] ne bits[k0-2]
      meas tran tout when q0d=0 td=$&tstart cross=1
      let delay = tout - tclk
      if delay > q0_delay
        let q0_delay = delay
      end
      if delay < q0_early
        let q0_early = delay
      end
    end
    if bits[k1] ne bits[k1-2]
      meas tran tout when q1d=0 td=$&tstart cross=1
      let delay = tout - tclk
      if delay > q1_delay
        let q1_delay = delay
      end
      if delay < q1_early
        let q1_early = delay
      end
    end
  end
  let n = n + 1
end

* check the 1.25 GHz stage, which samples each output 200 ps after it changes
let a0d = v(a0_p) - v(a0_n)
let a1d = v(a1_p) - v(a1_n)
let b0d = v(b0_p) - v(b0_n)
let b1d = v(b1_p) - v(b1_n)
let next_errors = 0
let m = 1
while m < 4
  let tq = 1400p + m * 800p
  meas tran va0 find a0d at=$&tq
  meas tran va1 find a1d at=$&tq
  meas tran vb0 find b0d at=$&tq
  meas tran vb1 find b1d at=$&tq
  let k = 4 * m
  if (va0 > 0) ne (bits[k-2] > 0)
    let next_errors = next_errors + 1
  end
  if (vb0 > 0) ne (bits[k-1] > 0)
    let next_errors = next_errors + 1
  end
  if k < 16
    if (va1 > 0) ne (bits[k] > 0)
      let next_errors = next_errors + 1
    end
    if (vb1 > 0) ne (bits[k+1] > 0)
      let next_errors = next_errors + 1
    end
  end
  let m = m + 1
end

* headroom, current and collector-emitter bound
let margins = vector(5)
let vdss = @n.xdut.xmfm.nsg13_hv_nmos[vdss]
let margins[0] = vecmin(v(xdut.fm_tail)) - vdss
let vdss = @n.xdut.xmfs.nsg13_hv_nmos[vdss]
let margins[1] = vecmin(v(xdut.fs_tail)) - vdss
let vdss = @n.xdut.xmrm.nsg13_hv_nmos[vdss]
let margins[2] = vecmin(v(xdut.rm_tail)) - vdss
let vdss = @n.xdut.xmrs.nsg13_hv_nmos[vdss]
let margins[3] = vecmin(v(xdut.rs_tail)) - vdss
let vdss = @n.xdut.xmal.nsg13_hv_nmos[vdss]
let margins[4] = vecmin(v(xdut.al_tail)) - vdss
let tail_margin_mv = 1000 * vecmin(margins)
let peaks = vector(10)
let peaks[0] = vecmax(v(vcc_dut) - v(xdut.fm_track))
let peaks[1] = vecmax(v(xdut.fm_hold) - v(xdut.fm_tail))
let peaks[2] = vecmax(v(vcc_dut) - v(xdut.fs_track))
let peaks[3] = vecmax(v(xdut.fs_hold) - v(xdut.fs_tail))
let peaks[4] = vecmax(v(vcc_dut) - v(xdut.rm_track))
let peaks[5] = vecmax(v(xdut.rm_hold) - v(xdut.rm_tail))
let peaks[6] = vecmax(v(vcc_dut) - v(xdut.rs_hold))
let peaks[7] = vecmax(v(xdut.rs_track) - v(xdut.rs_tail))
let peaks[8] = vecmax(v(vcc_dut) - v(xdut.al_hold))
let peaks[9] = vecmax(v(xdut.al_track) - v(xdut.al_tail))
let vce_awake_v = vecmax(peaks)
let supply_ma = 1000 * mean(i(vdut))
let next_ma = 1000 * mean(i(vnext))
let swing_mv = 1000 * swing
let q0_delay_ps = 1e12 * q0_delay
let q1_delay_ps = 1e12 * q1_delay
let q0_early_ps = 1e12 * q0_early
let q1_early_ps = 1e12 * q1_early
print demux_errors next_errors q0_delay_ps q0_early_ps q1_delay_ps q1_early_ps
print swing_mv tail_margin_mv supply_ma next_ma vce_awake_v

* cut the tails
echo "checking sleep with nbias at vss"
alter ibias dc=0
op
let peaks = vector(4)
let peaks[0] = v(vcc_dut) - v(xdut.fm_track)
let peaks[1] = v(xdut.fm_hold) - v(xdut.fm_tail)
let peaks[2] = v(vcc_dut) - v(xdut.al_hold)
let peaks[3] = v(xdut.al_track) - v(xdut.al_tail)
let vce_asleep_v = vecmax(peaks)
print v(nbias) vce_asleep_v
.endc
.end
