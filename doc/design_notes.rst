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

Clock buffer first stage near the Vce limit
   With its input bias at vcc - 0.5 V the first stage reached a Vce bound of 1.53 V at ss_cold.
   The input bias moved to vcc - 0.4 V, which gives 1.42 V.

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
   1 mA. The sink resistor went from 2.5 kohm to 1.1 kohm. The shift under 2 mA is still 19 to
   43 mV over the corners, against a target of 20 mV (open).

c2c output swing (open)
   The first converter divided its inputs into the vdd domain and switched only between 0.45 and
   0.89 V. A second converter with npn13G2 followers into a cross-coupled comparator reaches full
   swing, with 157 ps of delay and 48.8 % duty at tt and 245 ps at ss_hot, but its operating point
   does not converge at ss_cold and it leaves its output mid-rail in sleep.

Deserialiser output register (open)
   The shift register's clock-to-q is 230 to 280 ps at the slow corners, so the 312.5 MHz capture
   loses the word when that clock arrives 200 ps early. The slice places the capture edge 400 ps
   after the shift edge.

Samplers
--------

DAC switch headroom
   Stacked sg13_hv switches needed about 1.0 V of gate drive from vdd, which left 0.09 V for the
   current source at ss_cold. Each cell is now switched at its gate by sg13_lv devices and steered
   into the preamp loads through npn13G2v common-base pairs.

Floating DAC buses
   At code 0 or full scale the steering emitter buses were held only by junction leakage, so every
   DC point needed gmin stepping. Small keeper cells hold every cascode on at every code.

Sampler sensitivity (open)
   The first sampler did not resolve 10 mV of overdrive at 5 GHz, with a preamp gain of only 0.5
   and unequal DAC loads on the two preamp outputs. The later cuts copy the retimer's latches,
   raise the preamp gain to 0.75 and balance the loads. Their sensitivity has not been measured.

Sampler operating point (open)
   Three DAC schemes were tried, and in each the operating point of a deck holding the samplers
   needs gmin stepping and fails for some codes. Cells parked through a gate at vref with lv sign
   switches under npn13G2v cascodes failed as soon as any code bit was 1. The present scheme, two
   hv cells a bit under hv switch pairs driven by lv NAND gates, converges at tt for every code
   set tried with trims of 0 or -31, and fails for three of four code sets with trims of +31. The
   cause is not isolated. The suspects are the one-unit trim cells with their narrow switches and
   the internal NAND nodes.

Whole-lane operating point (open)
   The operating point of the whole transistor lane does not converge. With the present samplers
   at tt, dynamic gmin, true gmin and source stepping all fail, after about 10 minutes of CPU.
   With the channel AC coupled on the bench side the CTLE output is exactly balanced at DC, so
   every latch sits near its metastable point. A lane with flip-flop stand-ins for the samplers
   converged once each stand-in was given a 10 mV input offset, which shows that the rest of the
   slice has an operating point. Node sets that start every CML load pair at a logic 0 did not
   help, and neither did rshunt. KLU with initial conditions from a sparse-solver operating point
   stops with a singular matrix at the first time point, so the lane runs on the sparse solver.

Lane run time
   The transistor lane costs about 50 CPU seconds a nanosecond at tt with a 4 ps step limit, so a
   lane of 40 ns takes about 35 minutes on one core.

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
