# A NAND2 whose four gates sit on two lanes, each lane holding an n gate
# and a p gate of different nets.
cell = "case__nand2_1"
short = "nand2"
kind = "static"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A", "B"]
outputs = ["Y"]

[function]
Y = "!(A & B)"

[[device]]
name = "MPa"
type = "pfet"
drain = "Y"
gate = "A"
source = "VPWR"
seed = 0.42

[[device]]
name = "MPb"
type = "pfet"
drain = "Y"
gate = "B"
source = "VPWR"
seed = 0.42

[[device]]
name = "MNa"
type = "nfet"
drain = "Y"
gate = "A"
source = "n1"
seed = 0.70

[[device]]
name = "MNb"
type = "nfet"
drain = "n1"
gate = "B"
source = "VGND"
seed = 0.70

[layout]
n = ". Y _ MNa n1 MNb VGND"
p = ". VPWR _ MPb Y MPa VPWR"
