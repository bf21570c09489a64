Trim ramps: both DFE phases of rx_dfe on slow input ramps, codes set between stops
.include header.spice
.include cells.spice
.include trim_levels.spice

* supplies, bench clock, clock buffers, rx_dfe and its outputs' next stages, as in the dfe bench
.include slice.spice

* code pins, which the bench alters at each stop
.include codes.spice

* ramp, noise and input common mode, written by the bench from its schedule
.include ramps.spice

* input at the CTLE output level, behind its 150 ohm load resistors
bdata_p data_psrc cm v = 0.5 * (v(ramp) + v(noise))
bdata_n data_nsrc cm v = -0.5 * (v(ramp) + v(noise))
rdata_p data_psrc ctle_p 150
rdata_n data_nsrc ctle_n 150

* Run at the dfe bench's tolerances with reltol 5e-4. At the default reltol 6 of 20 samples
* stopped with a time step too small in ramps B and C, after a NaN in the self-heating of an
* HBT of the odd error output's sub-sampling latch; 5e-4 ran three of them through at about
* 30 % more CPU time, and 1e-4 cost twice the time.
.options klu warn=1 maxwarns=100000 method=gear trtol=1 rshunt=1e12 reltol=5e-4
.end
