* bw_esd_sec: CORE swing for a +10 V and a -10 V pulse from 50 ohm on PAD, CORE loaded by one bw_buf_8 input
.param vdd=1.2

xdut pad core vdd vss bw_esd_sec
xload core out vdd vss bw_buf_8
vvdd vdd 0 {vdd}
vvss vss 0 0

* +10 V from 1 ns and -10 V from 61 ns, each with 1 ns edges and 20 ns flat
vpulse source 0 pwl(0 0 1n 0 2n 10 22n 10 23n 0 61n 0 62n -10 82n -10 83n 0 120n 0)
rsource source pad 50

* The step is held at 10 ps, so every corner runs the same count of steps (12032 points).
.tran 10p 120n 0 10p

.meas tran vcore_max_v max v(core) from=0 to=60n
.meas tran vcore_min_v min v(core) from=60n to=120n

* PAD current at the end of each flat, into the cell
.meas tran i_high_ma find par('-1e3*i(vpulse)') at=21n
.meas tran i_low_ma find par('-1e3*i(vpulse)') at=81n
.end
