Leak trim register
==================

Each neuron keeps its leak trim code in a register of five flip-flops, ``trim_register``, which drives leak_trim[4:0] onto the leak OTA's trim switches. A bit high shorts its segment of the degeneration, so a higher code gives a shorter tau. The register sits beside the test sequencer in ``neuron_logic``, which shares clk and rst_n between the two and is the block that goes through the stock flow. Its outputs belong on the neuron's own rail, because every ripple bench drives leak_trim from that rail through kit cells (architecture, section Leak trim).

Ports
-----

The names are those of ``neuron_logic``. Inside ``trim_register`` the strobe and data are called write and data.

==============  =========  =====  ==================================================================
Port            Direction  Width  Function
==============  =========  =====  ==================================================================
clk             in         1      10 MHz clock, shared with the test sequencer
rst_n           in         1      asynchronous reset, active low, from the reset synchroniser
trim_write      in         1      write strobe, sampled on the rising edge of clk
trim_data       in         5      code to be written
leak_trim       out        5      code held, to the leak OTA's trim switches
==============  =========  =====  ==================================================================

Operation
---------

The register takes trim_data on every rising edge of clk at which trim_write is high, and holds its code while trim_write is low, whatever trim_data does. A strobe held high for several cycles loads a new code on each edge. While rst_n is low, leak_trim is the untrimmed code 19 and the strobe is ignored.

===================  ==============  =========================================================
Code                 leak_trim[4:0]  Meaning
===================  ==============  =========================================================
19 (reset value)     10011           untrimmed resistance, at which every row is judged
0                    00000           R x 1.75, longest tau
31                   11111           R x 0.526, shortest tau
===================  ==============  =========================================================

A write on the first edge after reset is released is taken. Boot logic that comes out of reset together with the neuron can therefore raise trim_write while rst_n is still low, and the code lands on the first rising edge that sees rst_n high. The register has no read path in ``neuron_logic``.

Writing a code
--------------

A tester changes trim_write and trim_data on the falling edge of clk, half a period (50 ns) from the edges that sample them. For example, to load code 27, the code that the ``trim`` bench picks at ss_cold:

1. With rst_n high, drive trim_data to 11011 and raise trim_write on a falling edge.
2. Lower trim_write on the next falling edge. leak_trim reads 27 from the rising edge in between.
3. Leave trim_write low. trim_data is then free.

A reset returns the neuron to code 19, so the code must be written again after every reset.

Write timing
------------

The times below are taken against the rising edge of clk at the block's clk pin, on the routed block from ``signoff sim signoff/neuron.toml flow`` on commit f1013b1 (``flow/corner.tcl`` prints them after the slacks). They include the SDC's clock uncertainty (0.2 ns for setup, 0.05 ns for hold) and the 5% derate. Setup is how long before the edge trim_write and trim_data must be stable, and hold how long after it they must stay. A negative hold means the input may move before the edge. Each figure is the worst of the pins named.

=========================  ==================================  ==================================
Parameter                  slow (ss, 1.60 V, 100 C, max RC)    fast (ff, 1.95 V, -40 C, min RC)
=========================  ==================================  ==================================
Setup, trim_write          1.47 ns                             0.57 ns
Setup, trim_data[4:0]      0.95 ns                             0.37 ns
Hold, trim_write           -0.47 ns                            -0.12 ns
Hold, trim_data[4:0]       -0.11 ns                            0.020 ns
leak_trim after the edge   1.47 to 2.09 ns                     0.51 to 0.67 ns
=========================  ==================================  ==================================

The window is therefore 1.47 ns before the edge to 0.02 ns after it, far inside the 50 ns that a tester gets by changing its inputs on the falling edge. In the flow the SDC budgets trim_write and trim_data as coming from a register of the test controller on the same clock tree, arriving 0.2 to 1.0 ns after the clock reaches the block's registers, like start. The same run gave 0 route violations, 96.13 ns of setup slack at slow and 0.163 ns of hold slack at fast for the whole block, and 96.18 ns of recovery and 0.54 ns of removal slack on the release of rst_n. leak_trim has no capturing register and is held to the SDC's output budget all the same.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Run (``.ci/run`` on a fresh clone of commit 6be5a61, the run that the README quotes)
     - What it covers
     - Result
   * - ``signoff sim signoff/neuron.toml logic``
     - reset to 19, writes that set and clear every bit, back-to-back writes, hold with trim_data stepped through all 32 codes, reset with the strobe high, a write on the first edge out of reset, and leak_trim against a reference on every cycle of the sequencer's cases
     - failures = 0
   * - ``signoff sim signoff/neuron.toml reset``
     - from unknown state, with the strobe and data unknown during reset, no output bit unknown and leak_trim equal to 19 in and after reset
     - unknown_outputs = 0
   * - ``signoff sim signoff/neuron.toml flow``
     - the register routed with the sequencer, timed at slow and fast
     - 0 route violations, 96.1 ns setup slack, 0.164 ns hold slack

The reset test stops without its figure if leak_trim holds any other known code, because that is a wrong value rather than an unknown one. The planted fault ``tests/faults/trim_register_reset_code.patch`` resets the register to the mid-scale code 16. On a copy of commit f1013b1 with the patch applied, ``sh tb/run.sh logic`` printed failures = 24 and ``sh tb/run.sh reset`` stopped on leak_trim at 16.
