# Characterisation

We characterise the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), because that is the netlist signoff simulates again when it judges our Liberty. Each arc of a logic cell is run in ngspice at every point of a 7 by 7 grid of input slew and output load, with one deck per grid point and one ngspice process per deck. The measures go through liberty-parser's data model into one Liberty file per corner (`build/lib/bulwarc_CORNER.lib`), and these files are copied to `lib/` for commit.

```
python3 -m bulwarc.characterise bw_tap bw_fill bw_tiehilo bw_inv_8 bw_buf_8
python3 -m bulwarc.characterise bw_inv_8 --corners typ_1p20V_25C --out /tmp/lib --jobs 2
```

With no cell names it takes every spec under `cells/`, and with no `--corners` every corner of the specification. `--jobs` defaults to the number of cores that `nproc` reports.

## Corners and models

The corners are read from the locked specification (signoff/bulwarc.limits.toml, its `[[corner]]` entries). Each deck loads the kit's `cornerMOSlv.lib` and `cornerMOShv.lib` at the corner's process section (`mos_tt`, `mos_ss` or `mos_ff`) and sets `.temp` and the supply.

| Corner | Process | VDD | Temperature |
| --- | --- | --- | --- |
| typ_1p20V_25C | tt | 1.2 V | 25 C |
| slow_1p08V_125C | ss | 1.08 V | 125 C |
| fast_1p32V_m40C | ff | 1.32 V | -40 C |

Each deck also loads cornerRES.lib at the corner's res section (res_typ, res_wcs or res_bcs, typical when the corner names none), cornerCAP.lib at its cap section when the netlist holds a MIM capacitor, and cornerDIO.lib at the process section (`dio_tt`, `dio_ss` or `dio_ff`) when it holds a dantenna or dpantenna. The Liberty header names the sections that were loaded.

## Decks

Every deck lives in its own folder under `build/characterise/CELL/CORNER/`, for example `bw_inv_8/typ_1p20V_25C/A_Y_s0_l0/` for the arc A to Y at the first slew and load. The folder holds `deck.cir`, the ngspice output in `deck.log` and `deck.err`, and a `.spiceinit` with the kit's four OSDI lines and `set num_threads=1`. ngspice runs in that folder with `PDK=ihp-sg13g2`, `OMP_NUM_THREADS=1` and `SPICE_USERINIT_DIR` set to it, and there it reads the folder's `.spiceinit` in place of any in the home folder. The decks are shared over the cores by a pool of worker processes, each of which runs one ngspice at a time.

The index is the kit's own 8x grid.

| Index | Values |
| --- | --- |
| input slew (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| output load (pF) | 0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4 |

bw_esd_sec has its own index (delay_esd_7x7 and energy_esd_7x7) with the same slews and loads of 0.001, 0.01, 0.025, 0.05, 0.1, 0.1872 and 0.3 pF. Its CORE drives one buffer input, and at the kit's 2.4 pF its resistor would give output slews of 4.9 to 6.3 ns. Its window is the ramp plus 2 ns plus 25 ns per pF.

The input is an ideal PWL source with a straight ramp whose 20% to 80% time is the index slew, so the whole ramp lasts slew / 0.6. The load is an ideal capacitor. Other inputs of the cell are held at the one level that lets the arc through, and other outputs carry the smallest load. The input rises 100 ps into the run and falls one window later, so one deck gives both output edges of its arc. A window is the ramp plus 2 ns plus 8 ns per pF of load. In the runs listed below every output ended its window within 0.001% of the swing from its rail.

We run with `method=gear reltol=1e-3`. ngspice's own step control lets a quick output edge through with errors near 2 ps, which is the whole tolerance of the comparison at light loads, so we also bound the step. It is a twentieth of the input ramp or 2 ps plus 10 ps per pF of load, whichever is smaller, and never under 1 ps or over 10 ps. At the grid points of bw_inv_8 that we compared with runs at a 0.1 ps or 0.2 ps step (fast and slow corners, loads up to 0.86 pF), delays and slews stayed within 0.25 ps of them. The stop time is a whole number of steps, because ngspice otherwise ends some runs on a sliver of a step and aborts with "Timestep too small".

Cells of kind esd with an output function (bw_esd_sec) are characterised as logic cells. A cell with no inputs (bw_tiehilo) has no timing decks. The physical cells (bw_tap, bw_fill, and later bw_railbreak) get only their area and supply pins, and bw_antenna gets the view of a cell with no output (below). bw_clamp_rc and bw_clamp_gghv, which have supply pins only, get their area, supply pins and leakage from one DC operating point. bw_clamp_gghv's kind sets its supply to the corner parameter vddh, so its VDD pin stands on a voltage_map entry of its own, VDDH (3.3, 3.0 and 3.6 V at the three corners), its leakage is taken there, and the header says so.

## What is measured

All figures come from `.meas` lines (or `print` after `op` for leakage) that ngspice writes as `name = value`.

| Figure | Definition |
| --- | --- |
| delay | input 50% to output 50%, first crossing after the window opens |
| slew | output 20% to 80%, derated by 1 |
| pin capacitance | charge from the input source over one input edge, divided by the swing, at the smallest slew and load; `capacitance` is the mean of the rise and fall figures |
| internal energy | energy from VDD over the window, less the standing current at the window's end times the window; `rise_power` (output rising) is also less C_load times VDD squared |
| leakage | power from every source, inputs included, at the DC operating point of each input state, one `leakage_power` group per state with `when` on the inputs; `cell_leakage_power` is their mean |

In bw_esd_sec the input charges the load through the resistor, so its rise_power is VDD's energy alone. Its edges are near -29 and +29 fJ, the PMOS drain junction's charge going back to VDD and out again, and their sum, which signoff compares, is a small fraction of a femtojoule.

Note that the `fall_power` of bw_inv_8 is negative at short input slews. Its rising input pushes charge through the PMOS gate capacitance into VDD, and VDD delivers it back on the falling input, where `rise_power` carries it. Their sum is the energy of one cycle, and that is the figure signoff compares. Leakage counts every source, so the gate leakage that an input at VDD feeds is in it, as in the kit's Liberty.

The units are those of the kit's Liberty: 1 ns, 1 pF, 1 V, 1 mA and 1 pW, so internal energy is in pJ. The thresholds are stated in the header attributes, and the comment at the top of each file states the driver waveform and the definitions above.

## Cells with no output

A kind whose KIND has `liberty = "load"` (bw_antenna) has inputs and no output, so it has no arcs. Its Liberty cell carries each input pin with its capacitance and one `leakage_power` group for each input state, and no timing or power tables. Each input gets the library's max_transition.

The input's capacitance is still charge over swing, but not from an input edge. The kit's dantenna stores 0.7 us times its current as diffusion charge, and its reverse current steps by tens of picoamps at three thermal voltages of reverse bias, so the stored charge steps too. In our first charge deck, a ramp at the smallest index slew like the logic cells' (its runs were not kept), ngspice stopped with "Timestep too small" at -40 C and integrated 21.6 fC at 25 C, ten times what the junctions hold. The charge deck therefore runs two DC operating points, with the input at VSS and then at VDD and every other input at VSS, and lists the charge of every diode with `show d : charge`. The charge into the input is the change of the diodes' stored charge (a kit diode's anode is its subcircuit's first pin) plus the extracted capacitors from the input to a fixed net times VDD, and the capacitance is that charge over VDD, the same for both edges. The deck stops on a netlist part that is neither a kit diode nor a capacitor, on a netlist with no kit diode, and on an output that lacks either table or holds a row it cannot read.

With its input at VSS the antenna diode has no bias, and the sources deliver no power. Such a state, with every input at VSS, may state a leakage of zero, though never less.

## Input max_transition

The library's max_transition is the last index slew, 2.5074 ns, written as `default_max_transition`. bw_esd_sec passes its input edge to CORE and adds its own RC edge, so at an input slew of 2.5074 ns CORE's transition is 2.507 to 2.573 ns, and STA would report a slew violation that the cell makes itself. For this reason every input pin carries a max_transition of its own. It is the input slew at which the first rise or fall transition of the input's arcs reaches the library's figure, at any load of the index, read linearly in slew between index points as STA reads the table, and rounded down to 1 ps. An input whose outputs never reach the library's figure keeps it, as bw_inv_8 and bw_buf_8 do at every corner. The build stops when an output is over the library's figure already at the smallest index slew.

At every corner the binding table is CORE's rise transition at 0.3 pF, the last load of bw_esd_sec's index. At the typical corner it is 1.39009 ns at an input slew of 1.263 ns and 2.55719 ns at 2.5074 ns, so it reaches 2.5074 ns at 1.263 + (2.5074 - 1.39009) / (2.55719 - 1.39009) * 1.2444 = 2.4543 ns, which is written as 2.454 ns.

The figures below are in the Liberty files of `make build/lib.ok` that are committed in lib/, read back with `libfile.output_slews`, as `tests/test_libfile.py` does at every corner.

| Corner | PAD max_transition (ns) | CORE rise transition there, 0.3 pF (ns) | CORE fall transition there, 0.3 pF (ns) |
| --- | --- | --- | --- |
| typ_1p20V_25C | 2.454 | 2.50711 | 2.50664 |
| slow_1p08V_125C | 2.435 | 2.50685 | 2.50631 |
| fast_1p32V_m40C | 2.468 | 2.50698 | 2.50656 |

## When the build stops

The build stops with a `BuildError` that names the deck's folder when ngspice writes no output, prints an error line (an unknown subckt, "Timestep too small", an aborted run), exits with an error code, or when a measure fails, is missing, appears twice or is not a finite number. A figure is never replaced by zero. It also stops when an output ends a window, or sits in a leakage state, more than 10% of the swing from the rail that the function asks for, when the sources deliver no power at rest (or less than none in the unbiased state of a cell with no output), and when an input takes no charge on an edge.

The logic comes from each output's `function` in the cell spec. An arc must have exactly one state of the other inputs in which the output follows the input. Cells whose arcs need more than one side state (XOR, multiplexers) stop with a message until side states are characterised.

## Second opinions

Signoff re-simulates pin capacitance, leakage and internal energy, but it accepts each within a factor of 1.35, and it adds rise and fall energy together. A factor of 2 in a step that the characteriser and signoff share could therefore pass, and so could a swapped edge or a swapped input state. We work each of these figures out a second way in `bulwarc/second.py` and hold the typical Liberty to it in `tests/test_second_opinion.py`. bw_antenna, which signoff does not re-simulate at all, has its own second opinion from the dantenna model card in `tests/test_antenna.py` at every corner (doc/antenna.md).

The second way never simulates the whole cell. Each transistor of the spec is run alone in ngspice, in each static state it takes in the cell, with its nets held at the rails. Its DC terminal currents give leakage, and slow ramps along a path with no channel current give its terminal charges. Because charge depends only on the terminal voltages, the cell's figures follow from the two static states on either side of an edge, plus the extracted wiring capacitors.

| Figure | Second way | Allowed, Liberty over hand | Why that bound |
| --- | --- | --- | --- |
| pin capacitance | change of charge on the input between its two states, over VDD (the Miller share included) | 0.9 to 1.1 | the hand figure came within 0.3% of whole-netlist runs |
| leakage of each state | V times I summed over every device terminal, every source counted as in our Liberty | 0.9 to 1.1 | within 0.1% of the netlist's operating point, and states more than 22% apart cannot pass swapped |
| energy, rise plus fall | VDD times the change of charge held on VDD plus the charge left on every net that rises, which is exact for an instant input edge | 0.6 to 1.25 | whole-netlist runs from 1 to 200 ps gave 0.71 to 0.94 of it, since a finite edge sends part of the coupled charge through VDD |
| energy, rise less fall | the same, edge by edge | within 0.1 of the hand's rise plus fall | runs stayed within 2.1%, and a swap moves the difference by twice itself |

Each device is run as the extraction lists it, one finger per instance with `pre_layout=0`, because the extracted wiring capacitors already hold the kit's pre-layout allowance. Drain and source geometry follows the kit's multi-finger rule. The comparison stops with an error when two states or two edges are too close for their bound to catch a swap. Only the typical corner is compared, and only bw_inv_8 and bw_buf_8. The tie cell's cross-coupled pair has no static solution in this form, and its single leakage state has nothing to swap with.

`python3 -m bulwarc.second` prints the table below after `make`, with the rise and fall capacitances and the bounds as well. These figures are from that command on the Liberty of `make report` at commit 6101fe3, the run of the kit comparison report.

| Cell | Figure | Hand | Liberty |
| --- | --- | --- | --- |
| bw_inv_8 | capacitance A | 24.72 fF | 24.62 fF |
| bw_inv_8 | leakage !A&Y | 341.3 pW | 341.3 pW |
| bw_inv_8 | leakage A&!Y | 606.5 pW | 606.5 pW |
| bw_inv_8 | energy A to Y, rise plus fall | 28.71 fJ | 20.18 fJ |
| bw_inv_8 | energy A to Y, rise less fall | 35.7 fJ | 35.36 fJ |
| bw_buf_8 | capacitance A | 10.96 fF | 10.96 fF |
| bw_buf_8 | leakage !A&!X | 727.9 pW | 727.9 pW |
| bw_buf_8 | leakage A&X | 571.9 pW | 571.9 pW |
| bw_buf_8 | energy A to X, rise plus fall | 76.48 fJ | 66.4 fJ |
| bw_buf_8 | energy A to X, rise less fall | -15.46 fJ | -15.4 fJ |

The fall energy of bw_inv_8 is negative at a fast edge. As A rises, the PMOS channel charge and the A-to-VDD wiring give charge back to VDD.

## The kit's cells on our bench

The kit comparison (doc/reports/kit-comparison.md) gives every ratio by two methods. Against the kit's own Liberty, a ratio holds the difference between the kit's characterisation and ours as well as that between the cells. To take the first out, we run this characteriser on the kit's cells of the comparison (sg13g2_inv_8, sg13g2_buf_8, sg13g2_tiehi, sg13g2_tielo and sg13g2_antennanp) with the same decks, index, thresholds and corners as our own cells, and the report sets our Liberty against that one too.

```
signoff extract signoff/kitcells.toml
python3 -m bulwarc.kitbench --jobs 4
```

The netlists come from `signoff extract`, as ours do. signoff/kitcells.toml gives the kit's library GDS and CDL under $PDK_ROOT as layout and schematic, and the extraction needed nothing more. signoff takes each cell out of the library GDS by its name, Netgen matched all five uniquely, and the netlists are written beside ours in build/extracted. Each kit cell is characterised as the kind of our cell that it stands beside (logic, or antenna for sg13g2_antennanp), with its pins and functions from the kit's typical Liberty and its area from the kit's LEF. The Liberty files go to `build/kitbench/kitbench_CORNER.lib` and the decks under `build/kitbench/decks/`. Nothing of them is committed, and they never enter lib/.

Before a deck is written, each extracted netlist is held to the kit's CDL. It must have the same ports, every line must be a kit transistor, an antenna diode or a capacitor, and each device model at each length must add up to the schematic's total width within 1%. A missing netlist, an unknown line or a lost finger stops the run.

`make` runs both steps (build/kitcells.ok and build/kitbench.ok) after our own extraction and Liberty, so that two characterisations never share the cores, and `make report` reads the result. The extraction takes about 2 s. The characterisation is 321 decks, which took 1 min 7 s at `--jobs 4` and 4 min 23 s of processor time (`python3 -m bulwarc.kitbench --jobs 4`, with other jobs on the machine). We have not run it on eight free cores, where that processor time would be about 35 s.

tests/test_kitbench.py holds the typical Liberty of sg13g2_inv_8 to a second simulation of the kit's schematic netlist (libs.ref/sg13g2_stdcell/spice) at the comparison point of the report, 18.6 ps and 187.2 fF. Its deck, tests/cases/kitbench/inv_8_schematic.sp, is written apart from the characteriser, with a pulse source, a fixed step of 0.2 ps and static copies of the cell for leakage. The schematic has no wiring capacitors and keeps the model's pre-layout allowance, so the bounds leave room for that.

| Figure | Allowed, Liberty over second simulation | Ratio on the Liberty of `make report` at commit 6101fe3 |
| --- | --- | --- |
| delay, output rising and falling | 0.95 to 1.05 | 1.009 and 1.006 |
| slew, output rising and falling | 0.95 to 1.05 | 1.012 and 1.014 |
| input capacitance | 0.9 to 1.1 | 0.966 |
| leakage, !A and A | 0.9 to 1.1 | 0.933 and 0.980 |
| internal energy, rise plus fall | 0.8 to 1.4 | 1.127 |

The rise and fall figures of each pair differ by more than 15%, and the two leakage states by a factor of 2, so a swap cannot pass.

## Runs on this machine

| Cells | Decks | Jobs | Wall time |
| --- | --- | --- | --- |
| bw_tap, bw_fill, bw_tiehilo, bw_inv_8, bw_buf_8 at three corners | 309 | 8 | 36 to 41 s |
| the same | 309 | 2 | 2 min 11 s |
| the five cells and bw_esd_sec at three corners | 462 | 8 | 1 min 10 s, with other jobs on the machine |
| the kit's five cells of the kit comparison at three corners | 321 | 4 | 1 min 7 s, with other jobs on the machine |

The first two runs wrote byte-identical Liberty files, since every deck is the same text and ngspice runs on one thread. `make check` runs `signoff run signoff/bulwarc.toml`, whose liberty and arcs checks judge our files at the three corners. signoff never judges the kit cells' files, which is why they have the second simulation above.
