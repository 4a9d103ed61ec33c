* Stand-in cells for the model bench: a pure RC membrane with known C, Gm, test current, mirror gain and refractory period

.subckt bias_mirror vdd vss iref ileak icomp irefr itest
riref iref vss 1meg
rileak ileak vss 1meg
ricomp icomp vss 1meg
rirefr irefr vss 1meg
ritest itest vss 1meg
.ends bias_mirror

* linear follower of 2 uS at the untrimmed code 19, its Gm in proportion to the code
.subckt leak_ota vdd vss ibias inp inn out trim4 trim3 trim2 trim1 trim0
ribias ibias vss 1meg
bleak out vss i = 2u / 19 * (16 * v(trim4, vss) + 8 * v(trim3, vss) + 4 * v(trim2, vss)
+ + 2 * v(trim1, vss) + v(trim0, vss)) / v(vdd, vss) * v(inn, inp)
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

* spike of exactly 0.5 us from the rising edge of fire, vmem held at V_reset through 1 kOhm meanwhile
.subckt refractory_oneshot vdd vss ibias fire vmem v_reset spike
ribias ibias vss 1meg
vcontrol control vss 0
atimer fire control vss spike timer
.model timer oneshot(clk_trig=0.9 pw_array=[0.5e-6 0.5e-6] cntl_array=[-1 1] out_low=0 out_high=1.8
+ rise_time=1n fall_time=1n retrig=false)
bhold vmem vss i = v(spike, vss) > 0.9 ? v(vmem, v_reset) / 1k : 0
.ends refractory_oneshot

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
cinput A VGND 2f
ebuffer X VGND A VGND 1
.ends sky130_fd_sc_hd__buf_1

* switches in place of the kit devices that a bench places itself
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
bchannel s d i = (v(s, g) > 0.9 ? 1m : 1p) * v(s, d)
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
bchannel d s i = (v(g, s) > 0.9 ? 1m : 1p) * v(d, s)
.ends sky130_fd_pr__nfet_01v8
