Design review
=============

The plan of allquietneuron was reviewed before design by working concrete cases through it at the worst corners. Each fault found is kept here with its fix and the bench or run of this project that now covers it. Cases S1 and S2 came from a second reading of the plan and the specification, without simulation. Cases T1 to T5 came from a review of the first cut, which fired at every corner on its schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Neuron at rest, every corner. With the starved inverter and one buffer, fire rested high and the one-shot held vmem at V_reset for ever (count 0, offset -100 mV).
     - serious
     - The comparator's out is the starved inverter's output through two buffer inverters, active high.
     - ``neuron`` at every corner, whose run fails if spike is high before the input starts, and the project's row ``rest_level`` on its rest offset. ``rest`` fails the same way.
   * - R2
     - Leak tau at the corners. Taking 1/Gm = 1/gm + R without the body effect (n about 1.17) and a gm of 8 uS gave 1.53 to 1.60 us at ss_cold with the resistor's temperature coefficient.
     - serious
     - Degeneration from 1/Gm = 1/gm + n R, about 300 kOhm a side, and a Gm window of 1.40 to 2.93 uS from the MIM's 1.76 and 2.23 pF.
     - ``leak`` at three corners. ``make ekv`` prints R from the same formula. The command bench ``leak_tempco`` runs the leak bench with the coefficient put back on the OTA's resistors at the corner's temperature, under the project's row ``leak_tempco`` (0.6 to 1.6 us).
   * - R3
     - Resting offset at tt. A small PMOS load gave 28 mV at 3 sigma, and a long one took the pair out of saturation at the 1.52 V ripple trough.
     - serious
     - pfet_01v8 load in weak inversion, L of 1 to 2 um, 80 um2 or more a device, V_SG of 1.0 V or less at ss and 0 C.
     - ``rest`` with 30 samples, ``ripple`` at ss_cold, whose trough reaches 1.52 V, and ``make ekv CORNER=ss``, which prints the load's V_SG and the pair's drain headroom at 1.52 V.
   * - R4
     - Ripple at ff_hot with the MIM at 1.76 pF. A 100 fF parasitic ceiling gave 25.4 dB, and a reset gate sized for the ripple trough added 53 fF.
     - moderate
     - Ceiling of 80 fF tallied per device. The hold is sized at 1.62 V and the gate's PMOS stays at minimum width.
     - ``ripple`` at ff_hot, which prints c_par_ff.
   * - R5
     - Rest and ripple with no input. A 10 MOhm source on iin draws 91 nA and passes 10 nA of ripple (24.7 dB).
     - moderate
     - Every bench drives iin from 1 GOhm or more, and the datasheet states the minimum.
     - The input source of every bench. The datasheet line is pending with the datasheet.
   * - R6
     - Test mode at ff_hot and ss_cold. Default XSPICE bridges drive 1.0 V from an ideal 1 ns source, so the count measured the bridge.
     - moderate
     - Bridges drive VDD and switch at 0.3 and 0.7 of VDD, and test_en and spike pass through transistor-level sky130_fd_sc_hd__buf_1 cells.
     - ``testmode`` at three corners.
   * - R7
     - Comparator at ss_cold and 1.62 V. A pfet_01v8 load needs 1.10 V of V_SG, which leaves the nfet_01v8 pair no drain voltage.
     - serious
     - pfet_01v8_lvt mirror load.
     - ``neuron`` and ``testmode`` at ss_cold. The comparator's delay row comes with its drawn layout.
   * - S1
     - Ripple rejection and model agreement were only ever run on schematics. A drawn core that adds 45 fF from vmem to VDD gives 25.9 dB at 1.76 pF while every schematic row passes.
     - serious
     - Every bench whose row asks for extracted transistors runs lif_neuron with the extracted netlists of the three drawn blocks, and a missing extraction fails. The mismatch bench was planned to stay on schematics.
     - The neuron's configuration gives leak_ota, threshold_comparator and refractory_oneshot layout keys, so ``leak``, ``ripple``, ``neuron``, ``ripple_rate`` and every other bench of the neuron simulate their extracted netlists, and a missing extraction fails the run. ``ripple`` at ff_hot on the extracted core printed c_par_ff of 34.8 fF and a worst tone of 31.0 dB. The model's comparison comes with the model. Unlike the plan, ``rest`` runs on the extracted blocks too (T4).
   * - S2
     - Reset at ss, 0 C, with the rail at its 1.52 V ripple trough and 4 uA input. An nfet_01v8 hold device is in weak inversion and cannot sink the input, so vmem can climb to V_thr and spike sticks high.
     - serious
     - The hold NMOS of the reset gate is a 16/0.15 nfet_01v8_lvt, which regains the drive at 0.72 V of V_GS without the 50 fF a wider regular device would add. The case was shown first: with a 15/0.15 nfet_01v8 the block bench held vmem 275 mV above V_reset, with the lvt device 15.3 mV.
     - The project's row ``reset_hold`` at every corner, on the whole neuron with 4 uA input and a static rail 100 mV below the corner's (17.7 mV at ss_cold against 20 mV). The block bench ``benches/blocks/reset_hold.sp`` keeps the single-block case.
   * - T1
     - Logic bench. A count checked against the spikes that the model produced inside the window misses the synchroniser's two to three clocks of delay. A spike that rises just before the window closes is counted by the reference and not by the sequencer, which happens at a fifth to a third of window ends, so a bench with no tolerance would pass or fail with the analog phase.
     - serious
     - The reference becomes cycle-accurate. It samples the spike on the same clock edges, applies the synchroniser's delay and counts sampled rising edges in cycles 0 to 255, and directed spike trains put edges one cycle either side of each window boundary. The tolerance stays zero.
     - ``logic``, the self-checking bench around the model, whose reference samples the spike on the sequencer's clock edges and counts over its own window, with directed trains one cycle either side of each boundary. The planted logic fault (a window one cycle short) fails it.
   * - T2
     - Input pin at 4 uA, ss_cold and the 1.52 V ripple trough. The pfet_01v8 input mirror left iin near 0.25 V, where a one-transistor sink is at the edge of triode and its current follows the rail. No bench reached the case.
     - moderate
     - The input mirror is pfet_01v8_lvt, which lifts the pin to 0.71 V there with no added width.
     - The project's row ``input_pin_headroom`` (0.4 V or more) on the figure ``input_pin_v`` that ``reset_hold`` prints at every corner with 4 uA in and the rail 100 mV low. The planted fault that puts the mirror back in regular VT fails that row.
   * - T3
     - Model below 1 uA. The degenerated pair is nearly piecewise linear, so near V_thr it sinks more than a tanh with the same Gm, and a tanh model fires below the real rheobase and runs 10 to 17% fast at 0.6 uA.
     - moderate
     - The model takes the drawn OTA's current against vmem - E_leak from a DC sweep at the same corner, C from the whole vmem node and the comparator's delay at the neuron's own slope, and it is compared with the transistors below 1 uA too.
     - ``model``, which takes the leak from a DC sweep of the whole vmem node on the extracted core and prints the error at 0.6 uA and both rheobases beside the three rows.
   * - T4
     - Resting offset on the drawn core. If the extraction wrote a multi-finger device as one device with a multiplier, its fingers would share one mismatch draw, and 3 sigma would grow by about the square root of two while the schematic passes.
     - moderate
     - ``rest`` runs on the extracted blocks. Magic's extraction of the drawn pair and load writes every finger as a device of its own with its own junctions, so each finger takes its own draw.
     - ``rest`` with 30 samples on the extracted core (-4.61 to 6.71 mV at tt), and ``make mc`` with 300 (-4.34 to 6.88 mV).
   * - T5
     - Ripple tones. Only 10 kHz, 100 kHz, 1 MHz and 10 MHz were tested, so a peak between tones, near the loop's bandwidth or the load mirror's pole, would pass unseen.
     - moderate
     - Ten tones at 1, 2 and 5 a decade from 10 kHz to 10 MHz.
     - ``ripple`` at three corners, which prints rejection_db ten times.
