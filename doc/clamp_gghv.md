# 3.3 V rail clamp (bw_clamp_gghv)

bw_clamp_gghv guards the 3.3 V rail. Its VDD pin is the 3.3 V supply (VDDH in the strip), and its only device is a wide thick-oxide NMOS from VDD to VSS with gate, source and body on VSS. In normal operation the NMOS is off and the cell draws only its off current. When VDD is pulled below VSS, the drain junction is forward biased and the channel conducts with the drain acting as the source, so the clamp holds VDD a little below ground. When VDD is pushed above its supply, the kit's models show only junction breakdown, at about 29 to 31 V.

| Pin | Direction | Use |
| --- | --- | --- |
| VDD | inout | power, the 3.3 V rail |
| VSS | inout | ground |

| Device | Kit device | Size | Terminals |
| --- | --- | --- | --- |
| MH | sg13_hv_nmos | 92 fingers of 1.5 by 0.45 um (138 um), drains shared | drain VDD, gate, source and body at VSS |

The cell takes 163 sites, 78.24 by 7.56 um, which is the figure bw_clamp_gghv.area_um2 = 591.49 um2 of `signoff run signoff/bulwarc.toml --only drc,lvs,abutment,pex,lef,original`.

## Normal operation

With VDD at the corner's vddh (3.3 V typical, 3.0 V slow, 3.6 V fast) the clamp's current is the NMOS's off current. The thick oxide leaks little: 1.16 nA at the slow corner and 26.7 nA at the fast process at 125 C on the extracted cell, against rows of 100 nA and 1000 nA. At 25 C and below it is picoamps.

## Under a pulse

A current pulled out of an unpowered VDD takes it below VSS. The drain junction to the substrate is then forward biased, and because the drain is now the lowest terminal the channel also turns on, with the drain as its source and the gate 1.7 V above it. In the kit's model the junction alone turns resistive above about 0.1 mA a finger, so at 50 mA the channel carries between 37% (slow corner) and 60% (fast corner) of the current. The row clamp_gghv_reverse asks for VDD to stay at or above -2.0 V at 50 mA, and this is the row that sizes the cell.

A current pushed into VDD meets only the drain junction in reverse. The kit's MOS models carry no snapback, so VDD rises until the junction breaks down, at 29 to 31 V for 50 mA on the extracted cell. A real grounded-gate NMOS would snap back at a far lower voltage. The stretch row clamp_gghv_forward (at most 8.0 V) therefore misses at every corner. It is printed and gates nothing, and it measures the model's junction breakdown, not the clamp.

Both peaks are DC figures. At the typical corner VDD reaches its lowest 15 ps after the end of the 1 ns rise and stays within 0.03 mV of it for the rest of the flat, and the forward peak is held to 0.01 mV. We read these points, and the tail below, once on the schematic by adding measures to the deck of the typical corner's `signoff sim` run.

## Layout

The NMOS is drawn by Magic's sg13_hv_nmos generator with its gate contacts on top and read back like every other device (doc/devices.md), so its gate length is held to the spec's 0.45 um (Gat.a3) and its ThickGateOx is checked to cover its Activ by TGO.a. The deck measures TGO.c only over Activ, so it holds wherever TGO.a does. The device is placed in the ptap ring by the shared step place_nmos, which for a thick-oxide device adds the bounds below, and is centred between the walls.

| Edge | Kept from | Rule | On the layout |
| --- | --- | --- | --- |
| ThickGateOx | every Activ outside it, the ring included | TGO.b (0.27 um) | 0.28 um below, 0.35 um above, 0.37 um at the walls |
| ThickGateOx | every cell edge | half of TGO.e (0.43 um) | 0.43 um from the lower edge, 0.52 um from the side edges |
| NMOS gate | the ring's pSD | pSD.j1 (0.40 um) | 0.52 um |

Abutment pairs the cell with itself and with every thin-oxide cell, so half of TGO.e from each edge keeps two clamps TGO.e apart side by side and in the rows flipped over the shared VSS rail. The lower edge binds, because the ptap ring's lower segment lies under VSS and TGO.b alone would leave 0.42 um there. The same bounds leave 0.64 um between the outer sources' Activ and the walls, so they cannot butt into them. pSD.i1 governs PMOS gates inside ThickGateOx and has nothing to hold here.

The gates are tied into the ptap ring's upper segment (VSS) by one Metal1 strap over all gate contacts (tie_gates), and the 47 source stripes run straight down into the VSS rail (sources_to_rails). The 46 drain stripes get a Via1 each at their upper end, joined by a Metal2 strap (drain_strap). A Metal2 riser over each drain runs up across the ptap ring's upper segment and the empty ntap ring to a Via1 on a Metal1 tab that hangs from the VDD rail (drains_to_top_rail), so no Metal2 reaches past the cell's edges. The NWell band and the ntap ring are drawn as in every cell and sit on the 3.3 V VDD.

On the layout of `make`, the drc, lvs (92 devices and 2 ports match), pex, lef, abutment (105 side-by-side junctions in 10 rows, with the clamp beside itself and the others and stacked over VSS and VDD) and original items of `signoff run signoff/bulwarc.toml --only drc,lvs,abutment,pex,lef,original` pass. Our ring, latch-up, contact array and access checks pass it alone and in rows (`python3 -m bulwarc.checks.rings` and the others, doc/checks.md). It has no P+Activ in NWell and no signal pin.

## Netlist form

Magic's extraction lists every finger as an instance of its own, with the half share of a shared drain (0.285 pm2 and 1.88 um), and signoff's benches simulate that netlist. The kit's model gives an instance with ng fingers about the drain junction current of two fingers only, so a simulation of the kit's ng form (w = 138 um, ng = 92) puts the reverse figure at -2.441 V at the typical corner and -2.922 V at the slow corner, against -1.704 V and -1.785 V on the extracted cell. The forward transient does not settle on it either (a peak of 1311 V at the typical corner). The CDL therefore lists sg13_hv_nmos one instance a finger (MH_1 to MH_92, each w = 1.5 um and ng = 1), as the device table of bulwarc/spec.py says. LVS merges the parallel fingers on both sides and matches 92 devices, and a run on the CDL (`signoff sim ... --schematic`) gives the extracted cell's figures to within 1% (-1.694 V and -1.773 V). The ng figures are from `python3 -m bulwarc.clamp_gghv --schematic build/clamp_gghv/ng --ng` and `signoff sim tests/cases/clamp_gghv/benches.toml clamp_gghv_pulse --schematic -D schematics=build/clamp_gghv/ng --corner C`, and the CDL's from `signoff sim signoff/bulwarc.toml clamp_gghv_pulse --schematic --corner C`.

## Liberty and Verilog

The cell has area and power pins only in the three Liberty files, with no leakage yet (leakage for kinds without arcs comes with bw_antenna). Its VDD pin stands on a voltage_map entry of its own, VDDH, at the corner's vddh, so a tool never reads it as a 1.2 V cell:

```
voltage_map (VDDH, 3.3);
...
cell (bw_clamp_gghv) {
  pg_pin (VDD) {
    voltage_name : VDDH;
    pg_type : primary_power;
  }
```

signoff's liberty item compares the pins' voltages with the cell's bias, and `bias = {VDD = "vddh"}` under its [[cell]] in signoff/bulwarc.toml says the same. Its logic and arcs items have nothing to judge ("no output, so no logic to simulate" and "no Liberty arc to simulate"). The Verilog module has no ports.

## Choice of width and finger form

The width was chosen from one-finger ngspice runs at each corner (`python3 -m bulwarc.clamp_gghv`), each finger with gate, source and body on VSS and its drain swept below VSS. The clamp's figure is the voltage at which the finger's current, times the finger count, reaches 50 mA.

The kit's model gives each instance a drain junction current in proportion to its finger width, and nearly independent of its drain area and perimeter. At the slow corner and -2.0 V, a 1.5 um finger with a drain of its own (the model's default area) carries 0.681 mA, and one with the half share of a shared drain carries 0.674 mA. Sharing drains therefore costs 1%, and we draw one Magic device with its fingers sharing drains, which is also the narrowest layout. These two points are from a one-off ngspice probe whose deck is not kept.

Both terms of the finger current grow with the finger width, so the figure depends on the total width alone, and the finger is made as wide as the ring allows. With the oxide 0.43 um above the cell's lower edge and TGO.b below the ring's upper segment, the finger's Activ lies between y = 0.70 and y = 2.28 um, which allows 1.58 um. The gate strap above it must also keep M1.b from the ring's Metal1, which leaves 0.03 um of room over a 1.5 um finger, and we take 1.5 um.

The reverse figure for 1.5 um fingers, from `python3 -m bulwarc.clamp_gghv --fingers 72 80 84 88 92 96 100`:

| Corner | 72 | 80 | 84 | 88 | 92 | 96 | 100 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | -1.915 | -1.814 | -1.770 | -1.731 | -1.694 | -1.660 | -1.629 |
| slow_1p08V_125C | -2.022 | -1.908 | -1.859 | -1.814 | -1.773 | -1.735 | -1.699 |
| fast_1p32V_m40C | -1.793 | -1.700 | -1.660 | -1.623 | -1.589 | -1.559 | -1.530 |

The slow corner binds. Four more fingers gain about 40 mV and widen the cell by 3.32 um, or seven sites. We take 92 fingers (138 um), which leaves 0.21 V on the row at the slow corner on the extracted cell.

Magic's fingers are 0.83 um apart (0.45 um of gate and 0.38 um of shared diffusion) with 0.34 um of diffusion outside the first and last gate, so the Activ is 76.66 um long and the oxide 77.20 um. The cell needs 77.20 + 0.86 = 78.06 um, and 163 sites give 78.24 um. 162 sites stop the build with `MH in the ptap ring does not fit: TGO.e is short by 0.15 um`.

## Benches

Both benches are plain ngspice decks under benches/. Neither sets a temperature, and the leakage deck's vddh of 3.3 V is only a default. Signoff writes the corner's process, temperature and vddh into the header, and 125 C in place of the temperature for the hot leakage row.

| Bench | Figures | Stimulus |
| --- | --- | --- |
| clamp_gghv_leak | `i_na`, the current into VDD with VDD at `{vddh}`, and `i_1v2_na` with VDD at 1.2 V | a two-point DC sweep of VDD |
| clamp_gghv_pulse | `vdd_min_v`, the lowest VDD for 50 mA pulled out of it, and `vdd_max_v`, the highest for 50 mA pushed in | a current source from 1 ns, 1 ns edges and 20 ns flat, VSS at 0 V |

The pulse bench places two clamps, one for each pulse, so that neither starts from the other's tail. After the forward pulse VDD still stands at 11.2 V when the run ends, 6 ns after the current has stopped, because only the junction's leakage discharges it. The bench holds its step at 10 ps, so every corner runs the same 3020 time points, and no run is bounded by time. ngspice's `find ... at=` refuses the first point of a sweep, so the leakage bench reads the 1.2 V point as the largest current in a window around it. At -40 C the clamp leaks about a picoamp, which signoff would take for a figure printed without its prefix, so both leakage figures are listed under `as_printed`.

Both benches are [[bench]] entries of signoff/bulwarc.toml, but signoff's spec item does not judge their rows. For each row it reports `the deck of bench clamp_gghv_leak never uses {vdd}, which this row or its corners set (where the circuit has no such supply, say so in the row's reason)`, because the locked rows give no reason, and it leaves the stretch row unmeasured. The run goes on, and these rows stand in signoff/pending. `signoff sim` runs the benches when it is given one corner at a time.

The own check `python3 -m bulwarc.clamp_gghv --rows` stands in for the spec item. It reads every row of bw_clamp_gghv from signoff/bulwarc.limits.toml, runs each bench with `signoff sim signoff/bulwarc.toml BENCH --corner C --at temp=T` on the extracted cell, once for each corner and temperature (the hot row's 125 C with each corner's process), and holds every figure to its row. It prints a line for each row and corner, such as `row clamp_gghv_reverse met at slow_1p08V_125C and 125 C: -1.785 V (at least -2 V)`, and exits with 1 when a binding row misses or a run cannot be read. It also writes every figure to build/clamp_gghv/rows/values.csv in the form of signoff's spec/values.csv, and the datasheet's figure table takes the cell's bench figures from there. tests/test_clamp_gghv.py runs it over every binding row and corner, and holds it to cases just past each limit.

## Hand calculations

`python3 -m bulwarc.clamp_gghv` prints every hand figure. Each comes from one finger of the spec's size in its own ngspice run under build/clamp_gghv/hand, at the corner's process and temperature, with gate on VSS and source and body on sources of their own.

- Leakage is the clamp's width times the finger's off current per micron, with the drain at the row's supply (the corner's vddh, or 1.2 V) and temperature.
- The reverse figure is the drain voltage at which the finger's channel current (its source current) and drain junction current (its body current), summed and scaled by the finger count, reach 50 mA. The sweep runs to -6 V in 10 mV steps.
- The forward figure is the drain voltage at which the finger's drain current, scaled by the finger count, reaches 50 mA. The sweep runs to 40 V in 50 mV steps.

The bench figures below are from `python3 -m bulwarc.clamp_gghv --rows` on the extracted cell of `make`, and the hand figures from `python3 -m bulwarc.clamp_gghv`.

| Corner | vddh (V) | i_na, bench (nA) | hand | ratio | i_1v2_na, bench (nA) | hand | ratio | i_na at 125 C, bench (nA) | hand | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 3.3 | 0.0163 | 0.01658 | 0.983 | 0.005364 | 0.005378 | 0.997 | 5.462 | 5.471 | 0.998 |
| slow_1p08V_125C | 3.0 | 1.158 | 1.167 | 0.992 | 0.604 | 0.6068 | 0.995 | 1.158 | 1.167 | 0.992 |
| fast_1p32V_m40C | 3.6 | 0.001184 | 0.001206 | 0.982 | 0.0002695 | 0.0002696 | 1.000 | 26.71 | 26.71 | 1.000 |

| Corner | vdd_min_v, bench (V) | hand | ratio | junction alone | its ratio | vdd_max_v, bench (V) | hand | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | -1.704 | -1.694 | 1.006 | -2.479 | 1.455 | 30.36 | 29.11 | 1.043 |
| slow_1p08V_125C | -1.785 | -1.773 | 1.007 | -2.356 | 1.320 | 30.94 | 28.35 | 1.091 |
| fast_1p32V_m40C | -1.601 | -1.589 | 1.008 | -2.537 | 1.585 | 28.91 | 27.84 | 1.038 |

The hand finger has a drain of its own, while the extracted fingers share their drains, so the extracted cell's reverse figure lies 0.6% to 0.8% further below VSS. Its breakdown figure lies 4% to 9% higher, since the model's breakdown current follows the drain's area and perimeter, which sharing halves. Bench and hand share the kit's models, so the comparison catches a wrong width, finger count, corner, supply, polarity or measure in the cell or its benches, not a model error.

tests/test_clamp_gghv.py holds each figure between 0.7 and 1.4 times its hand figure, which a factor of 2 or a figure of the wrong sign leaves. It checks the leakage at the fast process and 125 C, and at 1.2 V at the slow corner, the reverse figure (as the drop below VSS, which is the whole figure) at all three corners, and the forward figure at the typical corner. It also checks that the junction alone misses the band, so that the channel term is shown to be needed. At the slow corner it does not: the junction carries 63% of the current there, and the junction alone reaches 50 mA at -2.356 V, 1.32 times the extracted cell's drop. That case stays in the tests as a listed miss.

## The narrowed clamp

tests/faults/clamp_gghv_narrow.patch narrows the clamp to 20 fingers of 1.0 um (20 um). It is the [[fault]] clamp_gghv_narrow of signoff/bulwarc.toml. Since signoff cannot judge the row clamp_gghv_reverse, the fault rebuilds the copy's layout and CDL and runs `python3 -m bulwarc.clamp_gghv --rows --benches clamp_gghv_pulse` there, which must print `row clamp_gghv_reverse missed at slow_1p08V_125C`. On the extracted narrowed cell VDD falls to -6.200 V at the typical corner, -6.665 V at the slow corner and -5.786 V at the fast corner, far below the row's -2.0 V. These figures are from that command on a copy of the project with the patch applied, and tests/test_clamp_gghv.py runs the slow corner on the patched spec in a project of its own.
