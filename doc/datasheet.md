# allquietneuron datasheet

allquietneuron is a leaky integrate-and-fire neuron on SKY130 with a 1 us membrane time constant. Input current charges a 2 pF MIM membrane, a degenerated OTA of 2 uS leaks it back to E_leak, and when the membrane crosses V_thr a one-shot holds it at V_reset for the refractory period and drives spike for exactly that long. A test mode switches on an internal 2 uA current so that the production tester can count spikes over a fixed window.

This file is written by `make datasheet` (`doc/datasheet.py`). Every figure comes from sign-off runs on commit 6be5a61: `signoff run signoff/neuron.toml` (run "neuron"), `signoff run signoff/lif_neuron.toml` for the drawn tile (run "lif_neuron"), `signoff run signoff/CELL.toml` for the five drawn blocks (runs named after the block), the model bench at each corner through `signoff sim signoff/neuron.toml model --corner CORNER` (run "model"), and the trim sweep at each corner (run "trim sweep"). The spread of the trim over mismatch comes from the record of `make trim`, which names its own run. Every bench that places the whole neuron simulates the extracted tile, with the wiring between its blocks, and the block benches simulate each block's own extraction.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | ripple of 100 mV peak is rejected by 26 dB or more |
| iref | input current | 0.5 uA into the pin | bias reference for every current in the neuron |
| iin | input current | 0 to 4 uA sunk from the pin | see the input drive below |
| e_leak | input voltage | 0.9 V | resting potential, ground-referenced |
| v_thr | input voltage | 1.2 V | firing threshold, ground-referenced |
| v_reset | input voltage | 0.8 V | reset level, ground-referenced |
| test_en | input, logic | 0 or vdd | high switches on the internal 2 uA test current |
| spike | output, logic | 0 or vdd | high for the refractory period after each firing, 0.3 us or more |
| leak_trim[4:0] | input, logic | 0 or vdd | leak trim code from the trim register, 19 untrimmed (see Leak trim) |

## Operating conditions

| Corner | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

## Electrical characteristics

Min and max are taken over the three corners. Typ is the tt value, or the values at tt where a bench prints more than one. For a row judged on mismatch samples, min and max are the mean minus and plus 3 sigma at tt. The status is the one that the run printed.

| Parameter | Limit | Min | Typ | Max | Unit | From | Run | Status |
|---|---|---|---|---|---|---|---|---|
| firing rate of the whole neuron at 2 uA input, every block as transistors | min 0.3125, max 1.5625 | 0.958 | 0.958 | 0.958 | MHz | extracted tile | neuron | met |
| firing rate of the whole neuron at 2 uA input, every block as transistors, every corner | min 0.3125, max 1.5625 | 0.827 | 0.958 | 1.13 | MHz | extracted tile | neuron | met |
| decay of a 50 mV step about E_leak at 0.5 uA leak bias, rising and falling, extracted transistors | min 0.6, max 1.6 | 0.817 | 1.01, 0.997 | 1.25 | us | extracted tile | neuron | met |
| resting potential against 100 mV peak supply ripple from 10 kHz to 10 MHz, extracted transistors | min 26 | 29.2 | 38.8, 38.4, 36.8, 34.4, 32.2, 32.0, 34.7, 35.4, 35.6, 36.0, 29.5 | 40.0 | dB | extracted tile | neuron | met |
| V_rest minus E_leak, untrimmed, schematic mismatch | min -15, max 15 | -4.20 |  | 6.33 | mV | extracted tile | neuron | met |
| time the membrane is held at V_reset after each spike, extracted transistors | min 0.3, max 0.8 | 0.444 | 0.547 | 0.653 | us | extracted tile | neuron | met |
| spikes counted over 256 cycles of 10 MHz with the 2 uA test current, transistors with the sequencer | min 8, max 40 | 21.0 | 24.0 | 29.0 |  | extracted tile | neuron | met |
| mean VDD current at rest and while firing, excluding input and test currents | max 30 | 11.0 | 11.0, 11.7 | 11.7 | uA | extracted tile | neuron | met |
| model firing rate against extracted transistors at 1, 2 and 4 uA input | min -10, max 10 | -2.43 | -0.481, -0.684, -2.43 | -0.481 | % | model bench, extracted tile and blocks | neuron | met |
| leak OTA in its follower loop with the membrane as load | min 60 | 80.3 | 84.4, 81.6 | 85.6 | deg | extracted blocks | neuron | met |
| self-checking bench of the sequencer around the real-number model | max 0 | 0 | 0 | 0 |  | RTL | neuron | met |
| outputs left unknown after reset in Icarus | max 0 | 0 | 0 | 0 |  | RTL | neuron | met |
| violations left after routing in the kit's stock OpenROAD flow | max 0 | 0 | 0 | 0 |  | routed netlist | neuron | met |
| worst setup slack at the slow corner with a 5% derate | min 0 | 96.1 | 96.1 | 96.1 | ns | routed netlist | neuron | met |
| worst hold slack at the fast corner with a 5% derate | min 0 | 0.164 | 0.164 | 0.164 | ns | routed netlist | neuron | met |
| firing-rate shift under 100 mV ripple at 1 MHz, 1 uA input, extracted transistors | min -1, max 1 | -0.0247 | -0.0247 | 0.0517 | % | extracted tile | neuron | met (stretch) |
| V_rest minus E_leak, untrimmed, schematic mismatch | min -8, max 8 | -4.20 |  | 6.33 | mV | extracted tile | neuron | met (stretch) |
| V_rest minus E_leak in the neuron bench before the input starts, nominal devices | min -50, max 50 | -1.75 | 1.21 | 4.66 | mV | extracted tile | neuron | met |
| peak of vmem above V_reset while held, 4 uA input, static rail 100 mV below the corner's | max 20 | 0.467 | 0.820 | 18.2 | mV | extracted tile | neuron | met |
| iin pin voltage at 4 uA input, static rail 100 mV below the corner's | min 0.4 | 0.706 | 0.998 | 1.33 | V | extracted tile | neuron | met |
| refractory period that the model takes from the one-shot's block bench, extracted core | min 0.3, max 0.8 | 0.573 | 0.573 | 0.573 | us | model bench, extracted tile and blocks | neuron | met |
| model firing rate against extracted transistors at 1, 2 and 4 uA input, both at the trim code that the search picks | min -10, max 10 | -2.43 | -0.481, -0.684, -2.43 | -0.481 | % | model bench, extracted tile and blocks | neuron | met |
| leak bench with res_xhigh_po's tc1 and tc2 applied to the leak OTA's resistors at the corner's temperature | min 0.6, max 1.6 | 0.745 | 1.00, 0.992 | 1.31 | us | extracted blocks | neuron | met |
| leak tau at the trim code nearest 1.0 us, rising and falling, res_xhigh_po's tc1 and tc2 applied at the corner's temperature | min 0.95, max 1.05 | 0.980 | 1.00, 0.992 | 1.01 | us | extracted blocks | neuron | met |
| resting potential against 100 mV peak supply ripple from 10 kHz to 10 MHz, the whole tile extracted | min 26 | 29.2 | 38.8, 38.4, 36.8, 34.4, 32.2, 32.0, 34.7, 35.4, 35.6, 36.0, 29.5 | 40.0 | dB | extracted tile | lif_neuron | met |
| leak bias from the bias mirror alone, iref 0.5 uA through 1 GOhm, every output into its next stage's diode, extracted | min 0.475, max 0.525 | 0.500 | 0.501 | 0.504 | uA | extracted block | bias_mirror | met |
| the leak OTA alone as a follower into a 2 pF cap_mim_m3_1 at 0.5 uA bias, decay of a 50 mV step of E_leak, rising and falling, extracted | min 0.6, max 1.6 | 0.770 | 0.950, 0.939 | 1.18 | us | extracted block | leak_ota | met |
| test current into vmem from the membrane alone, test_en high through a kit buffer, itest sunk by 2 uA, vmem held at 0.8 V and at 1.2 V, extracted | min 1.8, max 2.2 | 1.93 | 2.04, 1.99 | 2.10 | uA | extracted block | membrane | met |
| excess charge on vmem at each edge of test_en (on, then off) over the membrane's own capacitance, vmem held at 0.9 V, itest sunk by an NMOS mirror, test_en through a kit buffer, extracted | min -10, max 10 | -0.563 | -0.338, 0.0748 | 0.0903 | mV | extracted block | membrane | met |
| from a 1 V/us ramp crossing V_thr of 1.2 V to out at half VDD, loaded by the one-shot's fire input, extracted | min 0, max 30 | 16.4 | 18.1 | 19.3 | ns | extracted block | threshold_comparator | met |
| width of spike after a fire pulse, the one-shot alone holding a 2 pF cap_mim_m3_1 membrane at V_reset, extracted | min 0.3, max 0.8 | 0.455 | 0.555 | 0.662 | us | extracted block | refractory_oneshot | met |

## Input drive

iin is the diode of the membrane's input mirror (pfet_01v8_lvt) and idles about a PMOS threshold below vdd, following vdd. Whatever drives it must be a transistor sink or have an output resistance of 1 GOhm or more, because a lower resistance draws current at rest and passes supply ripple onto the membrane. Even 1 GOhm draws about 1 nA, which shifts the resting potential by about 0.5 mV against the 2 uS leak (a hand estimate, not a run). At 4 uA with the rail 100 mV below the corner's, the pin sits at 1.00 V at tt, 0.71 V at ss_cold and 1.33 V at ff_hot (run "neuron", bench `reset_hold`), so a one-transistor sink keeps at least 0.4 V of headroom. The rheobase, the smallest input that fires the neuron, is 0.498 uA at tt, 0.493 uA at ss_cold and 0.494 uA at ff_hot on the transistors (run "model", from a slow input ramp).

## Test mode

1. Hold rst_n of the test sequencer low, then release it, with iin left open (1 GOhm or more).
2. Pulse start for one clock of the 10 MHz clock. The sequencer raises test_en and busy, which switches on the 2 uA test current.
3. After 256 clocks, busy falls and done rises. count[7:0] holds the number of spike rising edges seen in the window.
4. Pass when the count is 8 to 40.

The counts on the transistors with the sequencer in ngspice were 24 at tt, 21 at ss_cold and 29 at ff_hot (run "neuron", bench `testmode`). `make bist` runs the same test at the three corners and prints each count with its verdict.

## Power-up

While vdd ramps from 0 V to 1.8 V in 2 us with no input, and iref is already at 0.5 uA when the ramp starts, spike follows the rail from 0.59 us to 1.03 us after the ramp starts, peaking at 0.94 V with the rail at 0.92 V, because the one-shot's timing capacitor starts empty. From 3.9 us after the ramp starts spike stays below 1 mV and vmem rests at 0.894 V (run "power up", `signoff sim signoff/neuron.toml power_up --corner tt`, on the extracted tile). With iref rising together with vdd, spike can rise to the full rail and still be high after the ramp has ended; the project has no bench of that case, so no figure is given. Logic that takes spike must therefore treat it as valid only once it has been low with the rail up. A test-mode window opened on the first clock after reset can count a spike that was still high when rst_n was released, because the test sequencer's spike synchroniser comes out of reset low and so takes that spike for a rising edge.

## Leak trim

leak_trim[4:0] sets the degeneration of the leak OTA, and with it tau, for each neuron. A higher code takes resistance out and gives a shorter tau. Code 19 gives the untrimmed resistance, and every other figure of this datasheet is taken at that code. The sweep below runs the leak step of the `leak` bench at every code, with the temperature coefficient of the res_xhigh_po resistors put back at the corner's temperature, because the kit's ngspice model drops it (run "trim sweep", `signoff sim signoff/design/trim_sweep.toml sweep --corner CORNER`). Where one tau is given, it is the mean of the rising and falling settling.

| Corner | Code 0 (us) | Code 19 (us) | Code 31 (us) | Code nearest 1.0 us | Its tau, rising and falling (us) |
|---|---|---|---|---|---|
| tt | 1.547 | 0.997 | 0.664 | 19 | 1.003, 0.992 |
| ss_cold | 2.060 | 1.301 | 0.833 | 27 | 0.994, 0.980 |
| ff_hot | 1.098 | 0.749 | 0.542 | 5 | 1.010, 1.001 |

![trim](trim_tau_code.png)

### Finding the code

The code is found for each neuron with the search that the `trim` bench of the neuron runs. tau is read from the membrane's settling after E_leak steps by 50 mV, from 0.875 to 0.925 V and back, each level held 20 us. The time from 20% to 80% of the settling, divided by ln 4, is tau, and the search uses the mean of the rising and falling tau.

1. Measure tau at code 0, at code 31 and at the untrimmed code 19.
2. Draw a straight line through the taus at codes 0 and 31, and take the code where it meets 1.0 us, rounded to the nearest code and kept within 0 to 31.
3. Measure tau at that code and at the codes on either side of it.
4. Of all the codes measured, choose the one whose tau lies nearest 1.0 us. On a tie the lower code is chosen.

At tt, for example, the sweep gives 1.547 us at code 0 and 0.664 us at code 31, so the line meets 1.0 us at code 19.2 and the search measures codes 18, 19, 20. The line serves because each step takes the same resistance out of 1/Gm = 1/gm + n R, so tau is close to linear in the code. Note that vmem is not a pin of the neuron, and the benches read it inside the circuit, so a tester needs its own way to observe the settling.

### Spread over mismatch

`make trim` ran the search on 30 draws at tt (`signoff sim -j 6 signoff/neuron.toml trim --samples 30 --corner tt`, commit b4c547f, 2026-12-25 21:26 UTC, 8.0 min); on 30 draws at ss_cold (`signoff sim -j 7 signoff/neuron.toml trim --samples 30 --corner ss_cold`, commit ea74d32, 2026-12-25 22:23 UTC, 7.4 min); on 30 draws at ff_hot (`signoff sim -j 7 signoff/neuron.toml trim --samples 30 --corner ff_hot`, commit ea74d32, 2026-12-25 22:30 UTC, 7.4 min). Before is tau at the untrimmed code and after is tau at the chosen code.

| Corner | tau | Mean (us) | 3 sigma (us) | Mean minus and plus 3 sigma (us) | Codes chosen |
|---|---|---|---|---|---|
| tt | untrimmed, code 19 | 0.9999 | 0.0487 | 0.9512 to 1.0486 |  |
| tt | trimmed | 1.0009 | 0.0250 | 0.9759 to 1.0259 | 18 on 7, 19 on 17, 20 on 6 |
| ss_cold | untrimmed, code 19 | 1.3041 | 0.0572 | 1.2470 to 1.3613 |  |
| ss_cold | trimmed | 0.9989 | 0.0384 | 0.9605 to 1.0373 | 26 on 10, 27 on 17, 28 on 3 |
| ff_hot | untrimmed, code 19 | 0.7512 | 0.0435 | 0.7077 to 0.7947 |  |
| ff_hot | trimmed | 0.9987 | 0.0146 | 0.9841 to 1.0133 | 4 on 4, 5 on 11, 6 on 12, 7 on 3 |

At tt, every trimmed draw lies within 0.95 to 1.05 us, rising and falling. At ss_cold, every trimmed draw lies within 0.95 to 1.05 us, rising and falling. At ff_hot, every trimmed draw lies within 0.95 to 1.05 us, rising and falling.

### Writing the code

From the note Leak trim register:

The times below are taken against the rising edge of clk at the block's clk pin, on the routed block from `signoff sim signoff/neuron.toml flow` on commit f1013b1 (`flow/corner.tcl` prints them after the slacks). They include the SDC's clock uncertainty (0.2 ns for setup, 0.05 ns for hold) and the 5% derate. Setup is how long before the edge trim_write and trim_data must be stable, and hold how long after it they must stay. A negative hold means the input may move before the edge. Each figure is the worst of the pins named.

| Parameter | slow (ss, 1.60 V, 100 C, max RC) | fast (ff, 1.95 V, -40 C, min RC) |
|---|---|---|
| Setup, trim_write | 1.47 ns | 0.57 ns |
| Setup, trim_data[4:0] | 0.95 ns | 0.37 ns |
| Hold, trim_write | -0.47 ns | -0.12 ns |
| Hold, trim_data[4:0] | -0.11 ns | 0.020 ns |
| leak_trim after the edge | 1.47 to 2.09 ns | 0.51 to 0.67 ns |

The window is therefore 1.47 ns before the edge to 0.02 ns after it, far inside the 50 ns that a tester gets by changing its inputs on the falling edge. In the flow the SDC budgets trim_write and trim_data as coming from a register of the test controller on the same clock tree, arriving 0.2 to 1.0 ns after the clock reaches the block's registers, like start. The same run gave 0 route violations, 96.13 ns of setup slack at slow and 0.163 ns of hold slack at fast for the whole block, and 96.18 ns of recovery and 0.54 ns of removal slack on the release of rst_n. leak_trim has no capturing register and is held to the SDC's output budget all the same.

## Tile

The neuron is drawn as one tile, `lif_neuron`, of 104.08 x 69.77 um (7261 um2, against 5081 um2 for the five blocks' own boxes; run "lif_neuron"). The vdd rail runs along the top edge and the vss rail along the bottom edge, each over the whole width on metal1, so tiles abut in a row at a pitch of 104.08 um and share their rails. Every signal pin lies on the top or bottom edge, so an abutting tile touches rails only. The LEF (`build/layout/lif_neuron.lef`, written by Magic) is CLASS BLOCK with everything that is not a pin under OBS. Positions are from the tile's lower left corner.

| Pin | Edge | Layer | From x (um) | To x (um) |
|---|---|---|---|---|
| vdd | top, whole width | met1 | 0.000 | 104.080 |
| vss | bottom, whole width | met1 | 0.000 | 104.080 |
| iref | bottom | met2 | 51.550 | 51.850 |
| iin | bottom | met2 | 22.190 | 22.450 |
| e_leak | bottom | met3 | 100.230 | 100.530 |
| v_thr | top | met3 | 46.750 | 47.050 |
| v_reset | top | met3 | 43.950 | 44.450 |
| test_en | bottom | met2 | 44.070 | 44.330 |
| spike | top | met3 | 42.945 | 43.445 |
| leak_trim[4] | top | met3 | 86.065 | 86.365 |
| leak_trim[3] | top | met3 | 88.965 | 89.265 |
| leak_trim[2] | top | met3 | 91.865 | 92.165 |
| leak_trim[1] | top | met3 | 94.765 | 95.065 |
| leak_trim[0] | top | met3 | 97.665 | 97.965 |

![lif_neuron](layout_lif_neuron.png)

## Plots

Firing rate against input current. The dots are the transistor neuron with the core extracted, the lines the model on the parameters that its bench took from block benches at the same corner (run "model").

![rate](datasheet_rate.png)

Ripple rejection against frequency, 100 mV peak on vdd, at the three corners, with the 30 kHz square wave of 2 ns edges as a square marker (run "neuron", bench `ripple`, on the extracted tile).

![ripple](datasheet_ripple.png)

Step response of the membrane at tt, E_leak stepped from 0.875 to 0.925 V (run "neuron", bench `leak`).

![step](datasheet_step.png)

Layouts of the five drawn blocks (written by `make core`).

![bias_mirror](layout_bias_mirror.png)
![leak_ota](layout_leak_ota.png)
![membrane](layout_membrane.png)
![threshold_comparator](layout_threshold_comparator.png)
![refractory_oneshot](layout_refractory_oneshot.png)
