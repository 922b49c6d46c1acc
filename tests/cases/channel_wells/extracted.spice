* small extraction of the channel in schematic.spice, whose C_sub is summed by hand in tests/test_channel_wells.py
.subckt chan VDDH GND CONN VDDI GNDI E1
X0 VDDI xpower_gp VDDH xpower_vmax sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.4u
X1 out xsink_g GNDI GNDI sg13_hv_nmos w=1u l=0.45u
X2 E1 xbridge_gn GNDI GNDI sg13_hv_nmos w=1u l=0.45u
X3 VDDI GNDI cap_cmim l=10u w=10u
C0 GNDI GND 100f
C1 VDDI__2 GND 20f
C2 VDDI VDDH 5f
C3 xsink_g gnd 2f
C4 out xpower_gp 1f
C5 xpower_gp GND 30f
C6 VDDI GNDI 50f
C7 net_5_5 GNDI 3f
C8 net_5_5 GND 4f
C9 E1 CONN 0.5f
Rfloat0 net_5_5 0 1e15
.ends chan
