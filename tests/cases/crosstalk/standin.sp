* stand-in for the two channels: sources that play the currents and rails that the crosstalk decks measure
vddh vddh 0 3.3
vea packet 0 0
ipacket 0 packet dc -100u
vtissue tissue 0 0
itissue 0 tissue {tissue}
vrail_vddi_a vddi_a 0 {vddi_a}
vrail_gndi_a gndi_a 0 {gndi_a}
vrail_vddi_b vddi_b 0 {vddi_b}
vrail_gndi_b gndi_b 0 {gndi_b}
vport_vddi_a port_vddi_a 0 0
iport_vddi_a 0 port_vddi_a {port_a}
vport_gndi_a port_gndi_a 0 0
vport_vddi_b port_vddi_b 0 0
iport_vddi_b 0 port_vddi_b {port_b}
vport_gndi_b port_gndi_b 0 0
