* Stand-in for the kit's buffer: an ideal follower with a small input load
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
cinput A VGND 2f
ebuffer X VGND A VGND 1
.ends sky130_fd_sc_hd__buf_1
