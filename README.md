# reach-buffer

reach-buffer is a trimmed unity-gain output buffer for SKY130. It drives the voltage of an on-chip DAC onto a pin loaded with 100 pF, from a supply of 1.62 to 1.98 V and from -40 to 85 C. Its offset is trimmed once in production by a 6-bit signed current DAC, and after trim it stays within 1.5 mV over temperature and supply.

The amplifier has four gain stages and a single compensation capacitor. A fully differential fourth stage takes both the first stage's output (n1) and the slow second stage's inverted copy of it (n2), and its two outputs drive a push-pull third stage at the pin. Cc, one cap_mim_m3_1 from the pin to n1, therefore sits inside two Miller loops. The outer loop passes the second stage and sets the DC gain, and the inner loop bypasses it and carries the loop at high frequency. The technique follows the four-stage transconductance amplifier of Babazadeh et al. (Design of a four-stage transconductance amplifier with low chip area, Journal of the Iranian Association of Electrical and Electronics Engineers, vol. 18, no. 4, section 2).

```
               +-------------+ n1  +----------+ n2  +----------------+ drive   +-------------+
 inp --------->| first stage +--+->|  second  +---->| fourth stage   +-------->| third stage +--+-- out (pin, 100 pF)
 inn <- switch | NMOS pair,  |  |  | PMOS CS  |     | fully diff.,   +-------->| PMOS source,|  |
               | PMOS mirror |  +------------------>| inputs n1, n2  | drive_b | NMOS sink   |  |
               +------^------+  ^                   +----------------+         +-------------+  |
                      | trim DAC|                                                               |
                      |         +------------------- Cc (cap_mim_m3_1) <------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | DAC voltage, 0.7 to 1.1 V |
| out | output | pin, 100 pF |
| trim[5:0] | input | trim code, sign and magnitude (trim5 to trim0 in SPICE) |
| trim_mode | input | high opens the loop for the trim search |
| decision | output | high when the pin rose during a compare window |

The trim code runs from -31 to +31. trim[5] is the sign and trim[4:0] the magnitude. A positive code raises the output by one step of about 0.34 mV a code (extracted, trim rows under Results), and a negative code lowers it. In trim mode both amplifier inputs sit at in, the loop is open, and half a step of current is added against the sign that the code selects, so that the search returns the rounded code.

## Blocks

| Block | Source | Contents |
|---|---|---|
| bias | `xschem/bias.sch` | beta multiplier in weak inversion with res_high_po, start-up that injects current only at zero bias |
| first_stage | `xschem/first_stage.sch` | nfet_01v8_lvt pair in weak inversion, pfet_01v8_lvt mirror |
| second_stage | `xschem/second_stage.sch` | pfet_01v8_lvt common source at 0.2 uA, MOS capacitor on n2 |
| fourth_stage | `xschem/fourth_stage.sch` | nfet_01v8_lvt pair with diode-connected pfet_01v8_lvt loads |
| third_stage | `xschem/third_stage.sch` | push-pull output, 32 copies of the fourth stage's side currents |
| trim_dac | `xschem/trim_dac.sch` | sign-and-magnitude current DAC of 31 thermometer-coded unit sinks into n1 or the mirror's diode node, with the half-step cell and a start-up path that charges the unit reference during a supply ramp |
| trim_switch | `xschem/trim_switch.sch` | transmission gates that open the loop in trim mode, inverter chain to decision |
| core | `spice/core.spice`, `layout/core.tcl` | hand-written SPICE above the stages and the trim DAC, with Cc; drawn in Magic, and simulated from its extraction |
| core_open | `spice/core_open.spice` | the core's schematic with Cc broken at n1 and estimated wire loads, for the benches that stay on the schematic |
| buffer | `spice/buffer.spice` | bias, core and trim switch |
| trim_search | `rtl/trim_search.sv` | successive-approximation search of the trim code, taken through the stock OpenROAD flow by `scripts/flow.tcl` with `flow/trim_search/` |
| model | `model/buffer.va` | Verilog-A model of the buffer, compiled by OpenVAF, with parameters from the block benches in `benches/model/` |

The trim DAC's schematic is typed out by `scripts/trim_dac_schematic.tcl` (`tclsh scripts/trim_dac_schematic.tcl xschem/trim_dac.sch`), and a test checks that the committed schematic is the script's output. The other leaf schematics are edited as schematics.

## Results

The figures below come from `signoff run` on each configuration in `signoff/`, on commit 73854dd on 26 December 2026. The core is simulated from its extraction (Source "extracted"), while the bias block and the trim switch, which are not drawn, stay on their schematics. The sign-off command therefore marks every row "on the schematic". The locked corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 85 C, low R and C), sf (1.62 V, 85 C) and fs (1.62 V, -40 C). ff_rc_high_hot (ff, 1.62 V, 85 C, high R and C), sf_rc_high_hot, sf_rc_low_cold (sf, 1.62 V, -40 C, low R and C) and ss_rc_low_cold (ss, 1.62 V, -40 C, low R and C) are project corners from the corner crossings, in `signoff/buffer_rc.toml`, whose figures come from its `signoff run` on commit 8649eee, which adds ss_rc_low_cold. The loop and power benches run the input at 0.7, 0.9 and 1.1 V, and their rows give the worst of the three. The full tables of the run are written to `build/signoff/buffer/spec/table.md` and `build/signoff/buffer_rc/spec/table.md`.

| Row | Limit | Worst (where) | Source |
|---|---|---|---|
| DC open-loop gain | at least 85 dB | 116.8 dB (ff), 114.4 dB (ff_rc_high_hot) | extracted |
| Unity-gain bandwidth, 100 pF | at least 2 MHz | 2.57 MHz (sf), 2.04 MHz (ff_rc_high_hot, 0.7 V) | extracted |
| Follower phase margin | at least 50 deg | 55.7 deg (ss, 0.7 V), 50.3 deg (ss_rc_low_cold, 0.7 V) | extracted |
| Phase margin, 30 mismatch samples at ss | at least 50 deg | 54.9 deg | extracted |
| 0.7 to 1.1 V step, settling to 0.1% | at most 1.5 us | 1.11 us (ff), 1.41 us (ff_rc_high_hot) | extracted |
| 1.1 to 0.7 V step, settling to 0.1% | at most 1.5 us | 1.02 us (ff), 1.26 us (ff_rc_high_hot) | extracted |
| Post-trim offset, 30 samples, every corner | at most 1.5 mV | 0.377 mV (fs) | extracted |
| Pre-trim offset, standard deviation at ss | reported | 0.756 mV | extracted |
| Trim range, each sign | at least 10 mV | 10.17 mV (sf) | extracted |
| Largest trim step | at most 0.35 mV | 0.344 mV (fs) | extracted |
| Co-simulated search against the best code | at most 1 LSB | 0 LSB (tt, ss) | extracted and RTL |
| Supply power at tt | at most 1.0 mW | 0.992 mW (0.7 V) | schematic |
| Follower error after power-up, untrimmed | at most 3 mV | 0.191 mV (fs) | extracted |
| Start-up after 10 us and 1 ms supply ramps, at code 0 | at most 10 us | 7.97 us (ss), 6.08 us (fs), 3.72 us (tt) | extracted |
| Trim logic bench failures, unknown outputs after reset | 0 | 0, 0 | RTL |
| Model against transistors, unity-gain bandwidth at tt | at most 10% | 2.99% (2.95 against 3.04 MHz); phase margin 67.8 against 60.8 deg | model and extracted |
| Trim logic setup and hold slack, slow and fast, 5% derate | at least 0 ns | 7997 ns and 0.105 ns | OpenROAD flow |
| Trim logic routing violations | 0 | 0 | OpenROAD flow |
| DC gain, stretch | at least 100 dB | 121.5 dB (tt) | extracted |
| Input noise at 10 kHz, stretch | at most 40 nV/rtHz | 36.9 nV/rtHz (tt) | extracted |
| Mean pre-trim offset of 30 samples, stretch | -0.2 to 0.2 mV | -0.072 mV (sf) to +0.061 mV (fs) | extracted |
| Inner Miller loop crossover | at least 6 MHz | 10.3 MHz (sf), 9.22 MHz (ff_rc_high_hot) | schematic |
| Inner Miller loop phase margin | at least 45 deg | 51.6 deg (ff), 51.3 deg (ss_rc_low_cold) | schematic |
| Residuals of +1.4, -1.4, -2.3, +2.4, -2.4, +2.6 and -2.6 steps not rounded to the nearest code | 0 | 0 (every corner) | extracted |
| Trim steps that do not raise the offset | 0 | 0 (every process at 27 C, 1.8 V) | extracted |
| Largest trim step, 30 mismatch samples | at most 0.35 mV | 0.346 mV (tt) | extracted |
| Trim range, 30 mismatch samples | at least 10 mV | 10.15 mV (tt) | extracted |

The inner-loop, rounding, monotonicity and mismatch rows are the project's own. The inner loop is measured with Cc broken at n1, which the drawn core cannot offer, so those two rows stay on the schematic with estimated wire loads, and supply power is taken from the schematic as the specification sets it. The start-up bench first trims the buffer at 27 C and 1.8 V as production does, then ramps the supply at the corner and counts the time from the end of the ramp to the last exit from 1 mV of the input. The slowest start-up is at ss in the cold, where a start-up path charges the trim DAC's reference during the ramp (design notes). The unity-gain bandwidth and the phase margin are lowest at the crossings of the passives (`doc/crossings.rst`). `signoff/pending` lists each open item with its reason, and CI prints that list.

## Drawn core

The core (first, second, fourth and third stages, the trim DAC and Cc) is drawn by `layout/core.tcl`, which places the kit's device generators in batch Magic and types every route in metal1 to metal4. Every size is a variable at the top of the script. `signoff/core.toml` holds the core to zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match against `build/netlist/core.spice` (the leaf netlists below `spice/core.spice`), and one row on the extracted core. The picture is `doc/core_layout.png`.

![Core layout](doc/core_layout.png)

| Group | Arrangement |
|---|---|
| Input pair | two rows, ABBAABBA over BAABBAAB, a dummy at each end, the tail below |
| First-stage mirror | two rows of fingers in pairs, ABBAABBA over BAABBAAB, a dummy at each end, on the pair's axis |
| Third stage | PMOS source in two groups of 32 fingers with M5b between them, NMOS sink in two groups of 16 with its diode between them |
| Trim DAC | 53 rows of ten L=20 devices sharing their poly, the 16 reference stacks in the middle, units switched on alternately below and above them, two dummy rows at each edge |
| Cc | one cap_mim_m3_1 beside the fourth stage, n1 on the top plate |

The array's dummy rows share the units' gate, so their diffusions are tied to nunit and LVS drops them. A planted fault (`tests/faults/cc_plates_swapped.patch`) draws Cc with its plates swapped, and LVS catches it.

The figures below come from `signoff run signoff/core.toml` on the same commit.

| Figure | Value | Source |
|---|---|---|
| DRC errors, KLayout deck and Magic | 0 | layout |
| LVS | match | layout |
| Area | 47837 um2 (211.7 x 226.0 um), against a goal of 40000 um2, unmet after three attempts (design notes) | layout |
| Follower error, 0.9 V through 10 kohm, 100 pF, untrimmed | 0.006 mV (tt), 0.114 mV (ss), 0.097 mV (ff), 0.138 mV (sf), 0.169 mV (fs), at most 3 mV | extracted |

The follower row takes the operating point, because a transient from a supply ramp runs for several minutes a corner on the extracted DAC.

## Planted faults

Each planted fault is a patch in `tests/faults/` that the sign-off command applies to a copy of the project, whose first lines say that it is a deliberate test bug. Each must turn a passing item into a failing one. The figures in the table come from the faults check of `signoff run` on commit 73854dd, where the three faults of the buffer took 240 s.

| Patch | Slip | Caught by |
|---|---|---|
| `cc_half_size.patch` | Cc drawn at half its area, which moves the model's and the transistors' unity-gain frequency | row phase_margin (35.4 deg at fs, 0.7 V) |
| `half_step_reversed.patch` | the half-step cell steered to the same node as the code's sign | row trim_rounding (7 errors at every corner) |
| `keep_wrong_sign.patch` | the search keeps a trial bit against the wrong sign | row logic_bench (520 failures of 520 searches, RTL) |
| `cc_plates_swapped.patch` | Cc drawn with its plates swapped | LVS of the core |

## Sign-off time

A closed-loop operating point of the buffer cannot be found by Newton's method from the simulator's initial guess, because the pin and n2 sit behind stages whose transfer saturates within a few tens of millivolts, so such a point needs gmin stepping, about 5 s and 884 Newton iterations on the extraction at tt in an ngspice run with the sign-off's init file on commit fa49d96 (design notes, closed-loop operating points fell back to gmin stepping). The kit's HSPICE-compatible mode, which the sign-off command sets, starts every point of a DC sweep from that guess too. The operating-point benches (trim_offset, trim_dac, trim_rounding and the search bench's code sweep) are therefore command benches that run ngspice once each (`scripts/seeded_ops.tcl`). They hold the loop's nets and the DAC's reference with a nodeset whose values are parameters. The first point starts from a first guess, the buffer's operating point at tt in `benches/guess.inc`, from which it converges directly at every corner at 27 C and 1.8 V. Its solution then replaces the guess, and the nets that sit below the supply follow the supply when trim_offset sets 1.62 and 1.98 V. Trim decisions are read with a servo that holds the pin at the input, so that each decision is a closed loop too and reads the sign of the open loop's imbalance where the compare window starts. A held point takes 40 to 70 iterations, about 0.65 s of CPU on the extraction at tt, in ngspice runs with the sign-off's init file on commit 95466f5 (design notes, operating-point benches in one run). These benches set reltol to 1e-6, vntol to 1 nV and abstol to 1 fA, so that offsets and steps taken as differences of operating points resolve 0.2 uV. The design notes give the causes and the run times before and after (closed-loop operating points fell back to gmin stepping, operating-point benches in one run, bench run times).

The table gives each bench's runs in the buffer's sign-off, its longest run and the sum of its runs, from the buffer's sign-off in the clean-clone CI run on commit 1cc0b46, 26 December 2026 (`tclsh scripts/bench_times.tcl --markdown build/signoff/buffer/spec`). A run's time is the time between the first and the last file written in its folder. With eight runs on eight cores it is close to the run's CPU time. In that run the buffer's rows took 1173 s and its planted faults 172 s, and every row's values were those of the runs on commits 73854dd and 8649eee under Results. The loop bench runs three inputs, so it takes three closed-loop operating points and their gmin stepping where it took one: a run at tt took 74 CPU-seconds against 37 s with one input on a slower machine (design notes, power and bandwidth at the low end of the input range). The time depends on the machine: in the clean-clone CI run on commit 9d22255, with the same benches, the bench runs added up to 254.1 minutes and the start-up bench's longest run took 880 s, against 151.5 minutes and 458 s here.

| Bench | Runs | Longest run (s) | All runs (min) |
|---|---|---|---|
| trim_offset | 150 | 48 | 54.8 |
| startup | 5 | 458 | 32.2 |
| loop | 35 | 49 | 24.0 |
| trim_dac | 35 | 35 | 17.9 |
| trim_search | 2 | 187 | 5.9 |
| follower | 5 | 73 | 5.1 |
| step | 5 | 53 | 4.1 |
| trim_rounding | 5 | 51 | 3.7 |
| model | 1 | 94 | 1.6 |
| flow | 1 | 66 | 1.1 |
| inner_loop | 5 | 9 | 0.7 |
| power | 1 | 19 | 0.3 |
| noise | 1 | 8 | 0.1 |
| logic | 1 | 1 | 0.0 |
| all | | | 151.5 |

## Use

You need the sign-off command `signoff`, which is installed on the machine and which the project uses as it is. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. You also need ngspice 45 with its d_cosim Icarus interface, xschem, Icarus Verilog 13, Magic, netgen, KLayout, OpenVAF, tclsh, the OpenROAD flow under `FLOW_HOME` with OpenROAD and Yosys, and the sky130A PDK under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, builds the trim logic and runs the follower bench at the typical corner |
| `make test` | builds everything, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs the project's own tests |
| `make layout` | draws the core with `layout/core.tcl` in batch Magic and writes `build/layout/core.gds` |
| `make doc/core_layout.png` | redraws the committed picture of the core with `scripts/layout_picture.py` |
| `make model` | compiles `model/buffer.va` with OpenVAF into `build/model/buffer.osdi` |
| `make flow` | takes the trim search through the stock OpenROAD flow at slow and fast corners (`doc/flow.rst`) |
| `make production` | runs the production trim procedure on the transistors at tt and ss, outside CI |
| `make production-model` | runs the same procedure on the model over 300 mismatch draws, outside CI |
| `make datasheet-plots` | redraws the datasheet's curves in `doc/plots/` from the last `signoff run` of the buffer, installing gnuplot if it is missing |
| `make crossings` | runs the loop, inner-loop, step, follower, start-up and rounding benches once at the corner crossings, outside CI (`doc/crossings.rst`) |

`.ci/run` installs the Debian packages that the flow uses and calls `make test`. Its last run, in a clean clone on 8 cores with an empty HOME on 26 December 2026, on commit 1cc0b46, took 1496 s (25 minutes), within the 30 minutes that CI aims at. buffer came out SIGNOFF PASS, with its rows in 1173 s and its three planted faults caught in 172 s, buffer_rc SIGNOFF PASS and core SIGNOFF OPEN on its area goal alone, and the own tests gave 113 passed, 0 failed. The run before it, on commit 9d22255 with the same benches on a slower machine, took 2425 s (40 minutes), over the aim, so the aim holds on a machine as fast as that of the last run.

## Documents

- `doc/datasheet.rst`: the datasheet, with its curves in `doc/plots/`.
- `doc/model.rst`: the Verilog-A model, its equations and where each parameter comes from.
- `doc/flow.rst`: the trim search through the OpenROAD flow, with its constraints and figures.

- `doc/design_review.rst`: faults found in the plan and the test or run that covers each.
- `doc/design_notes.rst`: design failures met while building the buffer, with cause and fix.
- `doc/crossings.rst`: the corner crossings, how to run them and the figures of the latest run.
- `doc/trim_dac.rst`: the trim DAC, its current chain and the share of each device in the step's spread.
