* Bias and termination voltage
.subckt bias iref sleep nbias vterm vcc vdd vss

* master unit, always on
xmref iref iref vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u     $ the unit device, 100 uA of iref
xcref iref vss cap_cmim w=50u l=50u                                                            $ 3.75 pF, refills nbias by charge sharing at wake

* sleep control
xmsin awake sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u      $ minimum inverter, static input
xmsip awake sleep vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u        $ twice the nmos

* nbias gate and clamp
* The pmos of the gate carries nbias (about 1 V) when awake, because the
* nmos has almost no overdrive at vdd = 1.14 V.
xmgp nbias sleep iref vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.6u ps=20.6u          $ about 300 ohm, settles the 4 pF line in ns
xmgn nbias awake iref vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u         $ helps near the top at ff_cold
xmclamp nbias sleep vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u       $ pulls 4 pF to vss in under 100 ns
xcnbias nbias vss cap_cmim w=20u l=20u                                                         $ 0.6 pF local decoupling at the block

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
