Backplane channel pulse response
.include header.spice
.include cells.spice
.include backplane.sp

* one 100 ps bit of an 800 mVppd launch, 50 ps linear ramps (30 ps 20-80%), 0.8 V open circuit per side
vsp sp 0 pwl(0 0 1n 0 1.05n 0.4 1.1n 0.4 1.15n 0)
vsn sn 0 pwl(0 0 1n 0 1.05n -0.4 1.1n -0.4 1.15n 0)
rsp sp a_p 50
rsn sn a_n 50
xchannel a_p a_n b_p b_n backplane
rlp b_p 0 50
rln b_n 0 50

.tran 1p 30n 0 2p

.control
run
let source = v(sp) - v(sn)
let launch = v(a_p) - v(a_n)
let pulse = v(b_p) - v(b_n)
meas tran launch_peak max launch
meas tran pulse_peak max pulse
meas tran pulse_time max_at pulse
let pulse_peak_mv = 1000 * pulse_peak
let launch_peak_mv = 1000 * launch_peak
let pulse_delay_ns = 1e9 * (pulse_time - 1.075e-9)
print launch_peak_mv pulse_peak_mv pulse_delay_ns
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.data source launch pulse
.endc
.end
