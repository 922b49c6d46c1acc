* nmos w=10u l=2u at vgs=0.8 V vds=0.5 V, tt 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

vd d 0 0.5
vg g 0 0.8
xm d g 0 0 sg13_hv_nmos w=10u l=2u

.control
op
let id_op = -i(vd)
print id_op
.endc

.end
