* Trim search rounding on transistors
.include ../spice/buffer.spice

* Tolerances for offsets read as differences of operating points
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vin src 0 0.9
rsource src in 10k

* Trim inputs
vmode trim_mode 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Follower with a known offset added at the non-inverting input, and a servo in series
* In trim mode vservo at 1 lets the servo hold the pin at the input, so that a decision reads the sign of
* the open loop's imbalance where the compare window starts (design notes, operating-point benches in one run). At 0 it is
* a short.
xbias vdd 0 nbias pbias bias
xcore vdd 0 core_inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias core
xswitch vdd 0 trim_mode in out switch_inp inn decision trim_switch
vservo servo 0 0
bservo core_inp shifted v=v(servo)*(v(in)-v(out))
vshift shifted switch_inp 0
cload out 0 100p

.control
* Residuals in steps at the non-inverting input, and the codes that the search must round them to
* The -2.3 case ends on a rejected trial of +3; the 2.4 and 2.6 cases lie 0.1 step from the rounding edge.
set residual_steps = ( 1.4 -1.4 -2.3 2.4 2.6 -2.4 -2.6 )
set expected_codes = ( -1 1 2 -2 -3 2 3 )
.endc
