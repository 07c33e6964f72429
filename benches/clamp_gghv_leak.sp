* bw_clamp_gghv leakage: VDD current with VDD held at 1.2 V and at the corner's vddh
.param vddh=3.3

xdut vdd vss bw_clamp_gghv
vvdd vdd 0 {vddh}
vvss vss 0 0

* two points, VDD at 1.2 V and at vddh
.dc vvdd 1.2 {vddh} {vddh-1.2}

* current into VDD, which is positive for a clamp that leaks
* ngspice's find at= refuses the first point of a sweep, so 1.2 V is read in a window around it
.meas dc i_1v2_na max par('-1e9*i(vvdd)') from=1.1 to=1.3
.meas dc i_na find par('-1e9*i(vvdd)') at={vddh}
.end
