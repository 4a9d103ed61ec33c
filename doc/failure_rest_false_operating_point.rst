Resting offset: one draw from a false operating point
=====================================================

``make mc`` (``signoff sim signoff/neuron.toml rest --corner tt --samples
300``) was run once on the tile, on commit fd36b1e, to see whether the
resting offset's stretch miss in CI (-5.63 to 8.49 mV at 3 sigma of 30
samples) came from the route or from the draws. The run failed both offset
rows at plus and minus 71 mV, because of a single draw.

Sample 230 reported an offset of -407 mV. Rerun by hand from its own deck
with the transient stretched to 40 us, it showed what happened. With the
direct step skipped (noopiter) and gmin stepping off (gminsteps=0), ngspice
ran source stepping, which found an operating point with vmem at -0.42 V, and
from there the neuron never reached rest. vmem stood at 0.52 V after 3 us and
0.49 V after 40 us, and e_leak sat 25 mV above its source, 25 uA through the
bench's 1 kOhm out of a pin that only drives the leak OTA's input gates. The
options were chosen against res_xhigh_po's false operating points, and this
draw still found one. Which node holds the false state was not traced. The other 299 draws rested normally.

Without sample 230 the 299 draws give a mean of 1.28 mV and a sigma of
1.96 mV, or -4.61 to 7.16 mV at 3 sigma, inside the 8 mV stretch row and
close to the 300 draws on the leaves (-4.84 to 7.22 mV on commit 2d23004).
The first 30 draws, the set that CI judges, give -5.63 to 8.49 mV. So the
stretch miss in CI comes from which 30 draws the seeds pick on the tile's
netlist, not from the route. The figure CI prints stands as the row's
figure.

Fix. Every deck that starts from an operating point with the leak OTA on
vmem now sets ``.nodeset`` of vmem to E_leak and checks vmem before any
stimulus. The neuron's transient benches (``rest``, ``leak``, ``neuron``,
``ripple_rate``, ``reset_hold``, ``testmode``, ``model_rate`` and
``model_refractory``) average vmem over the first 100 ns, and ``loop``
and ``ripple`` read it at their operating point. Each stops ngspice with
an exit code when vmem lies more than 50 mV from E_leak, printing the
seed of the sample where there is one. ``tau`` and the leak
OTA's and bias mirror's block benches already held vmem to 20 mV or less
in their operating point checks, and only gained the nodeset. The other
decks have no such start: ``model_delay``, ``model_sweep``,
``model_test``, ``model_trip``, ``delay`` and the membrane's ``test`` and
``kick`` hold vmem through 1 kOhm, and ``bias`` and ``oneshot`` have no
leak OTA on vmem.

With the check in, ``signoff sim signoff/neuron.toml rest --corner tt``
gave a rest check of 0.897 to 0.906 V over its 30 samples, and ``leak``,
``neuron``, ``loop``, ``ripple_rate``, ``testmode`` and ``reset_hold`` at
tt on nominal devices ran with the same figures as before.

``make mc`` was then run once on the redrawn tile (commit 6f057c3, record
``doc/rest_mc.txt``). Every one of its 300 draws rested: the rest check
read 0.8966 to 0.9071 V, and the offset was -4.82 to 7.26 mV at 3 sigma
(mean 1.22 mV, sigma 2.01 mV).
