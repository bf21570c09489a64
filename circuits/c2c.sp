* CML to CMOS converter
.subckt c2c in_p in_n out nbias vcc vdd vss drive=1

* input dividers
* Resistors scale the inputs by 0.4 and cap_cmim in the same ratio keeps the
* scaling flat in frequency, so no lv gate meets a vcc node.
xrtp in_p gate_p vss rppd w=0.5u l=76u       $ 40k, 30 uA from the driving CML load
xrbp gate_p vss vss rppd w=0.5u l=51u        $ 27k, input common mode 0.94 V at tt
xctp in_p gate_p cap_cmim w=5.3u l=5.3u      $ 42 fF, flat divider to 5 GHz
xcbp gate_p vss cap_cmim w=6.3u l=6.3u       $ 60 fF, 1.5 times the top less the pair gate
xrtn in_n gate_n vss rppd w=0.5u l=76u       $ as in_p side
xrbn gate_n vss vss rppd w=0.5u l=51u        $ as in_p side
xctn in_n gate_n cap_cmim w=5.3u l=5.3u      $ as in_p side
xcbn gate_n vss cap_cmim w=6.3u l=6.3u       $ as in_p side

* input pair and tail
xmip drain_p gate_p tail vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ 100 uA each, wide for gain at 0.4 of the CML swing
xmin drain_n gate_n tail vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ matches xmip
xmtail tail nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2 m=2 ad=2.9p as=2.9p pd=20.6u ps=20.6u $ 200 uA tail from nbias

* pmos loads and mirrors
xmlp drain_p drain_p vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ diode load, low drop for headroom at ss_cold
xmln drain_n drain_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ matches xmlp
xmup sum drain_p vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u       $ 1:1 pull-up of sum
xmdn fold drain_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u      $ 1:1 into the nmos mirror
xmfd fold fold vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u         $ small diode keeps the extra pole short
xmfo sum fold vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u          $ 1:1 pull-down of sum

* Hold sum low in sleep, when the tail is cut and sum would float.
xmkeep sum vdd vss vss sg13_lv_nmos w=0.15u l=4u ad=0.04p as=0.04p pd=0.88u ps=0.88u         $ about 2 uA, 1% of the tail

* output inverters
xmi1n mid sum vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.17p as=0.17p pd=1.78u ps=1.78u        $ light load on sum
xmi1p mid sum vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.35p as=0.35p pd=2.98u ps=2.98u        $ threshold near vdd/2
xmi2n out mid vss vss sg13_lv_nmos w={1u*drive} l=0.13u ad={0.29p*drive} as={0.29p*drive} pd={2.58u*drive} ps={2.58u*drive}  $ drive=1 for one deser4 d, 4 for a clock tree
xmi2p out mid vdd vdd sg13_lv_pmos w={2u*drive} l=0.13u ad={0.58p*drive} as={0.58p*drive} pd={4.58u*drive} ps={4.58u*drive}  $ twice the nmos for equal edges

* wire loads
xwsum sum vss cparasitic c=3f
xwmid mid vss cparasitic c=2f
.ends c2c
