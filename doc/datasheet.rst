Wasatch-Unroll receiver slice
=============================

Wasatch-Unroll receives 10 Gb/s NRZ data from a switch backplane and delivers it as 32-bit words
at 312.5 MHz, with two error bits per word for adaptation. It is built on IHP SG13G2. The data path
is npn13G2 CML on vcc (2.5 V). Bias, DACs, the CMOS deserialisers and the logic run on vdd
(1.2 V), with sg13_hv devices wherever a device meets a vcc node. Both supplies are specified
within 5 % over a junction range of -40 to 125 C.

This datasheet describes the slice as it stands. On the schematic the transistor lane carries
PRBS-7 error-free at tt, ss_hot, ss_cold and ff_cold (256 bits compared at each), with the codes
that the logic found on the real-number model of the same corner, and the lane's words pass the
logic's own capture and PRBS-7 checker. The README's table names the runs. The limits the slice is
held to are those of the specification.

Operation
---------

The input pads carry kit ESD diodes and terminate in rsil, 50 ohm per side, to vterm (about
vcc - 0.5 V). A single emitter-degenerated npn13G2 stage with rppd loads and a switched cap_cmim
array equalises the channel. On the slice's own load (60 fF of wire and the six samplers' inputs,
20 to 27 fF a side) its boost at 5 GHz is 4.0 to 5.1 dB at code 0 and 9.9 to 11.5 dB at code 7 over
the corners (`ctle_ac` deck, schematic, in the `blocks` run that the README names).

The equaliser output feeds two phases, clocked by the two edges of the 5 GHz clock. In each phase
two speculative samplers decide against +alpha and -alpha, and a 2:1 mux picks one with the other
phase's decision, retimed on the other edge. The retimed decision is both the select of the other
phase's mux and the data sent on, so the loop closes within one UI. A third sampler in each phase
compares the input with dLev and gives the error bit. Each sampler is a degenerated preamp with
its threshold and trim currents steered into its loads, a limiting gain stage, and a CML
master-slave flip-flop.

All six preamps are one design on the threshold path: 500 uA a side and 1 kohm of degeneration,
linear within 3 % to 400 mV, so a code is the same input-referred voltage in every sampler. Only
their load resistors differ (390 ohm in the speculative samplers, 253 ohm in the error samplers),
each for a 0.25 V drop with its DAC's standing current. The DACs are offset binary, one lv cell
and switch pair a bit, and each sampler's DAC currents enter its preamp loads through an hv
cascode pair whose gate vcas the bias block makes from vcc, so the DAC outputs sit near 0.6 V.

After the threshold is taken at the preamp's loads, an undegenerated pair at 500 uA into 600 ohm
(gain 5.8, limiting at 300 mV) drives the master latch. Dummy junctions cross-coupled on each slave
input pair cancel the slave collectors' kick into the master at the clock edge. The stage also puts
the master's data input at the ordinary CML level that the clock buffers' replica assumes.

A sampler's memory of earlier bits is measured as its threshold shift: the history deck drives
both phases' samplers through `rx_dfe`, clocked by the slice's own clock buffers, with a full-swing
previous bit of each sign before each test bit, and searches each switching point to 1.25 mV. The
shift is the threshold after a 1 less the threshold after a 0.

.. list-table:: Threshold shift after a full-swing bit, worst of six samplers (history deck, nominal schematic, ``signoff sim blocks`` on commit 639bb5e)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Worst shift (project target 5 mV)
     - 6.25 mV
     - 8.75 mV
     - 1.25 mV
     - 3.75 mV
   * - Own post cursor, error against speculative (target 1 % of h0)
     - 1.29 %
     - 1.22 %
     - 0.20 %
     - 0.84 %
   * - Largest forward Vbc of the 24 clock pairs (target 0.3 V)
     - 0.258 V
     - 0.300 V
     - 0.340 V
     - 0.206 V

The error samplers set the worst shift at tt and ss_hot. The clock bias sits at the clock buffer's
replica emitter, one Vbe below the data crossing, which took the largest forward Vbc at ss_cold
from 0.44 V to 0.18 V in a one-phase deck. The history deck, with both phases and their loads,
reads 0.34 V there, and the cause of the difference is open.

Offsets and trim
~~~~~~~~~~~~~~~~

Before trim the samplers' input offsets spread widely, mostly from the HBTs behind the preamp,
because the kit draws one area factor for each HBT instance whatever its size, and the preamp's
gain below one refers the later stages' mismatch to the input at up to twice its size. In the trim
bench's 20 mismatch samples at tt (``signoff sim trim`` on commit 639bb5e, schematic, clocked at
5 GHz) the offset at trim code 0 had a standard deviation of 13.6 mV in the speculative samplers
(12.0 to 15.7 mV by sampler) and 17.6 mV in the error samplers, read to +-4 mV. The trim range is
therefore 4.6 sigma in the speculative samplers as a whole (3.9 to 5.0 by sampler) and 5.3 sigma
in the error samplers. The logic's search left a residual of 3.0 to 6.0 mV in every sample, read
to 1 mV on the last ramp, with no trim at a rail, against the 8 mV limit.

.. list-table::
   :header-rows: 1

   * - DAC
     - Used for
     - Bits
     - Unit current
     - Step at the sampler input, tt
     - Range
   * - thdac
     - error sampler threshold (dLev)
     - 9
     - 1.79 uA
     - 1.99 mV
     - -256 to +255 codes
   * - thdac7
     - +alpha and -alpha thresholds
     - 7
     - 1.79 uA
     - 1.98 mV
     - -64 to +63 codes
   * - trimdac
     - offset trim of the speculative samplers
     - 6
     - 1.79 uA
     - 2.07 mV
     - -32 to +31 codes
   * - trimdac
     - offset trim of the error samplers
     - 6
     - 2.68 uA
     - 3.02 mV
     - -32 to +31 codes

The steps come from the DAC transfer deck, which steps every carry of the twelve DACs through
`rx_dfe` as the slice wires them. Every DAC is monotonic with a worst DNL of 0.09 to 0.35 LSB over
the corners (``signoff sim blocks`` on commit 639bb5e). Bits 4 and up of each DAC are copies of one
short switch, so every bit's tail sits at the same voltage. Offset binary puts a threshold half a
code above its signed value (2.3 mV in the speculative and 3.2 mV in the error samplers at code 0
of both DACs, at tt), which the trim takes up.

Each phase's stream is demultiplexed 1:2 at 2.5 GHz and again 1:2 at 1.25 GHz in CML, converted to
CMOS and deserialised 1:4, which gives 16 bits a phase at 312.5 MHz. The error bit of each phase is
taken once a word by a flip-flop at 1.25 GHz and one deserialiser slot.

The bias block takes the 100 uA reference into a master device and copies it ten times, through an
hv pmos mirror, into a ten-unit diode that drives nbias. nbias carries the gates of about 780 tail
units (some 18 pF), and the tenfold drive settles it within 1 % in 24 to 30 ns after a wake over
the corners, measured by the bias deck on the whole tail load. The samplers' DAC bias lines and
full-scale thresholds settle later, 32 to 41 ns after the wake (`dac_wake` deck), the error
sampler's threshold last, and the model takes that later time as the slice's wake. Each tail unit
carries 7 to 15 % more than iref because its drain sits higher than the diode's. The c2c converters
wake when nbias lets one tail unit overcome a 25 uA pull-up. Asleep, each converter's followers and
first inverter are cut and its output rests at vss, so it draws under 0.02 uA from vdd at the
locked corners (`cmos_c2c` deck).

vterm's only DC load is the CTLE's base current and the pad diodes' leakage, 5 to 19 uA over the
corners, and it moves by less than 0.4 mV on that load (`bias_dc` deck on the real pads,
termination and CTLE, against an unloaded twin of the bias block).

Equalisation
------------

The CTLE and the one-tap DFE share the channel's 14.3 dB of loss at 5 GHz. The table gives, for
each boost code and corner, the cursors of the pulse response at the CTLE output on the slice's
load and the conditioned eye that they predict with the DFE (h0 less every cursor but h1) and
without it (h1 left as interference). The figures are the `blocks` bench's step runs in the
`.ci/run` of commit b91fcb8 (schematic, noise-free). "Other cursors" is the signed sum of every
cursor but h0 and h1, and the eyes count each cursor by its size.

=======  ====  =======  =======  ==================  =================  ====================
Corner   Code  h0 (mV)  h1 (mV)  Other cursors (mV)  Eye with DFE (mV)  Eye without DFE (mV)
=======  ====  =======  =======  ==================  =================  ====================
tt       0     363      99       221                 142                43
tt       1     391      82       210                 181                99
tt       2     421      66       195                 226                160
tt       3     450      48       183                 267                219
tt       4     480      33       168                 313                280
tt       5     509      17       154                 355                338
tt       6     539      1        139                 400                399
tt       7     567      -14      126                 426                412
ss_hot   0     431      106      247                 185                78
ss_hot   1     470      84       229                 241                157
ss_hot   2     511      63       209                 302                239
ss_hot   3     549      43       190                 360                317
ss_hot   4     589      26       167                 422                395
ss_hot   5     625      5        151                 457                452
ss_hot   6     662      -9       127                 489                480
ss_hot   7     696      -22      106                 515                493
ss_cold  0     358      90       210                 148                58
ss_cold  1     391      71       195                 195                124
ss_cold  2     425      54       178                 247                194
ss_cold  3     459      34       163                 295                261
ss_cold  4     492      17       147                 346                328
ss_cold  5     525      -0       131                 387                387
ss_cold  6     558      -16      113                 417                401
ss_cold  7     588      -30      96                  443                412
ff_cold  0     296      89       190                 106                17
ff_cold  1     314      78       182                 132                54
ff_cold  2     335      66       174                 161                95
ff_cold  3     355      54       166                 189                135
ff_cold  4     376      43       155                 222                179
ff_cold  5     397      30       147                 250                220
ff_cold  6     418      17       137                 281                264
ff_cold  7     439      5        128                 310                305
=======  ====  =======  =======  ==================  =================  ====================

The logic sets the boost to the code of the largest predicted eye with the DFE, which is code 7 at
every corner. There the CTLE alone equalises most of the channel, h1 is -30 to +5 mV, and alpha
trains to -8 to +2 codes, so the eye with and without the DFE differ by twice the size of h1 at
most. The DFE carries the channel at the lower codes: at code 0, h1 is 25 to 30 % of h0 and the eye
without the DFE is under half of the eye with it. The code of the largest eye gives the most
margin on this channel, and a longer channel or a lower code leaves h1 to the DFE.

Because the slice's own code leaves the unrolled loop little to do, the `dfe` bench proves it on
its own. It drives both phases of `rx_dfe`, the level that `rx_slice` uses, through 50 ohm with a
two-tap PRBS-7 pattern of 60 mV main tap and 90 mV post tap, with the speculative thresholds at
+-90 mV from the DAC codes, over one PRBS-7 period. With the thresholds at zero or the selects
swapped, 64 of its 127 decisions would be wrong (margins of -30 and -122 mV against +58 mV), and the
bench fails unless both err on the same bits. The rows `dfe_errors`
and `dfe_loop_slack` hold every decision right and the select in time within the one-UI loop at
every corner.

Clocking
--------

The bench supplies aligned differential clocks of 5, 2.5 and 1.25 GHz and a CMOS clock of
312.5 MHz. Every edge of the slower clocks falls on a rising 5 GHz edge. Each stage therefore
launches its data on the edge opposite to the one that captures it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Captures on
     - Output changes on
   * - even samplers
     - rising 5 GHz
     - rising 5 GHz
   * - odd samplers
     - falling 5 GHz
     - falling 5 GHz
   * - even retimer (data and odd select)
     - falling 5 GHz
     - falling 5 GHz
   * - odd retimer (even select), then relaunch latch
     - rising 5 GHz
     - falling 5 GHz
   * - demux12 at 2.5 GHz
     - both 2.5 GHz edges
     - falling 2.5 GHz
   * - demux12 at 1.25 GHz (inverted clock)
     - both 1.25 GHz edges
     - rising 1.25 GHz
   * - deser4 shift register
     - falling 1.25 GHz
     - falling 1.25 GHz
   * - wordclk enable (samples ck312)
     - falling 1.25 GHz
     - falling 1.25 GHz
   * - deser4 output register (word clock)
     - every fourth rising 1.25 GHz edge
     - every fourth rising 1.25 GHz edge
   * - error bit flip-flop (two subsample latches)
     - rising 1.25 GHz
     - rising 1.25 GHz

The deserialisers' output registers are not clocked by the bench ck312. The `wordclk` block
samples ck312 on the falling shift clock and gives one word-clock pulse every fourth shift-clock
cycle, rising half a shift period after a shift, so the capture stays at least 31 % of the 800 ps
shift period (250 ps) from every shift-register output change at every corner (`cmos_wordclk`
deck, schematic, run by the `checks` bench and held by the row `word_capture_margin`). The bench
ck312 only selects which shift ends a word. dout changes 1.3 to 1.85 ns after each rising ck312
edge over the corners, so you read dout on the next rising ck312 edge, with at least 1.3 ns of
margin on either side. Each deserialiser buffers its data input as it buffers its clock, which
keeps 115 ps of hold at ss_hot.

Bit order
---------

Bit n of a word (n = 0 is the earliest in time) is found as follows. `dout[16p + 4l + s]` carries
bit `8s + 2l + 1 - p`, where p is 0 for the even phase and 1 for the odd phase, l is the 1.25 Gb/s
lane of that phase in time order and s the slot of its deserialiser. The odd bit of each pair comes
first, because the odd stream is relaunched half a UI after the even one. The error bit `err0`
(even phase) belongs to bit 9 of the word and `err1` (odd phase) to bit 10. The same table is
`wasatch/slice.py`, which the lane bench uses without any search over orders.

.. list-table::
   :header-rows: 1

   * - dout
     - Bit n
   * - 0 to 3 (even, lane 0, slots 0 to 3)
     - 1, 9, 17, 25
   * - 4 to 7 (even, lane 1)
     - 3, 11, 19, 27
   * - 8 to 11 (even, lane 2)
     - 5, 13, 21, 29
   * - 12 to 15 (even, lane 3)
     - 7, 15, 23, 31
   * - 16 to 19 (odd, lane 0)
     - 0, 8, 16, 24
   * - 20 to 23 (odd, lane 1)
     - 2, 10, 18, 26
   * - 24 to 27 (odd, lane 2)
     - 4, 12, 20, 28
   * - 28 to 31 (odd, lane 3)
     - 6, 14, 22, 30

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Function
   * - pad_p, pad_n
     - vterm common mode
     - data input from the channel, 50 ohm per side
   * - ck5_p/n, ck2g5_p/n, ck1g25_p/n
     - any common mode, about 600 mVppd
     - bench clocks, terminated once in the slice (50 ohm per side) and AC coupled inside each
       clock buffer
   * - ck312
     - CMOS
     - word select: the word clock takes the first shift after each rising edge
   * - iref
     - about 0.9 V
     - 100 uA reference current into the pin
   * - sleep
     - CMOS
     - high cuts every CML tail and DAC current; vterm stays on
   * - boost[2:0]
     - CMOS
     - CTLE boost code
   * - ev\_/od\_ thp[6:0], thm[6:0]
     - CMOS
     - +alpha and -alpha thresholds, offset binary (the signed code with its top bit inverted)
   * - ev\_/od\_ trp[5:0], trm[5:0], etr[5:0]
     - CMOS
     - sampler trims, offset binary
   * - ev\_/od\_ eth[8:0]
     - CMOS
     - error sampler threshold dLev, offset binary
   * - dout[31:0], err0, err1
     - CMOS
     - word and error bits, read on each rising ck312 edge; they change 1.3 to 1.8 ns after it

Block currents
--------------

Currents are from each block's own deck at tt (schematic). The clock buffers' come from the `cml_clocks` deck of the `blocks` run that the README names.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Current at tt
   * - ctle
     - 1
     - 6.00 mA from vcc
   * - clkbuf_cml at 5 GHz (unit 44)
     - 2
     - 7.57 mA each from vcc, on their slice loads (`cml_clocks` deck)
   * - clkbuf_cml at 2.5 GHz (unit 12)
     - 1
     - 2.92 mA from vcc, on its slice load
   * - clkbuf_cml at 1.25 GHz (unit 24)
     - 1
     - 4.65 mA from vcc, on its slice load
   * - retimer
     - 2
     - 2.38 mA
   * - relaunch
     - 2
     - 1.19 mA
   * - demux12 at 2.5 GHz (unit 6) and 1.25 GHz (unit 3)
     - 2 and 4
     - 3.00 and 1.51 mA
   * - subsample
     - 4
     - 0.60 mA
   * - deser4
     - 10
     - 0.18 mA from vdd
   * - wordclk
     - 1
     - 0.23 mA from vdd
   * - bias
     - 1
     - 4.0 mA from vcc plus iref, 2 mA of it in the nbias line driver

Changes from the reference receiver
-----------------------------------

The technique is the one-tap loop-unrolled DFE with an extra error sampler and dual-loop data-level
and equaliser adaptation on selected bit pairs, from "Adaptive Equalization and Data Recovery in a
Dual-Mode (PAM2/4) Serial Link Transceiver" (slides 6 to 10 and 23 to 27). The slice differs from
that receiver as follows.

* The PAM4 mode is left out. A PAM4 mode that reuses the speculative latches is later work.
* HBT CML latches replace the CMOS sense amplifiers, because npn13G2 latches resolve at 5 GHz with
  300 mV of swing, where CMOS latches of this kit need about 0.55 V.
* Thresholds and offset trims are currents steered into each sampler's preamp loads from CMOS
  DACs, so the common mode does not move with the code.
* The slice has no CDR, no transmit equaliser and no back-channel. The bench places the clock phase
  as a host CDR would.
* Clocking is half rate with separate 2.5 and 1.25 GHz clocks, and every slower stage is launched on
  the edge opposite to its capture edge, because every slower edge is aligned with a rising 5 GHz
  edge.
* A CTLE with a 3-bit boost code is placed ahead of the DFE, as in the CTLE plus DFE case studies of
  "Equalizer part, rev. 2" (translated from the Korean title, slides 32 to 35).

.. include:: logic.rst

.. include:: crossed.rst
