Design review
=============

The plan went through three independent reviews before any code was written, each made by reading the requirements and the plan alone and each looking for one kind of fault (ordinary operation, limits and errors, budgets).
The reviews worked concrete cases with small probes in OpenROAD, Yosys, ngspice, Magic and KLayout, and the plan was changed for every finding below without easing any requirement.
The numbers in the table are the reviews' own, as recorded with the plan. Apart from a floorplan trial for finding 4, none of their probes was run again in this repository.

Findings
--------

Findings 1 to 7 and 9 to 11 are covered in full, and finding 8 by our own row check while signoff cannot judge its row. The later reviews' findings follow in sections of their own.
Every other row is open under the pending key in its last column until the test or run named for it exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 3 33 7 23 24 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Pending key
   * - 1
     - The plan assumed Metal1 tracks at 0.42 um, but the platform lays them every 0.48 um in x and y.
       A Metal1 pin 0.26 um tall centred on y = 2.10 meets a track in only one of the two row classes, so it has no access point in half the rows.
       A drain output made of two 0.16 um Metal2 stripes 1.02 um apart has a column offset with no Metal2 track on either stripe.
     - high
     - Every signal pin is at least the smallest pin shape recorded in the template, which is a Metal1 bar 0.48 um tall or a Metal2 bar 0.84 um wide, each with its via landing.
     - Covered by the access check (bulwarc/checks/access.py) and tests/test_access.py.
       The check counts Via1 landings on the platform's tracks at 56 placements (seven columns, four rows of both Metal1 classes, mirrored and not), and ``make check`` runs it on every built cell.
       The 0.26 um Metal1 pin at y = 1.97 um holds no point, and a pin of two 0.16 um Metal2 stripes 1.02 um apart holds none either, while a Metal1 bar 0.84 by 0.48 um holds two at every placement.
       Every signal pin of bw_inv_8, bw_buf_8 and bw_tiehilo holds ten or more (the Pin access report under doc/reports).
     - none
   * - 2
     - OpenSTA takes bw_esd_sec (CORE = PAD) for a buffer.
       In a probe with toy views the flow's default resizer removed it (remove_buffers) and inserted it on four ports (buffer_ports), and routed LVS cannot see this because its reference is the routed netlist.
       With bw_esd_sec dont_use and no other buffer in the library, repair_design stops with RSZ-0022.
     - high
     - bw_buf_8 is built early, bw_esd_sec and bw_tiehilo are dont_use, ports are not buffered (DONT_BUFFER_PORTS) and a pre-floorplan hook makes every strip instance dont_touch.
       Our strip netlist check compares the routed block with bw_strip.v.
     - Covered by the strip netlist check (bulwarc/checks/strip.py) in ``make check`` and the library run's faults.
       The routed strip passes the check, and the fault strip_no_dont_touch, which drops the hook and runs the flow through global placement, fails it: remove_buffers takes out all 16 bw_esd_sec and bw_buf_8 instances, and the check names each missing one.
     - none
   * - 3
     - The flow's synthesis (read_liberty -lib, synth -run :fine, opt_clean -purge) dropped bw_clamp_rc, which has only supply pins, and bw_antenna, which has one input, from a probe strip.
     - high
     - The flow takes bw_strip.v unchanged as its netlist (SYNTH_NETLIST_FILES).
     - Covered by the strip netlist check (bulwarc/checks/strip.py) in ``make check`` and by the routed check of the library run.
       The flow takes bw_strip.v unchanged, and the check finds all 45 instances of its seven cells in the routed block, among them the eight bw_antenna (one input and no output) and the four clamps (supply pins only: two bw_clamp_rc and two bw_clamp_gghv, fixed in place), beside the 16 bw_tap, 4 bw_railbreak and 1574 bw_fill that the flow and block/tapcell.tcl add.
       So all ten cells stand in the routed strip, and signoff's routed use item of each of them passes (doc/strip.md, section The routed strip).
     - none
   * - 4
     - create_voltage_domain always leaves a gap (it refuses 0 and leaves one site when asked for 0.005 um), so bw_railbreak can never abut both sections.
       A one-row section also puts the flipped row above on VDDH through the shared rail, and the platform's followpins with its ^VDD$ pin match short VDDH to VDD.
     - high
     - The 3.3 V domain is made of whole row pairs with a gap of at least NW.b1 (four sites).
       bw_railbreak is the endcap at the gap, and our own PDN script connects supply pins by instance.
     - Covered by the floorplan check (bulwarc/checks/floorplan.py) with tests/test_floorplan.py, by the routed check of the library run and by the fault strip_domain_one_row.
       The check reads the rows and domains back from the routed strip: domain HV is one whole row pair, four sites (1.92 um) from the 1.2 V rows beside it, against NW.b1 (1.8 um), and the first row stands N at y = 7.56 um.
       Its cases fail a domain of one row, one of two rows that share a VSS rail, a pair of unequal spans and a gap of 1.795 um, and pass one of exactly 1.8 um.
       Routed DRC passes with no violation and routed LVS passes with 298 devices matched and VDD kept apart from VDDH, and the routed use items of bw_clamp_gghv and bw_railbreak pass.
       The fault strip_domain_one_row builds the strip with a domain of one row and fails routed LVS, which finds VDD and VDDH joined; the strip netlist check passes that strip.
       A trial here with create_voltage_domain before initialize_floorplan and a gap of 1.8 um left four sites, and also cut the rows under and over the domain, so the floorplan cuts the domain's own rows itself (doc/strip.md, section Floorplan and power grid).
     - none
   * - 5
     - Asked for an sg13_hv_nmos with l = 0.445 um, Magic warned "Mos length must be >= 0.45 um" and drew a gate of 0.45 by 1.0 um.
       The planted Gat.a3 fault would then pass drc, or the spec validator would stop the build first, which is a crash and not a catch.
       The same device drawn with klayout.db at 0.445 um gave one Gat.a3 marker.
     - high
     - case_tgo_gate is drawn with klayout.db, and every device that Magic draws is read back from its GDS and compared with its spec.
     - Covered by the cases run (``signoff run signoff/cases.toml`` in ``make check``) and tests/test_magic.py.
       The read-back runs on every generated device, and tests/test_magic.py asks Magic for an sg13_hv_nmos of l = 0.445 um and expects the read-back to stop, naming the device and both lengths.
       case_tgo_gate is drawn with klayout.db at Gat.a3 and passes drc and lvs, and the fault tgo_gate_short (0.445 um) fails drc:case_tgo_gate/Gat.a3.
     - none
   * - 6
     - The maximal deck merges contacts with a sizing of 0.095 um.
       5x5 arrays at 0.20 um and 0.195 um give no marker and arrays at 0.19 um and 0.18 um give one each, so a fault one grid step under Cnt.b1 goes unseen.
     - high
     - The fault is planted at 0.19 um and 0.20 um is the inside case.
       The 0.195 um array is kept as a listed miss with the deck's tolerance as the reason.
     - Covered by the cases run.
       case_cnt_array at 0.20 um passes drc, the fault cnt_array_tight (0.19 um) fails drc:case_cnt_array/Cnt.b1, and cnt_array_near (0.195 um) survives the deck and stands in signoff/pending under a tool: reason.
       Our contact array check (bulwarc/checks/arrays.py) stands in for that step and catches it in the fault cnt_array_near_own.
     - none
   * - 7
     - The kit has no one place that states every value.
       The JSON tables lack LU.c1, LU.d1 and M2.c1 and spell M2.d and Slt.c.M1 in their own way (Mn_d, Slt_c), 19 of the maximal deck's 272 output lines carry no value, and 103 messages of the main deck are Ruby interpolations.
       A check that parses everything would stop every build.
     - high
     - rules/kit_sources.yaml maps each rule to one deck output or one JSON key, and the check parses only the mapped items.
     - Covered by the kit check's tests (tests/test_kitcheck.py).
       The check stops on copies of the kit files with a renamed rule, a changed Cnt.b1 value or a deleted Mn_d key, and passes on the installed kit.
     - none
   * - 8
     - Held off, a 300 um sg13_hv_nmos drain junction turns resistive above about 0.1 mA (-0.86 V at 100 uA, -1.65 V at 1 mA, -9 V at 10 mA), and most reverse current flows through the channel.
       At 50 mA and the slow corner a 20 um device sat at -7.4 to -8.0 V and a 300 um device in the ng form at -1.93 V.
       Separate fingers gave 0.45 mA/um at -2.0 V (about 111 um), and a diode hand calculation is off by 2 to 2.5 times.
     - medium
     - The width comes from one-finger runs in the drawn form (110 to 400 um, budgeted at about 130 sites).
       The hand calculation is reverse-mode MOS current plus junction current.
     - Covered by the own row check of bw_clamp_gghv (``python3 -m bulwarc.clamp_gghv --rows`` in ``make check``) and tests/test_clamp_gghv.py.
       The cell holds 92 fingers of 1.5 um (138 um), and on the extracted cell clamp_gghv_pulse gives -1.704, -1.785 and -1.601 V (typical, slow, fast) against hand figures of reverse-mode channel plus junction current within 1%.
       A diode-only hand figure misses by more than the band at the typical and fast corners, and at the slow corner it lands inside it, which stays a listed miss of the tests.
       The fault clamp_gghv_narrow (20 um) is caught in the library run: VDD falls to -6.665 V at the slow corner.
       signoff itself cannot judge the row yet (its pending row gives the reason).
     - ``bulwarc:spec:clamp_gghv_reverse``
   * - 9
     - The locked ESD pulse rows load CORE with a bw_buf_8 input, and the plan built bw_buf_8 only in step 5.
     - medium
     - bw_buf_8 is built in step 2 together with bw_inv_8.
     - Covered by the library run (``signoff run signoff/bulwarc.toml``).
       The bench esd_sec_pulse loads CORE with an extracted bw_buf_8 input, and the rows esd_sec_core_high and esd_sec_core_low are judged at every corner.
     - none
   * - 10
     - At 1.2 V the off current of sg13_lv_nmos is 12.6 nA/um at the fast process and 125 C against 0.46 nA/um at the slow corner, and no locked corner pairs the fast process with 125 C.
     - medium
     - Hot leakage rows run every process at 125 C, at VDD 1.2 V and 1.32 V (``at = {temp = [125], vdd = [1.2, 1.32]}``).
     - Covered by the library run.
       esd_sec_leak_hot runs at 125 C with the tt, ss and ff models at both supplies, and its worst figure is at the fast process and 1.32 V.
       The clamps' hot rows run the same way once their benches exist, and stand in signoff/pending until then.
     - none
   * - 11
     - In a probe, P+Activ 22.5 um and 26.7 um from the tie along a diagonal passed the deck, while a tie 20.005 um away along one axis failed.
       The deck grows squares inside the NWell and does not measure straight-line distance.
     - medium
     - Our latchup check measures LU.a the way the deck does, and case_lu_diag is added.
     - Covered by the cases run and tests/test_latchup.py.
       The latch-up check grows the ties in square steps inside NWell.
       In the cases run, case_lu_diag (the tie LU.a away in x and in y, 28.3 um in a straight line) gives 20.0 um and no LU.a marker, case_lu_tie gives 20.0 um and no marker, and the fault lu_tie_past (one grid step further) fails both drc:case_lu_tie/LU.a and the row lu_tie_distance.
     - none

Supply nets of the strip
------------------------

A later review read only the plan and the specification, and nothing was simulated for it.
It found one case that holds for the plan as written (the plan, section Protection strip).

.. list-table::
   :header-rows: 1
   :widths: 3 45 27 25

   * - Case
     - Failing case
     - Fix in the design
     - Status
   * - 1
     - No check sees a clamp on the wrong supply in the strip.
       bw_clamp_gghv has only supply pins, and those are connected by instance in the PDN script, not through bw_strip.v.
       If the 3.3 V domain's instance list misses the clamp, it is placed in a 1.2 V row with its VDD pin on VDD.
       Routed LVS still passes because its reference is the routed netlist.
       The strip netlist check passes because the instance and its master are there and bw_strip.v carries no supply connections, and the cell's own spec rows pass because they simulate the cell alone.
       The opposite slip, bw_clamp_rc in the 3.3 V domain, puts thin-oxide devices on 3.3 V and passes in the same way.
     - A table that the PDN script does not write gives the expected supply nets of every strip instance (block/supplies.csv next to bw_strip.v).
       The strip netlist check compares the routed supply pins with it.
     - Covered by the strip netlist check and the library run's faults.
       The PDN script connects each supply pin to the nets of the voltage domain that holds the instance, and block/supplies.csv, which it neither writes nor reads, states the nets of every instance and of the taps, railbreaks and fill in each domain.
       The fault strip_clamp_gghv_left_out leaves vddh_clamp_1 out of the domain's instance list and fails the check with ``vddh_clamp_1/VDD is on VDD, block/supplies.csv says VDDH``, and strip_clamp_rc_in_domain puts vdd_clamp_0 into it and fails with ``vdd_clamp_0/VDD is on VDDH, block/supplies.csv says VDD``.
       The fault strip_pdn_wrong_net puts one VDD pin on VSS in the PDN script and fails the check, and tests/test_strip.py moves a bw_clamp_gghv and a tap of the domain to VDD on a copy of the routed strip.

Review of the cases, the secondary ESD cell and the first strip
---------------------------------------------------------------

This review read the plan, the locked specification and the work items for the planted-limit cases, bw_esd_sec and the first strip, and probed them with a small OpenROAD flow run, a hand-made routed strip under signoff and one ngspice pulse deck.
Its numbers are its own, and its probes were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 3 33 7 23 24 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Pending key
   * - 12
     - With a routed block in the configuration, signoff judges the use of every library cell by name, so a cell that is not built yet fails under its own name, and a pending row keyed on the whole routed check covers nothing.
     - high
     - The strip is the routed block of signoff/bulwarc.toml, and the use of each cell that the strip does not hold yet stands in signoff/pending under the cell's own name.
     - Covered by the library run (``signoff run signoff/bulwarc.toml`` in ``make check``).
       The routed DRC and LVS items and the use of all ten cells pass.
     - none
   * - 13
     - The flow's remove_buffers acts in timing-driven global placement, not at floorplan, so a fault build that stops at floorplan while the check reads the clean strip lets the dont_touch fault survive.
     - high
     - The fault's flow runs through global placement from an empty run folder, and the strip netlist check reads the database it is given.
     - Covered by the fault strip_no_dont_touch of the library run, which runs ``make strip-fault-dont-touch`` (stage 3_3_place_gp in build/strip-fault-dont-touch) and checks that stage's database.
     - none
   * - 14
     - The pulse figure of bw_esd_sec includes the rail, so a hand figure with half the clamp's drop still lies within 0.7 to 1.4 of the peak.
     - medium
     - Hand calculation and bench are compared on the drop past the rail, not on the peak.
     - Covered by tests/test_esd.py, which compares the drop above VDD and below VSS and fails a planted doubled, halved or swapped drop.
     - none
   * - 15
     - A fault that names a whole cell's DRC counts any new marker as a catch, so a patch that trips another rule passes as caught.
     - medium
     - Each planted DRC fault names the rule's item (``drc:case_lu_tie/LU.a``, ``drc:case_tgo_gate/Gat.a3``, ``drc:case_cnt_array/Cnt.b1``).
     - Covered by signoff/cases.toml, whose DRC faults name those items.
     - none

Third review: the remaining four cells, the datasheets and the strip as a macro
-------------------------------------------------------------------------------

This review read the plan, the locked specification and the work items for bw_antenna, bw_clamp_rc, bw_clamp_gghv, bw_railbreak with the 3.3 V section, and the datasheets.
It probed them with ngspice on the kit's diode and MOS models, one KLayout run of the maximal deck on a hand-drawn thick-oxide pair, and the Makefile's order, and drew random faults on the built cells for the ring check.
Its numbers are its own, and its probes were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 3 33 7 23 24 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Pending key
   * - 16
     - The dantenna's reverse current at 1.2 V is the model's soft-breakdown term, which ngspice does not scale with area: 88.6 pA for a 0.78 um and for a 10 um square diode at the typical corner (0.0114, 0.0886 and 0.731 nA at -40, 25 and 125 C, the same at tt, ss and ff).
       A hand figure from the area and perimeter saturation currents is 4e4 to 4e13 times low, so no factor-of-2 test can pass, and no diode area meets a leakage target.
     - high
     - The hand figure is the breakdown term of each junction plus gmin across it, and the diode is sized for the antenna charge it drains, from the technology LEF's ratios.
     - tests/test_antenna.py: the antenna_leak bench against the hand figure at five points of the two rows, within 0.7 to 1.4, which leaves the figure doubled, halved and with the diode turned round; the hand figure against lone diodes of 0.78, 1.2 and 10 um at -40, 25 and 125 C; the diode's area against sg13g2_antennanp's ANTENNADIFFAREA and the technology LEF's PWL (doc/antenna.md).
     - none
   * - 17
     - The power-up test of bw_clamp_rc had its senses swapped.
       A schematic probe (rppd 101.7 kohm, 0.84 pF thick-oxide capacitor, inverter 20/2 um, clamp 100 um) met all five rows at three corners.
       A resistor ten times larger raised the power-up peak to 14 to 51 mA, one ten times smaller raised VDD under the pulse to 3.2 to 3.3 V, and a capacitor in the NWell let VDD reach 10.3 to 11.6 V.
     - high
     - The test expects i_peak_ma to rise with a longer time constant and vdd_max_v with a shorter one, and the capacitor runs from the RC node to VSS in the ptap ring.
     - Covered by tests/test_clamp_rc.py on redrawn copies of the cell (``python3 -m bulwarc.clamp_rc variant``): ten times the resistance raises i_peak_ma to 0.090, 2.89 and 5.99 mA (typical, slow, fast), and a tenth of it raises vdd_max_v to 3.56, 3.50 and 3.55 V, against 0.0002 mA and 1.30, 1.51 and 1.20 V for the cell.
       The capacitor runs from the RC node to VSS in the ptap ring (doc/clamp_rc.md).
       clamp_rc_powerup passes in the library run, and clamp_rc_vclamp is held by the stand-in test while signoff cannot judge it (its pending row says why).
     - ``bulwarc:spec:clamp_rc_vclamp``
   * - 18
     - ``make`` writes the datasheets before any signoff run exists on a clean clone, so a page that reads the run's figures cannot be built, and a page that names its own commit is stale at every landing.
     - high
     - Bench figures go through a committed table that ``make check`` rewrites after the signoff run and compares, and the run is named by its configuration.
     - Covered by ``make check``: after ``signoff run signoff/bulwarc.toml`` it writes the figure table again from signoff's spec/values.csv and the stand-ins' tables, compares it with doc/datasheets/figures.csv and names each figure that moved.
       tests/test_datasheets.py plants a figure changed in its last digit and a missing row, and both fail.
       The pages name no commit, and signoff's rebuilt check holds the committed pages and pictures to the ones ``make`` just wrote.
     - none
   * - 19
     - Thick oxide drawn TGO.b (0.27 um) from a ring that starts 0.15 um past the cell edge is 0.42 um from the edge, so two abutted bw_clamp_gghv leave 0.84 um between oxides, under TGO.e (0.86 um), and the maximal deck gave one TGO.e marker on such a pair.
       Neither rule was in the rule table.
     - medium
     - TGO.b and TGO.e join the rule table with their kit sources, and the oxide keeps TGO.b from every Activ outside it and half of TGO.e from the cell edge.
     - Covered by the library run: signoff's abutment pairs bw_clamp_gghv with itself and with every thin-oxide cell in every flip (105 junctions), and its drc passes.
       The kit check holds TGO.b and TGO.e to the kit's JSON rule table, and tests/test_layout.py measures the oxide's clearances on the built cell.
     - none
   * - 20
     - "41 instances of seven cells" cannot hold: the netlist has five cell types once the antennas join, and counting the flow's taps and fill gives far more than 41.
     - low
     - The strip is described as 41 netlist instances of five cells, plus the flow's taps and fill.
     - Covered by the strip netlist check in ``make check``, which counts the instances of bw_strip.v apart from the taps, railbreaks and fill that the flow adds (now 45 of seven cells beside 16 bw_tap, 4 bw_railbreak and 1574 bw_fill), and by doc/strip.md, which counts them that way.
     - none
   * - draw
     - The random fault draw on the six built cells (seed 20261220, 40 faults, and seed 20261221, 200 faults) caught every cut ring around a gate and none of the cuts in bw_tap, for example its right wall cut from (0.81, 1.57) to (1.11, 1.865) um and its bottom wall cut from (0.195, -0.15) to (0.71, 0.15) um and from (0.31, -0.15) to (0.415, 0.15) um.
       The ring check followed breaks out from gates, and bw_tap has none.
     - high
     - A ring must stay closed around its zone whether or not a gate lies inside it, with a diode or resistor inside counted like a gate.
     - Covered by the ring check (bulwarc/checks/rings.py) and tests/test_rings.py.
       The three cuts stand in tests/cases/rings/cuts.yaml and are applied to the built bw_tap.
       Before the change the check passed all three, and now each gives one located ptap break alone and its breaks in the row.
       Walls thinned to 0.1 um and to one grid step without a cut pass, a diode or resistor in a cut ring fails, and the ring_segment fault is still caught.
       A notch from outside deeper than the ring width into solid tap is taken for a cut, which is a listed miss of the tests.
     - none

Fourth review: butted sources for area
--------------------------------------

This review read the area work item (bw_inv_8 on six sites and bw_buf_8 on eight, with the outer sources butted into the ring walls) and took a six-site inverter drawn with klayout.db through signoff's lvs, pex, drc and abutment in place of bw_inv_8.
Its numbers are its own, and its probes were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 3 33 7 23 24 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Pending key
   * - 21
     - The access check's OpenROAD comparison places copies of bw_inv_8 a cell width plus one site apart and stops unless that step is coprime with the seven-column track period.
       At six sites the step is seven, so ``make check`` fails.
     - high
     - The comparison takes the next coprime step (eight sites here).
     - Covered by tests/test_access.py (the step at 6, 7 and 13 sites becomes 8, 8 and 15, and the six-site inverter is placed eight sites apart) and by the access check in ``make check``, where OpenROAD agrees with our count at all 28 instances.
     - none
   * - 22
     - The work item drew bw_buf_8's first stage as fingers of 0.74 and 1.12 um, while the spec and the CDL say 2 x 1.11 and 2 x 1.68 um, and LVS failed on MN1 and MP1.
     - high
     - The layout draws the spec's fingers.
     - Covered by the library run: lvs of the eight-site bw_buf_8 against its unchanged CDL (4 devices).
     - none
   * - 23
     - With the ring butt alone, the two stages of bw_buf_8 need 4.27 um, which is nine sites.
     - medium
     - A second shared step: the two stages share one source stripe in a notched Activ, which keeps Gat.d from the first stage's poly heads and Act.c from the second stage's gate.
     - Covered by tests/test_joins.py (the notch, Gat.d, one contact column, the inner bar clear of X's straps) and by drc, abutment and lvs of the eight-site bw_buf_8 in the library run.
     - none
   * - 24
     - The edited-rule test named Cnt.g, which the table spells Cnt.g1 and Cnt.g2, and the inverter's outer contact had 0.07 um of slack, so a 0.01 um edit moved nothing.
     - medium
     - The outer contact sits at the implant edge plus Cnt.g1 (NMOS) or Cnt.g2 (PMOS), so an edit of either moves it.
     - Covered by tests/test_joins.py: Cnt.g1 0.01 um larger moves bw_inv_8's butted stripes, and bw_buf_8 stops naming Cnt.g1 once the edit passes its slack (0.035 um builds, 0.040 um stops).
       The work item expected the 0.01 um edit to stop bw_buf_8, which has 0.035 um of slack as drawn, and that case stays in the tests as a listed miss.
     - none


Fifth review: wide-line space beside abutted ring walls
--------------------------------------------------------

This review read the issue that reported M1.e at (102.47, 31.85) in bw_strip and the plan that answers it: the ring drawer fills a Metal1 gap between a ring's walls that is under M1.e, and a new own check measures M1.e and Mn.e with notches on every cell, every abutted pair and the routed strip.
It probed the plan with klayout.db on the built cells and strip and with the kit's metal tables in run_drc.py, and compared a draft of the check with its own version of the rule.
Its numbers are its own. The deck cases of findings 25 and 26 were run again here, with the results in doc/checks.md, section Wide-line space.

.. list-table::
   :header-rows: 1
   :widths: 3 33 7 23 24 10

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
     - Pending key
   * - 25
     - The plan said that the kit deck cannot see across a notch inside one merged shape.
       The deck flags a U of a 0.31 um and a 0.16 um arm 0.21 um apart when a 0.3 um bar joins them, so the plan's reason was wrong.
     - medium
     - The documents say what the deck was seen to do. It flags a gap between two shapes and a notch closed by a narrow bar. It passes a notch whose wide part reaches across the closed end, as the 0.44 um rail does across the railbreak's gap.
     - Covered by the deck runs in doc/checks.md (the U with a 0.3 um bar is flagged, the same with a 0.5 um bar passes) and by tests/test_widespace.py, where our check fails both.
     - none
   * - 26
     - Two lines 0.21 um apart over 3 um, one wide, pass the deck and the check when recesses of 0.05 by 0.18 um break the narrow line's facing edge into runs under 1 um.
     - low
     - None in the design. No cell or routed strip of ours has such a shape.
     - tests/test_widespace.py keeps the case as a listed miss, and doc/checks.md names it.
     - none
   * - 27
     - The power grid's followpins run over the railbreak's held-back 0.38 um to the cell edge, so the two VDD rails across the domain gap stand 1.92 um apart in the routed strip, not the 2.68 um that the railbreak section gave.
     - low
     - The railbreak section of doc/devices.md gives both figures. The followpin forms no notch, and a row cell against the short side still keeps 0.25 um.
     - The routed run of the check in ``make check`` holds the followpins' ends to M1.e on the strip. The corrected figure is the review's, read off the strip of this change.
     - none
   * - 28
     - A slot cut into a wide line fails our check and passes the deck, because M1.e's words say space of lines where M1.b's say space or notch.
     - low
     - Counting notches is our reading, and doc/checks.md says so.
     - tests/test_widespace.py (notch cases).
     - none
   * - 29
     - Signoff's routed drc keeps the deck's blind spot, so the strip's wide-line space is held only by our own check in ``make check``, and the planted fault covers the cells alone.
     - low
     - doc/checks.md says which runs hold the rule.
     - ``python3 -m bulwarc.checks.widespace --routed`` on the strip in ``make check``, and tests/test_widespace.py on a routed layout that fails and one that passes.
     - none
