Power-up bench: a measure at the maximum
========================================

``make datasheet SIGNOFF_RUNS=no`` on the CI clone of commit 6be5a61 stopped at
the ``power_up`` bench: "the measure peak_time, rail_at_peak found nothing".
The bench took the time of the spike's peak with ``when v(spike)=spike_peak``,
a crossing at the waveform's own maximum. ngspice interpolates between time
steps, and on this run no step pair crossed the exact maximum, although the
same deck had found it on commit 21eb7b8. The figures that the datasheet needs
were never wrong; the run could simply not finish.

The bench now takes the time where spike first rises through 99.9% of its peak,
and the rail there with ``find ... at=``. Rerun on commit 2f7e0b6 it gave spike
from 0.59 to 1.03 us after the ramp starts, peaking at 0.94 V with the rail at
0.92 V. No row judges the bench, so CI does not run it.
