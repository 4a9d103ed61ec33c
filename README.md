# allquietneuron

allquietneuron is a leaky integrate-and-fire neuron for mixed-signal neuromorphic chips on SKY130. Its membrane time constant is 1 us, about a thousand times faster than biology, and it holds that while the spike-routing logic next to it shakes the 1.8 V rail. A 2 pF MIM membrane is charged by the input current and leaked back to E_leak by a degenerated OTA of 2 uS. When the membrane crosses V_thr a comparator fires a one-shot, which holds the membrane at V_reset for the refractory period and drives the spike output for exactly that long. A spike-count test mode lets the production tester check the whole neuron with one digital read.

The membrane is ground-referenced. The MIM's other plate, E_leak, V_thr, V_reset and the one-shot's trip point are all taken against ground, and every current that enters the membrane comes from a source whose gate moves with VDD. Supply ripple therefore reaches the membrane only through junction and overlap capacitance (24 fF against 2 pF in the `ripple` bench at tt), and below the leak loop's unity-gain frequency (159 kHz in the `loop` bench at tt) the loop rejects what is left.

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

Every figure below comes from the schematics (xschem leaf cells with junction areas and estimated wire loads, joined by `netlist/lif_neuron.spice`), simulated on the sign-off configuration's corners. They were printed by `signoff sim signoff/neuron.toml BENCH --corner CORNER` runs and again, unchanged, by `signoff run signoff/neuron.toml` in `.ci/run` on a fresh clone of commit f60e82c. None is from an extracted layout or from the model yet. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Firing rate at 2 uA | `neuron` | 0.3125 to 1.5625 MHz | 1.069 | 0.911 | 1.275 |
| Leak time constant, rising and falling | `leak` | 0.6 to 1.6 us | 0.943, 0.935 | 1.156, 1.149 | 0.775, 0.767 |
| Ripple rejection, worst of 10 k to 10 MHz | `ripple` | 26 dB or more | 36.5 | 36.2 | 36.4 |
| vmem to VDD capacitance | `ripple` | 80 fF budget | 24.4 fF | 26.3 fF | 22.5 fF |
| Resting offset, 3 sigma of 30 samples | `rest` | 15 mV (8 mV stretch) | 11.1 | | |
| Refractory period | `neuron` | 0.3 to 0.8 us | 0.473 | 0.583 | 0.373 |
| Test-mode count | `testmode` | 8 to 40 | 28 | 23 | 33 |
| Supply current, rest and firing | `neuron` | 30 uA at tt | 7.8, 8.4 | 8.0, 8.4 | 7.9, 9.5 |
| Leak loop phase margin | `loop` | 60 deg or more | 86.5 | 87.3 | 85.6 |
| Rate shift under 1 MHz ripple, 1 uA (stretch) | `ripple_rate` | within 1 % | -0.002 | 0.017 | 0.006 |
| Reset hold at the ripple trough, 4 uA | `reset_hold` | 20 mV (own row) | 0.8 | 17.7 | 0.5 |
| Rest level before the input starts | `neuron` | 50 mV (own row) | 0.4 | -2.0 | 3.4 |

The resting offset misses the 8 mV stretch row, mostly from the leak OTA's PMOS load mirror. The model's agreement, the sequencer's logic bench, reset test and flow, and the drawn core are not built yet. Every open item stands in `signoff/pending`, which `make check` prints.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which simulates the benches over the corners and mismatch and holds each figure to the specification's limits (`signoff help`). Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN, which is not a sign-off.

## Building and testing

The test command is `make check`. It runs the Python tests, netlists the leaf cells, builds the sequencer's d_cosim library and runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. CI calls it through `.ci/run`, which first installs what the checks use.

| Target | What it does |
|---|---|
| `make` | netlists `cells/*.sch` into `build/netlist/` and builds `build/cosim/test_sequencer_cosim.so` |
| `make ekv CORNER=tt\|ss\|ff` | extracts n, mu*Cox and VT0 of nfet_01v8_lvt and pfet_01v8 at the drawn lengths and prints the leak OTA's sizing bounds |
| `make neuron` | runs the whole neuron at typical |
| `make corners`, `make mc` | every bench at the three corners, and 300 mismatch samples of the resting offset |
| `make test` | the Python tests |
| `make symbols` | rewrites the cell symbols from the schematics with xschem's own `make_sym.awk` |

The tools are the ones installed on the design machine: ngspice 45, xschem, Verilator (through `ngspice vlnggen`), Python 3 with numpy, scipy and pytest, and the SKY130 PDK under `PDK_ROOT`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and symbols: bias_mirror, leak_ota, membrane, threshold_comparator, refractory_oneshot |
| `netlist/` | `lif_neuron.spice`, the hand-written top |
| `rtl/` | the test sequencer and its d_cosim wrapper |
| `benches/` | the system benches run by `signoff`, and `benches/blocks/` with each leaf's own design bench |
| `ekv/` | EKV parameter extraction and the leak OTA's closed-form bounds |
| `signoff/` | the configuration, the copied limits and the pending list |
| `doc/` | design review table and notes on design failures |
| `tests/` | pytest tests and their cases |

## Using the neuron

iin is the input mirror's diode. With nothing but 1 GOhm on it, it idles at 1.07 V at tt and moves with VDD (membrane block bench, `benches/blocks/membrane.sp`), so whatever drives it must be a transistor sink or have 1 GOhm or more of output resistance, because any lower resistance draws current at rest and passes ripple into the membrane. At 4 uA the pin sits at 0.53 V at tt (same bench), and single-device runs put it near 0.2 V at ss, 0 C and a 1.52 V rail, which the sink must tolerate.

## Layout

The core to be drawn is leak_ota, threshold_comparator and refractory_oneshot, each a Magic Tcl script of its own, with a common-centroid input pair and an interdigitated load mirror. It is not drawn yet. Once it is, every bench whose row asks for extracted transistors (`leak`, `ripple`, `neuron`, `ripple_rate` and the model's comparison) runs lif_neuron with the extracted netlists of the three drawn blocks, and a missing extraction fails the run, because only the drawn blocks show the real capacitance from vmem to VDD. The mismatch bench stays on the schematics.
