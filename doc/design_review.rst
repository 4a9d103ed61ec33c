Design review
=============

The plan of allquietneuron was reviewed before design by working concrete cases through it at the worst corners. Each fault found is kept here with its fix and the bench or run of this project that now covers it. Cases S1 and S2 came from a second reading of the plan and the specification, without simulation. Cases T1 to T5 came from a review of the first cut, which fired at every corner on its schematics. Cases U1 to U12 came from a reading of the signed-off design, with cases simulated on its extracted core, and from a review of the plan for the drawn bias mirror and membrane and the leak trim. Cases V1 to V7 came from a review of the drawn tile with its own extraction simulated, and V8 to V11 from a review of the plan for the synaptic input.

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
   * - U1
     - Test current switched on. The test source's diode collapsed while test_en was low, so the copy started with its gate at 0 V and dumped its charge into vmem at turn-on: 89.7 mV at tt, 44.9 mV at ss_cold and 171.1 mV at ff_hot on the old membrane (note Test current kick).
     - serious
     - The test diode and its copy conduct all the time, so the copy's gate never moves. test_en only steers the copy's drain into vmem or into a dump node that an NMOS diode holds near vmem's level, through two equal minimum PMOS switches. The idle test path draws about 4 uA from VDD (4.17 uA at tt in the membrane's own run).
     - The project's row ``test_kick`` (10 mV) on the ``kick`` bench of ``signoff/membrane.toml`` at every corner, both edges: -0.06 and 0.10 mV at tt, -0.04 and 0.10 mV at ss_cold, -0.16 and 0.12 mV at ff_hot in the CI run on commit 2f08925.
   * - U2
     - Membrane drawn. One 31.47 um cap_mim_m3_1 exceeds the kit generator's 30 um, which draws 1.82 pF.
     - moderate
     - Four repeated 15.64 um units in a 2 x 2 array, top plate on vmem, bottom plate on vss.
     - The membrane's configuration, whose LVS holds the four units to the schematic, and its ``test`` row (1.93 to 2.10 uA), in the CI run on commit 2f08925.
   * - U3
     - Leak OTA load mirror. The outer fingers had no dummies and sat 1 um from the well edge, so well proximity and diffusion length shifted one side only.
     - moderate
     - One dummy finger at each end tied to vdd, and the n-well edge 2.5 um from the outer gates.
     - leak_ota's configuration, and ``rest`` with 30 samples: -4.99 to 7.41 mV at 3 sigma on the extracted leaves in the CI run on commit e1868c1, and -5.63 to 8.49 mV on the extracted tile in the CI run on commit 2f08925, where the same seeds draw other devices and the 8 mV stretch row is missed.
   * - U4
     - Mirrors of unequal fingers. The one-shot's 4 um diode finger against a 2 um copy, and the comparator's 8 um tail against its 2 um diode, set their ratios across a model bin edge.
     - moderate
     - The one-shot's diode is two 2/2 fingers beside its 2/2 copy, and its timing capacitor went from 10.25 to 9.63 um a side to bring the period back from 0.612 to 0.555 us at tt (``oneshot``, extracted). The comparator's tail is four 2/2 fingers in one diffusion with its 2/2 diode.
     - ``oneshot`` and ``delay`` in the blocks' own configurations, and the neuron's refractory rows at three corners, in the CI run on commit 2f08925.
   * - U5
     - Comparator pair and load. The inp fingers owned the unshared end diffusions and the dummies sat in diffusions of their own.
     - moderate
     - A dummy finger at each end of the pair's and of the load's own diffusion, off, with its outer diffusion on the supply and a schematic device of its own (note Comparator dummies in the pair's diffusion).
     - The comparator's configuration (DRC, LVS, ``delay`` and the planted via fault), in the CI run on commit 2f08925.
   * - U6
     - vmem route. The leak OTA's inn pin sat between the pair rows and its out pin inside the ring, and the blocks were joined by ideal nets.
     - moderate
     - Every drawn block brings vmem to its own edge on metal2, and the tile ``lif_neuron`` joins them with one metal2 trunk up the membrane's free strip beside its MIM array, with no vdd line beside, over or under it, and stubs to the leak OTA's out and inn and the comparator's inp. The neuron's configuration lists the tile, so every deck that places lif_neuron simulates its extraction.
     - ``signoff/lif_neuron.toml`` (DRC, LVS, LEF and ``ripple`` on the extracted tile at three corners: 31.3, 31.1 and 30.8 dB on the worst sine, 28.7, 28.8 and 28.4 dB on the square) and the neuron's benches on the tile, in the CI run on commit 2f08925.
   * - U7
     - Supply steps. A 100 mV peak square with 2 ns edges couples straight through C_par before the loop acts.
     - moderate
     - ``ripple`` adds the square at 30 kHz as an eleventh rejection_db under the locked row.
     - ``ripple`` at three corners on the extracted tile: 28.67, 28.76 and 28.37 dB on the square at tt, ss_cold and ff_hot, with c_par_ff of 41.2, 43.5 and 39.0 fF, in the CI run on commit 2f08925.
   * - U8
     - A flat 40 fF budget. The leak OTA's load takes most of it, and shrinking the load would cost the offset's stretch row.
     - serious
     - C_par is budgeted as C_node/42 at each corner and held by the square wave under the locked row. The load keeps its size.
     - ``ripple`` with its square wave at three corners on the tile, as U7, in the CI run on commit 2f08925. The margin on the square is 2.37 dB at ff_hot on the tile, under the 3 dB at which the plan moves the load behind a cascode. The cascode has not been drawn.
   * - U9
     - Trim span. With 1/gm near 160 kOhm against 284 kOhm of R, a top code of R x 1.60 left the trimmed tau on the 0.95 us floor at ff_hot.
     - moderate
     - Binary-weighted segments span R x 0.69 to x 1.75 of the untrimmed value in 32 codes, code 22 untrimmed, and ``make ekv`` prints the factor each corner needs (1.068, 0.760 and 1.537 at tt, ss and ff).
     - The project's row ``leak_trim`` on the ``trim`` bench at three corners with the coefficient put back: code 22, 31 and 6 at tt, ss_cold and ff_hot, tau 0.987 to 1.003 us in the CI run on commit 2f08925. ss_cold needs the top code. ``make trim`` covers 30 mismatch draws at tt (its record, ``doc/trim_spread.txt``, names its run). The span later moved to R x 0.526 with code 19 untrimmed (V2).
   * - U10
     - Trim switches on the rail. An on switch's gate at VDD couples the rail into the pair's sources, and 2 um switches took the square below 26 dB.
     - moderate
     - nfet_01v8 switches of 0.5/0.15 (0.75 fF of gate when on), and every bench drives leak_trim from the rippling rail through kit buffers.
     - ``ripple`` with its square wave, whose trim bits come from sky130_fd_sc_hd__buf_1 cells on the neuron's own rail, in the CI run on commit 2f08925.
   * - U11
     - Model at another code. A model taken at the chosen code against transistors at the untrimmed code moves the rate by 6 to 32%.
     - moderate
     - The agreement rows stay at the untrimmed code, and the trimmed model is compared once more at the chosen code.
     - ``model`` in the CI run on commit 2f08925: model_agreement at code 22 and the project's row model_agreement_trimmed at the code the trim search picks (22 at tt, so the two agree there). ``make datasheet`` runs the model bench at all three corners, where ss_cold and ff_hot pick codes 31 and 6.
   * - U12
     - Tile ports. A tile drawn with nine pins could not carry the trim's switch gates.
     - moderate
     - leak_trim[4:0] is in leak_ota and lif_neuron, so the tile is drawn once with fourteen pins.
     - The tile's LVS and LEF with its fourteen pins in ``signoff/lif_neuron.toml``, leak_ota's LVS with its five trim pins, and every bench of the neuron, which drives the five bits, in the CI run on commit 2f08925.
   * - V1
     - Square ripple at ff_hot on the tile: 28.4 dB, 2.4 dB over the locked 26 dB. vmem had 4.95 fF to vdd, 5.37 fF to the leak OTA's mirror node and 1.40 fF to iin, most of it wiring inside the leak OTA and the membrane.
     - moderate
     - The shapes were found in each block's extraction and moved (note Layout, section vmem beside the rail), and the tile was redrawn around a channel that holds vmem alone. The tile's configuration holds the square at 29 dB or more as a goal. The PMOS cascode was not needed.
     - ``ripple`` at three corners on the extracted tile in the CI run on commit 6be5a61: square 29.53, 29.60 and 29.19 dB and worst sine 32.02, 31.85 and 31.58 dB at tt, ss_cold and ff_hot, with c_par_ff of 35.2, 37.4 and 33.0 fF. On the tile's extraction vmem has 2.32 fF to vdd, 2.05 fF to the mirror node and 1.26 fF to iin.
   * - V2
     - Trim at ss_cold. The search needed its top code on nominal devices, and ``make trim`` recorded tt alone.
     - moderate
     - ``make trim`` takes ``TRIM_CORNER`` and records 30 draws at each of tt, ss_cold and ff_hot. At ss_cold one draw stayed at 1.054 us on the top code, so the top code went to R x 0.526 and code 19 is now the untrimmed code (note Leak trim: no range left at ss_cold), and every row was run again at code 19 in CI.
     - ``make trim`` on commit b4c547f (tt) and ea74d32 (ss_cold and ff_hot), recorded in ``doc/trim_spread.txt``: every trimmed draw within 0.95 to 1.05 us rising and falling at each corner, 3 sigma after the trim 0.025, 0.038 and 0.015 us at tt, ss_cold and ff_hot.
   * - V3
     - ``rest`` with 300 draws: one draw started from a false operating point of the res_xhigh_po model and printed -407 mV.
     - moderate
     - Every bench that starts from an operating point with the leak OTA on vmem sets vmem's nodeset to E_leak and stops, naming its sample, when vmem is more than 50 mV from E_leak before its stimulus (note Resting offset: one draw from a false operating point).
     - ``make mc`` on commit 6f057c3, recorded in ``doc/rest_mc.txt``: every one of the 300 draws at rest (rest check 0.8966 to 0.9071 V), offset -4.82 to 7.26 mV at 3 sigma. The benches' checks run in every CI run.
   * - V4
     - Bias mirror matching. The fingers that set ileak were inner fingers of separate devices with opposite current directions, and only the itest units were common-centroid.
     - minor
     - Every mirror finger is a single finger with its source on the same side. The four itest units are common-centroid about the reference unit, the two icomp units about the diode and ileak pair; the rest are interdigitated (note Layout).
     - The bias mirror's configuration (DRC, LVS and ``bias``: ileak 0.501, 0.500 and 0.504 uA at tt, ss_cold and ff_hot) in the CI run on commit 6be5a61, and ``make mc`` as V3.
   * - V5
     - Membrane input mirror. The diode's fingers owned both end diffusions and the dummies sat in diffusions of their own.
     - minor
     - The mirror is one diffusion of dummy, diode, copy, copy, diode, dummy; the dummies now share a diode's drain and are devices of the schematic, off with their gate on vdd (note Membrane redrawn under its MIM array).
     - The membrane's configuration (LVS with the dummies, ``test`` and ``kick``) and the neuron's ``input_pin_headroom`` row in the CI run on commit 6be5a61.
   * - V6
     - Tile area: 15,766 um2 against the 7,500 um2 goal, with 37% of the tile empty.
     - moderate
     - The leak OTA (1,957 um2), the bias mirror (773 um2) and the membrane (1,253 um2, every transistor under its MIM array) were redrawn, and the tile placed in two columns either side of the vmem channel.
     - The tile's area goal in the CI run on commit 6be5a61: 7,261 um2.
   * - V7
     - Power-up with no input: while VDD ramps from 0 V in 2 us, spike follows the rail for about 0.3 us, peaking at 0.94 V.
     - minor
     - The datasheet gives the figures with iref at 0.5 uA before the ramp, and states that logic must take spike as valid only once it has been low with the rail up, which the sequencer's reset does not ensure.
     - The ``power_up`` bench of the neuron's configuration, run by ``make datasheet`` (run "power up" in the datasheet): spike from 0.59 to 1.03 us after the ramp starts, peaking at 0.94 V.
   * - V8
     - Synaptic input idle at ff, 85 C and 1.62 V: a bank held at e_exc leaks into vmem through a low-VT gate.
     - serious
     - Not built yet. The synaptic input is the next release's block; its plan carries the fix, and its locked limits stand in ``signoff/pending`` as not built.
     - None yet, because the block does not exist.
   * - V9
     - Rate under periodic events: the spikes lock to the event grid, and the model takes w from a bench loaded by a bare 2 pF.
     - serious
     - Not built yet. The synaptic input is the next release's block; its plan carries the fix, and its locked limits stand in ``signoff/pending`` as not built.
     - None yet, because the block does not exist.
   * - V10
     - Event timing: no low time for the precharge at 20 MHz, no budget for precharge settling.
     - serious
     - Not built yet. The synaptic input is the next release's block; its plan carries the fix, and its locked limits stand in ``signoff/pending`` as not built.
     - None yet, because the block does not exist.
   * - V11
     - Linearity of inhibitory events at vmem 0.8 V, where the driving force is zero.
     - moderate
     - Not built yet. The synaptic input is the next release's block; its plan carries the fix, and its locked limits stand in ``signoff/pending`` as not built.
     - None yet, because the block does not exist.
