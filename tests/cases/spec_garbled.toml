# Spec case: garbled TOML, an unclosed table header

[kit]
name = "sky130A"
library = "libs.tech/combined/sky130.lib.spice"
corners = ["tt", "ss", "ff", "sf", "fs"]

[frequency]
target_khz = 130.0
min_khz = 117.0
max_khz = 143.0
temperature_deviation_pct = 1.0
supply_deviation_pct = 1.0

[supply
min_v = 1.1
nominal_v = 1.2
max_v = 1.8

[temperature]
min_c = -20.0
nominal_c = 27.0
max_c = 100.0

[current]
budget_ua = 5.0

[area]
budget_um2 = 60000.0

[devices]
resistors = [
    "sky130_fd_pr__res_xhigh_po_0p35",
    "sky130_fd_pr__res_high_po_0p35",
    "sky130_fd_pr__res_generic_nd",
    "sky130_fd_pr__res_generic_pd",
]
transistors = ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"]
capacitors = ["sky130_fd_pr__cap_mim_m3_1"]
pfet_min_l_um = 0.35
