* pmos w=10u l=2u at vsg=1.2 V vsd=1.0 V, source at 3.3 V, tt 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

vs s 0 3.3
vd d 0 2.3
vg g 0 2.1
xm d g s s sg13_hv_pmos w=10u l=2u

.control
op
let id_op = i(vd)
print id_op
.endc

.end
