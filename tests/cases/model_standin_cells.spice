* Stand-in cells for the model bench: a pure RC membrane with known C, Gm, test current and mirror gain

.subckt bias_mirror vdd vss iref ileak icomp irefr itest
riref iref vss 1meg
rileak ileak vss 1meg
ricomp icomp vss 1meg
rirefr irefr vss 1meg
ritest itest vss 1meg
.ends bias_mirror

* linear follower of 2 uS, no saturation
.subckt leak_ota vdd vss ibias inp inn out trim4 trim3 trim2 trim1 trim0
ribias ibias vss 1meg
gleak out vss inn inp 2u
.ends leak_ota

* 2 pF, the input pin held at 1 V and mirrored 1:1, and 2 uA of test current
.subckt membrane vdd vss iin itest test_en vmem
cmembrane vmem vss 2p
vpin iin vss 1.0
fmirror vss vmem vpin -1
btest vss vmem i = v(test_en) > 0.9 ? 2u : 0
ritest itest vss 1meg
.ends membrane

* ideal comparator
.subckt threshold_comparator vdd vss ibias inp inn out
ribias ibias vss 1meg
bcompare out vss v = v(inp) > v(inn) ? v(vdd) : 0
.ends threshold_comparator

.subckt refractory_oneshot vdd vss ibias fire vmem v_reset spike
ribias ibias vss 1meg
rfire fire vss 1meg
rspike spike vss 1meg
.ends refractory_oneshot

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
cinput A VGND 2f
ebuffer X VGND A VGND 1
.ends sky130_fd_sc_hd__buf_1
