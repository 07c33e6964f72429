# RC-triggered rail clamp (bw_clamp_rc)

bw_clamp_rc guards VDD against VSS. A chain of rppd sections from VDD and a thin-oxide MOS capacitor to VSS form an RC node with a time constant of about 40 ns. The node drives an inverter, and the inverter drives the gate of a 100 um sg13_lv_nmos from VDD to VSS. When a fast event hits an unpowered VDD, the capacitor holds the node at VSS, the inverter pulls the clamp's gate up with VDD and the clamp conducts. A normal power-up is a thousand times slower, so the node follows VDD, the inverter keeps the clamp's gate at VSS and the clamp stays off.

The cell is drawn on 307 sites (147.36 um by 7.56 um, 1114.04 um2), and every bench figure on this page comes from its extracted netlist.

| Pin | Direction | Use |
| --- | --- | --- |
| VDD | inout | power, the 1.2 V rail that the cell guards |
| VSS | inout | ground |

| Device | Kit device | Size | Terminals |
| --- | --- | --- | --- |
| R1 to R4 | rppd | four sections of w 0.5 um, l 40 um, in series | VDD, r1, r2, r3, rc, body at VSS |
| MCAP | sg13_lv_nmos | 5 fingers of 1.5 by 5.0 um (37.5 um2 of gate) | gate rc, drain, source and bulk at VSS |
| MP | sg13_lv_pmos | 10 fingers of 2.0 by 0.13 um (20 um) | drain gate, gate rc, source and bulk at VDD |
| MN | sg13_lv_nmos | 1 finger of 1.0 by 1.0 um | drain gate, gate rc, source and bulk at VSS |
| MCLAMP | sg13_lv_nmos | 67 fingers of 1.5 by 0.13 um (100.5 um) | drain VDD, gate gate, source and bulk at VSS |

The internal nets are r1, r2 and r3 inside the chain, rc (the RC node) and gate (the clamp's gate).

## Normal operation

At rest the node sits at VDD, the inverter holds the clamp's gate at VSS, and the VDD current is the sum of four small currents: the clamp's off current, the gate leakage of MCAP and MN, whose gates are at VDD, and the off current of MP, whose drain is at VSS. The capacitor's gate leakage dominates at room temperature and the clamp's off current at 125 C. The shares below are the hand figures of `python3 -m bulwarc.clamp_rc figures` (nA).

| Corner | VDD (V) | Temperature (C) | MCLAMP | MCAP | MP | MN | Sum | Row |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 1.32 | 25 | 2.9 | 28.9 | 0.8 | 0.9 | 33.6 | 50 |
| slow_1p08V_125C | 1.32 | 125 | 23.5 | 15.1 | 9.3 | 0.5 | 48.3 | 500 |
| fast_1p32V_m40C | 1.32 | -40 | 0.9 | 59.4 | 0.4 | 1.9 | 62.5 | 500 |
| fast_1p32V_m40C | 1.32 | 125 | 768.1 | 200.7 | 273.1 | 6.1 | 1248 | 5000 |

During power-up the supply ramps from 0 V to its corner value in 1 us. The node lags VDD by R times the current that charges the capacitor, about 30 mV, which leaves the inverter's PMOS far from turning on. The clamp still draws up to 0.2 uA early in the ramp, and none of it is a false trigger. About 90 nA charges the clamp's own drain junction and overlap all through the ramp. The rest flows while VDD is below about 0.35 V, where every transistor is still below threshold and the ramp couples charge into the gate net through the clamp's drain overlap and MP's drain junction faster than MN can drain it. At the typical corner the gate rises to 90 mV at VDD 0.24 V, and the clamp's drain current peaks at 0.29 V as the gate falls back. The power-up row allows 1 mA, four thousand times more.

## Under a pulse

A 50 mA pulse into an unpowered VDD starts with the node at VSS. MP turns on as soon as VDD passes its threshold and raises the clamp's gate with VDD, so VDD settles where the clamp, with its gate at VDD, carries 50 mA. The node charges through the chain meanwhile, and the clamp stays on as long as the node is below the inverter's switching point, which lies about a PMOS threshold below VDD. In one-off runs of the schematic at the three corners, the node had reached 0.65 to 0.72 V at the end of the 20 ns flat, with the clamp's gate 6 to 21 mV below VDD. VDD peaks near the end of the flat.

| Corner | vdd_max_v (V) | Clamp threshold (V) | Drop above threshold (V) | Above threshold, per 50 mA |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | 1.298 | 0.407 | 0.891 | 17.8 ohm |
| slow_1p08V_125C | 1.506 | 0.393 | 1.114 | 22.3 ohm |
| fast_1p32V_m40C | 1.195 | 0.397 | 0.799 | 16.0 ohm |

The peaks are the bench figures of the runs listed under Hand calculations, and the threshold is the hand's (100 nA per square of gate, with gate and drain tied). The row allows 1.8 V, so the slow corner leaves 0.29 V.

## Choice of the sizes

The time constant must be long against the 1 ns rise and 20 ns flat of the pulse and short against the 1 us power-up. The chain is 81.8 kohm at the typical corner (91.7 kohm slow, 73.0 kohm fast). MCAP's gate capacitance is about 12.7 fF/um2 at 1.2 V, 9.6 fF/um2 at 0.3 V and 1.6 fF/um2 at 0 V, from a one-off ngspice AC run of a 10 by 10 um sg13_lv_nmos at the typical corner. Its 37.5 um2 therefore give 0.48 pF at full bias and a time constant of 39 ns. During a ramp of 1.2 V/us this is a lag of 47 mV at the top, and less lower down where the capacitor is in depletion.

The sizes were chosen from one-off ngspice runs of the schematic at the three corners (the decks are not kept). The ptap hole is the cell's length in x that the devices of the NMOS zone need side by side, with the rppd in two rows.

| Capacitor | Chain | MN | vdd_max_v, slow | vdd_max_v, fast | i_na at 1.32 V, typical | i_na at 1.32 V, fast, 125 C | ptap hole (um) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13_hv_nmos, 14 x 1.5 x 10 um (210 um2) | one rppd of 199.8 um (101.7 kohm) | 2 x 0.13 um | 1.507 | 1.192 | 3.9 | 1044 | about 285 |
| sg13_lv_nmos, 37.5 um2 | 120 um | 2 x 0.13 um | 1.597 | 1.368 | | | |
| sg13_lv_nmos, 37.5 um2 | 120 um | 1 x 1 um | 1.514 | 1.257 | | | |
| sg13_lv_nmos, 37.5 um2 | 160 um (chosen) | 1 x 1 um | 1.507 | 1.198 | 33.6 | 1351 | about 149 |
| sg13_lv_nmos, 37.5 um2 | 80 um | 1 x 1 um | 1.577 | 1.451 | | | |
| sg13_lv_nmos, 37.5 um2 | 53 um | 1 x 1 um | 1.828 | 1.760 | | | |

The first line is the probe of the plan (a thick-oxide capacitor). It meets every row with little leakage, but thick oxide gives only 4.2 fF/um2 at full bias and 1.3 fF/um2 below its threshold, so the capacitor and the chain take twice the length of the thin-oxide cell. A thin-oxide capacitor leaks about 0.69 nA/um2 at 1.32 V at the typical corner, and 37.5 um2 of it uses 29 of the 50 nA that the typical row allows. We stop there, because the rest of the typical row then stays with the clamp and the inverter. A longer MN (1 by 1 um) raises the inverter's switching point, so the node may climb further before the clamp's gate sags, which is worth 80 mV at the slow corner and 110 mV at the fast one for a 120 um chain. The clamp's width sets the peak once the gate stays at VDD. With 100 um the slow corner is at 1.507 V, and a 22 ohm clamp leaves room for the resistance of the wiring, which the schematic does not hold.

The 160 um chain sits between the two failures. At 53 um the node crosses the switching point within the flat (1.83 V at the slow corner). At ten times the chosen length (1600 um) the node lags VDD by 0.46 V at the end of the ramp at the fast corner, and the clamp draws 2.3 mA. That leaves a margin of about three in length towards the pulse and of about eight towards power-up.

## Layout

The cell is one row of the template. MCLAMP stands at the left wall of the ptap ring with its left source butted into the wall, MN and MCAP follow to its right, and the rppd chain lies at the right wall, folded in two rows. MP alone is in the ntap ring, over MN. The device sizes are the spec's, and Magic's generators drew them all as asked (the read-back compares each one).

| Part | Place in x (um) | Width (um) |
| --- | --- | --- |
| MCLAMP, 67 fingers of 1.5 um | from the ring's inner edge, its left source butted | 34.52 |
| gap for the clamp's gate strap and the node's via | | 0.32 |
| MN, 1 finger of 1.0 by 1.0 um | | 1.68 |
| gap (Act.b) | | 0.21 |
| MCAP, 5 fingers of 1.5 by 5.0 um | | 27.20 |
| gap to the chain's implant and what is left | | 0.36 |
| rppd chain, EXTBlock | up to EXTB.c from the right wall's implant | 82.44 |

The chain's four sections are straight rppd from Magic with `bar 0`, turned along x. R1 and R2 lie end to end in the lower row, and R3 and R4 come back in the upper row, so the chain starts at VDD at the lower left of its block, turns at the right end and ends at rc at the upper left, beside MCAP's gates. Neighbours stand twice Rppd.d apart, 0.36 um, end to end and row over row. Their EXTBlocks and implants therefore join in one rectangle of 82.44 by 1.72 um, and the SalBlocks of the two rows merge, because the hole leaves no room for the EXTB.b space that a gap would need. The heads of one net are joined on Metal1, the upper left head runs into the node's strap, and R1's VDD head rises to VDD as the clamp's drains do. At 306 sites the build stops with "MCAP beside the rppd chain does not fit: pSD.d is short by 0.305 um", so 307 is the least count and leaves 0.175 um unused beside MCAP. The chain takes 56% of the width, the clamp 23% and the capacitor 18%.

Each of MCLAMP's 34 drain stripes carries a column of three Via1 and a Metal2 bar straight up into the ntap ring's hole. There a column of nine Via1 lands on a Metal1 strap from the ring's lower segment to the VDD rail, so the pulse current never runs along a ring segment. The bars stop inside the hole, because a via on the rail itself would come within V1.b of the same via in the flipped row above. The sources run straight down into VSS, and so do all six stripes of MCAP.

The clamp's gate strap runs out to a Metal2 bar (net gate) that stands M2.b right of the last drain bar, and MN's and MP's drains join that bar on Metal2 straps. A second bar (net rc), M2.b further right, joins the node's Metal1 strap over MN's and MCAP's gates to MP's gates. Both bars cross the inner ring segments, as the logic cells' bars do, and carry the labels gate and rc in the top cell. signoff's extracted netlist names the two nets by these labels, which the power-up bench needs for `v(xdut.gate)`.

## Benches

The three benches are plain ngspice decks under benches/, each with a title line. They instantiate bw_clamp_rc and print one figure each.

| Bench | Figure | Stimulus |
| --- | --- | --- |
| clamp_rc_leak | `i_na`, the VDD current 100 us after a 1 us ramp to `{vdd}` | rows at VDD 1.2 and 1.32 V, and at 125 C |
| clamp_rc_pulse | `vdd_max_v`, the peak of VDD | 50 mA into an unpowered VDD from 1 ns, 1 ns rise, 20 ns flat, 1 ns fall, VSS at 0 V |
| clamp_rc_powerup | `i_peak_ma`, the peak drain current of the clamp | VDD from 0 V to `{vdd}` in 1 us, run to 2 us |

Every step is fixed: 10 ns to 100 us in the leakage deck (10011 time points), 10 ps to 60 ns in the pulse deck (6020) and 1 ns to 2 us in the power-up deck (2011). No run is bounded by time.

The power-up row asks for the clamp's current and not the supply's, which also charges the chain, the capacitor and every junction on VDD. An extracted cell has no branch that carries the clamp's drain current alone, so the bench holds a copy of the clamp device. Its gate follows the cell's gate net through a unity-gain source, and its drain is on the bench's VDD, so it carries the clamp's current at the clamp's voltages. The copy is drawn as the layout draws MCLAMP, 67 one-finger devices with the kit's share of the diffusions of a 67-finger device, and not as the schematic's single 67-finger instance, whose model gives the drain about 25% less charging current. A test holds the copy to the spec's clamp. The figure includes the charging of the copy's own drain, which is a part of the clamp's current. A clamp that stays off draws 0.2 uA, which signoff takes for a missing unit prefix, so the bench lists `i_peak_ma` under `as_printed`.

signoff/bulwarc.toml lists the three benches, and the library run measures the leakage and power-up rows on the extracted cell. The pulse deck takes no supply, because VDD is unpowered, and signoff does not measure a row whose deck never uses `{vdd}` when its corners have different supplies, unless the row gives the reason. The locked row clamp_rc_vclamp gives none, so the library run reports an error on that row alone and goes on with the others:

```
error clamp_rc_vclamp: the deck of bench clamp_rc_pulse never uses {vdd}, which this row or its corners set (where the circuit has no such supply, say so in the row's reason)
```

`signoff sim` accepts the deck one corner at a time. test_vclamp_row_holds_at_every_corner in tests/test_clamp_rc.py runs it that way at each locked corner and holds the row's 1.8 V, and signoff/pending names that test beside the row. The test writes the three figures to build/clamp_rc/rows/values.csv in the form of signoff's spec/values.csv, and the datasheet's figure table takes the row from there.

tests/cases/clamp_rc/benches.toml carries the same three benches for the tests. Its `layouts` and `schematics` name build/gds and cdl, and a test points both at a folder of its own for a copy of the cell with other resistors, which `python3 -m bulwarc.clamp_rc variant --scale S --out FOLDER` writes (spec, layout and CDL, the copy widened by what the chain's rows grow).

## Hand calculations

Beside each bench figure there is a hand figure that does not run the cell's netlist (`python3 -m bulwarc.clamp_rc figures` prints them all). Each transistor is a one-finger ngspice run in its own folder under build/clamp_rc/, at the corner's process and temperature, with the kit's share of the diffusions of a device of its finger count, and is scaled by that count.

- Leakage is each transistor's share of the VDD current at rest. The finger's terminals sit at the rest voltages of their nets (VDD and the chain at the supply, gate and VSS at 0 V), and its share is the current into its terminals at the supply. That is the clamp's off current, the capacitor's and MN's gate leakage and MP's off current. It is worked out at the row's supply, 1.2 V or 1.32 V.
- The clamp voltage is where one clamp finger, gate tied to drain and swept to 2.5 V in 10 mV steps, carries 50 mA over 67. The threshold is where the same sweep carries 100 nA per square.
- Power-up follows the RC node and the clamp's gate through the bench's 2000 steps of 1 ns. The node charges through the chain's hand resistance into the charge that the devices on it take at the ramp rate. The gate net takes its own charge, what the ramp couples into it, MP's current and MN's current. MP, MN and the clamp come from tables of one finger's drain current over gate and drain in 10 mV steps, and the charges from one-finger ramps at the power-up rate less the same sweep held still. Both nodes are solved implicitly in each step, because MN empties the gate within a step once it is on.

The chain's hand resistance agrees with a lone chain of the same four sections in ngspice to a part in a million at the three corners (81.78, 91.72 and 73.02 kohm), and a test checks it at the slow corner.

The tests compare the clamp voltage as its drop above the threshold, so that the threshold, a quarter to a third of the peak, cannot hide part of an error in the drop. They hold each figure between 0.7 and 1.4 of its hand figure, which a factor of 2 or a figure of the wrong sign leaves. tests/test_clamp_rc.py checks the leakage at the typical corner and 1.32 V and at the fast process, 125 C and 1.32 V, the clamp voltage at the slow corner and power-up at the fast corner.

The leakage bench figures are from `signoff sim tests/cases/clamp_rc/benches.toml clamp_rc_leak -j 4 --corner typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C --at vdd=1.2,1.32` on the extracted cell, which runs both rows (the corner's own temperature and 125 C), and the hand figures from `python3 -m bulwarc.clamp_rc figures`.

| Corner | VDD (V) | i_na, bench (nA) | hand | ratio | i_na at 125 C, bench (nA) | hand | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 1.2 | 20.30 | 20.44 | 0.993 | 261.2 | 258.2 | 1.011 |
| typ_1p20V_25C | 1.32 | 33.24 | 33.58 | 0.990 | 304.2 | 299.5 | 1.016 |
| slow_1p08V_125C | 1.2 | 39.07 | 39.02 | 1.001 | 39.07 | 39.02 | 1.001 |
| slow_1p08V_125C | 1.32 | 48.33 | 48.27 | 1.001 | 48.33 | 48.27 | 1.001 |
| fast_1p32V_m40C | 1.2 | 36.29 | 36.79 | 0.987 | 1151 | 1090 | 1.055 |
| fast_1p32V_m40C | 1.32 | 61.23 | 62.46 | 0.980 | 1347 | 1248 | 1.080 |

The pulse figures are from `signoff sim tests/cases/clamp_rc/benches.toml clamp_rc_pulse --corner CORNER`, once for each corner, and the power-up figures from `signoff sim tests/cases/clamp_rc/benches.toml clamp_rc_powerup -j 3 --corner typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C`, both on the extracted cell.

| Corner | Figure | Bench | Hand | Ratio |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | drop above threshold (V) | 0.891 | 0.879 | 1.014 |
| typ_1p20V_25C | i_peak_ma (uA) | 0.2023 | 0.2047 | 0.988 |
| slow_1p08V_125C | drop above threshold (V) | 1.114 | 1.106 | 1.007 |
| slow_1p08V_125C | i_peak_ma (uA) | 0.1637 | 0.1675 | 0.977 |
| fast_1p32V_m40C | drop above threshold (V) | 0.799 | 0.778 | 1.026 |
| fast_1p32V_m40C | i_peak_ma (uA) | 0.2564 | 0.2567 | 0.999 |

Against the same benches run with `--schematic` before the cell was drawn, the extracted figures differ by at most 1.3%, except power-up at the slow corner, which is 2.6% higher (0.1637 against 0.1596 uA). signoff's pex gives the cell 92 fF of wiring (bw_clamp_rc.wiring_fF) and no wiring resistance.

The hand's clamp voltage takes the gate at VDD, while the bench's gate sags 6 to 21 mV below it at the end of the flat, so the bench's drop is 1% to 3% higher. The largest leakage gap is 8% at the fast process and 125 C. There the capacitor's 200 nA of gate leakage drops 15 mV across the chain, which opens MP a little and lifts the clamp's gate by 1.6 mV, and the hand leaves both out. The power-up hand figure holds only while the inverter stays off. It leaves out the rppd's own capacitance and MP's channel charge as it turns on, about a tenth of the node's capacitance, which does not matter at 30 mV of lag. With the chain ten times longer, where the lag nears MP's threshold, the hand's current is 60 to 4000 times below the bench's.

The tests also check that the figures move the right way with R, on copies of the cell drawn with other resistors. With every rppd section ten times longer (the copy on 1807 sites), `i_peak_ma` rises from 0.26 uA to 5.99 mA at the fast corner (0.090 mA typical, 2.89 mA slow). With every section ten times shorter, `vdd_max_v` rises from 1.506 V to 3.50 V at the slow corner (3.56 V typical, 3.55 V fast). These are the power-up and pulse runs above with `-D layouts=FOLDER -D schematics=FOLDER` on the copies that `python3 -m bulwarc.clamp_rc variant --scale 10` and `--scale 0.1` wrote. The long copy draws more than twice what the schematic of the same copy drew at the fast corner (2.28 mA). The extracted netlist adds the wiring's capacitance to both inner nets, and we have not separated its parts.

Bench and hand use the same kit models, so they agree on anything the models get wrong. The comparison catches a wrong size, finger count, resistor, wiring, corner or measure in the cell or its benches, not a model error.
