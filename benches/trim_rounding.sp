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
xcore vdd 0 core_inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias core_estimated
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
let shift = 1.4*($plus - offset_minus)/2 - $zero
set shift_low = "$&shift"
let shift = -1.4*($plus - offset_minus)/2 - $zero
set shift_high = "$&shift"
let shift = -2.3*($plus - offset_minus)/2 - $zero
set shift_two = "$&shift"

* Residual of +1.4 steps, which must round to -1
alter vshift dc = $shift_low
.endc
.include trim_rule.inc

.control
set code_for_positive = $trim_code

* The code must be left applied, with no more than half a step remaining
op
let residual = abs(1000*(v(out)-v(in))/$step_mv)
set residual_positive = "$&residual"

* Residual of -1.4 steps, which must round to +1
alter vshift dc = $shift_high
.endc
.include trim_rule.inc

.control
set code_for_negative = $trim_code
op
let residual = abs(1000*(v(out)-v(in))/$step_mv)
set residual_negative = "$&residual"

* Residual of -2.3 steps, which must round to +2; its last trial, +3, is rejected
alter vshift dc = $shift_two
.endc
.include trim_rule.inc

.control
set code_for_two = $trim_code
op
let residual_two = abs(1000*(v(out)-v(in))/$step_mv)
echo "codes found for +1.4, -1.4 and -2.3 steps: $code_for_positive $code_for_negative $code_for_two"
echo "steps remaining: $residual_positive $residual_negative $&residual_two"
let rounding_errors = ($code_for_positive ne -1)+($code_for_negative ne 1)+($code_for_two ne 2)+($residual_positive gt 0.5)+($residual_negative gt 0.5)+(residual_two gt 0.5)
print rounding_errors
.endc
