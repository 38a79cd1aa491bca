* vga_core: three gain stages in a chain
.include vga_stage.spice

.subckt vga_core inp inn outp outn vg vc vcref vbn vbna vdd vss

X1 inp inn o1p o1n vg vc vcref vbn vbna vdd vss vga_stage
X2 o1p o1n o2p o2n vg vc vcref vbn vbna vdd vss vga_stage
X3 o2p o2n outp outn vg vc vcref vbn vbna vdd vss vga_stage

* wire
CW1P o1p vss 8f
CW1N o1n vss 8f
CW2P o2p vss 8f
CW2N o2n vss 8f
CWG vg vss 10f
CWC vc vss 10f
CWR vcref vss 10f

.ends vga_core
