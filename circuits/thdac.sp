* Threshold DAC

* one offset-binary bit: a binary-weighted cell steered to either output
* The inverter makes the bit's complement inside the cell, so a code pin drives
* one gate and each output always carries a share of the full scale.
.subckt thdac_bit out_p out_n bit cbias vdd vss params: units=1 wsw=0.41 lsw=0.13 msw=1 wcell=0.5
xminv_p bit_n bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xminv_n bit_n bit vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xmsw_p out_p bit tail vss sg13_lv_nmos w={wsw*1u} l={lsw*1u} m={msw} ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; copies of one unit switch, or a single short switch in the low bits
xmsw_n out_n bit_n tail vss sg13_lv_nmos w={wsw*1u} l={lsw*1u} m={msw} ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; matches its pair
xmcell tail cbias vss vss sg13_lv_nmos w={wcell*1u} l=1u m={units} ad=0.145p as=0.145p pd=1.58u ps=1.58u ; unit of the diode on cbias, small so the bias line settles in ns
.ends thdac_bit

* one bit whose switches are two unit switches in series, half the unit's strength
.subckt thdac_bit_half out_p out_n bit cbias vdd vss params: units=1 wsw=0.41
xminv_p bit_n bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xminv_n bit_n bit vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xmsw_p out_p bit mid_p vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; the unit switch
xmsw_p_bottom mid_p bit tail vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; the unit switch
xmsw_n out_n bit_n mid_n vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; matches its pair
xmsw_n_bottom mid_n bit_n tail vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; matches its pair
xmcell tail cbias vss vss sg13_lv_nmos w=0.5u l=1u m={units} ad=0.145p as=0.145p pd=1.58u ps=1.58u ; unit of the diode on cbias
.ends thdac_bit_half

* error samplers: nine bits, about 2 mV a code at the sampler input (+-510 mV)
* A unit cell's current rises about 0.04 % for each mV of its Vds, and 0.4 % of the 256-unit
* bit is one code, so every bit's tail must sit within a few mV of the others. Bits 4 to 8 are
* m copies of one switch and bit 3 two of them in series, which scale alike at every corner.
* Long switches that matched bits 0 to 2 did not settle within a short code slot. These bits
* have short switches instead, which leave their tails 100 to 200 mV high and their current
* 5 to 13 % high, and narrower cells take that back.
.subckt thdac b0 b1 b2 b3 b4 b5 b6 b7 b8 out_p out_n cbias vdd vss
xbit0 out_p out_n b0 cbias vdd vss thdac_bit units=1 wsw=0.3 lsw=0.5 wcell=0.455 ; 7 to 13 % high at w=0.5u
xbit1 out_p out_n b1 cbias vdd vss thdac_bit units=2 wsw=0.3 lsw=0.3 wcell=0.46 ; 6 to 11 % high at w=0.5u
xbit2 out_p out_n b2 cbias vdd vss thdac_bit units=4 wsw=0.3 lsw=0.2 wcell=0.47 ; 5 to 8 % high at w=0.5u
xbit3 out_p out_n b3 cbias vdd vss thdac_bit_half units=8 wsw=0.41 ; half the unit switch
xbit4 out_p out_n b4 cbias vdd vss thdac_bit units=16 wsw=0.41 msw=1 ; unit switch at 70 uA/um, the density of the former 4.6u MSB switch
xbit5 out_p out_n b5 cbias vdd vss thdac_bit units=32 wsw=0.41 msw=2
xbit6 out_p out_n b6 cbias vdd vss thdac_bit units=64 wsw=0.41 msw=4
xbit7 out_p out_n b7 cbias vdd vss thdac_bit units=128 wsw=0.41 msw=8
xbit8 out_p out_n b8 cbias vdd vss thdac_bit units=256 wsw=0.41 msw=16
.ends thdac
