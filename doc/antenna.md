# Antenna diode cell (bw_antenna)

bw_antenna is one dantenna from A to VSS, an N+ diffusion in the substrate inside the ptap ring. The router places it beside a gate whose net collects more metal than the technology LEF's antenna ratios allow, and during plasma etching the diode drains the charge that the metal collects before it can stress the gate oxide. In normal operation A is at VSS or VDD and the diode is off, so the cell is a small capacitor and a reverse-biased junction on the net. It carries the NWell band and the ntap ring of the row template like every other cell, so the rows stay uniform.

| Pin | Direction | Use |
| --- | --- | --- |
| A | input | the guarded net, on the diode's Metal1 |
| VDD | inout | power (ntap ring only) |
| VSS | inout | ground, the diode's anode through the ptap ring |

| Device | Kit device | Size | Terminals |
| --- | --- | --- | --- |
| D | dantenna | w 1.2 um (along x), l 1.68 um (along y), 2.016 um2 | anode VSS, cathode A |

The LEF gives the macro `CLASS CORE ANTENNACELL`, so the router and OpenROAD's antenna repair know what the cell is. The diode's area goes on A as ANTENNADIFFAREA.

## Layout

Magic's `sg13g2::dantenna` draws the diode, with no end contacts, no Via1 and no guard ring (the options are in the device table of bulwarc/spec.py). Magic still draws the Activ and pSD of the end ring around it, and the kind module (bulwarc/kinds/antenna.py) keeps only the diode: the Activ under Recog.diode, its contacts, their Metal1 and the Recog.diode marking. The cell's own ptap ring ties the substrate in place of the end ring. Magic's Metal1 over the contact array meets M1.c1 only for some sizes (on a 1.4 um square diode it leaves 0.04 um at two ends), so we grow it to M1.c1 around the contacts on every side.

The diode is read back from Magic's GDS before it is placed. Exactly one piece of Activ under Recog.diode must be there, a rectangle of w along x and l along y, outside pSD and with contacts on it. Magic clamps a diode shorter than 0.45 um without an error, and the read-back stops on it:

```
D (dantenna): Magic drew l = 0.45 um, the spec asks for l = 0.3 um
```

The diode is centred in the ptap ring's hole. It keeps Act.b from the ring's Activ and pSD.d from the ring's pSD, which reaches pSD.c1 into the hole, and its Metal1 keeps M1.b from the rails and the ring's Metal1. At w = 1.2 um the diode fills the hole of four sites exactly in x (0.36 to 1.56 um), and in y it sits from 0.645 to 2.325 um with room to spare. The diode's Metal1 (1.06 by 1.64 um) is the A pin. It is far taller than the template's smallest Metal1 pin (0.48 um), and the access check finds three access points on it at the worst placement.

| Cell | Sites | Device | Area |
| --- | --- | --- | --- |
| bw_antenna | 4 | dantenna 1.2 by 1.68 um | 14.515 um2 |

The area is the figure `bw_antenna.area_um2` of `signoff run signoff/bulwarc.toml`. The kit's sg13g2_antennanp takes 5.44 um2 on its 3.78 um row.

## Choice of the diode area

The diode is sized for the charge it must drain. The technology LEF states how much metal a gate may see for a given diode area on its net. For Metal1 and every routing layer above it, ANTENNACUMDIFFAREARATIO is the PWL (0, 200), (0.159, 200), (0.16, 3200), (100, 2000000). Past the knee at 0.16 um2 it is exactly 20000 per um2 of diode, so the metal that a net may carry grows in proportion to the diode area (the cut layers' ANTENNADIFFAREARATIO grows as 500 per um2 the same way).

We take the kit's own antenna cell, sg13g2_antennanp, as the measure. Its LEF gives A an ANTENNADIFFAREA of 2.0154 um2, the sum of its N and P diodes, and a router that would place it must find bw_antenna at least as strong. With one N diode, the area must then be at least that figure. The hole of four sites holds a diode 1.2 um wide, and the shortest l on the 0.005 um grid that reaches the kit cell's area is 1.68 um, which gives 2.016 um2. Three sites hold only 0.72 um of width, which would need l = 2.8 um, more than the 2.25 um that the hole allows. `python3 -m bulwarc.antenna` reads both LEF files of the kit and prints the figures below, and tests/test_antenna.py holds the spec to them.

| Diode on the net | Area (um2) | Metal1 cumulative ratio |
| --- | --- | --- |
| none | 0 | 200 |
| sg13g2_antennanp | 2.0154 | 40308 |
| bw_antenna | 2.016 | 40320 |

For example, bw_inv_8's input has 1.93 um2 of gate. Without a diode its net may carry 387 um2 of metal, about 1.9 mm of 0.2 um wire. With bw_antenna beside it, the limit is 78000 um2.

Leakage played no part in the choice. The model's reverse current does not grow with the diode (next section), so no area meets or misses the leakage rows.

## Leakage

The kit models dantenna as a subcircuit of three junctions, darea, dperim and dcorner, given the diode's area (2.016), perimeter (5.76) and corner count (4) as area factors. At 1.2 V of reverse bias the current is set by each junction's soft-breakdown term, ibv times exp(-(bv - V) / (nbv Vt)) with bv lowered by tcv per kelvin above tnom. ngspice does not scale that term with the area factor, so the model's leakage does not grow with the diode. A 0.78 um, a 1.2 um and a 10 um square dantenna all give 88.57 pA at 1.2 V and 25 C in a lone ngspice run. At 125 C the 10 um square gives 732.6 pA against 731.0 pA for the others, the only trace of its area's saturation current. The saturation currents do scale, but for this diode they are 2e8 times smaller than the breakdown term at 25 C and 1e4 times smaller at 125 C (3.7e-19 A and 7.1e-14 A at 1.2 V, in a one-off ngspice run of the three cards without their breakdown terms), so a hand figure built from them would be off by that much.

Of the three terms only darea's counts. dperim's breakdown voltage is 31.86 V and dcorner's card has no nbv, so ngspice takes its emission coefficient of 1 and the term vanishes. To them ngspice adds its gmin of 1e-12 S across each junction, 1.2 pA at 1.2 V in all. The hand figure is the sum of these six terms, read from the kit's diodes.lib by bulwarc/antenna.py. The reader stops on a missing card, a card without bv, ibv or cj, a number it cannot read, or a subcircuit that is not three diodes from pin 1 to pin 2.

| Corner | VDD (V) | i_na, bench (nA) | hand | i_na at 125 C, bench (nA) | hand |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 1.2 | 0.088574 | 0.08857 | 0.73099 | 0.731 |
| typ_1p20V_25C | 1.32 | 0.09745 | 0.09745 | 0.78528 | 0.7853 |
| slow_1p08V_125C | 1.2 | 0.73099 | 0.731 | 0.73099 | 0.731 |
| slow_1p08V_125C | 1.32 | 0.78528 | 0.7853 | 0.78528 | 0.7853 |
| fast_1p32V_m40C | 1.2 | 0.011439 | 0.01144 | 0.73099 | 0.731 |
| fast_1p32V_m40C | 1.32 | 0.012817 | 0.01282 | 0.78528 | 0.7853 |

The bench figures are from `signoff sim tests/cases/antenna/benches.toml antenna_leak --corner typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C --at vdd=1.2,1.32` on the extracted bw_antenna of the present build, and the hand figures from `python3 -m bulwarc.antenna`. The diode model is the same at every process corner, so the figures depend on supply and temperature only. The worst is 0.785 nA at 125 C and 1.32 V, against 1 nA on the antenna_leak row (at the slow corner, which is at 125 C) and 10 nA on antenna_leak_hot.

## Bench

benches/antenna_leak.sp holds A at `{vdd}` in a one-point DC sweep and prints `i_na`, the current from A's source in nA. Both rows carry `at = {vdd = [1.2, 1.32]}`, and the hot row adds `temp = [125]`, so signoff runs the deck at both supplies at every corner, whatever the corner's own. The deck sets no temperature.

tests/test_antenna.py runs the bench through `signoff sim ... --at vdd=V --at temp=T` at each corner at 1.2 V, at the slow corner at 1.32 V, and at 125 C on the fast and typical corners. Each figure must lie between 0.7 and 1.4 times the hand figure. The test also plants three faults: the figure doubled, the figure halved, and the diode turned round (tests/cases/antenna/swapped.toml, which puts A's source on the anode and draws microamps of forward current). The band leaves all three.

Bench and hand read the same model card, so they agree on whatever the card gets wrong. The comparison catches a wrong device, terminal order, measure, supply or temperature in the cell or its bench, not a model error.

## Liberty

bw_antenna has no output and so no arcs. The Liberty gives A's capacitance and the leakage of the two states. The characteriser's load view (doc/characterisation.md) reads the charge that the models hold at two DC operating points, with A at VSS and at VDD, because a transient cannot be run on this model. The dantenna card has a transit time of 0.7 us, so it stores tt times its current as diffusion charge, and its reverse current steps from the gmin level to the breakdown term's tens of picoamps at three thermal voltages of reverse bias. The stored charge steps with it, and when A crosses that point ngspice either stops with "Timestep too small" or integrates charge that no junction holds. Our first charge deck, a ramp at the smallest index slew (its runs were not kept), stopped at -40 C and gave 21.6 fC at 25 C, ten times the diode's charge.

The second opinion in tests/test_antenna.py works the capacitance out of the same card. It takes each junction's depletion charge at its cj, m and vj at the card's tnom, adds tt times its breakdown current, and adds the extracted capacitors from A to a fixed net. The leakage of state A is VDD times the hand current, and state !A has no bias and no leakage. Each Liberty figure must lie within 0.9 to 1.1 of its hand figure, and !A under a thousandth of A, at every corner. Doubled or halved figures and swapped states fail.

| Corner | A capacitance, Liberty (fF) | hand (fF) | leakage A, Liberty (pW) | hand (pW) |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | 2.303 | 2.304 | 106.29 | 106.29 |
| slow_1p08V_125C | 2.800 | 2.714 | 734.86 | 734.83 |
| fast_1p32V_m40C | 2.173 | 2.240 | 16.919 | 16.919 |

The Liberty figures are those of `make build/lib.ok`, committed in lib/, and the hand figures are from `antenna.hand_liberty` on the same build's extracted netlist. Of the 2.3 fF at the typical corner, 0.56 fF is wiring, 1.59 fF the area junction, 0.10 fF the perimeter and 0.05 fF diffusion charge. The gaps of 3% at the slow and fast corners are ngspice's temperature scaling of cj and vj, which the hand leaves out. signoff's arcs check has no arc of this cell to simulate, and it does not compare the capacitance or the leakage, so this second opinion is the only one.
