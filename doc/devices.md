# Devices

Transistors come from Magic's SG13G2 device generators, and everything around them is drawn in klayout.db from the rule table. This page says how each device is made and how a logic cell places and wires it.

## Devices from Magic

`bulwarc/magic.py` writes one Tcl script per cell into its own run folder (`build/magic/CELL/devices.tcl`). The script loads an empty holder cell for each device, calls `magic::gencell sg13g2::DEVICE` once in it and writes the holder to `build/magic/CELL/DEVICE.gds`. Magic runs in batch with the kit's `ihp-sg13g2.magicrc` and `PDK=ihp-sg13g2`, and its output goes to `magic.log` beside the script.

The generator is always given the options below, so that a change of Magic's defaults cannot reach the layout.

| Option | Value | Why |
| --- | --- | --- |
| `viasrc`, `viadrn`, `viagate` | 0 | Magic puts Via1 and Metal2 on every terminal by default, and our wiring needs the Metal2 for the pin bars |
| `viagb`, `viagr`, `viagl`, `viagt` | 0 | no vias on a guard ring |
| `guard` | 0 | the cell's own ptap and ntap rings guard the devices |
| `topc`, `botc` | one of them 1 | gate contacts face the middle of the row: top for NMOS, bottom for PMOS |
| `conn_gates`, `gate_ring` | 0 | the gates are joined on Metal1 by the generator |
| `doports` | 0 | ports are labelled in the top cell, not in the device |
| `diffcov`, `polycov` | 100 | full contact coverage |
| `m` | 1 | fingers are `nf`; the spec has no multiplier |

The spec's `w` is the width of one finger, as Magic takes it.

Magic changes a size it does not accept, prints a warning and goes on (asked for an sg13_hv_nmos of l = 0.445 um, it draws 0.45 um). Every device is therefore read back from its GDS before it is placed. The gates are the GatPoly over Activ, and their count, length (along x) and width (along y) must equal the spec's `nf`, `l` and `w` exactly. A thick-oxide device must carry ThickGateOx and a thin one must not, and PMOS gates must lie inside pSD and NMOS gates outside it. A difference stops the build with the device, the size and both values:

```
MH (sg13_hv_nmos): Magic drew l = 0.45 um, the spec asks for l = 0.445 um
```

The antenna diode (sg13g2::dantenna) is drawn with its own options: one diode (`nx`, `ny` 1), no end contacts (`elc`, `erc`, `etc`, `ebc` 0), no Via1 (`vias 0`), no guard ring or ring metal (`guard 0`, `full_metal 0`), `doverlap 0` and `doports 0`. Its read-back takes the Activ under Recog.diode, which must be one rectangle of `w` along x and `l` along y, outside pSD, with contacts on it. Magic draws the Activ and pSD of the diode's end ring whatever the options say, and the antenna kind leaves them out (doc/antenna.md).

The build also stops when Magic is missing, exits with an error, stops in the script ("Error parsing"), writes no GDS for a device, writes a file that is no GDS, or draws on a layer that `bulwarc/layers.py` does not name.

## Devices drawn in klayout.db

| Device | Where | Reason |
| --- | --- | --- |
| ptap ring (the kit's ptap1) | every cell | the ring is a closed loop shaped by the row template, which no generator draws |
| ntap ring (the kit's ntap1) | every cell | as the ptap ring |
| sg13_hv_nmos | case_tgo_gate | Magic redraws a gate under Gat.a3 at 0.45 um, so the fault that shortens it could not be drawn |
| NWell tie (the kit's ntap1) | case_lu_tie, case_lu_diag | it is placed LU.a from the PMOS's P+Activ, which is the edge under test |
| ptap (the kit's ptap1) | case_lu_tie, case_lu_diag, case_tgo_gate | the substrate tie of a case, one contact wide |
| 5x5 contact array on a ptap | case_cnt_array | the contact space is the rule under test |

LVS takes both rings as wires, so they appear in no CDL.

## Cell kinds

Each kind of cell has one module under bulwarc/kinds, and the build finds it through the table in bulwarc/kinds/__init__.py, keyed by the spec's `kind`. The module holds the kind's drawing and a `KIND` that states what the rest of the build needs from it. The table stops when a spec names a kind that no module draws, when two modules draw the same kind, or when a module has no `KIND`, and the message names the spec file.

| Field of KIND | Read by | Meaning |
| --- | --- | --- |
| draw | layout.build | places and wires the devices inside the template, or nothing for a tap |
| places | layout.generate | the kit devices that Magic generates for it |
| solid | layout.draw_template | both rings as solid tap (bw_fill) |
| lef_class | views.lef | the LEF CLASS of the macro; a class beginning with ENDCAP makes the kind an endcap, which the ring check reads |
| timing | characterise, spec | the load axis and settling of its index; a kind without one gets area and power pins only, and a kind with one needs an output function |
| extracted | the Makefile, through `python3 -m bulwarc cells` | the cell's netlist comes from `signoff extract`, for characterisation or benches |
| liberty | characterise, the kind table | `load` for a cell with inputs and no output (input capacitance and leakage by state), or `leakage` for a cell with supply pins only, no arcs (doc/characterisation.md); a kind with timing cannot take either |
| supply | characterise | the corner parameter that the cell's VDD stands at (vddh for bw_clamp_gghv), which gets a voltage_map entry of its own in the Liberty |
| template | layout.build | a subclass of the row template (bulwarc/template.py) for a kind whose rings or rails differ from it, or none |

| Module | Kind | Cells |
| --- | --- | --- |
| tap.py | tap | bw_tap |
| fill.py | fill | bw_fill |
| logic.py | logic, columns straight or crossed (the tie pair is a crossed column) | bw_inv_8, bw_buf_8, bw_tiehilo |
| esd.py | esd | bw_esd_sec |
| antenna.py | antenna | bw_antenna |
| clamp_rc.py | clamp_rc | bw_clamp_rc |
| clamp_gghv.py | clamp_gghv, one grounded-gate sg13_hv_nmos whose VDD is the 3.3 V rail | bw_clamp_gghv |
| railbreak.py | railbreak | bw_railbreak |

The steps that every kind shares are functions of bulwarc/layout.py: the template with its rings and rails (draw_template), the placement of an NMOS in the ptap ring and a PMOS in the ntap ring (place_nmos, place_pmos), the bounds of a row of devices against its ring's walls (row_bounds), the bounds on a thick oxide (oxide_bounds, check_oxide), butted and shared source stripes (check_joins, butt_bounds, butt_source, share_gap, share_source, described below), the gate tie over the inner ring segment (tie_gates), drain straps (drain_strap), sources and other stripes to the rails (sources_to_rails, stripes_to_rail), a clamp's drains up to VDD (drains_to_vdd, rise_to_vdd and via_column through the ntap ring's hole in bw_clamp_rc, drains_to_top_rail over the ptap ring's upper segment in bw_clamp_gghv), pin bars (pin_bar_width, bar_margin, draw_pin_bar) and resistors in the ptap ring, alone or in rows (place_resistor, place_resistors). Magic's generator options and the CDL form of each kit device stand in the device table of bulwarc/spec.py. The CDL lists a MOS as one instance with its total width and ng fingers, but sg13_hv_nmos one instance a finger, as Magic's extraction lists it, because the kit's model gives the ng form the drain junction current of about two fingers (doc/clamp_gghv.md, Netlist form). A new kind therefore touches its own module, its cell spec and its benches.

## Butted and shared sources

Inside a ring a device normally keeps Act.b (0.21 um) from the ring's Activ, and its outer stripe needs Cnt.c + Cnt.a + Cnt.f (0.34 um) from the Activ edge to the gate. When the outer stripe is a source on the ring's own net (an NMOS source on VSS in the ptap ring, a PMOS source on VDD in the ntap ring), it can butt into the ring's side wall instead, as the kit's abutted ties do. The device's Activ is extended to the ring over the device's height, the silicide joins source and tie, and the stripe's contacts and Metal1 move outwards until the contacts' outer edge lies Cnt.g1 (N+ source) or Cnt.g2 (P+ source) inside the implant edge. The stripe then costs 0.39 um from the ring to the gate in place of 0.55 um. Metal1 joins the moved stripe to the wall's Metal1, which is on the same net and would otherwise leave a notch under M1.b. The ring itself is not touched, so it stays a closed loop with every contact on the template's rows and abuts bw_tap and bw_fill as before.

| Ring | Implant edge | Kept by the tie |
| --- | --- | --- |
| ptap (NMOS source) | the ring's own pSD, pSD.c1 (0.03 um) inside the hole | P+ of ring width plus pSD.c1 (0.33 um), at least pSD.e |
| ntap (PMOS source) | the PMOS's pSD, cut pSD.d1 inside the hole, Cnt.g1 from the wall's contacts and pSD.f past the wall's outer edge, whichever lies furthest in (0.03 um inside the hole) | N+ of 0.33 um beyond the pSD edge, at least pSD.f |

On a butted side the device's outer gate must stand Cnt.a + Cnt.f inside the moved contacts, which takes the place of Act.b, pSD.d and pSD.d1 from the ring. The build names Cnt.g1 or Cnt.g2 when that is short, and a PMOS gate also keeps pSD.i from its cut implant. Both sides of the implant edge must hold pSD.g of Activ beside the device. Magic's extraction takes the whole ring's Activ as the source of a butted finger (as = 2.44 pm2 for each outer finger of bw_inv_8's NMOS in build/extracted/bw_inv_8.spice of `make`), with no extra device and no short. Source and bulk are one net, so this changes nothing electrically. Note that the ptap ring's upper segment and the ntap ring's lower segment never butt each other, because P+ against N+ there would join VDD to VSS through the silicide, which the kit's LVS cannot see.

Two devices of one kind whose facing outer stripes are sources on the same net can share that stripe in one Activ, as the two stages of bw_buf_8 do. Their gates stand the least distance apart that holds one column of contacts with Cnt.f on both sides (0.38 um). Where one Activ is taller, the taller device's Activ is notched back to Act.c (0.23 um) before its own gate in the rows that the shorter one does not reach, and that edge must keep Gat.d from the shorter device's poly. In bw_buf_8 the gate heads of the first stage reach 0.085 um past their gates at the height of the second stage's Activ, so its shared stripe is 0.385 um, one grid step wider than a stripe inside a device. The shorter device's contacts are kept at the middle of the stripe and the taller device's are dropped, since the notch leaves no room for a contact with Cnt.c. The taller device's Metal1 stripe is laid over the kept one.

The spec asks for each butt and share (doc/specs.md), and the build stops when the stripe is a drain or its source is on another net than the ring or the neighbour, naming the device and both nets:

```
bw_tiehilo: MN cannot butt its right stripe into the ptap ring, since that stripe is its drain on LO and the ring is on VSS
```

Magic starts every device with a source on the left, so a right stripe is a source only when the finger count is even.

## Logic cells

A logic cell is a row of columns, each an NMOS in the ptap ring under a PMOS in the ntap ring. The two devices of a column share their gate and drain nets, either straight (an inverting stage, as in bw_inv_8 and both stages of bw_buf_8) or crossed (the tie pair of bw_tiehilo, where each output drives the gate of the other device). Devices are paired into columns in the order of the spec, and the drain net of one column must be the gate net of the next. The build stops when the counts differ, when a source or body is off its rail, or when a column takes another net than its neighbour drives.

Each device is moved up or down by the least amount that meets every lower bound below. The columns are then set side by side, Act.b apart Activ to Activ, or gate to gate across a shared stripe, and the whole group is centred in x. The build stops when that breaks an upper bound, naming the rule and the shortfall. bw_inv_8 on five sites and bw_buf_8 on seven both stop on pSD.j, and bw_inv_8 on six sites without its butts stops on Act.b. A butted end of a row is kept from the ring by the butt's rules (above) in place of the Activ rows of the table.

| Edge | Kept from | Rule |
| --- | --- | --- |
| GatPoly | ring Activ | Gat.d |
| Activ | ring Activ | Act.b |
| NMOS Activ | the ptap ring's pSD, which reaches pSD.c1 into the ring | pSD.d |
| NMOS gate | the ptap ring's pSD | pSD.j |
| PMOS pSD | ntap ring Activ | pSD.d1 |
| device Metal1 | rails, ring Metal1 | M1.b |
| Magic's PMOS NWell | inside the template's NWell | |

Poly stays inside the rings. The gate contacts are joined by a Metal1 strap tall enough for a Via1 with V1.c1 on both sides, and each drain stripe gets a Via1. Every net that joins an NMOS to a PMOS runs on a vertical Metal2 bar over the inner ring segments: one bar left of the first column, one right of the last, and one between each pair of columns. A gate strap is run out in Metal1 to the Via1 under its bar, and a Metal2 strap joins the drains of each device to theirs. Source stripes run straight into their rails, and one rectangle of pSD covers all PMOS, so that PMOS of different widths leave no notch (pSD.b). The rectangle follows a PMOS implant cut at a butt.

A cell of one column straps its drains at the middle of the diffusion. Columns that share a stripe leave no gap for the bar between them, so that bar is placed M2.e right of the pin bar before it, over the second column. Its own drains are therefore strapped at the inner ends of their stripes (the top of an NMOS, the bottom of a PMOS), and the drains of the outer bars at the outer ends. The inner bar spans only its straps and gate vias, so it never crosses a strap of the next column.

A bar whose net is a pin carries Metal2.pin and the label at its centre. It is the template's smallest Metal2 pin (0.84 um) plus a Via1 landing with M2.c1 on each side, 1.13 um in all, so at least two Metal2 tracks of 0.42 um pitch lie inside it with room for a via at every placement offset. The outer bars keep half of M2.e from the cell edges, so that the bars of two abutted cells keep M2.e between them. An inner net (n1 of bw_buf_8) gets a bar one Via1 landing wide.

Before the drawing is kept, the generator sorts Metal1 and Metal2 by net and stops on two nets that touch or come closer than M1.b or M2.b (Euclidean, as the deck measures). Between columns it starts from a gap of Act.b and widens it one grid step at a time while that check fails. A wider gap only pushes the devices towards the ring walls, so the search ends where placement fails. The cells of the first release are all wired at the first gap.

| Cell | Sites | Columns (NMOS over PMOS, fingers by width, all at 0.13 um) | Sources | Area |
| --- | --- | --- | --- | --- |
| bw_inv_8 | 6 | 4 x 1.48 um under 4 x 2.24 um | both outer sources butted | 21.77 um2 |
| bw_buf_8 | 8 | 2 x 1.11 um under 2 x 1.68 um, then 4 x 1.48 um under 4 x 2.24 um | outer sources butted, one stripe shared by the stages | 29.03 um2 |
| bw_tiehilo | 6 | 1 x 0.88 um under 1 x 1.16 um, crossed | none butted | 21.77 um2 |

On the layouts of `make`, bw_inv_8 keeps 0.07 um beside each butted stripe, and bw_buf_8 0.04 um on the left and 0.035 um on the right, because its A bar is the whole 1.13 um pin bar and its inner bar clears the output straps by height. bw_tiehilo stays on six sites, since its two pin bars with M2.e between them and half of M2.e at each edge need 2.74 um and five sites give 2.40 um, whether or not its sources butt.

The areas are the figures `CELL.area_um2` of `signoff run signoff/bulwarc.toml` as `make check` runs it, which also passes drc, lvs, pex, lef, abutment and original for the three cells. The kit's sg13g2_inv_8 takes 18.14 um2 and sg13g2_buf_8 23.59 um2 on a 3.78 um row, and sg13g2_tiehi and sg13g2_tielo 7.26 um2 each. The difference is mostly the two full guard rings on a 7.56 um row. The kit comparison report under doc/reports sets delay, capacitance, leakage and energy beside the kit's.

## The secondary ESD cell

bw_esd_sec puts a series rppd between PAD and CORE and clamps CORE with a grounded-gate NMOS to VSS and a gate-off PMOS to VDD. Magic draws the rppd straight (`bar 0`), with no guard ring and no Via1 on its heads, and the read-back checks one body of PolyRes w across and l along, between two GatPoly heads. The generator turns it a quarter turn so that its body runs along x, and places it at the left of the ptap ring's hole, EXTB.c (plus the ring's pSD.c1) from the ring's implant and Sal.d from its Activ. Magic leaves the EXTBlock out, so we add it as the resistor's poly grown by Rppd.d on every side.

The NMOS is placed right of the resistor, pSD.d from the resistor's implant, and the PMOS stands over it in the ntap ring. Their gate straps run into the ring segment that faces them, the NMOS gates into the ptap ring's upper segment (VSS) and the PMOS gates into the ntap ring's lower segment (VDD), so neither gate reaches a pin. PAD's Metal2 bar lies over the resistor's left head and CORE's over its right head, each with a Via1 on a Metal1 landing, and the drains of both clamps join CORE's bar on Metal2 straps as in the logic cells. Both bars are the template's smallest Metal2 pin with its via landing, and PAD's bar reaches as high as CORE's.

The NMOS row sets the cell's width, so the NMOS butts its right source into the ring's wall, which saves one site and leaves 0.13 um beside the butted stripe on the layout of `make`. Its left faces the resistor. The PMOS ends in a drain on the right, and its left source would butt only if the PMOS stood at the left wall, away from the NMOS, which saves nothing, so it does not butt.

| Cell | Sites | Devices | Area |
| --- | --- | --- | --- |
| bw_esd_sec | 39 | rppd 1 by 6 um, sg13_lv_nmos 20 x 1.5 um and sg13_lv_pmos 15 x 2.0 um at 0.13 um | 141.52 um2 |

The area is the figure `bw_esd_sec.area_um2` of `signoff run signoff/bulwarc.toml`. The reasons for the sizes are in the design note of the cell (doc/esd_sec.md).

## The antenna cell

bw_antenna holds one dantenna from A (cathode) to VSS (anode), centred in the ptap ring's hole. It keeps Act.b from the ring's Activ, pSD.d from the ring's pSD and M1.b from the rails and the ring's Metal1. The diode's own Metal1, grown to M1.c1 around its contacts, is the A pin, and the build stops when it is shorter than the template's smallest Metal1 pin. The LEF class is `CORE ANTENNACELL`.

| Cell | Sites | Device | Area |
| --- | --- | --- | --- |
| bw_antenna | 4 | dantenna 1.2 by 1.68 um | 14.515 um2 |

The area is the figure `bw_antenna.area_um2` of `signoff run signoff/bulwarc.toml`, and the design note of the cell (doc/antenna.md) gives the reasons for its size.

## The RC clamp

bw_clamp_rc is the widest cell so far. Its ptap ring holds the clamp MCLAMP at the left wall, with its left source butted, then the inverter's NMOS and the MOS capacitor, and at the right wall its four rppd sections in two rows. The inverter's PMOS stands alone in the ntap ring. The design note of the cell (doc/clamp_rc.md) gives the places and the reasons, and this section gives what the generator does that the other kinds do not.

place_resistors sets resistors that lie along x end to end in rows, one row over the other, and moves the block to the left or the right wall of the ptap ring, centred in y like a single resistor. Neighbours stand twice Rppd.d apart, so that their EXTBlocks and implants join in one rectangle and the SalBlocks of two rows merge. Two separate EXTBlocks would have to keep EXTB.b, and two rows with that space do not fit in the hole. The build stops when the SalBlocks of two rows do not touch, which an Rppd.d larger by 0.025 um would cause. The chain is folded after its first half, so the kind takes an even number of sections in two rows of equal length.

drains_to_vdd puts a column of Via1 on every drain stripe of an NMOS whose drains are on VDD, and rise_to_vdd runs a Metal2 bar from there into the ntap ring's hole, where a second column lands on a Metal1 strap from the ring's lower segment to the rail. A via on the rail itself would meet the same via of the flipped row above within V1.b, so the bars stop inside the hole. via_column fits as many Via1 as V1.b allows on a piece of Metal1, each V1.c1 from its ends. bw_clamp_gghv, whose drains are on its VDD as well, can take the same steps.

The gate of the clamp and the RC node run on two Metal2 bars over the inner ring segments to the PMOS, as the columns of a logic cell do, and carry the labels gate and rc on Metal2.text without a pin shape. The LEF takes pins from the spec's ports only, so both bars stand under OBS there.

| Cell | Sites | Devices | Area |
| --- | --- | --- | --- |
| bw_clamp_rc | 307 | four rppd 0.5 by 40 um, sg13_lv_nmos 67 x 1.5 um (clamp), 5 x 1.5 by 5.0 um (capacitor) and 1 x 1.0 by 1.0 um, sg13_lv_pmos 10 x 2.0 um | 1114.04 um2 |

The area is the figure `bw_clamp_rc.area_um2` of `signoff run signoff/bulwarc.toml --only drc,lvs,abutment,pex,lef,original,spec,rebuilt,logic,liberty,arcs`, which also passed drc, lvs, pex, lef, abutment and original for the cell. At 306 sites the build stops on pSD.d between the capacitor and the chain's implant.

## The 3.3 V rail clamp

bw_clamp_gghv holds one sg13_hv_nmos of 92 fingers in the ptap ring, its gates tied into the ring's upper segment and its sources run into VSS. Magic's generator draws the thick oxide TGO.a around the Activ, and the build stops where it finds less. For a thick-oxide device place_nmos adds three bounds to those of the table above: the ThickGateOx keeps TGO.b from the ring's Activ and half of TGO.e from every cell edge, and the gates keep pSD.j1 from the ring's pSD. Half of TGO.e is what lets abutment pair the cell with itself, side by side and in the row flipped over VSS, and with every thin-oxide cell. The kind centres the device between the walls with the same oxide bounds in x, so its outer sources do not butt. Its drains rise on Metal2 to Metal1 tabs under the VDD rail, and no Metal2 reaches past the cell's edges.

| Cell | Sites | Devices | Area |
| --- | --- | --- | --- |
| bw_clamp_gghv | 163 | sg13_hv_nmos 92 x 1.5 um at 0.45 um | 591.49 um2 |

The area is the figure `bw_clamp_gghv.area_um2` of `signoff run signoff/bulwarc.toml`. The design note of the cell (doc/clamp_gghv.md) gives the sizes, the clearances on the layout and the benches.

## The railbreak

bw_railbreak closes a row at the gap of the 3.3 V domain. Inside a row pair the 1.2 V and 3.3 V sections stand a domain gap apart, because their NWells are on different nets (VDD and VDDH) and must keep NW.b1 (1.8 um). The strip's floorplan rounds that gap up to whole sites, which gives four sites (1.92 um), and block/tapcell.tcl places a railbreak at every row end that faces the gap, turned so that its short side faces the gap (doc/strip.md, section Floorplan and power grid). As drawn, the short side is the left one, so the railbreak at the right end of a row is mirrored. The cell is the library's endcap, with LEF CLASS ENDCAP PRE and `endcap = "bw_railbreak"` in signoff/bulwarc.toml.

The ptap ring, VSS and the right (long) side are the row template's. On the short side the ntap ring, its NWell and the VDD rail are held back, each by a distance taken from the rule table. A row cell can still stand against the short side, with its NWell 0.39 um and its ring walls 0.15 um past the shared edge, and the held-back edges are placed for that case.

| Edge, from the short side | Value | Placed by |
| --- | --- | --- |
| ntap ring Activ | 0.36 um | half the ring width plus Act.b, clear of a row cell's ntap wall |
| NWell | 0.12 um | NW.e around the ntap ring |
| VDD rail and the ring's Metal1 | 0.38 um | where the ring's Metal1 begins, 0.25 um from a row cell's, which can be a wide line (M1.e is 0.22 um) |
| ptap ring, pSD, VSS rail | as in every cell | row template |

The NWell stops inside the 0.39 um that a row cell's NWell reaches, so the two merge. An NWell stopping between 0.39 um and 1.01 um (the reach plus NW.b) would break NW.b against any row cell, and the generator moves it out to 1.01 um should the ring ever push it there. With the kit's values the ring sets the NWell, and neither NW.b1 nor NW.b moves it. Two railbreaks facing each other across the four-site gap have their NWells 2.16 um apart and their VDD Metal1 2.68 um apart. In the routed strip the power grid's Metal1 followpins run on over the held-back 0.38 um to the cell edges, so there the two rails stand the gap itself (1.92 um) apart.

The held-back ring's hole would be 0.15 um wide, under Act.b, so the ntap is drawn as solid tap, and the ptap ring keeps its hole as in bw_tap. The ntap contacts run up the held-back wall at x = 0.51 um and up the right wall at the cell edge, on the template's contact rows, so they meet the neighbour's contacts where the walls are shared. The site edge at x = 0.48 um would fall within Cnt.b of the held-back wall and gets no contact. On one site the right wall's contacts would overlap the held-back wall's, and the build stops, so the cell takes two sites. The Metal1 over the two ntap walls would leave a gap of 0.19 um between them. That meets M1.b in the cell alone, but the right wall joins a neighbour's wall, and the walls of bw_inv_8 and bw_buf_8 are wide lines where their sources butt, so the gap would break M1.e (0.22 um over more than 1 um). The ring drawer fills any gap between a ring's walls that is under M1.e, which makes the ntap's Metal1 one solid piece here, and no other cell has such a gap.

| Cell | Sites | Devices | Area |
| --- | --- | --- | --- |
| bw_railbreak | 2 | none | 7.26 um2 |

The area is the figure `bw_railbreak.area_um2` of `signoff run signoff/bulwarc.toml`. Signoff's drc lays every row cell between bw_tap and bw_railbreak at both row ends, short sides out, and its abutment check closes its rows in the same way and leaves the endcap out of the side-by-side pairs. The lef check does not ask the endcap for a VDD rail across its whole width.

tests/test_railbreak.py builds the pair across the gap from the built cell and measures the two spacings above. It also runs the kit's main DRC deck (ihp-sg13g2.drc, flat) once in KLayout's batch mode, over the pair at four sites, a copy whose NWells stand one grid step under NW.b1 (1.795 um) and every row cell with its sides against the short side. Only the copy gets a marker, one NW.b1 between the two NWells. The case lives there because the locked cases configuration (signoff/cases.limits.toml) names no railbreak case.

## Planted-limit cases

Each cell of the cases configuration is drawn just inside one rule, so that a planted fault one or two grid steps away crosses it. Its spec under tests/cases/cells names that rule and an offset in grid steps (for example `tie_offset_steps: 0`), and the generator takes the value from the rule table, so a fault patch changes one number. `python3 -m bulwarc.cases build` writes build/cases/gds/CASE.gds and build/cases/cdl/CASE.cdl. The CDL is generated from the spec alone, never from the layout, and its first line says so. Every port is labelled on Metal1 in the top cell.

| Case | Drawn | Edge under test |
| --- | --- | --- |
| case_ring | the logic generator's inverter (sg13_lv_nmos 0.88 um under sg13_lv_pmos 1.16 um, both 0.13 um) in both rings, 6 sites | none, both rings closed |
| case_lu_tie | sg13_lv_pmos (1.0 by 0.13 um) from Magic at one end of an NWell, one NWell tie at the other | the tie LU.a (20 um) from the far edge of the P+Activ, along x |
| case_lu_diag | as case_lu_tie | the tie LU.a away in x and in y |
| case_tgo_gate | sg13_hv_nmos (w = 1.0 um) in klayout.db, with a ptap on its source side | gate length Gat.a3 (0.45 um) |
| case_cnt_array | 5x5 contacts on a ptap with Metal1 over them, and an sg13_lv_nmos (1.0 by 0.13 um) from Magic beside it | contact space Cnt.b1 (0.20 um) |

The NWell tie is one contact wide and as tall as the P+Activ, so the deck's square growth reaches the far edge of the P+Activ after exactly the tie's offset. In case_lu_diag the tie is also raised by the same offset, which puts it 28.3 um away in a straight line. The NWell is one rectangle around Magic's well and the tie with NW.e. A ptap lies NW.f under the far end of the well, about 20 um from the P+Activ. It ties the substrate for LVS and plays no part in LU.a, which counts only ties in NWell. The build stops when an edited LU.a would bring the tie within Act.b, pSD.d1 or M1.b of the PMOS.

We draw the thick-oxide NMOS of case_tgo_gate from the rule table. The Activ reaches Cnt.c + Cnt.a + Cnt.f (0.34 um) past the gate on each side, at least Act.c, and holds one column of contacts per side. GatPoly ends Gat.c below the Activ. The gate contact sits above the Activ, Cnt.e from it or far enough that its Metal1 stays M1.b above the stripes, whichever is higher, in a head with Cnt.d around the contact. A gate an odd number of grid steps long (0.445 um) gets a head one step wider, so the contact stays on the grid. The ptap is kept Act.b, pSD.d and M1.b from the source and pSD.j1 from the gate. ThickGateOx covers both Activ shapes with TGO.a and the gate with TGO.c. Magic's own guard ring for this device also lies inside ThickGateOx, and doing the same keeps TGO.b out of the case.

A single gate contact with M1.c1 around it gives 0.26 by 0.26 um of Metal1, under M1.d, so every gate pad of a case is lengthened away from its device until it meets M1.d.

case_cnt_array carries an NMOS only because signoff's LVS refuses an analog cell whose schematic holds no device. The array is that NMOS's body tie.


## LEF abstracts

`python3 -m bulwarc views` writes each cell's LEF from its layout. A pin is the labelled Metal1 or Metal2 shape under its label, all other metal is OBS, and the CLASS comes from the cell's kind. Every signal pin carries its antenna figures, found by following the pin's net from its metal through Metal1, Via1 and Metal2 down to the contacts:

| Figure | Area under the net's contacts |
| --- | --- |
| ANTENNAGATEAREA (with ANTENNAMODEL OXIDE1) | GatPoly over Activ of every poly piece that a contact of the net lands on |
| ANTENNADIFFAREA | every piece of Activ less GatPoly (a source or drain stripe) that a contact of the net lands on |

A figure of zero is left out, so PAD of bw_esd_sec, which meets only the rppd's head, carries none. Supply pins carry none, as in the kit's own LEF. For bw_inv_8 the tests hold A's gate area to the spec's fingers (4 x 1.48 um and 4 x 2.24 um at 0.13 um, 1.9344 um2), and Y's diffusion to four drain stripes of Cnt.f + Cnt.a + Cnt.f (0.38 um) across the fingers' widths (2.8272 um2). The kit's sg13g2_inv_8 states 1.9344 um2 and 2.8458 um2.
