* device from a kit that is not loaded
.lib cornerMOShv.lib mos_tt

vd d 0 0.5
vg g 0 0.8
xm d g 0 0 nokit_nmos w=10u l=2u

.control
op
print -i(vd)
.endc

.end
