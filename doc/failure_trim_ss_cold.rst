Leak trim: no range left at ss_cold
===================================

``make trim TRIM_CORNER=ss_cold`` on commit 41d67a9, with the trim then
spanning R x 0.69 to x 1.75 and code 22 untrimmed, ran the trim search on 30
mismatch draws at ss_cold with the resistors' temperature coefficient put
back. The untrimmed tau of the 28 draws that finished lay between 1.250 and
1.393 us, and the search chose code 31 on 18 of them, 30 on nine and 29 on
one. Draw 14 stayed outside the window at the top code, with 1.0535 us
rising and 1.0368 us falling. Over the 28 draws the trimmed tau had a mean of
1.005 us and a 3 sigma of 0.042 us. Draws 25 and 26 stopped with a Python
KeyError because the untrimmed code in ``benches/references.spice`` was
changed while the run was going, so the run wrote no record.

Cause. At ss_cold the nominal devices already need the top code (0.994 us at
code 31), so a draw whose R or Gm lies a little off the mean has no code
left. A 3 sigma draw needs about R x 0.64 to x 0.68.

Fix. The top code now gives R x 0.526 of the untrimmed value, with code 0
still at x 1.75. The step becomes 0.75 / 19 of R, so code 19 gives exactly
the untrimmed resistance, and code 19 is the untrimmed code from here on
(the trim register's reset, every bench and the model). Each side keeps the
same total resistor length: the fixed part went from 2 x 29.23 um to
2 x 21.70 um and the segments from 49.94, 25.38, 13.08, 6.90 and 3.76 um to
57.70, 29.26, 15.02, 7.88 and 4.27 um, each still lengthened for its
switch's 2.7 kOhm. Every row is judged again at code 19 in CI, and
``make trim`` was run again at the three corners on the redrawn leak OTA;
its record names that run.
