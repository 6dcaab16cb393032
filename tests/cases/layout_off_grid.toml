# Sizing case: a switch length whose half falls off Magic's 5 nm grid

[rcomp]
device = "sky130_fd_pr__res_high_po_0p35"
main_segments = 24
main_segment_l_um = 40.0

[psa]
device = "sky130_fd_pr__nfet_01v8_lvt"
unit_w_um = 0.42
l_um = 6.005
g0_stack = 1
bit_stacks = [128, 64, 32, 16, 8, 4, 2, 1]

[correction]
device = "sky130_fd_pr__nfet_01v8_lvt"
w_um = 2.0
l_um = 0.15
devices = 2

[driver]
nfet_w_um = 0.42
nfet_l_um = 1.0
pfet_w_um = 0.42
pfet_l_um = 1.0

[operating]
i1_ua = 0.5
vg_v = 0.66
default_code = 128
