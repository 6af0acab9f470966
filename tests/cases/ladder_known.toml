[bridge]
r25_ohm = 10e3
beta_k = 3950
rf_ohm = 5.3e3
vref_v = 0.5
temperatures_c = [0, 10, 20, 30, 40, 50, 60, 70, 80]

[break_ladder]
material = "rppd"
total_ohm = 25e3
width_um = 2.0
segment_ohm = 1e6
switch_ohm = 0.0
switch_width_um = 28
switch_length_um = 0.13
switch_fingers = 4

[sub_ladder]
material = "rhigh"
units = 8
total_ohm = 250e3
width_um = 1.0

[materials.rppd]
sheet_ohm = {typ = 260.0, wcs = 286.0, bcs = 234.0}
width_offset_um = 0.012
end_ohm_um = 35.0
tc1 = 170e-6
tc2 = 0.4e-6
end_tc1 = -950e-6
end_tc2 = 0.0

[materials.rhigh]
sheet_ohm = {typ = 1360.0, wcs = 1700.0, bcs = 1020.0}
width_offset_um = -0.08
end_ohm_um = 80.0
tc1 = -2300e-6
tc2 = 2.1e-6
end_tc1 = -2300e-6
end_tc2 = 2.1e-6

[corners.tt]
sheet = "typ"
temp_c = 27

[corners.slow]
sheet = "wcs"
temp_c = -20

[corners.fast]
sheet = "bcs"
temp_c = 95
