* Trimmed output buffer

.subckt buffer vdd vss in out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode decision
xbias vdd vss nbias pbias bias
xcore vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias core
xswitch vdd vss trim_mode in out inp inn decision trim_switch

* Wire loads between the drawn core and the blocks beside it, estimated
cwire_inp inp vss 10f
cwire_inn inn vss 10f
cwire_nbias nbias vss 20f
.ends buffer
