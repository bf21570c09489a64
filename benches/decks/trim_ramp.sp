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

* Run at the dfe bench's tolerances. The old reltol of 1e-4 cost twice the CPU time and left
* the switching points of a trial sample where they were.
.options klu warn=1 maxwarns=100000 method=gear trtol=1 rshunt=1e12
.end
