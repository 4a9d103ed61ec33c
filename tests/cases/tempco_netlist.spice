* two cells with xhigh_po bodies, for the tempco stand-in tests
.subckt bias_mirror vdd vss iref
XR1 ngate iref vss sky130_fd_pr__res_xhigh_po W=0.35 L=41 mult=1 m=1
.ends
.subckt leak_ota vdd vss ibias inp inn out
XR1 middle_p source_p vss sky130_fd_pr__res_xhigh_po W=0.35 L=18 mult=1 m=1
XR2 tail middle_p vss sky130_fd_pr__res_xhigh_po
+ W=0.35 L=18 mult=1 m=1
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=2
.ends
