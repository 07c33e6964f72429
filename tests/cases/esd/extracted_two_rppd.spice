* bw_esd_sec with the rppd split in two; a test input of tests/test_esd.py
.subckt bw_esd_sec PAD CORE VDD VSS
X26 PAD mid VSS rppd l=3u w=1u
X27 mid CORE VSS rppd l=3u w=1u
.ends bw_esd_sec
