# alphashunt

alphashunt is a capless internal regulator for the 1.8 V core rail of a
power-management chip on SKY130, fed from 3.0 V to 5.5 V. A pfet_g5v0d10v5
current source feeds the rail from the input. A 1.8 V PMOS shunt device,
steered by a fast voltage loop, holds the rail at twice the 0.9 V reference and
absorbs the core's current edges on chip. A slow current loop trims the source
until the shunt carries 250 uA, so the supply pin sees the load's average
current and not its edges. The dual-loop concept follows the thesis EMC
oriented ISR design, section 3.1.

## Block diagram

```
 VIN ---+-----------+-------------------+----------------+
        |           |                   |                |
      CDEC      M1 (source)        TA1 (current_gm)   startup
        |           |              SENSE - REF -> GATE   |
 GATE --+-----------+-------------------+----------------+
                    |
 VOUT --------------+------+-----------+-----------+---------- rail
                           |           |           |
 VREF, FB -> voltage_ota -> G -> M2 (shunt)   output_cap   divider -> FB
              (clamp)      CG   1:25 replica -> SENSE
                                IREF -> REF diode
 GND ----------------------+-----------+-----------+
```

| Port | Range | Description |
|---|---|---|
| VIN | 3.0 V to 5.5 V | Input, through 2 ohm and 2 nH of pin and bond wire |
| VOUT | 1.8 V | Regulated core rail, 0 to 5 mA and 0 to 200 pF of load |
| VREF | 0.9 V | Reference for the voltage loop |
| IREF | 10 uA into the pin | Sets the shunt current at 25 times IREF (within 6 % from 10 uA to 20 uA) and biases every block |
| GND | 0 V | Ground and substrate |

## Results

The figures below come from CI's run of 5ba46ce with signoff 1.6c, which CI
repeats on every landing. The
regulator's rows are from `signoff run signoff/alphashunt.toml` over the five
corners (tt, ss_cold, ff_hot, ss_cold_5v5, ff_hot_3v0). In that configuration
the core (source, current_gm, shunt, voltage_ota and output_cap) is simulated
from its extracted layout (capacitance only), and the divider and the start-up
from their schematics with estimated wire loads. Signoff still labels such a
row "on the schematic", because two of the three cells are schematics. The
first line of each run's netlist (`* alphashunt_core, extracted by Magic`)
shows that the core was extracted. The specification asks for the input
current on the schematic, and here it too comes from the extracted core. The
core's own row is from `signoff run signoff/alphashunt_core.toml`. Each figure is the worst over the corners
and conditions of its row.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Edge rejection at the supply pin, 1 MHz train, tt (main_tt) | at least 20 dB | 37.4 dB | tt | extracted core |
| Edge rejection at the supply pin, every corner (main) | at least 20 dB | 30.9 dB | ff_hot_3v0 | extracted core |
| Output over 0 to 5 mA and 3.0 V to 5.5 V | 1.728 V to 1.872 V | 1.7996 V to 1.8001 V | ff_hot, ss_cold | extracted core |
| Output, 3 sigma of 30 mismatch samples | 1.728 V to 1.872 V | 1.7848 V to 1.8170 V | ff_hot, ss_cold | extracted core |
| Supply rejection, DC to 100 MHz, 1 mA | at least 30 dB | 38.8 dB | ff_hot_3v0 | extracted core |
| Supply rejection, drawn core's own configuration | at least 30 dB | 38.8 dB | ff_hot_3v0 | extracted core |
| Emission, 1 MHz to 100 MHz | at most -20 dB | -29.6 dB | ff_hot_3v0, 5 mA, 200 pF | extracted core |
| Voltage loop phase margin | at least 45 deg | 64.4 deg | tt, 0.1 mA, 200 pF | extracted core |
| Current loop phase margin | at least 60 deg | 64.9 deg | ff_hot, 5 mA, 200 pF | extracted core |
| Current loop crossover | at most 100 kHz | 70.6 kHz | ff_hot, 5 mA, 200 pF | extracted core |
| 150 uA load step, 2 ns edges | at most 150 mV | 53 mV | ff_hot, 0 mA | extracted core |
| Settling from 100 us after a 10 us supply ramp | at most 2 % | 0.0002 % | ss_cold | extracted core |
| Input current at zero load | at most 700 uA | 332 uA | tt | extracted core |
| Model against transistors, rejection at 1 MHz, 1 mA | at most 3 dB | 0.28 dB | ss_cold | model and extracted core |
| Output peak at start-up (own row) | at most 1.95 V | 1.836 V | tt, 5 mA, 200 pF | extracted core |
| Output at the end of start-up (own row) | at least 1.728 V | 1.7997 V | ff_hot | extracted core |
| Voltage loop gain at 1 Hz (own row) | at least 40 dB | 61.9 dB | ss_cold | extracted core |
| Least shunt current on the load ramp (own row) | at least 50 uA | 52.5 uA | ss_cold | extracted core |
| Output deviation on the load ramp (own row) | at most 150 mV | 64 mV | ff_hot | extracted core |
| Load step, mean plus 3 sigma of 30 samples (own row) | at most 150 mV | 47 mV | ss_cold | extracted core |
| Ramp deviation, mean plus 3 sigma of 30 samples (own row) | at most 150 mV | 120 mV | ss_cold | extracted core |
| Least shunt current on the ramp, mean less 3 sigma of 30 samples (own row) | at least 50 uA | 35.9 uA, open | ss_cold, 0 pF | extracted core |
| Engaged gate clamp's phase margin (own row) | at least 45 deg | 53.6 deg | ff_hot | extracted core |
| Source output admittance at 1 MHz, 1.35 and 5.35 mA (own row) | at most 30 uS | 73.0 uS, open | ff_hot_3v0, 5.35 mA | extracted core |
| Supply step 3.0 V to 5.5 V and back, 1 us edges (own row) | at most 79 mV | 27 mV | ff_hot, 5 mA | extracted core |
| Output peak, VREF 60 us late, VREF lost, IREF lost (own rows) | at most 1.95 V | 1.839 V | ff_hot_3v0, IREF lost | extracted core |
| Recovery once the reference returns (own rows) | at most 2 % | 0.019 % | ff_hot, VREF late | extracted core |
| Vsd margin of M1 and of M1C (own rows) | at least 0 V | 0.108 V and 0.211 V | ff_hot_3v0 | extracted core |
| Margin of the 1.8 V devices against 1.95 V (own row) | at least 0 V | 0.150 V | ss_cold | extracted core |
| Margin of the 5 V devices against 5.5 V (own row) | at least 0 V | 0.7 mV | ff_hot | extracted core |
| OTA transconductance, block simulation at 1 mA (own row) | at least 80 uS | 103 uS | ff_hot, ff_hot_3v0 | extracted core |

The rows below were added later. Their figures come from CI's run of 1b2f9ff
(extracted core, worst over the row's corners and conditions).

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Real part of VIN's impedance at its resonant peak, 2 ohm and 2 nH, 0 to 5 mA (own row) | 0 to 1 kohm | 125 ohm to 166 ohm | ff_hot_3v0, 5 mA | extracted core |
| Growth of a 1 mA, 1 ns kick into VIN, 5 mA (own row) | at most 1 | 1.1e-6 | ff_hot_3v0 | extracted core |
| 150 uA step 10 to 80 us into the load ramp (own row) | at most 150 mV | 643 mV, open | ff_hot_3v0, 10 us, 0 pF | extracted core |
| Shunt current at zero load over 25 times IREF (own row) | at most 1.5 | 1.086 | ss_cold_5v5 | extracted core |
| The same, 30 samples at ss, 125 C, 5.5 V (own row) | at most 1.5 | 0.965 to 1.132 | ss, 125 C | extracted core |
| VOUT at which the start-up lets go, -40 C to 125 C, 10 and 16 uA of IREF (own rows) | at most 1.7 V | 1.638 V, 1.683 V on 30 samples | ss, 125 C, 16 uA | schematic |

Three rows are open and stand in `signoff/pending` with their figures. The
source's output admittance misses at the 3.0 V corners, the least shunt
current on the ramp misses under mismatch, and a load step early in the load
ramp moves the output too far, because the current loop lags the load there.
The design notes record the attempts made on each. Every part of the
specification is built, so the list holds no other item of the regulator. The
stretch row for emission (-26 dB) is met, and the one
for rejection (40 dB) is missed at 38.8 dB. The crossings of process, passives
and supply that the corners leave out are in doc/crossings.rst, where every
case meets its limit. doc/datasheet.md gives every row with its least,
typical and greatest figure and its source, and the model's comparison.

The two sign-off commands and their verdicts in that run:

| Command | Verdict |
|---|---|
| `signoff run signoff/alphashunt.toml` | SIGNOFF OPEN at 5ba46ce: 39 rows, 37 met, the two open rows above failed and are on the list; both planted faults caught. At 1b2f9ff the run failed on the overstress rows at tt, whose operating point fell over to a transient one; 25b566e mends the deck, and that whole run was not repeated |
| `signoff run signoff/alphashunt_core.toml` | SIGNOFF PASS: DRC, LVS, extraction, the core's rejection row and the layout fault |

## Running it

Run the main job, the 1 MHz train of load steps, at the typical corner:

    make sim

Pass the measurement code's tests (this is what CI calls, with the whole sign-off):

    make test

`make bench BENCH=psr CORNER=ss_cold` runs any bench at one corner, and
`make signoff` runs the whole sign-off of the regulator. Every target that runs
a bench first builds the core layout and, where a bench needs it, the compiled
model, whenever either is missing or older than its source, so a fresh clone
can run `make sim` at once. CI (`bash .ci/run`) runs the tests, builds the
layout and the model, and runs every configuration in signoff/ whole (the
regulator, its core, the macro and the macro's reference at its crossings). It
prints the user plus system time of each step and of the whole run, which must
stay under 200 CPU-minutes so that a machine with two cores still finishes
inside CI's 120 minutes. On a clean clone at 1b2f9ff it took 46 minutes on 8
cores, with the machine otherwise idle (355 passed, 1 failed, the overstress
rows above), and 197.2 CPU-minutes:

| Step | CPU-minutes |
|---|---|
| make test | 0.8 |
| make layout model | 0.1 |
| signoff run signoff/alphashunt.toml | 157.5 |
| signoff run signoff/alphashunt_core.toml | 2.2 |
| signoff run signoff/alphashunt_macro.toml | 36.5 |
| signoff run signoff/alphashunt_reference.toml | 0.1 |

`make crossings` runs the psr, emission, step and loop benches once at the
crossings of process, passives and supply that the five corners leave out, and
records the result in doc/crossings.rst. It is not part of CI, takes about two
minutes, and exits with an error when a case misses its limit.
`make sweeps` characterises the model with the model bench at the tt, ss_cold
and ff_hot processes, at four supplies and three temperatures, then sweeps
each card over the load from 0 to 5 mA at 0 and 200 pF, and records the worst
rejection and emission of each point in doc/sweeps.rst with two plots. It is
not part of CI, took 5.8 minutes with `SWEEP_JOBS=8` at 23a05e0, and exits
with an error when a limit misses (there, one point at 5 mA, which the
datasheet describes).
`make model` compiles the Verilog-A model with OpenVAF, and `make datasheet
RUN="CI run at COMMIT"` writes the datasheet's table from a whole sign-off run
in build/.

## Core layout

The core (source, current_gm, shunt, voltage_ota and output_cap) is drawn by
one Magic script, `layout/alphashunt_core.tcl`, which places the kit's device
generators and wires them with shapes that the script states itself. Every
device size and capacitor count is set in the table at the top of the script.
Build the layout, then check it:

    make layout
    signoff run signoff/alphashunt_core.toml

`make layout` writes `build/layout/alphashunt_core.gds` in about 3 s, and does
nothing while the GDS is newer than the script. The
sign-off run (DRC in the kit's KLayout deck and in Magic's full rules, LVS,
extraction with capacitance and the psr bench on the extracted core over five
corners) takes about a minute on two cores. `make layout-png` draws
`doc/layout.png` from the built GDS.

![Core layout](doc/layout.png)

The capacitors fill the upper part: CG, the output capacitor, CDEC and CCAS
side by side in rows of 30 um by 30 um units. Their bottom plates are merged
into a ground sheet and a VIN sheet. The transistors lie below them: the OTA
with the sense diodes and M2 at the left, then TA1 with its input filter, then
M1 and M1C in two rows inside a substrate ring of their own. Each group is a
stack of bands of generated devices, each device in its own guard ring. Source
and drain stripes rise on met1 to met2 bars above a band and gate contacts fall
to bars below it. The bars end on met3 tracks in a channel beside the group,
and met4 lanes join the channels.

| Matched devices | Arrangement |
|---|---|
| TA1 input pair | ABBA over four wells of its own (body on source), a dummy at each end of every diffusion |
| TA1 NMOS diodes and sinks, PMOS mirror | Common centroid over two rows, dummies at the row ends |
| Sense and reference diodes | Interleaved by pairs in one row, ABBA, dummies at the ends |
| M2 and its 1:25 replica | The replica's two pairs at a quarter and three quarters of M2's row |
| OTA input pair, clamp pair | ABBA with dummies at the ends |
| Clamp mirror | ABBA around two ground stripes |
| OTA folded sources and mirror | Interleaved by pairs in one row, dummies at the ends |

Results of `signoff run signoff/alphashunt_core.toml`:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS | match, 14 ports |
| Area | 160,220 um2, over the 0.12 mm2 budget, because CDEC, CCAS and TA1's filter capacitor take 45 MIM units since the cascode |
| Supply rejection at 1 mA, extracted, worst of five corners and 0 or 200 pF | 38.8 dB at ff_hot_3v0 (limit 30 dB), CI run at 5ba46ce |
| Planted layout fault (CDEC's and CCAS's bottom plates on ground) | caught by LVS |

The schematic's nf and junction areas follow the fingers drawn. The dummy
fingers, whose three terminals share one net, are dropped by LVS and kept in
the extracted netlist.

## The macro

alphashunt_macro is the view that a chip integrates. It wraps the regulator's
blocks with a reverse-supply switch and an on-chip reference, so it needs only
VIN, VOUT and GND. The regulator with bench references stays as it is, with its
locked configuration.

```
 pin VIN --- reverse_switch --- VINT ---+------------------+---------------------------+
                                        |                  |                           |
                                    reference        source, current_gm,         bottom plates of
                                  VREF 0.9 V, IREF    startup (on VINT)           CDEC and CCAS
                                        |
                                        +--- VREF, IREF ---> voltage_ota, shunt
 VOUT ---------------------------------------------------- rail, output_cap, divider -> FB
```

| Port | Range | Description |
|---|---|---|
| VIN | -5.5 V to 5.5 V, regulating from 3.0 V | Supply pin, through 2 ohm and 2 nH |
| VOUT | 1.80 V, 0 to 5 mA, 0 to 200 pF | Regulated core rail |
| GND | 0 V | Ground and substrate |

The reverse switch (cells/reverse_switch.spice) is a series pfet_g5v0d10v5
(W/L 2400/0.5) from the pin to VINT with its gate on GND. Its well is held on
the pin by a small PMOS gated from GND, and on VINT by one gated from the pin
when the pin is reversed. A third small PMOS, also gated from the pin, ties VINT
to ground while the pin is reversed, because nothing else holds it there. The
reference (cells/reference.spice) is a bandgap on the kit's vertical PNP
(pnp_05v5_W3p40L3p40, 1 to 24 in a 5 by 5 array) with g5v0d10v5 mirrors and
its own start-up, supplied from VINT. It gives VREF through a two-stage
low-pass whose 8 Mohm stage is bypassed until the core has settled, and it
sources IREF (about 12.4 uA at tt) into the shunt's reference diode. IREF is
made from a voltage that follows res_high_po's temperature coefficient across
a res_high_po, so its spread is mostly the resistor's. The macro's top level
is cells/alphashunt_macro.spice, and its new routes (VINT, VREF, IREF) carry
estimated wire loads beside the schematic-only cells.

Run any bench of the macro at one corner, or its whole sign-off:

    make bench CONFIG=signoff/alphashunt_macro.toml BENCH=startup CORNER=ff_hot
    make signoff CONFIG=signoff/alphashunt_macro.toml

`make events` runs a 1 ms supply ramp and a dip of the supply to 2.0 V for
20 us at the five corners, outside CI, and records the result in
doc/supply_events.rst once every case has run. Its run at e3fdda5 was stopped
at ff_hot_3v0, where one 1 ms ramp had taken 13 CPU-minutes, so that record is
not written yet. The dip met its rows at the four corners that ran, and the
1 ms ramp missed its settling row at tt (2.24 %) and ff_hot (8.26 %), because
the reference's filter bypass opens before the supply has risen. Both stand on
signoff/pending, and the design notes give the cause.

### Results of the macro

The figures below come from CI's run of 51aef21 with signoff 1.6c, from
`signoff run signoff/alphashunt_macro.toml` over the five corners of the
regulator's lock. The configuration lists leaf cells only: the core with its
layout key, simulated from its extraction (capacitance only), and the reverse
switch, the reference, the divider and the start-up as schematics with
estimated wire loads. Every bench of the macro prints core_extracted, which is 1
when its run's netlist holds the extracted core, and its own row holds it to
1. The reference's benches simulate the reference alone, loaded by a copy of
the shunt's reference diode. Each figure is the worst over the corners and
conditions of its row. doc/datasheet.md gives every row.

| Row | Limit | Worst | At |
|---|---|---|---|
| Load edges kept off the supply pin, 1 MHz train, tt | at least 20 dB | 39.2 dB | tt |
| Load edges kept off the supply pin, every corner | at least 20 dB | 33.2 dB | ff_hot_3v0 |
| Output over 0 to 5 mA and 3.0 V to 5.5 V, untrimmed | 1.728 V to 1.872 V | 1.7938 V to 1.8033 V | ff_hot, tt |
| Output, 3 sigma of 30 mismatch samples, untrimmed | 1.728 V to 1.872 V | 1.7624 V to 1.8368 V | ff_hot, ss_cold |
| Supply rejection, DC to 100 MHz, 1 mA | at least 30 dB (stretch 40 dB) | 37.6 dB | ff_hot_3v0, 0 pF |
| Emission, 1 MHz to 100 MHz | at most -20 dB (stretch -26 dB) | -31.9 dB | ff_hot_3v0, 5 mA, 200 pF |
| Voltage loop phase margin | at least 45 deg | 63.9 deg | ff_hot_3v0, 0.1 mA, 200 pF |
| Current loop phase margin | at least 60 deg | 67.4 deg | ss_cold_5v5, 5 mA, 200 pF |
| Current loop crossover | at most 100 kHz | 62.3 kHz | ff_hot, 5 mA, 200 pF |
| Settling from 100 us after a 10 us supply ramp | at most 2 % | 0.035 % | ff_hot, 0 mA |
| Output peak at start-up | at most 1.95 V | 1.803 V | tt |
| Input current at zero load, with the reference | at most 700 uA | 498 uA (CI run at 1b2f9ff) | ff_hot |
| Least shunt current on the load ramp, at the lowest IREF | at least 50 uA | 64.1 uA | ss_cold, 200 pF |
| Output noise, 10 Hz to 100 kHz | at most 150 uV rms | 122 uV rms | ff_hot |
| VREF, 3 sigma of 30 samples, -40 C to 125 C | 0.882 V to 0.918 V | 0.8830 V to 0.9154 V | ff_hot, ss_cold |
| IREF, every corner, -40 C to 125 C, 3.0 V to 5.5 V | 10 uA to 16 uA | 11.03 uA to 14.18 uA | ss_cold, ff_hot |
| IREF, 3 sigma of 30 samples | 10 uA to 16 uA | 10.80 uA to 14.36 uA | ss_cold, ff_hot |
| IREF at the ss_low and ff_high crossings | 10 uA to 16 uA | 10.57 uA to 14.78 uA | ff_high, ss_low |
| VREF and REF below VINT, DC to 100 MHz | at least 66 dB and 60 dB | 77.0 dB and 63.4 dB | ff_hot_3v0 |
| IREF within 10 % after the supply passes 3.0 V | at most 20 us | 10.4 us | ss_cold_5v5 |
| VREF's peak at start-up, 10 us and 1 us ramps | at most 0.918 V | 0.9016 V | tt |
| Pin current, pin at -5.5 V | at most 10 uA | 42 nA | ff_hot |
| Output, pin at -5.5 V | at least -0.3 V | -0.46 uV | ff_hot |
| Recovery once the pin returns to 3.6 V, and its peak | at most 2 %, at most 1.95 V | 0.35 %, 1.803 V | ff_hot, tt |
| Margin of the 1.8 V and the 5 V devices, forward | at least 0 V | 0.147 V and 0.8 mV | tt, ss_cold_5v5 |
| Margin of the 1.8 V and the 5 V devices, pin reversed | at least 0 V | 1.95 V and 0 V | every corner |
| Drop across the reverse switch, 3.0 V and 5 mA | at most 30 mV | 20.7 mV | ff_hot |
| Vsd margin of M1 and of M1C behind the switch | at least 0 V | 0.190 V and 0.022 V | ss_cold, ff_hot_3v0 |
| Current into VOUT held at 1.8 V with the pin at 0 V | none yet | 29.5 mA to 43.4 mA | every corner |

In that run every row was met, and `signoff run signoff/alphashunt_macro.toml`
gave SIGNOFF PASS with its planted fault (the reference's PNP ratio lost, which
takes IREF to 4.9 uA) caught by the iref_min row. The stretch rejection of
40 dB is missed at 37.6 dB, and the stretch emission of -26 dB is met. The
macro's rejection at ff_hot_3v0 is 1.2 dB under the regulator's 38.8 dB, a
little more than the 1 dB that the plan allowed for the reference, because REF
is only 63.4 dB below VINT there. `signoff run
signoff/alphashunt_reference.toml` (SIGNOFF PASS) runs the reference at the
ss_low and ff_high crossings, which the five corners leave out.

Later rows of the macro, from CI's run of 1b2f9ff: the pin's resonance is
damped (54 ohm to 78 ohm at its peak), the shunt current at zero load stays
within 0.976 to 1.162 times 25 x IREF on 30 samples at ss, 125 C and 5.5 V,
and a 150 uA step 10 us into the load ramp moves the output 481 mV at
ss_cold against 150 mV. That row is open on the pending list, so the macro's
configuration now gives SIGNOFF OPEN.

The macro's configuration took 34.5 CPU-minutes in that run. The table gives
each bench's runs and the sum of their run times (wall time of single-threaded
ngspice runs, 8 at a time, while `make events` shared the machine, so the sum
is above the CPU time). The overstress check runs as a command and is not
timed by run.

| Bench | Runs | Run time (s) |
|---|---|---|
| dc | 66 | 790 |
| startup | 10 | 459 |
| reverse | 5 | 441 |
| main | 5 | 408 |
| loop | 10 | 185 |
| emission | 20 | 121 |
| reference_dc | 210 | 88 |
| psr | 10 | 77 |
| ramp | 2 | 63 |
| headroom | 5 | 45 |
| noise | 5 | 38 |
| backfeed | 5 | 21 |
| reference_startup, reference_noise, reference_psr, resistor_noise | 20 | 18 |

The reverse switch, the reference and the new routes are not drawn yet, and the
trim is not built. Both stand on signoff/pending as parts not built.

## Tools

The project needs ngspice 45, tclsh 8.6 with tcllib and tcltest, OpenVAF,
Magic, gnuplot, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. `signoff run
signoff/alphashunt.toml` judges the benches over the corners and mismatch
against the locked limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
on the list of open items in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block, with the reason for each size beside the device |
| benches | ngspice testbenches, the shared testbench front end, the model bench's decks in benches/model, and the macro's benches in benches/macro |
| model | The Verilog-A model of the regulator |
| tools | Tcl measurement code: the loop gain by double injection, the 1 MHz component of the currents, the overstress check, the extracted-core figure of a run, the model's characterisation, the sweeps, the crossings and supply events, the plots and the datasheet table |
| tests | tcltest suite, its inputs in tests/cases, and the planted faults in tests/faults |
| signoff | The sign-off configurations of the regulator, its core, the macro and the macro's reference at its crossings, the locked limits and the open items |
| doc | The datasheet with its plots, the model, the records of the sweeps, crossings and supply events, the design review and the design notes |
