* bw_antenna leakage: the diode's reverse current with A held at VDD
.param vdd=1.2

xdut a vdd vss bw_antenna
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {vdd}

* one point, A at VDD
.dc va {vdd} {vdd} 1

.meas dc i_na max par('1e9*abs(i(va))')
.end
