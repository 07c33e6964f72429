* bw_clamp_gghv: VDD swing for a 50 mA current pulse pulled out of and pushed into an unpowered VDD, VSS at 0 V

* one clamp for each pulse, so that neither starts from the other's tail
xreverse vdd_reverse vss bw_clamp_gghv
xforward vdd_forward vss bw_clamp_gghv
vvss vss 0 0

* 50 mA from 1 ns, 1 ns edges and 20 ns flat, out of one VDD and into the other
ireverse vdd_reverse 0 pwl(0 0 1n 0 2n 50m 22n 50m 23n 0 30n 0)
iforward 0 vdd_forward pwl(0 0 1n 0 2n 50m 22n 50m 23n 0 30n 0)

* The step is held at 10 ps, so every corner runs the same count of steps.
.tran 10p 30n 0 10p

.meas tran vdd_min_v min v(vdd_reverse)
.meas tran vdd_max_v max v(vdd_forward)
.end
