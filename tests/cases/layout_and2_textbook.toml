# The first AND2 drawing, with the textbook network, kept as a stick order for the
# generator's tests. The library's AND2 is cells/and2.toml.
cell = "birail__and2_1"
short = "and2"
kind = "precharge"
ports = ["A", "A_N", "B", "B_N", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y", "Y_N"]
inputs = ["A", "A_N", "B", "B_N", "CLK"]
outputs = ["Y", "Y_N"]
legal = "(A ^ A_N) & (B ^ B_N)"
precharge = "!CLK"


# Y_N follows the drawn pull-down network: wf reaches z through B_N alone, or
# through A_N and then B, so Y_N waits for B when A_N arrives first.
[function]
Y = "CLK & A & B"
Y_N = "CLK & (B_N | A_N & B)"

# SENSE AMPLIFIER
[[device]]
name = "MPpre_t"
type = "pfet"
drain = "st"
gate = "CLK"
source = "VPWR"
seed = 0.55

[[device]]
name = "MPpre_f"
type = "pfet"
drain = "sf"
gate = "CLK"
source = "VPWR"
seed = 0.55

[[device]]
name = "MPx_t"
type = "pfet"
drain = "st"
gate = "sf"
source = "VPWR"
seed = 0.42

[[device]]
name = "MPx_f"
type = "pfet"
drain = "sf"
gate = "st"
source = "VPWR"
seed = 0.42

[[device]]
name = "MNx_t"
type = "nfet"
drain = "st"
gate = "sf"
source = "wt"
seed = 0.84

[[device]]
name = "MNx_f"
type = "nfet"
drain = "sf"
gate = "st"
source = "wf"
seed = 0.84

# EQUALISER
[[device]]
name = "MNeq_t"
type = "nfet"
drain = "wt"
gate = "VPWR"
source = "eq"
seed = 0.42

[[device]]
name = "MNeq_f"
type = "nfet"
drain = "wf"
gate = "VPWR"
source = "eq"
seed = 0.42

# PULL-DOWN NETWORK AND FOOTER
[[device]]
name = "MNa"
type = "nfet"
drain = "wt"
gate = "A"
source = "n1"
seed = 0.84

[[device]]
name = "MNb"
type = "nfet"
drain = "n1"
gate = "B"
source = "z"
seed = 0.84

[[device]]
name = "MNan"
type = "nfet"
drain = "wf"
gate = "A_N"
source = "n1"
seed = 0.84

[[device]]
name = "MNbn"
type = "nfet"
drain = "wf"
gate = "B_N"
source = "z"
seed = 0.84

[[device]]
name = "MNfoot"
type = "nfet"
drain = "z"
gate = "CLK"
source = "VGND"
seed = 1.68

# OUTPUT INVERTERS
[[device]]
name = "MPy"
type = "pfet"
drain = "Y"
gate = "st"
source = "VPWR"
seed = 0.84

[[device]]
name = "MPyn"
type = "pfet"
drain = "Y_N"
gate = "sf"
source = "VPWR"
seed = 0.84

[[device]]
name = "MNy"
type = "nfet"
drain = "Y"
gate = "st"
source = "VGND"
seed = 0.42

[[device]]
name = "MNyn"
type = "nfet"
drain = "Y_N"
gate = "sf"
source = "VGND"
seed = 0.42

[[pair]]
true = "MPpre_t"
false = "MPpre_f"

[[pair]]
true = "MPx_t"
false = "MPx_f"

[[pair]]
true = "MNx_t"
false = "MNx_f"

[[pair]]
true = "MNeq_t"
false = "MNeq_f"

[[pair]]
true = "MPy"
false = "MPyn"

[[pair]]
true = "MNy"
false = "MNyn"

# STICK ORDER
# One token a lane (0.24 um). True rail left of lane 14, false rail right of it;
# the pull-down network and the split footer sit on their own at the right.
[layout]
#    0 1 2 3   4    5       6  7 8 9  10 11    12   13     14 15     16   17    18 19 20 21 22 23      24   25   26 27  28 29 30 31  32 33  34 35     36   37     38 39   40 41   42
p = ". Y _ MPy VPWR MPpre_t st . . st _  MPx_t VPWR .      .  .      VPWR MPx_f _  sf .  .  sf MPpre_f VPWR MPyn _  Y_N .  .  .  .   .  .   .  .      .    .      .  .    .  .    ."
n = ". Y _ MNy VGND .       .  . . st _  MNx_t wt   MNeq_t eq MNeq_f wf   MNx_f _  sf .  .  .  .       VGND MNyn _  Y_N .  .  wt MNa n1 MNb z  MNfoot VGND MNfoot z  MNbn wf MNan n1"

[layout.pads]
MNa = 7
MNb = 7
MNbn = 7
MNan = 7

[layout.pins]
CLK = [35, 6]

[layout.route]
st = [{ track = 3, lanes = [3, 9, 17] }, { track = 7, lanes = [6, 9] }]
sf = [{ track = 5, lanes = [11, 19, 25] }, { track = 7, lanes = [19, 22] }]
CLK = [{ track = 4, lanes = [5, 23, 35, 37] }]
wt = [{ track = 2, lanes = [12, 30] }]
wf = [{ track = 1, lanes = [16, 40] }]
z = [{ track = 2, lanes = [34, 38] }]
n1 = [{ track = 3, lanes = [32, 42] }]
