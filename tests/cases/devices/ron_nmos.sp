* nmos switch w=20u l=0.45u, gate at 3.3 V, 50 mV across, tt 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

vd d 0 0.05
vg g 0 3.3
xm d g 0 0 sg13_hv_nmos w=20u l=0.45u

.control
op
let ron_op = -0.05/i(vd)
print ron_op
.endc

.end
