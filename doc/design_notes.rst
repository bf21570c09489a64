Design notes
============

Each note records a design failure met while building the slice, its cause and its fix. Notes on
blocks that are still open say so.

Front end
---------

CTLE top boost too low
   The first cut used an Nx=2 input pair and reached only 9.7 dB at code 7 at tt. The emitter
   resistance of the pair (14 ohm) plus 1/gm capped the high-frequency gain. The pair is now Nx=4,
   which gives 12.0 dB at tt and 10.8 dB at ss_hot.

Boost switch resistance
   The bit-2 switch of the capacitor array had 16 ohm (23 ohm at ss_hot) and cost about 0.45 dB of
   top boost at ss_hot. Every switch width was doubled.

Boost at code 0 too high
   The wider switches added junction capacitance and raised the boost at code 0 to 5.4 dB. The
   fixed capacitance was cut from 200 to 150 fF, which brings code 0 back to 4.2 dB.

CTLE load and boost range
   The CTLE decks and the step runs loaded the CTLE with 230 to 240 fF a side, while the slice
   gives it 60 fF of wire and six preamp bases, 20 to 23 fF a side as the CTLE deck now measures
   them through the real pad, termination and bias. Under the slice's load the boost read 7.2 to
   15.0 dB at tt over the codes, the best code put h1 at -99 mV and h2 at -125 mV, and the PRBS-7
   levels reached 304 threshold codes, past the error DAC's 255. Both decks now carry the measured
   load, and the boost capacitors are cut to 0.4 of their former size. At tt the top code then
   leaves h1 at -17 mV and the outer levels within the error DAC's reach.

Switches at the emitter voltage
   The emitters sit near vterm - 0.9 V, so an nmos switch between them could not be turned on
   from vdd. Each boost bit is a pair of cap_cmim with the switch between their lower plates, and
   rhigh holds those plates at vss, so the switch always sees the full vdd gate drive.

CTLE supply over budget
   With 30 units the tails drew 6.2 mA at tt, because they sit at 1.14 V of Vds against 0.9 V in
   the reference device. 29 units give 6.00 mA.

Pad route resistor
   The route from pad to termination was first the kit's `Rparasitic`, which is an ideal resistor
   and which the sign-off netlist check does not accept as a kit device. The route is now a wide
   rsil resistor of about 0.6 ohm.

Front-end delay one UI short
   The step deck put its edge one UI before the start it reported, because the count of leading
   zeros was truncated (9 ns over 100 ps gave 89), so the front-end delay read 100 ps short. The
   bit count is now explicit and tested. The lane reads its clock placement from this delay, so
   its bits moved one UI between the phases.

Step decks started on an unsettled channel
   Nine nanoseconds of zeros did not settle the channel tail before the first half step, which left
   the far cursors about 2.4 mV off at code 7 (tt). The step deck now starts from an operating point
   with the line at its 0 level and each coupling capacitor held at its charge, and runs half as
   long.

Front-end AC deck on a stand-in load
   `frontend_ac` still loaded the CTLE with 230 fF a side and ideal bias and vterm stand-ins, and
   read 7.70 dB of boost at code 7 (tt). It now carries both phases' samplers as placed in
   `rx_slice`, 60 fF of wire and the bias block, and reads 10.71 dB, in line with `ctle_ac`.

Termination drift (open)
   rsil has a temperature coefficient near 3100 ppm/K on top of its sheet corners. The termination
   reads about 34 ohm per side at ff_cold and 59 ohm at ss_hot, and the return loss at 5 GHz falls
   to 10.4 dB at ss_hot. A trimmed or rppd termination would hold it better.

CML timing blocks
-----------------

Operating point at cold corners
   The latch decks did not converge at ss_cold and ff_cold (gmin and source stepping failed).
   Their decks now set `rshunt`, give node sets on the latch outputs and read Vdsat after the
   transient.

Subcircuit parameter named m
   A size parameter named `m` on the `.subckt` line clashed with the instance multiplier of ngspice
   and made the HBT thermal model return NaN. The parameter is named `unit`.

Clock buffer over budget
   The first cut (`unit=48`) drew 8.0 mA at tt because the tail at 1.4 V of Vds carries about 10 %
   more than the mirror. `unit=44` draws 7.5 mA.

Clock inputs terminated twice
   Each clkbuf_cml carried its own 50 ohm per side termination, and both 5 GHz buffers hang on
   the ck5 pins, so the bench clock saw two terminations in parallel. The termination moved out
   of the buffer into rx_slice, one rppd pair on each clock pin pair, and every deck that drives
   a buffer on its own terminates its input once.

Slow clock buffers sized like the 5 GHz ones
   The 2.5 and 1.25 GHz buffers used unit=44 and drew 7.5 mA each against 2.5 mA. On their slice
   loads in the `cml_clocks` deck a smaller buffer is slower, and at unit=10 (2.6 mA) the 2.5 GHz
   buffer lagged the 5 GHz ones by 18 ps at ss_hot. The 2.5 GHz buffer is now unit=12, which draws
   2.9 mA at tt and leaves 13.1 ps of skew at ss_hot, the worst corner. The 1.25 GHz buffer was cut
   to unit=22 as well, but its cd output also drives the CMOS clock's c2c, and behind unit 22 or
   30 that c2c stopped toggling at ss_cold (the word clock deck counted 6 to 12 word errors), so it
   keeps unit=44. About 1.2 mA of each buffer is its replica, input bias and divider, which do not
   scale with unit (open).

Clock buffer first stage near the Vce limit
   With its input bias at vcc - 0.5 V the first stage reached a Vce bound of 1.53 V at ss_cold.
   The input bias moved to vcc - 0.4 V, which gives 1.42 V. The bias was still decoupled to vss,
   so at power-up it lagged the supply by 5.6 ns and the first stage passed 1.6 V of Vce until
   about 16 ns. Decoupled to vcc it follows the supply, and the warnings end at 6.6 ns, inside the
   5 ns supply ramp and its settling.

Clock buffer units
   At unit 9 and 22 the operating point of `cml_clocks` failed at ss_hot, while 8, 12, 24 and 44
   ran, so a unit is kept a multiple of four. The 1.25 GHz buffer now runs at unit 24 (4.65 mA at
   tt), because the converter behind it keeps its gain. At unit 8 (2.25 mA) it lags the 5 GHz
   buffers by 54 ps at ss_hot on its load, so its 2.5 mA budget is not met (open).

Error-bit capture window
   A single sub-sampling latch at 1.25 GHz holds the error bit for 600 ps of each 800 ps period,
   and no clock edge of the slice falls in the middle of that window, so the margin was 100 ps
   (12.5 % of the window) against the 25 % rule. The error path now has two latches of opposite
   phase, a flip-flop on the rising 1.25 GHz edge, whose output changes half a period away from
   the deserialiser's shift edge.

CMOS blocks and bias
--------------------

vterm level
   The hv pmos replica of the vterm source has a |Vgs| of about 1.25 V, not the 0.8 V first
   assumed, so vterm came out 0.32 V below vcc. The bottom resistor of the replica divider is now
   15 kohm, which gives 1.94 V at tt.

vterm sinking current
   The follower could not sink 2 mA (a shift of 56 mV) because its quiescent current was about
   1 mA. The sink resistor went from 2.5 kohm to 1.1 kohm, which still left a shift of 19 to 43 mV
   under 2 mA. No block of the slice draws that current, though. vterm's only DC load is the CTLE's
   base current and the pad diodes' leakage (about 4.5 to 19 uA), because the channel's shunt
   branches and the transmitter's coupling carry no DC. The bias deck now drives the real pads,
   termination and CTLE, compares vterm with an unloaded twin of the bias block, and reads a
   shift of -0.03 to -0.38 mV at ten corners. The 2 mA steps are gone.

c2c output swing
   The first converter divided its inputs into the vdd domain and switched only between 0.45 and
   0.89 V. A second converter with npn13G2 followers into a cross-coupled comparator reaches full
   swing. Its delay is 185 ps at tt, 246 ps at ss_hot and 279 ps at ss_cold in the `cmos_c2c`
   deck, against a target of 150 ps (open).

c2c drew its trip-point current in sleep
   The feedback resistor held the first inverter at its trip point in sleep, so the converter drew
   144 uA from vdd and left its output at 0.27 V. A switch to vss in the first inverter and a
   pull-up on its output, both driven by a vdd-level wake that an hv inverter makes from wake_n,
   cut it in sleep. It now draws 0.003 uA at tt and at most 0.02 uA at the locked corners, with
   its output at vss.

c2c gain at ss_hot_fast_passives
   With the 1u/2u first inverter loaded by its 5.4 kohm feedback resistor, the gain at this
   crossing was about one, the data output missed cycles and the clock converter's duty fell to
   25 %, so the word clock never toggled. Both the inverter and the resistor are now doubled,
   which gives 241 ps and 49 % duty there. Doubling only the resistor was slower (302 ps).

c2c emitter branches floating in sleep
   With the sleep switches open, each follower's emitter node was held only by junction leakage
   and 24 fF, and sat 606 mV below vcc at tt. A small hv pmos gated by wake now holds it at vcc.
   A short start deck of the odd error path's c2c at the default reltol (`cmos_c2c_start`) ran
   through at tt and ff_cold before and after the change, so it did not reproduce the lane's stall.
   A lane at the default reltol with the held branches still stalled at 34 ns in the same
   follower (see "Lane run time").

c2c deck at the cold corners
   gmin and source stepping failed on the c2c deck at the cold ss corners, and its transient
   operating point ran past the crossed-corner runner's 600 s CPU limit (the exit -24 recorded at
   ss_cold_high). A 1 Tohm `rshunt` brings it to about 70 s.

c2c followers saturated in sleep
   The sleep switch sat in the followers' collector line. With the switch open, each follower's
   base sat at its latch's output near vcc while its collector floated low, so the follower ran
   deep in saturation and the converter alone, started from zero with ramped supplies, stopped
   with a time step too small at 4.2 ns. The followers' collectors now sit at vcc and an sg13_hv
   switch in each emitter branch, driven by a wake level made from vcc, cuts the converter in
   sleep. The same start then runs through 200 ns, and the converter draws 6 pA from vcc in
   sleep.

Deserialiser capture on the bench word clock
   The output registers captured on the bench's 312.5 MHz clock, whose edges sit on the rising
   1.25 GHz edges, while the shift registers shift on the falling 1.25 GHz edge after a clock
   buffer and a c2c. The capture landed 120 to 220 ps after a shift, inside the shift register's
   clock-to-q at the slow corners, and the word moved by 8 UI between corners. The output
   registers are now clocked by the word clock of the `wordclk` block. It samples the bench
   ck312 on the falling shift clock, delays the sample by one cycle and latches the enable while
   the shift clock is high, so one pulse rises on every fourth falling shift-clock edge, half a
   shift period after a shift. The bench ck312 only selects the word. The `cmos_wordclk` deck
   gives a capture margin of at least 311 ps (39 % of 800 ps) at all four corners, with the worst
   case at ss_cold, and dout changes 1.3 to 1.8 ns after each rising ck312 edge.

Word clock first cuts
   Sampling ck312 on the rising shift clock left 72 ps to the ck312 edge at tt, because the clock
   buffer, the c2c and the slow ckcmos edges add about 330 ps. A NOR3 with two drivers put the
   capture only 66 ps before the next shift. Gating the word clock with the flip-flop outputs
   left a 0.18 V runt at ss_hot. The final cut samples on the falling edge, drives the word
   clock from one NOR2 and holds the enable in a latch.

Deserialiser hold time at ss_hot
   Clocked as in the slice, through the word clock, data 200 ps early erred at ss_hot and
   ss_hot_fast_passives, because the deserialiser's clock buffer puts its internal clock 174 ps
   after ckcmos and the next data edge arrived 9 ps after sampling. A matching two-inverter buffer
   on the data input leaves 115 ps of hold at ss_hot. The old deck had moved each copy's capture
   clock by 200 ps on its own source, which is not the slice's clocking.

Deserialiser operating point at the cold corners
   With the clock held low the TSPC output stages have no DC path, and gmin and source stepping
   failed at the cold ss corners until a 1 Tohm `rshunt` was added to the deck.

DAC lines in the wake time
   The full-scale thresholds settle 6 to 12 ns after nbias, 32 to 41 ns after the wake over the
   corners (`dac_wake`), the error sampler's threshold last. The model's wake time is now the later
   of the two. With one clock side held high, each holding latch in that deck woke from an exact
   balance and stopped the run with a time step too small. Gear integration did not help, and
   clocks held at their common mode did.

Samplers
--------

DAC switch headroom
   Stacked sg13_hv switches needed about 1.0 V of gate drive from vdd, which left 0.09 V for the
   current source at ss_cold. Each cell is now switched at its gate by sg13_lv devices and steered
   into the preamp loads through npn13G2v common-base pairs.

Floating DAC buses
   At code 0 or full scale the steering emitter buses were held only by junction leakage, so every
   DC point needed gmin stepping. Small keeper cells hold every cascode on at every code.

Sampler sensitivity
   The first sampler did not resolve 10 mV of overdrive at 5 GHz, with a preamp gain of only 0.5
   and unequal DAC loads on the two preamp outputs. The later cuts copy the retimer's latches,
   raise the preamp gain to 0.71 and balance the loads. See the next note for what the trim
   search then found.

Sampler memory
   The first trim bench ran the logic's four-slot search on both phases at tt and left every check
   failing and residual offsets of 9 to 20 mV. Its trace showed decisions that held their last
   value: with the trim stepped by one code on either side of a sampler's threshold the output did
   not turn. A deck of one phase's samplers at 5 GHz on a slow input ramp, up and then down (the
   deck now in `blocks` as `sampler_memory`), put the + sampler's switching points at +8.8 and
   -8.0 mV, and the error sampler did not turn within +-12 mV. The master latch's output at the end
   of its track phase still held about 4.7 mV of its last decision, and its regeneration favoured
   that decision by about 5 mV more, which the preamps' gains of 0.71 and 0.46 refer to the input
   as 7 to 11 mV. Single changes, each run once in that deck at tt: the HBTs' self-heating
   switched off (+-6.4 mV), half the master load at twice its current (+11.2 and -8.4 mV), the
   clock 0.25 V lower (+9.2 and -8.4 mV), a larger clock swing (no switching in +-12 mV), a 50 uA
   bleed on the track and hold emitters (+6.0 and -5.6 mV), a slave at half current (+7.2 and -6.8
   mV), a hold pair of Nx=2 (+-6.4 mV) and a master swing of 200 mV (no switching). The fix is a
   limiting gain stage between each preamp and its master latch: an undegenerated pair at 500 uA
   into 600 ohm (gain 5.8, 300 mV swing), after the DAC injection, so the threshold stays in the
   linear preamp. It puts the master's data input at the ordinary CML level that the clock
   buffer's replica assumes. In the same deck the + and - samplers then switch at +-2.4 mV and the
   error sampler at +5.2 and 0.0 mV (memory 2.6 mV about its centre). The six stages cost 3 mA
   from vcc. Three mismatch samples of the trim bench at tt then left 3.7 to 5.9 mV of residual
   offset. Each was run once outside CI.

Sampler operating point
   Three DAC schemes were tried, and in each the operating point of a deck holding the samplers
   needed gmin stepping and failed for some codes. The last of them, two hv cells a bit under hv
   switch pairs driven by lv NAND gates, converged at tt for every code set tried with trims of 0
   or -31 and failed for three of four code sets with trims of +31. Those DACs are replaced (next
   note), and the sampler deck now starts with `uic` and reads each threshold from a slow input
   ramp, so it needs no operating point.

Trim bench: the static residual is not the sampler's
   The trim bench first read each sampler's residual offset with the clock held, both master
   latches tracking, as the input at which the master output crossed zero on a slow ramp. In
   mismatch sample 7 at tt that read +7.2 mV for the even error sampler, whose flip-flop, clocked at
   5 GHz on the same trims and a ramp up and down, turned at +6.0 and +0.4 mV (centre +3.2 mV), and
   -0.9 mV for the odd error sampler, which turned at -1.5 and -8.5 mV (centre -5.0 mV). The
   nominal samplers at ss_cold differ too: the static threshold of the + sampler is +1.2 mV and its
   clocked centre 0.0 mV, and the error sampler's +1.3 and +3.0 mV. So the decision at the clock
   edge carries an offset that the tracking latch does not show; its source in the mismatch model
   was not traced. The bench now reads each sampler's switching points clocked, at the edge where
   its flip-flop turns on a ramp of 0.8 mV a decision, and takes their mean as the residual.

Trim bench stalls (open)
   At the default reltol the trim deck's supply ramp stopped at about 12 ns with a time step too
   small, each time just after the HBT model's "temperature limiting function received NaN"
   message, so the deck runs at reltol 1e-4 (as the lane). Under the sparse solver three of 16
   mismatch samples then stopped with a time step too small in the odd phase's retimer (xq12)
   between 54 and 73 ns. Two of them (samples 6 and 8) ran through under KLU outside CI, and the
   deck was moved to KLU. In the `.ci/run` of commit cf146f6 (KLU, clock from 30 ns, 50 ps step
   limit) sample 8 still stopped with a time step too small in the same retimer at 63 ns, and
   samples 3 and 5 gave no answer within the bench's 900 s guard on their first command, the
   40 ns up to the search. The lane, which runs through, uses KLU at reltol 1e-4 with a 4 ps step
   limit. With that limit, eight samples sharing the machine, seven reached the search within
   about 12 minutes and sample 3 had not; that run was stopped there. The bench now runs outside
   CI (`make trim`) until its runs stop failing.

Decks that stopped in the first CI run with the gain stage
   In the `.ci/run` of commit cf146f6 the `blocks` bench stopped at two corners. At tt the
   `cml_clocks` deck, whose stand-in samplers had been moved to the gain stage's output level (vcc
   and vcc - 0.3 V), failed its operating point at the first time point in the 5 GHz buffer's
   first stage; with the stand-ins back at vcc - 0.15 and vcc - 0.35 V the same deck ran through
   at tt, so the levels went back. At ss_hot the new `sampler_memory` deck stopped with a time
   step too small at 12.5 ns, during the bias start and before its clock; under KLU, and with a
   4 ps step limit, it ran through, and it now uses KLU. Each was run alone at the failing corner
   on that commit's netlist, and under KLU the memory deck also at tt, ss_cold and ff_cold.

Trim search against the later centre (open)
   In mismatch sample 7 the even error sampler's search read a one at trim codes 24 and 28, while
   at the end of the run, 50 ns later, the same sampler's clocked centre was +8.8 mV at code 29,
   about +3.8 and +7.8 mV at those codes. Holding the code for four steps of 0.6 ns gave ones at
   code 24 and at code 28 ones for two steps, then zeros. The preamp output settles within 0.25 ns
   of a trim step, so the DAC is not the cause. Either the sampler's memory after a run of ones
   reaches well beyond the 2.4 mV that the ramp reads, or its offset drifts by some 4 mV over the
   run; neither is traced. That sample sets the bench's worst residual.

Trim bench split
   A search on the transistors with each step long enough for the 4.9 ns thermal constant would
   cost some 2,500 CPU s a sample, so the bench now splits the transistors from the search. One
   transient of both phases' samplers with their DACs (deck `trim_ramp`) ramps the input up and
   down over +-40 mV at 2 mV a decision with every trim at code 0 (ramp A), then over +-10 mV at
   1 mV a decision at the code that nulls each offset at the design's 1 mV a code (ramp B), with
   1 mV rms of input noise held for 100 ps. Each switching point comes from the count of decisions
   on its slope. The logic's `trim_search` module then runs in Verilator on ramp B's points taken
   back to code 0 along the sample's trim gain (a fit of every sampler's move from ramp A to B),
   with the logic's step counts and the same noise, and ramp C reads the switching points at the
   codes it found. The deck's operating point failed (gmin and source stepping), as every deck
   holding the samplers has, so it starts from zero with the supplies ramped over 5 ns. Noise that
   stepped on the supply ramp's last corner stopped the run at 5 ns, so it now steps halfway
   between two decisions from the clock's start. The bench first named its output vectors after
   the samplers, and the error sampler's name tripped the bench's scan of the log for ngspice
   errors; the vectors now carry the samplers' initials. The whole transient is
   51.8 ns. In `make trim` on commit aebc15f (20 samples at tt, schematic, eight at a time beside
   five lane runs) a sample cost 208 to 258 CPU s, and the run 74 CPU minutes.

Offsets past the trim range (open)
   In that run the samplers' offsets at code 0 spread with a standard deviation of 12.0 mV for
   the 72 speculative samplers and 15.6 mV for the 34 error samplers that turned on ramp A, against
   a trim range of +-31 codes at about 1.0 mV a code (the sample gains spanned 0.69 to 1.11 mV a
   code). The range is therefore 2.6 and 2.0 standard deviations. The odd error sampler of sample
   8 and the even error sampler of sample 17 did not turn within +-40 mV at code 0, so their trims
   went to the rail and ramp C found no turn within +-10 mV, and the odd - sampler of sample 17
   (-31 mV) ended at its rail too. In the 16 other samples that ran the worst residual was 0.5 to
   4.5 mV. Samples 2 and 19 stopped with a time step too small in the odd error sampler's slave
   clock pair (ramps B and C), after the HBT model's NaN message. A static deck with the mismatch
   models, which would have split the offset between the preamp and the latch, also stopped that
   way. Ramp A alone, run outside CI with the mismatch of one kind of device at a time (samples 1,
   3 and 5, the other kinds nominal), split the offsets instead: about 10 mV rms for the
   speculative samplers and 17 mV for the error samplers from the HBTs, 6 mV from the MOS devices
   and 4 to 6 mV from the resistors, against 0 to 2 mV with no mismatch. Most of it is therefore
   the HBTs after the preamp, which the preamp's gain of 0.43 to 0.71 multiplies at the input, so
   raising that gain is the first cure, and then a wider trim.

   Two changes were then tried on copies of the netlist, with the same HBT mismatch draws (ramp A,
   samples 1, 3 and 5, outside CI, not in the slice). Longer preamp loads (about 530 ohm in the
   speculative samplers and 350 ohm in the error samplers, some 1.37 times the gain) took the HBT
   part from 10.3 to 8.6 mV rms and from 17.5 to 13.9 mV, and the tt memory deck from 0.82, 0.82
   and 1.22 mV to 0.62, 0.62 and 1.02 mV. Preamp input pairs of Nx=4 took it to 9.3 and 14.5 mV.
   Neither scales as a post-preamp offset would, so the source is not yet placed. Without the
   neutralising dummies the speculative samplers read 6.4 mV rms, but removing devices changes
   which random draw each device gets, so that comparison is not paired and is not a finding.

Sign-magnitude DACs
   Each threshold and trim bit was two hv current cells with NAND decode, about 18 devices a bit
   and some 1,370 in the slice, and their switches put 143 to 271 um of hv width on each preamp
   output. A profile of the lane at ff_cold spent about 70 % of its time in the MOS model, mostly
   in these static gates. The DACs are now the leaf blocks thdac (nine bits, for the error
   samplers), thdac7 (its seven low bits, for the speculative samplers) and trimdac (six bits):
   offset binary, one lv cell and switch pair a bit with the bit's inverter, injected through an hv
   cascode pair whose gate vcas the bias block makes from vcc. All six preamps now share one
   design (500 uA a side, 1 kohm of degeneration), so a code is about 1.93 to 1.98 mV at every
   sampler at tt, and only the load resistors differ. The slice has about 900 fewer devices.

DAC bias line settling
   With unit cells of w=1u l=2u on a 25 uA diode, the error DAC's bias line carries some 13 pF of
   gate and had not settled 90 ns after the supply came up, so the error threshold read 15 % low
   at code 50 and the lane ran its first words on unsettled thresholds. The cells are now w=0.5u
   l=1u at the same W/L, on a 100 uA diode for the threshold DAC and 50 uA for the trim, which
   charges the line about 16 times faster. In the same deck the error threshold at code 50 then
   read 100.7 mV against 101 mV by design.

Whole-lane operating point (open)
   The operating point of the whole transistor lane does not converge. With the channel AC coupled
   on the bench side the CTLE output is balanced at DC, and with AC-coupled clocks every latch
   sits half in track and half in hold at its metastable point. Node sets on every CML load pair
   did not help, and neither did rshunt.

Lane supply net named after a parameter
   The lane deck named its 1.2 V net `vdd`, and ngspice 45 drops such a net at an instance of
   about 100 ports or more, so the slice's vdd read 0 A. The lane deck now joins the slice's
   supply ports to `vcc_slice` and `vdd_slice`.

Lane start
   Most starts of the whole lane that were tried never reached their first bit. Each of the
   following was run at tt.

   - The operating point with every latch output held by `.ic` (without `uic`) did not converge
     in 15 minutes of gmin stepping. The same hold fails on the front end with both phases, and
     a single subsampling latch, demultiplexer or sampler deck on the bias block fails its
     operating point even in sleep, a retimer needs source stepping, and the clock buffer and
     the c2c converge.
   - A `uic` start from the front end's operating point stops at its first time point, because
     the samplers' preamp bases sit at the CTLE level while their emitters start at zero.
     Initial conditions on gate-loaded nodes (nbias, the DAC bias lines) are lost within a
     nanosecond, because the MOS model's internal gate nodes cannot take an initial condition
     and start at zero.
   - A start from zero with ramped supplies, clocks at rest and the line idle runs until the bias
     line reaches about 0.77 V, where the CML tails come up, and then stops with a time step too
     small, mostly 75 to 130 ns into the run. This was seen with the sparse solver and with KLU,
     with a maximum step of 0.2 to 5 ns, with Gear integration, with trtol=1, with gmin of 1e-10 and
     1e-9, with rshunt, with a 50 ns supply ramp, with a 2 mA kick on the reference while the clocks
     rest (which stops it at 5 ns), with 200 MHz clocks during the rest, with the line carrying a
     slow square wave, with any one group of blocks taken out but the clock buffers, and with the
     HBTs' self-heating switched off. With self-heating off, a clock buffer with one phase
     reproduces it at 54 ns, and Gear, trtol=1 or xmu=0.4 cure that small deck but not the whole
     lane. Every run with the HBTs' self-heating on also reports a NaN from the HBT model's
     temperature limiter, and with self-heating off the subsampling latch's operating point
     converges, so that message is not harmless.

   The start that works keeps the bench clocks running from the first nanosecond. The CML supply
   ramps from zero in 5 ns, the transmitter side of the channel starts at vterm from the front end's
   operating point, and the lane runs with Gear integration and sends its first bit at 15 ns. The
   boosted bench reference is a bench waveform outside the slice, and the slice's own wake time is
   judged on the bias deck, not by this run.

Bias line too slow for the lane start
   The first lane start carried PRBS-7 at tt and ff_cold but read a constant word at ss_hot and
   words between the rails at ss_cold. Probing the ss_hot lane showed why. nbias was 0.75 V when
   the first bit was sent and 0.79 V 9 ns later, against 0.96 V in the bias deck, so every tail ran
   well below its current. The c2c converters' wake detector, an hv nmos of 0.4 tail units on nbias
   against a 100 kohm pull-up, switched only at 22 ns, so the CMOS clock and every dout stood
   still. At tt the lane drew 51 mA from vcc against about 85 mA summed from the block decks, which
   points at the same under-biasing there (nbias was not probed at tt), so that lane's energy
   figure was not the slice's.

   The cause was the bias block. A unit diode at 100 uA drove the whole nbias line directly, about
   780 tail units or 18 pF of gate, which is a 25 ns time constant, and the bias deck loaded nbias
   with only 100 units, so its 35 to 54 ns wake time looked harmless. A 2 mA kick of the bench
   reference from 5.5 to 9 ns brought the line to 0.65 V at ss_hot.

   The fix puts a 1:10 copy between the reference and the line. A master at twice the unit length
   mirrors 1 mA through an hv pmos pair into a ten-unit diode on nbias, which sets nbias at the
   unit's Vgs with ten times the drive. The long master and pmos keep the copy within the tail
   units' own channel-length error (a tail at 1.45 V reads 7 to 15 % over iref, against 6 to 11 %
   before). It costs 2 mA from vcc. The wake detector is now one whole tail unit (100 uA against
   25 uA of pull-up), and the bias deck loads nbias with all 780 units. Its wake settling time is
   23 to 29 ns over the corners. The lane's bench reference now carries 300 uA from 3.5 to 8 ns,
   which brings the line within 1 % of its operating point by 13 to 17 ns at all four corners in a
   deck of the bias block on 780 units. Longer or larger kicks overshoot and settle later, because
   the line then relaxes through the ten-unit diode.

c2c wake stalling the lane at tt and ff_cold
   With the tenfold bias driver the lane stopped with a time step too small at 13.6 ns at tt and
   10.5 ns at ff_cold, each time in the follower of the odd error path's c2c (xc2ceod.xqb) as the
   c2c woke. A smaller wake detector, or a 54 kohm or 540 kohm resistor slowing the wake edge, with
   nothing else changed all stalled again at ff_cold between 11.0 and 12.2 ns. Tightening reltol
   from 1e-3 to 1e-4, or halving the step limit to 2 ps, carried ff_cold past 17 ns. A whole lane
   at reltol = 1e-4 ran about 2.5 times slower (0.49 ns a minute at tt on a quiet machine), so the
   lane then ran its first 16 ns at 1e-4 and resumed at the default 1e-3 with its 4 ps step limit.
   The stall was not traced to a circuit cause (see "Lane stalls after the start").

   With that start and the sign-magnitude DACs the ff_cold lane ran at about 0.2 ns a minute from
   16 to 20 ns, against 0.7 to 0.8 ns a minute at the other corners with four lanes sharing the
   machine. It reached about 47 ns of its 52 in the 75 minutes that the bench then allowed, so the
   lane's time-out was raised to 88 minutes and the bench's to 100. Its steps there were 0.4 to 4
   ps, and the 5 GHz clock buffers' first-stage HBTs reported a Vce just above the model's 1.6 V
   at most steps after the start.

Lane stalls after the start
   With the new DACs and KLU the lane ran its data at the default reltol after a tight start, and
   stalled three times with a time step too small in the same follower (xc2ceod.xqb): at 28.4 ns
   at tt with KLU, at 30.3 ns at tt with the sparse solver and at 16.8 ns at ff_cold with KLU,
   while the same decks at ss_hot and ss_cold and a second tt deck ran through. A deck of the two
   subsampling latches of the odd error path alone, with the c2c and then with it removed, also
   stopped with a time step too small at ff_cold once its clocks stood still, and still did with
   the self-heating of every HBT switched off, so that message is not the cause. In that deck every
   stall fell on a corner of a bench source, and the trapezoidal rule, Gear of order 2 and the
   sparse solver all stalled too, while a 2 ps step limit at the default reltol ran its 60 ns
   through. The lane now runs at reltol 1e-4 throughout, which carried the deck that had stalled at
   tt past its stall and every lane of the README's run, at about twice the CPU time of the default.
   A lane at the default reltol with a 2 ps step limit, run outside CI beside the README's run,
   carried PRBS-7 error-free at tt (256 bits) at 57 CPU s a ns against 61 at reltol 1e-4, and
   passed 46 ns at ff_cold without a stall, so it saves little. The cause is not found (open).

Lane stall after the neutralised samplers
   In the `.ci/run` of commit aae010d the tt lane stopped with a time step too small at 20.08 ns,
   naming the odd error path's c2c follower as before, while the three other corners carried
   PRBS-7. Copies of that deck, run outside CI, stopped at the same instant again; with `gmin` of
   1e-11 the tt deck ran through but the ff_cold deck stopped at 9.98 ns, and so did it with
   `gmin` and `itl4=40`; `itl4=40` alone stopped tt at the same 20.08 ns; a 6 ps step limit stopped
   tt at 14.4 ns; 150 ohm base resistors on the c2c followers stopped ff_cold at 9.49 ns. A
   reltol of 5e-4 (against the default 1e-3) carried all four corners through, and the lane now
   runs at it.

Error sampler threshold after a 0 (open)
   With the error path counted against the CTLE output, the err pins disagreed with it past the
   6.3 mV tolerance at tt and ss_hot. Probing the error samplers' own outputs in a tt lane showed
   why: on (0,1) bits, which sit above dLev(1,1) at boost code 7 because h1 is negative, the CTLE
   output was above dLev on 11 of 16 even and 13 of 23 odd bits and the samplers said 1 on one of
   each. On (1,1) bits they agreed but near dLev. A bit after a full-swing 0 is therefore decided
   as if the threshold sat 20 mV or more higher. The static deck and the slow ramps of the memory
   deck cannot see this, because neither drives the sampler from a full-swing previous bit. The
   preamp's recovery and the flip-flop's memory are the suspects.

Error-bit check on a steep eye
   On the behavioural slice with the bench edges 24 ps before the eye centre the eye's slope was
   about 6 mV/ps, so a picosecond of sampler delay exceeded the 3 mV tolerance and the check
   mismatched. That test now clocks at the eye's widest point. The check on the transistor lane
   reads each phase at its measured decision instant, and has no timing term in its tolerance.

Lane run time
   With the sign-magnitude DACs and the sparse solver the transistor lane cost about 70 CPU seconds
   a nanosecond at tt. A profile at ff_cold put about 70 % of the time in the MOS model. With the
   new DACs and KLU it cost 32 CPU seconds a nanosecond at tt at the default reltol, and about 55
   at reltol 1e-4 with the machine fully loaded.

Lane stall traced to a NaN, not to the c2c
   The device that ngspice names when the lane stops is not the cause. A copy of the tt lane deck at
   the default reltol with a 10 ps step limit stopped with a time step too small at 11.075 ns, on a
   bench clock edge, naming xc2ceod.xqb. With the c2c moved to the top of `rx_slice` it stopped at
   the same instant and named xsubods.xq6, the HBT then last in the netlist. It also stopped there
   with the sparse solver, with `cshunt` of 1e-18 and with every HBT's self-heating off. KLU had
   found the refactored matrix singular and the HBT temperature limiter had received a NaN, so one
   Newton iteration put a NaN into the solution and no retry recovered. The device that makes it
   was not found. With `trtol=1` the deck ran through, while `trtol=3` stalled at 14.08 ns with the
   4 ps limit. The lane now runs at the default reltol with `trtol=1`. Beside a copy at reltol 1e-4
   on the same load, its tt data phase cost 39.1 against 48.1 CPU s/ns, and the tt and ff_cold
   lanes carried PRBS-7 error-free. The c2c notes above are kept as they were run.

Lane step limit and integration
   A profile of the first 16 ns of the tt lane (`.options acct`, copies of the lane deck of the
   `.ci/run` of commit b91fcb8 run outside the bench) took 4,276 accepted steps, about one every
   3.7 ps against the 4 ps limit, 3.4 Newton iterations a step, and 83 % of its time in device
   evaluation (27.6 ms an iteration on 13,863 equations). The step limit, not the truncation error,
   set the step. Over the first 20 ns an 8 ps limit took 16 % fewer iterations and a 6 ps limit
   12 % fewer, but with 8 ps the whole lane stopped with a time step too small at 12.7 ns at
   ss_cold and 11.0 ns at ff_cold, where ngspice first named the error sampler's degeneration
   resistor's internal node singular. `trtol` of 2 and of 3 stopped at 13.58 ns at tt, and the
   trapezoidal rule saved 6 % of the iterations with the 4 ps limit and stopped at 13.78 ns with
   8 ps. 1 Tohm from every node to ground (`rshunt=1e12`) carried the stopped ss_cold deck past
   its stop, and 1 Gohm the ff_cold deck, while `rshunt` did not cure the stops of the lane and
   the loop deck at the default `trtol`, nor the memory deck's at the default reltol. The lane
   now runs at Gear, `trtol=1`, `rshunt=1e12` and an 8 ps limit. Run outside CI on this tree
   (`signoff sim`, four lanes side by side), all four corners carried PRBS-7 error-free (256 bits each) with eye heights of 485.0,
   571.0, 489.1 and 376.5 mVppd at tt, ss_hot, ss_cold and ff_cold against 484.7, 578.1, 490.1
   and 376.1 in the `.ci/run` of commit b91fcb8 at 4 ps, the widths unchanged but at ss_hot (0.86
   against 0.88 UI), and the same counts of error-path pins. The slice holds about 1,940 MOS
   devices, of which the ten deserialisers and fourteen c2c converters hold about 1,320 and the
   DACs about 410, and 408 HBTs.

Front-end step runs stalling at ss_cold
   Two of the eight step runs at ss_cold took about 14 minutes each with the trapezoidal rule.
   With Gear integration the same run takes 24 s, and h0, h1 and the predicted eye move by less
   than 0.1 mV. The step runs now use a 2 ps step limit, which halves their time. At ss_cold, code
   7, it moves h1 by 2.5 mV, h-1 by 1.6 mV and the predicted eye by 0.7 mV against a 1 ps limit.
   With that limit a run that stopped exactly on the 1 ps grid failed its last step at ss_hot
   (time step too small at the stop time), so the runs stop 1.3 ps past it.

Stacked preamp tails moved every threshold with the previous bit
   To halve the tails' share of the offset, each preamp tail was built as two l=0.5u devices in
   series (w=23u), because a single l=1u device did not track the l=0.5u diode on nbias (its
   current went from 0.98 to 0.63 of the short tail's over the corners). The history deck then
   put every sampler's threshold after a full-swing 1 about 105 mV below its threshold after a
   full-swing 0 at tt and 131 to 134 mV at ss_hot, all six alike, an own post cursor of some
   -18 % of h0. With single tails the same deck reads 5 to 6 mV. The cause was not isolated. The
   tails are single l=0.5u devices again, and the wider trims alone cover the offset spread.

Trim DAC backwards at code 0 after the wider trim
   The trim unit went from 0.89 to 1.79 uA (speculative) and 2.68 uA (error), and every bit kept
   its 0.3 um switch. The 32-unit bit's switch then left its cell out of saturation, its tail at
   0.11 to 0.16 V against 0.47 V for bit 0, so the DAC stepped backwards from code -1 to 0 (13
   codes at ss_hot). In the trim bench's first 20 samples at tt 22 of the 24 samplers that never
   turned on the last ramp sat at a negative code. Wider upper switches cured the reversal, and the
   next note gives the switches that the DACs have now.

Threshold DACs short at their carries
   The DAC transfer deck found 6 to 12 of the 12 DACs non-monotonic at ss_hot and ss_cold, with a
   worst DNL of 1.3 to 2.8 LSB at the error DAC's top carry. Bits 0 to 4 all had 0.3 um switches,
   so their current density ran from 6 to 95 uA/um, and each bit's tail sat one switch Vgs below
   its gate level. The unit cell (w=0.5u, l=1u) changes its current by about 0.04 % a mV of Vds, so
   the crowded bits fell a few % short, and at the 256-unit bit 0.2 % is half an LSB. Equal W/L per
   unit did not equalise the tails (narrow-width and short-channel effects), and long switches for
   the low bits needed a length that varied 1.9 times over the corners and did not settle in a
   slot. Bits 4 and up are now copies of one short switch (m=), the next bit down two of them in
   series, and the lowest bits short switches over slightly narrower cells. The worst DNL is 0.09
   to 0.35 LSB over the corners and every DAC is monotonic (signoff sim blocks on commit 639bb5e).

Clock pairs forward biased
   A latch's clock pair turns on while its data bases still sit at their crossing, so its
   collector is one Vbe below the crossing, and the clock's high level over that is the pair's
   forward Vbc. The clock buffer lifted its bias 0.2 V above its replica emitter, which gave 0.44 V
   at ss_cold and 0.38 V at ff_cold with the real buffer on one phase. The bias now sits at the
   replica emitter: 0.18 and 0.14 V, with the latch tails' Vds down to 0.39 V at ss_cold.

Error samplers' history and the faster limiting stage
   A limiting stage of 1 mA into 300 ohm in the error samplers was tried once, as the way to cut
   their shift with the previous bit. It ran through every deck and kept the DFE bench at 0 errors
   and 67.4 ps of slack at tt, but the history deck read 102.5 mV with and without it at tt (127.5
   and 130 mV at ss_hot), because the stacked tails above were still in. It is not in the slice.
   With single tails the error samplers shift 6.25 mV at tt and 8.75 mV at ss_hot (history deck),
   and the stage has not been tried again.

Logic testbench expected dLev without the trim's residual
   With trim steps of 3 mV the trained error trim leaves up to about 1.5 mV of offset, close to a
   threshold code, and the cold case at ss_hot and ss_cold failed its dLev(1,1) check by 0.19
   codes (158 against 160.19). The expected levels now take the offset that each error sampler's
   trained trim code leaves, and every case passes at the four corners.

DFE loop
--------

Supply ports past the hundredth
   `rx_dfe` has 101 ports. With its supplies last, the ngspice fault on a net named after a
   parameter would have cut vdd off every DAC in the slice, because a net named vdd at port 100 or
   later of an instance reads 0 V even when the net is local to the parent. Ten lines reproduce it.
   The supplies lead the port list of `rx_dfe`.

Loop deck start
   Three starts from `.ic` values failed: with the supply full at time zero the step collapsed in
   a clock buffer's first stage, whose internal nodes start at zero, nbias was pulled to 0.17 V by
   its diode within 0.5 ns, and a whole-deck operating point failed under KLU. The deck powers up
   from zero with a 2 ns supply ramp and a 300 uA reference kick from 1 ns, which brings nbias to
   0.93 V by 10 ns. With the lane's slower start, data sent at 10 ns met unsettled thresholds and
   the loop decided as if both were zero (9 of 20 wrong), which the bench caught. The input
   common mode must ramp with vcc, as in the sampler decks, or the run stops near 0.5 ns.

Loop deck kick held nbias back
   With 300 uA of kick from 1.5 to 6 ns, nbias sat near 0.39 V until about 5 ns at tt, because the
   line driver's pmos gate rose to 2.38 V with vcc and its 5 pF had to be pulled back down. The
   kick is now shaped (1 mA to 0.9 ns, 400 uA to 1.8 ns, then 100 uA). Kicks held longer
   overshoot by 100 to 145 mV and relax in about 3.5 ns. The speculative DAC bias line settles last
   at ss_hot (within 5 % by 11.5 ns, against 8.5 ns at tt), so the compared bits still start at
   12 ns, and the bench fails if nbias or that line moves more than 5 % over them. Data at 8 ns
   left the line 7.1 % low at ss_cold, and at 9 ns 13.2 % low at ss_hot.

Loop deck at a looser tolerance
   At reltol 1e-3 and 3e-4 the loop deck stopped with a time step too small in the held-on bench
   load of the odd error output (`xqsubodm_n`) during the start, just after the HBT model's
   temperature-limiter NaN message (5.8 and 7.7 ns at tt). The cause is not traced. A 20 ps step
   limit instead of 5 ps saved no CPU time. One PRBS-7 period instead of two brought the deck from
   591 to 362 CPU s at tt. As in the lane, `trtol=1` at the default reltol runs through: copies of
   the four loop decks of the `.ci/run` of commit b91fcb8 ran through at every corner, with the
   same decisions, margins within 0.01 mV and loop slack within 0.3 ps, and at tt the deck took
   289 CPU s against 349 at reltol 1e-4 on the same load. The deck now runs so. With a 10 ps limit
   it took more steps (2,410 rejected against 1,563), and with that limit at the default `trtol`
   it stopped at 4.8 ns. The sampler memory deck stopped at 11.1 ns at tt and 16.0 ns at ff_cold
   at the default reltol with `trtol=1`, so it stays at reltol 1e-4.

Sampler memory at its cause (open)
   Cross-coupled dummy npn13G2 junctions on each flip-flop's slave input pair (base on a master
   node, collector on the opposite output, emitter on its base), with every limiting gain stage at
   1 mA into 300 ohm, cut the memory in the `sampler_memory` deck from 2.22, 2.42 and 2.82 mV to
   1.02, 1.02 and 1.42 mV at tt and from 3.4 to 4.0 mV to 0.82 to 1.22 mV at ss_hot (schematic,
   decks run alone, outside CI). A new one-phase deck with a full-swing bit before each test bit
   found the error sampler's threshold after a 0 some 27.7 mV above its threshold after a 1 at tt
   and more than 39.7 mV at ss_hot. The preamp stays linear there; the limiting gain stage and then
   the master recover too late, with the data edge only about 40 ps ahead of the clock edge. The
   faster gain stage brought the shift to 16.7 mV at tt and 25.8 mV at ss_hot. With these samplers
   the `sampler_static` deck stopped with a time step too small at tt (13.7 ns, in the bench load
   pair) and the memory deck at ss_hot, each after the HBT model's NaN message, so that pair of
   changes was not taken.

   The neutralisation alone, with the gain stages at 500 uA, is now in the slice (commit aae010d).
   In the `.ci/run` of that commit the memory deck gave 0.82, 0.82 and 1.22 mV (+, - and error
   sampler) at tt and ss_hot, 0.82, 0.82 and 1.02 mV at ss_cold and 1.02, 1.02 and 1.22 mV at
   ff_cold, so the error sampler is still above the 1 mV target. At the default reltol the memory
   deck stalled at ss_hot, so it keeps reltol 1e-4. Its ramp now starts at 36 ns instead of 40 ns:
   from 34 ns or earlier the switching points moved at ss_hot or ss_cold (bias and DAC lines still
   settling), and from 35 ns the ss_hot run stopped with a time step too small. The four corners
   gave the same figures from 36 ns in about 8 % fewer iterations (runs outside CI).

Logic
-----

Loop levels not settled at training
   The first loop schedule (step 8 on blocks of 8 words, then step 1 on 48 blocks) left dLev(1,1)
   4 to 7 codes from its target when `trained` rose in five of the twelve testbench cases at tt.
   The typical pulse leaves about 139 mV of residual ISI, so under PRBS-7 the (1,1) levels spread
   over some 32 values, and about 8 matching error samples a block gave a noisy sign near the
   target. The schedule now halves the step from 8 to 1 and takes each fine update over 32 words,
   whose 128 error samples a phase cover every bit of the PRBS-7 period, with a dead zone of one
   vote. The testbench also compared the levels with their means, while a sign-sign loop settles on
   the median of its class, and it now takes the median from the pulse. At the ff_cold parameters
   the (1,1) class has a gap between 142 and 153 codes where every threshold leaves half the
   samples above it, so the loop rests anywhere in the gap (open: seven level checks fail there
   when every case is run on that corner's file).

Training that ended on a count
   The loops ran a fixed 38 coarse, 12 gear and 12 fine blocks, which took a level from 64 to at
   most 240 codes, so CODE_RAIL could never fire, and a bring-up with failed checks still gave its
   time. With every threshold unit quartered (the `dac_unit_quarter` fault) the model trained in
   25.47 us with error-free PRBS-7 and dLev at 241 codes against 574 wanted. The coarse step now
   ends once every level has turned (96 blocks at most), the fine stage judges each level and ends
   with UNSETTLED on one that moved the same way at every fine update, a level past the DAC's range
   reaches its rail, and `train` gives no time for a case with a failed check. With the same fault
   the cold case stopped with CODE_RAIL on the even dLev(1,1) in a tt `blocks` run outside CI. In
   the CI run of commit 91b59a0 the faulted `sampler_static` deck stopped with a time step too
   small at every corner instead (open).

Alpha sign not seen by the testbench
   The logic testbench passed all twelve cases with alpha's sign swapped in `code_bank`, because
   at h0 of 300 to 700 mV the data decisions stay right and no case read the DAC pins. The `dfe`
   case runs a pulse with h1 of +60 and -60 mV and checks the speculative codes at the pins.

Icarus and whole-array assignment
   Icarus 13.0 rejects a nonblocking assignment of a whole unpacked array at elaboration. The loop
   trend is a packed array, which Icarus, Verilator and Yosys all take. `before` and `after` are
   SystemVerilog keywords, which Verilator rejects as argument names.

Margin scan read back a stale point
   The start request is registered one cycle before the sequencer starts a point, so a STATUS read
   in that cycle showed the last point's done, and a start refused outside LOCKED left the last
   point's counts in place. STATUS now shows busy while a request is pending, and a request that
   starts no point clears done, aborted and both counts.

Channel
-------

Ladder with a physical loss split
   With the bulk delay taken out of the ladder, skin loss in series and dielectric loss in shunt
   missed the line equations by 0.5 to 1.4 dB and drifted far from 50 ohm. The series and shunt
   branches are now duals, each carrying half of the combined loss, and the fit is within 0.20 dB
   and 1.2 degrees to 10 GHz.

Delay from length over velocity
   A T-line delay of length over velocity left a 6 ps group-delay offset from dispersion. The
   T-line delay is now the line's group delay at 5 GHz less the ladder's.

Launch swing at the channel input
   The transmitter gives 800.0 mVppd into 50 ohm per side, but 805.3 mVppd at the loaded channel
   input, because the channel reads 55.7 ohm at DC (5.7 ohm of trace) and ripples about 50 ohm at
   the connectors.

Benches and runs
----------------

CTLE AC deck cost
   Newton from the initial guess never converges on `ctle_ac`, even on the front end alone, so each
   operating point and AC sweep repeats gmin stepping through both phases' samplers, about 7 CPU s
   each at tt. `noopiter` and one sweep at code 0 for the sampler load took the deck from 89 to 69
   CPU s. Setting `gminsteps=0` made a single operating point take 370 s. The deck now sweeps only
   the two end codes, 0 and 7, which the row and the datasheet read, and leaves the codes between
   to the step decks: 22 CPU s at tt against 59 on the same machine, with the same figures.

Verilator builds in every bench
   Each `blocks` and `lane` run built the logic's testbench, and each lane the model's, about a
   minute of CPU each, some twenty times a CI run and on the lane's path to its transient. Builds
   are now kept under `build/verilator`, one for each hash of the Verilator version, the options
   and the sources' text, behind a lock, so a run builds each testbench once and a patched source
   builds afresh.

Faults at one corner
   A fault reruns its row's bench at every corner of that row. In the `.ci/run` of commit b91fcb8
   the select-swap fault's four `dfe` runs ran one after another and set the faults check's time
   (1,676 s). A wrong select shows at any corner, so the fault is judged on a row at ss_hot alone,
   and `dfe_errors` still holds every corner. In the `.ci/run` of commit 36d08b7 the fault gave 36
   wrong decisions at ss_hot, and the faults check took 294 s.

Clock buffers past Vce under the bench reference kick
   While the lane's bench reference carries 300 uA (3.5 to 8 ns), the input bias drop of every
   clock buffer's first stage triples and its Vce reaches 2.05 V at ss_cold, above the model's
   1.6 V. The lane counts warnings only from its first bit at 12 ns, so these are not counted. A
   divider bias would cure it at 100 uA a buffer in sleep and is not built.

Sampler deck stopped under the quartered-unit fault
   The `sampler_static` deck pushed its 100 uA reference into the bias block from the first
   instant while vcc ramped from zero. As the tails came up, 10 to 12 ns in, some runs stopped with
   a time step too small, each after a NaN from the HBT model's temperature limiter. With the
   quartered-unit fault this happened at every corner in the `.ci/run` of commit 91b59a0, so the
   fault could not be counted. Clocks held at their common mode, a 0.1 ns step limit, self-heating
   off in the bench loads and a start from an operating point in sleep did not cure it. The
   reference now ramps with vcc, and the deck runs through at all four corners on both netlists.

DAC wake checks stopped the bench under a weak DAC copy
   With the quartered unit, the DAC wake deck counted the +alpha and -alpha full-scale thresholds
   as dead (46 mV at tt against its 50 mV bound) and, at ss_hot, saw them still moving 0.23 mV at
   the end. Each stopped `blocks` before the model ran, so the fault never reached the training
   that it should fail. Dead lines and the end drift are now rows (`dac_lines`, `dac_drift`) and the
   bench goes on. A model case that fails a check gives the case's time-out (320 us) as its
   time, which fails its row, because a missing time is an error of the bench and not a fail.

Lane at ss_cold exited in CI only
   In the `.ci/run` of commit 9ddb76b the ss_cold lane exited 1 after its transient had ended. The
   log prints simulated time to six digits, so its last value (4.60607e-08 s) rounded past the
   transient's stop (4.606067e-08 s), and when a poll read it before ngspice exited, the CPU rate
   after the first bit was asked for samples out of time order and raised. Whether a poll caught
   that value was a matter of timing, so the same lane ran through outside CI once and failed in a
   second run. The last sample now takes the later of the two times, and a test prints a time
   rounded past the stop. The simulator's time-outs and stall windows, which were measured on the
   wall clock, now count ngspice's own CPU seconds, with a wall-clock backstop at eight times the
   limit for a child that uses no CPU.

Trim bench lost samples in the simulator
   With its samplers loaded by their next stages, the trim deck lost 6 of 20 samples with a time
   step too small at the default reltol, and the odd error output on the dfe bench's held
   sub-sampling pair, or on a statically clocked latch, stopped samples after a NaN from an HBT's
   self-heating. A reltol change sent while ngspice was paused had no effect. The deck now runs at
   reltol 5e-4 and drives the odd error output into a clocked `subsample` latch, and no sample
   was lost in 20 at tt.

History deck set each test level on the bit before it as well
   The first history deck added each test's level to the full-swing bit before the test bit as
   well, so the previous bit was not full swing. Each level now scales a window on its test bit
   alone, and a test checks the input at every sampling edge.

DAC transfer deck at a 50 ps step
   The DAC transfer deck stopped at 5 ns with a time step too small at a 50 ps step limit. It runs
   at 20 ps. The 256-unit cell rings for some 0.8 ns at ss_cold, so the upper carries get longer
   slots, and from carry 4 up each lower code is read again after the upper one and the two reads
   are averaged, because the two reads of code 127 differed by 0.43 mV at ff_cold.
