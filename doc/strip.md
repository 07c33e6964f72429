# Protection strip

The strip bw_strip is a block of structural Verilog that uses every row cell, placed and routed by OpenROAD. It is not built yet. This page holds the rules it must follow once it is.

Pad-side inputs pass bw_esd_sec and a buffer to the core, and core outputs pass two inverters (later bw_buf_8) to pad-side outputs clamped by bw_antenna. bw_tiehilo gives the constant levels, bw_clamp_rc guards VDD, and bw_clamp_gghv guards VDDH in a 3.3 V section of whole row pairs closed by bw_railbreak.

## Supply nets

The clamps and the physical cells have supply pins only, and our PDN script connects supply pins by instance, so the strip netlist alone cannot show which rail a clamp sits on. A clamp in the wrong domain would pass routed LVS (its reference is the routed netlist), the strip netlist check (the instance and master are present) and the cell's own benches (they simulate the cell alone).

So every strip instance's expected supply nets are stated in a table beside bw_strip.v that the PDN script does not write, and the strip netlist check compares each routed supply pin with it.

| Instance kind | VDD pin on | VSS pin on |
| --- | --- | --- |
| bw_clamp_gghv | VDDH | VSS |
| bw_clamp_rc | VDD | VSS |
| cells in the 3.3 V rows | VDDH | VSS |
| every other cell | VDD | VSS |

The two slips that the check must catch are bw_clamp_gghv left out of the 3.3 V domain's instance list (so its VDD pin lands on VDD) and bw_clamp_rc listed in it (so its thin-oxide devices see 3.3 V). Both stay as planted cases of the check when it is built. Until then the item stands in signoff/pending as `plan:strip:supply_nets`.
