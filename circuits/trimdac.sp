* Trim DAC

* one offset-binary bit: a binary-weighted cell steered to either output
* The inverter makes the bit's complement inside the cell, so a code pin drives
* one gate and each output always carries a share of the full scale.
.subckt trimdac_bit out_p out_n bit cbias vdd vss params: units=1 wsw=0.3
xminv_p bit_n bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xminv_n bit_n bit vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u ; static, minimum size
xmsw_p out_p bit tail vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; at most 50 uA/um at the error sampler's unit, 0.3u at the least
xmsw_n out_n bit_n tail vss sg13_lv_nmos w={wsw*1u} l=0.13u ad={wsw*0.29p} as={wsw*0.29p} pd={2*wsw*1u+0.58u} ps={2*wsw*1u+0.58u} ; matches its pair
xmcell tail cbias vss vss sg13_lv_nmos w=0.5u l=1u m={units} ad=0.145p as=0.145p pd=1.58u ps=1.58u ; unit of the diode on cbias, small so the bias line settles in ns
.ends trimdac_bit

* six bits offset binary, about 2 mV a code in the speculative samplers (+-62 mV) and
* 3 mV in the error sampler (+-93 mV), from the unit current of each sampler's trim diode
* The upper switches widen with their bits. At 0.3u each, the 32-unit switch pressed its
* cell out of saturation at the error sampler's 2.68 uA unit: the code-0 step lost 14 units
* at ss_hot, and the error sampler's threshold at code 0 moved from +1.1 to -13.3 mV.
.subckt trimdac b0 b1 b2 b3 b4 b5 out_p out_n cbias vdd vss
xbit0 out_p out_n b0 cbias vdd vss trimdac_bit units=1 wsw=0.3
xbit1 out_p out_n b1 cbias vdd vss trimdac_bit units=2 wsw=0.3
xbit2 out_p out_n b2 cbias vdd vss trimdac_bit units=4 wsw=0.3
xbit3 out_p out_n b3 cbias vdd vss trimdac_bit units=8 wsw=0.45 ; 48 uA/um at 2.68 uA a unit
xbit4 out_p out_n b4 cbias vdd vss trimdac_bit units=16 wsw=0.9 ; 48 uA/um at 2.68 uA a unit
xbit5 out_p out_n b5 cbias vdd vss trimdac_bit units=32 wsw=1.8 ; 48 uA/um, DNL within 0.19 of a code at every corner
.ends trimdac
