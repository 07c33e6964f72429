# Protection strip

The strip bw_strip is a block of structural Verilog that uses every row cell of the library, placed and routed by OpenROAD through OpenROAD flow scripts. Eight pad-side inputs each pass a bw_esd_sec and a bw_buf_8 to the core, eight core outputs each pass two bw_inv_8 in series to the pad side, with a bw_antenna on each core-side input net, and one bw_tiehilo gives the constant levels that a pad cell's enables take. Two bw_clamp_rc guard VDD at the two ends of the 1.2 V rows.

Two bw_clamp_gghv guard VDDH in the 3.3 V section, a voltage domain of one whole row pair at the right end of the strip. Its rows share their VDD rail, VDDH, only with each other and meet the 1.2 V rows at VSS rails. Inside the row pair the two sections stand four sites apart, and bw_railbreak closes every row end that faces that gap.

## Ports and instances

| Port | Direction | Edge | Path |
| --- | --- | --- | --- |
| PAD_IN[7:0] | input | bottom (pad side) | in_esd_i (bw_esd_sec), then in_buf_i (bw_buf_8), to CORE_IN[i] |
| CORE_IN[7:0] | output | top (core side) | |
| CORE_OUT[7:0] | input | top | out_inv_a_i, then out_inv_b_i (both bw_inv_8), to PAD_OUT[i], with the diode out_ant_i (bw_antenna) on the net |
| PAD_OUT[7:0] | output | bottom | |
| TIE_HI, TIE_LO | output | top | HI and LO of the instance tie (bw_tiehilo), for gate inputs such as the pad cells' enables (bw_tiehilo datasheet, Function) |
| VDD, VSS | supply | TopMetal1 straps | |
| VDDH | supply | TopMetal1 straps over the 3.3 V section | |

| Instances | Cell | Count |
| --- | --- | --- |
| in_esd_0 to in_esd_7 | bw_esd_sec | 8 |
| in_buf_0 to in_buf_7 | bw_buf_8 | 8 |
| out_inv_a_0 to out_inv_a_7, out_inv_b_0 to out_inv_b_7 | bw_inv_8 | 16 |
| out_ant_0 to out_ant_7 | bw_antenna | 8 |
| vdd_clamp_0, vdd_clamp_1 | bw_clamp_rc | 2 |
| vddh_clamp_0, vddh_clamp_1 | bw_clamp_gghv | 2 |
| tie | bw_tiehilo | 1 |
| TAP_ROW_* (added by block/tapcell.tcl) | bw_tap | one at each row end on the core's edge |
| RAILBREAK_ROW_* (added by block/tapcell.tcl) | bw_railbreak | one at each row end that faces the gap of the 3.3 V section |
| FILL_HV_* (added by block/tapcell.tcl) | bw_fill | every free site of the 3.3 V section |
| FILLER_* (added by filler placement) | bw_fill | every free site of the 1.2 V rows |

The netlist is block/bw_strip.v, and block/supplies.csv gives the supply nets of each of its instances and of the cells in each voltage domain (see Supply nets below). Both are written from the strip's pad list block/bw_strip.csv, together with the domain table block/domain.tcl and the port table block/ports.tcl (see Strips from a pad list below).

## Building the strip

`make` writes the platform overlay and then runs the flow in build/strip, always from an empty run folder. The results are build/strip/results/ihp-sg13g2/bw_strip/base/6_final.odb and 6_final.gds.

The overlay is written at run time by `python3 -m bulwarc.platform` into build/platform. It holds a config.mk and two one-line Tcl files that source the installed platform's make_tracks.tcl and setRC.tcl, because the flow looks for those two by name in the platform folder. Everything else is referenced by path, and nothing is copied from $FLOW_HOME into the repository.

| Part of the platform | Taken from |
| --- | --- |
| technology LEF, tracks, layer RC, global routing adjustment, RC extraction rules, KLayout technology and layer map | the installed ihp-sg13g2 platform under $FLOW_HOME |
| SITE bw_site and the cell LEFs | build/lef, as `make` wrote them from the layouts |
| cell layouts for the GDS merge | build/gds |
| Liberty | the committed lib/bulwarc_*.lib, so that the strip need not wait for characterisation |
| site name and rail width | the template section of the rule table |
| the least gap between the two sections (BULWARC_DOMAIN_GAP) | NW.b1 of the rule table |
| tie cell and buffer of the flow | bw_tiehilo (HI, LO) and bw_buf_8 (A, X) |

The kit's standard cells are not read at all, so the block can only be made of our cells.

The flow settings are in block/config.mk.

| Setting | Value | Reason |
| --- | --- | --- |
| SYNTH_NETLIST_FILES | block/bw_strip.v | Yosys would delete cells without outputs, so the netlist is read as written |
| DONT_USE_CELLS | bw_esd_sec bw_tiehilo | OpenSTA takes bw_esd_sec for a buffer (CORE = PAD) |
| DONT_BUFFER_PORTS | 1 | otherwise buffer_ports puts buffers on the ports |
| PRE_FLOORPLAN_TCL | block/dont_touch.tcl | marks every strip instance dont_touch before the resizer runs |
| POST_FLOORPLAN_TCL | block/floorplan.tcl | cuts the 3.3 V section's rows and makes its voltage domain |
| SKIP_REPAIR_TIE_FANOUT | 1 | the tie cell drives ports and must not be cloned |
| SKIP_ANTENNA_REPAIR, and its PRE_GRT and POST_DRT forms | 1 | the antenna diodes come from bw_strip.v, and a diode that the repair added would be an instance that the strip netlist check refuses |
| DIE_AREA | 0 0 189.12 75.6 | the core with 2.4 um beside it and one row height below and above |
| CORE_AREA | 2.4 7.56 186.72 68.04 | eight rows of 384 sites, the first at y = 7.56 um (see Pin access in the routed strip) |
| IO_CONSTRAINTS | block/io.tcl | pad-side ports on the bottom edge, core-side ports on the top, as block/ports.tcl lists them |
| TAPCELL_TCL | block/tapcell.tcl | bw_tap and bw_railbreak at the row ends, the four clamps fixed in place, the 3.3 V section filled |
| PDN_TCL | block/pdn.tcl | our own grid for each voltage domain, with supply pins connected by instance |
| FILL_CELLS | bw_fill | closes every gap of the 1.2 V rows, so the rings run unbroken along each row |
| OR_SEED | 42 | the detailed router's seed, the only one the flow takes |
| NUM_CORES | half of `make`'s JOBS (`nproc` unless given), at least 1 | OpenROAD's threads, leaving cores to the other jobs of `make` |
| BULWARC_TABLES | block | the folder whose domain.tcl and ports.tcl the scripts read |

block/bw_strip.sdc times the strip against a virtual clock of 5 ns with 1 ns of input and output delay. The strip has no clock, and its timing is not judged.

Without the dont_touch hook, remove_buffers in timing-driven global placement removes all eight bw_esd_sec and all eight bw_buf_8 (the planted fault strip_no_dont_touch shows this in every run), and the floorplan's eliminate_dead_logic takes out the four clamps, which drive nothing. A check of that fault must therefore read the database from global placement or later.

## Strips from a pad list

Every design has its own pads, so every design needs its own strip. A strip is described by a pad list, a CSV file with the header `kind,pad,core` and one line per channel. Blank lines and lines that start with `#` are skipped, and the strip takes its module name from the file's name (strip_3in_5out.csv makes the module strip_3in_5out).

| Kind | pad | core | Instances |
| --- | --- | --- | --- |
| input | pad-side input port | core-side output port | in_esd_i (bw_esd_sec), then in_buf_i (bw_buf_8) |
| output | pad-side output port | core-side input port | out_ant_i (bw_antenna), out_inv_a_i and out_inv_b_i (bw_inv_8) |
| tie_hi, tie_lo | empty | core-side output port | HI or LO of the one bw_tiehilo, tie |
| clamp_hv | empty | empty | vddh_clamp_i (bw_clamp_gghv) in the 3.3 V section |

A port is a name (`pad_clk`) or one bit of a bus (`pad_led[0]`). The bits of a bus must run without a hole and keep one role, and every port is named once. Each strip also gets the two bw_clamp_rc, vdd_clamp_0 and vdd_clamp_1. A pad list needs at least one input or output and between one and four clamp_hv lines, because the floorplan scripts always make the 3.3 V section. The reader stops at the first fault and names the line, for example `tests/cases/padlist/repeated_port.csv:5: port PAD_A is named again, first on line 2`.

`python3 -m bulwarc strip FILE` writes the strip's files into build/strips/NAME, or into the folder given with `--out`. The folder build/strip belongs to bw_strip and is refused.

| File | Contents |
| --- | --- |
| NAME.v | the netlist, ports in the order input pads, input cores, output cores, output pads, ties |
| supplies.csv | the supply table (Supply nets below) |
| domain.tcl | the 3.3 V section, always rows 2 and 3 |
| ports.tcl | the ports of the pad side (bottom edge) and of the core side (top edge) |
| NAME.sdc | the virtual clock of bw_strip.sdc |
| config.mk | the flow configuration, with bw_strip's settings, its own die and core, and BULWARC_TABLES set to the run folder |

The scripts under block/ are shared by every strip, and they read domain.tcl and ports.tcl from the folder in BULWARC_TABLES. The flow's own results land in the same run folder. The core is always 384 sites wide. The domain is as wide as the most bw_clamp_gghv in one of its two rows, plus its railbreak, its tap and three sites of fill (170 sites for one clamp a row). The generator takes the fewest row pairs, at least three, for which the 1.2 V cells cover at most 45 % of the free sites of the 1.2 V rows. For block/bw_strip.csv this gives eight rows and a domain of 170 sites, which are exactly the die, core and domain of block/config.mk and block/domain.tcl, and a test holds them together. The same test writes bw_strip.v, supplies.csv, domain.tcl and ports.tcl from block/bw_strip.csv and compares them with the committed files, so block/config.mk is the only table of bw_strip that is not generated. After bw_strip's files were first written this way, a run of `make` from an empty build/strip gave the same database checksum as before at every step from the floorplan on, and only the copy of the netlist that stands for synthesis (1_2_yosys) differed, by its comment lines. Lines 3 to 12 of domain.tcl keep their places because the planted faults patch them.

`make strip STRIP=FILE` empties build/strips/NAME, writes the files and runs the flow there. `make strip-check STRIP=FILE` then runs the strip netlist check, the floorplan check and the antenna count on its final database and writes the strip report into the run folder. Without STRIP both targets work on bw_strip in build/strip.

The strip of three inputs and five outputs in tests/cases/padlist/strip_3in_5out.csv came out as follows.

| Figure | Value |
| --- | --- |
| die | 189.12 um by 60.48 um |
| core | 184.32 um by 45.36 um, 6 rows of 384 sites |
| instances | 25 of strip_3in_5out.v, 12 bw_tap, 4 bw_railbreak, 1103 bw_fill |
| utilisation | 52% of the core (the flow's final report) |
| strip netlist, floorplan and antenna checks | pass, 0 net and 0 pin antenna violations |
| wall time of `make strip STRIP=tests/cases/padlist/strip_3in_5out.csv` | 49 s on 8 cores with 4 OpenROAD threads, with the library already built and no other job of ours running |

The figures are from `make strip` and `make strip-check` with that pad list, and two runs from an empty folder gave the same database checksum after every step. The tests build the same strip once per session in a temporary folder and run the strip netlist and floorplan checks on it.

## Floorplan and power grid

The die and core are fixed, and the core holds eight rows of 384 sites from y = 7.56 um, alternating N and FS as in the access check. The 3.3 V section is defined in block/domain.tcl, which names the domain (HV), its nets (VDDH and VSS), its rows (2 and 3, counted from the bottom, so the second row pair), its width (170 sites at the core's right edge) and its instances (vddh_clamp_0 and vddh_clamp_1).

block/floorplan.tcl runs after initialize_floorplan. It cuts each of the domain's rows into a 1.2 V row of 210 sites from the core's left edge (ROW_2_1, ROW_3_1) and a domain row of 170 sites (ROW_2_HV, ROW_3_HV), with a gap between them of NW.b1 rounded up to whole sites, which is 4 sites (1.92 um). The NWells of the two sections are on different nets, so they must keep NW.b1 apart. It then makes the voltage domain with create_voltage_domain over the two domain rows and adds the domain's instances to its group.

OpenROAD can cut a domain's rows itself when the domain exists before initialize_floorplan, but it keeps its gap (`-gap`, six row heights by default) above and below the domain as well. A trial with a gap of 1.8 um and this domain left rows 1 and 4 with only their left 210 sites, so the rows under and over the domain lost 174 sites each. The floorplan therefore cuts only the domain's own rows. Global placement builds a placer for each group of a region and diverges at its first step on a group with nothing to move, which ours is once tapcell.tcl has fixed every cell of the domain (RePlAce diverged at initial iteration, in a trial run). So floorplan.tcl takes the group off its region, and tapcell.tcl and the PDN script find the region by the domain's name.

block/tapcell.tcl closes every row. A row end on the core's edge gets a bw_tap, and a row end that faces the domain gap gets a bw_railbreak, turned as the taps are, so that at a row's right end it stands mirrored with its short side towards the gap. The two VDD clamps (307 sites each) stand inside the end cells at the left end of the lowest 1.2 V row and at the right end of the highest, and the domain's instances side by side from the left end of the domain's lowest row, each in the first row where it fits. All four are FIRM, and the script stops when one does not fit. bw_fill then takes every site of the domain that is left, so the placer has nothing to put there. In the run below vdd_clamp_0 stands at x = 3.36 um in ROW_0, vdd_clamp_1 ends at x = 185.76 um in ROW_7, and vddh_clamp_0 and vddh_clamp_1 stand at x = 106.08 um, just inside the railbreaks, in ROW_2_HV and ROW_3_HV, with three fill cells after each. Filler placement fills the free sites of the 1.2 V rows later in the flow.

Supply pins are connected by instance, never by the pin name, which both sections share. An instance of the domain's group takes the domain's nets, and so does a tap, railbreak or fill cell that stands inside the domain's region. Every other instance, and the fill that filler placement adds later, is connected to VDD and VSS. The PDN script adds one global connection per pin and instance, and the flow's last global_connect applies the rule for the names FILLER_* to the later fill. OpenROAD's global_connect skips instances marked dont_touch, so the script lifts the mark while it connects and sets it again afterwards. The script does not read block/supplies.csv, which states what the nets must be (see Supply nets).

Each voltage domain gets its own grid. The Metal1 followpins have the template's rail width (0.44 um), so the routed rails are the cells' own. The 1.2 V rows' followpins are VDD and VSS, and those of the domain rows are VDDH and VSS, so the VDD followpin of the domain's row pair runs only over the 1.2 V rows and stops at the gap. TopMetal1 straps 2.2 um wide, power and ground alternating at a pitch of 30.24 um, are the block's supply pins and meet the followpins through via stacks. The 1.2 V straps reach the block's edges but stop 1.64 um short of the domain, where pdngen cuts them. The domain's straps (three VDDH and three VSS) span the domain's rows and stand midway between the columns of the 1.2 V straps, since a domain strap in one of those columns would face a cut strap's end closer than TM1.b (1.64 um). A first run with the domain's straps 2.88 um beside those columns gave 12 TM1.b markers in routed DRC.

## Rows of the kit's cells

Our cells stand only in rows of bw_site, 7.56 um high, with VSS at the bottom edge and VDD at the top edge of an N row. They cannot share a row grid with the kit's standard cells, whose CoreSite is 3.78 um high with VDD at the top edge of an N row. Kit rows flip in turn, so their rails change net every 3.78 um and every 7.56 um the same net comes back. A pair of kit rows beside one of our rows therefore puts a VSS rail at the height where our cell has VDD (or VDD where it has VSS), whichever way the kit rows start, and the Metal1 rails of the two would short at the row's end. A block that needs both kinds of cell must keep them in separate row areas with their own rails. We have not tried such a block in the flow, so this follows from the geometry of the two LEFs alone.

## The routed strip

| Figure | Value | From |
| --- | --- | --- |
| die | 189.12 um by 75.6 um (14297 um2) | the floorplan log of the flow run below |
| core | 184.32 um by 60.48 um (11148 um2), 8 rows of 384 sites, rows 2 and 3 cut into 210 sites of 1.2 V row and 170 sites of the 3.3 V section | the same log and the routed database |
| gap between the sections | 4 sites (1.92 um), against NW.b1 (1.8 um) | `python3 -m bulwarc.checks.floorplan` on the final database |
| instances | 45 of bw_strip.v (seven cells), 16 bw_tap, 4 bw_railbreak, 1574 bw_fill (6 of them in the 3.3 V section) | the routed database |
| cell area without fill | 5407 um2 (5262 um2 of strip cells, 116 um2 of taps and 29 um2 of railbreaks) | the final report of the same run |
| utilisation | 49% of the core | the same report |
| router violations | 0 | the detailed router's report |
| antenna violations | 0 nets, 0 pins | `python3 -m bulwarc.checks.antennas` on the final database (doc/reports/strip.md) |
| flow wall time | 56 s on 8 cores with 4 OpenROAD threads, while other jobs kept the load average near 10 | `make -j1 -C $FLOW_HOME DESIGN_CONFIG=$PWD/block/config.mk` from an empty build/strip, timed around the command |

All figures are from that one run, with OpenROAD 26Q2. A second run from an empty run folder gave the same database checksum after every step. An earlier run of the same strip, with the domain's instances placed in the group's order, took 48 s.

Signoff's routed check was run on that result (`signoff run signoff/bulwarc.toml --only routed`).

| Item | Result |
| --- | --- |
| drc/KLayout | pass, no violation |
| lvs | pass, 298 devices match, with VDD and VDDH apart |
| uses/bw_antenna, uses/bw_buf_8, uses/bw_clamp_gghv, uses/bw_clamp_rc, uses/bw_esd_sec, uses/bw_fill, uses/bw_inv_8, uses/bw_railbreak, uses/bw_tap, uses/bw_tiehilo | pass, as now drawn |

The check does not judge the block's timing, antennas or density.

## Pin access in the routed strip

For one signal pin of each placed logic cell we read the access points that the detailed router found, from the routed database through OpenROAD's Python interface, in the same way as the access check's own OpenROAD comparison (Own checks, section Pin access). They were compared with our own enumeration for the same placement, that is the same Metal2 column offset, row class and orientation, as the Pin access report counts it.

| Pin | Instance | Placement | Metal1 y tracks in the cell | Metal2 x offset | Ours here | Report's least and greatest | OpenROAD |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bw_inv_8 A | out_inv_a_0 | column 135, row 2, N | 0.36 um | 0.30 um | 15 | 10 and 15 | 15 |
| bw_buf_8 A | in_buf_0 | column 93, row 2, N | 0.36 um | 0.30 um | 18 | 12 and 18 | 18 |
| bw_esd_sec PAD | in_esd_0 | column 68, row 0, N | 0.12 um | 0.12 um | 20 | 20 and 30 | 27 |
| bw_tiehilo HI | tie | column 126, row 3, FS | 0.36 um | 0 um | 20 | 19 and 28 | 18 |

Columns count from the die origin and rows from the core's first row, as in the report, and the floorplan made the rows exactly as the report assumes (y = 7.56, 15.12, 22.68 and 30.24 um, N and FS in turn).

At all four pins OpenROAD's points were exactly the points of its own grid that lie inside the pin, with no point missing and none extra. Its grid is the Metal2 x tracks and the Metal3 y tracks (0.48 um apart), while ours is the Metal2 x and y tracks (0.42 um apart) with the whole Via1 landing inside the pin, so the counts differ by definition. At the PAD pin OpenROAD also keeps the nine points on the track at x = 0.12 um, the pin's left edge, where no landing fits inside the pin. Every pin has far more than two points in both counts.

This comparison was run once, on the strip of six rows that came before the 3.3 V section, with two scripts that read the routed database and our enumeration, and neither script is kept in the repository. The floorplan still puts the rows at the same heights and orientations, and the comparison was not repeated on the strip of eight rows. The access check's own OpenROAD comparison, which runs in every test run, is the one that gates.

## Supply nets

The clamps and the physical cells have supply pins only, and our PDN script connects supply pins by instance, so the strip netlist alone cannot show which rail a cell sits on. A clamp in the wrong domain would pass the strip netlist's own comparison (the instance and master are present) and the cell's own benches (they simulate the cell alone). Routed LVS takes its reference from the routed netlist, so it sees a wrong domain only where the wrong net also touches the other section's rails.

So the expected supply nets are stated in block/supplies.csv, a table beside bw_strip.v that the PDN script neither writes nor reads, and the strip netlist check compares each routed supply pin with it. The table starts with the header `instance,VDD,VSS` and has one row per instance of bw_strip.v. Rows of the form `domain:HV,VDDH,VSS` give the nets of the taps, railbreaks and fill cells in each voltage domain, and `domain:CORE` those of the cells outside every domain.

| Cells | VDD pin on | VSS pin on |
| --- | --- | --- |
| vddh_clamp_0, vddh_clamp_1 (bw_clamp_gghv) | VDDH | VSS |
| vdd_clamp_0, vdd_clamp_1 (bw_clamp_rc) | VDD | VSS |
| every other instance of bw_strip.v | VDD | VSS |
| taps, railbreaks and fill in domain HV | VDDH | VSS |
| taps, railbreaks and fill in the 1.2 V rows (domain:CORE) | VDD | VSS |

The two slips that the check must catch are bw_clamp_gghv left out of the 3.3 V domain's instance list, so that its VDD pin lands on VDD, and bw_clamp_rc put into it, so that its thin-oxide devices see 3.3 V. Both are planted faults (below). The domain's taps and fill are held in the check's tests, on a small block and on a copy of the routed strip, where a tap of the domain moved to VDD reads `TAP_ROW_2_HV_RIGHT/VDD is on VDD, block/supplies.csv puts the cells of domain HV on VDDH`.

A domain that is not a whole row pair cannot be seen in the table. Its floorplan fails the floorplan check (Own checks, section Strip floorplan), and in the routed strip LVS finds VDD and VDDH joined (the fault strip_domain_one_row below).

## Netlist check

The routed strip is held to bw_strip.v and to the supply table block/supplies.csv by our strip netlist check (Own checks, section Strip netlist), and its rows to whole row pairs and NW.b1 by the floorplan check (Own checks, section Strip floorplan). `make check` runs both on the final database.

## Planted faults

Each fault is built from an empty run folder of its own, through the stage where it acts. The strip netlist check reads the database named here. Signoff also runs each fault's command on a clean copy of the project, where the check must pass, so the command runs the flow itself (`make strip-fault-pdn && python3 -m bulwarc.checks.strip ...`) rather than leaving it to a separate build step. The one-row domain is judged by signoff's routed check, which reads build/strip, so its build (`make strip-fault-one-row`) runs the whole flow from an empty build/strip in signoff's copy of the project.

| Fault | Patch | Build | Caught by | Seen |
| --- | --- | --- | --- | --- |
| dont_touch hook dropped | tests/faults/strip_no_dont_touch.patch | `make strip-fault-dont-touch`, through global placement | strip netlist check on build/strip-fault-dont-touch/results/ihp-sg13g2/bw_strip/base/3_3_place_gp.odb | 20 instances missing: remove_buffers removed all 16 bw_esd_sec and bw_buf_8, and eliminate_dead_logic the 4 clamps |
| one VDD pin on the wrong net | tests/faults/strip_pdn_wrong_net.patch | `make strip-fault-pdn`, through the PDN step | strip netlist check on build/strip-fault-pdn/results/ihp-sg13g2/bw_strip/base/2_4_floorplan_pdn.odb | `in_buf_5/VDD is on VSS, block/supplies.csv says VDD` |
| bw_clamp_gghv left out of the domain's instance list | tests/faults/strip_clamp_gghv_left_out.patch | `make strip-fault-clamp-gghv`, through the PDN step | strip netlist check on build/strip-fault-clamp-gghv/results/ihp-sg13g2/bw_strip/base/2_4_floorplan_pdn.odb | `vddh_clamp_1/VDD is on VDD, block/supplies.csv says VDDH` |
| bw_clamp_rc put into the domain's instance list | tests/faults/strip_clamp_rc_in_domain.patch | `make strip-fault-clamp-rc`, through the PDN step | strip netlist check on build/strip-fault-clamp-rc/results/ihp-sg13g2/bw_strip/base/2_4_floorplan_pdn.odb | `vdd_clamp_0/VDD is on VDDH, block/supplies.csv says VDD` |
| a domain of one row (row 2, 340 sites wide so that both clamps fit) | tests/faults/strip_domain_one_row.patch | `make strip-fault-one-row`, the whole flow | routed:lvs | `64 nets in the layout, 65 in the schematic; in the layout, port vdd also has 1 sg13_hv_nmos source/drain; unmatched nets of the schematic: vddh` |

The quoted lines are those of the library run (`signoff run signoff/bulwarc.toml --only routed,faults`), where all five faults were caught. The counts of the dont_touch fault are from a run of its build outside signoff.

With the domain of one row, in a run of the fault's build outside signoff, the strip netlist check of that time passed the final database, because every pin was on the net that the table gives it. The check now also holds every supply net of the table to a port of the block, which that block lacks, and the fault was not run outside signoff again since. pdngen warned that it created no shapes for VDDH (PDN-0213), and the block had no VDDH port. Routed DRC failed as well, with 2 CntB.a1 and 4 CntB.b2 markers at y = 30.24 um, x = 21.11 and 24.02 um, on either side of the domain's gap in row 2.
