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

The build also stops when Magic is missing, exits with an error, stops in the script ("Error parsing"), writes no GDS for a device, writes a file that is no GDS, or draws on a layer that `bulwarc/layers.py` does not name.

## Devices drawn in klayout.db

| Device | Where | Reason |
| --- | --- | --- |
| ptap ring (the kit's ptap1) | every cell | the ring is a closed loop shaped by the row template, which no generator draws |
| ntap ring (the kit's ntap1) | every cell | as the ptap ring |

LVS takes both rings as wires, so they appear in no CDL.

## Logic cells

A logic cell is one inverting stage so far: one NMOS and one PMOS that share gate and drain. The NMOS is placed in the ptap ring and the PMOS in the ntap ring, both centred in x. Each is moved by the least amount that meets every lower bound below, and the build stops when that breaks an upper bound, naming the rule and the shortfall (bw_inv_8 on six sites stops on Act.b).

| Edge | Kept from | Rule |
| --- | --- | --- |
| GatPoly | ring Activ | Gat.d |
| Activ | ring Activ | Act.b |
| NMOS Activ | the ptap ring's pSD, which reaches pSD.c1 into the ring | pSD.d |
| NMOS gate | the ptap ring's pSD | pSD.j |
| PMOS pSD | ntap ring Activ | pSD.d1 |
| device Metal1 | rails, ring Metal1 | M1.b |
| Magic's PMOS NWell | inside the template's NWell | |

Poly stays inside the rings. The gate contacts are joined by a Metal1 strap tall enough for a Via1 with V1.c1 on both sides, and each drain stripe gets a Via1 at the middle of the diffusion. Two Metal2 bars run over the inner ring segments, the gate bar on the left and the drain bar on the right, and a Metal2 strap joins the drains of each device to the drain bar. Source stripes run straight into their rails.

Each bar is a pin when its net is a pin, with Metal2.pin over the bar and the label at its centre. A bar is the template's smallest Metal2 pin (0.84 um) plus a Via1 landing with M2.c1 on each side, 1.13 um in all, so at least two Metal2 tracks of 0.42 um pitch lie inside it with room for a via at every placement offset. The bars keep half of M2.e from the cell edges, so that the bars of two abutted cells keep M2.e between them.

| Cell | Sites | NMOS | PMOS | Area |
| --- | --- | --- | --- | --- |
| bw_inv_8 | 7 | 4 fingers of 1.48 by 0.13 um | 4 fingers of 2.24 by 0.13 um | 25.40 um2 |

The area is the figure `bw_inv_8.area_um2` of `signoff run signoff/bulwarc.toml` as `make check` runs it, which also passes drc, lvs, pex, lef, abutment and original for the cell. The kit's sg13g2_inv_8, with the same total widths in eight fingers on a 3.78 um row, takes 18.14 um2, so bw_inv_8 takes 1.4 times the kit's area for its two full guard rings.
