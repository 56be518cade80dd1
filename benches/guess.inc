* First guess of the buffer's operating point
* The extracted buffer at tt, 27 C, 1.8 V, code 0 and a 0.9 V input (trim_offset bench on commit
* a22c5a2), in volts above vss, or below vdd for pbias, diode, drive, drive_b, n1, n2 and pref
.param guess_out=0.900 guess_inn=0.900 guess_nbias=0.682 guess_pbias=1.237 guess_diode=0.621
+ guess_drive=0.589 guess_drive_b=0.588 guess_n1=0.622 guess_n2=0.621 guess_nunit=0.780
+ guess_pref=1.373 guess_ncopy=0.682
