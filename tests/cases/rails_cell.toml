cell = "case__rails_1"
short = "rails"
kind = "precharge"
ports = ["A", "A_N", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N"]
inputs = ["A", "A_N", "CLK"]
outputs = ["Y", "Y_N"]

[function]
Y = "CLK & A"
Y_N = "CLK & A_N"

[[device]]
name = "MPpre_t"
type = "pfet"
drain = "st"
gate = "CLK"
source = "VPWR"
seed = 0.42

[[device]]
name = "MPpre_f"
type = "pfet"
drain = "sf"
gate = "CLK"
source = "VPWR"
seed = 0.42

[[device]]
name = "MNx_t"
type = "nfet"
drain = "st"
gate = "sf"
source = "wt"
seed = 0.42

[[device]]
name = "MNx_f"
type = "nfet"
drain = "sf"
gate = "st"
source = "wf"
seed = 0.42

[[device]]
name = "MNa"
type = "nfet"
drain = "wt"
gate = "A"
source = "z"
seed = 0.42

[[device]]
name = "MNan"
type = "nfet"
drain = "wf"
gate = "A_N"
source = "z"
seed = 0.42

[[device]]
name = "MNfoot"
type = "nfet"
drain = "z"
gate = "CLK"
source = "VGND"
seed = 0.42

[[device]]
name = "MPy"
type = "pfet"
drain = "Y"
gate = "st"
source = "VPWR"
seed = 0.42

[[device]]
name = "MPyn"
type = "pfet"
drain = "Y_N"
gate = "sf"
source = "VPWR"
seed = 0.42

[[pair]]
true = "MPpre_t"
false = "MPpre_f"

[[pair]]
true = "MNx_t"
false = "MNx_f"

[[pair]]
true = "MNa"
false = "MNan"

[[pair]]
true = "MPy"
false = "MPyn"
