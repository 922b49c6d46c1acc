* a capacitor without a value
.subckt cut VDDI GNDI
C0 VDDI GND 1f
C1 GNDI GND
.ends cut
