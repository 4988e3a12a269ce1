Crossings
=========

The five sign-off corners pair slow transistors with high passives and fast
transistors with low passives. The crossings pair them the other way, run the
typical transistors with both passive corners, and run the skewed processes
(sf and fs) at both ends of the supply range. The psr, emission, step and loop
benches are run once at each crossing, outside CI, because they are the
shortest benches that hold the rejection, emission, load-step and stability
rows.

Corners
-------

=======  =======  =======  ===============  ========
Corner   Process  VIN (V)  Temperature (C)  Passives
=======  =======  =======  ===============  ========
tt_high  tt       3.6      27               high
tt_low   tt       3.6      27               low
ss_low   ss       3.0      -40              low
ff_high  ff       5.5      125              high
sf_3v0   sf       3.0      27               typical
sf_5v5   sf       5.5      27               typical
fs_3v0   fs       3.0      27               typical
fs_5v5   fs       5.5      27               typical
=======  =======  =======  ===============  ========

The slow and fast crossings keep the temperature and supply of ss_cold and
ff_hot, so that only the passives change against a corner that is signed off.
Every other crossing is at 27 C.

Results
-------

Every figure below comes from the schematic netlists, in the run given under
Run. Each is the worst value over the row's load and load-capacitance
conditions at that crossing, as signoff sim reported it, against the
specification's limit for the row. A row that signoff could not measure counts
as not met.

=======  =================  ==============  =======  ====  ========================  ======
Corner   Row                Limit           Worst    Unit  Where                     Result
=======  =================  ==============  =======  ====  ========================  ======
tt_high  psr                at least 30     42.65    dB    cload=2e-10 iload=0.001   met
tt_high  emission           at most -20     -29.96   dB    cload=2e-10 iload=0.005   met
tt_high  load_step          at most 0.15    0.04288  V     cload=0 iload=0           met
tt_high  pm_voltage         at least 45     64.4     deg   cload=2e-10 iload=0.0001  met
tt_high  pm_current         at least 60     84.03    deg   cload=2e-10 iload=0.005   met
tt_high  crossover_current  at most 100000  77013    Hz    cload=2e-10 iload=0.005   met
tt_low   psr                at least 30     40.6     dB    cload=2e-10 iload=0.001   met
tt_low   emission           at most -20     -23.88   dB    cload=2e-10 iload=0.005   met
tt_low   load_step          at most 0.15    0.04394  V     cload=0 iload=0           met
tt_low   pm_voltage         at least 45     63.82    deg   cload=2e-10 iload=0.0001  met
tt_low   pm_current         at least 60     81.32    deg   cload=2e-10 iload=0.005   met
tt_low   crossover_current  at most 100000  113406   Hz    cload=2e-10 iload=0.005   missed
ss_low   psr                at least 30     38.98    dB    cload=0 iload=0.001       met
ss_low   emission           at most -20     -23.14   dB    cload=2e-10 iload=0.005   met
ss_low   load_step          at most 0.15    0.03549  V     cload=0 iload=0           met
ss_low   pm_voltage         at least 45     65.36    deg   cload=2e-10 iload=0.0001  met
ss_low   pm_current         at least 60     81.89    deg   cload=2e-10 iload=0.005   met
ss_low   crossover_current  at most 100000  116110   Hz    cload=2e-10 iload=0.005   missed
ff_high  psr                at least 30     42.86    dB    cload=2e-10 iload=0.001   met
ff_high  emission           at most -20     -31.31   dB    cload=0 iload=0.005       met
ff_high  load_step          at most 0.15    0.05153  V     cload=0 iload=0           met
ff_high  pm_voltage         at least 45     64.72    deg   cload=2e-10 iload=0.0001  met
ff_high  pm_current         at least 60     83.48    deg   cload=2e-10 iload=0.005   met
ff_high  crossover_current  at most 100000  74741    Hz    cload=2e-10 iload=0.005   met
sf_3v0   psr                at least 30     39.13    dB    cload=0 iload=0.001       met
sf_3v0   emission           at most -20     -26.16   dB    cload=0 iload=0.005       met
sf_3v0   load_step          at most 0.15    0.04331  V     cload=0 iload=0           met
sf_3v0   pm_voltage         at least 45     64.83    deg   cload=2e-10 iload=0.0001  met
sf_3v0   pm_current         at least 60     82.93    deg   cload=2e-10 iload=0.005   met
sf_3v0   crossover_current  at most 100000  90490    Hz    cload=2e-10 iload=0.005   met
sf_5v5   psr                at least 30     43.14    dB    cload=2e-10 iload=0.001   met
sf_5v5   emission           at most -20     -25.51   dB    cload=2e-10 iload=0.005   met
sf_5v5   load_step          at most 0.15    0.04361  V     cload=0 iload=0           met
sf_5v5   pm_voltage         at least 45     64.8     deg   cload=2e-10 iload=0.0001  met
sf_5v5   pm_current         at least 60     82.9     deg   cload=2e-10 iload=0.005   met
sf_5v5   crossover_current  at most 100000  94552    Hz    cload=2e-10 iload=0.005   met
fs_3v0   psr                at least 30     38.78    dB    cload=0 iload=0.001       met
fs_3v0   emission           at most -20     -26.17   dB    cload=0 iload=0.005       met
fs_3v0   load_step          at most 0.15    0.04322  V     cload=0 iload=0           met
fs_3v0   pm_voltage         at least 45     63.52    deg   cload=2e-10 iload=0.0001  met
fs_3v0   pm_current         at least 60     82.77    deg   cload=2e-10 iload=0.005   met
fs_3v0   crossover_current  at most 100000  91398    Hz    cload=2e-10 iload=0.005   met
fs_5v5   psr                at least 30     42.89    dB    cload=2e-10 iload=0.001   met
fs_5v5   emission           at most -20     -25      dB    cload=2e-10 iload=0.005   met
fs_5v5   load_step          at most 0.15    0.04342  V     cload=0 iload=0           met
fs_5v5   pm_voltage         at least 45     63.49    deg   cload=2e-10 iload=0.0001  met
fs_5v5   pm_current         at least 60     82.75    deg   cload=2e-10 iload=0.005   met
fs_5v5   crossover_current  at most 100000  95240    Hz    cload=2e-10 iload=0.005   met
=======  =================  ==============  =======  ====  ========================  ======

2 of 48 cases did not meet their limits: crossover_current at tt_low (missed),
crossover_current at ss_low (missed).

Run
---

The figures were made at commit 4d9afb7, with signoff 1.6c, by this command::

    tclsh tools/crossings.tcl

It writes build/crossings/alphashunt_crossings.toml, which includes the
project's configuration and adds the crossings as corners, checks it with
``signoff validate``, and then runs each bench at each crossing as::

    signoff sim -j 2 --out build/crossings/runs/CORNER/BENCH build/crossings/alphashunt_crossings.toml BENCH --corner CORNER

The decks and logs of every run are kept in build/crossings/. You can repeat
the run with ``make crossings``, which rewrites this file.
