* 10 uA into a diode-connected nmos w=10u l=2u, tt 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

iref 0 d 10u
xm d d 0 0 sg13_hv_nmos w=10u l=2u

.control
op
let vgs_op = v(d)
print vgs_op
.endc

.end
