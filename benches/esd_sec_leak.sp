* bw_esd_sec leakage: the largest current from PAD, VDD or VSS with PAD held at VSS and at VDD
.param vdd=1.2

xdut pad core vdd vss bw_esd_sec
vvdd vdd 0 {vdd}
vvss vss 0 0
vpad pad 0 0

* two points, PAD at 0 V and at VDD
.dc vpad 0 {vdd} {vdd}

.meas dc i_pad_na max par('1e9*abs(i(vpad))')
.meas dc i_vdd_na max par('1e9*abs(i(vvdd))')
.meas dc i_vss_na max par('1e9*abs(i(vvss))')
.meas dc i_na param='max(max(i_pad_na, i_vdd_na), i_vss_na)'
.end
