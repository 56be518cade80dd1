Trim search flow
================

The trim search (`rtl/trim_search.sv`) is taken through the stock OpenROAD flow on sky130hd, from the SystemVerilog source to a routed GDS. Yosys reads the source with its built-in slang front end, and the flow then floorplans, places, builds the clock tree, routes and writes the final reports. Its design configuration is `flow/trim_search/config.mk` with the constraints in `flow/trim_search/constraint.sdc`, and the flow itself is used as installed under ``$FLOW_HOME``.

Run it with either command from the project's root:

.. code-block:: sh

   make flow
   tclsh scripts/flow.tcl

The script empties `build/flow/`, runs the stages synth, floorplan, place, cts, route and finish one after another on two cores, and prints each stage's time. Logs, reports, results and objects go to `build/flow/`, and the make output to `build/flow/flow.log`. The script fails if the flow writes anything under ``$FLOW_HOME``. It then prints its figures as ``name = number`` lines. The sign-off command runs the same script as the command bench ``flow`` in `signoff/buffer.toml`.

Constraints
-----------

The clock is 100 kHz (10 us period), as the search needs no more. Every port other than the clock has a budget of 2 us (20% of the period) for setup and 0 for hold. The budgets count from the mean clock arrival at the registers, which exists only once the clock tree is built. The stock repair after the clock tree is therefore skipped, and `flow/trim_search/post_cts.tcl` reads the constraints again with the built tree before it repairs timing and legalises the placement. The reset is asynchronous, and its recovery and removal checks count as setup and hold.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock period
     - 10000 ns
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - Input and output delay
     - 2000 ns max, 0 min, from the mean clock arrival
   * - Input driver
     - sky130_fd_sc_hd__buf_2
   * - Output load
     - 20 fF
   * - Derate
     - 0.95 early, 1.05 late, on cells and nets
   * - Setup and hold repair margin
     - 0.1 ns
   * - Core utilisation
     - 30% at the floorplan

Corners
-------

The platform defines only the typical Liberty, which synthesis uses. The configuration sets CORNERS to slow and fast and names the kit's slow and fast Liberty itself, so the platform stays stock. Placement, clock tree and routing repair at both corners in one session, and the final report times both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Process
     - Supply
     - Temperature
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - ss
     - 1.60 V
     - -40 C
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - ff
     - 1.95 V
     - -40 C

The fast Liberty is characterised at 1.95 V, 30 mV under the 1.98 V maximum of the supply. The kit has no view at 1.98 V.

Figures
-------

After the final report, `flow/trim_search/corner_slack.tcl` writes the worst slack of each path group at each corner to `6_corner_slack.rpt`. The script takes the worst over the groups and the two corners, and checks it against the worst setup and hold slack in the flow's final metrics. ``route_violations`` is the detailed router's DRC count after its last iteration plus the nets that the final antenna check reports. The DRC count must match the violations listed in `5_route_drc.rpt`. A missing report, metric or section, or a line that cannot be read, stops the script with a non-zero exit. The parsing is in `scripts/flow_figures.tcl` and is tested by `tests/flow_figures.test`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - setup_slack_ns (worst, at slow)
     - 7997.35 ns
     - flow_setup, at least 0
   * - hold_slack_ns (worst, at fast)
     - 0.1048 ns
     - flow_hold, at least 0
   * - setup_slack_fast_ns
     - 7999.09 ns
     -
   * - hold_slack_slow_ns
     - 0.4438 ns
     -
   * - route_violations
     - 0
     - flow_route, at most 0

These figures come from ``signoff sim signoff/buffer.toml flow --corner tt``, run on 25 December 2026 on two cores, which took 75 s in all. ``tclsh scripts/flow.tcl`` alone took 63 s and gave the same figures. The hold slack at fast sits at the repair margin of 0.1 ns, which the repair after the clock tree left with one hold buffer.

The routed block has 176 standard cells with 1221 um² of cell area, 40% of its 55.5 um square core, on a die of 61.0 um by 61.0 um. The cells are 19 flip-flops, 78 multi-input gates, 18 inverters, 13 buffers from timing repair, 4 clock buffers and 44 tap cells, and 302 fill cells fill the rest of the rows.

.. image:: trim_search_layout.png
   :alt: Routed trim search

The picture is made from the final GDS by `scripts/layout_picture.py`, after a run of the flow:

.. code-block:: sh

   $PYTHON_EXE scripts/layout_picture.py build/flow/results/sky130hd/trim_search/base/6_final.gds doc/trim_search_layout.png 600
