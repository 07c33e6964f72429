* sg13g2_inv_8 from the kit's schematic netlist at typ_1p20V_25C, the second simulation of the same-bench Liberty
* KIT stands for the kit's folder, which the test puts in before the run.
.lib KIT/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include KIT/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4

* both edges at the comparison point: 18.6 ps from 20% to 80%, so 31 ps in all, into 187.2 fF
xtiming y a vdd 0 sg13g2_inv_8
vdd vdd 0 1.2
va a 0 pulse(0 1.2 200p 31p 31p 2000p 10n)
cy y 0 187.2f

* input charge at the smallest index load
xcharge yc ac vddc 0 sg13g2_inv_8
vddc vddc 0 1.2
vac ac 0 pulse(0 1.2 200p 31p 31p 2000p 10n)
cyc yc 0 1f

* the two input states at rest
xlow yl 0 vddl 0 sg13g2_inv_8
vddl vddl 0 1.2
xhigh yh ah vddh 0 sg13g2_inv_8
vddh vddh 0 1.2
vah ah 0 1.2

.tran 0.2p 4400p 0 0.2p

.meas tran delay_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran delay_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.meas tran slew_fall trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.meas tran slew_rise trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
.meas tran charge_rising integ i(vac) from=100p to=2200p
.meas tran charge_falling integ i(vac) from=2200p to=4300p
.meas tran supply_charge integ i(vdd) from=100p to=4300p
.meas tran current_low find i(vddl) at=0
.meas tran current_high find i(vddh) at=0
.meas tran current_input find i(vah) at=0
.end
