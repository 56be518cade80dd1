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
let shift = 1.4*($plus - offset_minus)/2 - $zero
set shift_low = "$&shift"
let shift = -1.4*($plus - offset_minus)/2 - $zero
set shift_high = "$&shift"

* Residual of +1.4 steps, which must round to -1
alter vshift dc = $shift_low
.endc
.include trim_rule.inc

.control
set code_for_positive = $trim_code

* Residual of -1.4 steps, which must round to +1
alter vshift dc = $shift_high
.endc
.include trim_rule.inc

.control
set code_for_negative = $trim_code
echo "codes found for +1.4 and -1.4 steps: $code_for_positive $code_for_negative"
let rounding_errors = ($code_for_positive ne -1)+($code_for_negative ne 1)
print rounding_errors
.endc
