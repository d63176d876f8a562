cell = "case__inv_1"
short = "inv"
kind = "static"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"

[[device]]
name = "MP"
type = "pfet"
drain = "Y"
gate = "A"
source = "VPWR"
seed = 0.84

[[device]]
name = "MN"
type = "nfet"
drain = "Y"
gate = "A"
source = "VGND"
seed = 0.42

[layout]
n = ". Y _ MN VGND"
p = ". Y _ MP VPWR"
