# the hand-sized design point of commit 0f7b208, every finger 1 um wide, kept as an input of the conversion tests
cell = "ota"
kit = "sky130A"
vicm = 0.45
ibias_ua = 5.0
finger_width = 1.0

[load]
cs_pf = 0.5106334
ci_pf = 1.012248
cp_rest_pf = 0.1967393
applied_pf = 2.0
slew_load_pf = 1.517301

[device.minvn]
type = "nfet"
fingers = 1
length = 0.5

[device.minvp]
type = "pfet"
fingers = 1
length = 0.5

[device.msw]
type = "pfet"
fingers = 4
length = 0.5

[device.mref]
type = "nfet"
fingers = 24
length = 1.0

[device.moffbn]
type = "nfet"
fingers = 1
length = 0.5

[device.mbp]
type = "nfet"
fingers = 12
length = 1.0

[device.mbpd]
type = "pfet"
fingers = 6
length = 1.0

[device.moffbp]
type = "pfet"
fingers = 1
length = 0.5

[device.mcn]
type = "pfet"
fingers = 6
length = 1.0

[device.mcnd]
type = "nfet"
fingers = 1
length = 8.0

[device.moffcn]
type = "nfet"
fingers = 1
length = 0.5

[device.mcp]
type = "nfet"
fingers = 6
length = 1.0

[device.mcpd]
type = "pfet"
fingers = 1
length = 2.5

[device.moffcp]
type = "pfet"
fingers = 1
length = 0.5

[device.mtail]
type = "pfet"
fingers = 48
length = 1.0

[device.m1]
type = "pfet"
fingers = 256
length = 0.35

[device.m2]
type = "pfet"
fingers = 256
length = 0.35

[device.m3a]
type = "nfet"
fingers = 120
length = 1.0

[device.m3b]
type = "nfet"
fingers = 120
length = 1.0

[device.m4a]
type = "nfet"
fingers = 20
length = 0.5

[device.m4b]
type = "nfet"
fingers = 20
length = 0.5

[device.m5a]
type = "pfet"
fingers = 20
length = 1.0

[device.m5b]
type = "pfet"
fingers = 20
length = 1.0

[device.m6a]
type = "pfet"
fingers = 20
length = 0.5

[device.m6b]
type = "pfet"
fingers = 20
length = 0.5

[device.moffoa]
type = "pfet"
fingers = 1
length = 0.5

[device.moffob]
type = "nfet"
fingers = 1
length = 0.5

[device.mofftail]
type = "pfet"
fingers = 1
length = 1.0

[device.mofffa]
type = "pfet"
fingers = 1
length = 1.0

[device.mofffb]
type = "pfet"
fingers = 1
length = 1.0

[device.moffpa]
type = "pfet"
fingers = 1
length = 1.0

[device.moffpb]
type = "nfet"
fingers = 1
length = 1.0

[device.m7]
type = "nfet"
fingers = 60
length = 0.5

[device.m8]
type = "pfet"
fingers = 132
length = 1.0

[device.moffout]
type = "pfet"
fingers = 2
length = 0.5

[device.rz]
type = "xhrpoly"
width = 1.41
length = 2.8

[device.cc]
type = "mim"
width = 25.0
length = 25.0
