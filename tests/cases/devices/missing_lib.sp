* corner library that does not exist
.lib nokit_corners.lib mos_tt

vd d 0 0.5
vg g 0 0.8
xm d g 0 0 sg13_hv_nmos w=10u l=2u

.control
op
print -i(vd)
.endc

.end
