Corner crossings
================

The locked corners pair each process with one supply, one temperature and one set of passives: high R and C go with ss in the cold, low R and C with ff in the heat. The buffer's speed depends on more than the transistors. The bias current goes as kT/(qR) and gm1 as I/(n·kT/q), so the unity-gain frequency goes as 1/(R·Cc), while the inner Miller loop's crossover follows R but not Cc. Low C therefore costs phase margin, and high R with high C costs bandwidth, whatever the process. The crossings are the combinations that the specification's ranges allow and the locked corners miss. Each block's shortest bench runs once at every crossing, outside CI.

Running the crossings
---------------------

You run them with::

   make crossings

which netlists the schematics and calls::

   signoff sim crossings/buffer.toml loop inner_loop step follower startup trim_rounding \
       --corner CORNERS --samples 0 -j 2 --out build/signoff/crossings

with the 24 corners below. The run took about 7.5 minutes on two cores on the schematics of the first cut. On the extracted core with the thermometer DAC, whose operating points are ten times slower, expect several hours. signoff prints each bench's figures and each row's verdict, and writes the table to ``build/signoff/crossings/spec/table.md``. The corners are defined in ``crossings/buffer.toml``, which includes ``signoff/buffer.toml``, so that CI never runs them. Four of them are also held in ``signoff/buffer_rc.toml`` (see below).

.. list-table:: Benches run at each crossing
   :header-rows: 1
   :widths: 20 30 50

   * - Bench
     - Block
     - Rows
   * - loop
     - amplifier
     - gain_dc, ugb, phase_margin
   * - inner_loop
     - amplifier
     - inner_loop_crossover, inner_loop_margin
   * - step
     - amplifier and trim switch
     - settle_rise, settle_fall
   * - follower
     - whole buffer after power-up, bias included
     - follow
   * - startup
     - bias start-up and whole buffer, 10 us and 1 ms ramps
     - startup
   * - trim_rounding
     - trim DAC, trim switch and decision chain
     - trim_rounding

The offset, the DAC's range and step, the co-simulated search, the noise and the power were not run at the crossings. Mismatch was not run there either.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ff_cold_low
     - ff
     - 1.62 V
     - -40 C
     - typical
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - typical
   * - PROCESS_rc_high_cold, PROCESS_rc_high_hot
     - tt, ss, ff, sf, fs
     - 1.62 V
     - -40 C, 85 C
     - high
   * - PROCESS_rc_low_cold, PROCESS_rc_low_hot
     - tt, ss, ff, sf, fs
     - 1.62 V
     - -40 C, 85 C
     - low

The R and C crossings run at 1.62 V, because the low supply is the worse one for every figure that these benches measure. At ff_rc_high_hot, sf_rc_low_cold and ss_rc_high_cold, the same benches at 1.98 V (``--at vdd=1.98``) gave a higher unity-gain frequency (2.16 against 2.09 MHz at ff_rc_high_hot), more phase margin (55.1 against 51.3 degrees at sf_rc_low_cold), shorter settling (1.35 against 1.38 us), a smaller follower error (0.77 against 0.93 mV) and a shorter start-up (1.7 against 4.6 us). ss_rc_high_cold is the locked ss corner and is run again for the table.

Results
-------

Every figure below comes from one run of ``make crossings`` on 24 December 2026, on the schematic netlists with the estimated wire loads of the core and with the binary trim DAC of the first cut. Nothing in this table is from an extracted layout. Follower and start-up give the worst of their inputs and ramps.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 8 8 8 8 8 8 8

   * - Corner
     - Gain (dB)
     - UGB (MHz)
     - PM (deg)
     - Inner UGB (MHz)
     - Inner PM (deg)
     - Rise (us)
     - Fall (us)
     - Follow (mV)
     - Start-up (us)
     - Rounding errors
   * - ss_hot
     - 107.7
     - 3.05
     - 58.2
     - 12.4
     - 68.6
     - 1.01
     - 0.94
     - 0.86
     - 0.3
     - 0
   * - ff_hot_low
     - 104.1
     - 2.59
     - 60.1
     - 10.9
     - 68.8
     - 1.25
     - 1.17
     - 0.75
     - 0.6
     - 0
   * - ff_cold_low
     - 107.2
     - 2.61
     - 58.1
     - 10.9
     - 71.1
     - 1.14
     - 1.02
     - 0.77
     - 3.4
     - 0
   * - ff_cold_high
     - 109.4
     - 2.74
     - 60.4
     - 12.7
     - 70.7
     - 1.11
     - 1.00
     - 0.66
     - 0.5
     - 0
   * - tt_rc_high_cold
     - 106.9
     - 2.32
     - 58.5
     - 10.7
     - 72.6
     - 1.11
     - 0.92
     - 0.84
     - 3.7
     - 0
   * - tt_rc_high_hot
     - 106.5
     - 2.28
     - 60.8
     - 10.7
     - 70.3
     - 1.23
     - 1.13
     - 0.79
     - 0.5
     - 0
   * - tt_rc_low_cold
     - 107.5
     - 3.64
     - 54.8
     - 13.3
     - 69.1
     - 0.89
     - 0.80
     - 0.87
     - 2.2
     - 0
   * - tt_rc_low_hot
     - 107.1
     - 3.59
     - 56.8
     - 13.0
     - 66.7
     - 1.00
     - 0.94
     - 0.81
     - 0.3
     - 0
   * - ss_rc_high_cold
     - 106.6
     - 2.54
     - 57.1
     - 11.5
     - 72.5
     - 0.97
     - 0.78
     - 0.93
     - 4.6
     - 0
   * - ss_rc_high_hot
     - 107.4
     - 2.47
     - 59.9
     - 11.4
     - 70.3
     - 1.11
     - 1.00
     - 0.85
     - 0.6
     - 0
   * - ss_rc_low_cold
     - 107.3
     - 3.96
     - 53.0
     - 14.1
     - 68.8
     - 0.78
     - 0.69
     - 0.95
     - 2.9
     - 0
   * - ss_rc_low_hot
     - 108.0
     - 3.88
     - 55.7
     - 13.8
     - 66.4
     - 0.91
     - 0.85
     - 0.88
     - 0.2
     - 0
   * - ff_rc_high_cold
     - 107.0
     - 2.11
     - 59.5
     - 9.8
     - 72.6
     - 1.27
     - 1.09
     - 0.75
     - 4.1
     - 0
   * - ff_rc_high_hot
     - 103.8
     - 2.09
     - 61.6
     - 9.9
     - 70.4
     - 1.38
     - 1.27
     - 0.74
     - 0.7
     - 0
   * - ff_rc_low_cold
     - 107.5
     - 3.33
     - 56.0
     - 12.3
     - 69.2
     - 1.01
     - 0.93
     - 0.78
     - 2.6
     - 0
   * - ff_rc_low_hot
     - 104.5
     - 3.32
     - 57.8
     - 12.2
     - 66.8
     - 1.12
     - 1.05
     - 0.76
     - 0.6
     - 0
   * - sf_rc_high_cold
     - 106.0
     - 2.22
     - 55.4
     - 9.2
     - 72.5
     - 1.09
     - 0.83
     - 0.55
     - 4.3
     - 0
   * - sf_rc_high_hot
     - 107.1
     - 2.20
     - 59.1
     - 9.7
     - 71.0
     - 1.20
     - 1.07
     - 0.49
     - 0.7
     - 0
   * - sf_rc_low_cold
     - 106.6
     - 3.47
     - 51.3
     - 11.6
     - 69.2
     - 0.86
     - 0.74
     - 0.59
     - 2.8
     - 0
   * - sf_rc_low_hot
     - 107.6
     - 3.46
     - 55.1
     - 12.0
     - 67.4
     - 0.97
     - 0.90
     - 0.52
     - 0.2
     - 0
   * - fs_rc_high_cold
     - 107.3
     - 2.42
     - 61.2
     - 12.1
     - 71.6
     - 1.17
     - 1.05
     - 1.17
     - 3.4
     - 0
   * - fs_rc_high_hot
     - 98.8
     - 2.35
     - 62.5
     - 11.5
     - 69.5
     - 1.30
     - 1.21
     - 1.27
     - 0.5
     - 0
   * - fs_rc_low_cold
     - 107.8
     - 3.80
     - 57.4
     - 14.7
     - 68.0
     - 0.95
     - 0.89
     - 1.20
     - 2.8
     - 0
   * - fs_rc_low_hot
     - 100.0
     - 3.71
     - 58.3
     - 13.8
     - 65.8
     - 1.06
     - 1.01
     - 1.27
     - 0.2
     - 0

Every binding row holds at every crossing. The limits are 85 dB, 2 MHz, 50 degrees, 6 MHz and 45 degrees for the inner loop, 1.5 us for settling, 3 mV for the follower, 10 us for start-up and no rounding error. The edges are the unity-gain frequency at ff_rc_high_hot (2.09 MHz), the phase margin at sf_rc_low_cold (51.3 degrees) and the rising step at ff_rc_high_hot (1.38 us). Because the run replaces every row's corners with the crossings, signoff also judges the stretch gain row there, which binds only at tt. It prints that row as missed at fs_rc_high_hot, where the gain is 98.8 dB against the stretch goal of 100 dB.

Cases that the first cut missed
-------------------------------

The loop and step benches, run at the same corners on the first cut (Cc of 24 x 24 um, 25 copies in the third stage, the first wire estimate), missed two rows. Its other benches were not run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Corner
     - First cut
     - Now
   * - ugb
     - ff_rc_high_hot
     - 1.81 MHz
     - 2.09 MHz
   * - ugb
     - ff_rc_high_cold
     - 1.83 MHz
     - 2.11 MHz
   * - ugb
     - sf_rc_high_hot
     - 1.91 MHz
     - 2.20 MHz
   * - ugb
     - sf_rc_high_cold
     - 1.94 MHz
     - 2.22 MHz
   * - ugb
     - tt_rc_high_hot
     - 1.96 MHz
     - 2.28 MHz
   * - phase_margin
     - sf_rc_low_cold
     - 48.1 deg
     - 51.3 deg

The design notes give the cause and the mend. The worst case of each row is kept as a corner of ``signoff/buffer_rc.toml``, ff_rc_high_hot for the bandwidth and sf_rc_low_cold for the phase margin, where CI runs the loop, step and inner-loop rows. Neither case can be reached with ``at`` at a locked corner, because the locked corners fix R and C by process.

Loop on the extracted core
--------------------------

After the core was drawn and the thermometer DAC was in place, the loop bench ran again at the 24 crossings on the extracted core::

   signoff sim crossings/buffer.toml loop --corner CORNERS --samples 0 -j 2

on 25 December 2026. The other benches were not run again at the crossings, because each takes minutes a corner on the extracted DAC.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Gain (dB)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
   * - ss_hot
     - 107.7
     - 2.75
     - 58.9
   * - ff_hot_low
     - 104.0
     - 2.29
     - 61.5
   * - ff_cold_low
     - 107.1
     - 2.48
     - 58.6
   * - ff_cold_high
     - 109.3
     - 2.60
     - 60.8
   * - tt_rc_high_cold
     - 106.9
     - 2.26
     - 58.2
   * - tt_rc_high_hot
     - 106.5
     - 2.05
     - 61.5
   * - tt_rc_low_cold
     - 107.4
     - 3.44
     - 55.0
   * - tt_rc_low_hot
     - 107.0
     - 3.15
     - 58.4
   * - ss_rc_high_cold
     - 106.7
     - 2.50
     - 56.3
   * - ss_rc_high_hot
     - 107.5
     - 2.25
     - 60.3
   * - ss_rc_low_cold
     - 107.3
     - 3.78
     - 52.5
   * - ss_rc_low_hot
     - 108.0
     - 3.44
     - 56.8
   * - ff_rc_high_cold
     - 106.9
     - 2.04
     - 59.8
   * - ff_rc_low_cold
     - 107.4
     - 3.12
     - 56.9
   * - ff_rc_low_hot
     - 104.4
     - 2.89
     - 59.8
   * - sf_rc_high_cold
     - 105.9
     - 2.10
     - 53.5
   * - sf_rc_high_hot
     - 106.9
     - 1.93
     - 59.9
   * - sf_rc_low_hot
     - 107.5
     - 2.94
     - 56.9
   * - fs_rc_high_cold
     - 107.4
     - 2.39
     - 60.4
   * - fs_rc_high_hot
     - 99.3
     - 2.14
     - 62.8
   * - fs_rc_low_cold
     - 107.9
     - 3.63
     - 57.1
   * - fs_rc_low_hot
     - 100.5
     - 3.29
     - 59.4
   * - ff_rc_high_hot
     - 103.7
     - 1.87
     - 62.7
   * - sf_rc_low_cold
     - 106.5
     - 3.16
     - 49.5

Three cases miss on the extraction: the unity-gain frequency at ff_rc_high_hot (1.87 MHz) and at sf_rc_high_hot (1.93 MHz), and the phase margin at sf_rc_low_cold (49.5 degrees). The stretch gain at fs_rc_high_hot is 99.3 dB. These three corners are held in ``signoff/buffer_rc.toml``, which CI runs, and the misses stood in ``signoff/pending`` until attempt 2.

The loop bench runs the input at 0.7, 0.9 and 1.1 V. On the circuit of commit 73854dd (design notes, power and bandwidth at the low end of the input range) it ran at the 24 crossings on the extracted core, with the same command, on 26 December 2026. Each figure below is the worst of the three inputs. At every crossing the gain is lowest at 1.1 V, and the unity-gain frequency and the phase margin are lowest at 0.7 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Gain (dB)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
   * - ss_hot
     - 119.1
     - 3.01
     - 57.8
   * - ff_hot_low
     - 114.6
     - 2.51
     - 61.1
   * - ff_cold_low
     - 119.9
     - 2.74
     - 58.9
   * - ff_cold_high
     - 122.2
     - 2.85
     - 60.0
   * - tt_rc_high_cold
     - 120.1
     - 2.48
     - 58.5
   * - tt_rc_high_hot
     - 117.6
     - 2.24
     - 61.4
   * - tt_rc_low_cold
     - 120.5
     - 3.81
     - 54.2
   * - tt_rc_low_hot
     - 117.7
     - 3.48
     - 57.1
   * - ss_rc_high_cold
     - 120.1
     - 2.75
     - 55.7
   * - ss_rc_high_hot
     - 119.1
     - 2.46
     - 59.7
   * - ss_rc_low_cold
     - 120.5
     - 4.16
     - 50.3
   * - ss_rc_low_hot
     - 119.1
     - 3.78
     - 54.8
   * - ff_rc_high_cold
     - 119.7
     - 2.23
     - 60.4
   * - ff_rc_low_cold
     - 120.1
     - 3.46
     - 56.7
   * - ff_rc_low_hot
     - 114.7
     - 3.19
     - 58.8
   * - sf_rc_high_cold
     - 118.5
     - 2.32
     - 55.4
   * - sf_rc_high_hot
     - 118.7
     - 2.10
     - 59.5
   * - sf_rc_low_hot
     - 118.7
     - 3.23
     - 55.1
   * - fs_rc_high_cold
     - 120.1
     - 2.62
     - 59.2
   * - fs_rc_high_hot
     - 111.4
     - 2.34
     - 61.7
   * - fs_rc_low_cold
     - 120.4
     - 3.97
     - 54.3
   * - fs_rc_low_hot
     - 111.8
     - 3.60
     - 56.9
   * - ff_rc_high_hot
     - 114.4
     - 2.04
     - 62.5
   * - sf_rc_low_cold
     - 118.8
     - 3.55
     - 50.6

Every crossing meets the three loop rows. The edges are the unity-gain frequency at ff_rc_high_hot (2.04 MHz) and the phase margin at ss_rc_low_cold (50.3 degrees, 54.0 at 0.9 V) and sf_rc_low_cold (50.6 degrees). The other benches were not run again at the crossings.
