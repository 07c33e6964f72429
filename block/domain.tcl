# The 3.3 V section of bw_strip: a voltage domain at the right end of whole row pairs, on VDDH

set domain_name HV
set domain_power VDDH
set domain_ground VSS

# rows counted from the bottom of the core, and the domain's width in sites from the core's right edge
set domain_rows {2 3}
set domain_sites 170

# the instances of bw_strip.v that stand in the domain
set domain_instances {vddh_clamp_0 vddh_clamp_1}
