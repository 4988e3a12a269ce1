Design notes
============

Each entry records a failure met while the regulator was brought up, with its
cause and its fix. Figures are from ``signoff sim`` on the schematic unless an
entry says otherwise.

Start-up detector tripped at 1.79 V
-----------------------------------

The first VOUT detector stacked an nfet_g5v0d10v5 gated by VOUT on an
nfet_01v8 diode, which should have conducted 0.5 uA from about 1.55 V. In a
block sweep at tt the pull-down only let go at 1.79 V. The upper device sits
on the diode's 0.6 V with its body on ground, and the body effect added about
0.25 V to its threshold. A single nfet_g5v0d10v5 of W/L = 0.42/20, source on
ground, works in strong inversion at 0.5 uA and releases at 1.56 V (tt),
1.64 V (ss, -40 C) and 1.47 V (ff, 125 C).

Start-up pull-down stuck on at ff_hot
-------------------------------------

At ff_hot with 0.1 mA of load the current loop measured a gain of 0.76 at
1 Hz, with the rail regulated but 2.5 mA drawn from VIN. The operating point
showed the start-up enable at 1.89 V. Its pull-up was a chain of four long
pfet_g5v0d10v5 with their gates on ground, whose current rises about five
times from 3.0 V to 5.5 V of VIN, so at 5.5 V the detector could no longer pull
the enable down. The pull-up is now a 0.5 uA copy of REF, cascoded from a node
VB that two diodes hold near 1.7 V. Only VB still comes from the long chain,
so the start-up still needs nothing from VOUT. The release now lies between
1.56 V and 1.64 V at every corner and at 3.0 V and 5.5 V.

Start-up stalled at 0.92 V with a 5 mA load
-------------------------------------------

At ff_hot the start-up with 5 mA of load stopped at 0.92 V. The replica of M1
(W/L = 0.5/3.2 on a 2 uA sink) limited M1 to 5.5 mA there, and the load sink
took all of it. A replica of the same finger width but L = 4 um (W/L =
0.94/4) on a 3 uA sink holds the limit between 6.6 mA and 7.2 mA at every
corner and at both ends of VIN. The rail now reaches 1.7997 V to 1.8001 V at
every corner, load and load capacitance, with a peak of 1.831 V at most.

A stalled start-up passed the settling row
------------------------------------------

The startup row takes the error against the run's own final value, so the
stalled case above passed it with 0 %. The own row startup_final now holds
the final output to 1.728 V or more.

Ammeter in the shunt's ground return read zero
----------------------------------------------

The ramp bench first measured the shunt current through a 0 V source in the
ground lead of the shunt cell, and read 0 A throughout. ngspice takes a node
named GND as the global ground, so the cell's GND port was tied to ground
inside and the source carried nothing. The bench now measures the current
into the cell's VOUT port, which is the shunt device and its sense replica.

Input current printed twice
---------------------------

The startup bench printed input_current from its measure (negative, the
supply source's sign) and again from the corrected value, and the row took
both. The measure is now named supply_average.

Shunt current on the load ramp (second review, case 1)
------------------------------------------------------

With Gm1 at 6 uS, as planned, the ramp bench (0 to 5 mA in 200 us with a
150 uA step on the rise) missed the own row ramp_shunt at tt, at 49.7 uA
against 50 uA. Just before the step the shunt carried only 174 uA, so the
current loop lagged the ramp by 76 uA, and the step would have taken the
shunt to about 24 uA. The gate clamp held it near 50 uA instead, and VOUT
fell by 77 mV while the clamp was active. TA1's degeneration was cut from
230 kohm to 130 kohm, which raises Gm1 to 8.6 uS (7.6 uS to 9.1 uS over
corners, within 8 % over 100 mV of input). The lag falls to 50 uA, the least
shunt current is 54 uA at tt, 51 uA at ss_cold and 60 uA at ff_hot, and the
worst crossover of the current loop is 70 kHz. These minima sit just above
the clamp's own level of about 50 uA, so the row is met with almost no
margin. With TA1's random offset of about
30 uA of shunt current at 3 sigma, the ramp under mismatch is expected to
miss, so the case stays open for the mismatch stage, where a TA1 whose gain
rises for large filtered errors is the planned fix.

Clamp held G at ground at low VOUT
----------------------------------

In the OTA's block simulations, the first active clamp used a standard
nfet_01v8 mirror under its comparator pair. Below about 1.1 V of VOUT that
mirror left the pull-down on and held G at ground, and the closed voltage loop
then found a false operating point at 1.02 V. The mirror is now nfet_01v8_lvt,
and the clamp lets go at low VOUT. A ramp of VOUT to 0.9 V and back returns to
the same state.

Impact ionization in TA1's output cascode
-----------------------------------------

In TA1's block simulations, the sink path first had one nfet_g5v0d10v5
cascode under GATE. At 3.9 V across it the kit model shows about 1.5 % of
impact-ionization current, and the output resistance fell to 28 Mohm with
GATE at 4.7 V. A second cascode, gated from the PMOS bias, takes half of that
voltage, and the output resistance stays above 0.38 Gohm over the range of
GATE at every corner.

Start-up without a G port
-------------------------

The plan gave the start-up a port on G, so that its pull-up on the shunt
device's gate would go through the clamp. The start-up built here never
drives G. The OTA's own clamp keeps M2 conducting, and at power-up the OTA
already drives G up to the clamp level, so the port was left out of the cell.
