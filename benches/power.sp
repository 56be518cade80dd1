* Supply power
.include ../spice/core_open.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vin src 0 0.9
rsource src in 10k

* Buffer from the schematics, with the core's estimated wire loads
xbias vdd 0 nbias pbias bias
xcore vdd 0 inp inn out 0 0 0 0 0 0 0 nbias core_estimated
xswitch vdd 0 0 in out inp inn decision trim_switch
cwire_inp inp 0 10f
cwire_inn inn 0 10f
cwire_nbias nbias 0 20f
cload out 0 100p

* Shunt capacitance on every node
* With a 1.1 V input the pin rises above the ramping supply, and near 0.77 V of supply the time step
* collapsed for minutes. 1 fF a node lets it finish and moved the power at 0.7 and 0.9 V by under 1 nW.
.option cshunt=1e-15

* Average the settled supply current over the last 10 us, at each end of the input range and at its middle
* The third stage's quiescent current depends on the pin, so each input's power is printed and judged.
* The step is capped at 100 ns as in the follower bench. The current is settled over the window,
* and the average moved by 1.4 nA against a 20 ns cap. Only the supply is saved.
.control
save i(vdd) vdd
foreach input 0.7 0.9 1.1
  alter vin dc = $input
  echo "power at input $input V"
  tran 100n 60u 0 100n
  meas tran supply_current avg i(vdd) from=50u to=60u
  meas tran supply_voltage avg v(vdd) from=50u to=60u
  let power_mw = -supply_current*supply_voltage*1000
  print power_mw
end
.endc
