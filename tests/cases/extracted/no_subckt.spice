* capacitors with no subcircuit around them
C0 VDDI GND 1f
C1 GNDI GND 2f
