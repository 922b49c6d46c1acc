* small channel whose sections are read in tests/test_channel_wells.py
.subckt chan VDDH GND CONN VDDI GNDI E1
xpower VDDH GND CONN VDDI GNDI stim_power
xsink VDDI GNDI OUT stim_sink
xbridge VDDI GNDI OUT E1 stim_bridge
XCS VDDI GNDI cap_cmim w=10u l=10u
.ends chan
