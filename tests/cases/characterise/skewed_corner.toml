[[corner]]
name = "skew_1p20V_25C"
process = "sf"
vdd = 1.2
temp = 25
