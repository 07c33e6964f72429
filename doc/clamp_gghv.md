# 3.3 V rail clamp (bw_clamp_gghv)

bw_clamp_gghv guards the 3.3 V rail. Its VDD pin is the 3.3 V supply (VDDH in the strip), and its only device is a wide thick-oxide NMOS from VDD to VSS with gate, source and body on VSS. In normal operation the NMOS is off and the cell draws only its off current. When VDD is pulled below VSS, the drain junction is forward biased and the channel conducts with the drain acting as the source, so the clamp holds VDD a little below ground. When VDD is pushed above its supply, the kit's models show only junction breakdown, at about 28 V.

| Pin | Direction | Use |
| --- | --- | --- |
| VDD | inout | power, the 3.3 V rail |
| VSS | inout | ground |

| Device | Kit device | Size | Terminals |
| --- | --- | --- | --- |
| MH | sg13_hv_nmos | 92 fingers of 1.5 by 0.45 um (138 um), drains shared | drain VDD, gate, source and body at VSS |

The cell is not drawn yet. Until it is, its spec stands under tests/cases/clamp_gghv, because `make` builds every spec under cells/, and the benches run on its schematic (see Benches below).

## Normal operation

With VDD at the corner's vddh (3.3 V typical, 3.0 V slow, 3.6 V fast) the clamp's current is the NMOS's off current. The thick oxide leaks little: 1.17 nA at the slow corner and 26.7 nA at the fast process at 125 C, against rows of 100 nA and 1000 nA. At 25 C and below it is picoamps.

## Under a pulse

A current pulled out of an unpowered VDD takes it below VSS. The drain junction to the substrate is then forward biased, and because the drain is now the lowest terminal the channel also turns on, with the drain as its source and the gate 1.7 V above it. In the kit's model the junction alone turns resistive above about 0.1 mA a finger, so at 50 mA the channel carries between 37% (slow corner) and 60% (fast corner) of the current. The row clamp_gghv_reverse asks for VDD to stay at or above -2.0 V at 50 mA, and this is the row that sizes the cell.

A current pushed into VDD meets only the drain junction in reverse. The kit's MOS models carry no snapback, so VDD rises until the junction breaks down, at 28 to 29 V for 50 mA. A real grounded-gate NMOS would snap back at a far lower voltage. The stretch row clamp_gghv_forward (at most 8.0 V) therefore misses at every corner. It is printed and gates nothing, and it measures the model's junction breakdown, not the clamp.

Both peaks are DC figures. At the typical corner VDD reaches its lowest 15 ps after the end of the 1 ns rise and stays within 0.03 mV of it for the rest of the flat, and the forward peak is held to 0.01 mV. We read these points, and the tail below, once by adding measures to the deck of the typical corner's `signoff sim` run.

## Choice of width and finger form

The width was chosen from one-finger ngspice runs at each corner (`python3 -m bulwarc.clamp_gghv`), each finger with gate, source and body on VSS and its drain swept below VSS. The clamp's figure is the voltage at which the finger's current, times the finger count, reaches 50 mA.

The kit's model gives each instance a drain junction current in proportion to its finger width, and nearly independent of its drain area and perimeter. At the slow corner and -2.0 V, a 1.5 um finger with a drain of its own (the model's default area) carries 0.681 mA, and one with the half share of a shared drain that Magic's extraction writes for an inner finger (0.285 um2, 1.88 um) carries 0.674 mA. Sharing drains therefore costs 1%, and we draw one Magic device with its fingers sharing drains, which is also the narrowest layout. These two points are from a one-off ngspice probe whose deck is not kept.

The same model gives an instance with ng fingers about the junction current of two fingers, not of all of them. Magic's extraction lists every finger as an instance of its own, as signoff's benches will see the cell, but the CDL of the library writes one instance with w = 138u and ng = 92. On that CDL the reverse figure is -2.441 V at the typical corner and -2.922 V at the slow corner, and the forward transient does not settle (a peak of 1311 V at the typical corner, and ngspice stops with "timestep too small" at the fast corner). The benches therefore run on a schematic that lists the fingers one by one, as the extracted cell will. These figures are from `python3 -m bulwarc.clamp_gghv --schematic build/clamp_gghv/ng --ng` and then `signoff sim tests/cases/clamp_gghv/benches.toml clamp_gghv_pulse --schematic -D schematics=build/clamp_gghv/ng --corner C` for each corner.

Both terms of the finger current grow with the finger width, so the figure depends on the total width alone, and the finger is made as wide as the row allows. Magic draws the thick-oxide NMOS with ThickGateOx TGO.a (0.27 um) around its Activ, and its gate heads reach 0.37 um above the Activ, 0.10 um past the oxide. The ptap ring's hole runs from y = 0.15 to y = 2.82 um, and the oxide must keep TGO.b (0.27 um) from the ring's Activ, so the finger's Activ lies between y = 0.69 and y = 2.28 um, which allows 1.59 um. We take 1.5 um, which leaves 0.09 um for the placement. pSD.j1 (0.40 um from the ring's pSD) keeps the gates between y = 0.58 and 2.39 um and does not bind. If the layout has to cover the gate heads with oxide too, the finger shrinks to about 1.45 um and the count grows to 96.

The reverse figure for 1.5 um fingers, from `python3 -m bulwarc.clamp_gghv --fingers 72 80 84 88 92 96 100`:

| Corner | 72 | 80 | 84 | 88 | 92 | 96 | 100 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | -1.915 | -1.814 | -1.770 | -1.731 | -1.694 | -1.660 | -1.629 |
| slow_1p08V_125C | -2.022 | -1.908 | -1.859 | -1.814 | -1.773 | -1.735 | -1.699 |
| fast_1p32V_m40C | -1.793 | -1.700 | -1.660 | -1.623 | -1.589 | -1.559 | -1.530 |

The slow corner binds. Four more fingers gain about 40 mV and widen the cell by 3.32 um, or seven sites. We take 92 fingers (138 um), which leaves 0.23 V on the row at the slow corner, a little more than bw_esd_sec leaves on its low row.

Along x the oxide keeps half of TGO.e (0.43 um) from each cell edge, so that two clamps side by side keep TGO.e between their oxides. The ring walls' Activ ends 0.15 um inside the edge, so the same 0.43 um also keeps TGO.b from them, and the outer sources cannot butt into the walls. Magic's fingers are 0.83 um apart (0.45 um of gate and 0.38 um of shared diffusion) with 0.34 um of diffusion outside the first and last gate, so the Activ is 76.66 um long for 92 fingers. The cell needs 76.66 + 2 x 0.27 + 0.86 = 78.06 um, and we estimate 163 sites (78.24 um). That is about a quarter more than the 130 sites first budgeted, which hold 72 fingers and reach only -2.02 V at the slow corner.

## Benches

Both benches are plain ngspice decks under benches/. Neither sets a temperature, and the leakage deck's vddh of 3.3 V is only a default. Signoff writes the corner's process, temperature and vddh into the header, and 125 C in place of the temperature for the hot leakage row.

| Bench | Figures | Stimulus |
| --- | --- | --- |
| clamp_gghv_leak | `i_na`, the current into VDD with VDD at `{vddh}`, and `i_1v2_na` with VDD at 1.2 V | a two-point DC sweep of VDD |
| clamp_gghv_pulse | `vdd_min_v`, the lowest VDD for 50 mA pulled out of it, and `vdd_max_v`, the highest for 50 mA pushed in | a current source from 1 ns, 1 ns edges and 20 ns flat, VSS at 0 V |

The pulse bench places two clamps, one for each pulse, so that neither starts from the other's tail. After the forward pulse VDD still stands at 11.2 V when the run ends, 6 ns after the current has stopped, because only the junction's leakage discharges it. The bench holds its step at 10 ps, so every corner runs the same 3020 time points, and no run is bounded by time. ngspice's `find ... at=` refuses the first point of a sweep, so the leakage bench reads the 1.2 V point as the largest current in a window around it.

At -40 C the clamp leaks about a picoamp, which signoff would take for a figure printed without its prefix, so the test configuration lists both leakage figures under `as_printed`.

Until the cell is drawn, tests/cases/clamp_gghv/benches.toml runs both benches on a schematic that `python3 -m bulwarc.clamp_gghv --schematic FOLDER` writes from the spec, one instance a finger. The configuration's `schematics` entry names the folder (build/clamp_gghv/schematic unless `-D schematics=FOLDER` says otherwise). Run one corner a command: with several corners at once, signoff stops because the decks never use `{vdd}`, which the locked rows would have to excuse in a reason of their own.

## Hand calculations

`python3 -m bulwarc.clamp_gghv` prints every hand figure. Each comes from one finger of the spec's size in its own ngspice run under build/clamp_gghv/hand, at the corner's process and temperature, with gate on VSS and source and body on sources of their own.

- Leakage is the clamp's width times the finger's off current per micron, with the drain at the row's supply (the corner's vddh, or 1.2 V) and temperature.
- The reverse figure is the drain voltage at which the finger's channel current (its source current) and drain junction current (its body current), summed and scaled by the finger count, reach 50 mA. The sweep runs to -6 V in 10 mV steps.
- The forward figure is the drain voltage at which the finger's drain current, scaled by the finger count, reaches 50 mA. The sweep runs to 40 V in 50 mV steps.

The figures below are from `python3 -m bulwarc.clamp_gghv --schematic build/clamp_gghv/schematic`, then `signoff sim tests/cases/clamp_gghv/benches.toml clamp_gghv_leak --schematic --corner C` and the same for clamp_gghv_pulse, for each corner C. They are on the schematic, not on an extracted cell. The hand figures are from `python3 -m bulwarc.clamp_gghv`.

| Corner | vddh (V) | i_na, bench (nA) | hand | ratio | i_1v2_na, bench (nA) | hand | ratio | i_na at 125 C, bench (nA) | hand | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 3.3 | 0.01658 | 0.01658 | 1.000 | 0.005378 | 0.005378 | 1.000 | 5.471 | 5.471 | 1.000 |
| slow_1p08V_125C | 3.0 | 1.167 | 1.167 | 1.000 | 0.6068 | 0.6068 | 1.000 | 1.167 | 1.167 | 1.000 |
| fast_1p32V_m40C | 3.6 | 0.001206 | 0.001206 | 1.000 | 0.0002696 | 0.0002696 | 1.000 | 26.71 | 26.71 | 1.000 |

| Corner | vdd_min_v, bench (V) | hand | ratio | junction alone | its ratio | vdd_max_v, bench (V) | hand | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | -1.694 | -1.694 | 1.000 | -2.479 | 1.464 | 29.11 | 29.11 | 1.000 |
| slow_1p08V_125C | -1.773 | -1.773 | 1.000 | -2.356 | 1.329 | 28.35 | 28.35 | 1.000 |
| fast_1p32V_m40C | -1.590 | -1.589 | 1.000 | -2.537 | 1.596 | 28.15 | 27.84 | 1.011 |

The schematic lists the same finger 92 times, so bench and hand agree to the last digit but for the forward figure at the fast corner, where the transient peak stands 1% above the DC figure. They share the kit's models, so the comparison catches a wrong width, finger count, corner, supply, polarity or measure in the cell or its benches, not a model error. Once the cell is extracted, its inner fingers carry the shared drain areas and the reverse figure will move by about 1%.

tests/test_clamp_gghv.py runs each bench through `signoff sim ... --at temp=T` and holds each figure between 0.7 and 1.4 times its hand figure, which a factor of 2 or a figure of the wrong sign leaves. It checks the leakage at the fast process and 125 C, and at 1.2 V at the slow corner, the reverse figure (as the drop below VSS, which is the whole figure) at all three corners, and the forward figure at the typical corner. It also checks that the junction alone misses the band, so that the channel term is shown to be needed. At the slow corner it does not: the junction carries 63% of the current there, and the junction alone reaches 50 mA at -2.356 V, 1.33 times the bench's drop. That case stays in the tests as a listed miss.

## The narrowed clamp

tests/faults/clamp_gghv_narrow.patch narrows the clamp to 20 fingers of 1.0 um (20 um). On the schematic VDD then falls to -6.191 V at the typical corner, -6.655 V at the slow corner and -5.777 V at the fast corner, far below the row's -2.0 V, and the test runs the slow corner and expects the row to miss. These figures are from the same `signoff sim` command on a schematic written from the patched spec with `--spec`.
