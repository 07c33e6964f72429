# Protection strip

The strip bw_strip is a block of structural Verilog that uses every row cell, placed and routed by OpenROAD through OpenROAD flow scripts. It holds the first-release cells, bw_antenna and bw_clamp_rc so far. Eight pad-side inputs each pass a bw_esd_sec and a bw_buf_8 to the core, eight core outputs each pass two bw_inv_8 in series to the pad side, with a bw_antenna on each core-side input net, two bw_clamp_rc guard VDD at the two ends of the 1.2 V rows, and one bw_tiehilo gives the constant levels that a pad cell's enables take.

Later work adds the rest of the library: bw_clamp_gghv guards VDDH in a 3.3 V section of whole row pairs closed by bw_railbreak.

## Ports and instances

| Port | Direction | Edge | Path |
| --- | --- | --- | --- |
| PAD_IN[7:0] | input | bottom (pad side) | in_esd_i (bw_esd_sec), then in_buf_i (bw_buf_8), to CORE_IN[i] |
| CORE_IN[7:0] | output | top (core side) | |
| CORE_OUT[7:0] | input | top | out_inv_a_i, then out_inv_b_i (both bw_inv_8), to PAD_OUT[i], with the diode out_ant_i (bw_antenna) on the net |
| PAD_OUT[7:0] | output | bottom | |
| TIE_HI, TIE_LO | output | top | HI and LO of the instance tie (bw_tiehilo) |
| VDD, VSS | supply | TopMetal1 straps | |

| Instances | Cell | Count |
| --- | --- | --- |
| in_esd_0 to in_esd_7 | bw_esd_sec | 8 |
| in_buf_0 to in_buf_7 | bw_buf_8 | 8 |
| out_inv_a_0 to out_inv_a_7, out_inv_b_0 to out_inv_b_7 | bw_inv_8 | 16 |
| out_ant_0 to out_ant_7 | bw_antenna | 8 |
| vdd_clamp_0, vdd_clamp_1 | bw_clamp_rc | 2 |
| tie | bw_tiehilo | 1 |
| TAP_* (added by tapcell) | bw_tap | one at each row end |
| FILLER_* (added by filler placement) | bw_fill | every free site |

The netlist is block/bw_strip.v, and block/supplies.csv gives the supply net of each of its instances (see Supply nets below).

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
| tie cell and buffer of the flow | bw_tiehilo (HI, LO) and bw_buf_8 (A, X) |

The kit's standard cells are not read at all, so the block can only be made of our cells.

The flow settings are in block/config.mk.

| Setting | Value | Reason |
| --- | --- | --- |
| SYNTH_NETLIST_FILES | block/bw_strip.v | Yosys would delete cells without outputs, so the netlist is read as written |
| DONT_USE_CELLS | bw_esd_sec bw_tiehilo | OpenSTA takes bw_esd_sec for a buffer (CORE = PAD) |
| DONT_BUFFER_PORTS | 1 | otherwise buffer_ports puts buffers on the ports |
| PRE_FLOORPLAN_TCL | block/dont_touch.tcl | marks every strip instance dont_touch before the resizer runs |
| SKIP_REPAIR_TIE_FANOUT | 1 | the tie cell drives ports and must not be cloned |
| SKIP_ANTENNA_REPAIR, and its PRE_GRT and POST_DRT forms | 1 | the antenna diodes come from bw_strip.v, and a diode that the repair added would be an instance that the strip netlist check refuses |
| CORE_UTILIZATION, CORE_ASPECT_RATIO | 40, 0.3 | a strip of two row pairs |
| CORE_MARGIN | 2.4 um | keeps the first row at y = 7.56 um (see Pin access in the routed strip) |
| IO_CONSTRAINTS | block/io.tcl | pad-side ports on the bottom edge, core-side ports on the top |
| TAPCELL_TCL | block/tapcell.tcl | bw_tap as the endcap at both ends of every row, and the two VDD clamps fixed in place |
| PDN_TCL | block/pdn.tcl | our own grid, with supply pins connected by instance |
| FILL_CELLS | bw_fill | closes every gap, so the rings run unbroken along each row |
| OR_SEED | 42 | the detailed router's seed, the only one the flow takes |
| NUM_CORES | half of `nproc`, at least 1 | OpenROAD's threads, leaving cores to the other jobs of `make` |

block/bw_strip.sdc times the strip against a virtual clock of 5 ns with 1 ns of input and output delay. The strip has no clock, and its timing is not judged.

Without the dont_touch hook, remove_buffers in timing-driven global placement removes all eight bw_esd_sec and all eight bw_buf_8 (the planted fault strip_no_dont_touch shows this in every run). In the same build the floorplan and PDN steps removed nothing, so a check of that fault must read the database from global placement or later.

## Floorplan and power grid

The floorplan snaps the core's lower edge up to a whole row height, so the 2.4 um margin puts the first row at y = 7.56 um. The rows alternate N and FS from there, as in the access check. tapcell puts a bw_tap at both ends of every row, and filler placement fills the rest with bw_fill.

Each bw_clamp_rc is 307 sites wide, most of a row. block/tapcell.tcl places vdd_clamp_0 just inside the left end tap of the lowest row and vdd_clamp_1 just inside the right end tap of the highest, in the row's own orientation, and marks both FIRM, so global placement works around them. It stops when a clamp does not fit between the end taps of its row. In the run below they stand at x = 3.36 um in the first row and end at x = 185.76 um in the sixth.

The PDN script draws Metal1 followpins of the template's rail width (0.44 um), so the routed rails are the cells' own, and TopMetal1 straps 2.2 um wide, VDD and VSS alternating at a pitch of 30.24 um and reaching the block's edges. The straps are the block's supply pins and meet the followpins through via stacks.

Supply pins are connected by instance, never by the pin name. The script reads block/supplies.csv (a header `instance,VDD,VSS`, then one row per instance with the nets of its VDD and VSS pins) and adds one global connection per pin of each instance listed. It stops when the block holds an instance that the table lacks. An instance that the table names and the block lacks, because an earlier step took it out, is only reported, and the strip netlist check fails on it with every other missing instance. Without the dont_touch hook, the floorplan's eliminate_dead_logic takes out the two bw_clamp_rc, which drive nothing, and the fault strip_no_dont_touch shows that along with the buffers. Taps and fill cells stand in the 1.2 V rows and are connected to VDD and VSS by their name prefixes, TAP_ and FILLER_. The fill cells come after the PDN step, and the flow's last global_connect applies the same rules to them. OpenROAD's global_connect skips instances marked dont_touch, so the script lifts the mark while it connects and sets it again afterwards.

## The routed strip

| Figure | Value | From |
| --- | --- | --- |
| die | 189.165 um by 60.11 um (11371 um2) | the floorplan log of the flow run below |
| core | 184.32 um by 45.36 um (8361 um2), 6 rows of 384 sites | the same log |
| instances | 43 of bw_strip.v (six cells), 12 bw_tap, 1156 bw_fill | the routed database |
| cell area without fill | 4166 um2 (4079 um2 of strip cells and 87 um2 of taps) | the final report of the same run |
| utilisation | 50% of the core | the same report |
| router violations | 0 | the detailed router's report |
| antenna violations | 0 nets, 0 pins | `python3 -m bulwarc.checks.antennas` on the final database (doc/reports/strip.md) |
| flow wall time | 28 s on 8 cores with 4 OpenROAD threads | `make -j1 -C $FLOW_HOME DESIGN_CONFIG=$PWD/block/config.mk` from an empty build/strip, timed around the command |

All figures are from that one run, with OpenROAD 26Q2. An earlier strip gave the same database checksum after every step in a second run from an empty run folder, and that was not repeated for this one.

Signoff's routed check was run on that result with a scratch configuration that added the strip as [routed] to the library's configuration (`signoff run CONFIG --only routed`). It passed the block's own items and each built cell's use, and failed, as expected, on the four cells that are not built yet.

| Item | Result |
| --- | --- |
| drc/KLayout | pass, no violation |
| lvs | pass, 90 devices match |
| uses/bw_buf_8, uses/bw_esd_sec, uses/bw_fill, uses/bw_inv_8, uses/bw_tap, uses/bw_tiehilo | pass, as now drawn |
| bw_antenna, bw_clamp_gghv, bw_clamp_rc, bw_railbreak | error, no layout under build/gds |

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

This comparison was run once, with two scripts that read the routed database and our enumeration, and neither script is kept in the repository. The access check's own OpenROAD comparison, which runs in every test run, is the one that gates.

## Supply nets

The clamps and the physical cells have supply pins only, and our PDN script connects supply pins by instance, so the strip netlist alone cannot show which rail a clamp sits on. A clamp in the wrong domain would pass routed LVS (its reference is the routed netlist), the strip netlist check (the instance and master are present) and the cell's own benches (they simulate the cell alone).

So every strip instance's expected supply nets are stated in a table beside bw_strip.v that the PDN script does not write, and the strip netlist check compares each routed supply pin with it.

| Instance kind | VDD pin on | VSS pin on |
| --- | --- | --- |
| bw_clamp_gghv | VDDH | VSS |
| bw_clamp_rc | VDD | VSS |
| cells in the 3.3 V rows | VDDH | VSS |
| every other cell | VDD | VSS |

The two slips that the check must catch are bw_clamp_gghv left out of the 3.3 V domain's instance list (so its VDD pin lands on VDD) and bw_clamp_rc listed in it (so its thin-oxide devices see 3.3 V). Neither clamp is in the strip yet, so neither slip has been planted on them. The same fault, a cell that belongs on VDDH with its VDD pin on VDD, is a case of the check's tests, where it reads `hv_tie_0/VDD is on VDD, tests/cases/strip/supplies.csv says VDDH`.

## Netlist check

The routed strip is held to bw_strip.v and to the supply table block/supplies.csv by our strip netlist check (Own checks, section Strip netlist), which `make check` runs on the final database. The table has one row per instance of bw_strip.v, under the header `instance,VDD,VSS`, and gives the net of each supply pin. The PDN script connects supply pins from the same table, and the check reads the pins back from the routed block. Taps and fill cells are not listed, and their supply pins must be on a net that the table gives for that pin.

## Planted faults

Each fault is built from an empty run folder of its own, never in build/strip, and the strip netlist check reads the database named here. Signoff also runs each fault's command on a clean copy of the project, where the check must pass, so the command runs the flow itself (`make strip-fault-pdn && python3 -m bulwarc.checks.strip ...`) rather than leaving it to a separate build step.

| Fault | Patch | Build | Database read | Seen in the build |
| --- | --- | --- | --- | --- |
| dont_touch hook dropped | tests/faults/strip_no_dont_touch.patch | `make strip-fault-dont-touch`, through global placement | build/strip-fault-dont-touch/results/ihp-sg13g2/bw_strip/base/3_3_place_gp.odb | remove_buffers removed 16 buffers, all the bw_esd_sec and bw_buf_8 instances |
| one VDD pin on the wrong net | tests/faults/strip_pdn_wrong_net.patch | `make strip-fault-pdn`, through the PDN step | build/strip-fault-pdn/results/ihp-sg13g2/bw_strip/base/2_4_floorplan_pdn.odb | in_buf_5/VDD on VSS |
