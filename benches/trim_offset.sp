* Offset before and after trim over temperature and supply

* Tolerances for offsets read as differences of operating points
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vin src 0 0.9
rsource src in 10k

* Trim code at 1.8 V levels, scaled to the supply as a register's outputs would be
vmode trim_mode 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
bmode mode 0 v=v(vdd)*v(trim_mode)/1.8
bbit5 bit5 0 v=v(vdd)*v(trim5)/1.8
bbit4 bit4 0 v=v(vdd)*v(trim4)/1.8
bbit3 bit3 0 v=v(vdd)*v(trim3)/1.8
bbit2 bit2 0 v=v(vdd)*v(trim2)/1.8
bbit1 bit1 0 v=v(vdd)*v(trim1)/1.8
bbit0 bit0 0 v=v(vdd)*v(trim0)/1.8

* The buffer's blocks, with a servo at the core's non-inverting input
* In trim mode vservo at 1 lets the servo hold the pin at the input, so that a decision reads the sign of
* the open loop's imbalance where the compare window starts (design notes, operating-point benches in one run). At 0 it is
* a short.
xbias vdd 0 nbias pbias bias
xcore vdd 0 core_inp inn out bit5 bit4 bit3 bit2 bit1 bit0 mode nbias core
xswitch vdd 0 mode in out switch_inp inn decision trim_switch
vservo servo 0 0
bservo core_inp switch_inp v=v(servo)*(v(in)-v(out))
cload out 0 100p

.control
* Trim condition: 27 C, 1.8 V, 0.9 V input
option temp=27
alter vdd dc = 1.8
set trim_level = 1.8
set decision_test = "v(out) gt v(in)"
.endc

.control
* Offset before trim
op
let offset_pretrim_mv = 1000*(v(out)-v(in))
print offset_pretrim_mv
.endc

.control
alter vservo dc = 1
.endc
.include trim_rule.inc
.control
alter vservo dc = 0
echo "trim_found $trim_code"
.endc

.include trim_conditions.inc
