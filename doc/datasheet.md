# allquietneuron datasheet

allquietneuron is a leaky integrate-and-fire neuron on SKY130 with a 1 us membrane time constant. Input current charges a 2 pF MIM membrane, a degenerated OTA of 2 uS leaks it back to E_leak, and when the membrane crosses V_thr a one-shot holds it at V_reset for the refractory period and drives spike for exactly that long. A test mode switches on an internal 2 uA current so that the production tester can count spikes over a fixed window.

This file is written by `make datasheet` (`doc/datasheet.py`). Every figure comes from sign-off runs on commit 217b6fa: `signoff run signoff/neuron.toml` (run "neuron"), `signoff run signoff/CELL.toml` for the three drawn blocks (runs named after the block), and the model bench at each corner through `signoff sim signoff/neuron.toml model --corner CORNER` (run "model"). The core blocks (leak_ota, threshold_comparator, refractory_oneshot) are simulated from their extracted layouts. The bias mirror and the membrane are still schematics with estimated wire loads.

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

## Operating conditions

| Corner | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

## Electrical characteristics

Min and max are taken over the three corners. Typ is the tt value, or the values at tt where a bench prints more than one. For a row judged on mismatch samples, min and max are the mean minus and plus 3 sigma at tt. The status is the one that the run printed. signoff calls the neuron's figures "on the schematic" because the bias mirror and the membrane are schematics.

| Parameter | Limit | Min | Typ | Max | Unit | From | Run | Status |
|---|---|---|---|---|---|---|---|---|
| firing rate of the whole neuron at 2 uA input, every block as transistors | min 0.3125, max 1.5625 | 1.00 | 1.00 | 1.00 | MHz | extracted core, schematic bias and membrane | neuron | met on the schematic |
| firing rate of the whole neuron at 2 uA input, every block as transistors, every corner | min 0.3125, max 1.5625 | 0.856 | 1.00 | 1.20 | MHz | extracted core, schematic bias and membrane | neuron | met on the schematic |
| decay of a 50 mV step about E_leak at 0.5 uA leak bias, rising and falling, extracted transistors | min 0.6, max 1.6 | 0.780 | 0.960, 0.950 | 1.18 | us | extracted core, schematic bias and membrane | neuron | met on the schematic |
| resting potential against 100 mV peak supply ripple from 10 kHz to 10 MHz, extracted transistors | min 26 | 30.9 | 38.9, 38.7, 37.1, 34.3, 31.6, 30.9, 33.2, 34.8, 35.1, 35.1 | 41.0 | dB | extracted core, schematic bias and membrane | neuron | met on the schematic |
| V_rest minus E_leak, untrimmed, schematic mismatch | min -15, max 15 | -4.61 |  | 6.71 | mV | extracted core, schematic bias and membrane | neuron | met on the schematic |
| time the membrane is held at V_reset after each spike, extracted transistors | min 0.3, max 0.8 | 0.420 | 0.526 | 0.643 | us | extracted core, schematic bias and membrane | neuron | met on the schematic |
| spikes counted over 256 cycles of 10 MHz with the 2 uA test current, transistors with the sequencer | min 8, max 40 | 22.0 | 26.0 | 31.0 |  | extracted core, schematic bias and membrane | neuron | met on the schematic |
| mean VDD current at rest and while firing, excluding input and test currents | max 30 | 7.83 | 7.83, 8.57 | 8.57 | uA | extracted core, schematic bias and membrane | neuron | met on the schematic |
| model firing rate against extracted transistors at 1, 2 and 4 uA input | min -10, max 10 | -2.63 | -1.11, -1.07, -2.63 | -1.07 | % | model against the extracted core | neuron | met on the schematic |
| leak OTA in its follower loop with the membrane as load | min 60 | 82.6 | 84.0 | 85.3 | deg | extracted core, schematic bias and membrane | neuron | met on the schematic |
| self-checking bench of the sequencer around the real-number model | max 0 | 0 | 0 | 0 |  | RTL | neuron | met |
| outputs left unknown after reset in Icarus | max 0 | 0 | 0 | 0 |  | RTL | neuron | met |
| violations left after routing in the kit's stock OpenROAD flow | max 0 | 0 | 0 | 0 |  | routed netlist | neuron | met |
| worst setup slack at the slow corner with a 5% derate | min 0 | 95.9 | 95.9 | 95.9 | ns | routed netlist | neuron | met |
| worst hold slack at the fast corner with a 5% derate | min 0 | 0.164 | 0.164 | 0.164 | ns | routed netlist | neuron | met |
| firing-rate shift under 100 mV ripple at 1 MHz, 1 uA input, extracted transistors | min -1, max 1 | -0.0062 | 0.0011 | 0.0298 | % | extracted core, schematic bias and membrane | neuron | met on the schematic (stretch) |
| V_rest minus E_leak, untrimmed, schematic mismatch | min -8, max 8 | -4.61 |  | 6.71 | mV | extracted core, schematic bias and membrane | neuron | met on the schematic (stretch) |
| V_rest minus E_leak in the neuron bench before the input starts, nominal devices | min -50, max 50 | -1.76 | 1.21 | 5.31 | mV | extracted core, schematic bias and membrane | neuron | met on the schematic |
| peak of vmem above V_reset while held, 4 uA input, static rail 100 mV below the corner's | max 20 | 0.464 | 0.818 | 18.2 | mV | extracted core, schematic bias and membrane | neuron | met on the schematic |
| iin pin voltage at 4 uA input, static rail 100 mV below the corner's | min 0.4 | 0.706 | 0.998 | 1.33 | V | extracted core, schematic bias and membrane | neuron | met on the schematic |
| refractory period that the model takes from the one-shot's block bench, extracted core | min 0.3, max 0.8 | 0.553 | 0.553 | 0.553 | us | model against the extracted core | neuron | met on the schematic |
| leak bench with res_xhigh_po's tc1 and tc2 applied to the leak OTA's resistors at the corner's temperature | min 0.6, max 1.6 | 0.710 | 0.957, 0.947 | 1.24 | us | extracted core, schematic bias and membrane | neuron | met on the schematic |
| the leak OTA alone as a follower into a 2 pF cap_mim_m3_1 at 0.5 uA bias, decay of a 50 mV step of E_leak, rising and falling, extracted | min 0.6, max 1.6 | 0.770 | 0.949, 0.939 | 1.17 | us | extracted layout | leak_ota | met |
| from a 1 V/us ramp crossing V_thr of 1.2 V to out at half VDD, loaded by the one-shot's fire input, extracted | min 0, max 30 | 14.3 | 15.2 | 15.5 | ns | extracted layout | threshold_comparator | met |
| width of spike after a fire pulse, the one-shot alone holding a 2 pF cap_mim_m3_1 membrane at V_reset, extracted | min 0.3, max 0.8 | 0.434 | 0.537 | 0.655 | us | extracted layout | refractory_oneshot | met |

## Input drive

iin is the diode of the membrane's input mirror (pfet_01v8_lvt) and idles about a PMOS threshold below vdd, following vdd. Whatever drives it must be a transistor sink or have an output resistance of 1 GOhm or more, because a lower resistance draws current at rest and passes supply ripple onto the membrane. Even 1 GOhm draws about 1 nA, which shifts the resting potential by about 0.5 mV against the 2 uS leak (a hand estimate, not a run). At 4 uA with the rail 100 mV below the corner's, the pin sits at 1.00 V at tt, 0.71 V at ss_cold and 1.33 V at ff_hot (run "neuron", bench `reset_hold`), so a one-transistor sink keeps at least 0.4 V of headroom. The rheobase, the smallest input that fires the neuron, is 0.497 uA at tt, 0.495 uA at ss_cold and 0.490 uA at ff_hot on the transistors (run "model", from a slow input ramp).

## Test mode

1. Hold rst_n of the test sequencer low, then release it, with iin left open (1 GOhm or more).
2. Pulse start for one clock of the 10 MHz clock. The sequencer raises test_en and busy, which switches on the 2 uA test current.
3. After 256 clocks, busy falls and done rises. count[7:0] holds the number of spike rising edges seen in the window.
4. Pass when the count is 8 to 40.

The counts on the transistors with the sequencer in ngspice were 26 at tt, 22 at ss_cold and 31 at ff_hot (run "neuron", bench `testmode`). `make bist` runs the same test at the three corners and prints each count with its verdict.

## Plots

Firing rate against input current. The dots are the transistor neuron with the core extracted, the lines the model on the parameters that its bench took from block benches at the same corner (run "model").

![rate](datasheet_rate.png)

Ripple rejection against frequency, 100 mV peak on vdd, at the three corners (run "neuron", bench `ripple`).

![ripple](datasheet_ripple.png)

Step response of the membrane at tt, E_leak stepped from 0.875 to 0.925 V (run "neuron", bench `leak`).

![step](datasheet_step.png)

Layouts of the drawn core (written by `make core`).

![leak_ota](layout_leak_ota.png)
![threshold_comparator](layout_threshold_comparator.png)
![refractory_oneshot](layout_refractory_oneshot.png)
