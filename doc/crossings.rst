Crossings
=========
The sign-off corners pair slow transistors with cold and fast ones with hot. Before the corners were closed, each leaf block's own design bench was run once at the crossings that the specification's ranges also allow (1.62 to 1.98 V, 0 to 85 C), with the passives at either extreme against the transistors. CI does not run these.

The corners are in ``signoff/design/crossings.toml`` and each figure below was printed by::

    signoff sim signoff/design/crossings.toml BENCH --corner CROSSING

with BENCH one of ``bias_mirror``, ``leak_ota_tau``, ``leak_ota_loop``, ``membrane``, ``threshold_comparator``, ``refractory_oneshot`` and ``reset_hold`` (the decks in ``benches/blocks/``). All figures are from the schematics. The comparator and the one-shot were run before they were drawn, so with their estimated wire loads. The leak OTA was run at its present sizes (pair 12/4, load 80/2, resistors 0.69 x 45), and the membrane with its pfet_01v8_lvt input mirror.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - R and C
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - 0 C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - ``bias_mirror``
     - ileak (uA)
     - 0.5004
     - 0.5026
     - 0.5027
     - 0.5002
     - 0.5023
   * - ``bias_mirror``
     - icomp (uA)
     - 1.001
     - 1.005
     - 1.005
     - 1
     - 1.004
   * - ``bias_mirror``
     - irefr (uA)
     - 0.4993
     - 0.4996
     - 0.4995
     - 0.4991
     - 0.4996
   * - ``bias_mirror``
     - itest (uA)
     - 1.997
     - 1.998
     - 1.998
     - 1.996
     - 1.998
   * - ``leak_ota_tau``
     - tau, rising (us)
     - 1.359
     - 0.842
     - 0.8954
     - 0.8541
     - 1.343
   * - ``leak_ota_tau``
     - tau, falling (us)
     - 1.363
     - 0.851
     - 0.9034
     - 0.8632
     - 1.348
   * - ``leak_ota_tau``
     - follower offset (mV)
     - -0.6232
     - 1.117
     - -0.4021
     - -2.157
     - 2.583
   * - ``leak_ota_loop``
     - phase margin (deg)
     - 85.15
     - 82.1
     - 82.42
     - 82.18
     - 85.08
   * - ``leak_ota_loop``
     - unity-gain frequency (kHz)
     - 119.8
     - 197.1
     - 185
     - 194.5
     - 121.2
   * - ``membrane``
     - iin pin at 2 uA (V)
     - 1.01
     - 1.391
     - 1.164
     - 0.8772
     - 1.524
   * - ``membrane``
     - test current (uA)
     - 2.025
     - 2.112
     - 2.075
     - 1.98
     - 2.136
   * - ``membrane``
     - copy loss from 0.8 to 1.3 V (%)
     - 3.132
     - 1.258
     - 3.604
     - 2.639
     - 1.122
   * - ``membrane``
     - vmem to VDD (fF)
     - 7.468
     - 6.194
     - 14.41
     - 6.587
     - 13.43
   * - ``threshold_comparator``
     - delay at 1 V/us (ns)
     - 13.67
     - 11.96
     - 11.52
     - 13.1
     - 11.75
   * - ``threshold_comparator``
     - rest current (uA)
     - 4.795
     - 4.601
     - 4.502
     - 4.97
     - 4.575
   * - ``refractory_oneshot``
     - refractory period (us)
     - 0.5665
     - 0.426
     - 0.4107
     - 0.495
     - 0.493
   * - ``refractory_oneshot``
     - hold error at 6 uA (mV)
     - 3.004
     - 0.4404
     - 1.458
     - 3.459
     - 0.5763
   * - ``refractory_oneshot``
     - supply at 1 MHz firing (uA)
     - 0.9921
     - 1.343
     - 1.248
     - 0.9321
     - 1.816
   * - ``reset_hold``
     - hold error, 4 uA, rail 100 mV low (mV)
     - 6.2
     - 0.3463
     - 1.951
     - 15.27
     - 0.4532

Every block kept working at every crossing and no row was missed, so no block was changed for them. The widest figures are the leak time constant at ss_hot and ff_rc_high (1.36 and 1.34 us, high R, no temperature coefficient; with the coefficient applied at 85 C the resistors are 14 % lower) and the reset hold at ss_rc_low (15.3 mV, against the 20 mV of the project's ``reset_hold`` row, because the low-C corner does not help the hold device and slow transistors at 0 C do not either). The first ff_rc_high run of ``leak_ota_tau`` stopped on the bench's own operating-point window, which allowed the mirror node only up to 1.2 V; at a 1.98 V rail it sits at 1.24 V. The window now reaches 1.5 V, which still refuses the false operating points of hundreds of volts that it is there for.

Drawn blocks
------------

Once all five blocks were drawn, each block's own sign-off bench was run once at the same crossings on its extracted netlist, with the configuration ``signoff/design/crossings_drawn.toml`` on commit e1868c1::

    signoff sim signoff/design/crossings_drawn.toml BENCH --corner CROSSING

The leak OTA ran at its untrimmed code 22. Every block worked at every crossing, and every figure lies inside the limits of its sign-off row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - ``bias``
     - ileak (uA)
     - 0.5004
     - 0.5026
     - 0.5027
     - 0.5002
     - 0.5023
   * - ``tau``
     - tau, both edges, lower first (us)
     - 1.237, 1.249
     - 0.718, 0.726
     - 0.781, 0.790
     - 0.740, 0.750
     - 1.201, 1.211
   * - ``test``
     - test current at its two levels, higher first (uA)
     - 2.011, 1.962
     - 2.075, 2.031
     - 2.052, 1.994
     - 1.970, 1.932
     - 2.098, 2.054
   * - ``kick``
     - vmem step at each edge (mV)
     - 0.030 to 0.097
     - -0.132 to 0.097
     - -0.184 to 0.133
     - -0.052 to 0.130
     - -0.126 to 0.082
   * - ``delay``
     - comparator delay (ns)
     - 19.4
     - 16.7
     - 16.1
     - 19.3
     - 16.4
   * - ``oneshot``
     - refractory period (us)
     - 0.609
     - 0.487
     - 0.464
     - 0.542
     - 0.552
