vddh vddh 0 {vdd}
* IREF from a PMOS mirror on VDDH with 1 pF of output capacitance, so that the reference has the compliance of a
* real source while S_REF and the dummy load change over; its bias line is decoupled like a real one, without
* which the solver stalls on that node at the end of the turn-off pulse
iref_bias iref_bias 0 {{ iref }}
cbias iref_bias vddh 10p
xiref_diode iref_bias iref_bias vddh vddh sg13_hv_pmos w={{ iref_mirror.w }}u l={{ iref_mirror.l }}u
xiref iref iref_bias vddh vddh sg13_hv_pmos w={{ iref_mirror.w }}u l={{ iref_mirror.l }}u
ciref iref 0 1p
