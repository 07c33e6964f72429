# Two railbreaks facing each other across the domain gap, short sides in, each closing a row that
# starts with bw_tap. tests/test_railbreak.py lays them out at gap_sites, where OpenROAD puts them
# (NW.b1 rounded up to whole sites), and again with their NWells moved together to the rule plus the
# offset in grid steps, and runs the kit's DRC deck once over both.
gap_sites: 4
space_rule: NW.b1
space_offset_steps: -1
