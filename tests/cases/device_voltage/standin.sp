* node voltages of the cells in cells.spice under xdut_a and xdut_b, for the device voltage measure
vport_vddi_a_held vddi_port_a 0 3.3
vport_gndi_a_held gndi_port_a 0 0.1
ve1_a e1_a 0 {e1_a}
vmid_a xdut_a.mid 0 {mid_a}
vknot_a xdut_a.xsw.knot 0 {knot_a}
vport_vddi_b_held vddi_port_b 0 3.3
vport_gndi_b_held gndi_port_b 0 0.1
ve1_b e1_b 0 {e1_b}
vmid_b xdut_b.mid 0 {mid_b}
vknot_b xdut_b.xsw.knot 0 {knot_b}
