* a hierarchical netlist, whose inner nets are local to each cell
.subckt inner A B
C0 A GND 1f
.ends inner
.subckt cut VDDI GNDI
X0 VDDI GNDI inner
C0 GNDI GND 2f
.ends cut
