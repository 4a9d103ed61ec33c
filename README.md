# allquietneuron

allquietneuron is a leaky integrate-and-fire neuron for mixed-signal neuromorphic chips on SKY130. Its membrane time constant is 1 us, about a thousand times faster than biology, and it holds that while the spike-routing logic next to it shakes the 1.8 V rail. A 2 pF MIM membrane is charged by the input current and leaked back to E_leak by a degenerated OTA of 2 uS. When the membrane crosses V_thr a comparator fires a one-shot, which holds the membrane at V_reset for the refractory period and drives the spike output for exactly that long. A spike-count test mode lets the production tester check the whole neuron with one digital read.

The membrane is ground-referenced. The MIM's other plate, E_leak, V_thr, V_reset and the one-shot's trip point are all taken against ground, and every current that enters the membrane comes from a source whose gate moves with VDD. Supply ripple therefore reaches the membrane only through junction and overlap capacitance (41 fF against 2 pF in the `ripple` bench at tt, on the extracted tile), and below the leak loop's unity-gain frequency, about 150 kHz, the loop rejects what is left. A 5-bit code, leak_trim[4:0], trims the leak OTA's degeneration per neuron, so that tau can be brought to 1.0 us at every corner.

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
 leak_trim[4:0] --> leak_ota degeneration, code 22 untrimmed
```

## Results

The neuron is drawn as one tile, and every figure below comes from `.ci/run` on a fresh clone of commit 2f08925 with an empty HOME, where six configurations ended in SIGNOFF PASS and the tile's own ended in SIGNOFF OPEN on its area goal alone, in 16 min 20 s. Every bench runs at the untrimmed code 22, which `benches/references.spice` sets for all of them, except where a row names the trim. The last column says what each figure was simulated on: the extracted tile (the flat extraction of `lif_neuron` with the wiring between its blocks), the extracted leaves (each block's own extraction, joined by the ideal nets of `netlist/lif_neuron.spice`), the model, the RTL or the routed logic. The kit's sky130_fd_sc_hd__buf_1, which carries spike, test_en and the trim bits in the benches, is extracted from the kit's own layout throughout, and `signoff` labels every figure of the neuron `configured` (every cell in the run extracted). Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Simulated on |
|---|---|---|---|---|---|---|
| Firing rate at 2 uA | `neuron` | 0.3125 to 1.5625 MHz | 0.967 | 0.835 | 1.141 | extracted tile |
| Leak time constant, rising and falling | `leak` | 0.6 to 1.6 us | 1.007, 0.996 | 1.249, 1.237 | 0.826, 0.817 | extracted tile |
| Leak time constant with the resistors' tempco put back | `leak_tempco` | 0.6 to 1.6 us (own row) | 1.000, 0.989 | 1.303, 1.291 | 0.751, 0.744 | extracted leaves |
| Trimmed tau with the tempco put back, and its code | `trim` | 0.95 to 1.05 us (own row) | 1.000, 0.989 (22) | 1.001, 0.987 (31) | 1.003, 0.994 (6) | extracted leaves |
| Ripple rejection, worst of ten sine tones from 10 kHz to 10 MHz | `ripple` | 26 dB or more | 31.3 | 31.1 | 30.8 | extracted tile |
| Ripple rejection, 30 kHz square with 2 ns edges | `ripple` | 26 dB or more | 28.7 | 28.8 | 28.4 | extracted tile |
| The same two rows in the tile's own configuration | `ripple` | 26 dB or more | 31.3, 28.7 | 31.1, 28.8 | 30.8, 28.4 | extracted tile |
| vmem to VDD capacitance (printed only) | `ripple` | C_node/42 | 41.2 fF | 43.5 fF | 39.0 fF | extracted tile |
| Resting offset, 3 sigma about the mean of 30 samples | `rest` | 15 mV (8 mV stretch) | -5.63 to 8.49, stretch missed | | | extracted tile |
| Refractory period | `neuron` | 0.3 to 0.8 us | 0.537 | 0.641 | 0.437 | extracted tile |
| Test-mode count | `testmode` | 8 to 40 | 25 | 21 | 29 | extracted tile |
| Supply current, rest and firing | `neuron` | 30 uA at tt | 11.0, 11.8 | 10.9, 11.3 | 11.4, 13.7 | extracted tile |
| Leak loop phase margin, code 22 and code 31 | `loop` | 60 deg or more | 84.2, 82.7 | 85.5, 84.1 | 82.9, 81.4 | extracted leaves |
| Rate shift under 1 MHz ripple, 1 uA (stretch) | `ripple_rate` | within 1 % | -0.016 | 0.016 | 0.007 | extracted tile |
| Reset hold at the ripple trough, 4 uA | `reset_hold` | 20 mV (own row) | 0.8 | 18.2 | 0.5 | extracted tile |
| Input pin at the ripple trough, 4 uA | `reset_hold` | 0.4 V or more (own row) | 1.00 | 0.71 | 1.33 | extracted tile |
| Rest level before the input starts | `neuron` | 50 mV (own row) | 1.2 | -1.8 | 5.0 | extracted tile |
| Model against transistors at 1, 2 and 4 uA | `model` | within 10 % | -0.90, -1.63, -3.79 | | | model against the extracted tile |
| The same at the code the trim search picks (22 at tt) | `model` | within 10 % (own row) | -0.90, -1.63, -3.79 | | | model against the extracted tile |
| Model against transistors at 0.6 uA | `model` | printed only | -3.76 | | | model against the extracted tile |
| Rheobase, transistors and model | `model` | printed only | 0.498, 0.499 uA | | | extracted tile, model |
| Refractory period the model takes from its block bench | `model` | 0.3 to 0.8 us (own row) | 0.573 | | | extracted leaves |
| Logic bench failures (sequencer and trim register) | `logic` | 0 | 0 | | | RTL and model |
| Unknown outputs after reset | `reset` | 0 | 0 | | | RTL |
| Route violations, setup slack (slow), hold slack (fast), 5% derate | `flow` | 0, 0 ns or more | 0, 96.1 ns, 0.163 ns | | | routed `neuron_logic` |
| Tile area | `lif_neuron` | 7,500 um2 (goal) | 15,766 um2, missed | | | drawn tile |

The supply currents and loop margins at ss_cold and ff_hot for rows that bind at tt alone, the unity-gain frequencies and c_par_ff were read from the same run's logs. The supply current includes the idle test path (below). The model bench's block benches split between the tile and the leaves: its leak sweep, tau and comparator delay place the whole neuron and so see the tile, while its test source, comparator trip and refractory pulse place only the blocks they need.

The route between the blocks costs little. Against the last run on the leaves joined by ideal nets (commit e1868c1), c_par_ff moved from 41.2, 43.3 and 39.0 fF to 41.2, 43.5 and 39.0 fF, and the square wave from 28.8, 28.9 and 28.6 dB to 28.7, 28.8 and 28.4 dB. The square wave keeps 2.37 dB of margin at ff_hot on the tile, under the 3 dB at which the plan moves the leak OTA's load behind a PMOS cascode. That change has not been made. It takes the leak OTA's schematic and layout, and the cascode's headroom at the 1.52 V trough has not been checked yet.

The resting offset's stretch row (8 mV) was met on the leaves (-4.99 to 7.41 mV on commit e1868c1, and -4.84 to 7.22 mV from 300 samples of `make mc` on 2d23004) and is missed on the tile at 8.49 mV. The tile holds the same devices, but its flat netlist orders them differently, so the same fixed seeds give other draws, and 30 samples set sigma only within about 13%. `make mc` on the tile (commit fd36b1e, run once) bears this out and shows a weakness of the bench. 299 of its 300 draws give -4.61 to 7.16 mV at 3 sigma (mean 1.28 mV, sigma 1.96 mV), and their first 30 are CI's -5.63 to 8.49 mV. Draw 230 started from a false operating point with vmem at -0.42 V, never reached rest and printed -407 mV, so the run as a whole failed both offset rows at plus and minus 71 mV (note Resting offset: one draw from a false operating point). The `rest` bench does not yet check that vmem has reached rest before it takes its figure. The row stays unmet in `signoff/pending` with CI's figure. The stretch row gates nothing, and the 15 mV row holds in CI.

The trim reaches 1.0 us at ss_cold only with its top code 31, so it has no range left there for mismatch (note Leak trim). `make trim` covers tt alone.

`signoff/pending` lists what is not met or not built: the tile's area (below), the resting offset's stretch row on the tile and the conductance-based synaptic input of a later release. `doc/datasheet.md` was written by `make datasheet` from runs on commit 8499f85 (a fresh clone of 2f08925 with the trim record of `make trim` committed on top), with the trim sweep at three corners, the model at three corners, where the trimmed comparison gave -0.34 to -3.08 % at ss_cold (code 31) and -0.89 to -4.40 % at ff_hot (code 6), and the tile's pin map. `make bist` was not rerun. Every row of the specification's table is met at every corner, and the stretch row for the ripple's rate shift too. Five planted faults are caught in CI: the input mirror in regular VT (input_pin_headroom), the one-shot's bias at four units (model_refractory), the sequencer's window one cycle short and the trim register reset to mid-scale (both logic_bench), and the comparator's mirror via left out (LVS). The two circuit faults are patched into the blocks' layout scripts too, and their build redraws the tile.

## Leak trim

Each side of the leak OTA's degeneration is a fixed part in series with five binary-weighted res_xhigh_po segments, each shorted by an nfet_01v8 of 0.5/0.15 when its bit of leak_trim[4:0] is high. A higher code gives less R, more Gm and a shorter tau. Codes 31 to 0 span R x 0.69 to x 1.75 of the untrimmed value, about 3.4% of R a step, and code 22 gives the untrimmed resistance, so every row of the specification is judged at code 22.

| Code | R against untrimmed | Effect |
|---|---|---|
| 0 | x 1.75 | longest tau |
| 22 | x 1.00 | untrimmed, every row judged here |
| 31 | x 0.69 | shortest tau, highest Gm |

The code is held by `rtl/trim_register.sv`, five flip-flops that load trim_data on a clock edge with trim_write high and reset asynchronously to code 22. It sits beside the test sequencer in `rtl/neuron_logic.sv`, which is the block that goes through the stock flow. Its ports, write procedure and write timing at the flow's slow and fast corners are in the note Leak trim register. Each on switch puts 0.75 fF of gate on the degeneration, so every bench drives the five bits through kit buffers on the neuron's own rail, and ripple reaches the switches' gates as it will from the register.

The `trim` bench searches the codes at the corner it is given, with the resistors' temperature coefficient put back as silicon has it: codes 0, 22 and 31, then the code where a straight line through codes 0 and 31 meets 1.0 us and its two neighbours, and it keeps the code nearest 1.0 us. `make trim` runs that search on 30 mismatch draws at tt and writes the spread of tau before and after into `doc/trim_spread.txt`, which names its run. On a fresh clone of commit 2f08925 (6.7 min on six cores) the untrimmed tau had a mean of 0.993 us and a 3 sigma of 0.056 us (0.938 to 1.049 us), and the trimmed tau a mean of 0.998 us and a 3 sigma of 0.022 us (0.976 to 1.020 us). The search chose codes 20 to 24, and every trimmed draw lies within 0.95 to 1.05 us, rising and falling. `signoff/design/trim_sweep.toml` sweeps all 32 codes at a corner for the datasheet's curve, and `make ekv` prints the factor on R that each corner needs against the drawn span (note Leak trim).

## Model and logic

The model (`model/lif_model.sv`) is real-number SystemVerilog. The membrane integrates C dV/dt = I_in + I_test + I_leak(V - E_leak) in steps of 0.25 ns, where I_leak is the current into vmem from every block, read from a DC sweep of the whole vmem node with the core extracted. Because the sweep is the drawn OTA's own transfer, the degenerated pair's nearly piecewise-linear saturation is carried as it is, and the model does not fire below the transistors' rheobase, as a tanh with the small-signal Gm would. C is the whole node, Gm times the neuron's own leak tau. Once V has stayed at or above the comparator's trip point for its delay, taken with vmem ramped at the neuron's own slope at 1 uA, spike rises and V is held at the one-shot's reset level for the refractory period.

The model bench (`model/model_bench.py`, the `model` bench of `signoff/neuron.toml`) runs those block benches at the corner it is given, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes the model's parameters with the code they were taken at, then runs the model and the transistor neuron at 1, 2 and 4 uA and at 0.6 uA, and both on a slow input ramp for their rheobases. It prints rate_error_pct three times, the error at 0.6 uA and both rheobases, all at the untrimmed code 22. It then runs the trim search at the same corner and, where the chosen code is not 22, takes the leak sweep, tau, delay and refractory period again at that code, writes the trimmed model's parameters and compares the model and the transistors once more at 1, 2 and 4 uA; at code 22 it reuses the runs above (rate_error_trimmed_pct, under the project's row model_agreement_trimmed). Its decks are plain files beside the other benches (`benches/model_*.sp`, and `benches/leak.sp` for tau), filled in with the corner's header and netlist. The sweep, delay and rate decks place lif_neuron and so simulate the extracted tile, while the test source, trip and refractory decks place the leaves they need.

The model runs in Icarus Verilog 13 (`iverilog -g2012`), which carries `real` through module ports and reads the parameter file with `$fgets` and `$sscanf`. Verilator was not used for the model because it needs a C++ build for each run and gives nothing here that Icarus does not. Icarus 13 cannot pass a parameter into a child's `parameter string`, so the file name is an untyped parameter.

The logic bench (`tb/logic_bench.sv`) drives the model's spike into `neuron_logic` and checks every count of the test sequencer against a cycle-accurate reference that samples the spike on the same clock edges and counts sampled rising edges over the sequencer's own window, with no tolerance. It checks leak_trim against a reference every cycle too: writes that set and clear every bit, back-to-back writes, hold while trim_data steps through all 32 codes, reset with the strobe high and a write on the first edge after reset. The reset test (`tb/reset_bench.sv`) starts `neuron_logic` from unknown state, counts unknown output bits after reset and stops without its figure if leak_trim is not 22. `flow/flow.py` runs the kit's stock OpenROAD flow on sky130hd for `neuron_logic` at 10 MHz with its slow and fast corners, then times the routed block one corner at a time with a 5% derate in OpenROAD.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which simulates the benches over the corners and mismatch and holds each figure to the specification's limits (`signoff help`). Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN, which is not a sign-off.

## Building and testing

The test command is `make check`. It runs the Python tests, netlists the leaf cells, builds the sequencer's d_cosim library and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. CI calls it through `.ci/run`, which first installs what the checks use.

| Target | What it does |
|---|---|
| `make` | netlists `cells/*.sch` into `build/netlist/`, draws the five blocks and the tile with its LEF into `build/layout/` and builds `build/cosim/test_sequencer_cosim.so` |
| `make ekv CORNER=tt\|ss\|ff` | extracts n, mu*Cox and VT0 of nfet_01v8_lvt and pfet_01v8 at the drawn lengths and prints the leak OTA's sizing bounds, and the trim factor on R that the corner needs with the resistors' coefficient put back, against the drawn span |
| `make neuron` | runs the whole neuron at typical |
| `make corners`, `make mc` | every bench at the three corners, and 300 mismatch samples of the resting offset |
| `make core` | draws the five blocks and the tile into `build/layout/`, runs their own configurations and renders `doc/layout_*.png` with `layout/render.py` |
| `make model` | the model bench at tt on the extracted core, and a fresh copy of its parameters in `model/parameters_tt.txt` for the logic bench |
| `make bist` | the production test (test mode with the sequencer) at the three corners, each count with its verdict against 8 to 40 |
| `make trim` | the trim search on 30 mismatch draws at tt (two cores, `TRIM_CORES`), and the spread of tau before and after in `doc/trim_spread.txt` |
| `make flow` | `neuron_logic` (test sequencer and trim register) through the stock OpenROAD flow, and `doc/flow_neuron_logic.png` |
| `make datasheet` | runs every configuration, the model bench and the trim sweep at each corner, then writes `doc/datasheet.md` and its plots with `doc/datasheet.py` |
| `make test` | the Python tests |
| `make symbols` | rewrites the cell symbols from the schematics with xschem's own `make_sym.awk` |

The tools are the ones installed on the design machine: ngspice 45, xschem, Magic, Icarus Verilog 13, OpenROAD with its flow in `FLOW_HOME`, KLayout's Python module (in `$PYTHON_EXE`, for the pictures only), Verilator (through `ngspice vlnggen`), Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 PDK under `PDK_ROOT`. The whole of `.ci/run` took 8 min 7 s on the run named under Results, and it prints its time at the end.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and symbols: bias_mirror, leak_ota, membrane, threshold_comparator, refractory_oneshot |
| `netlist/` | `lif_neuron.spice`, the hand-written top, which is also the tile's schematic for LVS |
| `rtl/` | the test sequencer and its d_cosim wrapper, the trim register, and `neuron_logic`, which holds both for the flow |
| `model/` | the real-number model, its rate bench and the model bench that takes its parameters from the extracted core |
| `tb/` | the self-checking logic bench of the sequencer and the trim register around the model, and their reset test |
| `flow/` | the OpenROAD flow script, its configuration, SDC and corner timing |
| `benches/` | the system benches run by `signoff`, the model bench's decks, the trim search and its spread script, and `benches/blocks/` with each leaf's own design bench |
| `ekv/` | EKV parameter extraction and the leak OTA's closed-form bounds |
| `layout/` | Magic Tcl scripts of the five drawn blocks and of the tile, the drawing helpers they share (`draw.tcl`) and the KLayout script that renders their pictures |
| `signoff/` | the seven configurations that CI runs, the copied limits and the pending list. `signoff/design/` holds design configurations that CI does not run: the leaf cells' own benches (`blocks.toml`), the crossings on the schematics (`crossings.toml`) and on the drawn blocks (`crossings_drawn.toml`), and the trim sweep (`trim_sweep.toml`) |
| `doc/` | the datasheet and its generator, the design review table, notes on design failures and attempts, the trim register and the trim spread record, the crossings table and layout pictures |
| `tests/` | pytest tests, their cases and the planted faults |

## Using the neuron

iin is the input mirror's diode, a pfet_01v8_lvt. With nothing but 1 GOhm on it, it idles about a PMOS threshold below VDD and moves with VDD, so whatever drives it must be a transistor sink or have 1 GOhm or more of output resistance, because any lower resistance draws current at rest and passes ripple into the membrane. Even 1 GOhm draws about 1 nA, which puts 0.85 mV of the resting offset at tt (the `rest` deck with mismatch off, run once by hand with iin at 1 GOhm and left open, on the schematics before the core was drawn; see the note Resting offset against the stretch row). At 4 uA with the rail 100 mV below the corner's, the pin sits at 1.00 V at tt, 0.71 V at ss_cold and 1.33 V at ff_hot (`reset_hold`, in the run named under Results), so a one-transistor sink keeps its headroom.

The test source conducts all the time, and test_en only steers its 2 uA into vmem or into a dump diode held near vmem's level, so switching test mode on or off moves vmem by 0.16 mV or less (`kick`, every corner). While test mode is off the test path draws 4.17 uA from VDD at tt, 4.03 uA at ss_cold and 4.30 uA at ff_hot (the test diode's 2 uA and the steered 2 uA, printed by `kick` in the run named under Results), and the neuron's supply current above includes it.

## Layout

Each block is a Magic Tcl script in `layout/`, which places the kit's own devices with `magic::gencell` and draws their wires, with the rectangle, via, tap-ring and pin helpers of `layout/draw.tcl`. `make core` runs them and the tile's script into `build/layout/` and checks each in its own configuration (DRC, LVS, extraction and one row on the block or tile alone, a block loaded by its next stage). GDS, LEF and extracted netlists stay in `build/`.

| Block | Layout | Area | Row on the block alone (tt, ss_cold, ff_hot) |
|---|---|---|---|
| bias_mirror | seven NMOS units common-centroid in two rows with end dummies and their cascodes in the same order, four PMOS units interdigitated with dummies in their own well ring, resistors with end dummies | 2314 um2 | ileak 0.501, 0.500, 0.504 uA (`bias`) |
| leak_ota | pair ABBA over BAAB with end dummies, every resistor segment a serpentine of parallel strips in one array with end dummies, both sides interleaved, load of 18 fingers with a dummy at each end and its well edge 2.5 um from the outer gates, out and inn at the left edge on metal2 with no vdd or mirror wiring beside them, trim pins on metal3 at the bottom, inp and ibias at the right edge | 1909 um2 | tau 0.949, 1.178, 0.777 us rising (`tau`) |
| membrane | four MIM units in a 2 x 2 array on one vss bottom plate, no vdd on metal4 or metal5 over it, input mirror ABBA with dummies, steered test source, vmem at the right edge on metal2 | 2346 um2 | test current 1.93 to 2.10 uA (`test`), kick within 0.16 mV (`kick`) |
| threshold_comparator | pair ABBA and load ABBA each with a dummy at both ends of its own diffusion, tail as four 2/2 fingers beside its 2/2 diode, inp at the bottom edge on metal2 | 282 um2 | delay 18.1, 19.3, 16.4 ns (`delay`) |
| refractory_oneshot | MIM timer, ramp mirror in 2/2 fingers, hold gate in two fingers with vmem on the shared drain, vmem at the right edge on metal2 | 816 um2 | refractory 0.555, 0.662, 0.455 us (`oneshot`) |

Areas and block figures come from the same CI run as the Results. Every block has its substrate and well ties in guard rings and its ports labelled on metal in the top cell, and brings vmem to its own edge on metal2 for the tile's route. The capacitance from vmem to VDD and n-well that the `ripple` bench prints as c_par_ff is 41.2 fF at tt and 43.5 fF at ss_cold on the tile. The membrane's extraction adds about 22 fF a unit between the MIM's metal4 top plate and its metal3 bottom plate on top of the MIM model, so the membrane reads 2.10 pF at tt in the `kick` bench against the model's 2.0 pF; the extraction was taken as it is. A planted layout fault, the comparator's mirror via left out, must fail LVS in the comparator's configuration.

### The tile

`layout/lif_neuron.tcl` reads the five blocks' GDS, takes their sizes and pin positions from Magic rather than from typed numbers, places them and draws the wires between their pins, with no router. The bottom row holds the membrane and the leak OTA with a 2.2 um channel between them, and the top row the one-shot over the membrane, then the comparator and the bias mirror over the leak OTA. vmem is one metal2 trunk that rises through the membrane's free strip beside its MIM array, from the membrane's own vmem line to the one-shot's vmem pin, with stubs across the channel to the leak OTA's out and inn and under the comparator to its inp. Along its length no vdd line runs beside, over or under it: the array's vss bottom plate and the channel lie beside it, and the leak OTA's n-well starts above its out pin, 5 um away. Its top end meets the one-shot's vmem pin where that block was drawn, at the edge of its own hold PMOS's n-well ring. Between the rows a vss rail separates the leak OTA's vdd strap, which stays 20 um from the trunk, from the stub to the comparator. Bias currents and fire run on metal4 tracks over the top row, with metal3 drops and via stacks onto the blocks' pins, and every block keeps its own rings.

The vdd rail runs along the top edge and the vss rail along the bottom edge over the whole width on metal1, so tiles abut in a row and share them. Every signal pin is on the top or bottom edge (metal3 for the references, spike and leak_trim, metal2 for iin and test_en), so an abutting tile touches nothing but rails. Magic writes the LEF beside the GDS, and `signoff/lif_neuron.toml` checks the tile's DRC, LVS against `netlist/lif_neuron.spice`, its LEF, and the ripple row on its extraction at three corners. The datasheet has the pin map with each pin's edge and position.

The tile is 140.98 x 111.83 um, 15,766 um2 (lif_neuron.area_um2 in the CI run named under Results), against 9,881 um2 for the five blocks' own boxes and a budget of 7,500 um2, so tiles abut in a row at a pitch of 140.98 um. The budget cannot be met by placement alone. Only the membrane's and the one-shot's MIM arrays leave room beneath them, about 1,430 um2 in all, so no placement of the blocks as drawn comes under about 8,450 um2. The leak OTA (4,123 um2, with empty corners inside its ring) and the bias mirror (2,314 um2) would have to be redrawn smaller, and the top row is as tall as it is only because the bias mirror sits there. Moving the bias mirror beside the leak OTA, or the comparator under the membrane's array, was weighed on the blocks' boxes at 15,000 to 15,400 um2 and not drawn.

![lif_neuron](doc/layout_lif_neuron.png)

![bias_mirror](doc/layout_bias_mirror.png)
![leak_ota](doc/layout_leak_ota.png)
![membrane](doc/layout_membrane.png)
![threshold_comparator](doc/layout_threshold_comparator.png)
![refractory_oneshot](doc/layout_refractory_oneshot.png)
