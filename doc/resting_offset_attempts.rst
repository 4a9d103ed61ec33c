Resting offset against the stretch row
======================================

The resting offset is V_rest minus E_leak with no input. Its binding limit is 15 mV at 3 sigma and its stretch row asks for 8 mV, both on schematic mismatch at tt. Every figure here comes from ``signoff sim signoff/neuron.toml rest --corner tt --samples 300`` (``make mc``) and is the pair of values that the run prints, mean minus and plus 3 sigma, on the schematics.

The first cut gave -7.76 to 10.02 mV (mean 1.1 mV, sigma 2.96 mV), which meets 15 mV and misses 8 mV.

Where the offset comes from
---------------------------

The plan put the PMOS load mirror first. To check that before changing the design, we scaled the area of one group of the leak OTA at a time in a copy of the netlist, keeping W/L and R, which divides that group's mismatch by the square root of the area ratio. None of these copies is a design.

.. list-table::
   :header-rows: 1

   * - Copy
     - 300 samples (mV)
     - sigma (mV)
     - Share of the group (mV sigma)
   * - first cut
     - -7.76 to 10.02
     - 2.96
     -
   * - resistors at 12 times the area
     - -6.88 to 9.01
     - 2.65
     - 1.3
   * - pair at 9 times the area
     - -6.17 to 8.23
     - 2.40
     - 1.9
   * - load at 9 times the area
     - -6.12 to 7.70
     - 2.30
     - 2.0

The three groups are close to each other, so no single fix reaches 8 mV.

Attempt 1: degenerated load mirror
----------------------------------

Each load device got a 0.35 x 24 res_xhigh_po in its source (about 200 kOhm, 50 mV at 0.25 uA), which divides the load's threshold term by about 2.5. The run gave -8.22 to 9.40 mV (sigma 2.94 mV), so nothing was won. The small resistor has a current mismatch of its own, about 1.3 % a side, which adds back nearly what the degeneration takes away, and its 50 mV come out of the pair's drain headroom at the 1.52 V trough. It was not kept.

Attempt 2: area on all three groups
-----------------------------------

The pair went from 6/4 to 12/4 and the load from 40/2 to 80/2, each twice the area. The resistors went from 0.35 x 18 to 0.69 x 45, four times the area for about the same resistance, because a wider xhigh_po has a lower square count per ohm. The first try at 0.69 x 38.8 gave tau 0.85 us at tt, so the length was set to 45 um for 0.94 us.

With 0.69 x 45 the run gave -4.74 to 7.48 mV (sigma 2.04 mV), which meets the stretch row on the schematics at 300 samples. The fixed 30 samples of the sign-off run gave -5.11 to 8.36 mV on the same netlist, which still misses. The price is paid elsewhere, all on the schematics at tt: the worst ripple tone went from 35.3 to 31.0 dB because the load's drain junction on vmem doubled, the leak loop's phase margin went from 86.5 to 83.8 deg, and the OTA is larger to draw. These sizes are kept, and the drawn OTA interdigitates the load with shared drains to win back part of the junction.

On the drawn core
-----------------

The drawn leak OTA keeps the sizes of attempt 2, split into fingers (pair 4 x 3/4, load 8 x 10/2 a device, resistors as the kit's res_xhigh_po_0p69). Magic's extraction writes every finger as a device of its own, so each finger takes its own mismatch draw. The same ``make mc`` command, with the three drawn blocks extracted, gave -4.34 to 6.88 mV (mean 1.27 mV, sigma 1.87 mV), and the fixed 30 samples of ``signoff sim signoff/neuron.toml rest --corner tt`` gave -4.61 to 6.71 mV, so the stretch row is met on the extracted core. For comparison, the fingered schematic of the OTA in the same neuron gave -4.89 to 7.84 mV (sigma 2.12 mV) at 300 samples. We have not isolated which device's mismatch model gives the extracted core its lower sigma.

About 0.85 mV of the mean is not mismatch. The bench's 1 GOhm on iin draws about 1 nA from the idle input diode, which the input mirror copies onto vmem, and the nominal netlist gives 1.10 mV of offset with it and 0.24 mV with iin left open (tt, schematics, mismatch off).
