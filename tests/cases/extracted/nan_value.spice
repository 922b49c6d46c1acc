* a capacitor whose value is not finite
.subckt cut VDDI GNDI
C0 VDDI GND nan
.ends cut
