Design notes
============

Each note is a failure met while the buffer was built, with its cause and its fix.

Regular PMOS loads at 1.62 V
   The fourth stage's diode loads were first pfet_01v8. Their threshold is 1.0 V at tt and 1.14 V at ss and -40 C, so at 1.62 V the fourth stage's outputs sat near 0.5 V and its pair left saturation. The loads, the third stage's source and its copy device are now pfet_01v8_lvt, which needs 7 um per finger.

Second stage railed
   With the second stage's trip point far above the first stage's natural n1, the operating point settled with n2 at vdd and the fourth stage's n2 device in triode. The loop then closed through the fourth stage alone, a second and false working point. The second stage is now a pfet_01v8_lvt whose gate voltage at 0.2 uA lies near the mirror's, and n1 and n2 sit within a few millivolts of each other.

Oscillation near 3 MHz with a clean Bode plot
   The follower oscillated in transient while the loop gain at its feedback input showed 67 degrees of margin. The loop broken there still held the second stage's own loop, which was unstable. The fourth stage's input capacitance does not load n2, because the pair's tail node follows both gates, so the second stage's unity-gain frequency reached the inner loop's crossover. A MOS capacitor on n2 slows it. The inner_loop bench and the transient benches now cover this, because the loop gain alone does not.

Unity-gain frequency half of gm1/Cc
   The mirror's pole lies below the unity-gain frequency, and above it only the direct half of the pair's current reaches n1. Cc was reduced to 1.2 pF, and the mirror was made large enough that its pole sits near a tenth of the unity-gain frequency, where its doublet costs about 7 degrees.

Offset drift at fs and 85 C
   After the second stage's device was shortened to lighten n1, n1 sat 0.26 V below vdd at fs and 85 C and the mirror's output device left saturation. The trimmed offset then moved by 2.3 mV between 27 and 85 C. The mirror now runs at a lower overdrive (W/L 2.8) and the second stage's device has L=8, which keeps the mirror saturated and the drift near 0.2 mV.

Bias start-up at -40 C
   At ss and fs, -40 C and 1.62 V, the beta multiplier stayed near zero current for more than 30 us, because pbias lagged vdd during the ramp and the start-up detector never fired. A 0.8 pF cap_mim_m3_1 from pbias to vdd holds pbias at vdd during the ramp, and the detector device is a low-threshold one.

Model check at ss
   A pfet_01v8 of W=0.42 and L=20, and an nfet_01v8 of the same size, fail the kit's parameter check at ss (negative Pclm), which stops the operating point. The start-up device uses L=8 and the DAC units use W=0.5.

Trim DAC unit diode in one device
   The DAC's unit diode was first one device of 36 fingers. Its threshold differed from the single-finger unit sinks by about 30 mV, which made the step 27% too large. The diode is now 26 separate unit devices, exactly like the sinks.

Trim step moving with process
   The DAC first copied its current from one W=1 L=4 device off nbias, while the first-stage tail (W=5) carries 3.02 to 3.47 uA across process because of the reference's narrow channel. The step then spread by 7% over the corners. The copy is now a stack of four devices of the tail's size, and the step holds within 0.3%.

Start-up bench loaded by the other buffer
   The start-up bench first fed both buffers from one source resistor. The buffer whose supply was still ramping loaded the shared input, so the other output seemed to settle in 400 us. Each buffer now has its own source resistance.

Bench vectors lost after an operating point
   In ngspice's control language every ``op`` makes a new plot, and vectors made with ``let`` in the old one are no longer found. The code sweeps first failed this way. Their state is now kept in shell variables (``set``).

Trim rule left its last trial applied
   When the trim rule was moved into one include shared by three benches, it returned the code but left the sources at the last trial, which is one code off whenever the last bit is rejected. A sample at ss then kept 0.49 mV after trim where 0.15 mV was expected. The include now applies the code it found, and trim_rounding checks a residual of -2.3 steps, whose last trial is rejected, and the half step that may remain.

Unknown check in the reset test
   Icarus 13's ``$isunknown`` returned 1 for a fully known concatenation, so every sample counted as unknown. The reset test uses the reduction ``^{...} === 1'bx`` instead.

xschem left the subcircuit commented out
   The project's xschemrc set ``top_subckt``, which xschem 3.4.7 ignores, so every netlist came out with ``**.subckt``. The variable is ``top_is_subckt``, and the Makefile checks that each netlist has its subcircuit.

Mirror gates shorted to n1 in the layout
   In the first drawing, each mirror row joined its gate contacts to its diode line by a metal3 jumper. In the lower row the diode line lies below the n1 line, so the jumper crossed n1 and LVS found n1 and diode as one net. The gate and diode lines of both rows are now joined by metal4 links, which cross the n1 line without contact.

Mirror rows joined outside their inner lines
   The metal4 links between the two mirror rows were first placed near the left dummies. The lines of the inner strips (2 and 6) end well inside the row, so the upper row's n1 line stayed open. The links now sit between strips 2 and 6, where every line of both rows passes.

Guard rings shared between unlike rows
   A PMOS row placed edge to edge with the mirror shared its guard ring side, but the devices above and below it end at different places. Magic refuses tap contacts that partly overlap between subcells, so the row now sits 0.8 um away, and a drawn n-well fills the gap to avoid the n-well spacing rule.

Sink row lines too close
   The sink devices are 1 um wide, so an out line at the middle of the strips left 0.28 um to the gate line at the contact row. The out line now runs 0.1 um below the middle.

Unity-gain frequency at high R and C
   At ff with high R and C, 85 C and 1.62 V the follower's unity-gain frequency was 1.81 MHz, under the specification's 2 MHz, and tt, ff and sf with high R and C missed by up to 10% at either end of the temperature range. The frequency goes as 1/(R·Cc), and the beta multiplier gives about 20% less current at ff than at ss for the same resistor, so these corners lie below the locked ss corner. Cc could not simply shrink, because low R and C already held the phase margin near 51 degrees at sf and -40 C. Cc is now 22 x 22 um, and the inner loop is faster to pay for it: the third stage carries 30 copies of the side currents, the fourth-stage pair is W=40, and the second stage's device is W=1 L=2, whose gate loads n1 far less than W=7 L=8 did. ff with high R and C at 85 C is kept as a project corner of the sign-off configuration.

Unity-gain frequency and phase margin at the R and C corners
   At the crossings the first cut's unity-gain frequency was 1.81 MHz at ff with high R and C, 85 C and 1.62 V, under the specification's 2 MHz, and tt, ff and sf with high R and C missed by up to 10% at either end of the temperature range. At sf with low R and C, -40 C and 1.62 V the phase margin was 48.1 degrees, under its 50. The unity-gain frequency goes as 1/(R·Cc), and the beta multiplier gives about 20% less current at ff than at ss for the same resistor, so these corners lie below the locked ss corner. The inner loop's crossover follows R but not Cc, so low C costs phase margin. Cc is now 22 x 22 um, which lifts the unity-gain frequency, and the inner loop is faster to pay for it: the third stage carries 30 copies of the side currents, the fourth-stage pair is W=40, and the second stage's device is W=1 L=2, whose gate loads n1 far less than W=7 L=8 did. The two cases are kept as project corners of the sign-off configuration.

Phase margin with the floorplan's wire loads
   The wire loads estimated from the floorplan (90 fF on n1 where 20 fF stood before) took the phase margin at sf from 53.7 to 53.0 degrees, under the 55 degrees that leave room for the drawn core. The same changes as in the previous note bring the worst locked corner to 57.1 degrees (ss) and the worst of 30 mismatch samples at ss to 56.0 degrees.

Start-up slowed by the n2 capacitor
   A MOS capacitor of 30 x 10 um on n2 bought about a degree of phase margin, but stretched the start-up to 7.9 us at ss and 9.6 us at sf with high R and C at -40 C, close to the 10 us limit. After the supply ramp the second stage's 0.2 uA must slew n2 across that capacitor. The capacitor stays at 10 x 10 um, and Cc's size is the trade instead.

Second stage device and the level of n1
   A second-stage device of W=5 L=4 lightened n1 as well, but left n1 only 0.28 V below vdd at fs and 85 C, the case of the note on offset drift at fs and 85 C. W=1 L=2 has a lower threshold that makes up for its smaller W/L, so n1 stays within 25 mV of its old level at tt, ss and fs, with a gate of 2 um2 in place of 56 um2.

Logic lines shorted across gates
   Each gate of the DAC's logic rows first ran its net lines 0.25 um past its outer columns, and the next gate began 1 um further on, so lines at the same height touched. LVS found n1 merged with most gate outputs. Lines now end at the gate's outer column boundaries, and gates sit 1.2 um apart.

Unit array too far from its taps
   The 53 unit rows were first one generated array with a single guard ring, and the middle rows lay 28 um from the nearest p-tap, against the 15 um of the latch-up rule (LU.2). The array is now two blocks that share one ring side, split at the centre of the reference so that both halves see the same edge.

Array dummies on a shared gate
   The dummy rows share their poly with the units, so their gates are on nunit. With source and drain on vss they were not dropped by LVS and stood as one extra device. Their diffusions are now tied to nunit, which makes every terminal one net, and LVS drops them.

Second pin of a switch net left open
   positive and negative each drive two switches in the sign and half-step group. Only the first input pin of each net was routed, and LVS found a gate alone on its net. Every pin of a net now gets its own drop to the channel.

Second-stage gate on the vdd line
   The second-stage device became 1 um wide, so its gate contact row lies 0.4 um from the row's vdd line, and the two metal3 pads merged, which shorted n1 to vdd. The device is now turned so that its vdd strip faces the rest of the row, and the vdd line starts at that strip.

DAC mirror over the channel
   The PMOS mirror of the DAC's reference was placed from the height of the tail copy beside it. The mirror is taller, so its vdd line crossed the decoder channel. Both are now placed from the taller of the two.

Via3 narrower than the rule
   Via3 cuts came out 0.315 um wide where a via's centre fell between grid points, because each edge was rounded alone. Via centres are now put on the 5 nm grid first.

Core follower row too slow on the extraction
   The core's follower row first ramped the supply over 10 us and ran a 60 us transient, as the buffer's follower bench does. On the extracted core with the thermometer DAC one corner ran for more than six minutes, against the CI budget. The row now takes the operating point, which gave 0.674 mV at tt against 0.666 mV from the transient of the core without its DAC.

Tail current of the longer tail device
   When the first-stage tail was made W=25 and L=20, keeping the old W/L of 1.25 for its gm/Id, it carried 3.93 uA instead of 3.2 uA, because the bias block's W=1 L=4 reference carries less current per square than a wide and long device. The tail is now W=20 and L=20, which gives 3.14 uA at tt and gm/Id near 11.9.

Thermometer steps not equal at nominal
   With 31 equal units the steps at tt still ran from 0.330 to 0.343 mV. They grow by about 1.6% towards full scale, because the pair's differential current follows the hyperbolic tangent of its input, and the positive steps are about 2.7% larger than the negative ones, because the negative codes pass the first-stage mirror. Centring the mean step on 0.334 mV left the largest step, at +31, too close to 0.35 mV. The mirror output of the DAC (W=7.36) now centres the largest step and the negative range in their window instead.

Schematic test left a file at the root
   The test of the generated DAC schematic wrote its fresh copy as trim_dac.sch in tcltest's temporary directory, which is the working directory, and never removed it. The test now names its copy trim_dac_fresh.sch and deletes it, and the generator refuses a flag or a name without .sch.

Operating points of the larger DAC
   With the thermometer DAC the buffer netlist has 976 transistors and capacitors in place of 160. Every operating point of the closed-loop buffer still needs dynamic gmin stepping, near 1000 Newton iterations, so one takes about 2.6 s instead of 0.25 s, and a run of the trim_dac bench takes near 170 s. Direct Newton also failed with itl1 raised to 400, with KLU, with rshunt, and from the neighbouring code in a DC sweep. Source stepping alone converged in about half the time but found an offset 2 uV away, so it is not used. With 20 source steps on the whole buffer it found an offset of +0.90 mV where gmin stepping gives -9.60 mV, another operating point, so the homotopy path matters here and no convergence option is set. The DAC alone, with n1 and the diode node behind 100 Mohm, converges in about 70 iterations a point, so the cost comes from the DAC inside the closed loop. Not fixed, and listed as cpu_budget in ``signoff/pending``.

   The trim_dac bench now walks the codes in one DC sweep of a code level, which B-sources decode into the six trim inputs. Each point still falls back to gmin stepping, but from the previous code's solution, and a run at tt on the extraction took 6.3 minutes against about 8.5, with the same 63 offsets to the printed digit.

Crossings of the passives missed on the extraction
   The sizes chosen for margin met every row at ff_rc_high_hot and sf_rc_low_cold on the schematic with the estimated wire loads (2.09 MHz and 51.3 degrees). On the extracted core the loop bench gave 1.87 MHz and 49.5 degrees there, while every locked corner kept at least 2.35 MHz and 56.3 degrees. The two corners were moved from ``signoff/buffer.toml`` into ``signoff/buffer_rc.toml``, so that their misses can be listed without hiding the locked rows, and both stood in ``signoff/pending``. Attempt 2 below mends them.

Crossings, attempt 2: smaller Cc, 32 copies and a shorter fourth-stage pair
   The unity-gain frequency at high R and C asks for a smaller Cc, and the margin at sf with low R and C then asks for a faster inner loop. Each change was first run on the schematic with the estimated wire loads, in a copy of the loop bench that instantiates core_estimated, which now gives 1.97 MHz at ff_rc_high_hot and 50.95 degrees at sf_rc_low_cold with the thermometer DAC. Cc of 21 x 21 um alone gave 2.14 MHz there and 48.90 degrees. The third stage now carries 32 copies of the side currents in place of 30, which gave 1.2 degrees at sf_rc_low_cold, and the fourth-stage pair is L=0.26 in place of 0.5, which gave 1.7 degrees at L=0.25 and no change in frequency. A fourth-stage tail of W=44 gave 1.5 degrees but would have taken the supply power over its limit, and a pair of W=20 or W=60 changed nothing. L=0.26 is the shortest gate that the kit's generator still contacts on every finger. Below it the contacts alternate between the rows.

   The sink row grew by two fingers. At first the nbias link beyond its right end came within 0.3 um of another metal4 line and the second-stage load's gate lost nbias, so the row now starts 0.42 um from the margin in place of 2 um and its out and sink_gate links moved by two strips. The square via pads on the short gates ended 0.12 um from the strips' metal1 (met1.2), and the generator's pads on the unused gate row were under the minimum area (met1.6), so those gates take pads cut to the via's height and a metal1 bar joins the unused row. The core's DRC and LVS are clean.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - Attempt 2
      * - Unity-gain frequency, extracted
        - ff_rc_high_hot
        - 1.87 MHz
        - 2.03 MHz
      * - Unity-gain frequency, extracted
        - sf_rc_high_hot
        - 1.93 MHz
        - 2.09 MHz
      * - Phase margin, extracted
        - sf_rc_low_cold
        - 49.5 deg
        - 50.4 deg
      * - Unity-gain frequency, schematic
        - ff_rc_high_hot
        - 1.97 MHz
        - 2.14 MHz
      * - Phase margin, schematic
        - sf_rc_low_cold
        - 50.95 deg
        - 51.86 deg
      * - Lowest unity-gain frequency, extracted
        - sf
        - 2.35 MHz
        - 2.55 MHz
      * - Lowest phase margin, extracted
        - ss
        - 56.3 deg
        - 57.2 deg
      * - Rising and falling step, extracted
        - ff_rc_high_hot
        - 1.45 and 1.32 us
        - 1.42 and 1.27 us
      * - Supply power, schematic
        - tt
        - 0.929 mW
        - 0.985 mW
      * - Noise, extracted
        - tt
        - 37 nV/rtHz
        - 37.0 nV/rtHz

   The inner loop kept at least 10.3 MHz and 65.4 degrees over the locked corners and the three crossings, and the steps at the locked corners took at most 1.12 us. Both rows are met, with 0.03 MHz and 0.4 degrees to spare on the extraction, and ``signoff run signoff/buffer_rc.toml`` passes, so they are off the pending list. The start-up row gave 9.20 us at ss and 7.65 us at fs on the extraction (9.23 and 7.69 us before). These figures are from the layout before the DAC's part was compacted (core area, attempt 3). With both in the core, the loop bench gave 2.03 MHz at ff_rc_high_hot, 2.10 MHz at sf_rc_high_hot and 51.0 degrees at sf_rc_low_cold, because the shorter wires took about 50 fF off n1.

Crossings, attempt 3: capacitor on the mirror's diode node (not adopted)
   The first-stage mirror's pole lies below the unity-gain frequency, and its doublet costs phase (note "Unity-gain frequency half of gm1/Cc"). The pole follows R but not C, while the unity-gain frequency follows both, so the doublet costs most with low C. An NMOS capacitor from the diode node to vss lowers the pole. On the schematic with the estimated wire loads and the sizes of attempt 2, a device of W=20 L=20 (about 3.4 pF) gave 2.21 MHz at ff_rc_high_hot, 2.31 MHz at sf_rc_high_hot and 54.4 degrees at sf_rc_low_cold, against 2.14 MHz, 2.24 MHz and 51.9 degrees without it. The doublet then settles slowly, and the rising step at ff_rc_high_hot took 1.85 us against the 1.5 us limit (1.38 us without it). W=10 L=10 still took 1.503 us, with 52.8 degrees. The capacitor was not drawn.

   A third stage and fourth-stage loads of L=0.35 in place of 0.5 were also run on the schematic. They gave 1.2 degrees more at sf_rc_low_cold and 3% less unity-gain frequency, but the output devices' shorter channels raised the supply power at tt to 1.19 mW (1.11 mW with W scaled to keep W/L), so they were not adopted either.

Power-up benches stalled on the extraction
   In the first clean-clone CI run on the extracted core, the follower and start-up benches ran into their 30-minute limit at tt and ff, while ss and fs took 5 to 10 minutes. The extraction leaves many nodes of a few attofarads, most of them inside the DAC's stacks. While the supply ramps through the range where every device is off, ngspice took 1523 steps of about 1 ns, with near 27 Newton iterations each, for the first 1.5 us of one buffer at tt, against 84 steps on the schematic. Without the capacitors under 0.1 fF it took 96 steps. Both power-up benches now set cshunt to 1 fF, which puts that capacitor from every node to ground. Both then finished at every corner in the sign-off command's runs, the start-up bench within about 11 minutes. The follower's errors moved by less than 1 uV at ss, sf and fs, and the start-up time by less than 0.1 us at ss and fs, where the benches had also run without it. With 10 fF the start-up ramps at ff and sf still ran for more than 27 minutes, and 100 fF moved the start-up time by up to 2.4 us (at fs), so 1 fF is kept. Note that the command's runs set ngbehavior=hsa in their init file. ngspice run without it gave other step counts, and it stalled with 1 fF at tt, so such trials must be run with the command's init file or with ``signoff sim``.

DAC reference slow after a supply ramp
   On the extracted core the start-up row gave 90.1 us at fs and 13.5 us at ss, -40 C and 1.62 V, against 10 us, and the schematic gives 82 us at fs. In a transient of the schematic at fs the bias settled about 8 us after the 10 us ramp and the pin was within 1.5 mV of the input by 20 us, but the thermometer DAC lagged. Its copy current first pulls the PMOS mirror's gate line, the gates of four L=20 stacks, down from vdd, which took until about 40 us. The mirror output of about 0.22 uA then charges nunit, the gates of the 16 reference stacks, the 31 units and the half cell, which was still rising at 150 us. Until then the trimmed code of -2 or -3 steps is missing and the pin stays more than 1 mV from the input. The first cut, with its binary DAC, met the row with 4.6 us at ss. The mend needs a charge path for both gate lines during start-up that leaves no current in the DAC once it has settled, and the attempts below add one.

Start-up, attempt 1: holder and isolated copy line (not adopted alone)
   Schematic runs of the fast ramp found two more causes. The copy's gates, about 13 pF on nbias, delayed the bias of every stage by about 5 us at ss, so that with nunit and pref held at their final values from the ramp on the row still gave 10.2 us there. And a unit stack, ten L=20 devices in series, carries its current only about 6 us after nunit has risen in the cold, because the rise lifts its inner nodes, which then discharge through the stack from its source. The copy's gates now hang on nbias through two long low-threshold devices, and a follower charges them from vdd to about 20 mV under nbias, so that nbias supplies neither their charge nor any current into it. A latch is set while pref lies above nunit, which happens only before the mirror conducts. While it is set, a holder compares nunit with a replica of the unit reference fed from nbias and charges nunit from vdd until a unit carries about 1.7 times its final current, which forms the long channels sooner. The latch clears once a copy of the mirror current beats a reference taken from ncopy, and start falls over several microseconds, because a fast edge put a 6 mV step on nbias through the replica's gate. Once cleared, no device of the path carries current, and at the five corners the operating point moved nunit by at most 15 uV and the offset by less than 1 uV. On the extracted core the start-up row gave 9.40 us at fs (from 90.1), 10.69 us at ss (from 13.5), 4.33 us at tt and 0.86 us at ff. At sf the run did not finish within the command's 30 minutes. At ss the untrimmed offset of 0.88 mV lies close to the band, and the pin hovered between 0.9 and 1.06 mV until the units conducted, about 12 us after the ramp. The core's DRC and LVS are clean, and the block left of the pair adds two margin columns (pref and ncopy), 525 um2 in all. It was not adopted as it stood, because the sf run, and with it the rows that ramp the supply at sf, would run into the command's time limit; attempt 2 keeps its parts.

Start-up, attempt 2: nunit lifted during the ramp
   The units' channels form only after nunit has risen, and in the cold that took about 6 us after the holder had placed nunit, because the holder waits for nbias, which comes up 2 to 4 us after the ramp at ss. Holding nunit at 0.70 V with a source from the start of the ramp, on the extracted core at ss, brought the units' current about 4 us earlier. A second follower now lifts nunit during the ramp while the latch is set. It follows two diodes in series, the lower one four devices of W=1 in parallel, fed from vdd through a long low-threshold PMOS that ready cuts when the latch clears. On the schematic nunit then lies 130 mV (ss), 100 mV (fs), 60 mV (tt), 10 mV (ff) and 140 mV (sf) under its final value at the end of the ramp, and 130 mV on the extracted core at ss. The holder's capacitor is a quarter of its first size, which let the holder follow nbias about 0.5 us sooner, and its follower is drawn as two fingers of W=4 in place of four of W=2. The first attempt's run at sf, with both ramps in one deck, had not finished after 33 minutes outside the command either, while this version's took 6 minutes. On the extracted core the start-up row gave 7.69 us at fs, 9.23 us at ss, 3.34 us at tt, 0.85 us at ff and 2.56 us at sf.

Production deck lost its search to a measure
   The first run of the production procedure measured the offset as ``find v(out,in)``, which ngspice's measure does not accept, so both corners failed after the nine-minute search. The deck now measures the pin and the input apiece and the script subtracts them.

Faults checked alone repeat the whole specification
   ``signoff run signoff/buffer.toml --only faults`` first runs every row of the specification on a clean copy, on one core, to know what passes, which would take hours here. In a whole run the spec check's results serve, and the three faults took 453 s and 460 s in the CI runs on bc954db and a17abbb. Check a new fault in a patched copy with ``signoff sim`` on its row, as was done for the Cc and half-step faults.

Core area, attempt 1: decoder outputs lifted into the middle channel
   The drawn core was 57158 um2 (217.7 by 262.6 um) against the goal of 40000 um2, and the DAC took 186 um of its height. The decoder row sent its 14 outputs down into its own channel and back up the right edge into the middle channel, so its channel held 26 tracks. Each output now rises from its gate straight into the middle channel, crossing it in metal2, which the even slices' metal4 drops leave free. The decoder channel keeps only its own 12 nets. The margin columns moved to a pitch of 0.8 um, and the copy and mirror 1.8 um to the left, inside the first-stage mirror's width. The core came to 53986 um2 (214.1 by 252.2 um), with DRC and LVS clean.

Core area, attempt 2: decoder row beside the mirror
   The DAC mirror and its output row (36 um high, 123 um wide) sat under the decoder and its channel, beside a copy only 21.6 um high. The decoder row now holds the buffers of trim[4:3] and trim[1:0] and the ten row and column gates, 80 um wide, and lies over the copy, while the mirror rises beside it towards the middle channel. The buffers of trim[2], trim[5] and trim_mode and the sign gate form a block right of the first-stage tail, over the lower channel, which it reaches in metal2 (bit2, active, diode and a new gh track). The mirror's nunit and vdd lines leave between its input rows, because the decoder takes the height of the output row on the left. The core came to 49521 um2 (213.3 by 232.2 um), with DRC and LVS clean.

Core area, attempt 3: copy and mirror under the channels (kept)
   The copy's and the mirror's lines to the margin columns left near their tops, so the channels above had to clear them. They now leave in the lower half of the copy, and the mirror's vdd tie sits on its lower ring, so the decoder channel runs over the copy's top and the middle channel over the output's top ring. The sign gate's n1 joins the first stage's n1 link under the pair in metal3, which removed a lower-channel track and the n1 margin column, and the nbias margin column, which held only the end of its track, went too. The core came to 47837 um2 (211.7 by 226.0 um), with DRC and LVS clean and the planted Cc fault still failing LVS. Magic's extraction (``signoff extract signoff/core.toml core``) gave 157 fF of wiring on n1 against 206 fF before attempt 1, and 269 fF on the diode node against 338 fF. The goal stays out of reach with the stages' band as drawn, as the pending list states.

Fault patches lost to the layout changes
   After the crossings' attempt 2 and the area attempts were merged, two planted faults no longer applied. The Cc patch carried ``cc_size 22`` and ``sink_nf 30`` as its context, and the half-step patch the sign gate's columns at their old place in the decoder row, which the area work moved into the sign block. The faults check would have failed on the patch step rather than on the rows they aim at. Both patches were made again from the merged ``layout/core.tcl``, and each was run with ``signoff sim`` in a patched copy before CI: the Cc typed as 15 um in place of 21 um gave 43.9 degrees at ss, and the reversed half step 14 rounding errors at tt. Run ``git apply --check`` on every patch in ``tests/faults`` after a change to the files they touch.

Pin at the supply during the cold start-up
   The start-up row measures only the time to the last exit from 1 mV. The waveform of the 10 us ramp at ss, written out from a copy of the CI run's start-up deck on commit 15bbc5d with a ``wrdata`` line added, shows the pin near 0.8 V until about 2.7 us after the ramp, at the 1.62 V supply from about 3.5 to 5.4 us after it, and settled 9.57 us after it. The excursion most likely comes from the loop closing while n1 and n2 are still away from their working points once the bias arrives; this was not run further. Not fixed. The datasheet states it, and no row of the specification covers the path.

Closed-loop operating points fell back to gmin stepping
   Every operating point of the closed-loop buffer needed dynamic gmin stepping, about 830 Newton iterations and 5 s of analysis on the extraction at tt, and the 63-code sweep of trim_dac took 325 s. On the schematic without the trim DAC, direct Newton from the initial junction guess still failed after 3000 iterations, so it cycles rather than converges slowly. Held one at a time by nodesets, two nets decide it: with n2 and the pin (out) placed the loop converged in 24 iterations, and with either one left free it fell back. With n2 held by a source, the pin alone sufficed when placed at 0.9 V, and not at 0.5 or 1.2 V. Both nets sit behind stages of very high gain whose transfer saturates within a few tens of millivolts. The pin drives the input pair in weak inversion through the feedback input, and n2 is the output of the 0.2 uA second stage, which places n1 to within a millivolt. A Newton step taken from outside these narrow ranges follows a near-zero slope and lands on the far side, so the iterates swing between the rails. Gmin stepping loads every node, lowers those gains, and passes the difficult region where gmin is near 1e-6 to 1e-7 S, comparable to the stages' currents. This is a numerical property of the loop, not a node that the circuit holds weakly: the loop holds every one of these nets firmly in silicon, and the loop and step benches show it stable.

   The kit's HSPICE-compatible mode adds the rest. In that mode ngspice solves each point of a DC sweep as a new operating point from the initial junction guess, where its default mode starts Newton from the previous point. A 37-point supply sweep of the schematic's closed loop needed gmin stepping at every point, 16263 iterations in all, with the mode set, and only at its first point, 666 iterations, without it. An operating point after an alter starts from the initial guess in both modes.

   The fix is in the benches. trim_dac, trim_offset, trim_rounding and the search bench's code sweep first solve one operating point with gmin stepping, then run their later points from a nodeset of the loop's nets (out, inn, nbias, pbias, the bias's vn, the mirror's diode node, drive, drive_b, n1 and n2) and the DAC's reference (nunit, pref and ncopy) taken from it. Without the DAC's reference, sample 7 of the mismatch run at tt fell back at every code, because Newton placed the DAC's start-up path elsewhere from the initial guess, while the other samples converged. In trim mode the open loop's outputs sit at a rail, and the loop's nodeset made about half of the decisions fall back, so the searches run separately with only the bias, the diode node and the DAC's reference held. On the extraction at tt the 63 codes then converged directly, 2584 iterations in all, and the bench took 40 s in place of 325 s. A seeded point takes 40 to 90 iterations, 0.3 to 0.5 s of CPU. With the default reltol of 1e-3 the seeded offsets differed from the gmin-stepped ones by up to 64 uV at codes -31 and +31, because Newton stops as soon as the mirror's diode node moves by less than 1.2 mV. The seeded benches therefore set reltol to 1e-6, vntol to 1 nV and abstol to 1 fA, and their offsets then agree with the gmin-stepped ones within 0.2 uV at every code, which is their resolution. The gmin-stepped points did not move when those tolerances were tightened. The nine conditions of trim_offset still fall back at two to four points, mostly at 1.62 V, because they start from the trim condition's solution. Seeding each temperature's other supplies from its own 1.8 V point, in four runs in place of one, still fell back at 1.62 V and took 44 s at tt against 38 s, so it was not kept. The benches have since changed again (operating-point benches in one run, below).

Trim decisions settled only by the transient fallback
   In the first whole sign-off run with seeded operating points, on commit 12ec5aa with the tracking second stage described below, sample 23 of the mismatch run at fs stopped its trim_offset bench, because four decisions of its search converged neither by gmin stepping nor by source stepping, only by ngspice's transient fallback, and the bench failed on that. The same search without the nodeset needed the fallback at the same decisions and returned code -11, against -10 with it. The sample's offset before trim was -0.61 mV, so neither code is right, and the cause lay in that second stage (see its note). The searches of trim_offset and trim_rounding now take a decision settled by the transient fallback, as the sign-off command takes such a point in a deck bench, and print a note with their count, while the seed, the code sweep and every closed-loop point still fail on it. A search whose note counts such decisions must be read with care, because that case shows that they can be wrong. Attempt 2 on the systematic offset showed that they were wrong, and the searches now read each decision with a servo and fail on the transient fallback like every other run (operating-point benches in one run, below).

Seeded benches on a faulted extraction and on another netlist
   In the first whole sign-off run with seeded operating points (commit 12ec5aa), the planted fault half_step_reversed was not caught, because every trim_rounding run under it stopped: an extraction under a layout fault keeps only the top cell's labels, so n1, n2, the diode node and the DAC's nets have no names there and the seed could not print them. In the same run both trim_search runs stopped, because the search bench's code sweep did not read the netlist first and asked for the DAC's nets by their schematic names. The seeds now read the sign-off netlist in every bench that uses them and hold only the nets that it names, so a faulted extraction runs with the pin, the feedback input and the bias held and falls back to gmin stepping at most points. In the CI run on commit 0df16ba the fault was caught with 7 rounding errors at every corner, each faulted run taking about 2.5 minutes.

   With the benches in one run (below), every point of trim_rounding under that fault needed gmin stepping, and in a whole sign-off run started on commit a22c5a2 the fault took 10 minutes of the faults' 616 s. The extraction names a net under a failed LVS only where the layout carries a label, and the core labelled only its ports. The layout now labels n1, n2, drive, drive_b and the diode node on their channel tracks and the DAC's nunit, pref and ncopy on their margin columns, as xdac_nunit, xdac_pref and xdac_ncopy, the names that a matched extraction gives them. DRC and LVS stay clean and every fault patch applies. Under the fault the seeds hold every net again, and trim_rounding at tt took 48 s (``signoff sim`` in a patched copy on commit 8217c29) and still counted 7 rounding errors.

Netlist scan stalled on the extraction
   The seeded benches read the sign-off netlist to learn which of the loop's nets it names. The first version found the core's block with one regular expression that mixed a greedy and a lazy quantifier, which Tcl's engine takes far too slowly on the 300 kB extraction, so the first clean-clone CI run held every trim_offset run at full CPU in Tcl for minutes and was stopped. The block is now found with two string searches, and reading the labels takes about 0.2 s.

Source-stepped operating point with the DAC's start-up latch set
   An earlier note records an operating point found by source stepping with an offset of +0.90 mV where gmin stepping gave -9.60 mV. On the schematic at tt and code -30 the same kind of run gave -13.98 mV against -9.22 mV. Source stepping had failed, and ngspice's transient fallback returned a state with the DAC's start-up latch still set (start at 1.799 V, ready at 0.54 V) and the holder driving nunit to 0.834 V against 0.780 V. A transient started from that state, with every one of its 720 nets given as an initial condition, cleared the latch within 20 us and settled nunit at 0.7799 V and the pin at 0.890778 V, the gmin-stepped solution. It is therefore the start-up path caught part way, not a second state that the buffer can hold. No bench uses source stepping or the transient fallback, and the seeded benches fail when an operating point converges only by the latter.

Bench run times
   The whole sign-off run must stay within 200 CPU-minutes, faults included, and took more than an hour on 8 cores. The step, follower, power and slew benches held their time step at a fixed ceiling of 2 to 20 ns over long stretches in which the pin is settled. The follower ramped three buffers in one matrix, so that each took the time steps and Newton iterations of all three, and the co-simulated search kept every node of the extraction for 0.95 ms at steps of 50 ns. These benches were shortened without a change to a corner, sample, code, input, ramp, judging window or simulator tolerance. The reason for each ceiling is given in its deck. The search's 63-code sweep and the operating-point benches are not part of this note.

   Each figure below comes from ``signoff sim signoff/buffer.toml BENCH --corner tt -j 1 --samples 0`` on the extraction, before the change on commit c6c3332 and after it on commit 668e8fe, on a machine shared with other runs. CPU time is the user time of the whole command, including about 10 s for extracting the core, so two runs of the same deck can differ by a few seconds. The search deck was also run alone with ngspice in the command's own run folder and with its init file, because the bench's other half, the sweep, is not changed here.

Systematic offset from the drains' imbalance
   Without mismatch the extracted buffer showed a pre-trim offset of +0.38 to +1.01 mV at the five corners, as large as the standard deviation of the mismatch samples (0.691 mV at ss in the CI run on a17abbb). In the closed loop n1 settles where the second stage trips, one gate voltage of its device below vdd, while the mirror's diode node sits one gate voltage of the mirror below vdd. Since the first fix of the unity-gain frequency at high R and C, the second stage's device was W=1 L=2, whose threshold lies well below that of the mirror's W=7 L=20 fingers (83 mV lower at the same current at tt, in a deck of the two devices alone). Its W=0.42 L=4 load did not follow the first-stage tail (W=20 L=20) either, and carried from 0.87 (fs) to 1.57 (ff) times a mirror finger's current. The mirror runs in moderate inversion, where its gate voltage rises by about 90 mV for each factor of e in current, so both effects reached the drains. The operating points put the input pair's drains 33 to 102 mV apart, and each millivolt gave about 11 uV of offset.

   The second stage's device is now a pfet_01v8_lvt of W=1.3 and L=4, and its load an nfet_01v8 of W=2 and L=20, the tail's length, which carries 1.26 to 1.45 times a finger's current at every corner. At that current W/L 0.33 puts the device's gate voltage within 15 mV of the mirror's at the five corners, ff_rc_high_hot and sf_rc_low_cold, and the nominal pre-trim offset lies between -0.07 and +0.05 mV. The trim search now returns code 0 at every corner, and without trim the offset stays within 0.17 mV from -40 to 85 C and from 1.62 to 1.98 V. Before the change the worst trimmed offset over the same sweep was 0.31 mV (ss). The drawn load is 20 um long, so the nbias link to the lower channel is placed over the start-up replica's gate by its own coordinate rather than from the load's edge. The core's DRC and LVS are clean, its area is unchanged, and every planted fault still applies.

   In the table, the gate voltages come from the operating point of the follower at 0.9 V at each corner's own supply and temperature, and the offsets from the trim_offset bench at 27 C and 1.8 V, which is the figure of the offset_mean row.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Change
        - CPU before
        - CPU after
        - Figures before
        - Figures after
      * - step
        - ceiling 2 ns to 10 ns, input and pin saved
        - 229.6 s
        - 66.0 s
        - 1.034911 and 0.90363 us
        - 1.035383 and 0.90127 us
      * - follower
        - one buffer ramped for each input, ceiling 20 ns to 100 ns, pin saved
        - 343.8 s
        - 58.7 s
        - 0.6479, 0.6788 and 0.7130 mV
        - 0.6479, 0.6788 and 0.7130 mV
      * - loop
        - injections swapped with alter, no reset
        - 23.0 s
        - 22.5 s
        - 108.8829 dB, 2.945256 MHz, 61.131 deg
        - the same, and the same curve
      * - noise
        - none
        - 18.5 s
        - 18.5 s
        - 37.0062 nV/rtHz
        - 37.0062 nV/rtHz
      * - power
        - ceiling 20 ns to 100 ns, supply saved
        - 30.3 s
        - 21.3 s
        - 0.9850901 mW
        - 0.9850876 mW
      * - model
        - slew ceiling 2 ns to 10 ns, and the loop's change
        - 97.9 s
        - 93.0 s
        - 1.17012 %, slew 1.66494 and 2.05917 V/us
        - 1.17012 %, slew 1.66501 and 2.05747 V/us
      * - trim_search, search deck alone
        - ceiling 50 ns to 500 ns, nine lines saved
        - 363.2 s
        - 113.9 s
        - code -2
        - code -2

   The whole trim_search bench gave found and best code -2 at tt and -3 at ss after the change (627 s and 540 s, of which the sweep took about 480 s and 400 s). A ceiling of 200 ns took 158.3 s for the search deck alone at tt and found the same code. The noise bench is one operating point and one frequency. The loop bench spends about 4 s on each of its two operating points, one for each injection, and about 1 s on each sweep of 221 points, whose whole range the datasheet's curve reads (a run of the tt deck with rusage lines added). The swap with alter saves only the second parse of the netlist. The errors of the follower and every figure of the loop and inner_loop benches kept all their printed digits, and at fs the follower's old deck, run alone, took 359.2 s and gave the same three errors as the new one (1.0786, 1.1421 and 1.2130 mV).

   The step's settling moved by 0.47 ns rising and 2.4 ns falling. It is read where the pin's error last crosses 0.4 mV, and near the falling exit the pin approaches at about 4 uV/ns, so the 10 uV by which the waveforms of the two ceilings differ there move the crossing by 2.4 ns. That is far inside the 0.7 mV that reltol allows on the pin. A ceiling of 5 ns gave 1.034783 and 0.90223 us, 0.13 and 1.4 ns from the 2 ns figures, for 86 s of ngspice alone, so the difference shrinks with the ceiling as an integration error does. The moves are under 0.3% of the figure, with 0.4 us left to the limit, so 10 ns is kept.

   The supply power moved by 2.5 nW, a current 1.4 nA lower in 547 uA, which is a four-hundredth of what reltol allows on that current. The model's slew rates moved by 0.004% rising and 0.08% falling. They are read between the 20% and 80% crossings of each edge, interpolated between time points, and the falling edge takes about 120 ns between them. The slew rates enter only the large-signal part of the model card, so the unity-gain bandwidths, the phase margins and the model row did not move.

   The changed benches were run once at the other corners, after the change only, with the same command. The search deck was run from the bench's run folder at each corner with both ceilings. Supply power has its row at tt only.

      * - Corner
        - Second stage, before
        - Mirror, before
        - Second stage, after
        - Mirror, after
        - Pre-trim offset, before
        - Pre-trim offset, after
      * - tt
        - 556.6 mV
        - 621.0 mV
        - 621.6 mV
        - 620.9 mV
        - +0.674 mV
        - -0.006 mV
      * - ss
        - 719.8 mV
        - 793.8 mV
        - 784.5 mV
        - 793.8 mV
        - +0.747 mV
        - -0.006 mV
      * - ff
        - 417.4 mV
        - 469.1 mV
        - 478.6 mV
        - 469.0 mV
        - +0.593 mV
        - -0.017 mV
      * - sf
        - 622.7 mV
        - 655.5 mV
        - 667.8 mV
        - 655.5 mV
        - +0.381 mV
        - -0.071 mV
      * - fs
        - 491.5 mV
        - 593.2 mV
        - 578.2 mV
        - 593.1 mV
        - +1.005 mV
        - +0.047 mV
      * - ff_rc_high_hot
        - 382.9 mV
        - 437.2 mV
        - 439.4 mV
        - 437.1 mV
        - not run
        - not run
      * - sf_rc_low_cold
        - 809.2 mV
        - 848.5 mV
        - 847.0 mV
        - 848.4 mV
        - not run
        - not run

   Gate area on n1 and the lower level of n1 both cost loop margin, and the unity-gain frequency at ff_rc_high_hot and the phase margin at sf_rc_low_cold had little to spare. The attempts below were run on the extracted core with the two devices resized in its netlist, at the corners' own supply and temperature. A second-stage device of the mirror fingers' own size (W=7 L=20) tracks them best, but its 140 um2 gate on n1 took the phase margin to 42.9 degrees. The cost does not follow the gate area alone. W=0.6 L=2, with less gate than before, still lost 0.6 degrees and 0.012 MHz once n1 sat at the diode node's level, while the old device with a W=2.25 L=20 load, which left n1 31 mV above the diode node, lost 0.3 degrees. The fourth stage's tail current at sf_rc_low_cold moved by only 0.4% between the old sizes and W=1.5 L=4, and the cause of this part was not run down. The MOS capacitor on n2 trades about 0.04 MHz at ff_rc_high_hot for each degree at sf_rc_low_cold (10 x 8 um gave 2.048 MHz and 49.6 degrees with W=1.5 L=4, and 10 x 12 um gave 2.015 MHz and 50.4 degrees), so it stays at 10 x 10 um.

   .. list-table::
      :header-rows: 1

      * - Bench
        - ss
        - ff
        - sf
        - fs
      * - step, rise and fall
        - 0.871325, 0.67391 us
        - 1.112054, 1.01814 us
        - 1.100671, 0.94903 us
        - 0.943897, 0.78708 us
      * - step, CPU
        - 57.0 s
        - 44.0 s
        - 56.9 s
        - 46.6 s
      * - follower, 0.7, 0.9 and 1.1 V
        - 0.8374, 0.8954, 0.9810 mV
        - 0.5201, 0.5398, 0.5590 mV
        - 0.3479, 0.3708, 0.4130 mV
        - 1.0786, 1.1421, 1.2130 mV
      * - follower, CPU
        - 82.8 s
        - 74.6 s
        - 80.7 s
        - 64.8 s
      * - loop, gain, bandwidth and margin
        - 107.1344 dB, 2.731706 MHz, 57.6361 deg
        - 106.0084 dB, 3.254505 MHz, 61.7981 deg
        - 107.246 dB, 2.55702 MHz, 59.5448 deg
        - 108.1099 dB, 3.173345 MHz, 60.3614 deg
      * - inner_loop, crossover and margin
        - 13.02272 MHz, 70.4511 deg
        - 14.2837 MHz, 65.4311 deg
        - 11.39114 MHz, 68.5468 deg
        - 14.85997 MHz, 67.8276 deg
      * - power
        - 0.6507109 mW
        - 1.391552 mW
        - 0.8054496 mW
        - 0.801246 mW
      * - model, error of the bandwidth
        - 1.11549 %
        - 1.17557 %
        - 0.883216 %
        - 0.121355 %
      * - search code, 50 and 500 ns
        - code -3 with both
        - code -1 with both
        - code -1 with both
        - code -4 with both
      * - search deck, CPU at 50 ns and wall time at 500 ns
        - 399.4 s, 132 s
        - 429.7 s, 141 s
        - 390.9 s, 129 s
        - 326.1 s, 150 s

   Not run: the whole sign-off run and its faults, the loop's 30 mismatch samples, the old decks at the other corners except the follower at fs and the search deck, the sweep at ff, sf and fs, and the production decks, which keep the search deck's old ceiling of 50 ns and every node.

      * - Second-stage device
        - Load
        - Offset over the five corners
        - Unity-gain frequency, ff_rc_high_hot
        - Phase margin, sf_rc_low_cold
      * - W=1 L=2 (before)
        - W=0.42 L=4
        - +0.37 to +1.14 mV
        - 2.033 MHz
        - 51.0 deg
      * - W=7 L=20
        - W=1.25 L=20
        - not run
        - 1.958 MHz
        - 42.9 deg
      * - W=3.5 L=20
        - two of W=1.25 L=20 in series
        - not run
        - 1.947 MHz
        - 48.2 deg
      * - W=1 L=2
        - W=2.25 L=20
        - not run
        - 2.037 MHz
        - 50.7 deg
      * - W=0.6 L=2
        - W=2.25 L=20
        - -0.25 to +0.13 mV
        - 2.021 MHz
        - 50.4 deg
      * - W=1 L=4
        - W=1.5 L=20
        - -0.01 to +0.36 mV
        - 1.999 MHz
        - 50.9 deg
      * - W=1.5 L=4
        - W=2.25 L=20
        - -0.14 to +0.13 mV
        - 2.029 MHz
        - 50.1 deg
      * - W=1.3 L=4 (drawn)
        - W=2 L=20
        - -0.14 to +0.17 mV
        - 2.018 MHz
        - 50.3 deg

   The loop and the other rows near their limits, before (commit c6c3332) and after (commit 1b862a4), all nominal on the extracted core with ``signoff sim ... --samples 0``:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - After
      * - DC loop gain
        - tt, ss, ff, sf, fs
        - 108.9, 107.1, 106.0, 107.2, 108.1 dB
        - 114.8, 113.9, 110.9, 113.3, 113.9 dB
      * - Unity-gain frequency
        - tt, ss, ff, sf, fs
        - 2.945, 2.732, 3.255, 2.557, 3.173 MHz
        - 2.937, 2.741, 3.231, 2.515, 3.184 MHz
      * - Phase margin
        - tt, ss, ff, sf, fs
        - 61.1, 57.6, 61.8, 59.5, 60.4 deg
        - 60.8, 57.2, 61.6, 58.2, 59.9 deg
      * - Unity-gain frequency
        - ff_rc_high_hot
        - 2.033 MHz
        - 2.018 MHz
      * - Unity-gain frequency
        - sf_rc_high_hot
        - 2.099 MHz
        - 2.068 MHz
      * - Phase margin
        - sf_rc_low_cold
        - 51.0 deg
        - 50.3 deg
      * - DC loop gain
        - ff_rc_high_hot
        - 103.6 dB
        - 108.5 dB
      * - Rising and falling step
        - ff_rc_high_hot
        - 1.406 and 1.256 us
        - 1.396 and 1.243 us
      * - Supply power, schematic
        - tt
        - 0.9851 mW
        - 0.9829 mW
      * - Inner loop, lowest crossover, schematic
        - sf, sf_rc_high_hot
        - 11.39, 10.35 MHz
        - 11.19, 10.18 MHz
      * - Inner loop, lowest margin, schematic
        - ff
        - 65.4 deg
        - 66.0 deg

   A run of 30 mismatch samples at tt (trim_offset bench, commit 1b862a4) gave a mean pre-trim offset of +0.055 mV, which meets the offset_mean row there, with a standard deviation of 0.76 mV and at most 0.37 mV after trim over temperature and supply. The 30-sample runs at the other corners were not made. The start-up bench gave 7.33 us at ss and 6.10 us at fs (9.57 and 7.74 us in the CI run on a17abbb), and the trim_dac bench a largest step of 0.344 mV at fs and a range of 10.17 mV at sf (0.345 mV and 10.17 mV in that run). The trim_rounding bench found no rounding errors at tt and fs. With the L=20 load the second stage's gain rose to 130 and its pole fell to 3.6 kHz at tt, still far above the dominant pole of 12 Hz (model bench), and the model row gave 0.94% (2.909 against 2.937 MHz). The noise bench gave 36.9 nV/rtHz at tt.

   Every row keeps its limit, but the unity-gain frequency at ff_rc_high_hot keeps only 0.018 MHz and the phase margin at sf_rc_low_cold 0.3 degrees. The gate voltages come from operating points run with ngspice and the command's init file on the loop bench's extracted netlist, and the attempts from the same netlist with the devices resized.

   Not adopted. The first clean-clone CI run with these sizes, on commit 5924371, missed the row offset_trimmed at fs sample 23 with 4.41 mV. That sample's pre-trim offset is -0.61 mV, so its best code is near +2, but in trim mode at 27 C and 1.8 V its open loop gave the pin high and decision high at codes 0, +2 and +16 alike, with n2 near vdd (1.71 to 1.77 V), and three of the search's operating points converged only by the transient fallback. The search returned -10. At the corner's own 1.62 V the same sample decided low at code 0, as it should. The cause was not run down, and it is not known whether a transient search on the transistors would decide the same way. The second stage and the core are back to the sizes of commit c6c3332, and the stretch row offset_mean stands in ``signoff/pending`` with this attempt. Attempt 2 below adopts these sizes again.

Systematic offset, attempt 2: trim decisions taken from the transient fallback
   Attempt 1's second stage was put back on commit fa49d96 by reversing the schematic, layout and configuration changes of commit 0df16ba, which makes the circuit and the layout those of commit 5924371. ``signoff sim signoff/buffer.toml trim_offset --corner fs --samples 23 -j 3 --out build/signoff/fs23`` then gave the CI run's figures for sample 23: a pre-trim offset of -0.613 mV, code -10 and 4.41 mV after trim, with three decisions settled by the transient fallback. The other 22 samples needed no fallback and trimmed to at most 0.40 mV, and the mean of the 23 pre-trim offsets was +0.159 mV.

   The search's operating points were run again in its own order from the sample's run folder, with the same header, extraction and init file.

   .. list-table::
      :header-rows: 1

      * - Code
        - Converged by
        - Pin
        - Decision
      * - 0
        - transient fallback
        - 1.7999 V
        - high
      * - -16
        - transient fallback
        - 0.12 mV
        - low
      * - -8
        - true gmin stepping
        - 1.7827 V
        - high
      * - -12
        - transient fallback
        - 0.12 mV
        - low
      * - -10
        - true gmin stepping
        - 1.7447 V
        - high
      * - -11
        - Newton
        - 0.12 mV
        - low

   The decisions are the DC solver's, not the circuit's. When gmin and source stepping fail, ngspice takes the last state of a transient of 10 us in steps of 100 ns (its default optran) as the operating point, and here that state is a snapshot of a power-up. At code 0 it had the pin at 1.7999 V, n1 68 mV under the mirror's diode node and drive_b at 1.809 V, which is 9 mV above the supply and cannot be a DC state. The points that follow depend on the order in which they are run. Code -16 gave the pin low after code 0, as in the search, and the pin at 1.54 V with decision high after code +16. The point at -8 that true gmin stepping accepted after the snapshots is not an equilibrium either. A transient started from the point at -8, with its 727 named nets as initial conditions, left it at once with the pin falling at about 0.1 V/us, and decision went low 3.6 us later.

   Transients of the trim-mode compare show that the circuit decides correctly. Each was run with ngspice and the run folder's init file on the sample's extraction at 27 C and 1.8 V, with 100 pF on the pin and the 10 kohm source.

   .. list-table::
      :header-rows: 1

      * - Transient
        - Result
      * - Closed loop for 20 us, then trim mode at code 0
        - decision low through the window, pin at 0.13 mV 40 us into it
      * - Trim mode at +16 with the pin high, then code 0 at 60 us
        - decision low 28 us after the change
      * - The same, then code -8 at 60 us
        - decision low 8 us after the change
      * - Co-simulated search with the logic through Icarus (the trim_search bench's deck on the sample's models)
        - low at 0, high at +16, +8 and +4, low at +2, high at +3, so code +2
      * - Code +2 in the sample's own conditions deck
        - at most 0.113 mV from -40 to 85 C and from 1.62 to 1.98 V

   No second state holds the pin high at these codes. With the pin high at code +16, 0.20 uA ran from the pin through the open run switch into inn and out through the source resistor, which raised in by 2.0 mV and held inn 0.26 mV above inp. That current is negative feedback around the open loop, but it did not hold n2 part-way in any of the transients. The pin ended every compare window at a rail, except at +2 in the co-simulated search, where the residual offset is near zero and the pin was still falling (0.38 V) when decision was sampled low.

   The search needs trim-mode decisions that are equilibria. The smallest change found is a longer fallback. With ``optran 1 1 1 100n 300u 0`` in the search deck's control section, the fallback's transient runs for 300 us instead of 10 us, well past the pin's settling and the DAC's start-up latch. The six points above, run in the search's order with that line, all gave decision low, as the circuit does. The run folder's search deck with the same line found code +2, with two decisions by the fallback, in about 7 minutes against 5.2 minutes for code -10 without it. Only a sample that needs the fallback pays for it (1 of 23 at fs here), and a search that needs none takes about 20 s. A more faithful alternative settles each such decision by a transient of the compare, from the closed-loop point at that code through the 120 us window, as in the first row of the table above. Either change belongs in the search's scripts, which another change is rewriting, so neither was made here.

   Not adopted. Until the search changes, the locked row offset_trimmed fails at fs sample 23, so the second stage and the layout stay at the sizes of commit c6c3332. With attempt 1's sizes on commit fa49d96, ``signoff run signoff/core.toml`` gave a clean DRC and LVS at the unchanged area of 47837 um2, and every patch in ``tests/faults`` applies. The 30-sample means (-0.006 to +0.104 mV in the CI run on commit 5924371) and the thin margins of attempt 1 (0.018 MHz of unity-gain frequency at ff_rc_high_hot and 0.3 degrees of phase margin at sf_rc_low_cold) belong to the same circuit and layout and were not run again.

   Adopted once the searches read their decisions with a servo (operating-point benches in one run, below). On commit a22c5a2, which puts attempt 1's sizes back on top of that change, ``signoff sim signoff/buffer.toml trim_offset --corner fs --samples 30 -j 4`` gave code +2 and 0.113 mV after trim for sample 23, at most 0.401 mV after trim over the 30 samples, and a mean pre-trim offset of +0.104 mV. No run needed the transient fallback.

Operating-point benches in one run
   After the benches were seeded, trim_offset still took about 51 s a run in the CI run on commit 0df16ba, and its 150 runs were more than half of the sign-off's bench time. Its first point needed gmin stepping, its nine conditions fell back at two to four points, and its trim-mode decisions, taken with the open loop at a rail, fell back at two to five of six. In a trial of this change at ff, where the seed's values had moved by 0.1 uV, one decision settled only by the transient fallback and the search returned -3 against -2. Three causes were found and fixed.

   The bias's inner node vn was held at its 27 C value. At tt, -40 C and 1.62 V the nodeset fell back with it and converged in 51 to 55 iterations without it, and vn is no longer held. With vn left free, the tt operating point at 27 C and 1.8 V serves as a first guess at every corner. From it the first point converged directly at tt, ss, ff, sf and fs in 39 to 82 iterations, against 884 with gmin stepping at tt, with the same offset within 0.03 uV. A mismatch sample whose first point still falls back costs one gmin step, as before.

   In trim mode the open loop's pin and n2 sit at a rail, n1 lands anywhere between 1.27 and 1.62 V with the code, and near the threshold n2 stays part-way. The benches therefore read a decision with a servo: a behavioural source in series with the core's non-inverting input, on only while a decision is taken, holds the pin at the input. The decision is high when the pin then sits above the input. That is the sign of the open loop's imbalance where the production compare window starts, with the pin near the input, and the servo's loop converges from the held nets as the follower's does. At ff the six decisions converged directly, in 39 to 73 iterations each, and gave -2. The decision pin and its sense inverter stay covered by the co-simulated search of the trim_search bench, which keeps the pin's own path.

   The held nets are now parameters of one ngspice run. The first point starts from the guess, its solution is moved into the parameters with alterparam, and a reset applies them. A net below the supply is held at nodeset_vdd less its parameter, so that trim_offset's conditions set each supply with alterparam and a reset (0.85 s at tt, against 2.1 s to read the deck), and the nodeset follows the supply. Each bench is one ngspice run. The conditions are operating points rather than a dc sweep, because the kit's HSPICE-compatible mode solves every sweep point as a new operating point, and an 11-point sweep of temp fell back at every point (8362 iterations). Moving the held nets with the temperature as well, by 1.4 mV/K for the stages and 0.85 and 0.28 mV/K for the gate lines, made the -40 C points fall back at ff, sf and fs where the supply shift alone converged, so only the supply moves them. The -40 C points still fall back at tt (1.62 V) and at ss (every supply). The tolerances are unchanged, so the resolution stays 0.2 uV.

   Each figure below comes from ``signoff sim signoff/buffer.toml BENCH --corner tt --samples 0`` on the extraction, before the change on commit fa49d96 and after it on commit 95466f5, on a machine shared with two other workers. CPU time is the user time of the whole command, including about 9 s for extracting the core.

   .. list-table::
      :header-rows: 1

      * - Bench
        - CPU before (s)
        - CPU after (s)
        - Figures before and after
      * - trim_offset
        - 45.8
        - 30.9
        - 0.674272 mV before trim, code -2, 0.22597 mV after trim, in both
      * - trim_dac
        - 48.5
        - 34.3
        - 10.2272 mV range and 0.3415 mV largest step, in both
      * - trim_rounding
        - 93.9
        - 48.0
        - 0.33316 mV step, the same seven codes and residuals, in both

   The start-up bench's search at 27 C and 1.8 V reads its decisions with the same servo, on the fast buffer, while the slow buffer stays out of trim mode, and its points start from the first guess. At tt on commit 84f75f7 it found code 0 in either form, and the bench took 358 CPU-seconds before and 336 s after (commit 63a21b3), with the same start-up time of 3.430 us, on a machine loaded with a sign-off run.

   At the five corners trim_offset returned the same codes and the same offsets after trim within 5 nV (``--corner tt,ss,ff,sf,fs`` on both commits), and the trim_search bench found -2 against the best code -2 at tt. Under a layout fault whose LVS fails, the extraction names none of the core's inner nets, so only the pin, the feedback input and the bias can be held, and every point falls back. The planted half-step fault still gave 7 rounding errors at tt, in 3.4 minutes for 52 points.

   In the clean-clone CI run on commit 2e5959f, trim_offset's 150 runs took 51.7 minutes in all and 38 s the longest, against 127.9 minutes and 70 s in the CI run on commit 0df16ba. 95 of them needed no gmin stepping, and the others one to five points, mostly at -40 C. The bench runs took 127.7 minutes in all against 226.7, the buffer's rows 985 s and its faults 154 s on 8 cores, and the whole CI run 1265 s against 2345 s.

Stale first guess after the second stage came back
   The first guess was taken on commit fa49d96, where n1 and n2 sat 0.557 V under the supply. The tracking second stage (commit a22c5a2) puts them 0.622 V under it, and trim_offset then started its search from the guess rather than from the first point's solution. In a whole sign-off run started on commit a22c5a2, ss sample 3 fell back to gmin stepping at its first point and at all six decisions, and twelve ss samples at four to ten points. The guess now holds the tracking stage's levels, in one include that the seeded benches and the start-up deck both read, and trim_offset applies the first point's solution with a reset before its search. In the CI run on commit 2e5959f no trim_offset run fell back at more than five points.

Numerical ringing in the start-up waveform
   The start-up deck with the servo was run once more at tt on commit e44c87b with a wrdata line added, and its waveform plotted. After the pin comes back from the supply near 12 us, the difference between pin and input alternates in sign from one 200 ns step to the next, 3 mV at first and still 0.4 mV at 15 us. That is the trapezoidal rule's ringing at the bench's step ceiling, not the loop, whose phase margin at tt is 60.8 degrees. The row counts the last exit from 1 mV, so the ringing can only lengthen the start-up time: 3.43 us at tt, the same as the bench gave before the servo. It was not changed here, because another integration method or ceiling moves every corner's start-up figure and needs the whole bench run again. The slow ramp's pin settles before the end of its 1 ms ramp.

Two slips in the one-run decks
   The start-up deck's nodeset first named the DAC's nets both as in the extraction and as on the schematic, and ngspice refused the card with a nodeset syntax error. The card in the run folder showed the fast core's schematic names turned into the extraction's, so those nets stood twice, which is the most likely cause and was not run down further. The card now names them as in the extraction only. In trim_rounding's control lines ngspice read ``$offset_plus-offset_minus`` as one variable name, so the step could not be formed. The lines now put spaces around each operator after a variable.

Targets outside CI read the old benches' logs
   After the operating-point benches became one run each, ``make production-model`` still read the trim_dac bench's log as run.log, and ``make datasheet-plots`` read trim_offset's conditions from conditions.log, neither of which the benches write any more. Neither target runs in CI, so the slip showed only when the datasheet's curves were redrawn from the CI run on commit 2e5959f. Both now read trim_dac.log and trim_offset.log.

Start-up at the full-scale codes
   The start-up row was met only at the trimmed code of the nominal sample. Run at +31 and -31 as well, the start-up bench gave 34.7 to 37.3 us after the 10 us ramp at tt, ss, ff and fs, and 53.5 us at sf (+31), on the extraction, against 10 us (table in the trim DAC document). Transients of the schematic at +31 showed three causes. Once the bias had arrived, the holder lifted nunit 40 to 75 mV above its final value, so that the units carried 1.5 to 1.8 times their current. pref, the mirror's gate line, fell from vdd on the copy's 0.7 uA alone and came within 10 mV of its final value only 20 to 40 us after the bias, and the latch cleared when the mirror carried about a tenth of its current, after which nunit relaxed through the reference with a time constant near 7 us at tt and 20 us at 85 C. The follower that lifts nunit during the ramp also rose with ready whenever the latch's pull-down won, and at tt it lifted nunit a further 35 mV near 25 us. At the trimmed code these errors stay well under a millivolt at the pin, which is why the row was met there. Not fixed after the three attempts below, and listed in ``signoff/pending``.

Start-up bench for three codes (not adopted)
   The start-up bench runs two buffers, one for each ramp, in one transient of 1.1 ms with a 200 ns step ceiling, at the trimmed code alone. At tt on the extraction it gave 3.61 us and 0 us and took 503 CPU-seconds on a loaded machine (309 s in the CI run), so three codes in that form would have taken about 25 minutes a corner. A version for three codes ran one buffer in a transient of its own for each code and ramp. The 10 us ramp is judged until 100 us, 90 us after its end as for the 1 ms ramp, in steps of at most 100 ns. That ceiling comes from a convergence run of the trimmed code at tt on the extraction (10 us ramp, 40 us): 200 ns gave 4.79 us, 100 ns 3.14 us and 50 ns 3.16 us, because 200 ns let the truncation error raise a bump of 1.1 mV at 15 us. The 1 ms ramp keeps steps of up to 1 us and gave 0 us at the four corners that finished, as the old bench did at tt. At tt that version took 181 CPU-seconds with the same figures (``signoff sim signoff/buffer.toml startup --corner tt``), against 503 s for the old bench on the same machine. The run at tt, ss, ff, fs and sf (the same command with ``--corner tt,ss,ff,sf,fs -j 2`` on commit c6c3332 with the new bench) took 43 CPU-minutes, about 3.7 minutes for each of the first four corners. At sf each 1 ms ramp takes 15 to 18 minutes, nearly all of them while every device is still off. The first 50 us of that ramp alone ran for more than 10 minutes. The old bench spent that time once at sf, which most likely is why its slowest run took about 11 minutes. The sf run was stopped after its first two codes, and the 10 us ramps at sf were run from the command's deck with the 1 ms ramps taken out. It also ended the 10 us ramp's window at 100 us in place of 1.09 ms, which the start-up row must keep, and it would miss the row at +31 and -31 at every corner. It was not adopted, so the bench in the sign-off runs the trimmed code alone, and the full-scale figures stand in ``signoff/pending``.

Full-scale start-up, attempt 1: holder near the final value and a later hand-over (not adopted)
   The holder's sense device was made two devices of the unit's width in series (L=20 over L=15) with MKO of W=1 L=5.75, so that it stops near the final value. In a DC bench of the copy, mirror and reference against the holder, one L=20 sense device spread the holder's level over 37 mV across the five corners, and the pair over 9 mV. The latch was made to clear later (MQM W=0.42 L=20 against MQW W=0.75 L=20, a ratio of 1.3 at sf to 2.7 at fs at the operating point), start to fall over about 20 us (MQC W=24), and the follower that lifts nunit during the ramp was taken out to make room for the second sense device. In transients of the schematic at +31 the 10 us ramp then gave 8.7 us at tt, 12.3 us at ss, 6.4 us at ff, 10.5 us at sf and 10.3 us at fs, against 23.5 to 46.9 us before, and the trimmed code kept its figures within 0.1 us. The drawn core was clean in DRC and LVS. On the extraction it failed twice. MKD is drawn as two fingers of W=3.35, whose model bin puts the holder's level 29 mV under that of the schematic's single device of W=6.7, so at ss the holder held nunit 25 mV low and +31 gave 55.8 us. And the 1 ms ramp no longer finished at tt (nearly 12 CPU-minutes for the trimmed code's ramp before it was stopped): while every device is off, the node between the two sense devices and the holder's output float, and the steps collapse. A 1 Gohm resistor from either node to vss restored 40 us of the ramp to 2 s in a test, while an off nfet on either node did not. The attempt was not adopted and the core is as before. Removing the wire capacitance of the node between the two sense devices from the extracted netlist also restored the ramp (1.7 s for its first 40 us), which attempt 2 uses.

Full-scale start-up, attempt 2: sense pair as one stack (not adopted)
   The holder's two sense devices are both unit devices (L=20) and are drawn as one device of two fingers, whose middle diffusion is the node between them, so that the node carries no wire. MKD is two devices of W=3.35 in the schematic as in the layout, MKR is W=1.25 L=5 to make room in row B, and MKO is W=1 L=4.5, set in the DC bench against the two-finger MKD (9 to 20 mV above the final value over the corners). The latch, the start capacitor and the removed ramp follower are as in attempt 1. The core's DRC and LVS are clean with the same area, the fault patches apply, and the 1 ms ramps no longer stall at tt, ss and fs. At ff the trimmed code's 1 ms ramp still ran for more than 6 CPU-minutes and was stopped. On the extraction (``signoff sim signoff/buffer.toml startup --corner tt`` and ``--corner ss,fs,ff -j 1`` on commit 148adcd, sf and ff from the command's deck with the 1 ms ramps taken out), the 10 us ramp gave, for the trimmed code, +31 and -31: 3.28, 8.61 and 9.43 us at tt, 9.26, 13.02 and 13.56 us at ss, 0.75, 5.85 and 6.85 us at ff, 1.09, 8.49 and 9.20 us at sf, and 10.77, 10.88 and 11.28 us at fs, against 3.15, 37.27 and 37.15 us at tt before. Every 1 ms ramp that was run gave 0 us, and the bench took 184 CPU-seconds at tt. These are the best full-scale figures reached, but the trimmed code at fs went from 7.70 to 10.77 us, over the row's limit, and at ss from 7.72 to 9.26 us. The most likely cause, which was not run down, is the removed follower: without it the units' channels form only once the holder acts, after the bias, and at fs even three missing units hold the pin 1 mV off. The attempt was not adopted, because it breaks the row at the trimmed code, and the core is as before. A next attempt needs room for that follower beside the stacked sense pair, or a pre-lift that stays under the final value at every corner.

Full-scale start-up, attempt 3: ramp follower kept beside the stacked sense pair (not adopted)
   Attempt 2's holder was rebuilt from its note: the sense pair MKU_0 over MKU_1 drawn as one two-finger L=20 device, MKD as two devices of W=3.35, MKR at W=1.25 L=5 (MJR shares its size and moved with it), MKO at W=1 L=4.5, MQM at W=0.42 L=20 against MQW at W=0.75 L=20, and MQC at W=24. The ramp follower stays, with MAD as one device of W=4 in place of four of W=1. In the first schematic run at fs and +31 it gave 31.4 us, because ready fell while pref settled, MAS then fed the follower harder, and nunit rose 25 mV over its final value near 30 us and dropped 25 mV under it when the latch cleared. A switch MAC (W=0.42 L=0.8) from ahead to vss, gated by hold, therefore cuts the follower once the holder drives nunit. In the layout, row B was reordered around the replica, which stays under the nbias link, with the sense pair right of it, MKF drawn as one finger of W=8 and MAC at the row's end, and MQM was moved left in row C. The core keeps its area, its DRC and LVS are clean (``signoff run signoff/core.toml``), and every fault patch applies, two of them one line lower.

   The runs used a copy of the start-up deck with one buffer, the 10 us ramp alone, a transient of 151 us in steps of at most 100 ns, and the band's centre read at 150 us (the input for the trimmed code, the pin's own value at +31 and -31), run with ``signoff sim`` and ``--samples 0 -j 1`` on the extraction of commit e2a1504. On the core of commit fa49d96, from which the attempt starts, the deck gave 7.70 us at fs for the trimmed code, as the sign-off bench does, and 38.25 us at tt for +31. Times after the 10 us ramp:

   ====== ============ ================== ========== ==========
   Corner Trimmed code Trimmed code (us)  +31 (us)   -31 (us)
   ====== ============ ================== ========== ==========
   tt     -2           3.21               7.67       9.06
   ss     -2           7.71               11.88      12.84
   ff     -2           0.80               5.05       6.01
   sf     -1           2.49               9.59       10.25
   fs     -3           9.59               9.59       10.18
   ====== ============ ================== ========== ==========

   The sign-off's start-up bench, with both ramps at the trimmed code (``signoff sim signoff/buffer.toml startup --corner tt --samples 0 -j 1``, one corner a run, on the same commit), gave 3.84 us at tt, 9.51 us at ss, 0.82 us at ff, 2.58 us at sf and 9.64 us at fs after the 10 us ramp, and 0 us after the 1 ms ramp at each. Each run took about 6 minutes, at ff and sf as well. The idle current at tt was 548.3 uA, the same as the core of fa49d96 gave in that bench, so the path carries no current once the latch has cleared. A copy of the deck above with the 1 ms ramp in place of the 10 us one (1.1 ms in steps of at most 1 us, the band's centre read at 1.09 ms) gave 0 us at tt for +31 and -31, but each run took about 15 minutes. The 1 ms ramp was not run at +31 and -31 at the other corners.

   Schematic runs of the same deck at fs (``signoff sim`` without the core's layout key, MAC then at L=1) traced the slower trimmed code. Until the units conduct, the pin sits at the untrimmed offset of about +0.9 mV, at the edge of the band. The holder of fa49d96 lifts nunit 47 to 64 mV over its final value, and the units conduct within about 2 us of it, so that core gave 6.63 us on the schematic. Attempt 2's holder holds nunit within about 5 mV of its final value, and the units then conduct only 2.5 to 3.5 us after nunit has arrived, at every corner, which gives 8.60 us. At ss and +31, nunit was within 6 mV of its final value from 18 us and the units conducted from 20.6 us, and at sf and -31 from 14 us and 17.5 us. The slower trimmed code therefore comes mostly from the holder's lower level, and only in part from the removed follower. The follower's return, with its cut, took fs from attempt 2's 10.77 us to 9.59 us on the extraction. The holder also acts about 1 us later than that of fa49d96 at fs. With MKR and MJR back at W=2.5 L=10, which row B has no room for, the trimmed code gave 7.90 us on the schematic, but the holder then sat 22 to 26 mV high.

   A higher pre-lift was tried on the schematic with MAD at W=1. At ss it brought nunit to 70 mV under its final value at 14 us (from 100 mV) and +31 to 10.96 us (from 11.62). At tt, however, the follower reached the holder's level, so hold never rose, MAC never cut the follower, and nunit ran 150 mV over its final value near 30 us (49.4 us). A cut tied to the holder is therefore fragile. With MAD at W=1 and the cut gated by ncopy at the same size, it acted as the bias arrived, but it lost to MAS once ready fell, and nunit again ran 22 mV over its final value near 35 us (35.7 us at ss and +31). The follower's drive must not grow while ready falls.

   The attempt was not adopted, because it misses the row at ss (+31 and -31), sf (-31) and fs (-31), and it takes the trimmed code at fs from 7.70 to 9.59 us. The core is as before. What remains is the units' own delay after nunit arrives, so the full-scale codes need either an overdrive that ends well before the pin is judged, or a pre-lift that follows the units' final gate voltage over the corners, which the two-diode follower does not. Its level lies 10 mV under the final value at ff and 130 to 140 mV under it at ss and sf.

Power and bandwidth at the low end of the input range
   The power and loop benches ran the input at 0.9 V only, while the specification's rows hold over the whole input range. Run at 0.7, 0.9 and 1.1 V on commit 85bd639, the power at tt was 1.0045, 0.983 and 0.956 mW against at most 1.0 mW, and on the extraction the unity-gain frequency at ff_rc_high_hot was 1.98, 2.02 and 2.04 MHz against at least 2 MHz. The third stage's source (pfet_01v8_lvt, L=0.5) drew more current as the pin fell, because its drain moved away from its diode's: on the schematic at tt it carried 463.5, 451.9 and 437.1 uA at the three inputs. The first stage's gm at ff_rc_high_hot fell 1.6% from 0.9 to 0.7 V, 0.7% from the tail's output resistance and 0.9% from the pair's slope factor, which grows as the pair's source falls. The phase margin at sf_rc_low_cold (50.3 degrees) left no room to buy bandwidth with Cc or the tail alone: on the schematic with the estimated wire loads each percent of unity-gain frequency cost about 0.19 degrees there, and each percent of power taken from the third or fourth stage cost as much.

   The third stage's source, M5a, M5b and the copy device are now L=1 with W doubled, drawn as 7 um fingers (64 in the source, two in each of the others). The source then carries 473.6, 472.9 and 470.3 uA at the three inputs, and its higher gm for its current lifts the unity-gain frequency by about 3%. The fourth-stage tail is W=44 in place of 40, which buys back the margin that the slower drive nodes cost. On the schematic, L=0.8 kept about 4 degrees more of inner-loop margin but gave only 2% of bandwidth, and L=1.2 with a tail of W=45 gave less margin at sf_rc_low_cold for more power. The doubled devices were first drawn as 14 um fingers, which made the PMOS row 7 um taller so that it ran into the first-stage mirror and Magic reported 198 problems when it wrote the GDS; 7 um fingers keep the row's height and widen it into the free space to its right. The model bench first read the transistors' loop at the first input that the loop bench printed, 0.7 V, while the model's blocks are measured at 0.9 V, so both of its loops now run at 0.9 V alone. The tail's fingers (11 um) are taller than those beside it, so its guard ring now stands 0.8 um from theirs, which cleared licon.2. The core's area is unchanged. With a 1.1 V input the pin rose above the ramping supply and the power bench's time step collapsed near 0.77 V of supply, so the power bench takes 1 fF on every node, which moved the power at 0.7 and 0.9 V by under 1 nW.

   Each figure below is the worst of the three inputs, from ``signoff sim`` on the extraction of the two commits (power on the schematic, as its row sets). ss_rc_low_cold, a crossing that CI did not hold, became the lowest phase margin at 0.7 V, and ``signoff/buffer_rc.toml`` now holds it. The start-up at the full-scale codes comes from a one-buffer copy of the start-up deck at +31 and -31 with a 10 us ramp, judged until 150 us.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Commit 85bd639
        - Commit 73854dd
      * - Unity-gain frequency
        - ff_rc_high_hot
        - 1.98 MHz (0.7 V)
        - 2.04 MHz (0.7 V)
      * - Phase margin
        - sf_rc_low_cold
        - 50.3 deg (0.9 V)
        - 50.6 deg (0.7 V)
      * - Phase margin
        - ss_rc_low_cold
        - 50.1 deg (0.7 V)
        - 50.3 deg (0.7 V)
      * - Supply power
        - tt
        - 1.0045 mW (0.7 V)
        - 0.992 mW (0.7 V)
      * - Inner-loop phase margin, schematic
        - ff
        - 66.0 deg
        - 51.6 deg
      * - Start-up after the 10 us ramp, trimmed code
        - ss
        - 7.33 us
        - 7.97 us
      * - Start-up at +31 and -31
        - tt, ss
        - 38.40, 38.39, 34.64, 34.88 us
        - 38.43, 38.44, 34.70, 34.94 us

   The loop bench now takes three operating points of the closed loop where it took one, each by gmin stepping, and its run at tt (``signoff sim signoff/buffer.toml loop --corner tt --samples 0 -j 1``, with extraction) took 74 CPU-seconds on 73854dd against 37 s for the one-input deck on e7f9b54, on a machine loaded with five other runs. A first guess held by a nodeset converged directly at tt and at the hot corners, but not at -40 C, where the mismatch run lies, so it was not kept.

Start-up at trimmed codes away from 0
   The datasheet, the README, the trim DAC document and the pending list said that the start-up row is met at the trimmed code. The sign-off's start-up bench trims each corner's nominal part, which finds code 0, and at code 0 no unit reaches n1 or the mirror's diode node, so the bench cannot see the DAC's start-up path. Parts with mismatch trim to other codes, from -4 to +6 among the 30 samples at ss in the sign-off run on commit 73854dd. The one-buffer copy of the start-up deck of the note above (10 us ramp, judged until 150 us) at code -5 gave 18.23 us at tt and 10.18 us at ss on commit 2478fed, against 10 us. The cause is the full-scale codes' own: until the DAC's start latch clears, its holder drives nunit above its final value and the units carry too much current. The documents now say that the row is met at code 0 and fails at other trimmed codes, and the item stays in ``signoff/pending``.
