# allquietneuron

allquietneuron is a leaky integrate-and-fire neuron for mixed-signal neuromorphic chips on SKY130. Its membrane time constant is 1 us, about a thousand times faster than biology, and it holds that while the spike-routing logic next to it shakes the 1.8 V rail. A 2 pF MIM membrane is charged by the input current and leaked back to E_leak by a degenerated OTA of 2 uS. When the membrane crosses V_thr a comparator fires a one-shot, which holds the membrane at V_reset for the refractory period and drives the spike output for exactly that long. A spike-count test mode lets the production tester check the whole neuron with one digital read.

The membrane is ground-referenced. The MIM's other plate, E_leak, V_thr, V_reset and the one-shot's trip point are all taken against ground, and every current that enters the membrane comes from a source whose gate moves with VDD. Supply ripple therefore reaches the membrane only through junction and overlap capacitance (37 fF against 2 pF in the `ripple` bench at tt, with the core extracted), and below the leak loop's unity-gain frequency, about 160 kHz, the loop rejects what is left.

```
            iin (sink)                        test_en (from test_sequencer)
                 |                                |
           +-----v--------------------------------v----+
 e_leak -->| leak_ota --> membrane: 2 pF MIM, PMOS     |
           |  Gm 2 uS     input mirror, 2 uA test src  |--- vmem ---+
           +---------------------^---------------------+            |
                                 | reset gate                +------v---------------+
 v_reset ----------------> refractory_oneshot <----- fire -- | threshold_comparator |<-- v_thr
                                 |                           +----------------------+
                                 +--> spike --> test_sequencer --> count[7:0], done
 iref 0.5 uA --> bias_mirror --> ileak 0.5 uA, icomp 1 uA, irefr 0.5 uA, itest 2 uA
```

## Results

The core (leak_ota, threshold_comparator and refractory_oneshot) is drawn, and every bench of the neuron simulates the three blocks' extracted netlists. The bias mirror and the membrane are still schematics (xschem leaf cells with junction areas and estimated wire loads), joined to the core by `netlist/lif_neuron.spice`. `signoff` labels a figure "on the schematic" whenever any block in the run is a schematic, so its tables say that for every row below. All figures come from `signoff run signoff/neuron.toml` in `.ci/run` on a fresh clone of commit 217b6fa with an empty HOME, where all four configurations ended in SIGNOFF PASS. The model's figures compare the model with the transistor neuron on the same extracted core. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Firing rate at 2 uA | `neuron` | 0.3125 to 1.5625 MHz | 1.005 | 0.856 | 1.198 |
| Leak time constant, rising and falling | `leak` | 0.6 to 1.6 us | 0.950, 0.960 | 1.174, 1.184 | 0.780, 0.787 |
| Leak time constant with the resistors' tempco put back | `leak_tempco` | 0.6 to 1.6 us (own row) | 0.947, 0.957 | 1.231, 1.241 | 0.710, 0.717 |
| Ripple rejection, worst of ten tones from 10 kHz to 10 MHz | `ripple` | 26 dB or more | 30.9 | 31.0 | 31.0 |
| vmem to VDD capacitance, extracted core | `ripple` | 80 fF budget | 37.2 fF | 39.6 fF | 34.8 fF |
| Resting offset, mean and 3 sigma of 30 samples | `rest` | 15 mV (8 mV stretch) | -4.61 to 6.71 | | |
| Refractory period | `neuron` | 0.3 to 0.8 us | 0.526 | 0.643 | 0.420 |
| Test-mode count | `testmode` | 8 to 40 | 26 | 22 | 31 |
| Supply current, rest and firing | `neuron` | 30 uA at tt | 7.8, 8.6 | 8.0, 8.4 | 7.9, 10.2 |
| Leak loop phase margin | `loop` | 60 deg or more | 84.0 | 85.3 | 82.6 |
| Rate shift under 1 MHz ripple, 1 uA (stretch) | `ripple_rate` | within 1 % | 0.001 | 0.030 | -0.006 |
| Reset hold at the ripple trough, 4 uA | `reset_hold` | 20 mV (own row) | 0.8 | 18.2 | 0.5 |
| Input pin at the ripple trough, 4 uA | `reset_hold` | 0.4 V or more (own row) | 1.00 | 0.71 | 1.33 |
| Rest level before the input starts | `neuron` | 50 mV (own row) | 1.2 | -1.8 | 5.3 |
| Model against transistors at 1, 2 and 4 uA | `model` | within 10 % | -1.11, -1.07, -2.63 | | |
| Model against transistors at 0.6 uA | `model` | printed only | -4.71 | | |
| Rheobase, transistors and model | `model` | printed only | 0.497, 0.499 uA | | |
| Refractory period the model takes from its block bench | `model` | 0.3 to 0.8 us (own row) | 0.553 | | |
| Logic bench failures | `logic` | 0 | 0 | | |
| Unknown outputs after reset | `reset` | 0 | 0 | | |
| Route violations, setup slack (slow), hold slack (fast), 5% derate | `flow` | 0, 0 ns or more | 0, 95.9 ns, 0.164 ns | | |

The supply currents at ss_cold and ff_hot were read from the same run's `neuron` logs, because the row binds at tt only. The model, logic and flow rows bind at tt or have no corner. The model's agreement at the other corners is in the datasheet.

The resting offset draws its mismatch on the extracted pair, resistors and load mirror of the leak OTA. Magic's extraction writes every finger as a device of its own with its own junctions and no multiplier (36 devices for the OTA), so each finger takes its own draw, as on silicon. `make mc` (`signoff sim signoff/neuron.toml rest --corner tt --samples 300`), run once on commit 01fd32b, gave -4.34 to 6.88 mV (mean 1.27 mV, sigma 1.87 mV) on the same extracted core, which meets the 8 mV stretch row as well. The attempts that led there are kept in the note Resting offset against the stretch row, in `doc/`.

`signoff/pending` is empty: every row of the specification is met, the stretch rows too. Four planted faults are caught in CI: the input mirror in regular VT (input_pin_headroom), the one-shot's bias at four units (model_refractory, a figure the model prints), the sequencer's window one cycle short (logic_bench) and the comparator's mirror via left out (LVS). `make bist` on the same fresh clone gave 26, 22 and 31 at tt, ss_cold and ff_hot, all PASS, and `make datasheet` there wrote `doc/datasheet.md` with its plots.

## Model and logic

The model (`model/lif_model.sv`) is real-number SystemVerilog. The membrane integrates C dV/dt = I_in + I_test + I_leak(V - E_leak) in steps of 0.25 ns, where I_leak is the current into vmem from every block, read from a DC sweep of the whole vmem node with the core extracted. Because the sweep is the drawn OTA's own transfer, the degenerated pair's nearly piecewise-linear saturation is carried as it is, and the model does not fire below the transistors' rheobase, as a tanh with the small-signal Gm would. C is the whole node, Gm times the neuron's own leak tau. Once V has stayed at or above the comparator's trip point for its delay, taken with vmem ramped at the neuron's own slope at 1 uA, spike rises and V is held at the one-shot's reset level for the refractory period.

The model bench (`model/model_bench.py`, the `model` bench of `signoff/neuron.toml`) runs those block benches at the corner it is given through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes the model's parameters, then runs the model and the transistor neuron at 1, 2 and 4 uA and at 0.6 uA, and both on a slow input ramp for their rheobases. It prints rate_error_pct three times, the error at 0.6 uA and both rheobases.

The model runs in Icarus Verilog 13 (`iverilog -g2012`), which carries `real` through module ports and reads the parameter file with `$fgets` and `$sscanf`. Verilator was not used for the model because it needs a C++ build for each run and gives nothing here that Icarus does not. Icarus 13 cannot pass a parameter into a child's `parameter string`, so the file name is an untyped parameter.

The logic bench (`tb/logic_bench.sv`) drives the model's spike into test_sequencer and checks every count against a cycle-accurate reference that samples the spike on the same clock edges and counts sampled rising edges over the sequencer's own window, with no tolerance. The reset test (`tb/reset_bench.sv`) starts the sequencer from unknown state and counts unknown output bits after reset. `flow/flow.py` runs the kit's stock OpenROAD flow on sky130hd at 10 MHz with its slow and fast corners, then times the routed block one corner at a time with a 5% derate in OpenROAD.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which simulates the benches over the corners and mismatch and holds each figure to the specification's limits (`signoff help`). Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN, which is not a sign-off.

## Building and testing

The test command is `make check`. It runs the Python tests, netlists the leaf cells, builds the sequencer's d_cosim library and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. CI calls it through `.ci/run`, which first installs what the checks use.

| Target | What it does |
|---|---|
| `make` | netlists `cells/*.sch` into `build/netlist/`, draws the core into `build/layout/` and builds `build/cosim/test_sequencer_cosim.so` |
| `make ekv CORNER=tt\|ss\|ff` | extracts n, mu*Cox and VT0 of nfet_01v8_lvt and pfet_01v8 at the drawn lengths and prints the leak OTA's sizing bounds |
| `make neuron` | runs the whole neuron at typical |
| `make corners`, `make mc` | every bench at the three corners, and 300 mismatch samples of the resting offset |
| `make core` | draws the three core blocks into `build/layout/`, runs their own configurations and renders `doc/layout_*.png` with `layout/render.py` |
| `make model` | the model bench at tt on the extracted core, and a fresh copy of its parameters in `model/parameters_tt.txt` for the logic bench |
| `make bist` | the production test (test mode with the sequencer) at the three corners, each count with its verdict against 8 to 40 |
| `make flow` | the sequencer through the stock OpenROAD flow, and `doc/flow_test_sequencer.png` |
| `make datasheet` | runs every configuration and the model bench at each corner, then writes `doc/datasheet.md` and its plots with `doc/datasheet.py` |
| `make test` | the Python tests |
| `make symbols` | rewrites the cell symbols from the schematics with xschem's own `make_sym.awk` |

The tools are the ones installed on the design machine: ngspice 45, xschem, Magic, Icarus Verilog 13, OpenROAD with its flow in `FLOW_HOME`, KLayout's Python module (in `$PYTHON_EXE`, for the pictures only), Verilator (through `ngspice vlnggen`), Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 PDK under `PDK_ROOT`. The whole of `.ci/run` took 3 min 40 s on the run named under Results, and it prints its time at the end.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and symbols: bias_mirror, leak_ota, membrane, threshold_comparator, refractory_oneshot |
| `netlist/` | `lif_neuron.spice`, the hand-written top |
| `rtl/` | the test sequencer and its d_cosim wrapper |
| `model/` | the real-number model, its rate bench and the model bench that takes its parameters from the extracted core |
| `tb/` | the sequencer's self-checking logic bench around the model, and its reset test |
| `flow/` | the OpenROAD flow script, its configuration, SDC and corner timing |
| `benches/` | the system benches run by `signoff`, and `benches/blocks/` with each leaf's own design bench |
| `ekv/` | EKV parameter extraction and the leak OTA's closed-form bounds |
| `layout/` | Magic Tcl scripts of the drawn core and the KLayout script that renders their pictures |
| `signoff/` | the four configurations that CI runs, the copied limits and the pending list. `signoff/design/` holds design configurations that CI does not run: the leaf cells' own benches (`blocks.toml`) and the crossings (`crossings.toml`) |
| `doc/` | design review table, notes on design failures and attempts, the crossings table and layout pictures |
| `tests/` | pytest tests, their cases and the planted faults |

## Using the neuron

iin is the input mirror's diode, a pfet_01v8_lvt. With nothing but 1 GOhm on it, it idles about a PMOS threshold below VDD and moves with VDD, so whatever drives it must be a transistor sink or have 1 GOhm or more of output resistance, because any lower resistance draws current at rest and passes ripple into the membrane. Even 1 GOhm draws about 1 nA, which puts 0.85 mV of the resting offset at tt (the `rest` deck with mismatch off, run once by hand with iin at 1 GOhm and left open, on the schematics before the core was drawn; see the note Resting offset against the stretch row). At 4 uA with the rail 100 mV below the corner's, the pin sits at 1.00 V at tt, 0.71 V at ss_cold and 1.33 V at ff_hot (`reset_hold`, in the run named under Results), so a one-transistor sink keeps its headroom.

## Layout

The core is drawn as three Magic Tcl scripts in `layout/`, one a block, which place the kit's own devices with `magic::gencell` and draw their wires. `make core` runs them into `build/layout/` and checks each block in its own configuration (DRC, LVS, extraction and one row on the block alone, loaded by its next stage). GDS and extracted netlists stay in `build/`.

| Block | Layout | Area | Row on the block alone (tt, ss_cold, ff_hot) |
|---|---|---|---|
| leak_ota | pair ABBA over BAAB with end dummies, resistors interdigitated with end dummies, load mirror of 16 fingers with shared drains, out on metal2 | 1778 um2 | tau 0.95, 1.17, 0.78 us (`tau`) |
| threshold_comparator | pair ABBA in one row with dummies, load ABBA, inp on metal1 only | 269 um2 | delay 15.2, 15.5, 14.3 ns (`delay`) |
| refractory_oneshot | MIM timer, mirror and logic, hold gate in two fingers with vmem on the shared drain, vmem on metal2 | 815 um2 | refractory 0.54, 0.65, 0.43 us (`oneshot`) |

Areas and block figures come from the same CI run as the Results. Every block has its substrate and well ties in guard rings and its ports labelled on metal in the top cell. vmem runs on one metal layer with no VDD line beside or over it, and the extracted capacitance from vmem to VDD and n-well, which the `ripple` bench prints as c_par_ff, is 37.2 fF at tt and 39.6 fF at ss_cold against the 80 fF budget. A planted layout fault, the comparator's mirror via left out, must fail LVS in the comparator's configuration.

![leak_ota](doc/layout_leak_ota.png)
![threshold_comparator](doc/layout_threshold_comparator.png)
![refractory_oneshot](doc/layout_refractory_oneshot.png)
