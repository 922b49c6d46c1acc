* small extracted netlist whose coupling to the global nets is summed by hand in tests/test_extracted.py
.subckt small VDDI GNDI OUT GND VDDH
X0 OUT GNDI GNDI GNDI sg13_hv_nmos w=1u l=0.45u
C0 VDDI__label0xt1 GND 1f
C1 VDDI__label0xn2 untied_substrate 2.5fF
C2 GNDI GND__label3xt0 1e-14
C3 GNDI__label1xt4 VSUBS 0.5f $ **FLOATING
C4 VDDI GNDI 100f
C5 GND VDDH__label4xt0 1p
C6 OUT__a_12_40t0
+ VDDH 3f
C7 vddh out 0.25pF
C8 GNDI__label1xt4 VDDI__label0xn2 7f
Rw0 OUT OUT__a_12_40t0 12.5
.ends small
