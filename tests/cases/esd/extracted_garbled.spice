* bw_esd_sec whose rppd has no readable width; a test input of tests/test_esd.py
.subckt bw_esd_sec PAD CORE VDD VSS
X27 PAD CORE VSS rppd l=6u w=1x2u
.ends bw_esd_sec
