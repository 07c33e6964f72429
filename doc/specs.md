# Cell specs

Every cell in the library starts from a spec, `cells/CELL.yaml`, which gives the kind of cell the generator draws, its width in sites, its pins and the devices inside it. The generator reads the spec through `bulwarc.spec.load`, which checks it in full before anything is drawn. A spec that fails a check stops the build with a `BuildError` that names the file, the key and the reason:

```
cells/bw_x.yaml: devices[1].l: 0.12 um is below Gat.a (0.13 um) for sg13_lv_nmos
```

List indices in these messages count from 0, so `devices[1]` is the second device.

## Format

An inverter with four fingers on each side reads as follows.

```yaml
cell: bw_inv_8
kind: logic
sites: 6
pins:
  - {name: A, direction: input}
  - {name: Y, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
nets: []
devices:
  - {name: MN, device: sg13_lv_nmos, d: Y, g: A, s: VSS, b: VSS, w: 1.48, l: 0.13, nf: 4, butt: [left, right]}
  - {name: MP, device: sg13_lv_pmos, d: Y, g: A, s: VDD, b: VDD, w: 2.24, l: 0.13, nf: 4, butt: [left, right]}
```

| Key | Required | Meaning |
|-----|----------|---------|
| `cell` | yes | Cell name, equal to the file name without `.yaml` |
| `kind` | yes | What the generator draws, one of the kinds under bulwarc/kinds: `tap`, `fill`, `logic`, `esd`, `antenna`, `clamp_rc`, `clamp_gghv` or `railbreak` |
| `sites` | yes | Width as a positive whole number of 0.48 um sites |
| `pins` | yes | The cell's pins, each with `name`, `direction` and an optional `use` |
| `nets` | no | Internal nets, each used by at least one device terminal |
| `devices` | yes | The devices, possibly an empty list |
| `usage` | no | How the outputs may be loaded, as text for the Function section of the datasheet |

A pin's `direction` is `input`, `output` or `inout`, and its `use` is `signal` (the default), `analog`, `clock`, `power` or `ground`. Every cell must have a `VDD` pin with use `power` and a `VSS` pin with use `ground`. Pin and net names share one namespace, so an internal net cannot carry the name of a pin.

Every device has a `name` that is unique in the cell, a `device` that names the kit device, one key per terminal giving its net, and its sizes in um. A terminal must connect to a pin or to a net listed under `nets`. Keys that a device kind does not have are rejected, which catches typos such as `W` for `w`.

Note that the MOS `w` is the width of one finger. The total width, which is the kit's own `w` in its netlists, is `w` times `nf` and is available as `Device.total_width`. The inverter above therefore has the 5.92 um NMOS of `sg13g2_inv_8`. The `nf` value is the kit's `ng`.

A MOS may also carry `butt` and `share`, which say how its outer source stripes are drawn (doc/devices.md, Butted and shared sources). `butt` lists the sides, `left` or `right`, whose outer stripe butts into the side wall of the device's ring. `share` names the device of the same kind to the right that takes this device's right outer stripe as its own left one, in one Activ. A stripe is either butted or shared, and a device takes at most one share from its left. Both keys only ask: the build stops when the stripe is a drain or its source is on another net than the ring or the neighbour.

Names must be strings. YAML reads unquoted `ON`, `off`, `yes`, `no` and bare numbers as other types, so quote such a net name (`g: "ON"`).

## Device kinds

Terminals are listed in the order of the kit's SPICE subcircuits (`libs.tech/ngspice/models`). The rppd, dantenna and tap terminal names follow the pin names of the kit's KLayout PCells and xschem symbols. Sizes must lie on the 0.005 um manufacturing grid.

| Device | Terminals | Sizes | Minimum | Source |
|--------|-----------|-------|---------|--------|
| `sg13_lv_nmos`, `sg13_lv_pmos` | `d g s b` | `w`, `l`, `nf` | w 0.15, l 0.13, nf 1 | `Act.a`, `Gat.a` |
| `sg13_hv_nmos` | `d g s b` | `w`, `l`, `nf` | w 0.15, l 0.45, nf 1 | `Act.a`, `Gat.a3` |
| `sg13_hv_pmos` | `d g s b` | `w`, `l`, `nf` | w 0.15, l 0.40, nf 1 | `Act.a`, `Gat.a4` |
| `rppd` | `plus minus bn` | `w`, `l`, `b` (optional) | w 0.50, l 0.50, b 0 | `Rppd.a`, `Rppd.e` |
| `dantenna` | `anode cathode` | `w`, `l` | 0.48 each | KLayout PCell |
| `ntap1` | `tie well` | `w`, `l` | 0.78 each | KLayout PCell |
| `ptap1` | `tie sub` | `w`, `l` | 0.78 each | KLayout PCell |

The rule names refer to `rules/sg13g2.yaml`, and the values in the table are the ones it holds today. The checker always reads them from the rule table, so a change there reaches the specs without an edit here.

The rppd `bn` terminal is the body, which the kit's netlists tie to the substrate (`sub!`). Its `b` is the kit's number of bends, a whole number of at least 0 that defaults to 0, and has nothing to do with the MOS bulk terminal of the same name. The dantenna `anode` is the substrate side and `cathode` the n+ side, so an antenna diode on input `A` reads `anode: VSS, cathode: A`, as in the kit's `sg13g2_antennanp`. For the taps, `tie` is the metal contact and `well` or `sub` is the NWell or substrate it contacts.

The dantenna and tap minimums have no rule in the rule table. They are the `dantenna_minW`, `dantenna_minL`, `ntap1_minLW` and `ptap1_minLW` values of `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json`, to which the kit's KLayout PCells clamp, and they are kept in `GENERATOR_MINIMUMS` in `bulwarc/spec.py`. Magic's dantenna generator (`libs.tech/magic/ihp-sg13g2-dio.tcl`) allows 0.45 um, and we keep the larger value so that both generators accept the device.

The HV MOS width is checked against `Act.a` (0.15 um), which is also Magic's minimum. The KLayout PCells ask for 0.30 um (`nmosHV_minW` and `pmosHV_minW`), so an HV device drawn through KLayout should be given at least that width.

## Checks

`load` stops at the first fault it finds. The faults it reports are:

- a missing file, an empty file, YAML that does not parse (with its line) or a key given twice in one mapping
- a missing top-level key or an unknown one
- a `cell` that differs from the file name
- an unknown `kind`, one that no module under bulwarc/kinds draws
- a kind characterised through its outputs (logic, esd) with no output function
- a `sites` value that is not a positive integer
- a duplicate pin, net or device name
- a pin without a name or direction, or with an unknown direction or use
- a missing `VDD` or `VSS` pin, or one with the wrong use
- an unknown device
- a missing terminal or size, or an unknown device key
- a size that is not a number, is below its minimum or is off the grid
- an `nf` that is not a positive integer, or an rppd `b` that is not a whole number
- a `butt` that is not a list of `left` and `right`, or gives a side twice
- a `share` that names no other device of the cell or one of another kind, a shared stripe that is also butted, or two devices that share into one
- a terminal on a net that is neither a pin nor in `nets`
- an internal net that no device uses

A rule that the rule table lacks also stops the build, with the rule table's own message.

## Use from Python

```python
from bulwarc import spec

inverter = spec.load("cells/bw_inv_8.yaml")
every_cell = spec.load_all()          # cells/*.yaml by cell name
```

`load_all` fails when the folder is missing or holds no spec. Both functions take an optional `rules` object from `bulwarc.rules.load()`, which saves reading the rule table once per file.

The tests are in `tests/test_spec.py` and are run with `python3 -m pytest -q tests/test_spec.py`.
