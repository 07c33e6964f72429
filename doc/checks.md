# Own checks

The ring, latch-up, contact array and wide-line space checks read the cell GDS that `make` writes under build/gds, and the access check reads the cell LEF. They judge what the kit deck cannot see on its own, or measure what it measures in a form we can report. Signoff runs the kit deck. Our tests run it once only, on the railbreak's gap case (doc/devices.md, section The railbreak), so each check is written to the deck's definitions and held to them by its test cases.

The ring and latch-up checks look at a cell alone and in a row pair. The row is built from the cell as drawn twice, then mirrored about its vertical axis, then as drawn again, side by side at the cell width, so every side of the cell meets every other side. A second row is placed above it, mirrored about the shared VDD rail, as the placer flips rows. The library row on the last line of each check does the same with every cell named on the command line.

| Command | Default cells | Exit status |
| --- | --- | --- |
| `python3 -m bulwarc.checks.rings [CELLS]` | every GDS under build/gds | 1 when any cell or the library row fails |
| `python3 -m bulwarc.checks.latchup [CELLS]` | every GDS under build/gds | 1 when any cell or the library row fails |
| `python3 -m bulwarc.checks.arrays [CELLS]` | every GDS under build/gds | 1 when any cell fails |
| `python3 -m bulwarc.checks.widespace [CELLS]` | every GDS under build/gds, alone and in every abutted pair | 1 when any cell or pair fails |
| `python3 -m bulwarc.checks.widespace --routed GDS` | none, a routed layout such as the strip's 6_final.gds | 1 on any violation |
| `python3 -m bulwarc.checks.strip ODB` | block/bw_strip.v and block/supplies.csv | 1 on any fault |
| `python3 -m bulwarc.checks.floorplan ODB` | NW.b1 of the rule table | 1 on any fault |
| `python3 -m bulwarc.checks.antennas ODB` | the routed strip's database | 1 on any antenna violation |
| `python3 -m bulwarc.clamp_gghv --rows` | every row of bw_clamp_gghv at every corner | 1 when a binding row misses or a run cannot be read |
| `python3 -m bulwarc.datasheets figures` | the library run's spec/values.csv, the stand-ins' tables and doc/datasheets/figures.csv | 1 when a figure moved, or a table is missing, garbled or stale |

Both print one line per cell and a last line with the library row and the verdict. A missing file, a file that is not GDS, a GDS that does not read, more than one top cell, no prBoundary or no shapes on Activ, pSD or NWell stops the check with exit status 1 and a message on stderr. The ring check also stops when the rule table has no ring_width in its template section.

The rows of bw_clamp_gghv are held by our own check too, because signoff's spec item does not judge them (doc/clamp_gghv.md, Benches). It runs the cell's benches with `signoff sim` on the extracted cell, one corner and temperature at a time, and compares each figure with its row in signoff/bulwarc.limits.toml.

## Ring continuity

Each cell must carry one closed ptap ring around its NMOS zone and one closed ntap ring inside NWell around its PMOS zone. A ring must be closed whether or not anything lies inside it. The layers are taken as follows.

| Region | Drawn as |
| --- | --- |
| ptap | Activ and pSD, outside NWell |
| ntap | Activ inside NWell, without pSD |
| NMOS gate | GatPoly over Activ, outside NWell |
| PMOS gate | GatPoly over Activ, inside NWell |
| diode | Activ under Recog.diode (99/31), as the kit's LVS derives dantenna (without pSD, outside NWell) and dpantenna (with pSD, inside NWell) |
| resistor | PolyRes that meets GatPoly, as the kit's rppd draws it (the body on PolyRes, the heads on GatPoly) |

Gates, diodes and resistors count alike, each for the ring on its side of the NWell edge. Each must lie inside a hole of the tap and not touch it. We shrink the holes by 1 nm before the test, so a shape that only touches the ring's inner edge is reported as touching, for example `ptap NMOS gate touches the ring` or `ptap diode touches the ring`. A shape beyond the ring's frame is reported as `outside the ring`.

The frame of a ring is the bounding box of the cell's tap. The ring's zone is the free space in the frame (the frame less the tap) that reaches further in than the ring width, together with every gate, diode and resistor. The ring width is the template's ring_width in rules/sg13g2.yaml. The check follows the free space of the zone out to the frame's edge. Each place where it reaches the edge is one `ring break`, reported at the middle of the opening on the ring's outer edge.

A closed ring holds its zone in its hole, so it gives no break, with or without anything inside. A wall thinned from either side, down to one grid step of Activ, still passes: thinned from the hole side it keeps the hole, and thinned from outside it leaves a notch that stays within the ring width of the frame's edge. A cut of one grid step is a break. For example:

- a 5 nm slot through the lower segment of bw_inv_8's ptap ring at x = 1.0 um gives `ptap ring break at (1.0025, -0.15)`;
- a missing left wall gives one break at x = -0.15 um, halfway up the opening;
- bw_tap's right wall cut from (0.81, 1.57) to (1.11, 1.865) um gives `ptap ring break at (1.11, 1.7175)`, although bw_tap has no gate.

tests/cases/rings holds such cuts in bw_tap, with the findings they must give, and thinned walls that must pass.

In a row, each cell's frame and zone are found in the cell alone and placed with the cell. The free space is followed out to the edge of all the placed frames together. So a gap between two holes of the same ring, as where two cells' cut walls meet, is no break, and a wall missing in one cell can be closed by its neighbour's wall. The ntap ring's upper wall lies on the wall of the flipped cell above. When both are thinned from their outside, a slit is left between them, and the slit is no zone, because it does not reach further in than the ring width in either cell.

The tap must also be one piece that reaches both side edges of the cell. bw_fill is solid tap with no hole, so its frame holds no free space and it passes as a ring with no interior. In a row the tap may be several pieces (one ptap ring per row, one shared ntap ring), but each must reach both ends of the row.

An endcap is the one exception. Its kind's LEF class begins with ENDCAP (bw_railbreak so far), and the check reads that from the specs under cells/ through the kind table, so a missing or garbled spec stops it. The railbreak holds its ntap ring back from its short side, the left side as drawn, so its ntap may stop short of that side by less than one site. Its ptap, and its ntap on the long side, must reach the edges as in every cell, and an ntap held back by a whole site is reported as `ntap short of the cell width`. An endcap's own row is the cell and its mirror image, long sides together, and in the library row it stands at both ends with its short sides out, as tapcell places it. With more than one endcap the library row is checked once for each.

One limit remains. A notch from outside that goes deeper than the ring width without cutting through is taken for a cut. That can only happen where the tap is wider than a ring, as in bw_fill. tests/test_rings.py keeps this false break as an expected failure.

A cell line reads `bw_inv_8: alone 0 breaks, row 0 breaks, pass`. A failing line ends in `FAIL:` and lists every finding with its place in um, in cell or row coordinates. The planted fault in tests/faults/ring_segment.patch deletes the Activ of the left wall of bw_inv_8's ptap ring, which gives one break alone and two in the row. The kit's maximal deck, run once on that cell outside the tests, reports only Cnt.g for the contacts left without Activ, and no LU rule, so our ring check is what catches this fault.

The kit deck has no ring rule of its own. Its tie rules (LU.c, LU.c1, LU.d and LU.d1) judge how far a tie's Activ reaches past its contacts, so they judge the ring contacts, but nothing in the deck asks for a closed ring. That is what this check adds.

## Latch-up distance (LU.a)

LU.a limits the distance from any part of P+Activ inside NWell (Activ, pSD and NWell) to an NWell tie (Activ inside NWell without pSD, holding a contact). The deck does not measure a straight-line distance. It grows the ties in square steps of 0.1 um and cuts each step back to the NWell, so the distance is the larger of the x and y offsets, taken along a path that stays inside the well. A tie 19 um away in both x and y (26.9 um in a straight line) is therefore 19 um away, and a tie 9 um away across a gap in the well can be 25 um away around it.

We grow the same way, in the deck's 0.1 um steps. When a step covers a P+Activ piece, we repeat that step from the state before it in 5 nm grid steps, so each piece's distance is exact to the grid. A slit in the well narrower than 0.1 um is jumped by the deck's step but not by grid steps, so when the grid steps fall short of what the 0.1 um step covered, we keep the 0.1 um step. A piece whose growth never covers it (no tie in its well) is reported as unreached. The check passes when every piece's distance is at most LU.a, read from the rule table (20 um), so a tie exactly LU.a along one axis passes and one grid step further fails. A tie without a contact is no tie, as in the deck, which takes only contacted N+ Activ as a tie.

A cell line gives the largest distance alone and in the row with the place of the part of P+Activ that was covered last, for example `bw_inv_8: alone 1.53 um at (1.68, 5.655), row 1.53 um at (1.68, 5.655), LU.a 20.0 um, pass`. A cell with no P+Activ in NWell (bw_tap, bw_fill) says so and passes. A failing line lists each P+Activ past LU.a with its distance and place, or `P+Activ that no tie reaches`.

The limit, diagonal and gap cases of the tests were run once through the kit's maximal deck (KLayout in flat mode) outside the tests, and that run is not repeated in CI. The deck's LU.a passed the ties at 20.000 um along one axis and at 19 and 20 um diagonally, and flagged the ties at 20.005 um along one axis and diagonally and the 25 um path around the gap, as our check does.

## Contact arrays (Cnt.b1)

Inside an array of more than 4 rows and more than 4 columns, Cnt.b1 raises the least contact spacing from Cnt.b (0.18 um) to 0.20 um. The kit deck's message for the rule adds that Cnt.b1 need only hold in one direction, with at least Cnt.b in the other. The deck finds the arrays by merging contacts sized by 0.095 um, so it flags a 5 by 5 array at 0.19 um but passes one at 0.195 um, one grid step under the rule. The arrays check covers that step. It looks at each cell alone and takes Cnt.b1 from the rule table.

We find arrays through links between neighbouring contacts. A contact's right neighbour is the nearest contact to its right that overlaps it in y and stands at most Cnt.b1 away, and its upper neighbour is found the same way upwards. An array is made of blocks of 5 by 5 linked contacts, and blocks whose contacts link to each other form one array. A 5 by 4 or 4 by 5 group is therefore no array at any spacing, because the rule asks for more than 4 rows and more than 4 columns. A missing contact inside a 5 by 5 group leaves no full block, and a gap wider than Cnt.b1 ends the array. A row shifted by a few grid steps still overlaps its neighbours and stays in.

An array breaks Cnt.b1 where a 2 by 2 group of its contacts stands closer than Cnt.b1 in both x and y. An array that keeps Cnt.b1 in one direction passes whatever its spacing in the other, which is a matter for Cnt.b and the deck. Three tight contacts in an L pass as well, as they do in the deck.

A passing line reads `bw_inv_8: 0 contact arrays of 5 by 5 or more, pass`. A failing line lists each array under Cnt.b1 with the centre of its bounding box, its longest row and column, and its least gaps in x and y among the tight groups, for example

    case: 1 contact array of 5 by 5 or more, FAIL: contact array under Cnt.b1 (0.2 um) at (1.29, 1.29), 5 by 5, 0.195 um in x and 0.195 um in y

A row shifted by a contact width or more overlaps none of the contacts below it, so the check leaves it out of the array. The deck still joins such a row and flagged a 5 by 5 array at 0.19 um whose top row was shifted by 0.16 um. At 0.195 um neither flags it, and tests/test_arrays.py keeps that case as a listed miss.

The cases below, with 0.16 um contacts, were run once through the kit's maximal deck (KLayout 0.30.8 in flat mode) outside the tests. That run is not repeated in CI.

| Case | Kit deck | Our check |
| --- | --- | --- |
| 5 by 5 at 0.20 um | pass | pass |
| 5 by 5 at 0.195 um, 8 by 6 at 0.195 um | pass | fail |
| 5 by 5 at 0.19 um, 6 by 5 at 0.18 um, 5 by 5 at 0.19 um in x and 0.18 um in y | fail | fail |
| 5 by 5 at 0.19 um in one direction and 0.20 um in the other, either way round | pass | pass |
| 5 by 5 at 0.19 um in x and 0.21 um in y, 5 by 5 at 0.205 um | pass | pass (no array) |
| 4 by 4, 5 by 4 and 4 by 5 at 0.18 um | pass | pass (no array) |
| 5 by 5 at 0.19 um without its centre contact | pass | pass (no array) |
| 5 by 5 at 0.20 um with one gap of 0.19 um each way, 7 by 7 likewise | fail | fail |
| 5 by 5 at 0.20 um with one gap of 0.19 um in x only | pass | pass |
| 5 by 5 at 0.20 um beside 5 by 5 at 0.19 um, 0.205 um apart | fail | fail (the second array) |
| L of 10 by 5 and 5 by 5, tight in x and in y in different arms | pass | pass |
| the same L, tight both ways where the arms meet | fail | fail |
| 5 by 5 at 0.19 um, top row shifted by 5 nm or 0.1 um | fail | fail |
| 5 by 5 at 0.195 um, top row shifted by 5 nm | pass | fail |
| 5 by 5 at 0.19 um, top row shifted by 0.16 um | fail | pass |
| 5 by 5 at 0.195 um, top row shifted by 0.16 um | pass | pass |

## Wide-line space (M1.e, Mn.e)

M1.e asks for 0.22 um of space beside a Metal1 line wider than 0.3 um where the two run side by side for more than 1 um. Mn.e asks for 0.24 um beside a line wider than 0.39 um on Metal2 to Metal5, with the same run. The kit deck measures both as a separation between the metal and its wide part (the metal opened by half the width). It flags a gap between two shapes and a notch whose two sides are joined by a narrow bar, but it passed every notch we tried whose wide part reaches across the notch's closed end to the other side. Cells abut by merging their ring walls, so a gap beside a wall in one cell becomes such a notch when the neighbour's wall is wide (as the walls of bw_inv_8 and bw_buf_8 are where their sources butt) and a rail closes its end. Signoff's drc, abutment and routed checks run that deck and pass it, and signoff has no check of ours on the routed strip, so `make check` runs this one.

The widespace check works on the merged metal, where KLayout's space check sees notches as well as gaps between shapes. It counts every notch beside a wide line, including a slot cut into a wide line, which M1.e's words (space of lines) leave open and M1.b's (space or notch) do not. That reading is ours. It finds the wide part as the deck does, so a line of exactly 0.3 um is not wide. Two facing edges closer than the rule, with a projection of more than the run onto each other, break the rule when one of them lies on the wide part over more than the run. The values come from the rule table (M1.e and M2.e with their width and run entries, which the build compares with the kit's JSON table), and Metal3 to Metal5 take M2.e's values as the kit's Mn.e.

Without `--routed` the check takes each named cell alone, and then every ordered pair of a named cell and a built cell side by side, each as drawn and mirrored about its vertical axis. Each pair gets a second row above it, turned over about the shared VDD rail as the placer flips rows, so the ten cells give 400 pairs. With `--routed` it checks a placed and routed layout on every metal that it has, Metal1 and Metal2 at least, and `make check` runs it on the strip's final GDS. A passing run on the cells prints only its last line, and one on a routed layout a line `bw_strip: pass` before it. A failing cell or pair gets a line with each violation, its space, the length of the wide line that faces the gap and the place halfway across the gap. In a pair, x counts from the left cell's left edge and y from the lower row's VSS rail. For example the planted fault tests/faults/railbreak_metal_gap.patch, which leaves the railbreak's ntap walls 0.19 um apart, gives

    bw_inv_8 | bw_railbreak mirrored: FAIL: M1.e 0.19 um over 2.78 um at (3.105, 5.95); M1.e 0.19 um over 2.78 um at (3.105, 9.17)

A missing file, a file that is not GDS, no prBoundary, no Metal1 (or no Metal2 on a routed layout) and an unknown cell name stop the check with exit status 1.

The cases below were run once through the kit's metal1 and metaln tables (run_drc.py of the kit, KLayout 0.30.8) outside the tests, and that run is not repeated in CI. Lines are 0.2 um wide and wide lines 3 um long unless the case says otherwise.

| Case | Kit deck | Our check |
| --- | --- | --- |
| Metal1, two lines, 0.31 um wide line, 0.215 um space, 1.5 um run | M1.e | fail |
| the same at 0.22 um space, or over a 1.0 um run, or with a 0.30 um wide line | pass | pass |
| the same over a 1.005 um run, or with a 0.305 um wide line | M1.e | fail |
| Metal1, one shape with a notch, 0.4 um wide line on a 0.5 um foot that runs under both sides, 0.215 um space, 1.5 um run | pass | fail |
| the same notch at 0.22 um space, or over a 1.0 um run | pass | pass |
| Metal1, a 0.31 um and a 0.16 um arm 0.21 um apart over 3 um, joined by a 0.3 um bar | M1.e | fail |
| the same arms joined by a 0.5 um bar | pass | fail |
| the same joined by a 0.5 um bar under the wide arm and a 0.3 um bar across | M1.e | fail |
| Metal1, two lines 0.21 um apart over 3 um, the 0.31 um wide one straight and the 0.21 um one with two recesses of 0.05 by 0.18 um | pass | pass |
| Metal2, two lines, 0.4 um wide line, 0.235 um space | M2.e | fail |
| the same at 0.24 um space, or with a 0.39 um wide line | pass | pass |
| Metal2, one shape with a notch, 0.4 um wide line, 0.235 um space | pass | fail |

The case with recesses is a miss of ours and of the deck. The recesses break the facing edge into runs of at most 0.92 um, so no edge pair runs more than 1 um, although the two lines stand 0.21 um apart over 3 um. tests/test_widespace.py keeps it as a listed miss. No cell and no routed strip of ours has such a shape.

On the routed strip of commit dac1685 the kit's whole deck (run_drc.py with every table but density) gave no marker, and our check gave one, `M1.e 0.19 um over 2.78 um at (102.465, 31.85)`, between out_inv_a_0 (bw_inv_8) and the mirrored railbreak beside it, before the railbreak's gap was filled (doc/devices.md, section The railbreak).

## Pin access

The access check counts, for every signal pin of every built cell, the places where the router can drop a Via1 onto the pin on the platform's own tracks. It reads the tracks from the ihp-sg13g2 platform's make_tracks.tcl at run time, the pins from the cell LEFs under build/lef and the Via1 rules from the rule table. `python3 -m bulwarc.checks.access` writes build/reports/access.md, `--report doc/reports/access.md` writes the committed copy, and signoff's rebuilt check holds the two equal.

An access point is a point on the pin layer's x and y tracks at which a Via1 landing, centred on the point, lies wholly inside the pin. The landing is the V1.a cut with the pin layer's enclosure, the larger value (V1.c1 on Metal1, M2.c1 on Metal2) on two opposite sides and the smaller one (V1.c, M2.c) on the other two, either way round. That is 0.29 by 0.21 um on Metal1 and 0.29 by 0.20 um on Metal2, the same shapes as the technology LEF's Via1 vias. A pin passes with two points or more, and the check exits with 1 when any pin holds fewer.

Neither the site width (0.48 um) nor the row height (7.56 um) is a multiple of every track pitch, so one cell sees different tracks in different places. The floorplan snaps the core to whole sites and row heights and makes its first row N, and we take that row at 7.56 um, where any core margin up to one row height puts it. The tracks then fall in the cell as follows.

| Layer and pitch | x tracks in the cell | y tracks in the cell |
| --- | --- | --- |
| Metal1, 0.48 um | 0 in every column | 0.12 um in rows 0 and 1, 0.36 um in rows 2 and 3 |
| Metal2, 0.42 um | seven offsets, 0 to 0.36 um in steps of 0.06 um | 0 in every row |

The check places each cell in seven columns and four rows (N, FS, N, FS), unmirrored and mirrored, which is 56 placements, and keeps each pin's least count. With the core two row heights up, the Metal1 y tracks move to 0 and 0.24 um. The report says whether any pin would change then, so a strip floorplan should keep its core margin under 7.56 um or be checked again.

For example, a Metal1 bar 0.84 um wide and 0.48 um tall at y = 1.92 um holds two points in every placement. It has x tracks at 0.48 and 0.96 um, and a y track at 2.04 or 2.28 um depending on the row class. A Metal1 pin 0.26 um tall at y = 1.97 um holds none, although the track at 2.04 um crosses it, because a landing 0.21 um tall does not fit around that track. The larger enclosure on all four sides would make the landing 0.29 um square, and then no Metal1 bar 0.48 um tall could serve both row classes.

The check does not look at the via's spacing to the cell's other shapes, and it counts Metal1 and Metal2 shapes only. A missing or garbled make_tracks.tcl or LEF, a pin without a shape, or a line it cannot read stops it with an error.

One point is compared with OpenROAD's own pin access, in a test that runs OpenROAD once: bw_inv_8 placed at every column phase, unmirrored and mirrored, in rows 0 and 3. The instances of a row stand the cell's width and at least one free site apart, and the step is the least such number of sites that is coprime with the seven-column period, so that seven unmirrored and seven mirrored instances each fall on every phase (eight sites for the six-site bw_inv_8, whose step of seven would repeat one phase). OpenROAD reaches a Metal2 pin from Metal3, so its points lie on the Metal3 y tracks (0.48 um apart) and only have to lie inside the pin with a clean via. In that run its points were exactly those of our own enumeration on that grid, less two points on a corner of Y where no landing fits either, and both gave every pin at least two points. The counts themselves differ by definition. OpenROAD's Python interface returns no per-pin access points, so the script reads the standard library's vector layout behind the object it returns, and it stops unless every pointer found is one of the block's own access points and together they are all of them.

| Cell | Pin | Least count |
| --- | --- | --- |
| bw_buf_8 | A | 12 |
| bw_buf_8 | X | 28 |
| bw_inv_8 | A | 10 |
| bw_inv_8 | Y | 24 |
| bw_tiehilo | HI | 19 |
| bw_tiehilo | LO | 16 |

These counts are from `python3 -m bulwarc.checks.access` on the layouts of `make`, as in the Pin access report under doc/reports.

## Strip netlist

The strip is routed from bw_strip.v as written, but the flow can still rewrite it (the resizer takes bw_esd_sec for a buffer), and signoff's routed check cannot see that, because it takes its reference from the routed netlist. The strip netlist check holds the block that OpenROAD wrote to bw_strip.v and to the supply table beside it. It reads the odb through OpenROAD's Python interface, so it can judge the final block or the odb of any earlier stage.

| Command | Default inputs | Exit status |
| --- | --- | --- |
| `python3 -m bulwarc.checks.strip ODB [--netlist FILE] [--supplies FILE]` | block/bw_strip.v, block/supplies.csv | 1 on any fault, or when an input is missing or cannot be read |

| Item | Passes when | Example of a fault line |
| --- | --- | --- |
| instance | every instance of bw_strip.v is in the block with its master | `instance in_buf_0 is missing`, `instance out_inv_a_3 is bw_buf_8, bw_strip.v says bw_inv_8` |
| added instance | every other instance is a bw_tap, a bw_railbreak or a bw_fill | `added instance rebuffer12 (bw_buf_8)` |
| signal pin | the pin is on the routed net that stands for its net in bw_strip.v | `in_buf_0/A is on net_rebuffer12, bw_strip.v joins it to in_esd_0/CORE (net in_protected[0])` |
| supply pin | the pin is on the net that the supply table gives for its instance | `in_esd_2/VDD is on VSS, block/supplies.csv says VDD` |
| tap, railbreak or fill supply pin | the pin is on the net that the table gives the cells of the voltage domain the cell stands in | `TAP_ROW_2_HV_RIGHT/VDD is on VDD, block/supplies.csv puts the cells of domain HV on VDDH` |
| domain | every voltage domain of the block has a row in the table, every domain row of the table but CORE is a domain of the block, and every tap, railbreak and fill cell is placed, wholly inside one domain or outside them all | `domain HV has no row domain:HV in block/supplies.csv`, `FILL_HV_3 (bw_fill) stands across the edge of domain HV` |
| port | every port bit is there with its direction, the only other ports are supply ports named after a net of the table, and every supply net of the table has its port | `port PAD_OUT[3] is missing`, `added port VDD2`, `supply net VDDH of block/supplies.csv has no port` |

The flow may rename the nets it touches, so we do not match nets by name. Each net of bw_strip.v is the set of instance pins and ports that it joins, and it stands on the routed net that holds most of them. When the count ties, a routed net of the same name wins, then the port's net, then the driver's. When two nets of bw_strip.v stand on one routed net, the one holding more of it keeps it and the other's pins are reported. A pin that bw_strip.v leaves open may be on a net of its own, but not on one that stands for a net of bw_strip.v. Pins of a missing instance or of one with another master are not judged, since the instance is already reported. For example, with in_buf_0/A and in_buf_1/A swapped the check prints

    in_buf_1/A is on in_protected[0], bw_strip.v joins it to in_esd_1/CORE (net in_protected[1])
    in_buf_0/A is on in_protected[1], bw_strip.v joins it to in_esd_0/CORE (net in_protected[0])

The netlist reader takes one module with its ports declared in the header or in the body, `wire` declarations with ranges, and instances with named connections to a scalar net, to one bit of a bus, or to nothing. Anything else stops the check with the file and line, including `assign`, positional connections, constants, concatenations, parameters, escaped names, an undeclared net, a whole bus on a pin, a bit outside its bus, a second module and a repeated instance or pin. The supply table starts with the header `instance,VDD,VSS`, and its rows name an instance of bw_strip.v or, as `domain:HV`, a voltage domain. It stops on an instance that bw_strip.v lacks, an instance of bw_strip.v with no row, an instance or domain given twice, a row with the wrong number of fields, and a field that is not a plain name.

Taps, railbreaks and fill are not in bw_strip.v. The check finds the voltage domain that each one stands in from the placed cell and the domain's region in the odb (a group of type VOLTAGE_DOMAIN or POWER_DOMAIN, with its own region or one of the same name), and holds its supply pins to that domain's row. A cell outside every domain stands in CORE, OpenROAD's name for the rest of the core.

Supply pins are connected by the power grid step, and the fill by the flow's last global connection. The check therefore fails on every supply pin at stages before 2_4_floorplan_pdn and on the fill at 5_3_fillcell, and passes on the clean flow from 2_4_floorplan_pdn on (except 5_3_fillcell) and on 6_final. A planted fault that reads an earlier stage must read one of those stages.

The tests build a small strip with OpenROAD from the committed LEFs, with a domain HV around one tap and one railbreak, and change it with odb's Python API, and make the same changes to a copy of the routed strip: an instance removed, a master swapped, two pins' nets swapped, a buffer added, and a supply pin moved to the other net. On the small strip a tap's VSS pin moved to VDD and a fill cell moved into domain HV also fail, and on the routed strip a bw_clamp_gghv and a tap of the domain each moved to VDD. The clean copies pass, and each change fails with a line that names the instance. Cases written in Python cover a cell one database unit past the domain's edge on either side, a railbreak on the other rail in either domain, an unplaced fill cell, a domain without a row and a table domain that the block lacks.

## Strip floorplan

The 3.3 V section must be a voltage domain of whole row pairs, because two flipped rows share one VDD rail, and its rows must stand at least NW.b1 from the 1.2 V rows beside them, because the two sections' NWells are on different nets. `python3 -m bulwarc.checks.floorplan ODB` reads the rows and voltage domains back from a database through OpenROAD's Python interface, from the floorplan stage on, and `make check` runs it on the routed strip.

| Item | Passes when | Example of a fault line |
| --- | --- | --- |
| rows of a domain | the domain has a region that holds at least one whole row | `domain HV holds no row` |
| whole row pairs | the only row across each domain row's VDD rail (the top edge of an N row, the bottom edge of an FS row) is a row of the same domain with the same x span | `row ROW_2_HV of domain HV (N) shares its VDD rail with ROW_3 outside the domain` |
| gap | every other row at the height of a domain row stands outside the region and at least NW.b1 (from the rule table) from the domain row | `row ROW_3_1 stands 1.795 um from row ROW_3_HV of domain HV, under NW.b1 (1.8 um)` |

The last line gives each domain's rows, its whole pairs and its least gap, for example `bw_strip: domain HV of 2 rows (1 whole pairs), least gap 1.92 um (4 sites), NW.b1 1.8 um, 0 faults, pass`. A missing or unreadable database and a row that stands neither N nor FS stop the check with exit status 1.

The tests build their cases from the row lists under tests/cases/floorplan with OpenROAD on our SITE: the strip's own floorplan, gaps of exactly NW.b1 (1.8 um) and one grid step less (1.795 um), a domain of one row, one of two rows that share a VSS rail, a row pair of unequal spans, a 1.2 V row reaching into the domain, a region with no whole row, a domain without a region, and the least gap read in either order of the rows. They also run the check on the routed strip and hold its first row at y = 7.56 um.

## Strip antennas

`python3 -m bulwarc.checks.antennas ODB` runs OpenROAD's own check_antennas on the routed strip's final database, in a run folder of its own under build/antennas. The antenna rules come from the kit's technology LEF, which the database holds, and the gate and diffusion areas from our cell LEFs (ANTENNAGATEAREA and ANTENNADIFFAREA, see doc/devices.md). The check reads the two counts that check_antennas logs (ANT-0002 for nets, ANT-0001 for pins) and writes build/reports/strip.md with them, the die and core sizes and the instances of each master. `make check` runs it after the strip netlist check, and signoff's rebuilt check holds the committed copy under doc/reports to it.

It exits with 1 when either count is above zero. A missing database, an openroad run that fails, a log with no count, a count given twice and any ANT line it cannot read stop it with exit status 1, so a run that did not happen is never read as zero.

## Datasheet figures

The datasheets under doc/datasheets are written by `make`, which runs before any signoff run exists, so their bench figures come from a committed table, doc/datasheets/figures.csv. Right after `signoff run signoff/bulwarc.toml`, `make check` runs `python3 -m bulwarc.datasheets figures`, which writes the table again as build/figures.csv and compares the two. Every row of signoff/bulwarc.limits.toml must have exactly one figure at every corner and every setting of its `at`, written as signoff writes the place (for example `typ_1p20V_25C temp=125 vdd=1.2`).

| Source | Rows | Table read |
| --- | --- | --- |
| signoff run signoff/bulwarc.toml | every row that the library run measures | build/signoff/bulwarc/spec/values.csv |
| tests/test_clamp_rc.py (test_vclamp_row_holds_at_every_corner) | clamp_rc_vclamp | build/clamp_rc/rows/values.csv |
| python3 -m bulwarc.clamp_gghv --rows | the five rows of bw_clamp_gghv | build/clamp_gghv/rows/values.csv |

The stand-ins' tables have the form of signoff's spec/values.csv, and `make check` runs the tests and own checks that write them before signoff. A stand-in's table that is older than its cell's layout or one of its cell's decks is stale and stops the check, and so do a missing table, a line that does not read, a value that is no number, a unit other than the row's, a netlist other than the extracted one, a place that the row does not measure, and a figure given twice or missing. The bench steps are fixed, so a figure of the same layout repeats exactly and the values are compared as numbers. Each difference is one line. tests/test_datasheets.py changes the first figure of a copy of the table in its last digit, and the check then prints

    figure esd_sec_leak at typ_1p20V_25C vdd=1.2 moved from 1.10175 to 1.10174 nA

and a figure found in one table only is named as well. The check exits with 1 on any difference. The values are compared after the run even when the run fails, so that the log says both.

The pages themselves, and their PNG pictures, are held by the [[rebuilt]] entries of signoff/bulwarc.toml for doc/datasheets, which compare them byte for byte with the ones under build/datasheets. KLayout draws the same bytes from the same layout, and tests/test_datasheets.py draws bw_inv_8 twice and against the committed picture. A page stops its build when the cell has no layout, no Liberty entry at some corner, no LEF, no access count for a signal pin, or, for a kind that is held to benches, no bench or hand figure at some place of its rows.

## Planted-limit cases

The geometry bench of the cases configuration, `python3 -m bulwarc.cases geometry`, calls the ring check on case_ring and the latch-up measurement on case_lu_tie and case_lu_diag, and prints three figures that signoff holds to the spec rows ring_breaks, lu_tie_distance and lu_diag_distance.

| Figure | Case | Measured as | Limit |
| --- | --- | --- | --- |
| ring_breaks | case_ring | breaks in the cell alone plus breaks in its row pair | 0 |
| lu_tie_distance_um | case_lu_tie | largest distance from P+Activ to a tie, cell alone | 20 um |
| lu_diag_distance_um | case_lu_diag | the same | 20 um |

A figure is printed only when it was measured. A missing or unreadable GDS, a ring finding other than a break (a missing ring, a gate on or outside the ring), no P+Activ in NWell, or P+Activ that no tie reaches leaves that figure out, writes the reason on stderr and makes the bench exit with 1, so signoff never sees a zero that stands for nothing. When signoff runs the bench, it also reads $SIGNOFF_NETLIST and stops unless that netlist holds a subcircuit for each of the three cells. The figures do not change with the corner, and the bench says so with no_corners.

| Case | Shape | Our figure | Kit deck in the cases run |
| --- | --- | --- | --- |
| case_ring | inverter in both rings, both closed | 0 breaks | no violation |
| case_lu_tie | tie 20.0 um along x | 20.0 um | no LU.a marker, and one marker with the tie at 20.005 um |
| case_lu_diag | tie 20.0 um in x and in y, 28.3 um in a straight line | 20.0 um | no LU.a marker |

The diagonal case is where a straight-line measure would part from the deck. It would give 28.3 um and fail a 20 um limit, while the deck's square growth and ours both give 20.0 um. With the tie one grid step further along x, the deck's LU.a and the spec row lu_tie_distance (20.005 um) both fail, which the planted faults lu_tie_past and lu_tie_past_own show in every cases run (`signoff run signoff/cases.toml` in `make check`).

