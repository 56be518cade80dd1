reach-buffer datasheet
======================

Trimmed unity-gain output buffer for SKY130
-------------------------------------------

reach-buffer is a hard macro that drives the voltage of an on-chip DAC onto a pin loaded with 100 pF. It works from a supply of 1.62 to 1.98 V and from -40 to 85 C. Its offset is trimmed once in production by a 6-bit signed current DAC, and after trim it stays within ±1.5 mV over temperature and supply.

The amplifier has four gain stages and one compensation capacitor. A fully differential fourth stage takes the first stage's output (n1) and the slow second stage's inverted copy of it (n2), and its two outputs drive a push-pull third stage at the pin. Cc, a single cap_mim_m3_1 of about 0.9 pF from the pin to n1, therefore sits inside two Miller loops. The outer loop passes the second stage and sets the DC gain, and the inner loop bypasses it and carries the loop at high frequency. This keeps 55.7 degrees of phase margin with 100 pF at ss, 1.62 V and -40 C over the whole input range (extracted, run A), where a two-stage Miller buffer needs a large capacitor and loses gain and margin.

Block diagram
-------------

.. code-block:: text

                  +-------------+ n1  +----------+ n2  +----------------+ drive   +-------------+
    inp --------->| first stage +--+->|  second  +---->| fourth stage   +-------->| third stage +--+-- out (pin, 100 pF)
    inn <- switch | NMOS pair,  |  |  | PMOS CS  |     | fully diff.,   +-------->| PMOS source,|  |
                  | PMOS mirror |  +------------------>| inputs n1, n2  | drive_b | NMOS sink   |  |
                  +------^------+  ^                   +----------------+         +-------------+  |
                         | trim DAC|                                                               |
                         |         +------------------- Cc (cap_mim_m3_1) <------------------------+

The beta-multiplier bias and the trim switch sit beside the core. In normal operation the switch closes the loop from the pin to inn. In trim mode it ties both inputs to ``in`` and opens the loop, so that the pin integrates the residual offset and the inverter chain to ``decision`` reports its sign to the trim logic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - input
     - DAC voltage, 0.7 to 1.1 V
   * - out
     - output
     - pin, 100 pF
   * - trim[5:0]
     - input
     - trim code, sign and magnitude: trim[5] high for negative codes, trim[4:0] the magnitude (trim5 to trim0 in SPICE)
   * - trim_mode
     - input
     - high opens the loop for the trim search
   * - decision
     - output
     - high when the pin rose during a compare window

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply
     - 1.62
     - 1.98
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - Input voltage
     - 0.7
     - 1.1
     - V
   * - Load capacitance
     - 100
     - 100
     - pF
   * - Source resistance of the DAC
     -
     - 10
     - kohm

With a light load on the pin, such as 1 pF at tt, the follower oscillates.

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 85 C, low R and C), sf (1.62 V, 85 C) and fs (1.62 V, -40 C). Mismatch runs use 30 samples with fixed seeds.

Electrical characteristics
--------------------------

Min, typ and max are taken over the five corners, typ being tt. The loop rows and the power are run with the input at 0.7, 0.9 and 1.1 V, and their min and max are taken over the inputs as well, their typ being tt at its worst input. The source column says whether a figure comes from the extracted core (the core's layout extracted with its capacitance, with the bias block and the trim switch on their schematics), the schematic, the model or the RTL. The runs are named below the table.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 13 10 10 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - DC open-loop gain, 0.7 to 1.1 V input
     - 116.8
     - 121.5
     - 121.9
     - ≥ 85
     - dB
     - extracted
     - A
   * - Unity-gain bandwidth, 100 pF, 0.7 to 1.1 V input
     - 2.57
     - 2.96
     - 3.41
     - ≥ 2
     - MHz
     - extracted
     - A
   * - Phase margin, 0.7 to 1.1 V input
     - 55.7
     - 59.5
     - 61.0
     - ≥ 50
     - deg
     - extracted
     - A
   * - Phase margin, 30 samples at ss, 0.7 to 1.1 V input
     - 54.9
     -
     - 59.8
     - ≥ 50
     - deg
     - extracted
     - A
   * - Settling of a 0.7 to 1.1 V step to 0.1%
     - 0.88
     - 1.04
     - 1.11
     - ≤ 1.5
     - us
     - extracted
     - A
   * - Settling of a 1.1 to 0.7 V step to 0.1%
     - 0.70
     - 0.91
     - 1.02
     - ≤ 1.5
     - us
     - extracted
     - A
   * - Offset before trim, standard deviation at ss
     -
     - 0.76
     -
     - reported
     - mV
     - extracted
     - A
   * - Mean offset before trim, 30 samples at each corner
     - -0.072
     - 0.000
     - 0.061
     - ±0.2 (stretch)
     - mV
     - extracted
     - A
   * - Offset after trim, worst of 150 samples over temperature and supply
     -
     -
     - 0.377
     - ≤ 1.5
     - mV
     - extracted
     - A
   * - Trim range, each sign, 27 C and 1.8 V
     - 10.17
     - 10.23
     - 10.29
     - ≥ 10
     - mV
     - extracted
     - A
   * - Largest trim step, 27 C and 1.8 V
     - 0.339
     - 0.341
     - 0.344
     - ≤ 0.35
     - mV
     - extracted
     - A
   * - Largest trim step, 30 samples at tt
     - 0.339
     -
     - 0.346
     - ≤ 0.35
     - mV
     - extracted
     - A
   * - Trim range, 30 samples at tt
     - 10.15
     -
     - 10.33
     - ≥ 10
     - mV
     - extracted
     - A
   * - Search result against the best code, tt and ss
     - 0
     - 0
     - 0
     - ≤ 1
     - LSB
     - extracted and RTL
     - A
   * - Follower error after power-up, untrimmed, 0.7 to 1.1 V
     - 0.012
     - 0.012
     - 0.191
     - ≤ 3
     - mV
     - extracted
     - A
   * - Start-up after a 10 us or 1 ms supply ramp, to 1 mV, code 0
     - 0.87
     - 3.72
     - 7.97
     - ≤ 10
     - us
     - extracted
     - A
   * - Supply power, tt, worst of 0.7, 0.9 and 1.1 V input
     -
     - 0.992
     -
     - ≤ 1.0
     - mW
     - schematic
     - A
   * - Input noise at 10 kHz, tt
     -
     - 36.9
     -
     - ≤ 40 (stretch)
     - nV/rtHz
     - extracted
     - A
   * - Model against transistors, unity-gain bandwidth, tt
     -
     - 2.99
     -
     - ≤ 10
     - %
     - model and extracted
     - A

Run A is ``signoff run signoff/buffer.toml`` on commit 73854dd, 26 December 2026, whose circuits and layout are those of this release. The bandwidth and the phase margin are lowest at the crossings of the passives, which the corner crossings document lists: 2.04 MHz at ff, 1.62 V and 85 C with high R and C, and 50.3 degrees at ss, 1.62 V and -40 C with low R and C, both with the input at 0.7 V (``signoff run signoff/buffer_rc.toml`` on commit 8649eee, which adds that corner to the same circuit).

The offset before trim has almost no systematic part. The second stage (W=1.3, L=4) runs from a load of the first stage's tail length, so that its gate voltage lies within 15 mV of the first-stage mirror's at every corner and the input pair's drains sit together. The mean over 30 samples lies between -0.072 mV (sf) and +0.061 mV (fs) in run A, within the ±0.2 mV of the stretch row, against +0.69 to +1.31 mV with the earlier second stage (design notes, systematic offset from the drains' imbalance and its attempt 2).

Start-up
--------

The start-up bench of run A ramps the supply in 10 us and in 1 ms at each corner, with the buffer at its trimmed code. The table gives the 10 us ramp, because the pin has settled by the end of the 1 ms ramp. The start-up time counts from the end of the ramp to the pin's last exit from 1 mV, and says nothing about the path. In the waveform of the 10 us ramp at ss, written out from a copy of the start-up deck on commit 15bbc5d (the earlier second stage), the pin stays near 0.8 V until about 2.7 us after the ramp, runs to the 1.62 V supply from about 3.5 to 5.4 us after it, and then settles. A load that must not see the supply on the pin during power-up must be held off for about 10 us after the ramp.

The start-up row is met at code 0, which the nominal corners trim to. It fails at other codes that parts trim to, for example -5 at tt and at ss, and at the full-scale codes. At the full-scale codes (+31 and -31) it is missed, because the trim DAC's mirror settles 20 to 40 us after the bias: a three-code version of the bench gave 34.7 to 53.5 us after the 10 us ramp on the extraction of commit c6c3332 (trim DAC document, start-up). Three attempts on the DAC's start-up path shortened the full-scale times, the best to 5.1 to 12.8 us, but none kept the row at every corner (design notes, full-scale start-up).

Main curves
-----------

The curves are drawn by ``scripts/datasheet_plots.tcl`` from the folders of a sign-off run, which the loop and step benches fill with their curves (``make datasheet-plots`` after ``make test``). Every curve below comes from the folders of run A.

.. figure:: plots/loop_gain.png

   Loop gain and phase of the follower with 100 pF and a 0.9 V input, at the five corners.

.. figure:: plots/step.png

   0.7 to 1.1 V step and back, through 10 kohm, at the five corners.

.. figure:: plots/trim_dac.png

   Closed-loop offset at every trim code, 27 C and 1.8 V, at the five process corners.

.. figure:: plots/offset_trim.png

   Offset before trim (27 C, 1.8 V, 0.9 V input) and the worst offset after trim over -40, 27 and 85 C and 1.62, 1.8 and 1.98 V, for 30 mismatch samples at each corner.

Trim procedure
--------------

The code is trimmed once, at 27 C, 1.8 V and 0.9 V input, by the successive-approximation search ``rtl/trim_search.sv`` on a 100 kHz clock. The search decides the sign at code +0 and then each magnitude bit from the top. Before each decision it drops trim_mode for 20 us, so that the follower returns the pin, n1 and n2 to their working point. It then raises trim_mode for a compare window of 120 us and samples decision at its end. In trim mode half a step of current is added against the sign that the code selects, so that the search returns the rounded code and leaves at most half a step.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Time
   * - Loop closed before a decision
     - 2
     - 20 us
   * - Compare window
     - 12
     - 120 us
   * - Whole search, six decisions
     - 84
     - 840 us

A rising edge of start begins a search, and another during a search starts it again from the sign. At the end, done rises, trim_mode falls and code holds the result until the next start or reset. The code is then written to the buffer's trim inputs, for example from fuses.

``make production`` runs the procedure on the transistors (the extracted core) at tt and ss: the search through the co-simulated logic, the code read from its outputs, trim mode left, and the follower checked at 0.7, 0.9 and 1.1 V. It fails a part whose code lies more than one step from the best of all 63 codes, or whose offset exceeds 1.5 mV.

.. list-table:: Production procedure on the transistors (run C)
   :header-rows: 1

   * - Corner
     - Code found
     - Best code
     - Offset before trim
     - Offset at 0.7 V
     - Offset at 0.9 V
     - Offset at 1.1 V
   * - tt
     - 0
     - 0
     - -0.006 mV
     - -0.014 mV
     - -0.006 mV
     - 0.000 mV
   * - ss
     - 0
     - 0
     - 0.114 mV
     - 0.097 mV
     - 0.114 mV
     - 0.133 mV

Run C is ``make production`` on commit 8649eee, 26 December 2026, on the extracted core with the bias block and the trim switch on their schematics. Both corners took 12.6 minutes on two cores. With the tracking second stage the nominal offset lies well inside half a step, so both corners keep code 0.

``make production-model`` runs the same procedure, with the same logic through d_cosim, on the Verilog-A model with the model's parameters at tt (run B). The trim DAC and the trim switch are modelled around it: the code adds its number of steps to the input, trim mode ties both inputs to in and adds half a step against the code's sign, and decision compares the pin with 0.9 V. The step is the mean step of the trim_dac bench at tt, 0.3341 mV. The offsets are 300 draws of a normal distribution with a seeded generator, centred on the model's offset of -0.006 mV with a standard deviation of 0.75 mV, the extracted core's pre-trim spread over 30 samples at tt in run A. The draws ran from -2.42 to +2.15 mV and gave codes from -6 to +7. Every draw returned its rounded code, none missed the post-trim limit, and the worst residual was 0.167 mV at any of the three inputs, just under half a step. The model has no temperature or supply dependence, so these residuals hold at the trim condition only; the drift over temperature and supply is the offset_trimmed row's. Run B is ``make production-model`` on commit 1774577, 26 December 2026, which runs the model and trim_dac benches at tt and then ``tclsh scripts/production_model.tcl`` on the model card and the trim_dac log.

Model
-----

The Verilog-A model ``model/buffer.va``, which the model document describes, is compiled by OpenVAF and stands in for the bias and the core in ngspice. Its parameters come from block benches on the transistors at the same corner, never from the follower's own loop. At tt and 0.9 V input (run A) its unity-gain frequency is 2.95 MHz against the transistors' 3.04 MHz, an error of 2.99% against the 10% limit, and its phase margin 67.8 degrees against 60.8. The difference in margin comes mostly from the extraction's parasitics, which the block benches on the schematic leaves do not carry, and from the first stage's own lag above its doublet, which the model leaves out.

.. list-table:: Model parameters at tt (run A)
   :header-rows: 1

   * - Parameter
     - Value
     - Block bench
   * - DC gain
     - 122.0 dB
     - first, second, fourth and third stages, A1·A43·(1 + A2)
   * - Dominant pole
     - 5.43 Hz
     - gm1 (40.5 uS) over Cc (0.949 pF) and the DC gain
   * - Mirror pole, zero
     - 346 kHz, 826 kHz
     - first stage
   * - Pole pair, fourth and third stages
     - 18.3 MHz, damping 0.67
     - fourth and third stages (poles at 166 kHz and 24.4 MHz, gain 101) with the Cc divider (0.809)
   * - Slew rate, rising and falling
     - 1.69 V/us, 2.08 V/us
     - 0.7 to 1.1 V step on the extracted core
   * - Input offset
     - -0.006 mV
     - operating point of the extracted core
   * - Output limits
     - within 1 uV of the rails, unloaded
     - output swing of the extracted core
   * - Input capacitance
     - 340 fF
     - first stage

Trim logic
----------

The search's RTL passes its self-checking testbench around an open-loop model of the amplifier (520 searches, none failed, including both sides of every half step and both ends of the range) and the reset test in Icarus with no unknown output, both in run A (RTL). It was taken through the stock OpenROAD flow on sky130hd with a 5% derate at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners. The fast Liberty is characterised at 1.95 V, 30 mV under the 1.98 V maximum supply. The flow (trim search flow document) gives a worst setup slack of 7997 ns (slow), a worst hold slack of 0.105 ns (fast) and no routing or antenna violation (the flow bench of run A).

Layout
------

.. figure:: core_layout.png

   The drawn core: first, second, fourth and third stages, the trim DAC and Cc.

The core is drawn by ``layout/core.tcl`` in Magic from the kit's device generators. It has no DRC error in the kit's KLayout deck and Magic's rules and matches its schematic in LVS (``signoff run signoff/core.toml``). The input pair is common centroid with dummies, the first-stage mirror interdigitated on the pair's axis, and the third stage's source and sink split into groups around their mirror references. The trim DAC's 31 units and its half-step cell form one array with the reference in its centre, dummies at its edges and units switched alternately below and above the reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core area (``signoff run signoff/core.toml`` on the commit of run A)
     - 47837 um² (211.7 x 226.0 um), over the 40000 um² goal
   * - Trim logic, routed (``tclsh scripts/flow.tcl``, 25 December 2026)
     - 61.0 x 61.0 um, 176 cells
