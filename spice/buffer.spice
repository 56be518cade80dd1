* Trimmed output buffer

.include core.spice
.include core_open.spice

.subckt buffer vdd vss in out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode decision
xbias vdd vss nbias pbias bias
xcore vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias core_estimated
xswitch vdd vss trim_mode in out inp inn decision trim_switch

* Wire loads, estimated
cwire_inp inp vss 10f
cwire_inn inn vss 10f
cwire_nbias nbias vss 20f
.ends buffer
