* vga_core: three gain stages in a chain
.include vga_stage.spice

.subckt vga_core inp inn outp outn vg vc vcref vbn vbna vdd vss

X1 inp inn o1p o1n vg vc vcref vbn vbna vdd vss vga_stage
X2 o1p o1n o2p o2n vg vc vcref vbn vbna vdd vss vga_stage
X3 o2p o2n outp outn vg vc vcref vbn vbna vdd vss vga_stage

* no wire loads: this schematic is what LVS compares with layout/vga_core.py's drawing, whose extraction
* carries the wiring

.ends vga_core
