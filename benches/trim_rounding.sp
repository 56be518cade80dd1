* Trim search rounding on transistors
.include ../spice/buffer.spice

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

* Follower with a known offset added at the non-inverting input
xbias vdd 0 nbias pbias bias
xcore vdd 0 core_inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias core
xswitch vdd 0 trim_mode in out switch_inp inn decision trim_switch
vshift core_inp switch_inp 0
cload out 0 100p

.control
* Measure the offset at +0 and the step from codes -1 and +1
op
let supply_level = v(vdd)
set trim_level = "$&supply_level"
let offset_zero = v(out)-v(in)
set zero = "$&offset_zero"
alter vtrim0 dc = $trim_level
op
let offset_plus = v(out)-v(in)
set plus = "$&offset_plus"
alter vtrim5 dc = $trim_level
op
let offset_minus = v(out)-v(in)
let trim_step_mv = 1000*($plus - offset_minus)/2
print trim_step_mv
set step_mv = "$&trim_step_mv"
set codes_found = ""
set steps_left = ""
set rounding_count = 0

* Residual of +1.4 steps, which must round to -1
let shift = 1.4*$step_mv/1000 - $zero
alter vshift dc = $&shift
set expected = -1
.endc
.include trim_rule.inc
.include trim_rounding_check.inc

.control
* Residual of -1.4 steps, which must round to +1
let shift = -1.4*$step_mv/1000 - $zero
alter vshift dc = $&shift
set expected = 1
.endc
.include trim_rule.inc
.include trim_rounding_check.inc

.control
* Residual of -2.3 steps, which must round to +2; its last trial, +3, is rejected
let shift = -2.3*$step_mv/1000 - $zero
alter vshift dc = $&shift
set expected = 2
.endc
.include trim_rule.inc
.include trim_rounding_check.inc

.control
* Residuals of 2.4 and 2.6 steps of each sign, which lie 0.1 step from the rounding edge
let shift = 2.4*$step_mv/1000 - $zero
alter vshift dc = $&shift
set expected = -2
.endc
.include trim_rule.inc
.include trim_rounding_check.inc

.control
let shift = 2.6*$step_mv/1000 - $zero
alter vshift dc = $&shift
set expected = -3
.endc
.include trim_rule.inc
.include trim_rounding_check.inc

.control
let shift = -2.4*$step_mv/1000 - $zero
alter vshift dc = $&shift
set expected = 2
.endc
.include trim_rule.inc
.include trim_rounding_check.inc

.control
let shift = -2.6*$step_mv/1000 - $zero
alter vshift dc = $&shift
set expected = 3
.endc
.include trim_rule.inc
.include trim_rounding_check.inc

.control
echo "codes found for +1.4, -1.4, -2.3, +2.4, +2.6, -2.4 and -2.6 steps:$codes_found"
echo "steps remaining:$steps_left"
let rounding_errors = $rounding_count
print rounding_errors
.endc
