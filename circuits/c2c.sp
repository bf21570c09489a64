* CML to CMOS converter
.subckt c2c in_p in_n out nbias vcc vdd vss drive=1

* wake level
xrwake vcc wake_n vss rhigh w=0.5u l=34u                    $ 100 kohm pull-up, 25 uA awake
xmwake wake_n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u  $ one tail unit, 100 uA against the 25 uA pull-up
xmwakep wake wake_n vcc vcc sg13_hv_pmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u    $ static inverter, drives two switch gates
xmwaken wake wake_n vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ half the pmos

* wake level in the vdd domain, an hv inverter on vdd because wake_n swings to vcc
xmawakep awake wake_n vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ off asleep, gate at vcc above vdd
xmawaken awake wake_n vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ half the pmos

* emitter followers and transconductance resistors
* The followers' collectors sit at vcc and the sleep switches cut their emitter branches, so
* no follower saturates while its input latch holds a level near vcc.
xqa vcc in_p emit_a vss npn13G2 Nx=1                         $ about 200 uA at tt
xqb vcc in_n emit_b vss npn13G2 Nx=1                         $ matches xqa
xrea emit_a cut_a vss rppd w=1u l=19u                        $ 5 kohm, drops about 1 V at 200 uA
xreb emit_b cut_b vss rppd w=1u l=19u                        $ matches xrea
xcea emit_a cut_a cap_cmim w=4u l=4u                         $ 24 fF speed-up across xrea
xceb emit_b cut_b cap_cmim w=4u l=4u                         $ matches xcea
xmcuta cut_a wake diode_a vss sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ about 300 ohm at 2 V of gate drive, a few per cent of xrea
xmcutb cut_b wake diode_b vss sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ matches xmcuta

* Hold the emitter branches at vcc in sleep, so that no node floats. With the switches open,
* each follower's emitter node was held only by junction leakage and 24 fF and sat about
* 0.6 V below vcc at a few pA. At vcc the follower sits at Vbe = 0.
xmholda cut_a wake vcc vcc sg13_hv_pmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ off awake, gate at vcc
xmholdb cut_b wake vcc vcc sg13_hv_pmos w=0.5u l=0.45u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ matches xmholda

* current comparator
xmda diode_a diode_a vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ Vgs about 0.55 V at 200 uA
xmdb diode_b diode_b vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ matches xmda
xmxa diode_a diode_b vss vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u    $ 0.75 of the diode, four times the differential gain without a latch
xmxb diode_b diode_a vss vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u    $ matches xmxa
xmturn turn diode_a vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u    $ 1:1 into the pmos mirror
xmpd turn turn vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u       $ pmos diode
xmpush sum turn vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u      $ 1:1 pull-up of sum
xmpull sum diode_b vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u     $ 1:1 pull-down of sum

* feedback inverter and output stage
* In sleep the footer cuts the inverter and inv1 is pulled to vdd, so the feedback resistor
* takes sum to vdd too and no stage rests at its trip point. out then sits at vss.
xmi1n inv1 sum foot vss sg13_lv_nmos w={2u*sqrt(drive)} l=0.13u ad={0.58p*sqrt(drive)} as={0.58p*sqrt(drive)} pd={4u*sqrt(drive)+0.58u} ps={4u*sqrt(drive)+0.58u}
xmi1f foot awake vss vss sg13_lv_nmos w={8u*sqrt(drive)} l=0.13u ad={2.32p*sqrt(drive)} as={2.32p*sqrt(drive)} pd={16u*sqrt(drive)+0.58u} ps={16u*sqrt(drive)+0.58u}
xmi1up inv1 awake vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ off awake
xmi1p inv1 sum vdd vdd sg13_lv_pmos w={4u*sqrt(drive)} l=0.13u ad={1.16p*sqrt(drive)} as={1.16p*sqrt(drive)} pd={8u*sqrt(drive)+0.58u} ps={8u*sqrt(drive)+0.58u}
xrf inv1 sum vss rhigh w=0.5u l=4u
xmon out inv1 vss vss sg13_lv_nmos w={1u*drive} l=0.13u ad={0.29p*drive} as={0.29p*drive} pd={2u*drive+0.58u} ps={2u*drive+0.58u}
xmop out inv1 vdd vdd sg13_lv_pmos w={2u*drive} l=0.13u ad={0.58p*drive} as={0.58p*drive} pd={4u*drive+0.58u} ps={4u*drive+0.58u}

* wire loads
xwsum sum vss cparasitic c=3f
xwinv1 inv1 vss cparasitic c=2f
.ends c2c
