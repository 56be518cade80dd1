Model
=====

The Verilog-A model ``model/buffer.va`` (module ``buffer_amplifier``) stands in for the amplifier, that is the bias block and the core. Its ports are vdd, vss, inp, inn and out, so that it drops into the follower with the same trim switch and 100 pF pin. It is written in continuous time only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly. You build it with::

   make model

which runs OpenVAF and writes ``build/model/buffer.osdi``. A deck loads it with ``pre_osdi build/model/buffer.osdi`` in a ``.control`` section and places it as ``namplifier vdd vss inp inn out NAME`` with a ``.model NAME buffer_amplifier`` card.

Equations
---------

The model takes the input difference plus its offset, v = v(inp) - v(inn) + offset, through four sections in turn:

.. math::

   H(s) = A_0 \cdot \frac{1 + s/\omega_z}{1 + s/\omega_p} \cdot \frac{1}{1 + s/\omega_d} \cdot \frac{\omega_0^2}{s^2 + 2\zeta\omega_0 s + \omega_0^2}

.. math::

   A_0 = A_1 A_{43} (1 + A_2), \qquad \omega_d = \frac{g_{m1}}{C_c A_0}, \qquad \omega_0^2 = (1 + k A_{43})\,\omega_1 \omega_2, \qquad 2\zeta\omega_0 = \omega_1 + \omega_2

The doublet is the first-stage mirror. Half of the input pair's current reaches n1 through the mirror, so the transconductance falls from gm1 to about gm1·ωp/ωz above the mirror's pole. Above the dominant pole the gain is therefore gm1/(s·Cc) times the doublet, and the crossover sits near gm1·ωp/(ωz·Cc), about half of gm1/Cc. The pole pair is the inner Miller loop closed around the fourth and third stages. Cc feeds the pin back to n1 through the divider k = Cc/(Cc + C_n1), and the two poles ω1 and ω2 of the stages from n1 to the pin close to a pair at ω0 with damping ζ. The second stage's pole (near 7.7 kHz in the results at tt below, on an earlier circuit) lies far above the dominant pole (near 23 Hz) and its contribution to the inner loop is small at ω0, so the second stage enters the model through A0 alone.

The large signal acts on the same sections. The dominant pole is an integrator whose rate is limited to slew_rise·tanh(e/slew_rise) when rising and to slew_fall·tanh(e/slew_fall) when falling. tanh has unit slope at zero, so the limit leaves the small signal alone. The integrator and the output are held between v(vss) + headroom_low and v(vdd) - headroom_high by a softplus term with a 1 mV knee. Its slope 0.7 V inside a limit is about e^-700, so the small signal is untouched, and the integrator does not wind up while the loop is open in trim mode.

Parameters
----------

Every parameter comes from a block bench at the corner of the run, never from the follower's own loop. The command bench ``model`` (``scripts/model_bench.tcl``) runs these benches, derives the parameters with the procs in ``scripts/model_figures.tcl`` and prints them.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Parameter
     - Meaning
     - Taken from
   * - gain
     - A0, DC gain
     - A1 from ``first_stage.sp``, A2 from ``second_stage.sp``, A43 from ``fourth_third.sp``
   * - dominant_pole
     - ωd/2π
     - gm1 from ``first_stage.sp``, Cc from ``compensation.sp``, and A0
   * - mirror_pole, mirror_zero
     - ωp/2π and ωz/2π
     - least-squares doublet on the first stage's transconductance, from 1% of droop to its first minimum
   * - pair_frequency, pair_damping
     - ω0/2π and ζ
     - A43 and its -3 dB frequency ω1 from ``fourth_third.sp``, k from ``compensation.sp``, and ω2 as the pole that gives the stages' measured lag where k·A43 falls to 1
   * - slew_rise, slew_fall
     - slew rates
     - 20 to 80% of the 0.7 to 1.1 V step and back, ``slew.sp``
   * - offset
     - input offset
     - v(out) - v(in) of the follower at 0.9 V, ``offset.sp``
   * - headroom_high, headroom_low
     - output limits
     - the open-loop amplifier's output with its inputs 50 mV apart each way, unloaded, ``swing.sp``
   * - input_capacitance
     - each input to vss
     - the first stage's input admittance at 1 MHz, ``first_stage.sp``

Four parameters set the numerics and are not measured: knee (1 mV), clamp_rate (1e9 s⁻¹), out_resistance (1 Ω, so the pin adds no pole below 1 GHz) and state_capacitance (1 nF, the scale of the internal states).

Block benches
-------------

The benches are in ``benches/model``. The small-signal benches share ``follower_dc.inc``, the amplifier built from its schematic leaves as a follower whose feedback runs through 1 TH into 1 F. The loop is then closed at DC and open above a few microhertz, so every block sits at the follower's own operating point, fed through the 10 kΩ source and loaded by the next stages and the 100 pF pin. The drawn core's extraction is flat and has no blocks to drive, so these benches use the schematic leaves (first stage, trim DAC, second, fourth and third stages) and add Cc and the wire loads from the sign-off netlist's core: Cc from its drawn size, each wire capacitance on the leaves' nets, and capacitance to nets that the leaves do not have (unnamed nets of the extraction) to ground. Bias and trim switch come from the sign-off netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Deck
     - Netlist
     - Record
   * - first_stage.sp
     - schematic leaves
     - current from the first stage and trim DAC into n1's loads, with n1 held, over the input difference (gm1, doublet) and over v(n1) (output conductance, A1 = gm1/g1); input admittance
   * - second_stage.sp
     - schematic leaves
     - v(n2)/v(n1), loaded by the fourth stage (A2 and its pole)
   * - fourth_third.sp
     - schematic leaves
     - v(out)/v(n1) with n2 held, into the 100 pF pin and Cc (A43, ω1, ω2)
   * - compensation.sp
     - schematic leaves
     - current into n1 from the driven pin with n1 held (Cc with the wire capacitance between n1 and out), then v(n1)/v(out) with n1 free (k)
   * - slew.sp
     - sign-off netlist
     - follower step, 0.7 to 1.1 V at 0.2 us and back at 1.6 us
   * - offset.sp
     - sign-off netlist
     - follower operating point at 0.9 V
   * - swing.sp
     - sign-off netlist
     - open-loop operating points with the inputs 50 mV apart

The transistors' loop is ``benches/loop.sp`` on the sign-off netlist. The model's loop is the same deck, with the bias removed and the core replaced by the model. Each deck, record and log of a run is kept in the run's folder, with the model card in ``buffer_model.spice``.

Results at tt
-------------

The figures below come from ``signoff sim signoff/buffer.toml model --corner tt --samples 0 -j 1``, on the extracted core at 1.8 V and 27 C. The command took about 2 minutes on one core. They were made when the model was written (commit 37668a1), on an earlier circuit whose Cc measured 1.039 pF and whose fourth stage, third stage, trim DAC and layout have changed since, and were not made again on this release. The datasheet's model section gives the model bench's figures at tt from the sign-off run on commit 73854dd, whose circuit is that of this release.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Model
     - Transistors
   * - Unity-gain frequency
     - 2.666 MHz
     - 2.698 MHz
   * - ugb_error_pct (row model_ugb, at most 10%)
     - 1.18%
     -
   * - Phase margin
     - 66.6 deg
     - 60.2 deg
   * - Loop gain at 0.01 Hz
     - 108.7 dB
     - 108.7 dB

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter or block figure
     - Value at tt
   * - gm1, A1
     - 40.5 uS, 39.7 dB
   * - A2, its pole
     - 64.4, 7.74 kHz
   * - A43, ω1/2π, ω2/2π
     - 43.3, 333 kHz, 52.2 MHz
   * - Cc, k
     - 1.039 pF, 0.789
   * - gain
     - 108.7 dB
   * - dominant_pole
     - 22.8 Hz
   * - mirror_pole, mirror_zero
     - 344 kHz, 821 kHz
   * - pair_frequency, pair_damping
     - 24.7 MHz, 1.06
   * - slew_rise, slew_fall
     - 1.51 V/us, 1.90 V/us
   * - offset
     - 0.674 mV
   * - headroom_high, headroom_low
     - 2.6 uV, 2.3 uV
   * - input_capacitance
     - 339 fF

The product A1·A43·(1 + A2) of the block benches, 108.7 dB, is the loop gain that the transistors' loop bench measures. The model's phase margin is 6.4 degrees above the transistors'. Combined without approximation, the block records of the same run give 2.74 MHz and 63.0 degrees, so about 3 degrees lie between the schematic leaves and the extraction. Most of the rest is the first stage's own lag above its doublet (about 3 degrees at the crossover), which the doublet leaves out, and about 1 degree is the two-pole reading of the inner loop.

With the tt parameters, two runs of the model's loop show what each section carries. With mirror_zero set equal to mirror_pole, which removes the doublet, the model crosses at 5.81 MHz. With the pole pair moved to 1 THz, its phase margin is 79.7 degrees. With the model in place of bias and core, the step of ``slew.sp`` gives 1.50 and 1.87 V/us, against 1.51 and 1.90 V/us on the transistors.
