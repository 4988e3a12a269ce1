# alphashunt datasheet

alphashunt is a capless internal regulator for the 1.8 V core rail of a power-management chip on SKY130. It runs from a 3.0 V to 5.5 V input and needs no external capacitor. The core's fast current edges are absorbed on chip, so they are kept off the supply pin by at least 20 dB from 1 MHz to 100 MHz, and supply disturbances are held at least 30 dB below the rail from DC to 100 MHz.

## How it works

A series LDO passes every load edge through its pass device into the input pin and its bond wire, and its rejection collapses above the loop bandwidth. alphashunt separates the two jobs with two loops.

A high-impedance g5v0d10v5 PMOS current source (M1 with its cascode M1C) feeds the rail from VIN. Its gate GATE is decoupled to VIN by CDEC, so supply ripple does not modulate its current. A 1.8 V PMOS shunt device M2 from the rail to ground absorbs the difference between the source current and the load. The fast voltage loop, a folded-cascode OTA supplied from the rail, compares the res_high_po divider's tap FB (ratio 0.5) with VREF and steers the gate G of M2. CG holds G at high frequency, so M2 answers a load edge by itself as a source follower.

The slow current loop makes the source follow the load's average. A 1:25 replica of M2 feeds the sense diode (SENSE), which is compared with the reference diode that IREF feeds (REF). The degenerated transconductor TA1 integrates the difference on GATE until M2 carries 25 times IREF, 250 uA, at any load. The supply pin therefore carries the load's average current and not its edges.

An active clamp holds G low enough that M2 keeps conducting (about 30 uA at least) during a load step or a load ramp. Note that the clamp does not keep the rail regulated: a 150 uA step that comes within about 40 us of the start of a full-range load ramp takes M2 to the clamp, because the current loop then lags the load by over 100 uA, and the output falls by up to 643 mV (ff_hot_3v0, 0 pF, CI run at 1b2f9ff, extracted core), against the 150 mV limit. Steps 80 us or more into the ramp meet the limit. At power-up the start-up circuit pulls GATE down until VOUT passes about 1.3 V to 1.6 V and the shunt is fed, and it pulls GATE down again if the shunt current starves. Within the operating conditions, the output never rises above 1.95 V, the rating of the 1.8 V devices. The rail carries a 100 pF cap_mim_m3_1 output capacitor.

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

The drawn core contains the source, TA1, the shunt device with its sense and reference diodes, the OTA with its clamp, and the output capacitor. The divider and the start-up circuit are placed beside it.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VIN | supply | 3.0 V to 5.5 V | Input, reached through the pin and bond wire |
| VOUT | output | 1.80 V within 4 % | Regulated core rail, 0 to 5 mA and 0 to 200 pF of load |
| VREF | input | 0.9 V | Reference of the voltage loop |
| IREF | input | 10 uA into the pin | Sets the shunt current at 25 times IREF and biases every block |
| GND | ground | 0 V | Ground and substrate |

You must supply VREF and IREF. The rail settles at twice VREF, and every bias current scales with IREF. IREF is 10 uA nominally, and the shunt current follows 25 times IREF within 6 % for IREF from 10 uA to 20 uA (quiescent bench at ss, 125 C, 5.5 V and at ff_hot, signoff sim on the extracted core). Above about 20 uA at slow process and 125 C the start-up no longer lets go of GATE. If VREF arrives late or is lost, or IREF is lost under load, the output stays below 1.95 V and returns to regulation once the reference is back.

## Operating conditions

| Condition | Range |
|---|---|
| Input VIN | 3.0 V to 5.5 V, through 2 ohm and 2 nH |
| Temperature | -40 C to 125 C |
| Load current | 0 to 5 mA, from a transistor sink |
| Load capacitance | 0 to 200 pF |
| Fast load steps | up to 150 uA, with edges of 2 ns or more |
| Full-range load changes | 200 us or slower |
| IREF | 10 uA |
| VREF | 0.9 V |

Every figure below is simulated at five corners of process, supply, temperature and passives.

| Corner | Process | VIN | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 3.6 V | 27 C | typical |
| ss_cold | slow | 3.0 V | -40 C | high |
| ff_hot | fast | 5.5 V | 125 C | low |
| ss_cold_5v5 | slow | 5.5 V | -40 C | high |
| ff_hot_3v0 | fast | 3.0 V | 125 C | low |

The output rows sweep VIN over both ends at each process, so they run at the first three corners. Rows under mismatch take the mean and 3 sigma of 30 samples with fixed seeds.

## Electrical characteristics

The table is generated by `make datasheet` from a whole sign-off run of both configurations. Each row gives its limit and the least, typical and greatest figure over the row's corners and load conditions. A row that misses its limit is marked open with its worst figure. A stretch row is a harder goal, which is reported and gates nothing. The source column says whether a figure was simulated with the core from its extracted layout (capacitance only) or from its schematic. The divider and the start-up circuit are always simulated from their schematics with estimated wire loads.

<!-- characteristics: begin (generated by tools/datasheet.tcl) -->
| Characteristic | Limit | Least | Typical | Greatest | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| Load edges kept off the supply pin, 1 MHz train of 150 uA steps, typical | at least 20 | 37.347 | 37.347 | 37.347 | dB | met | extracted |
| Load edges kept off the supply pin, 1 MHz train of 150 uA steps | at least 20 | 30.889 | 37.347 | 41.036 | dB | met | extracted |
| Output, lowest over 0 to 5 mA | at least 1.728 | 1.7996 | 1.7999 | 1.8001 | V | met | extracted |
| Output, highest over 0 to 5 mA | at most 1.872 | 1.7997 | 1.8 | 1.8001 | V | met | extracted |
| Output, lowest over 0 to 5 mA, mean less 3 sigma of mismatch | at least 1.728 | 1.7873 | 1.7878 | 1.8142 | V | met | extracted |
| Output, highest over 0 to 5 mA, mean plus 3 sigma of mismatch | at most 1.872 | 1.7873 | 1.814 | 1.8142 | V | met | extracted |
| Supply rejection, least from DC to 100 MHz, 1 mA load | at least 30 | 38.69 | 43.122 | 45.747 | dB | met | extracted |
| Supply rejection, least from DC to 100 MHz, 1 mA load (stretch) | at least 40 | 38.69 | 43.122 | 45.747 | dB | missed at 38.69 dB | extracted |
| Supply current over load current, greatest from 1 MHz to 100 MHz | at most -20 | -49.29 | -35.956 | -29.559 | dB | met | extracted |
| Supply current over load current, greatest from 1 MHz to 100 MHz (stretch) | at most -26 | -49.29 | -35.956 | -29.559 | dB | met | extracted |
| Voltage loop phase margin, double injection, both loops closed | at least 45 | 64.404 | 64.404 | 78.567 | deg | met | extracted |
| Current loop phase margin, double injection, both loops closed | at least 60 | 64.868 | 66 | 83.151 | deg | met | extracted |
| Current loop crossover | at most 100 | 15.399 | 61.492 | 70.565 | kHz | met | extracted |
| Output deviation for a 150 uA load step with 2 ns edges, either direction | at most 150 | 26.569 | 43.953 | 53.503 | mV | met | extracted |
| Output error against its final value from 100 us after a 10 us supply ramp | at most 2 | 0 | 5.5558e-05 | 0.00016666 | % | met | extracted |
| Input current at zero load, settled | at most 700 | 331.8 | 331.8 | 331.8 | uA | met | extracted |
| Model against transistors, supply rejection at 1 MHz, 1 mA load | at most 3 | 0.13191 | 0.20907 | 0.27606 | dB | met | model |
| Output peak after a 10 us supply ramp, held within the thin-oxide rating | at most 1.95 | 1.8032 | 1.8367 | 1.8367 | V | met | extracted |
| Output at the end of the start-up run, so a rail that stalls below regulation is caught | at least 1.728 | 1.7997 | 1.7999 | 1.8001 | V | met | extracted |
| Voltage loop gain at 1 Hz, both loops closed, with the gate clamp in place | at least 40 | 61.856 | 63.253 | 63.693 | dB | met | extracted |
| Least shunt current over a 0 to 5 mA load ramp of 200 us with a 150 uA step on it | at least 50 | 52.444 | 56.135 | 64.497 | uA | met | extracted |
| Output deviation over the load ramp and the step on it | at most 150 | 38.755 | 56.266 | 64.404 | mV | met | extracted |
| Output deviation for a 150 uA step with 2 ns edges placed 10, 20, 40 and 80 us into a 0 to 5 mA load ramp of 200 us | at most 150 | 61.555 | 605.97 | 642.96 | mV | open at 642.96 mV | extracted |
| Output deviation for a 150 uA load step with 2 ns edges, mean plus 3 sigma of mismatch | at most 150 | -32.346 | n/a | 115.34 | mV | met | extracted |
| Output deviation over the load ramp and the step on it, mean plus 3 sigma of mismatch | at most 150 | 9.4347 | n/a | 106.28 | mV | met | extracted |
| Least shunt current over the load ramp and the step on it, mean less 3 sigma of mismatch | at least 50 | 35.067 | n/a | 73.047 | uA | open at 35.067 uA | extracted |
| Shunt device's current at zero load over 25 times IREF, settled from the operating point | at most 1.5 | 1.0451 | 1.0567 | 1.0859 |  | met | extracted |
| Shunt device's current at zero load over 25 times IREF, every one of 30 mismatch samples, slow process at 125 C and 5.5 V | at most 1.5 | 0.96487 | n/a | 1.1318 |  | met | extracted |
| VOUT at which the start-up lets go of GATE with the shunt fed, start-up cell alone, -40 C and 125 C, 10 uA and 16 uA of IREF | at most 1.7 | 1.2812 | 1.5263 | 1.638 | V | met | schematic |
| VOUT at which the start-up lets go of GATE, every one of 30 mismatch samples, slow process at 125 C and 5.5 V with 16 uA of IREF | at most 1.7 | 1.6176 | n/a | 1.6834 | V | met | schematic |
| Gate clamp phase margin while engaged, double injection between G and the clamp input, rail held sag below 1.8 V | at least 45 | 53.597 | 56.487 | 76.471 | deg | met | extracted |
| Least margin of any 1.8 V device of the regulator against 1.95 V between two terminals, operating point | at least 0 |  |  |  | V | not measured: 1 of 10 runs gave no value: at tt iload=0, the command of bench overstress exited with 1: overstress: ngspice reported: Note: Transient op started (see /work/ci-clone/build/signoff/alphashunt/spec/overstress/tt_iload_0/overstress.log); see build/signoff/alphashunt/spec/overstress/tt_iload_0/command.log |  |
| Least margin of any 5 V device of the regulator against 5.5 V between two terminals, operating point | at least 0 |  |  |  | V | not measured: 1 of 10 runs gave no value: at tt iload=0, the command of bench overstress exited with 1: overstress: ngspice reported: Note: Transient op started (see /work/ci-clone/build/signoff/alphashunt/spec/overstress/tt_iload_0/overstress.log); see build/signoff/alphashunt/spec/overstress/tt_iload_0/command.log |  |
| Vsd of the pass device M1 less its saturation voltage, operating point, so a positive margin keeps it saturated | at least 0 |  |  |  | V | not measured: 1 of 10 runs gave no value: at tt iload=0, the command of bench overstress exited with 1: overstress: ngspice reported: Note: Transient op started (see /work/ci-clone/build/signoff/alphashunt/spec/overstress/tt_iload_0/overstress.log); see build/signoff/alphashunt/spec/overstress/tt_iload_0/command.log |  |
| Vsd of the cascode M1C less its saturation voltage, operating point, so a positive margin keeps it saturated | at least 0 |  |  |  | V | not measured: 1 of 10 runs gave no value: at tt iload=0, the command of bench overstress exited with 1: overstress: ngspice reported: Note: Transient op started (see /work/ci-clone/build/signoff/alphashunt/spec/overstress/tt_iload_0/overstress.log); see build/signoff/alphashunt/spec/overstress/tt_iload_0/command.log |  |
| Output admittance of the drawn source at 1 MHz, at 1.35 mA and 5.35 mA, taken at the supply pin of the extracted core with the rail held and TA1's input on REF | at most 30 | 6.4272 | 32.675 | 73.083 | uS | open at 73.083 uS | extracted |
| Output deviation for a supply step between 3.0 V and 5.5 V and back with 1 us edges, from the end nearer the corner's VIN, 30 dB below the step | at most 79 | 1.084 | 15.903 | 27.819 | mV | met | extracted |
| Output peak over a 10 us supply ramp with VREF arriving 60 us after it | at most 1.95 | 1.7997 | 1.8 | 1.8041 | V | met | extracted |
| Output error against 1.8 V from 100 us after the late VREF arrives | at most 2 | 0.0035556 | 0.0035556 | 0.018778 | % | met | extracted |
| Output peak with VREF pulled to 0 V for 100 us after settling, and returning | at most 1.95 | 1.7997 | 1.8225 | 1.8225 | V | met | extracted |
| Output error against its value before the loss, from 100 us after VREF returns | at most 2 | 0 | 0.024674 | 0.024674 | % | met | extracted |
| Output peak with IREF removed for 100 us under a 5 mA load, and returning | at most 1.95 | 1.8178 | 1.8361 | 1.8402 | V | met | extracted |
| Output error against its value before the loss, from 100 us after IREF returns | at most 2 | 0 | 0 | 0 | % | met | extracted |
| Output peak with IREF removed under 5 mA and the load ramped to 0 in 200 us before IREF returns | at most 1.95 | 1.8143 | 1.8231 | 1.8356 | V | met | extracted |
| Output error at no load against its value at 5 mA before the loss, from 100 us after IREF returns | at most 2 | 0 | 5.5558e-05 | 0.00022221 | % | met | extracted |
| OTA transconductance from FB to G, block simulation at the model's 1 mA load, which sets the voltage loop's crossover near 1 MHz with CG | at least 80 | 103.08 | 124.27 | 140.27 | uS | met | extracted |
| Real part of the impedance at VIN at its resonant peak with the supply's 2 ohm and 2 nH, positive for a damped pin and at most 1 kohm to keep 1 mS of net damping | at least 0, at most 1000 | 124.99 | 133.02 | 166.27 | ohm | met | extracted |
| Supply current swing 50 ns to 60 ns after a 1 mA, 1 ns kick into VIN over its swing 5 ns to 15 ns after | at most 1 | 2.0903e-07 | 7.9931e-07 | 1.1245e-06 |  | met | extracted |
| Supply rejection, least from DC to 100 MHz, 1 mA load, with the core drawn and extracted | at least 30 | 38.69 | 43.122 | 45.747 | dB | met | extracted |

Figures from the CI run at 1b2f9ff. Typical is the worst figure at tt (n/a where the row is not run at tt), and least and greatest are taken over every corner and condition of the row. The four operating-point rows of the overstress check were not measured in that run, because at tt with no load the operating point fell over to a transient one, which the check refuses. The deck was mended at 25b566e, and `signoff sim` of the overstress bench there gives 0.150 V, 0.66 mV, 0.108 V and 0.211 V at worst (extracted core); the whole CI run was not repeated after it.
<!-- characteristics: end -->

## Typical performance

The plots are drawn by `make plots` from the same run, on the extracted core.

![Supply rejection](plots/psr.png)

Supply rejection at 1 mA and 0 pF over the five corners (CI run at 5ba46ce, extracted core). The least rejection falls near 2 MHz, where the rail's admittance has its minimum.

![Emission](plots/emission.png)

Supply-pin current over load current at 5 mA and 0 pF over the five corners (CI run at 5ba46ce, extracted core).

![Voltage loop gain](plots/loop_voltage.png)

Voltage loop gain at tt, 0.1 mA and 5 mA, by double injection with both loops closed (CI run at 5ba46ce, extracted core).

![Current loop gain](plots/loop_current.png)

Current loop gain at tt, 0.1 mA and 5 mA, by double injection with both loops closed (CI run at 5ba46ce, extracted core).

![Load step](plots/step.png)

Output for a 150 uA load step with 2 ns edges at tt, no load and 0 pF (CI run at 5ba46ce, extracted core).

![Start-up](plots/startup.png)

Start-up from a 10 us supply ramp at tt, 5 mA and 0 pF, with the input current on the right axis (CI run at 5ba46ce, extracted core).

![Line step](plots/line.png)

Output for a supply step from 3.0 V to 5.5 V and back with 1 us edges at tt, 5 mA and 0 pF (CI run at 5ba46ce, extracted core).

## Model

A Verilog-A model of the whole regulator, model/alphashunt.va, is compiled by OpenVAF (`make model`) and loaded into ngspice as an OSDI device with the regulator's five ports. Its equations and parameters are described in doc/model.md. At every corner the sign-off bench `model` simulates the blocks of the extracted core at a 1 mA load, writes the model's card from them, and runs the model and the transistors through the same supply impedance and load sink. The table gives the figures of the CI run at 5ba46ce. Rejection and emission are at 1 mA and 0 pF, and the crossovers of the transistors are by double injection with both loops closed, while those of the model come from its loop equations with the card's values.

| Corner | Rejection at 1 MHz, transistors / model | Emission at 1 MHz | Emission at 10 MHz | Current loop crossover | Voltage loop crossover |
|---|---|---|---|---|---|
| tt | 44.54 / 44.75 dB | -44.04 / -43.20 dB | -41.79 / -41.78 dB | 34.9 / 37.6 kHz | 808 / 848 kHz |
| ss_cold | 44.18 / 44.45 dB | -44.37 / -46.78 dB | -42.34 / -42.40 dB | 29.9 / 32.3 kHz | 819 / 859 kHz |
| ff_hot | 43.07 / 43.21 dB | -41.92 / -40.41 dB | -40.82 / -40.81 dB | 41.2 / 44.5 kHz | 750 / 789 kHz |
| ss_cold_5v5 | 46.96 / 47.22 dB | -46.70 / -45.49 dB | -43.82 / -43.81 dB | 30.5 / 32.9 kHz | 820 / 859 kHz |
| ff_hot_3v0 | 40.05 / 40.19 dB | -39.43 / -42.13 dB | -39.01 / -39.02 dB | 40.7 / 43.9 kHz | 748 / 789 kHz |

The model's rejection at 1 MHz is within 0.28 dB of the transistors' at every corner, against the 3 dB that the specification allows. Its emission at 1 MHz differs by up to 2.7 dB, because TA1 lags more at 1 MHz in the transistors than in the model, and its crossovers read 5 % to 8 % high.

## Sweeps on the model

`make sweeps` characterises the model at the tt, ss_cold and ff_hot processes, at VIN of 3.0 V, 3.6 V, 4.5 V and 5.5 V and at -40 C, 27 C and 125 C, and sweeps each point's card over 0 to 5 mA in 0.1 mA steps at 0 and 200 pF. doc/sweeps.rst holds the record of the run at 23a05e0. Every figure there comes from the model.

![Rejection over load](plots/sweep_psr.png)

Least supply rejection from 1 Hz to 100 MHz against load at tt, 0 pF, from the model (sweep run at 23a05e0).

![Emission over load](plots/sweep_emission.png)

Greatest emission from 1 MHz to 100 MHz against load at tt, 0 pF, from the model (sweep run at 23a05e0).

The emission stays below -32 dB at every point and load. The rejection at 1 mA, where the specification sets its row, is at least 36.2 dB. Rejection falls as the load rises, because the source's admittance grows with its current, and at 5 mA with 3.0 V at the fast process and 125 C it reaches 29.5 dB, under the 30 dB that the specification asks at 1 mA. The transistors give 28.9 dB at ff_hot_3v0 and 5 mA, with the core extracted (`signoff sim signoff/alphashunt.toml psr --corner ff_hot_3v0 --at iload=5e-3` at 5ba46ce). You should allow for this if your load stays near 5 mA on a 3.0 V supply.

## Layout

![Core layout](layout.png)

The drawn core as the CI run at 5ba46ce built it, whose extraction that run simulated for every figure above. The capacitors fill the upper part in rows of 30 um by 30 um MIM units: CG, the output capacitor, CDEC and the cascode's decoupling. The transistors lie below them: the OTA with the sense diodes and M2 at the left, then TA1 with its input filter, then M1 and M1C inside a ring of their own. The core passes DRC and LVS and covers 160,220 um2.

## The macro

alphashunt_macro is the regulator as a chip integrates it, with a reverse-supply switch at the pin and its own reference. You connect only VIN, VOUT and GND. Every block that sat on VIN (the source, TA1, the start-up and the bottom plates of CDEC and CCAS) sits on VINT behind the switch. The reference runs from VINT, gives VREF at 0.9 V through a low-pass, and sources IREF into the shunt's reference diode, so the shunt current is 25 times the reference's IREF.

| Port | Direction | Range | Description |
|---|---|---|---|
| VIN | supply | -5.5 V to 5.5 V, regulating from 3.0 V | Supply pin, through 2 ohm and 2 nH |
| VOUT | output | 1.80 V, untrimmed | Regulated core rail, 0 to 5 mA and 0 to 200 pF of load |
| GND | ground | 0 V | Ground and substrate |

### Reverse supply and back-feed

With the pin at -5.5 V the series switch is off, the switch's well follows VINT, and a small device gated from the pin ties VINT to ground, so no n-well sits below the substrate and no junction to it conducts. The gate oxides of the switch and of the devices gated from the pin then see 5.5 V, which is their rating. When the pin returns, the macro starts as it does from a dead supply.

If you hold VOUT up from outside while the pin is at 0 V, current flows back from VOUT through the source's pass device and cascode, whose gates the start-up pulls low, into VINT and out of the pin through the switch. This back-feed current is reported below and is not bounded yet, so you should not hold the rail up from another supply while VIN is off.

### Reference

VREF and IREF come from one bandgap core on the kit's vertical PNP. IREF follows res_high_po's temperature coefficient, so its spread over the corners is mostly the resistor's own 12.5 %. The IREF window is 10 uA to 16 uA, and below 10 uA a 150 uA load step would leave the shunt under 100 uA. The 8 Mohm stage of VREF's low-pass is bypassed from the end of the start-up kick until a timer runs out, so VREF reaches 0.9 V within about 35 us of the supply passing 3.0 V and then sees a pole near 550 Hz, which sets its noise. On a slow supply ramp the timer runs out before the supply has risen, and VREF then creeps to its final value through the slow stage. After a 1 ms ramp the output was still 2.24 % low at tt and 8.26 % low at ff_hot 100 us after the supply passed 3.0 V (`make events` at e3fdda5, stopped before ff_hot_3v0), so you should allow about 1 ms more for the rail to settle if your supply rises that slowly. A dip of the supply to 2.0 V for 20 us left the output within 0.76 % of its value 100 us after the supply returned, with a peak of 1.865 V.

The table gives VREF and IREF on the nominal cells at 3.0 V, from the reference_dc runs of the CI run at 51aef21. The corner sets the process and the passives, and the temperature is swept. VREF moves by 0.1 mV from 3.0 V to 5.5 V.

| Corner | VREF at -40 C | VREF at 27 C | VREF at 125 C | IREF at -40 C | IREF at 27 C | IREF at 125 C |
|---|---|---|---|---|---|---|
| tt | 0.8983 V | 0.9015 V | 0.8985 V | 12.21 uA | 12.35 uA | 12.39 uA |
| ss_cold | 0.8996 V | 0.9029 V | 0.9001 V | 11.03 uA | 11.15 uA | 11.17 uA |
| ff_hot | 0.8970 V | 0.9002 V | 0.8971 V | 13.89 uA | 14.07 uA | 14.13 uA |

Under 30 mismatch samples VREF stays within 0.8830 V to 0.9154 V (mean less and plus 3 sigma, worst corner and temperature), and IREF within 10.80 uA to 14.36 uA. At the crossings of the passives (ss with low and ff with high resistors) IREF reaches 10.57 uA and 14.78 uA.

### Output noise

The output noise from 10 Hz to 100 kHz is 114.5 uV to 122.5 uV rms at the five corners at 1 mA, from .noise on the macro with the core extracted (CI run at 51aef21), against the 150 uV that the macro allows. Twice VREF's own noise (50.4 uV to 53.0 uV rms) is most of it, and most of VREF's is the flicker noise of the PNP's base current. ngspice's res_high_po makes its full 4kTR thermal noise in .noise, which the resistor_noise row checks, so the poly resistors are counted. The noise is simulated with the default sparse solver, because KLU breaks .noise.

### Electrical characteristics of the macro

The table is generated by `make datasheet` from the whole sign-off runs of signoff/alphashunt_macro.toml and signoff/alphashunt_reference.toml. The macro's configuration simulates the core from its extracted layout (capacitance only) and the reverse switch, the reference, the divider and the start-up from their schematics with estimated wire loads, so signoff labels every row "schematic". Each bench of the macro also prints a figure that is 1 when its run's netlist holds the extracted core, and those rows are in the table too. The reference's own benches simulate the reference alone, loaded by a copy of the shunt's reference diode. The second configuration runs the reference at the crossings of its passives (ss with low and ff with high resistors), where IREF reaches the ends of its window.

<!-- macro characteristics: begin (generated by tools/datasheet.tcl) -->
| Characteristic | Limit | Least | Typical | Greatest | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| Load edges kept off the supply pin, 1 MHz train of 150 uA steps, typical | at least 20 | 39.124 | 39.124 | 39.124 | dB | met | extracted |
| Load edges kept off the supply pin, 1 MHz train of 150 uA steps | at least 20 | 33.319 | 39.124 | 41.745 | dB | met | extracted |
| Supply rejection at the pin, least from DC to 100 MHz, 1 mA load | at least 30 | 37.038 | 43.191 | 46.115 | dB | met | extracted |
| Supply rejection at the pin, least from DC to 100 MHz, 1 mA load (stretch) | at least 40 | 37.038 | 43.191 | 46.115 | dB | missed at 37.038 dB | extracted |
| Supply current over load current, greatest from 1 MHz to 100 MHz | at most -20 | -49.393 | -37.787 | -32.039 | dB | met | extracted |
| Supply current over load current, greatest from 1 MHz to 100 MHz (stretch) | at most -26 | -49.393 | -37.787 | -32.039 | dB | met | extracted |
| Real part of the impedance at the pin at its resonant peak with the supply's 2 ohm and 2 nH, positive for a damped pin and at most 1 kohm to keep 1 mS of net damping | at least 0, at most 1000 | 54.425 | 62.756 | 77.594 | ohm | met | extracted |
| Voltage loop phase margin, double injection, both loops closed | at least 45 | 63.853 | 63.955 | 67.531 | deg | met | extracted |
| Current loop phase margin, double injection, both loops closed | at least 60 | 67.445 | 68.224 | 83.234 | deg | met | extracted |
| Current loop crossover | at most 100 | 15.349 | 56.922 | 62.286 | kHz | met | extracted |
| Output error against its final value from 100 us after a 10 us supply ramp | at most 2 | 0.0029395 | 0.002995 | 0.035461 | % | met | extracted |
| Output peak after a 10 us supply ramp | at most 1.95 | 1.7935 | 1.8032 | 1.8032 | V | met | extracted |
| Output at the end of the start-up run, so a rail that stalls below regulation is caught | at least 1.728 | 1.7935 | 1.803 | 1.803 | V | met | extracted |
| Input current at zero load, settled, with the reference's own current | at most 700 | 394.54 | 435.08 | 497.51 | uA | met | extracted |
| Shunt device's current at zero load over 25 times the reference's own IREF, settled from the operating point | at most 1.5 | 1.0458 | 1.0566 | 1.0853 |  | met | extracted |
| Shunt device's current at zero load over 25 times the reference's own IREF, every one of 30 mismatch samples, slow process at 125 C and 5.5 V | at most 1.5 | 0.97584 | n/a | 1.1623 |  | met | extracted |
| Output noise from 10 Hz to 100 kHz, .noise at 1 mA | at most 150 | 114.54 | 118.16 | 122.47 | uV | met | extracted |
| Output, lowest over 0 to 5 mA, untrimmed | at least 1.728 | 1.7938 | 1.803 | 1.8032 | V | met | extracted |
| Output, highest over 0 to 5 mA, untrimmed | at most 1.872 | 1.7938 | 1.8033 | 1.8033 | V | met | extracted |
| Pin current with the pin held at -5.5 V, settled | at most 10 | 0.0051207 | 0.0056636 | 0.04229 | uA | met | extracted |
| Lowest output with the pin held at -5.5 V | at least -300 | -0.00046232 | -8.9282e-07 | -7.6526e-07 | mV | met | extracted |
| Output error against 1.8 V from 100 us after the pin returns from -5.5 V to 3.6 V in 10 us | at most 2 | 0.042222 | 0.16617 | 0.35033 | % | met | extracted |
| Output peak while the pin returns from -5.5 V to 3.6 V in 10 us and the macro starts again | at most 1.95 | 1.7938 | 1.8032 | 1.8032 | V | met | extracted |
| Current into VOUT held at 1.8 V from outside with the pin at 0 V, reported and not bounded yet (stretch) | none | 0.029501 | 0.035373 | 0.043397 | A | measured | extracted |
| Drop across the reverse switch at 3.0 V and a 5 mA load, operating point | at most 30 | 14.947 | 17.396 | 20.655 | mV | met | extracted |
| Vsd of the pass device M1 less its saturation voltage on the macro, behind the switch, operating point | at least 0 | 0.19028 | 0.24896 | 0.94968 | V | met | extracted |
| Vsd of the cascode M1C less its saturation voltage on the macro, behind the switch, operating point | at least 0 | 0.022234 | 0.81448 | 2.8981 | V | met | extracted |
| Least margin of any 1.8 V device of the macro against 1.95 V between two terminals, operating point | at least 0 | 0.14691 | 0.14691 | 0.15617 | V | met | extracted |
| Least margin of any 5 V device of the macro against 5.5 V between two terminals, operating point | at least 0 | 0.00079 | 1.9009 | 2.5115 | V | met | extracted |
| Least margin of any 1.8 V device of the macro against 1.95 V with the pin at -5.5 V, operating point | at least 0 | 1.95 | 1.95 | 1.95 | V | met | extracted |
| Least margin of any 5 V device of the macro against 5.5 V with the pin at -5.5 V, operating point | at least 0 | 0 | 0 | 0 | V | met | extracted |
| The dc bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The main bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The psr bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The emission bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The loop bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The startup bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The quiescent bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The noise bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The headroom bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The reverse bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The backfeed bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| The pin bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| Output, lowest over 0 to 5 mA, untrimmed, mean less 3 sigma of 30 mismatch samples | at least 1.728 | 1.7656 | n/a | 1.8283 | V | met | extracted |
| Output, highest over 0 to 5 mA, untrimmed, mean plus 3 sigma of 30 mismatch samples | at most 1.872 | 1.7697 | n/a | 1.8355 | V | met | extracted |
| Least shunt current over a 0 to 5 mA load ramp of 200 us with a 150 uA step on it | at least 50 | 64.112 | n/a | 64.749 | uA | met | extracted |
| The ramp bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | n/a | 1 |  | met | extracted |
| Output deviation for a 150 uA step with 2 ns edges placed 10 and 20 us into a 0 to 5 mA load ramp of 200 us | at most 150 | 51.89 | 410.15 | 481.21 | mV | open at 481.21 mV | extracted |
| The ramp_step bench's netlist holds the extracted core, 1 when it does | at least 1 | 1 | 1 | 1 |  | met | extracted |
| VREF, mean less 3 sigma of 30 mismatch samples, 3.0 V, -40 C to 125 C, 2 % below 0.9 V | at least 882 | 883.03 | n/a | 911.9 | mV | met | schematic |
| VREF, mean plus 3 sigma of 30 mismatch samples, 3.0 V, -40 C to 125 C, 2 % above 0.9 V | at most 918 | 885.17 | n/a | 915.39 | mV | met | schematic |
| IREF into the shunt's reference diode, least over 3.0 V to 5.5 V and -40 C to 125 C | at least 10 | 11.033 | 12.21 | 14.179 | uA | met | schematic |
| IREF into the shunt's reference diode, greatest over 3.0 V to 5.5 V and -40 C to 125 C | at most 16 | 11.033 | 12.43 | 14.179 | uA | met | schematic |
| IREF, mean less 3 sigma of 30 mismatch samples, 3.0 V, -40 C to 125 C | at least 10 | 10.803 | n/a | 11.364 | uA | met | schematic |
| IREF, mean plus 3 sigma of 30 mismatch samples, 3.0 V, -40 C to 125 C | at most 16 | 13.615 | n/a | 14.357 | uA | met | schematic |
| Supply ripple kept off VREF, least from 1 Hz to 100 MHz | at least 66 | 76.963 | 84.127 | 104.65 | dB | met | schematic |
| Supply ripple kept off REF, the reference diode's gate, least from 1 Hz to 100 MHz | at least 60 | 63.372 | 66.611 | 69.866 | dB | met | schematic |
| IREF within 10 % of its final value, time after the supply passes 3.0 V on a 10 us ramp | at most 20 | 7.691 | 8.7796 | 10.357 | us | met | schematic |
| VREF's peak over a 10 us supply ramp, within 2 % of 0.9 V, so the rail never overshoots its 1.95 V rating behind it | at most 918 | 896.86 | 901.6 | 901.6 | mV | met | schematic |
| res_high_po noise density in .noise against 4kTR at 1 kHz, so the noise row sees the poly resistors | at least 0.95, at most 1.05 | 1 | 1 | 1 |  | met | schematic |
| VREF noise from 10 Hz to 100 kHz, the share of the output's 150 uV that VREF may take once doubled (stretch) | at most 70 | 50.393 | 51.805 | 52.957 | uV | met | schematic |
| IREF at the crossings of the reference's passives, least over 3.0 V to 5.5 V and -40 C to 125 C | at least 10 | 10.568 | n/a | 14.783 | uA | met | schematic |
| IREF at the crossings of the reference's passives, greatest over 3.0 V to 5.5 V and -40 C to 125 C | at most 16 | 10.568 | n/a | 14.783 | uA | met | schematic |
| VREF at the crossings of the reference's passives, least over 3.0 V to 5.5 V and -40 C to 125 C, 2 % below 0.9 V | at least 882 | 897.91 | n/a | 902.02 | mV | met | schematic |
| VREF at the crossings of the reference's passives, greatest over 3.0 V to 5.5 V and -40 C to 125 C, 2 % above 0.9 V | at most 918 | 897.91 | n/a | 902.02 | mV | met | schematic |

Figures from the CI run at 1b2f9ff. Typical is the worst figure at tt (n/a where the row is not run at tt), and least and greatest are taken over every corner and condition of the row.
<!-- macro characteristics: end -->
