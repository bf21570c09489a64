Four clock buffers on their slice loads
.include header.spice
.include cells.spice
* Shunt every node with 1 Tohm, because the cold HBT operating point of clkbuf_cml fails to converge without it.
.option warn=1 rshunt=1e12

* supplies, one a buffer
vvcc vcc_rail 0 {vcc}
vvdd vdd_rail 0 {vdd}
vsupply_ck5ev vcc_rail vcc_ck5ev 0
vsupply_ck5od vcc_rail vcc_ck5od 0
vsupply_ck2g5 vcc_rail vcc_ck2g5 0
vsupply_ck1g25 vcc_rail vcc_ck1g25 0

* bias stand-in, and a copy of nbias for the loads that rises from zero at 0.1 ns
* The loads' tails are off in the operating point, because gmin and source stepping fail
* on some thirty latches that the balanced clocks at DC hold at their metastable point.
ibias vcc_rail nbias 100u
xmbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u
bnbias_loads nbias_loads 0 v=v(nbias) * min(1, max(0, (time - 100p) / 200p))

* bench clocks, 0.3 V a side behind 50 ohm, rising at 1 ns + k x period
* Every slower edge sits on a rising 5 GHz edge. Each clock rests at its crossing and
* steps low a quarter period before 1 ns, so the coupling capacitors gain no net charge
* from the start. A first high half period would leave them an offset that decays over 6 ns.
vck5_psrc ck5_psrc 0 pwl(0 0 940p 0 960p -0.3 990p -0.3 1010p 0.3 1090p 0.3 1110p -0.3 1190p -0.3) r=990p
vck5_nsrc ck5_nsrc 0 pwl(0 0 940p 0 960p 0.3 990p 0.3 1010p -0.3 1090p -0.3 1110p 0.3 1190p 0.3) r=990p
vck2g5_psrc ck2g5_psrc 0 pwl(0 0 890p 0 910p -0.3 990p -0.3 1010p 0.3 1190p 0.3 1210p -0.3 1390p -0.3) r=990p
vck2g5_nsrc ck2g5_nsrc 0 pwl(0 0 890p 0 910p 0.3 990p 0.3 1010p -0.3 1190p -0.3 1210p 0.3 1390p 0.3) r=990p
vck1g25_psrc ck1g25_psrc 0 pwl(0 0 790p 0 810p -0.3 990p -0.3 1010p 0.3 1390p 0.3 1410p -0.3 1790p -0.3) r=990p
vck1g25_nsrc ck1g25_nsrc 0 pwl(0 0 790p 0 810p 0.3 990p 0.3 1010p -0.3 1390p -0.3 1410p 0.3 1790p 0.3) r=990p
rck5_psrc ck5_psrc ck5_p 50
rck5_nsrc ck5_nsrc ck5_n 50
rck2g5_psrc ck2g5_psrc ck2g5_p 50
rck2g5_nsrc ck2g5_nsrc ck2g5_n 50
rck1g25_psrc ck1g25_psrc ck1g25_p 50
rck1g25_nsrc ck1g25_nsrc ck1g25_n 50

* clock section of rx_slice
xrck5_p ck5_p ck5_term 0 rppd w=4u l=0.5u
xrck5_n ck5_n ck5_term 0 rppd w=4u l=0.5u
xrck2g5_p ck2g5_p ck2g5_term 0 rppd w=4u l=0.5u
xrck2g5_n ck2g5_n ck2g5_term 0 rppd w=4u l=0.5u
xrck1g25_p ck1g25_p ck1g25_term 0 rppd w=4u l=0.5u
xrck1g25_n ck1g25_n ck1g25_term 0 rppd w=4u l=0.5u
xck5ev ck5_p ck5_n ckev_p ckev_n ckevd_p ckevd_n nbias vcc_ck5ev 0 clkbuf_cml
xck5od ck5_p ck5_n ckod_p ckod_n ckodd_p ckodd_n nbias vcc_ck5od 0 clkbuf_cml
xck2g5 ck2g5_p ck2g5_n ck2_p ck2_n ck2d_p ck2d_n nbias vcc_ck2g5 0 clkbuf_cml unit=12
xck1g25 ck1g25_p ck1g25_n ck1_p ck1_n ck1d_p ck1d_n nbias vcc_ck1g25 0 clkbuf_cml unit=24
xwckev_p ckev_p 0 cparasitic c=80f
xwckev_n ckev_n 0 cparasitic c=80f
xwckod_p ckod_p 0 cparasitic c=80f
xwckod_n ckod_n 0 cparasitic c=80f
xwck2_p ck2_p 0 cparasitic c=40f
xwck2_n ck2_n 0 cparasitic c=40f
xwck1_p ck1_p 0 cparasitic c=60f
xwck1_n ck1_n 0 cparasitic c=60f
xwck1d_p ck1d_p 0 cparasitic c=20f
xwck1d_n ck1d_n 0 cparasitic c=20f

* DFE phases on the 5 GHz buffers, as rx_phase clocks them
* Each sampler's flip-flop is a retimer block, the same latch cells and clock pairs,
* with its master data held at vcc - 0.15 and vcc - 0.35 V, the preamp output level of the
* samplers before their limiting gain stage. The gain stage now drives the masters at vcc and
* vcc - 0.3 V, but with those levels this deck's operating point failed at tt (design notes).
* The preamps, gain stages and DACs are left out because no clock reaches them and their
* biases settle over tens of ns.
vamp_p amp_p 0 {vcc-0.15}
vamp_n amp_n 0 {vcc-0.35}
vmux_p mux_p 0 {vcc}
vmux_n mux_n 0 {vcc-0.3}
xevenplus amp_p amp_n ckev_p ckev_n ev_plus_p ev_plus_n nbias_loads vcc_rail 0 retimer
xevenminus amp_p amp_n ckev_p ckev_n ev_minus_p ev_minus_n nbias_loads vcc_rail 0 retimer
xevenerror amp_p amp_n ckev_p ckev_n ev_e_p ev_e_n nbias_loads vcc_rail 0 retimer
xevenretime mux_p mux_n ckev_n ckev_p ev_q_p ev_q_n nbias_loads vcc_rail 0 retimer
xoddplus amp_n amp_p ckod_n ckod_p od_plus_p od_plus_n nbias_loads vcc_rail 0 retimer
xoddminus amp_n amp_p ckod_n ckod_p od_minus_p od_minus_n nbias_loads vcc_rail 0 retimer
xodderror amp_n amp_p ckod_n ckod_p od_e_p od_e_n nbias_loads vcc_rail 0 retimer
xoddretime mux_n mux_p ckod_p ckod_n od_q_p od_q_n nbias_loads vcc_rail 0 retimer
xwev_q_p ev_q_p 0 cparasitic c=25f
xwev_q_n ev_q_n 0 cparasitic c=25f
xwod_q_p od_q_p 0 cparasitic c=25f
xwod_q_n od_q_n 0 cparasitic c=25f
xrelaunchod od_q_p od_q_n ckod_n ckod_p od_s_p od_s_n nbias_loads vcc_rail 0 relaunch
xrelaunchev ev_e_p ev_e_n ckev_n ckev_p ev_es_p ev_es_n nbias_loads vcc_rail 0 relaunch

* demultiplexers on the 2.5 and 1.25 GHz buffers
xdemuxev ev_q_p ev_q_n ck2_p ck2_n ev_h0_p ev_h0_n ev_h1_p ev_h1_n nbias_loads vcc_rail 0 demux12 unit=6
xdemuxeva ev_h0_p ev_h0_n ck1_n ck1_p ev_l0_p ev_l0_n ev_l2_p ev_l2_n nbias_loads vcc_rail 0 demux12 unit=3
xdemuxevb ev_h1_p ev_h1_n ck1_n ck1_p ev_l1_p ev_l1_n ev_l3_p ev_l3_n nbias_loads vcc_rail 0 demux12 unit=3
xdemuxod od_s_p od_s_n ck2_p ck2_n od_h0_p od_h0_n od_h1_p od_h1_n nbias_loads vcc_rail 0 demux12 unit=6
xdemuxoda od_h0_p od_h0_n ck1_n ck1_p od_l0_p od_l0_n od_l2_p od_l2_n nbias_loads vcc_rail 0 demux12 unit=3
xdemuxodb od_h1_p od_h1_n ck1_n ck1_p od_l1_p od_l1_n od_l3_p od_l3_n nbias_loads vcc_rail 0 demux12 unit=3

* sub-sampling latches and the CMOS clock on the 1.25 GHz buffer
xsubevm ev_es_p ev_es_n ck1_n ck1_p ev_em_p ev_em_n nbias_loads vcc_rail 0 subsample
xsubevs ev_em_p ev_em_n ck1_p ck1_n ev_ef_p ev_ef_n nbias_loads vcc_rail 0 subsample
xsubodm od_e_p od_e_n ck1_n ck1_p od_em_p od_em_n nbias_loads vcc_rail 0 subsample
xsubods od_em_p od_em_n ck1_p ck1_n od_ef_p od_ef_n nbias_loads vcc_rail 0 subsample
xc2cclock ck1d_n ck1d_p ckcmos nbias_loads vcc_rail vdd_rail 0 c2c drive=8
xwckcmos ckcmos 0 cparasitic c=60f

.control
set noaskquit
echo "running 2.8 ns of the four clock buffers"
tran 2p 2.8n

* clocks at each buffer's input pins and output
let in_ck5ev = v(ck5_p) - v(ck5_n)
let in_ck5od = v(ck5_p) - v(ck5_n)
let in_ck2g5 = v(ck2g5_p) - v(ck2g5_n)
let in_ck1g25 = v(ck1g25_p) - v(ck1g25_n)
let out_ck5ev = v(ckev_p) - v(ckev_n)
let out_ck5od = v(ckod_p) - v(ckod_n)
let out_ck2g5 = v(ck2_p) - v(ck2_n)
let out_ck1g25 = v(ck1_p) - v(ck1_n)

* bench edges from 1.4 ns on, every rising 5 GHz edge that the buffer's own clock has
* The slower clocks take as many falling edges as rising ones.
let spacing = vector(4) * 0
let spacing[0] = 200p
let spacing[1] = 200p
let spacing[2] = 200p
let spacing[3] = 400p
let count = vector(4) * 0
let count[0] = 6
let count[1] = 6
let count[2] = 6
let count[3] = 4
let rising_only = vector(4) * 0
let rising_only[0] = 1
let rising_only[1] = 1
let delay = vector(4) * 0
let supply = vector(4) * 0
let swing = vector(4) * 0
let rise = vector(4) * 0
let bad_edges = 0
let index = 0
foreach buffer ck5ev ck5od ck2g5 ck1g25
  echo "measuring $buffer"

  * delay from the input crossing to the output crossing in the same direction
  let total = 0
  let edges = 0
  let at = 1.4n
  while edges < count[index]
    let from = at - 50p
    meas tran edge_in when in_$buffer=0 cross=1 td=$&from
    let later = edge_in + 5p
    meas tran slope_in find in_$buffer at=$&later
    let bad_edges = bad_edges + (abs(edge_in - at) gt 25p) + (rising_only[index] and slope_in lt 0)
    if slope_in gt 0
      meas tran edge_out when out_$buffer=0 rise=1 td=$&edge_in
    else
      meas tran edge_out when out_$buffer=0 fall=1 td=$&edge_in
    end
    let total = total + edge_out - edge_in
    let edges = edges + 1
    let at = at + spacing[index]
  end
  let delay[index] = total / edges

  * current over one 1.25 GHz period
  meas tran supply_avg avg i(vsupply_$buffer) from=1.4n to=2.2n
  let supply[index] = supply_avg

  * swing at the clock pair bases and 20-80 % rise at 2.6 ns
  meas tran out_high max out_$buffer from=1.4n to=2.6n
  meas tran out_low min out_$buffer from=1.4n to=2.6n
  let swing[index] = out_high - out_low
  let level20 = out_low + 0.2 * (out_high - out_low)
  let level80 = out_low + 0.8 * (out_high - out_low)
  meas tran rise20 when out_$buffer=$&level20 rise=1 td=2.55n
  meas tran rise80 when out_$buffer=$&level80 rise=1 td=$&rise20
  let rise[index] = rise80 - rise20
  let index = index + 1
end

* figures of each buffer, then the skew of the four delays
let ck5ev_supply_ma = 1e3 * supply[0]
let ck5od_supply_ma = 1e3 * supply[1]
let ck2g5_supply_ma = 1e3 * supply[2]
let ck1g25_supply_ma = 1e3 * supply[3]
let ck5ev_delay_ps = 1e12 * delay[0]
let ck5od_delay_ps = 1e12 * delay[1]
let ck2g5_delay_ps = 1e12 * delay[2]
let ck1g25_delay_ps = 1e12 * delay[3]
let ck5ev_swing_mvppd = 1e3 * swing[0]
let ck5od_swing_mvppd = 1e3 * swing[1]
let ck2g5_swing_mvppd = 1e3 * swing[2]
let ck1g25_swing_mvppd = 1e3 * swing[3]
let ck5ev_rise_ps = 1e12 * rise[0]
let ck5od_rise_ps = 1e12 * rise[1]
let ck2g5_rise_ps = 1e12 * rise[2]
let ck1g25_rise_ps = 1e12 * rise[3]
let clock_skew_ps = 1e12 * (vecmax(delay) - vecmin(delay))
let clock_skew_margin_ps = 15 - clock_skew_ps
print ck5ev_supply_ma ck5od_supply_ma ck2g5_supply_ma ck1g25_supply_ma
print ck5ev_delay_ps ck5od_delay_ps ck2g5_delay_ps ck1g25_delay_ps
print ck5ev_swing_mvppd ck5od_swing_mvppd ck2g5_swing_mvppd ck1g25_swing_mvppd
print ck5ev_rise_ps ck5od_rise_ps ck2g5_rise_ps ck1g25_rise_ps
print clock_skew_ps clock_skew_margin_ps

* A bench edge away from its place, or a falling 5 GHz edge, means the inputs are not the lane's clocks.
if bad_edges gt 0
  echo "error: $&bad_edges bench clock edges away from a rising 5 GHz edge"
  quit 1
end
.endc
.end
