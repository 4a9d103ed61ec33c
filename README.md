# allquietneuron

allquietneuron is a leaky integrate-and-fire neuron for mixed-signal neuromorphic chips on SKY130. Its membrane time constant is 1 us, about a thousand times faster than biology, and it holds that while the spike-routing logic next to it shakes the 1.8 V rail. A 2 pF MIM membrane is charged by the input current and leaked back to E_leak by a degenerated OTA of 2 uS. When the membrane crosses V_thr a comparator fires a one-shot, which holds the membrane at V_reset for the refractory period and drives the spike output for exactly that long. A spike-count test mode lets the production tester check the whole neuron with one digital read, and a 5-bit code, leak_trim[4:0], trims the leak OTA's degeneration so that tau can be brought to 1.0 us at every corner.

The membrane is ground-referenced: the MIM's other plate, E_leak, V_thr, V_reset and the one-shot's trip point are taken against ground, and every current into the membrane comes from a source whose gate moves with VDD. Ripple reaches the membrane only through the capacitance of what follows the rail, which the layout keeps away from vmem, and below about 150 kHz the leak loop rejects what is left.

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
 leak_trim[4:0] --> trim_register --> leak_ota degeneration, code 19 untrimmed
```

The five blocks are drawn and placed as one tile, `lif_neuron`, of 104.08 x 69.77 um with vss and vdd rails along its bottom and top edges, so that tiles abut in a row. The floor plan and each block's layout are in the note Layout (`doc/layout.rst`), the pins, timing, trim procedure and power-up behaviour in the datasheet (`doc/datasheet.md`).

![lif_neuron](doc/layout_lif_neuron.png)

## Results

Every figure below comes from `.ci/run` on a fresh clone of commit 6be5a61 with an empty HOME, in which all seven configurations ended in SIGNOFF PASS in 15 min 27 s, unless a row names another run. Every bench runs at the untrimmed code 19, which `benches/references.spice` sets for all of them, except where a row names the trim. The last column says what was simulated: the extracted tile (the flat extraction of `lif_neuron`), the extracted leaves (each block's extraction joined by ideal nets), one block's extraction, the model, the RTL or the routed logic. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Simulated on |
|---|---|---|---|---|---|---|
| Firing rate at 2 uA (MHz) | `neuron` | 0.3125 to 1.5625 | 0.958 | 0.827 | 1.132 | extracted tile |
| Leak tau, rising and falling (us) | `leak` | 0.6 to 1.6 | 1.007, 0.997 | 1.251, 1.238 | 0.826, 0.817 | extracted tile |
| Leak tau with the resistors' tempco (us) | `leak_tempco` | 0.6 to 1.6 (own row) | 1.003, 0.992 | 1.307, 1.295 | 0.753, 0.745 | extracted tile |
| Trimmed tau with the tempco (us), and its code | `trim` | 0.95 to 1.05 (own row) | 1.003, 0.992 (19) | 0.994, 0.980 (27) | 1.010, 1.001 (5) | extracted tile |
| Ripple rejection, worst of ten sines (dB) | `ripple` | 26 or more | 32.02 | 31.85 | 31.58 | extracted tile |
| Ripple rejection, 30 kHz square (dB) | `ripple` | 26 or more, 29 goal | 29.53 | 29.60 | 29.19 | extracted tile |
| Square's margin over the locked row (dB) | `ripple` | 3 (goal) | 3.53 | 3.60 | 3.19 | extracted tile |
| vmem to VDD capacitance, c_par_ff (fF) | `ripple` | printed | 35.2 | 37.4 | 33.0 | extracted tile |
| Resting offset, 3 sigma of 30 samples (mV) | `rest` | 15 (8 stretch) | -4.20 to 6.33 | | | extracted tile |
| Resting offset, 3 sigma of 300 samples (mV) | `make mc` on 6f057c3 | 15 (8 stretch) | -4.82 to 7.26, every draw at rest | | | extracted tile |
| Trimmed tau, 30 draws a corner (us) | `make trim` on b4c547f and ea74d32 | 0.95 to 1.05 | 0.976 to 1.026 | 0.961 to 1.037 | 0.984 to 1.013 | extracted tile |
| Refractory period (us) | `neuron` | 0.3 to 0.8 | 0.547 | 0.653 | 0.444 | extracted tile |
| Test-mode count | `testmode` | 8 to 40 | 24 | 21 | 29 | extracted tile |
| Supply current, rest and firing (uA) | `neuron` | 30 at tt | 11.0, 11.7 | 10.9, 11.3 | 11.4, 13.7 | extracted tile |
| Leak loop phase margin, code 19 and 31 (deg) | `loop` | 60 or more | 84.4, 81.6 | 85.6, 83.0 | 83.0, 80.3 | extracted leaves |
| Rate shift under 1 MHz ripple (%) | `ripple_rate` | within 1 (stretch) | -0.025 | 0.052 | 0.001 | extracted tile |
| Reset hold at the ripple trough, 4 uA (mV) | `reset_hold` | 20 (own row) | 0.8 | 18.2 | 0.5 | extracted tile |
| Input pin at the ripple trough, 4 uA (V) | `reset_hold` | 0.4 or more (own row) | 1.00 | 0.71 | 1.33 | extracted tile |
| Rest level before the input starts (mV) | `neuron` | 50 (own row) | 1.2 | -1.8 | 4.7 | extracted tile |
| Model against transistors at 1, 2 and 4 uA (%) | `model` | within 10 | -0.48, -0.68, -2.43 | | | model, extracted tile |
| The same at the trim search's code (19 at tt) | `model` | within 10 (own row) | -0.48, -0.68, -2.43 | | | model, extracted tile |
| Refractory period the model takes (us) | `model` | 0.3 to 0.8 (own row) | 0.573 | | | extracted leaves |
| Logic bench failures, unknown outputs after reset | `logic`, `reset` | 0, 0 | 0, 0 | | | RTL and model |
| Route violations, setup slack (slow), hold slack (fast) | `flow` | 0, 0 ns or more | 0, 96.1 ns, 0.164 ns | | | routed `neuron_logic` |
| Tile area (um2) | `lif_neuron` | 7,500 (goal) | 7,261 | | | drawn tile |
| ileak of the bias mirror (uA) | `bias` | 0.475 to 0.525 | 0.501 | 0.500 | 0.504 | block |
| Leak OTA alone, tau rising (us) | `tau` | 0.6 to 1.6 | 0.950 | 1.180 | 0.778 | block |
| Membrane test current, and test kick (uA, mV) | `test`, `kick` | 1.8 to 2.2, 10 (own row) | 1.99 to 2.04, -0.34 | 1.93 to 1.97, -0.24 | 2.05 to 2.10, -0.56 | block |
| Comparator delay (ns) | `delay` | 30 or less | 18.07 | 19.27 | 16.44 | block |
| One-shot refractory period (us) | `oneshot` | 0.3 to 0.8 | 0.555 | 0.662 | 0.455 | block |

The square wave, which is what the spike-routing logic does to the rail, keeps 3.19 dB or more over the locked row now that the wiring beside vmem inside the blocks has moved (note Layout). The resting offset's stretch row, missed on the first tile, is met on the redrawn one with the same seeds, which now draw other devices; the 300 draws of `make mc` are the better estimate. Five planted faults are caught in CI (regular-VT input mirror, four-unit irefr, short sequencer window, trim register reset to mid-scale, missing comparator via). `signoff/pending` lists only the synaptic input of the next release, not built. The datasheet was written by `make datasheet SIGNOFF_RUNS=no` from the same CI run, with its power-up bench run again on 2f7e0b6 after a fix to its peak measure.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which simulates the benches over the corners and mismatch and holds each figure to the specification's limits (`signoff help`). Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN, which is not a sign-off.

## Building and testing

The test command is `make check`. It runs the Python tests, netlists the leaf cells, draws the blocks and the tile, builds the sequencer's d_cosim library and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. CI calls it through `.ci/run`, which first installs what the checks use and prints its own run time.

| Target | What it does |
|---|---|
| `make` | netlists the cells, draws the blocks and the tile with its LEF, builds the sequencer's d_cosim library |
| `make core` | the layouts, each block's and the tile's configuration, and the pictures in `doc/` |
| `make neuron`, `make corners` | the whole neuron at tt, or every system bench at the three corners |
| `make mc` | 300 mismatch draws of the resting offset at tt, recorded in `doc/rest_mc.txt` |
| `make trim` | the trim search on 30 mismatch draws at each corner of `TRIM_CORNER` (all three by default), recorded in `doc/trim_spread.txt` |
| `make model` | the model bench at tt, and its parameters in `model/parameters_tt.txt` |
| `make bist` | the production test at the three corners |
| `make ekv CORNER=tt\|ss\|ff` | EKV parameters, the leak OTA's sizing bounds and the trim factor each corner needs |
| `make flow` | `neuron_logic` (test sequencer and trim register) through the stock OpenROAD flow, and `doc/flow_neuron_logic.png` |
| `make datasheet` | every configuration, the model bench, the trim sweep and the power-up bench, then `doc/datasheet.md`; `SIGNOFF_RUNS=no` takes the runs that CI left in `build/signoff` |
| `make test` | the Python tests |

The tools are ngspice 45, xschem, Magic, Icarus Verilog 13, OpenROAD with its flow in `FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`), Verilator, Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 PDK under `PDK_ROOT`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and symbols: bias_mirror, leak_ota, membrane, threshold_comparator, refractory_oneshot |
| `netlist/` | `lif_neuron.spice`, the hand-written top, which is also the tile's schematic for LVS |
| `layout/` | Magic Tcl scripts of the five blocks and the tile, their drawing helpers (`draw.tcl`) and the picture renderer |
| `rtl/` | the test sequencer and its d_cosim wrapper, the trim register, and `neuron_logic`, which holds both for the flow |
| `model/` | the real-number model, its rate bench and the model bench that takes its parameters from the extracted core |
| `tb/` | the self-checking logic bench and the reset test |
| `flow/` | the OpenROAD flow script, its configuration, SDC and corner timing |
| `benches/` | the system benches that `signoff` runs, the model bench's decks, the trim search and its spread script, and each leaf's design bench in `benches/blocks/` |
| `ekv/` | EKV parameter extraction and the leak OTA's closed-form bounds |
| `signoff/` | the configurations that CI runs, the copied limits and the pending list; `signoff/design/` holds design configurations that CI does not run |
| `doc/` | the datasheet and its generator, the design review, notes on the layout, the model and logic and the trim, the records of `make trim` and `make mc`, a note for each design failure, pictures |
| `tests/` | pytest tests, their cases and the planted faults |
