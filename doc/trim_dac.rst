Trim DAC
========

The trim DAC sinks a signed current from the first stage's load, so that the buffer's offset moves by about 0.334 mV a code from -31 to +31. The magnitude trim[4:0] is thermometer coded: 31 equal unit sinks are turned on cumulatively, and unit k is on while the magnitude exceeds k. Each step therefore adds exactly one unit, and no code change swaps one group of units for another. trim[5] steers the sum of the units to n1 (positive codes, the output rises) or to the mirror's diode node (negative codes). An unused unit keeps flowing into vdd, so that the reference and every unit stay at their working point whatever the code.

The schematic `xschem/trim_dac.sch` is typed out by `scripts/trim_dac_schematic.tcl`. Change the sizes in the script and run it again:

.. code-block:: sh

   tclsh scripts/trim_dac_schematic.tcl xschem/trim_dac.sch

The script takes exactly one argument, which must end in ``.sch``, and prints its usage otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - trim[5]
     - input
     - sign, high for negative codes
   * - trim[4:0]
     - input
     - magnitude, 0 to 31
   * - trim_mode
     - input
     - high adds the half step
   * - n1
     - inout
     - first stage's output, sunk for positive codes
   * - diode
     - inout
     - first-stage mirror's diode node, sunk for negative codes
   * - nbias
     - input
     - gate voltage of the first-stage tail

Current chain
-------------

The step is 2·(I_unit/I_tail)·n·kT/q, because the input pair is in weak inversion. The step is then set by a ratio of currents, and every device that sets I_unit/I_tail counts towards the step's scale error. The chain runs from nbias as follows:

1. The tail Mt of the first stage (W=20, L=20) and the copy, four devices of exactly Mt's size in series (MC_0 to MC_3), both take their gate from nbias. The reference device of the bias block is common to both and drops out of the ratio.
2. The copy's current enters a PMOS mirror of pfet_01v8 stacks, each six devices of L=20 in series. The input has three stacks of W=8 (MPD0 to MPD2), and the output one stack of W=7.36 (MPO), which sets the step.
3. The mirror output feeds the unit reference, 16 diode-connected unit stacks (MR0 to MR15).
4. Each unit (MU0 to MU30) is a stack of ten nfet_01v8 devices of W=0.5 and L=20 in series (W/L 1/400, 100 um²), with its gate on the reference.

The unit current is near 13.7 nA with a tail of 3.14 uA at tt, a ratio of about 1/230. A stack is named by its prefix and each device by its place from the drain, so MU5_0 is the drain device of unit 5 and MU5_9 its source device. The half-step cell is two unit stacks in series (MH0 above MH1). In trim mode it sinks half a unit from the node opposite to the one that trim[5] selects, and reverses with trim[5], also at code +0.

The tail keeps its gm/Id near 11.9 at tt. With 0.7 V at the input, 1.62 V and -40 C, an operating point of the follower put 0.21 V across the tail at ss and 0.25 V at sf. At ss the copy's drain then sits near 0.19 V, and the copy carries about 4% less against the tail than at tt. The row offset_trimmed, which sweeps that condition after a trim at 27 C, gave at most 0.557 mV over the 30 samples at ss on the extracted core, in the clean-clone CI run of 25 December 2026.

The units switch through minimum nfet_01v8 devices (MS0 to MS30 to the sign switches, MD0 to MD30 to vdd). Each unit's drain then sits at a switch source, which holds it near the same voltage in both states.

Decoding
--------

trim[4:3] selects a row R and trim[2:0] a column C, and unit k = 8·R + C is on when the row is above R, or when the row equals R and the column is above C. Each unit has one AOI21 gate (MGk) and an inverter (MVk), from minimum pfet_01v8 and nfet_01v8 devices. The row and column lines come from the input buffers (MB), one gate each (MX):

.. list-table::
   :header-rows: 1

   * - Line
     - Function
     - Line
     - Function
   * - above0
     - trim[4] or trim[3]
     - over0
     - trim[2], trim[1] or trim[0]
   * - above1
     - trim[4]
     - over1
     - trim[2] or trim[1]
   * - above2, equal3
     - trim[4] and trim[3]
     - over2
     - trim[2], or trim[1] and trim[0]
   * - above3
     - never (vss)
     - over3
     - trim[2]
   * - equal0
     - neither trim[4] nor trim[3]
     - over4
     - trim[2], and trim[1] or trim[0]
   * - equal1
     - trim[3] without trim[4]
     - over5
     - trim[2] and trim[1]
   * - equal2
     - trim[4] without trim[3]
     - over6
     - trim[2], trim[1] and trim[0]

Column 7 is never above its column, so units 7, 15 and 23 follow the row alone, and there is no unit 31.

Start-up
--------

After a supply ramp the trimmed code takes effect only once nunit, the gate line of the unit reference, the units and the half cell, has reached its final value. The mirror's output of about 0.22 uA alone took about 100 us to charge it in the cold, so a start-up path charges it during the ramp:

- A latch is set while pref lies above nunit, which happens only before the mirror conducts. It clears once a copy of the mirror current beats a reference taken from ncopy, and start then falls over several microseconds, because a fast edge steps nbias through the replica's gate.
- While the latch is set, a follower lifts nunit during the ramp to 10 to 140 mV under its final value, and a holder compares nunit with a replica of the unit reference fed from nbias and charges it from vdd.
- The copy's gates hang on nbias through two long low-threshold devices, and their own follower charges them from vdd, so nbias carries none of their charge.

Once the latch has cleared, no device of the path carries current. In ``signoff run signoff/buffer.toml`` on commit 73854dd, the pin came within 1 mV of the input 7.97 us after a 10 us ramp at ss, 6.08 us at fs, 3.72 us at tt, 2.97 us at sf and 0.87 us at ff, against the 10 us limit. The design notes give the attempts that led to it.

At codes away from 0, such as -5, and at the full-scale codes the path is too slow, and the start-up row is not met there. A version of the start-up bench ran the code that the trim rule finds, +31 and -31, each after a 10 us and a 1 ms ramp. The sign-off's start-up bench runs the trimmed code alone, and the full-scale times stand in ``signoff/pending`` (design notes, start-up bench for three codes). For +31 and -31 the band is centred on the pin's own settled value, since such a code moves the pin about 10 mV off the input. The table gives the times after the 10 us ramp on the extraction, from ``signoff sim signoff/buffer.toml startup --corner tt,ss,ff,fs -j 2`` with that version of the bench on the core of commit c6c3332. At sf the 10 us ramps were run from the command's deck with the 1 ms ramps taken out, because each 1 ms ramp takes 15 to 18 minutes there. The pin was within the band by the end of every 1 ms ramp that was run (0 us, all codes at tt, ss, ff and fs, the trimmed code at sf).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code
     - Trimmed code (us)
     - +31 (us)
     - -31 (us)
   * - tt
     - -2
     - 3.15
     - 37.27
     - 37.15
   * - ss
     - -2
     - 7.72
     - 34.73
     - 34.93
   * - ff
     - -2
     - 0.81
     - 35.67
     - 35.77
   * - sf
     - -1
     - 2.41
     - 53.50
     - 53.56
   * - fs
     - -3
     - 7.70
     - 34.73
     - 35.21

The trimmed code's times differ from those of the CI run (7.72 against 9.57 us at ss). That version took steps of at most 100 ns, and at tt the ceiling of 200 ns was shown to raise a bump of 1.1 mV near the band's edge. That cause was not checked at ss. The design notes give the causes of the full-scale times and three attempts to shorten them. The best, the holder's sense pair drawn as one stack with the ramp follower kept, gave 5.1 to 12.8 us at the full-scale codes on the extraction of commit e2a1504, but still missed the row at ss, sf and fs and took the trimmed code at fs to 9.59 us, so none was adopted.

Scale error
-----------

The range must reach 10 mV with 31 steps, and no step may exceed 0.35 mV, for every sample of a 30-sample mismatch run. Every device in the chain moves all steps together. The table gives each device's share of the step's sigma, from the kit's threshold mismatch (sw_mm_vth0 over the square root of the area, with the kit's narrow- and short-channel factors) times the device's gm/Id at tt, 27 C and 1.8 V. A series stack counts as one device of its total area. For stacks, gm/Id is that of the whole stack, from two operating points 1% apart in current, taken at a unit current of 12.8 nA, 6% under the final one.

.. list-table::
   :header-rows: 1
   :widths: 26 26 10 10 8 10

   * - Devices
     - Size
     - Area (um²)
     - Sigma of Vth (mV)
     - gm/Id (1/V)
     - Step sigma
   * - Mt, first-stage tail
     - W=20 L=20
     - 400
     - 0.163
     - 11.9
     - 0.19%
   * - MC_0 to MC_3, tail copy
     - four of Mt's size in series
     - 1600
     - 0.082
     - 11.9
     - 0.10%
   * - MPD0 to MPD2, mirror input
     - three stacks of six W=8 L=20
     - 2880
     - 0.109
     - 5.8
     - 0.06%
   * - MPO, mirror output
     - one stack of six W=7.36 L=20
     - 883
     - 0.197
     - 5.8
     - 0.11%
   * - MR0 to MR15, unit reference
     - 16 unit stacks
     - 1600
     - 0.122
     - 8.0
     - 0.10%
   * - Chain, in all
     -
     - 7363
     -
     -
     - 0.27%
   * - M2a and M2b, first-stage mirror
     - W=56 L=20 each, pfet_01v8_lvt
     - 2240
     - 0.460
     - 10.6
     - 0.24%
   * - Scale, each sign
     -
     -
     -
     -
     - 0.36%
   * - One unit (step error, not scale)
     - ten W=0.5 L=20 in series
     - 100
     - 0.488
     - 8.0
     - 0.39%

A mirror error ε of the first stage moves the positive codes by about -ε/2 and the negative codes by +ε/2, because the pair's current change that balances n1 is divided between both sides. Its share is therefore half the mirror's ratio sigma, on both signs, with opposite signs. The scale sigma of each sign is 0.36%, within the 0.5% that the step's window allows.

The 30-sample run below agrees. Taking each sample's steps over the nominal steps, the mean ratio over the positive codes has a sigma of 0.37% and over the negative codes 0.32%, and a single unit's deviation from its sample's mean has a sigma of 0.42%. The unit is about 7% above its estimate, because the devices of a stack do not weigh equally: the drain device in saturation counts more than the source devices in the linear region.

The first-stage mirror (M2a, M2b, pfet_01v8_lvt of 1120 um² at gm/Id 10.6) scales only the negative codes. It is not part of the DAC, and it alone gives those codes a scale sigma near 0.49%.

Results
-------

Every figure below is from the schematic netlists with estimated wire loads, at 27 C and 1.8 V, and comes from the trim_dac bench, which walks all 63 codes in closed loop. The process corners were run with

.. code-block:: sh

   signoff sim signoff/buffer.toml trim_dac --corner ss,ff --samples 0 -j 1
   signoff sim signoff/buffer.toml trim_dac --corner sf,fs --samples 0 -j 1

and tt with its 30 mismatch samples with

.. code-block:: sh

   signoff sim signoff/buffer.toml trim_dac --corner tt -j 2 --samples 30

The mean step is the span from -31 to +31 over 62.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step (mV)
     - Largest step (mV)
     - Smallest step (mV)
     - Range, positive (mV)
     - Range, negative (mV)
   * - tt
     - 0.3342
     - 0.3416
     - 0.3280
     - 10.49
     - 10.23
   * - ss
     - 0.3344
     - 0.3418
     - 0.3283
     - 10.49
     - 10.24
   * - ff
     - 0.3345
     - 0.3421
     - 0.3281
     - 10.51
     - 10.23
   * - sf
     - 0.3320
     - 0.3392
     - 0.3260
     - 10.41
     - 10.17
   * - fs
     - 0.3366
     - 0.3447
     - 0.3297
     - 10.58
     - 10.28
   * - tt, 30 samples, worst
     -
     - 0.3449 (sample 27)
     - 0.3236
     -
     - 10.18 (sample 30)

The mean step stays within 0.6% below and 0.8% above 0.334 mV over the five corners, and every code raises the offset. The steps are not equal even at nominal. They grow by about 1.6% towards full scale, because the pair's differential current follows the hyperbolic tangent of its input, and the positive steps are about 2.7% larger than the negative ones. The largest step is therefore at +31 and the smallest range is the negative one, and the mirror output's width centres these two in their window.

The rounding row (trim_rounding) adds a known offset at the input and runs the search's rule with the half-step cell on. With ``signoff sim signoff/buffer.toml trim_rounding --corner tt --samples 0`` and the same at the other four corners, residuals of +1.4, -1.4, -2.3, +2.4, +2.6, -2.4 and -2.6 steps returned -1, +1, +2, -2, -3, +2 and +3 at each of the five corners, with 0.28 to 0.43 of a step left at tt, ss and sf.

CPU time
--------

The DAC has 926 devices, and the buffer's netlist 976 in place of 160. Every closed-loop operating point needs gmin stepping, as it did before, and now takes about 2.6 s, so a run of trim_dac takes near 170 s and the 31 runs at tt took 54 minutes of wall time with two cores. A run of trim_rounding at tt took 53 s.

One run of trim_offset at tt without mismatch (``signoff sim signoff/buffer.toml trim_offset --corner tt --samples 0 -j 1``) took 33 s and gave an offset of 0.10 mV after trim, from 0.63 mV before, with code -2. The 150 runs of the row offset_trimmed (five corners, 30 samples) would then take near 83 CPU-minutes, about 41 minutes with two cores and 10 minutes on eight. The follower and step benches at tt (``signoff sim signoff/buffer.toml follower step --corner tt --samples 0 -j 2``) took 613 s of wall time together, and met their rows (follower error 0.67 mV, settling 1.10 us rising and 0.99 us falling). The full offset_trimmed run, the trim_search bench and the other rows' benches were not run with this DAC, so their times are not measured yet.

Layout
------

The DAC is drawn by ``layout/core.tcl`` under the stages of the core. The odd slices lie under the lower channel, followed by the unit array, the even slices and the middle channel. Each of the 14 decoded lines runs in both channels, which are joined at the right end of the slice rows. Under the middle channel the decoder row lies over the tail copy on the left, and the PMOS mirror with its output row stands beside it on the right. The buffers of trim[2], trim[5] and trim_mode form a small block with the sign gate right of the first-stage tail, over the lower channel. To check the drawn core alone, run

.. code-block:: sh

   make layout
   signoff run signoff/core.toml --only drc,lvs,goals

The core is 211.7 um wide and 226.0 um high, 47837 um² against the goal of 40000 um². The unit array (204 um) and the first-stage mirror (206.3 um) set the width, and the margin columns add 5 um. The height is taken as follows, where the least height is that of the same parts stacked in the same order with no space between them.

.. list-table::
   :header-rows: 1

   * - Band
     - Drawn (um)
     - Least (um)
   * - Stages, above the lower channel
     - 77.7
     - 77.7
   * - Lower channel, 18 tracks
     - 14.1
     - 14.1
   * - Odd slices with their gate lines
     - 15.0
     - 12.9
   * - Unit array
     - 57.7
     - 57.7
   * - Even slices with their gate lines
     - 15.1
     - 12.9
   * - Middle channel, 14 tracks
     - 10.9
     - 10.9
   * - Mirror and output row, copy and decoder beside them
     - 35.5
     - 35.5
   * - Core
     - 226.0
     - 221.7

At 211.7 um of width the goal allows 189 um of height. The floor of this floorplan is therefore about 46900 um², and the drawn core lies 2% above it. The devices with their guard rings take 25608 um², of which 19750 um² are in the DAC and 5858 um² in the stages and Cc. The gate lines of the 31 slices and the decoder and the two bus channels bring the DAC to about 28200 um² with no space between its parts. The goal can only be reached if the stages' band and the DAC's stacking give up about 33 um of height together, for example if the DAC mirror and the copy moved into the stages' band, which has no free area of that size.
