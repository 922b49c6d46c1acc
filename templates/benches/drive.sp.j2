* control inputs, CONN from GND and the isolated inputs from GNDI, 1 ns edges
vconn conn 0 {{ drive.conn }}
vsink_en sink_en gndi {{ drive.sink_en }}
vsample sample gndi {{ drive.sample }}
vbridge bridge gndi {{ drive.bridge }}
vpkt pkt gndi {{ drive.pkt }}
vphase phase gndi {{ drive.phase }}
