# a made-up kit of two corners over the sg13g2 files, for the corner lookup
name = "nokit"
library = "sg13g2_stdcell"
cell_prefix = "sg13g2_"
netlist = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
lef = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
cells = ["sg13g2_inv_1"]

[supplies]
VDD = { level = "vdd", pg_type = "primary_power" }
VSS = { level = "0", pg_type = "primary_ground" }

# the simulation method; every key is required
[method]
ramp_start = "20ps"
ramp_segments = 10
longest_step = "50ps"
edge_step = "5ps"
ramp_steps = 10
sharp_edge_steps = 20
least_step_divisor = 50
settle = "1ns"
settle_ramps = 2
settle_at_last_load = "8ns"
reruns = 3
rerun_stop_factor = 4
refinement_rounds = 3
miss_percent = 2.5
miss_floor = "1ps"
logic_margin = 0.1
capacitance_margin = 0.1
final_level_at = 0.995
operating_point = "newton"

[[corner]]
name = "nokit_low"
liberty = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
models = ['.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt']

[[corner]]
name = "nokit_high"
liberty = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p50V_25C.lib"
models = ['.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt']
