* a subcircuit cut short before its .ends
.subckt cut VDDI GNDI
C0 VDDI GND 1f
