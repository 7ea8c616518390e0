# a made-up kit of two corners over the sg13g2 files, for the corner lookup
name = "nokit"
library = "sg13g2_stdcell"
netlist = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
lef = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
cells = ["sg13g2_inv_1"]

[supplies]
VDD = { level = "vdd", pg_type = "primary_power" }
VSS = { level = "0", pg_type = "primary_ground" }

[[corner]]
name = "nokit_low"
liberty = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
models = ['.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt']

[[corner]]
name = "nokit_high"
liberty = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p50V_25C.lib"
models = ['.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt']
