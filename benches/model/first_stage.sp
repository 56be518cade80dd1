* First stage transconductance and output conductance
.include follower_dc.inc

* Hold n1's loads, and drive them for the output conductance
chold n1 hold 1
vhold hold 0 dc 0 ac 0

.control
alter vin acmag=1
ac dec 20 0.01 1e9
let transconductance = -i(vsense)/(v(inp)-v(inn))
let input_admittance = i(vinput)/v(inp)
wrdata first_stage_transfer.txt real(transconductance) imag(transconductance) real(input_admittance) imag(input_admittance)

alter vin acmag=0
alter vhold acmag=1
ac dec 20 0.01 1e9
let conductance = -i(vsense)/v(n1)
wrdata first_stage_output.txt real(conductance) imag(conductance)
.endc
