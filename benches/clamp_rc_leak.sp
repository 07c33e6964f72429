* bw_clamp_rc leakage: VDD current 100 us after a 1 us ramp of VDD to its supply
.param vdd=1.2

xdut vdd vss bw_clamp_rc
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0

* 10 ns steps, about 10000 time points at every corner
.tran 10n 100u 0 10n

.meas tran i_na find par('-1e9*i(vvdd)') at=100u
.end
