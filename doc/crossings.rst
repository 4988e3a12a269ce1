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
tt_high  psr                at least 30     42.29    dB    cload=0 iload=0.001       met
tt_high  emission           at most -20     -38.16   dB    cload=2e-10 iload=0.005   met
tt_high  load_step          at most 0.15    0.04292  V     cload=0 iload=0           met
tt_high  pm_voltage         at least 45     64.95    deg   cload=2e-10 iload=0.0001  met
tt_high  pm_current         at least 60     66.9     deg   cload=2e-10 iload=0.005   met
tt_high  crossover_current  at most 100000  56186    Hz    cload=2e-10 iload=0.005   met
tt_low   psr                at least 30     40.26    dB    cload=0 iload=0.001       met
tt_low   emission           at most -20     -33.28   dB    cload=2e-10 iload=0.005   met
tt_low   load_step          at most 0.15    0.04399  V     cload=0 iload=0           met
tt_low   pm_voltage         at least 45     64.43    deg   cload=2e-10 iload=0.0001  met
tt_low   pm_current         at least 60     67.36    deg   cload=2e-10 iload=0.005   met
tt_low   crossover_current  at most 100000  81743    Hz    cload=2e-10 iload=0.005   met
ss_low   psr                at least 30     40.19    dB    cload=0 iload=0.001       met
ss_low   emission           at most -20     -32.43   dB    cload=2e-10 iload=0.005   met
ss_low   load_step          at most 0.15    0.03551  V     cload=0 iload=0           met
ss_low   pm_voltage         at least 45     65.85    deg   cload=2e-10 iload=0.0001  met
ss_low   pm_current         at least 60     68.33    deg   cload=2e-10 iload=0.005   met
ss_low   crossover_current  at most 100000  83959    Hz    cload=2e-10 iload=0.005   met
ff_high  psr                at least 30     42.59    dB    cload=0 iload=0.001       met
ff_high  emission           at most -20     -39.17   dB    cload=2e-10 iload=0.005   met
ff_high  load_step          at most 0.15    0.05158  V     cload=0 iload=0           met
ff_high  pm_voltage         at least 45     65.34    deg   cload=2e-10 iload=0.0001  met
ff_high  pm_current         at least 60     65.69    deg   cload=2e-10 iload=0.005   met
ff_high  crossover_current  at most 100000  53569    Hz    cload=2e-10 iload=0.005   met
sf_3v0   psr                at least 30     40.33    dB    cload=0 iload=0.001       met
sf_3v0   emission           at most -20     -33.97   dB    cload=2e-10 iload=0.005   met
sf_3v0   load_step          at most 0.15    0.0434   V     cload=0 iload=0           met
sf_3v0   pm_voltage         at least 45     65.41    deg   cload=2e-10 iload=0.0001  met
sf_3v0   pm_current         at least 60     67.45    deg   cload=2e-10 iload=0.005   met
sf_3v0   crossover_current  at most 100000  66173    Hz    cload=2e-10 iload=0.005   met
sf_5v5   psr                at least 30     41.92    dB    cload=0 iload=0.001       met
sf_5v5   emission           at most -20     -36.93   dB    cload=2e-10 iload=0.005   met
sf_5v5   load_step          at most 0.15    0.04365  V     cload=0 iload=0           met
sf_5v5   pm_voltage         at least 45     65.41    deg   cload=2e-10 iload=0.0001  met
sf_5v5   pm_current         at least 60     67.03    deg   cload=2e-10 iload=0.005   met
sf_5v5   crossover_current  at most 100000  67831    Hz    cload=2e-10 iload=0.005   met
fs_3v0   psr                at least 30     40.86    dB    cload=0 iload=0.001       met
fs_3v0   emission           at most -20     -33.8    dB    cload=2e-10 iload=0.005   met
fs_3v0   load_step          at most 0.15    0.04335  V     cload=0 iload=0           met
fs_3v0   pm_voltage         at least 45     64.08    deg   cload=2e-10 iload=0.0001  met
fs_3v0   pm_current         at least 60     67.17    deg   cload=2e-10 iload=0.005   met
fs_3v0   crossover_current  at most 100000  66747    Hz    cload=2e-10 iload=0.005   met
fs_5v5   psr                at least 30     42.3     dB    cload=0 iload=0.001       met
fs_5v5   emission           at most -20     -36.75   dB    cload=2e-10 iload=0.005   met
fs_5v5   load_step          at most 0.15    0.04347  V     cload=0 iload=0           met
fs_5v5   pm_voltage         at least 45     64.08    deg   cload=2e-10 iload=0.0001  met
fs_5v5   pm_current         at least 60     66.78    deg   cload=2e-10 iload=0.005   met
fs_5v5   crossover_current  at most 100000  68324    Hz    cload=2e-10 iload=0.005   met
=======  =================  ==============  =======  ====  ========================  ======

Every case met its limit.

Run
---

The figures were made at commit f953695, with signoff 1.6c, by this command::

    tclsh tools/crossings.tcl

It writes build/crossings/alphashunt_crossings.toml, which includes the
project's configuration and adds the crossings as corners, checks it with
``signoff validate``, and then runs each bench at each crossing as::

    signoff sim -j 2 --out build/crossings/runs/CORNER/BENCH build/crossings/alphashunt_crossings.toml BENCH --corner CORNER

The decks and logs of every run are kept in build/crossings/. You can repeat
the run with ``make crossings``, which rewrites this file.
