* bw_antenna leakage, planted fault of tests/test_antenna.py: the diode the other way round
.param vdd=1.2

xdut vss vdd a bw_antenna
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {vdd}

* one point, A at VDD
.dc va {vdd} {vdd} 1

.meas dc i_na max par('1e9*abs(i(va))')
.end
