* Stand-in blocks for the loop bench: an ideal leak OTA with one pole and a capacitive membrane

.subckt bias_mirror vdd vss iref ileak icomp irefr itest
riref iref vss 1meg
rileak ileak vss 1meg
ricomp icomp vss 1meg
rirefr irefr vss 1meg
ritest itest vss 1meg
.ends bias_mirror

* input stage with a pole at pole_frequency, then transconductance into out
* trim bit 3 raises the transconductance by trim_gain, so that the
* untrimmed code (bit 3 low) and the code of highest Gm (bit 3 high) read apart
.subckt leak_ota vdd vss ibias inp inn out trim4 trim3 trim2 trim1 trim0
ribias ibias vss 1meg
binput stage vss v = v(inp) - v(inn) + {input_offset}
rpole stage pole 1k
cpole pole vss {1 / (6.283185307179586 * 1k * pole_frequency)}
bout vss out i = {transconductance} * (1 + {trim_gain} * v(trim3, vss) / {vdd}) * v(pole, vss)
.ends leak_ota

.subckt membrane vdd vss iin itest test_en vmem
cmembrane vmem vss {membrane_capacitance}
riin iin vss 1meg
ritest itest vss 1meg
.ends membrane

.subckt threshold_comparator vdd vss ibias inp inn out
ribias ibias vss 1meg
rout out vss 1meg
.ends threshold_comparator

.subckt refractory_oneshot vdd vss ibias fire vmem v_reset spike
ribias ibias vss 1meg
rspike spike vss 1meg
.ends refractory_oneshot
