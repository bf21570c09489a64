* Trim DAC

* one offset-binary bit: a binary-weighted cell steered to either output
* The inverter makes the bit's complement inside the cell, so a code pin drives
* one gate and each output always carries a share of the full scale.
.subckt trimdac_bit out_p out_n bit cbias vdd vss params: units=1 wsw=0.41 lsw=0.13 msw=1 wcell=0.5
xminv_p bit_n bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xminv_n bit_n bit vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xmsw_p out_p bit tail vss sg13_lv_nmos w={wsw*1u} l={lsw*1u} m={msw} ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; copies of one unit switch, or a single short switch in the low bits
xmsw_n out_n bit_n tail vss sg13_lv_nmos w={wsw*1u} l={lsw*1u} m={msw} ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; matches its pair
xmcell tail cbias vss vss sg13_lv_nmos w={wcell*1u} l=1u m={units} ad=0.145p as=0.145p pd=1.58u ps=1.58u ; unit of the diode on cbias, small so the bias line settles in ns
.ends trimdac_bit

* one bit whose switches are two unit switches in series, half the unit's strength
.subckt trimdac_bit_half out_p out_n bit cbias vdd vss params: units=1 wsw=0.41
xminv_p bit_n bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xminv_n bit_n bit vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xmsw_p out_p bit mid_p vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; the unit switch
xmsw_p_bottom mid_p bit tail vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; the unit switch
xmsw_n out_n bit_n mid_n vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; matches its pair
xmsw_n_bottom mid_n bit_n tail vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; matches its pair
xmcell tail cbias vss vss sg13_lv_nmos w=0.5u l=1u m={units} ad=0.145p as=0.145p pd=1.58u ps=1.58u ; unit of the diode on cbias
.ends trimdac_bit_half

* six bits offset binary, about 2 mV a code in the speculative samplers (+-62 mV) and
* 3 mV in the error sampler (+-93 mV), from the unit current of each sampler's trim diode
* Bits 3 to 5 are m copies of one switch and bit 2 two of them in series, so their tails stay
* together at both unit currents. Bits 0 and 1 have short switches and narrower cells, as in
* the threshold DAC. At 0.3u each, the 32-unit switch pressed its cell out of saturation at
* the error sampler's 2.68 uA unit.
.subckt trimdac b0 b1 b2 b3 b4 b5 out_p out_n cbias vdd vss
xbit0 out_p out_n b0 cbias vdd vss trimdac_bit units=1 wsw=0.3 lsw=0.6 wcell=0.48 ; 2 to 7 % high at w=0.5u
xbit1 out_p out_n b1 cbias vdd vss trimdac_bit units=2 wsw=0.3 lsw=0.3 wcell=0.48 ; 2 to 5 % high at w=0.5u
xbit2 out_p out_n b2 cbias vdd vss trimdac_bit_half units=4 wsw=0.56 ; half the unit switch
xbit3 out_p out_n b3 cbias vdd vss trimdac_bit units=8 wsw=0.56 msw=1 ; unit switch, 38 uA/um at 2.68 uA a unit
xbit4 out_p out_n b4 cbias vdd vss trimdac_bit units=16 wsw=0.56 msw=2
xbit5 out_p out_n b5 cbias vdd vss trimdac_bit units=32 wsw=0.56 msw=4
.ends trimdac
