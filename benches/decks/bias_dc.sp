bias operating point, wake and vterm load test
.include header.spice
.include cells.spice
.option warn=1

* supplies and reference current
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcc_frontend vcc_frontend 0 {vcc}
vvdd_frontend vdd_frontend 0 {vdd}
iiref vcc iref 100u

* asleep until 0.3 us, then awake
vsleep sleep_src 0 pwl(0 {vdd} 0.3u {vdd} 0.30002u 0)
rsleep sleep_src sleep 1k

* block under test
xbias iref sleep nbias vterm vcas vcc vdd vss bias

* nbias line: the slice's 996 tail units, of which the CTLE below holds 58 and one copy is measured
* Each preamp's two stacked tails count as 46 units (2 x 23u x 0.5u against 10u x 0.5u, m=5).
xtails tails nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=937 ad=1.45p as=2.9p pd=10.6u ps=21.2u
vtails tails 0 1.45
xcopy copy nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u
vcopy copy 0 1.45
xwnbias nbias vss cparasitic c=200f

* vterm's load in the slice: pads, termination and the CTLE inputs, AC coupled at the far end
* Its only DC current is the CTLE's base current and the pad diodes' leakage, because the channel
* and the transmitter's coupling capacitors carry none. Both sides swing in phase under the
* pattern below, which puts the whole 8 mA peak into vterm.
xpad line_p line_n in_p in_n vcc_frontend vss rx_pad
xterm in_p in_n vterm vss rx_term
xwterm vterm vss cparasitic c=200f
xctle in_p in_n ctle_p ctle_n vss vss vss nbias vcc_frontend vdd_frontend vss ctle
xwctle_p ctle_p vss cparasitic c=80f
xwctle_n ctle_n vss cparasitic c=80f

* far end: the bench source behind 50 ohm and the coupling capacitors
ccouple_p far_p line_p 10n
ccouple_n far_n line_n 10n
rsrc_p drive far_p 50
rsrc_n drive far_n 50
vpattern drive 0 pwl(
+ 0.000n 0 900.000n 0 900.020n 0.4 900.100n 0.4 900.120n -0.4 900.700n -0.4 900.720n 0.4 900.800n 0.4
+ 900.820n -0.4 901.300n -0.4 901.320n 0.4 901.500n 0.4 901.520n -0.4 901.900n -0.4
+ 901.920n 0.4 902.000n 0.4 902.020n -0.4 902.100n -0.4 902.120n 0.4 902.200n 0.4
+ 902.220n -0.4 902.500n -0.4 902.520n 0.4 902.900n 0.4 902.920n -0.4 903.100n -0.4
+ 903.120n 0.4 903.200n 0.4 903.220n -0.4 903.500n -0.4 903.520n 0.4 903.600n 0.4
+ 903.620n -0.4 903.700n -0.4 903.720n 0.4 903.900n 0.4 903.920n -0.4 904.100n -0.4
+ 904.120n 0.4 904.400n 0.4 904.420n -0.4 904.500n -0.4 904.520n 0.4 904.600n 0.4
+ 904.620n -0.4 904.700n -0.4 904.720n 0.4 904.800n 0.4 904.820n -0.4 905.000n -0.4
+ 905.020n 0.4 905.500n 0.4 905.520n -0.4 905.600n -0.4 905.620n 0.4 905.700n 0.4
+ 905.720n -0.4 906.100n -0.4 906.120n 0.4 906.400n 0.4 906.420n -0.4 906.700n -0.4
+ 906.720n 0.4 906.800n 0.4 906.820n -0.4 907.000n -0.4 907.020n 0.4 907.100n 0.4
+ 907.120n -0.4 907.300n -0.4 907.320n 0.4 907.500n 0.4 907.520n -0.4 907.600n -0.4
+ 907.620n 0.4 907.800n 0.4 907.820n -0.4 907.900n -0.4 907.920n 0.4 908.000n 0.4
+ 908.020n -0.4 908.100n -0.4 908.120n 0.4 908.300n 0.4 908.320n -0.4 908.400n -0.4
+ 908.420n 0.4 908.800n 0.4 908.820n -0.4 908.900n -0.4 908.920n 0.4 909.100n 0.4
+ 909.120n -0.4 909.400n -0.4 909.420n 0.4 909.600n 0.4 909.620n -0.4 909.700n -0.4
+ 909.720n 0.4 909.800n 0.4 909.820n -0.4 910.000n -0.4 910.020n 0.4 910.100n 0.4
+ 910.120n -0.4 910.200n -0.4 910.220n 0.4 910.500n 0.4 910.520n -0.4 910.600n -0.4
+ 910.620n 0.4 910.900n 0.4 910.920n -0.4 911.100n -0.4 911.120n 0.4 911.300n 0.4
+ 911.320n -0.4 911.500n -0.4 911.520n 0.4 911.600n 0.4 911.620n -0.4 911.700n -0.4
+ 911.720n 0.4 911.800n 0.4 911.820n -0.4 911.900n -0.4 911.920n 0.4 912.000n 0.4
+ 912.020n -0.4 912.100n -0.4 912.120n 0.4 912.700n 0.4 912.720n 0
+ )

* unloaded twin of the block on its own vcc and reference, for vterm without the front end
vvcc_twin vcc_twin 0 {vcc}
iiref_twin vcc_twin iref_twin 100u
xtwin iref_twin sleep nbias_twin vterm_twin vcas_twin vcc_twin vdd vss bias
xwnbias_twin nbias_twin vss cparasitic c=200f
xwvterm_twin vterm_twin vss cparasitic c=200f

.tran 5p 0.92u 0 100p
.control
run

* asleep
meas tran nbias_sleep_v find v(nbias) at=0.29u
meas tran vterm_sleep_v find v(vterm) at=0.29u

* wake settling to 1% of the awake value
meas tran nbias_v find v(nbias) at=0.89u
let low = nbias_v * 0.99
let high = nbias_v * 1.01
meas tran below when v(nbias)=$&low cross=last from=0.3u to=0.89u
let wake_settle_ns = (below - 0.30001u) * 1e9
meas tran nbias_peak max v(nbias) from=0.3u to=0.89u
if nbias_peak gt high
  meas tran above when v(nbias)=$&high cross=last from=0.3u to=0.89u
  if above gt below
    let wake_settle_ns = (above - 0.30001u) * 1e9
  end
end
print wake_settle_ns

* awake operating point
meas tran vterm_v find v(vterm) at=0.89u
meas tran copy_current find i(vcopy) at=0.89u
let tail_error_pct = (-copy_current / 100u - 1) * 100
meas tran icc avg i(vvcc) from=0.85u to=0.89u
meas tran idd avg i(vvdd) from=0.85u to=0.89u
meas tran icc_sleep avg i(vvcc) from=0.25u to=0.29u
let vcc_v = v(vcc)[0]
let vterm_below_vcc_v = vcc_v - vterm_v
let tail_ma = -i(vtails)[0] * 1000
let bias_ma = (-icc - idd - 100u) * 1000 - tail_ma
let bias_sleep_ma = (-icc_sleep - 100u) * 1000
let sleep_shift_mv = (vterm_v - vterm_sleep_v) * 1000
print tail_error_pct vterm_below_vcc_v bias_ma bias_sleep_ma sleep_shift_mv

* ripple under the pattern
meas tran vterm_max max v(vterm) from=0.9u to=0.915u
meas tran vterm_min min v(vterm) from=0.9u to=0.915u
let ripple_up_mv = (vterm_max - vterm_v) * 1000
let ripple_down_mv = (vterm_v - vterm_min) * 1000
print ripple_up_mv ripple_down_mv

* vterm under the front end against the unloaded twin, the larger of asleep and awake
meas tran vterm_twin_sleep_v find v(vterm_twin) at=0.29u
meas tran vterm_twin_v find v(vterm_twin) at=0.89u
let asleep_shift = (vterm_sleep_v - vterm_twin_sleep_v) * 1000
let awake_shift = (vterm_v - vterm_twin_v) * 1000
let vterm_load_shift_mv = awake_shift + (abs(asleep_shift) gt abs(awake_shift)) * (asleep_shift - awake_shift)
print vterm_load_shift_mv
.endc
.end
