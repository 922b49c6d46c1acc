* deliberate syntax error in the gate source
.lib cornerMOShv.lib mos_tt

vd d 0 0.5
vg g 0 0.8 foo(
xm d g 0 0 sg13_hv_nmos w=10u l=2u

.control
op
let id_op = -i(vd)
print id_op
.endc

.end
