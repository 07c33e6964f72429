# Secondary ESD cell (bw_esd_sec)

bw_esd_sec is the second stage of input protection, placed between a pad's primary diodes and the core. A series rppd limits the current that reaches CORE, and two clamps at CORE hold it near the rails: a grounded-gate sg13_lv_nmos to VSS and a gate-off sg13_lv_pmos to VDD. In normal operation both clamps are off, so the cell passes PAD to CORE as a wire with a small RC delay.

| Pin | Direction | Use |
| --- | --- | --- |
| PAD | input | from the pad's primary stage |
| CORE | output | to the core, function PAD |
| VDD | inout | power |
| VSS | inout | ground |

| Device | Kit device | Size | Terminals |
| --- | --- | --- | --- |
| R | rppd | w 1.0 um, l 6.0 um | PAD to CORE, body at VSS |
| MN | sg13_lv_nmos | 20 fingers of 1.5 by 0.13 um (30 um) | drain CORE, gate, source and bulk at VSS |
| MP | sg13_lv_pmos | 15 fingers of 2.0 by 0.13 um (30 um) | drain CORE, gate, source and bulk at VDD |

## Normal operation

The rppd is 1611 ohm at the typical corner (1794 ohm slow, 1448 ohm fast). CORE carries the two clamps' drains, the wiring and one bw_buf_8 input, so PAD to CORE is an RC delay. In a one-off `signoff sim` run on the extracted cell with a bw_buf_8 load (its deck is not kept), a 100 ps ramp on PAD reached 50% on CORE after 65 ps at the typical corner, 72 ps slow and 59 ps fast, and the buffer's output followed 163 ps after PAD at the typical corner. CORE's edge is PAD's edge plus this RC, so PAD carries a max_transition of its own in the Liberty (2.435 ns at the slow corner, 2.454 ns typical and 2.468 ns fast), under which CORE stays within the library's 2.5074 ns at every load. The Characterisation document explains the choice in its section on input max_transition.

At rest the only currents are the clamps' off currents. With PAD at VDD the NMOS has the whole supply across it, and with PAD at VSS the PMOS does, so the cell's leakage is the larger of the two. The PMOS leaks more per micron at every corner (13.6 nA/um against 7.6 nA/um at the fast process, 125 C and 1.32 V), and PAD at VSS is the worst state. The leakage rows are judged with VDD at 1.2 V and at 1.32 V at every corner, and the worst figures are 13.9 nA (slow corner at 1.32 V, against 50 nA) and 409.3 nA (fast process at 125 C and 1.32 V, against 1000 nA).

## Under a pulse

A positive pulse pulls CORE above VDD until MP conducts. Its drain junction into the NWell is forward biased, and because CORE is now the higher terminal the channel also turns on, with CORE acting as the source and the gate at VDD. A negative pulse does the same to MN below VSS. In both cases the clamp sits a little under a volt past its rail, and the current is set by the source and the rppd:

    I = (10 V - |V(CORE)|) / (50 ohm + R)

which gives about 5 mA. The kit's MOS models carry no snapback, so the NMOS at 2.1 V during a positive pulse shows only its off current.

| Corner | vcore_max_v | current (mA) | vcore_min_v | current (mA) |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | 2.080 | 4.76 | -0.790 | 5.54 |
| slow_1p08V_125C | 1.877 | 4.40 | -0.771 | 5.00 |
| fast_1p32V_m40C | 2.143 | 5.24 | -0.766 | 6.16 |

The rows allow at most 2.5 V and at least -1.0 V, so the margins are 0.36 V above (fast corner) and 0.21 V below (typical corner). At the typical corner CORE peaks 15 ps after the end of the 1 ns rise and stays within 0.1 mV of the peak for the rest of the flat, so the peak is a DC figure and the hand calculation below treats it as one.

## Choice of R and the widths

The sizes were chosen from a sweep of schematic variants with an extracted bw_buf_8 as the load, at all three corners. Each variant was run for the two pulses, for leakage at its corner and at 125 C, and for the PAD to CORE delay. The decks were one-off ngspice runs and are not kept in the repository. The NMOS was swept in whole 1.5 um fingers, so its 20 um and 40 um points are 19.5 um and 40.5 um.

| MN, MP (um) | rppd l (um) | vcore_max_v, worst | vcore_min_v, worst | i_na at 125 C, fast process | delay, typical (ps) |
| --- | --- | --- | --- | --- | --- |
| 20 | 6 | 2.244 | -0.869 | 273 | 51 |
| 30 | 4 | 2.235 | -0.859 | 410 | 50 |
| 30 | 6 | 2.143 | -0.790 | 410 | 68 |
| 30 | 8 | 2.087 | -0.743 | 410 | 88 |
| 30 | 10 | 2.048 | -0.711 | 410 | 108 |
| 40 | 6 | 2.083 | -0.738 | 546 | 86 |
| 60 | 6 | 2.012 | -0.681 | 819 | 121 |

The worst vcore_max_v is always at the fast corner and the worst vcore_min_v at the typical corner. The clamps work near their threshold, so their drop grows slowly with current. Tripling the width from 20 um to 60 um lowers the positive peak by only 0.23 V while it triples the hot leakage and more than doubles the delay. A longer rppd cuts the current in proportion but the drop only by tens of millivolts per micron of length, and it adds about 10 ps of delay per micron. The low row binds first: at 20 um CORE reaches -0.869 V, which leaves 0.13 V.

We keep the spec's sizes: the rppd at 1.0 by 6.0 um and 30 um for each clamp. This leaves 0.36 V and 0.21 V on the pulse rows, a factor of 2.4 on the hot leakage row and a factor of 3.6 on the leakage row, with 65 ps of delay on the extracted cell. If extraction ever costs margin on the low row, an 8 um rppd gains 0.05 V for 20 ps of delay, which is cheaper than more width.

## Benches

Both benches are plain ngspice decks under benches/, run by signoff on the extracted netlists at every corner. They instantiate bw_esd_sec (and bw_buf_8 as the load) and feed VDD from `{vdd}`. The pulse rows take each corner's own supply. The leakage rows carry `at = {vdd = [1.2, 1.32]}`, so signoff runs the leakage deck at both supplies at every corner, whatever the corner's own. Neither deck sets a temperature. Signoff writes the corner's temperature into the header, and for the hot leakage row (`at = {temp = [125], vdd = [1.2, 1.32]}`) it writes 125 C in its place.

| Bench | Figures | Stimulus |
| --- | --- | --- |
| esd_sec_leak | `i_na`, the largest of `i_pad_na`, `i_vdd_na` and `i_vss_na` | a two-point DC sweep of PAD, at 0 V and at VDD |
| esd_sec_pulse | `vcore_max_v`, `vcore_min_v`, and `i_high_ma`, `i_low_ma` (PAD current at the end of each flat) | +10 V from 1 ns and -10 V from 61 ns through 50 ohm, 1 ns edges and 20 ns flat |

The pulse bench holds its step at 10 ps, so every corner runs the same 12032 time points, and no run is bounded by time.

## Hand calculations

Beside each bench figure there is a hand figure that does not run the cell's netlist (`python3 -m bulwarc.esd` prints them all). Each device is a one-finger ngspice run in its own folder under build/esd/, at the corner's process and temperature, with gate, source and bulk on its rail.

- Leakage is each clamp's width times its off current per micron, with the drain at the other rail, and the larger of the two is the figure. It is worked out at the supply of the row, 1.2 V or 1.32 V, and not at the corner's own.
- The clamp's drop comes from the same finger with its drain swept 2.5 V past the rail in 10 mV steps. We scale the sweep by the finger count and intersect it with the load line above, with R from the rppd's sheet and head resistance in the kit's model files at the corner's resistor section and temperature.

The rppd's effective width is the drawn width plus 0.006 um from the subcircuit and another 0.006 um from the model card's `xw`. A lone rppd in ngspice agrees with the hand R to better than 0.5% at the four points that the tests check.

The tests compare the drop past the rail (vcore_max_v less VDD, and 0 V less vcore_min_v), not the peak. The rail is most of the peak (1.2 V of 2.08 V at the typical corner), so a hand drop of half the right size would still give a peak within 0.7 to 1.4 of the bench. Each figure must lie between 0.7 and 1.4 times its hand figure, which a factor of 2 or a figure of the wrong sign leaves. tests/test_esd.py runs the bench through `signoff sim ... --at vdd=V --at temp=T` at the supply and temperature of the row, and checks the leakage at the slow corner and 1.32 V, and at the fast process and 125 C at both supplies.

The tables below were run on the 40-site drawing, before the NMOS's right source was butted into the ptap ring's wall, which brought the cell to 39 sites (doc/devices.md). The library run on the 39-site cell (`signoff run signoff/bulwarc.toml` in .ci/run at commit 23f8694) gave the same worst figures: 13.908 nA, 409.347 nA at 125 C, 2.143 V (fast corner) and -0.790 V (typical corner).

The leakage bench figures below are from `signoff sim tests/cases/esd/benches.toml esd_sec_leak --corner typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C --at vdd=1.2,1.32`, which runs both rows (the corner's own temperature and 125 C), on the extracted bw_esd_sec of the present build. The hand figures are from `python3 -m bulwarc.esd`.

| Corner | VDD (V) | i_na, bench (nA) | hand | ratio | i_na at 125 C, bench (nA) | hand | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 1.2 | 1.102 | 1.112 | 0.991 | 73.67 | 73.70 | 0.999 |
| typ_1p20V_25C | 1.32 | 1.246 | 1.264 | 0.986 | 80.58 | 80.67 | 0.999 |
| slow_1p08V_125C | 1.2 | 12.63 | 12.65 | 0.999 | 12.63 | 12.65 | 0.999 |
| slow_1p08V_125C | 1.32 | 13.91 | 13.95 | 0.997 | 13.91 | 13.95 | 0.997 |
| fast_1p32V_m40C | 1.2 | 0.4476 | 0.4666 | 0.959 | 375.8 | 376.0 | 0.999 |
| fast_1p32V_m40C | 1.32 | 0.5173 | 0.5425 | 0.953 | 409.3 | 409.7 | 0.999 |

The pulse bench figures are from `signoff sim tests/cases/esd/benches.toml esd_sec_pulse --corner typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C` on the extracted bw_esd_sec and bw_buf_8 of the same build, at each corner's own supply, and the hand figures again from `python3 -m bulwarc.esd`.

| Corner | Figure | Bench | Hand | Ratio |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | drop above VDD (V) | 0.880 | 0.873 | 1.008 |
| typ_1p20V_25C | drop below VSS (V) | 0.790 | 0.790 | 1.000 |
| typ_1p20V_25C | current, positive pulse (mA) | 4.764 | 4.772 | 0.998 |
| typ_1p20V_25C | current, negative pulse (mA) | 5.539 | 5.544 | 0.999 |
| slow_1p08V_125C | drop above VDD (V) | 0.797 | 0.781 | 1.020 |
| slow_1p08V_125C | drop below VSS (V) | 0.771 | 0.741 | 1.041 |
| slow_1p08V_125C | current, positive pulse (mA) | 4.402 | 4.414 | 0.997 |
| slow_1p08V_125C | current, negative pulse (mA) | 5.000 | 5.022 | 0.996 |
| fast_1p32V_m40C | drop above VDD (V) | 0.823 | 0.823 | 1.000 |
| fast_1p32V_m40C | drop below VSS (V) | 0.766 | 0.766 | 1.000 |
| fast_1p32V_m40C | current, positive pulse (mA) | 5.239 | 5.243 | 0.999 |
| fast_1p32V_m40C | current, negative pulse (mA) | 6.156 | 6.162 | 0.999 |

The slow corner is already at 125 C, so both of its leakage rows run the same point. The largest gaps are 5% on the leakage of the fast process at -40 C, where the current is under a nanoamp, and 4% on the negative drop at the slow corner. The one-finger run takes the model's default drain area, while the extracted fingers carry their drawn ones. With the extracted finger's drain area and perimeter (0.285 um2 and 1.88 um) in the one-finger run, the hand drop becomes 0.771 V, equal to the bench.

Bench and hand use the same kit models, so they agree on anything the models get wrong. The comparison catches a wrong width, finger count, resistor, rail, corner or measure in the cell or its benches, not a model error.
