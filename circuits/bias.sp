* Bias and termination voltage
.subckt bias iref sleep nbias vterm vcas vcc vdd vss

* master unit, always on
xmref iref iref vss vss sg13_hv_nmos w=20u l=1u ng=2 ad=2.9p as=5.8p pd=21.2u ps=42.4u         $ master, a unit's W/L at twice its length for the 1:10 copy
xcref iref vss cap_cmim w=10u l=10u                                                            $ 0.15 pF, filters iref without slowing the start

* sleep control
xmsin awake sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u      $ minimum inverter, static input
xmsip awake sleep vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u        $ twice the nmos

* copy gate switch and clamp
* The pmos of the gate carries the copy gate (about 1 V) when awake, because
* the nmos has almost no overdrive at vdd = 1.14 V.
xmgp ngate sleep iref vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.6u ps=20.6u          $ about 300 ohm into 0.5 pF of master and copy gates
xmgn ngate awake iref vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u         $ helps near the top at ff_cold
xmgclamp ngate sleep vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u     $ holds the copy off in sleep

* nbias line driver
* The line carries about 1000 tail units (some 23 pF of gate). A unit diode at
* 100 uA would settle it with a 32 ns time constant, so ten units at ten times
* the current drive it instead and the line settles ten times faster.
xmcopy pgate ngate vss vss sg13_hv_nmos w=20u l=1u ng=2 m=10 ad=2.9p as=5.8p pd=21.2u ps=42.4u  $ 1 mA, ten masters
xmpd pgate pgate vcc vcc sg13_hv_pmos w=400u l=2u ng=40 ad=58p as=58p pd=420u ps=420u        $ pmos diode, long so the two Vsd differ little in current
xmpo nbias pgate vcc vcc sg13_hv_pmos w=400u l=2u ng=40 ad=58p as=58p pd=420u ps=420u        $ 1:1 into the line
xmnd nbias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=10 ad=1.45p as=2.9p pd=10.6u ps=21.2u   $ ten-unit diode, sets nbias at the unit's Vgs
xmclamp nbias sleep vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u       $ pulls the line to vss in sleep
xcnbias nbias vss cap_cmim w=20u l=20u                                                         $ 0.6 pF local decoupling at the block

* DAC cascode gate from vcc
* A replica cascode at the samplers' full-scale density sits on 0.5 V of resistor, so
* the DAC node under a full-code cascode stays near 0.5 V at every corner. A gate
* taken from vdd would leave the DAC cells no headroom at ss_cold.
xmpcas vcas pgate vcc vcc sg13_hv_pmos w=40u l=2u ng=4 ad=5.8p as=5.8p pd=42u ps=42u           $ 100 uA, a tenth of the line driver's mirror
xmcasrep vcas vcas vcasrep vss sg13_hv_nmos w=3u l=0.45u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ 33 uA/um, the cascodes' density at full scale
xrcasrep vcasrep vss vss rppd w=1u l=19u                                                       $ 5 kohm, 0.5 V at 100 uA
xccas vcas vss cap_cmim w=10u l=10u                                                            $ 0.15 pF against the cascode gates' kickback

* vterm reference, vcc - 0.5 V at tt
xrtop vcc vset vss rppd w=1u l=38u                                                             $ 10 kohm, 0.5 V at 50 uA
xmrep vgate vgate vset vcc sg13_hv_pmos w=5u l=0.5u ad=1.45p as=1.45p pd=10.6u ps=10.6u        $ replica of the follower at a quarter of its density
xrbot vgate vss vss rppd w=1u l=57u                                                            $ 15 kohm, 50 uA at tt

* flipped follower
xmfol x vgate vterm vcc sg13_hv_pmos w=40u l=0.5u ng=4 ad=5.8p as=5.8p pd=42.3u ps=42.3u       $ about 0.2 mA, near the replica density so vterm sits on vset
xrx x vss vss rppd w=2u l=52u                                                                  $ 6.8 kohm, sets the loop gain
xmshunt vterm x vcc vcc sg13_hv_pmos w=240u l=0.5u ng=24 ad=34.8p as=34.8p pd=250u ps=250u     $ 1 mA quiescent, several mA of source with 0.5 V of Vds
xrsink vterm vss vss rppd w=4u l=17u                                                           $ 1.1 kohm, 1.8 mA so the output can also sink 2 mA
xcterm vterm vss cap_cmim w=400u l=400u                                                        $ 240 pF, carries the line transients
.ends bias
