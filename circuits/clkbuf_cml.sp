* CML clock buffer
.subckt clkbuf_cml ck_in_p ck_in_n ck_p ck_n cd_p cd_n nbias vcc vss params: unit=44

* input coupling
* The input is not terminated here. The level that drives the buffer terminates each
* clock input once, because one input can feed more than one buffer.
xcip ck_in_p in_p cap_cmim w=18u l=18u                  ; 0.5 pF, 2.5 ns with the bias resistor
xcin ck_in_n in_n cap_cmim w=18u l=18u                  ; 0.5 pF, 2.5 ns with the bias resistor
xrip in_p in_bias vss rppd w=1u l=19u                   ; 5 kohm, keeps the coupling loss small
xrin in_n in_bias vss rppd w=1u l=19u                   ; 5 kohm, keeps the coupling loss small

* input bias at vcc - 0.4 V
xrib vcc in_bias vss rppd w=1u l=15.12u                 ; 4 kohm at 100 uA, stage 1 Vce under 1.45 V
xmib in_bias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=1
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                     ; 100 uA unit
* Decouple the input bias to vcc, so it follows the supply as it comes up. Decoupled to
* vss it lagged the supply by its 5.6 ns time constant at power-up, and the first stage's
* collectors sat at vcc over bases held low, past the 1.6 V Vce limit until the bias settled.
xcib in_bias vcc cap_cmim w=30u l=30u                   ; 1.4 pF, AC ground for the input bias

* first stage
xr1p vcc s1_p vss rppd w={unit/24*1u} l=1.65u              ; 270 ohm at unit=44, 300 mV swing
xr1n vcc s1_n vss rppd w={unit/24*1u} l=1.65u              ; 270 ohm at unit=44, 300 mV swing
xq1p s1_n in_p s1_tail vss npn13G2 Nx={max(1,floor(unit/48+0.5))} ; 1.1 mA at unit=44
xq1n s1_p in_n s1_tail vss npn13G2 Nx={max(1,floor(unit/48+0.5))} ; 1.1 mA at unit=44
xm1 s1_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m={unit/4}
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                     ; unit/4 x 100 uA, Vds 0.9 V at ss_cold

* output stage at data level
xr2p vcc cd_p vss rppd w={unit/6*1u} l=1.65u               ; 68 ohm at unit=44, 300 mV swing
xr2n vcc cd_n vss rppd w={unit/6*1u} l=1.65u               ; 68 ohm at unit=44, 300 mV swing
xq2p cd_n s1_p s2_tail vss npn13G2 Nx={max(1,floor(unit/12+0.5))} ; 1.2 mA per emitter at full current
xq2n cd_p s1_n s2_tail vss npn13G2 Nx={max(1,floor(unit/12+0.5))} ; 1.2 mA per emitter at full current
xm2 s2_tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m={unit}
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                     ; unit x 100 uA, Vds 1.4 V at ss_cold

* replica of a latch data input at its crossing point
xrra vcc rep_base vss rppd w=1u l=5.5u                  ; 1.5 kohm at 100 uA, data common mode
xmra rep_base nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=1
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                     ; 100 uA unit
xqr vcc rep_base ck_bias vss npn13G2 Nx=1               ; 0.6 mA, the data transistor density
xmr ck_bias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=6
+ ad=2.9p as=2.9p pd=20.6u ps=20.6u                     ; 0.6 mA

* clock bias at the replica emitter, one Vbe below the data crossing
* Keep no lift above the replica emitter. A latch's clock pair turns on while the data bases
* above it still sit at their crossing, so its collector is one Vbe below the crossing and
* the clock's high level, some 0.19 V over this bias at ss_cold, is its forward Vbc. A bias
* 0.2 V higher gave up to 0.44 V of forward Vbc at ss_cold, and this one 0.18 V, with the
* latch tails' Vds down to 0.39 V there.
xcbias ck_bias vss cap_cmim w=30u l=30u                 ; 1.4 pF, AC ground for the clock bias

* clock outputs coupled onto the replica bias
xcop cd_p ck_p cap_cmim w=45u l=45u                     ; 3 pF, 90 % of the swing into 300 fF
xcon cd_n ck_n cap_cmim w=45u l=45u                     ; 3 pF, 90 % of the swing into 300 fF
xrop ck_p ck_bias vss rppd w=1u l=7.42u                 ; 2 kohm, 30 mV drop for 15 uA of base current
xron ck_n ck_bias vss rppd w=1u l=7.42u                 ; 2 kohm, 30 mV drop for 15 uA of base current

* wire loads
xw1 s1_p vss cparasitic c=5f
xw2 s1_n vss cparasitic c=5f
xw3 cd_p vss cparasitic c=10f
xw4 cd_n vss cparasitic c=10f
.ends clkbuf_cml
