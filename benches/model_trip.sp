* model_trip: comparator trip point against V_thr, from a DC sweep of its input
.include benches/references.spice

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references

vmembrane vmem 0 1.2

xbias vdd 0 iref ileak icomp irefr itest bias_mirror
xcomparator vdd 0 icomp vmem v_thr fire threshold_comparator
cfire fire 0 2f

.control
set num_threads=1
dc vmembrane 1.1 1.3 0.0005
wrdata model_trip.dat v(fire)
.endc
.end
