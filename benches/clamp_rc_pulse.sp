* bw_clamp_rc: peak VDD for a 50 mA pulse into an unpowered VDD, VSS at 0 V

* VDD is driven by the pulse alone, so the deck takes no supply
xdut vdd vss bw_clamp_rc
vvss vss 0 0

* 50 mA from 1 ns, with a 1 ns rise, 20 ns flat and 1 ns fall
ipulse 0 vdd pwl(0 0 1n 0 2n 50m 22n 50m 23n 0 60n 0)

* The step is held at 10 ps, so every corner runs the same count of steps.
.tran 10p 60n 0 10p

.meas tran vdd_max_v max v(vdd)
.end
