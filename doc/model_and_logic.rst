Model and logic
===============

The model (``model/lif_model.sv``) is real-number SystemVerilog. The membrane integrates C dV/dt = I_in + I_test + I_leak(V - E_leak) in steps of 0.25 ns, where I_leak is the current into vmem from every block, read from a DC sweep of the whole vmem node with the core extracted. Because the sweep is the drawn OTA's own transfer, the degenerated pair's nearly piecewise-linear saturation is carried as it is, and the model does not fire below the transistors' rheobase, as a tanh with the small-signal Gm would. C is the whole node, Gm times the neuron's own leak tau. Once V has stayed at or above the comparator's trip point for its delay, taken with vmem ramped at the neuron's own slope at 1 uA, spike rises and V is held at the one-shot's reset level for the refractory period.

The model bench (``model/model_bench.py``, the ``model`` bench of ``signoff/neuron.toml``) runs those block benches at the corner it is given, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, writes the model's parameters with the code they were taken at, then runs the model and the transistor neuron at 1, 2 and 4 uA and at 0.6 uA, and both on a slow input ramp for their rheobases. It prints rate_error_pct three times, the error at 0.6 uA and both rheobases, all at the untrimmed code 19. It then runs the trim search at the same corner and, where the chosen code is not 19, takes the leak sweep, tau, delay and refractory period again at that code, writes the trimmed model's parameters and compares the model and the transistors once more at 1, 2 and 4 uA; at code 19 it reuses the runs above (rate_error_trimmed_pct, under the project's row model_agreement_trimmed). Its decks are plain files beside the other benches (``benches/model_*.sp``, and ``benches/leak.sp`` for tau), filled in with the corner's header and netlist. The sweep, delay and rate decks place lif_neuron and so simulate the extracted tile, while the test source, trip and refractory decks place the leaves they need.

The model runs in Icarus Verilog 13 (``iverilog -g2012``), which carries ``real`` through module ports and reads the parameter file with ``$fgets`` and ``$sscanf``. Verilator was not used for the model because it needs a C++ build for each run and gives nothing here that Icarus does not. Icarus 13 cannot pass a parameter into a child's ``parameter string``, so the file name is an untyped parameter.

The logic bench (``tb/logic_bench.sv``) drives the model's spike into ``neuron_logic`` and checks every count of the test sequencer against a cycle-accurate reference that samples the spike on the same clock edges and counts sampled rising edges over the sequencer's own window, with no tolerance. It checks leak_trim against a reference every cycle too: writes that set and clear every bit, back-to-back writes, hold while trim_data steps through all 32 codes, reset with the strobe high and a write on the first edge after reset. The reset test (``tb/reset_bench.sv``) starts ``neuron_logic`` from unknown state, counts unknown output bits after reset and stops without its figure if leak_trim is not 19. ``flow/flow.py`` runs the kit's stock OpenROAD flow on sky130hd for ``neuron_logic`` at 10 MHz with its slow and fast corners, then times the routed block one corner at a time with a 5% derate in OpenROAD.
