* bw_clamp_rc power-up: peak clamp current while VDD ramps from 0 V to its supply in 1 us
.param vdd=1.2

xdut vdd vss bw_clamp_rc
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0

* An extracted cell has no branch of the clamp's drain alone, so a copy of the clamp device sees the
* same VDD with its gate on the cell's clamp gate (net gate, labelled in the layout). The copy is drawn
* as the layout draws MCLAMP, 67 fingers of 1.5 by 0.13 um, each with the kit's share of the diffusions
* of a 67-finger device. Its drain current is the clamp's, and the supply's charging of the cell is left out.
egate copy_gate 0 xdut.gate 0 1
vsense vdd copy_drain 0
xcopy copy_drain copy_gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=67 as=0.288358p ad=0.288358p ps=1.90687u pd=1.90687u

* 1 ns steps, about 2000 time points at every corner
.tran 1n 2u 0 1n

.meas tran i_peak_ma max par('1e3*i(vsense)')
.end
