# Sizing case: seven bit weights

[rcomp]
device = "sky130_fd_pr__res_high_po_0p35"
# main section, two parallel strings
main_segments = 26
main_segment_l_um = 40.0
# series section, in series with the main section
series_segments = 2
series_segment_l_um = 30.0

[psa]
device = "sky130_fd_pr__nfet_01v8_lvt"
unit_w_um = 0.42
l_um = 0.5
g0_stack = 1
bit_stacks = [128, 64, 32, 16, 8, 4, 2]

[driver]
nfet_w_um = 0.42
nfet_l_um = 0.15
pfet_w_um = 0.42
pfet_l_um = 0.35

[operating]
i1_ua = 0.5
vg_v = 0.66
default_code = 128
