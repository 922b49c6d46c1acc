* a capacitor whose value is not a number
.subckt cut VDDI GNDI
C0 VDDI GND 1f
C1 GNDI GND 2..5f
.ends cut
