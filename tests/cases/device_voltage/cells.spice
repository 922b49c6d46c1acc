* a channel of two cells, for the device list of the excursion case
.subckt stim_channel VDDH GND CONN IREF VDDI GNDI SINK_EN SAMPLE BRIDGE PKT PHASE E1 E2
xsw VDDI GND E1 MID GNDI half
XC1 MID GNDI cap_cmim w=10u l=10u
.ends stim_channel

.subckt half TOP GND OUT INNER BODY
Xn OUT INNER GND BODY sg13_hv_nmos w=1u l=0.45u
Xp OUT INNER TOP
+ TOP sg13_hv_pmos w=2u l=0.4u
XR TOP KNOT BODY rppd w=0.5u l=10u
.ends half
