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

Cascode on M1
-------------

The source was a single pfet_g5v0d10v5 from VIN to VOUT, and its drain-side
conductance at 3.7 V and -40 C held supply rejection to 27.4 dB and emission
to -18.1 dB at ss_cold_5v5. M1 now feeds the rail through a cascode M1C in an
n-well of its own, with its body on its source (node MID). Its gate VCAS sits
below VIN by the Vsg of a long diode-connected pfet_g5v0d10v5 on 3 uA from
REF, whose NMOS cascode is gated from the start-up's VB so that the bias runs
before VOUT rises. The diode gives 1.71 V at ff, 125 C and 1.92 V at ss,
-40 C. At 3.0 V and 5.35 mA the window that keeps both devices saturated is
1.48 V to 1.81 V at ff, 125 C and 1.67 V to 2.22 V at ss, -40 C, so the drop
lies inside both. The schematic run of the five corners gives 38.7 dB of
rejection and -30.4 dB of emission at worst, both at ff_hot_3v0.

Source admittance at 3.0 V
--------------------------

The source bench holds VOUT and measures the source's output admittance Y1
at 1 MHz. Three attempts were made against the own row of 30 uS at 5.35 mA.

1. M1 W/L 1200/1 and M1C 1650/0.5 with two CCAS units gave 215 uS at
   ff_hot_3v0. VCAS followed VOUT by 10 % at 1 MHz through the cascode's
   Cgd, MID followed VCAS, and M1's gds of 0.88 mS turned that into current.
2. M1 at L = 2 um (W 2400 um) and six CCAS units gave 69.5 uS. M1's gds fell
   to 0.42 mS, but M1C at L = 0.5 um had an intrinsic gain near 12 with
   0.48 V across it.
3. M1C at L = 1 um (W 3300 um) and twelve CCAS units gave 58.1 uS at
   ff_hot_3v0, 34.2 uS at ss_cold and 30.3 uS at tt. Twenty CCAS units gave
   45.1 uS, and a drop shifted by a longer or shorter diode made it worse at
   one end of the window or the other.

At 1 kHz Y1 is still 24 uS at ff_hot_3v0, because at 3.0 V the cascode has
less than 0.5 V across it. The design keeps attempt 3, and the row stays open
with 58.0 uS once the fingers follow the drawn core. A regulated cascode,
whose amplifier holds MID and drives VCAS with a low impedance, would remove
both terms. None of the locked rows needs
the lower figure, since rejection and emission now clear their limits by
8.6 dB and 10.4 dB.

Current-loop crossover with the wider M1
----------------------------------------

The wider M1 raised gm1, and the crossover of the current loop reached
109.7 kHz at ff_hot and 5 mA against the 100 kHz limit. CDEC went from 28 to
32 units, and an RC filter of 130 kohm and three MIM units before TA1's
input adds a second pole near 230 kHz. The crossover is now 77.8 kHz at
ff_hot and 5 mA with 66 degrees of phase margin.

Edge rejection fell with the gate term gone
-------------------------------------------

With the first cascode the 1 MHz train gave 25.7 dB at tt, where the
uncascoded source gave 37.1 dB. The emission at 1 MHz is the current loop's
own gain there, and the old source's output admittance had partly cancelled
it. The second pole above cuts the loop gain at 1 MHz, and the train now gives
36.2 dB at tt and 31.3 dB at worst (ff_hot_3v0).

Start-up stalled at ss_cold_5v5 with 5 mA
-----------------------------------------

The start-up's replica of M1 was first scaled to the new M1 at L = 2 um. At
ss, 5.5 V and -40 C the rail then stalled near 20 mV under a 5 mA load. The
replica sits at about 4 V, and impact ionization there adds about 2.4 uA of
drain current to its 0.7 uA, which satisfies the 3 uA sink while M1 carries
only 1 mA. The replica is now W/L 2.05/4, and every corner starts with 6.0 mA
to 6.4 mA of peak input current.

Clamp loop read with the rail free
----------------------------------

The first clamp bench held VOUT only at DC, through 1 H. The loop gain at the
break between G and GCLAMP then sat near 1 with 180 degrees from 1 kHz to
1 MHz, and the loop-gain script printed a phase margin of 424 degrees. With
the clamp engaged, M2 makes VOUT follow G and CLAMPREF follows VOUT, so the
free rail has no operating point of its own. The bench now holds the rail a
little below 1.8 V, so that the OTA pulls G up into the clamp, and the
measurement library refuses a loop whose phase at crossover is above
0 degrees. Near the clamp's crossover the free rail only lowers the loop gain,
so the held rail is the harder case.

Clamp bench at 5.5 V
--------------------

With the rail held and TA1's input tied to VOUT, M1 and M1C are both off, and
at ss_cold_5v5 the node between them floats. The operating point then came
only from ngspice's transient fallback. The bench sets rshunt to 1e12 ohm,
which moves the phase margins by less than 0.001 degrees. At 2 mV below
1.8 V the OTA's own offset left the clamp off in 10 to 15 of 30 samples, so
the row starts at 10 mV.

Shunt current on the ramp under mismatch
----------------------------------------

Under 30 mismatch samples at ss_cold the least shunt current on the ramp
falls below the own row's 50 uA at the mean less 3 sigma. TA1's offset
spreads the shunt current at rest by about 14 uA (1 sigma), the ramp's lag
takes about 55 uA more before the step on the rising ramp, and the 150 uA
step then carries the low samples into the gate clamp, whose own level
spreads by 5.6 uA (1 sigma) from the clamp amplifier's offset and the
replica's Vsg. The output deviation under the same samples stays far inside
its row. Three attempts were made, each in a copy of the cells.

1. A four-finger clamp replica at 2 uA left the clamp level's spread at
   5.2 uA against 5.3 uA.
2. The clamp pair at L = 2 um cut the spread to 4.9 uA, but the engaged
   clamp's least phase margin under mismatch fell to 40.7 degrees.
3. A one-sided boost in TA1, which adds pull-down on GATE once a low-passed
   SENSE error passes a dead zone set by a 1.13 ratio of a pair's currents,
   raised the least sample from 46.0 uA to 60.5 uA and the mean less 3 sigma
   from 38.6 uA to 50.1 uA (0 pF) and from 40.0 uA to 42.6 uA (200 pF). It
   costs about 1 pF on REF, 4 uA and six MIM units.

These figures come from the schematic at ss_cold before the current loop was
rescaled (second pole and 32 CDEC units). On the rescaled cells
(``signoff sim signoff/alphashunt.toml ramp --corner ss_cold --samples 30``)
the row reads 37.9 uA at 0 pF, with 42.6 uA in the least sample. A fourth
attempt raised the clamp to about 65 uA in M2 (XMRP at 5 um). It gave 47.4 uA,
but the output deviation on the ramp under mismatch grew from 74 mV to
128 mV, because the engaged clamp lets VOUT sag for longer. None of the four
was kept. The row stays open, and the boost with a lower TA1 offset is the
next step.

Losing IREF under load
----------------------

With the cascoded source, losing IREF under 5 mA takes the rail to about
0 V, where the uncascoded source held 1.67 V to 1.77 V. The cascode's bias
is three REF units, so M1C turns off with REF. The rail returns once IREF
does, with no peak above 1.95 V, and the reference-fault rows hold both.

Line bench start
----------------

ngspice solves the operating point at a source's DC value, not at the first
point of its waveform. The line bench therefore gives the supply source a DC
value equal to its starting level, or the run at tt began at 3.6 V and took
an extra step to 3.0 V at the first instant.

Operating points in signoff's HSPICE mode
-----------------------------------------

Signoff runs ngspice with ngbehavior=hsa, and in that mode a DC sweep solves
every point from a cold start. On the extracted core, with about a thousand
transistor fingers, a point took about 5 s at tt, so the 51-point load sweep
took 4 minutes. At ss_cold the source stepping failed at several points, and
a sweep of 11 points was still running after 12 minutes. The dc bench now
ramps the load from 0 to 5 mA at 10 uA/us and samples the rail at every
0.5 mA. It gives the 1.7996 V to 1.8001 V that the DC sweep gave on the
schematic. It first started the rail from the supply ramp, which took 27 s a
run, and the 180 mismatch runs of the dc rows then took 84 CPU-minutes of the
first whole run on the extracted core. It now starts from the operating point
with the nodesets below, in about 10 s a run.

The cold-start operating point also failed in the line bench at tt with 3.0 V
and 5 mA, and in the emission bench at ss_cold with 5 mA. ngspice then fell
over to a transient op, which left the rail at 0.1 V in the line bench and did
not finish within 15 minutes in the emission bench. A nodeset on VOUT alone
was not enough. benches/operating.inc now sets VOUT to 1.8 V, GATE to VIN less
1.6 V and the start-up's latch to its released state, and the loop and ramp
benches do the same for the top level that they build. No run at the five
corners falls over to a transient op with these nodesets.

Source admittance after extraction
----------------------------------

The source bench now holds the rail of the whole extracted core, with TA1's
input on REF and the OTA resting on its clamp, and reads Y1 at the supply pin
less the pin current with M1 turned off. On the schematic it gives 30.4 uS at
tt and 5.35 mA, against 30.3 uS from the source cell alone. At 3.0 V it reads
more (63.1 uS at ff_hot_3v0 against 58.1 uS), because TA1's output stage is
near the end of its range there and loads GATE. The first extracted layout
gave 33.7 uS at tt, and about 1 uS of that came through 5.7 fF between VOUT's
and GATE's tracks in TA1's channel. With VIN's track between them the
extracted core gives 32.6 uS at tt, 48.2 uS at ss_cold and 73.0 uS at
ff_hot_3v0, and the row stays open.

Shunt current on the ramp after extraction
------------------------------------------

On the extracted core the least shunt current on the load ramp is 46.4 uA at
ss_cold and 49.1 uA at tt, where the schematic gives 55.3 uA. The current loop
of the extracted core crosses over about 8 % lower (61.4 kHz against 67.1 kHz
at tt and 5 mA). The CDEC array alone adds 2.9 pF from GATE to VIN, about
90 fF a unit beyond the units' own capacitance, which is 5 % of the gate node.
Just before the step on the ramp the shunt then carries 199.7 uA instead of
204.4 uA at tt, and the step takes it further below the clamp's level before
the clamp catches it. The clamp replica's finger is now 6 um wide (it was
7.5 um), so the clamp holds M2 near 65 uA, and the extracted core gives
52.5 uA at ss_cold and 64.5 uA at most over the five corners
(``signoff sim signoff/alphashunt.toml ramp --samples 0``). The output
deviation on the ramp under 30 mismatch samples at ss_cold grew to 120 mV,
inside its 150 mV. This raised clamp is the fifth attempt on the mismatch row.
Its mean less 3 sigma reads 35.9 uA at 0 pF on the extracted core
(``signoff sim signoff/alphashunt.toml ramp --corner ss_cold --samples 30``),
against 31.6 uA with the old clamp in the first whole extracted run, and the
row stays open.

Gate clamp's phase margin after extraction
------------------------------------------

The first whole run on the extracted core gave the engaged clamp 36.1 degrees
of phase margin at ff_hot_3v0 and 39.1 degrees at tt, against 54.3 degrees and
56.0 degrees on the schematic. Cancelling one extracted capacitor at a time in
the tt deck showed that CLAMPGATE, the diode node of the pull-down mirror,
carried the loss. The 30 fF between CLAMPDIODE and CLAMPGATE alone took
10 degrees, and the 15 fF from CLAMPGATE to ground took 3 degrees. Both nets
had long parallel met2 bars, because the clamp mirror, the pull-down and the
clamp pair sat at the far ends of their bands from the channel. Those devices
now sit next to the channel, which cut the coupling to 10 fF and gave
44.8 degrees at tt. The pull-down's diode XMCD is now two fingers (6:1
instead of 12:1), which lowers CLAMPGATE's impedance and the clamp's loop gain
by about 3 dB. The extracted core then gives 53.6 degrees at ff_hot and
ff_hot_3v0 and 56.3 degrees at tt, and the schematic 69.0 degrees at tt
(``signoff sim signoff/alphashunt.toml clamp --corner CORNER``).

Emission window missed its 1 MHz point
--------------------------------------

The emission bench took its greatest figure from 1 MHz to 100 MHz, but the
AC sweep's 1 MHz point lands a rounding error below 1e6, so the measure
started at the next point. Where emission falls with frequency, the figure was
then about 0.8 dB low (-36.8 dB against the bench's own -36.0 dB at 1 MHz, tt,
5 mA, 200 pF, on the extracted core). The sweeps on the model, which take the
greatest of the whole vector from 1 MHz, showed the difference. The window now
starts at 0.99 MHz, and the same run gives -36.0 dB
(``signoff sim signoff/alphashunt.toml emission --corner tt``).

Model against the transistors
-----------------------------

The first model carried the supply into the rail through the source's output
admittance Y1 and the gate's share cp / (cdec + cp) of the disturbance. With
its card from the model bench's block simulations it matched the transistors'
rejection at 1 MHz within 0.15 dB to 0.37 dB at tt, ff_hot and ss_cold_5v5,
but missed by 1.42 dB at ss_cold and 2.03 dB at ff_hot_3v0, inside the 3 dB
limit yet with little margin. In the cascoded source the output conductance
and the gate term partly cancel, so the path from VIN into the held rail
(31.3 + j7.5 uS at ff_hot_3v0) is not Y1 plus gm1 times the gate's share
(about 42 uS). The source is now a two-port with its own measured path from
the supply, and cp is split by how closely GATE follows VIN in the whole
regulator, where the start-up and the wire loads add about a tenth to it. The
model's imaginary part of Y1 at 1 MHz was also not all capacitance, because
Y1's real part still rises there. A lead term now takes it, which brought the
emission at 10 MHz within 0.1 dB at every corner (it was up to 4.2 dB off).
The rejection at 1 MHz then agrees within 0.13 dB to 0.28 dB at the five
corners (``signoff sim signoff/alphashunt.toml model --corner CORNER``). The
emission at 1 MHz still differs by 0.8 dB to 2.7 dB. TA1 lags about 60
degrees more at 1 MHz in the transistors than in the model, as if it had a
pole near 650 kHz. A measured lag on TA1 moved ss_cold by only 0.26 dB and
took tt 1.27 dB off, so it was not kept, and the cause is open.

The first model also carried its source and shunt conductances across the
whole supply and rail voltage, which set its input current 34 uA to 75 uA
high, and its operating point needed the transistors' rail as a nodeset. Both
conductances now act about the characterised voltages, and each diode
conducts 1 nS at 0 V, so the operating point converges from zero at every
corner and the input current agrees within 4 uA.

VINT fell below ground with the pin reversed
--------------------------------------------

The first reverse switch had only the series device and the two well switches.
With the pin at -5.5 V the well followed VINT as intended, but VINT itself was
held by nothing and settled where the series device's leakage to the pin met
the leakage of the core's junctions, at -0.83 V at tt and -0.28 V at ff_hot
(reverse bench on the macro). The kit's MOSFET models carry no n-well to
substrate diode, so in silicon those wells would have been forward-biased into
the substrate instead. A small pfet_g5v0d10v5 from VINT to GND, gated from the
pin and with its body on the switch's well, now ties VINT to ground whenever
the pin is reversed, and stays off in normal operation because its gate sits on
the pin above VINT. VINT and the well now sit within 0.5 mV of ground at every
corner, and the pin current is 42 nA at most (ff_hot).

Source margins on a reversed pin
--------------------------------

The overstress check prints the Vsd margins of M1 and M1C beside the device
ratings. With the pin reversed the rail and VINT sit at 0 V, so those margins
are about -0.04 V and mean nothing, and a vdsat of 0 V from an off device would
have voided the whole run with the rating margins in it. The check now takes
``-no-source`` before the circuit, which leaves the pair out and prints
margin_1v8 and margin_5v alone. The reversed macro's bench uses it.

Macro operating point fell back to a transient one
--------------------------------------------------

The macro's overstress circuit at ss_cold and ss_cold_5v5 with no load failed
gmin and source stepping, so ngspice fell back to a transient operating point
and the check refused the run. The nodesets taken from the regulator's
operating point (rail, GATE and the start-up's latch) were not enough once the
supply side sat behind VINT. Nodesets on REF, SENSE, IREF and G near their
working levels now let dynamic gmin stepping converge at every corner.

Reversed pin at the gate oxide's rating
---------------------------------------

With the pin at -5.5 V the series device and the pin-side well switch have
their gates on GND, and the VINT tie and the VINT-side well switch have theirs
on the pin, so each oxide sees the full 5.5 V, which is the rating. The
node voltages put it 11 nV inside the rating, but ngspice's ``show`` prints
six significant digits, so the check reads 5.5000017 V on the VINT tie at tt
(margin_5v of -1.7 uV) and 5.5000006 V at ss_cold, so the overstress_reverse_5v
row missed by less than the listing's resolution. The check now gives every
margin to the listing's 10 uV step, which is what six digits tell between 1 V
and 10 V, so a gate held at its rating reads 0 V of margin and a gate 20 uV
over it still reads -20 uV (tests/overstress.test, listing-rounding).

Plots failed on a machine without a locale
------------------------------------------

With LANG and LC_ALL unset, ``make test`` failed three plot tests, because
gnuplot warned that it could not convert the degree sign. Tcl then takes its
system encoding as ISO 8859-1, so ``exec`` sent the corner labels' degree sign
as one byte to a script that declares UTF-8. In the C locale, gnuplot also warns
on ``set encoding utf8`` itself. tools/plots.tcl now writes the script to
gnuplot on a channel set to UTF-8 and runs gnuplot with LC_ALL=C.UTF-8, so the
plots are the same under any locale. The test plots-program-locale draws every
plot with the locale unset.

make sim stopped on a fresh clone
---------------------------------

``make sim`` and ``make bench`` stopped with "there is no file
build/layout/alphashunt_core.gds" on a fresh clone, because only CI built the
layout and the model before its benches. The GDS and the compiled model are
now file targets built from layout/alphashunt_core.tcl and model/alphashunt.va,
and every target that runs a bench or the sign-off depends on them. They are
rebuilt only when missing or older than their source.

Block deck written by a script
------------------------------

The model bench's decks were written as text by tools/characterise.tcl, the
block deck by a procedure of 277 lines, so they could not be read or run as
decks. They are now plain decks in benches/model, which the bench includes
from a short wrapper that sets the corner's header and netlist, the
operating point, the MIM unit's size and the measurement's steps as
parameters. ngspice passes a parameter with an error of up to one unit in the
last place, which moves the block deck's first operating point by about
1e-9. TA1's output resistance and offset rest on a current difference of about
50 pA, so they move by 1e-5 (vos_ta_mv 0.076807 to 0.076806 at tt), and every
other printed figure is unchanged. The deck measures one size of MIM unit, and
the bench fails on a core with more than one.

Reference moved with the transistor corner
------------------------------------------

The first reference cell drew R3 at 0.69 um and R1, R4 and R5 at 0.35 um.
At 27 C and typical resistors, VREF read 0.8938 V at ss and 0.9069 V at ff
against 0.9001 V at tt, although the mirror ratio and the PNPs moved by less
than 0.1 %. The kit's transistor corners also move the poly width
(sw_polycd, 5.5 nm a side at ss), which changes a 0.35 um resistor by about
twice as much as a 0.69 um one, so the ratio of the PTAT resistor to the
others followed the corner. R3 is now four 0.35 um segments in parallel, and
VREF spreads by 0.8 mV between ss and ff in a ``.dc temp`` sweep of the cell
at each corner.

Reference start-up held on at ss and -40 C
------------------------------------------

The start-up's detector first stacked a g5v0d10v5 cascode gated from VR on
the nfet_01v8 detector. At ss, 5.5 V and -40 C the cascode's threshold is
close to VR's 0.9 V, so it sank less than the pull-up, SU stayed at 0.98 V,
and the kick device pulled VP down far enough to lift VREF by 26 mV. The
cascode is now gated from the amplifier's tail node S, which sits 1.4 V to
2.0 V above ground only while the core runs, and SU stays below 20 mV at every
corner and temperature.

Reference amplifier latched with a larger tail
----------------------------------------------

To gain rejection, the amplifier's tail was raised from 1 uA to 4 uA. The
operating point of the rejection bench then settled with VP at 0.72 V, IREF
at 42 uA and VREF at 2.7 V. The tail is fed from VP, so with VP low the tail
carries tens of uA, the load mirrors leave saturation, and the output stage
can no longer lift VP. The tail is back at 1 uA, where neither the operating
point nor the start-up transient finds that state at any corner, and the
rejection comes from the cascodes below.

Reference rejection from the mirrors' output conductance
--------------------------------------------------------

The first reference gave 55 dB on VREF near 70 kHz and 38 dB on REF at
100 MHz at tt, against 66 dB and 60 dB. At low frequency VP moved 0.2 % more
than VINT, which is what the legs' output conductance asks of the loop, and
above the loop's corner that correction is lost. Every precise leg now has a
cascode in a well of its own, biased from VC, which a 1.8 pF MIM holds to
VINT above its diode's pole. IREF passes a cascode and 50 kohm with 1.8 pF to
ground before the pin, and the VREF low-pass is 1.4 Mohm and 5.4 pF (pole
near 20 kHz). The cascodes first had L = 2 um, and at ff and 5.5 V impact
ionization at 3.7 V added a quarter to their drain current, which took IREF
from 14.3 uA to 11.4 uA. They are now 8 um long. At ff_hot the amplifier's
offset still moved with VINT (54.6 dB at DC), because its two NMOS outputs
sat at different drain voltages, PD below VINT by its own diode and VP below
VINT by a core leg's Vsg, and their impact ionization differed. The PMOS
diode now runs at a core leg's current density, so PD sits at VP.

Reference mismatch from the amplifier's loads
---------------------------------------------

With 30 mismatch samples at tt the first cascoded reference gave a VREF sigma
of 6.6 mV, so mean plus and minus 3 sigma reached 0.882 V to 0.922 V. Runs
with one device family's mismatch removed at a time showed the g5v0d10v5
NMOS at 5.3 mV, the PMOS at 2.7 mV and the poly at 2.0 mV. The NMOS were the
amplifier's loads, whose offset counts in proportion to their
transconductance. The loads are now two 4/20 devices in series and the input
pair is 200/20, which gives a sigma of 4.3 mV. The worst rows then read
0.8825 V (ff with high passives, 125 C, 3.0 V) and 0.9154 V (ss_cold, 27 C,
5.5 V) against 0.882 V and 0.918 V.

Reference noise
---------------

VREF's noise from 10 Hz to 100 kHz was 91 uV to 116 uV at the five corners
(``reference_noise``), so twice VREF alone would exceed the macro's 150 uV.
The regulator adds about 57 uV, so VREF may take about 65 uV. At 1 kHz the
density was 0.92 uV per root hertz, of which 0.63 uV is the flicker noise of
Q1's base current, which the kit's W3p40L3p40 model gives with af = 1.3. The
resistor_noise bench shows that res_high_po gives exactly 4kTR in ``.noise``
at every corner.

The noise analysis with a summary per device gives this budget at tt, the
contributions adding in power.

========================================  ============
Source                                    uV, 10 Hz to 100 kHz
========================================  ============
Q1, almost all base-current flicker       55
amplifier, eight NMOS loads               49
amplifier, input pair                     35
Q2, the 24 units together                 36
R3                                        27
low-pass resistor                         24
amplifier, PMOS output mirror             18
core mirror, R1B, R4, R5 and Q3           about 25
total                                     101
========================================  ============

The amplifier's white noise reaches VREF with a gain of about 5, which is
VREF's PTAT part over delta VBE, and it is as large as Q1's flicker. More
current in the core and smaller resistors would lower the PNP and resistor
shares, but not the amplifier's, and they move VREF's trim and its mismatch
rows, which have 1 mV and 2.6 mV of margin. A lower low-pass pole reduces
every white source at once and leaves the operating point as it was, so it
was taken first.

The low-pass now has two stages. RF1 (50 kohm) feeds VF, which has one MIM
unit, and RF2 (8 Mohm, four segments) feeds VREF, which has twenty units
(36 pF), so the output pole is near 550 Hz. An nfet_g5v0d10v5 bypass (XMBY)
shorts RF2 from power-up. With the bypass closed, RF1 and the 166 kohm of R4
and R5 drive all 21 units with a time constant of 8.5 us, the same as the
single stage had, so the kick, the detector and VREF's overshoot behave as
before. The detector's gate moved from VREF to VF. A timer then opens the
bypass. TM is held at ground while the kick is on (SU high), then charged by
sixteen series pfet_g5v0d10v5 units gated from VP, about 1/160 of a core
leg, into one MIM unit. Once TM passes an NMOS threshold, XMBO pulls BY to
ground against four weak pull-ups from VINT. Two diode-connected NMOS clamp
TM near 2 V, so the timer's MIM never sees VINT.

The attempts were:

1. RF1 of 200 kohm and a timer of four series units. RF1 loaded VR, whose
   source impedance of 166 kohm had been negligible against 1.4 Mohm, so the
   bypassed filter's time constant became 14 us. The timer opened the bypass
   21 us after the kick released it, with VREF at 0.835 V, and VREF then
   crept towards 0.90 V with RF2's time constant of 290 us (0.849 V at
   100 us at tt).
2. RF1 of 50 kohm and eight series units. At ff_hot the timer is fastest,
   because the PMOS current rises and XMBO's threshold falls with
   temperature, and the bypass opened at 27.7 us with VREF still 1.4 % high
   after its overshoot.
3. Sixteen series units. The bypass opens 53 us after the supply starts at
   ff_hot, 61 us at ff_hot_3v0, 99 us at tt and 139 us at ss_cold and
   ss_cold_5v5, each time with VREF within 0.1 % of its final value.

With the third, VREF's noise is 50.4 uV to 53.0 uV at the five corners
(``reference_noise``). The operating point is unchanged to 0.1 mV, because
VF and VREF carry no current. The bypass's pull-ups add 0.3 uA to the
cell's own current at 3.0 V and 1.3 uA at 5.5 V.

============  ======  ======  ======  ======  ======  ======  ======  ======
Corner        VREF    IREF    VREF    REF     IREF    VREF    Noise   Own
              (V)     (uA)    PSR     PSR     settle  settle  (uV)    current
                              (dB)    (dB)    (us)    (us)            (uA)
============  ======  ======  ======  ======  ======  ======  ======  ======
tt            0.9016  12.37   84.1    66.6    8.1     22.4    51.8    14.4
ss_cold       0.8996  11.03   80.5    68.2    8.9     25.9    50.4    12.5
ff_hot        0.8972  14.18   93.3    65.5    6.8     22.0    53.0    17.7
ss_cold_5v5   0.8997  11.10   104.7   69.9    10.2    10.2    50.4    14.9
ff_hot_3v0    0.8971  14.13   77.0    63.3    4.0     7.3     52.9    16.0
============  ======  ======  ======  ======  ======  ======  ======  ======

Both settle times are measured from the moment the supply passes 3.0 V on the
10 us ramp (``reference_startup``), so VREF is within 2 % at most 36 us after
the supply starts. During start-up the detector's gate (VF) and VREF peak at
1.11 V and the detector's drain 1.23 V, at ss_cold_5v5. TM settles at 2.13 V
at most.

Mismatch (30 samples) gives VREF from 0.8830 V (mean less 3 sigma, ff_hot,
125 C, 3.0 V) to 0.9154 V (mean plus 3 sigma, ss_cold, 27 C, 5.5 V), and
IREF from 10.80 uA (ss_cold) to 14.41 uA (ff_hot). At the crossings of
``alphashunt_reference``, IREF runs from 10.57 uA (ff_high, -40 C, 3.0 V) to
14.78 uA (ss_low, 125 C, 5.5 V), and VREF from 0.8979 V to 0.9020 V.

Note that the density at 1 kHz is now 0.38 uV to 0.55 uV per root hertz,
above the output pole, and that Q1's flicker is most of what remains. A core
with more current in Q1, or Q1 as several units, is the next step if the
macro's output still misses its 150 uV.

Reference start-up overstressed the detector
--------------------------------------------

While the kick holds VP low, every leg of the reference runs at several times
its current, and VR, ahead of the low-pass, peaked at 2.9 V at ss_cold_5v5.
The detector was an nfet_01v8 with its gate on VR, so its gate saw more than
1.95 V. A g5v0d10v5 detector of the same strength released the kick later,
and at ss_cold_5v5 the core was still recovering from its overshoot 100 us
after the ramp (IREF 19.6 uA, VREF 1.48 V). The nfet_01v8 detector now takes
its gate from VREF, after the low-pass, which peaks at 1.12 V at most. IREF
settles within 10 % 4.5 us to 14.9 us after the supply passes 3.0 V at the
five corners and the two crossings (``reference_startup``), and the detector's
drain stays below 1.27 V.

Reference overshoot lifted the macro's output at start-up
---------------------------------------------------------

In the macro's start-up run at ff_hot with 200 pF and no load, VOUT peaked at
2.11 V against 1.95 V, because VREF peaked at 1.043 V. While the kick holds VP
low, VR rises far above 0.9 V, and with the bypass closed VREF followed it
through RF1 alone. The detector on VF saw the same 8.5 us time constant, so
the kick lasted several microseconds and the core overshot again while VP
recovered. The cell alone showed the same, with VREF at 1.06 V (ff_hot) and
1.11 V (ss_cold_5v5).

Two g5v0d10v5 devices now order the start-up:

* XMBS pulls BY to ground while SU is high, so the bypass is open during the
  kick. VF then carries one MIM unit, follows VR within about 0.4 us, and the
  detector releases the kick as soon as the core runs. VREF sees only RF2.
* XMDH, in parallel with the detector and gated from BY, holds SU low while
  the bypass is closed. Closing the bypass pulls VF down into VREF's 36 pF,
  which would otherwise turn the detector off and restart the kick. XMDH sits
  below the cascode XMD2, so SU still rises whenever the core stops and S
  falls, and XMBS then opens the bypass again.

VREF now charges from below with 8.5 us once the kick ends, and the timer
opens the bypass as before. Both devices are off in normal operation and
neither touches VF or VREF, so the operating point, the rejection, the
noise and the mismatch rows are unchanged. The detector's gate stays below
0.90 V and its drain below 0.56 V at every corner.

``reference_startup`` prints VREF's peak (vref_peak). Settle times are
measured from the moment the supply passes 3.0 V, the macro's from the start
of the ramp.

============  ======  ======  ======  =======  =======  ======  =======
Corner        VREF    VREF    IREF    Macro    Macro    Macro   CPU per
              peak    settle  settle  VOUT     VOUT     settle  run (s)
              (V)     (us)    (us)    peak     peak     error
                                      200 pF   5 mA     (%)
                                      (V)      (V)
============  ======  ======  ======  =======  =======  ======  =======
tt            0.9015  29.0    7.5     1.8030   1.8030   0.012   28, 37
ss_cold       0.8995  34.0    8.3     1.7993   1.7993   0.009   27, 34
ff_hot        0.8970  10.4    3.9     1.7938   1.8075   0.023   116, 56
ss_cold_5v5   0.8997  32.6    9.3     1.7995   1.7995   0.026   29, 32
ff_hot_3v0    0.8968  21.5    4.7     1.7936   1.7936   0.019   140, 102
============  ======  ======  ======  =======  =======  ======  =======

The macro's settle error is the larger of its two loads, and its CPU time is
given for 200 pF with no load and then for 5 mA. VREF is within 2 % at most
44 us after the supply starts (ss_cold), and VOUT at most 48 us. At the
crossings VREF peaks at 0.8976 V (ff_high) and 0.8986 V (ss_low), and settles
within 2 % 39.5 us and 18.8 us after the supply passes 3.0 V. The noise
(50.4 uV to 53.0 uV), the rejections (77.0 dB on VREF and 63.3 dB on REF at
ff_hot_3v0), IREF (11.03 uA to 14.18 uA) and the mismatch and crossing figures
are those of the table above.

Note that the macro's start-up run still costs 116 s to 140 s of CPU time at
the two 125 C corners and about 30 s elsewhere, so removing the overshoot did
not cure it. At ff_hot, 89 s of 97 s for the first 100 us go to the first
0.6 us of the ramp, with the supply below 0.35 V, at about 25 Newton
iterations a time step. Over the first 0.2 us ngspice needs 22600 iterations,
1500 with the reference's IREF replaced by a current source and 31600 with
its VREF alone replaced, so the cost lies in the IREF path into the shunt's
reference diode while every device is still off. Moving XMIC's well to VINT
did not help the whole run (128 s at ff_hot_3v0 with 5 mA).

Start-up run stalled by the reference's input pair at 125 C
-----------------------------------------------------------

The slow start-up at the two 125 C corners comes from the reference's error
amplifier, not from its IREF output. The figures below are for ff_hot_3v0
with 5 mA of load, on copies of ``startup.sp`` cut to 1.4 us or 2 us, where
the full run spends most of its time. With the reference removed from the
macro, the 1.4 us run needs 6,040 Newton iterations and 10 s of CPU time,
against 36,840 iterations and 65 s with it.

While VINT is below about 0.35 V, the input pair's tail and well node S and
its gate nodes A and B ride a sawtooth of about 10 ns between +1.9 mV and
-2.1 mV, and the load nodes DA and DB move with them. No other node of the
macro does this, and each fall would take tens of microamperes, which nothing
can deliver at this supply, so the cycle is numerical. At zero supply S sees
only the off tail XMT and the pair, and DA and DB only the pair and the off load diodes,
so no element sets XMIA's and XMIB's drain-source voltage, and each cycle
takes the 4000 um2 pair across zero drain-source voltage. The time step
falls to about 0.8 ns, with about 25 iterations a step and one step in four
rejected.

The following ideal elements were tried only to locate the cause. Iteration
counts are given, because the CPU times of runs made side by side do not
compare.

====================================  ================
Change (1.4 us run)                   Iterations
====================================  ================
none                                  36,840
reference removed                     6,040
1 Mohm from S to ground               2,590
1 Mohm from DA and from DB to ground  7,680
1 Mohm from DA to DB                  25,130
1 Mohm from A and from B to ground    26,920
10 Mohm or 100 Mohm from S to ground  34,600 to 37,740
1 Mohm from S to VINT                 58,890
pair's body on VINT                   64,460
1.8 pF MIM from S to ground           92,370
====================================  ================

Changes on the IREF path help only in the first 0.3 us and move the stall
later in the run. Over 2 us, XMIC's body on VINT needs 47,600 iterations,
1 Mohm across XMIC 45,890 and XMIC shorted 49,140, against 38,690 unchanged.

Over the same 2 us, 1 Mohm from S to ground cuts the run to 2,660 iterations
and 9 s, so S is the node that stalls the solver. Note that a path to ground
which cures the stall must conduct about 1 uS at a few millivolts, and in
operation it would take more than the whole 1 uA tail. A resistor from DA to
DB would carry nothing in operation, but 1 Mohm there only brings the 2 us
run to 26,580 iterations, and a 2 Mohm res_high_po to 55,360. No change to
``reference.spice`` that keeps the reference's figures has been found yet, so
the cell is unchanged.

VREF overshot when the supply returned from reversal
----------------------------------------------------

The reverse bench at ff_hot brought the pin from -5.5 V back to 3.6 V in
10 us, so the supply crossed from 0 V to 3.6 V in about 4 us, and VOUT peaked
at 2.33 V. No row bounded that peak, because the recovery row took the error
from 100 us on. VREF had risen to 1.16 V. A scan of the reference alone over
supply ramps of 0.3 us to 30 us at ff_hot gave VREF peaks of 1.90 V for ramps
of 1 us or less and 1.29 V at 4 us, against 0.897 V at 10 us. A fast supply
lifted SU to 4.5 V before the detector woke, so the kick pulled VP to ground,
every leg ran at five times its current, and VR's overshoot to 2.5 V charged
both filter stages through the bypass, which closed as soon as the kick ended.
The kick device is now L = 12 um and two diodes clamp SU near 2 V, so the kick
pulls a few uA. VREF's peak is now within 1 mV of its final value at every
corner and every ramp from 0.3 us to 30 us, and the recovery's peak at ff_hot
is 1.794 V. The reference's start-up bench now also runs a 1 us ramp, and
vref_peak takes the higher peak. The macro has an own row on the recovery's
peak (reverse_recovery_peak).

Start-up runs stalled near zero supply at 125 C
-----------------------------------------------

A start-up run of the macro cost about 200 CPU-seconds at ff_hot_3v0 against
25 s at tt, and nearly all of it went into the first microsecond, while the
supply was below 0.35 V. The reference's amplifier tail S and the pair's
gates hovered within 2 mV of each other and made ngspice step at about 1 ns
with 25 iterations a step. A path from S to ground cured it in a scratch copy,
but any path that conducts enough at a few mV would take more than the 1 uA
tail in operation. The decks that start the macro from a dead supply
(startup, reverse, slow_ramp, dip) now take node voltages to 100 uV
(``.option vntol=1e-4``) in place of 1 uV. The run at ff_hot_3v0, 200 pF and
5 mA fell from 201 to 87 CPU-seconds, with the same peak (1.7936 V) and
settling error (0.018455 %).

Reference held off by its own bypass hold
-----------------------------------------

With the weaker kick above, one of 30 mismatch samples at ss_cold, 5.5 V and
-40 C solved to VREF of 36 mV and IREF of 0.37 uA in the reference_dc run. The
bypass control BY was pulled up from VINT whether the core ran or not, so
with the core off BY sat at 1.04 V and the detector's hold (XMDH, added so that
closing the bypass does not restart the kick) held SU at 0.67 V, below the
kick's threshold. The chain that pulls BY up is now gated from VP, so it acts
only once the core has pulled VP down. All 30 samples at ss_cold and ff_hot
now solve to a running core, and the start-up runs and the ramp scan above
are unchanged.

Macro over its share of CI's time
---------------------------------

The first whole run of the macro's configuration took 60 CPU-minutes against
the 40 that CI can spare beside the regulator. Per run, the macro's start-up
cost 50 s to 150 s (the 125 C corners stalled near zero supply, see above),
the reversed pin 60 s, the main train 80 s, and each of the 66 dc runs 8 s,
most of it the operating point. The runs were cut where a run of every
condition showed that a condition did not decide the figure. The start-up rows
run at 200 pF only (0 pF moved the peak and the settling by less than 1 mV
but at ff_hot with 5 mA, where 200 pF was higher), the loop rows at 200 pF
only (the least voltage-loop margin at every corner and load, and the current
loop moved by less than 0.1 %), the reversed pin at one load (the load is off
while the pin is reversed), the reference's mismatch rows at 3.0 V only (VREF
moves by 0.1 mV over the supply), and the main train's window starts at 20 us
(the same figure as from 40 us at tt and ff_hot_3v0). A 10 ns step limit on
the main train would have saved a third more, but it moved the figure by
0.3 dB in the optimistic direction, so it was not taken. CI prints the CPU
time of each configuration, and the README records it.

Output slow to settle after a 1 ms supply ramp
----------------------------------------------

``make events`` at e3fdda5 ran the 1 ms supply ramp and the dip to 2.0 V on
the macro. The dip met both its rows at tt, ss_cold, ff_hot and ss_cold_5v5
(peak 1.865 V at most, back within 0.76 % at most). On the 1 ms ramp the
output was still 2.24 % low at tt and 8.26 % low at ff_hot from 100 us after
the pin passed 3.0 V (1.772 V at 1.2 ms at tt), while ss_cold and ss_cold_5v5
met the 2 % row. The reference alone on a 1 ms ramp at tt shows why: the
bypass timer opens the 8 Mohm stage at 558 us, with VINT at 2.0 V and the core
not yet at its final level, and VREF then follows VR with the 290 us time
constant of the slow stage (0.878 V at 1 ms, 0.890 V at 1.2 ms, 0.898 V at
1.6 ms). No fix has been tried yet. The timer could be held until VINT has
risen, or the bypass could close again while VF and VREF differ. The run was
stopped at ff_hot_3v0, where one 1 ms ramp had taken 13 CPU-minutes because the
supply stays below 0.35 V for 117 us at 125 C, so doc/supply_events.rst is not
written yet. All three items stand on the pending list.

Supply pin oscillating near 1.8 GHz
-----------------------------------

With the extracted core, the impedance at VIN with the supply's 2 ohm and
2 nH in place peaked at 1.78 GHz to 1.84 GHz with a negative real part from
about 2 mA of load at tt, ss_cold, ss_cold_5v5 and ff_hot (-1.21 kohm at tt
and 5 mA, -6.86 kohm at ss_cold and 2 mA, pin bench before the fix). A 1 mA,
1 ns kick into VIN at tt and 5 mA grew 68 times in 50 ns (kick bench). The
benches before had stopped at 100 MHz, and the transients' steps could not
resolve the mode. The extraction adds about 2.3 pF at VIN, which brought the
pin's resonance down from about 2.7 GHz into the band where the source draws
a negative conductance.

With VIN driven directly, the chip's admittance at 1.8 GHz was -4.7 mS at tt
and 5 mA. Tying GATE to VIN with an ideal 1 nF left it at -4.7 mS, tying VCAS
to VIN made it -6.0 mS, and 5 pF more from MID to ground made it -8.0 mS. The
cascode M1C, its gate held to VIN by CCAS, is a source follower from VIN into
MID's capacitance (its own well, M1's drain), and such a follower draws
-w^2 Cgs C_MID gm / (gm^2 + w^2 C^2) from its gate, which grows with its
current. A resistor between VCAS and M1C's gates lets the gate follow MID at
that frequency. On the extracted netlist with the resistor added, 30 ohm,
100 ohm and 300 ohm each turned every corner and load positive (98 ohm to
231 ohm at the peak), and 130 ohm of res_high_po moved psr and emission by
less than 0.2 dB. The drawn stopper (5.73 um by 1 um, 130 ohm) gives 125 ohm
to 167 ohm at the peak at every corner, load and capacitance, with the peak
near 2.1 GHz, and the kick now decays to 1.5e-6 of its early swing at worst
(signoff sim of the pin and kick benches, extracted core). The macro, whose
switch ahead of VINT already damped the pin, gives 54 ohm to 78 ohm near
1.36 GHz.

The first CI run with the stopper (b4e0fe5) failed the line_step row at tt
and 5 mA with 1.72 V of deviation. The line bench starts at 3.0 V, while the
shared nodesets put GATE at VIN less 1.6 V for the corner's 3.6 V, and with
the new node behind the stopper the operating point fell into a dead state
with the rail at 0.1 V. The bench now sets GATE from its first supply level,
and the row gives 28 mV at worst (signoff sim, extracted core).

Load step early in the load ramp
--------------------------------

The ramp bench places its 150 uA step 130 us into the 0 to 5 mA ramp, at
about 3.5 mA, where the current loop is fast. The ramp_step bench places it
10, 20, 40 and 80 us into the ramp. At tt with 0 pF the output then moves
438 mV, 330 mV, 196 mV and 92 mV (signoff sim, extracted core, before any
change). The current loop is slowest at light load (about 15 kHz at 0.1 mA
against 70 kHz at 5 mA), so on the 25 uA/us ramp the source lags the load by
about 150 uA after 10 us and the shunt carries only 100 uA. The step then
takes M2 to its gate clamp, the voltage loop loses control, and the rail
falls at the deficit over the output capacitance. The shunt stays near 34 uA
at the clamp, above the starvation guard's 5 % trip, so the guard never acts,
and the rail returns only as TA1 catches up. Holding 150 mV needs the shunt
above about 205 uA before the step, a lag of 45 uA, which takes a crossover
near 90 kHz at light load. A linear loop cannot give that while it stays at
or below 100 kHz at ff_hot and 5 mA.

Three changes to the start-up's guard, a schematic-only cell, were tried
with the row at all five corners or at tt (signoff sim, extracted core):

1. Trip at 30 % (3 uA against the sense copy) and a 20 uA pull-down on
   GATE through a switch gated by the comparator, off while VOUT is low.
   The row was met at every corner (111 mV at worst, ff_hot_3v0, 10 us,
   0 pF), with the rail overshooting to 1.90 V after the rescue at ff_hot
   and 200 pF. But the operating point at ff_hot_3v0 and 4.85 mA fell into a
   dead rail at 0.27 V in the step bench, so load_step and
   load_step_mismatch read 1.56 V and 0.99 V, and the higher trip would put
   a step's edge onto the pin in every mismatch sample whose shunt sits
   low, which the design review's trip at 5 % avoids. An ideal nodeset on
   the switch's nodes did not hold the operating point either.
2. The same 20 uA pull-down with its sink steered by current (1 uA from the
   comparator's mirror into a diode, so no switch sits in series), trip
   left at 5 %: the operating point holds, but the row is unchanged at tt
   (437.7 mV at 10 us, 0 pF), because the clamp keeps the sensed shunt
   above the trip while the rail falls.
3. The steered pull-down with the trip at 20 %, as M2 reaches its clamp:
   282 mV at tt (10 us, 0 pF), and the dead operating point at ff_hot_3v0
   and 4.85 mA returned.

None was kept. The row stays on the pending list with the figures of the
unchanged circuit. The next step is a TA1 whose gain rises for large
filtered errors, which needs the drawn core to change, or a rescue path
that acts on the clamp's engagement rather than on the sensed current.

The same CI run and the next one also lost the overstress rows at ss_cold
with no load, whose operating point failed over to a transient one (which
the overstress check refuses). The macro had met this before and set its
reference and sense diodes by nodeset. benches/operating.inc now does the
same, and the overstress rows give the figures they gave before the stopper
(signoff sim, extracted core).

Start-up held GATE at 125 C
---------------------------

The corner runs took 125 C only at fast process, so a start-up that did not
let go at slow process and 125 C went unseen. The quiescent bench now takes
the shunt device's current at zero load from a 50 us transient that starts at
the operating point, and divides it by 25 times IREF. At ss, 125 C and 5.5 V
(ss_cold's passives) the regulator gave 325 uA at 10 uA of IREF, a ratio of
1.30, with EN at 0.73 V. Over 30 mismatch samples there the ratio ran from
1.00 to 12.8, 10 samples above 1.5, with EN up to 1.37 V. The macro gave
3.62 mA at its own 11.2 uA, and 29 of 30 samples were above 1.5.

The release path sank the pull-up's 0.5 uA through one nfet_g5v0d10v5 of
W/L 0.42/20 gated by VOUT. At 0.5 uA that device works far above the current
at which its Vgs does not move with temperature, so its release voltage rose
with temperature (1.54 V at -40 C to 1.64 V at 125 C, tt, release bench). Its
current is nearly linear in Vgs, and a DC sweep of the device alone gave only
0.47 uA at ss, 125 C and 1.8 V. The pull-up is mirrored from REF and grows with IREF, so at
slow process and 125 C, or above 11 uA of IREF, EN stayed between 0.7 V and
2.0 V. XMPD then pulled GATE down until the replica took the 3 uA sink, which
held M1 near its 6 mA to 7 mA start-up limit, and TA1 could not pull GATE
back.

A second detector of the same size now stands beside the first. Each carries
0.25 uA at 10 uA of IREF, which is the current at which their Vgs stays put
from -40 C to 125 C (1.33 V at tt in the same sweep). The release voltage no longer moves with
temperature, and the pair still sinks twice the pull-up at ss and 125 C. The
release now lies lower than the 1.6 V of the first design, because a single
Vgs cannot hold both a flat temperature curve and a fixed level over 10 uA to
16 uA of IREF. The earlier release only shortens the start-up pull, and the
starvation guard still holds GATE down until the shunt is fed.

Every figure below is from ``signoff sim`` with the extracted core, except the
release bench, which runs the start-up cell alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conditions
     - Before
     - After
   * - quiescent
     - ss, 125 C, 5.5 V, 10 uA
     - 1.30 (325 uA)
     - 1.06 (264 uA)
   * - quiescent
     - as above, 30 mismatch samples
     - 1.00 to 12.8
     - 0.96 to 1.13
   * - quiescent
     - ss, 125 C, 5.5 V, IREF 11 uA, 12 uA, 16 uA
     - 12.7, 13.4, 14.5
     - 1.058 from 10 uA to 20 uA, 2.56 at 22 uA
   * - quiescent
     - ff_hot, IREF 14 uA, 16 uA, 20 uA
     - 1.30, 12.2, 13.4
     - 1.046 from 10 uA to 20 uA
   * - quiescent (macro)
     - ss, 125 C, 5.5 V
     - 12.9 (3.62 mA)
     - 1.06 (296 uA)
   * - quiescent (macro)
     - as above, 30 mismatch samples
     - 1.22 to 13.7
     - 0.98 to 1.16
   * - quiescent (macro)
     - ff_hot
     - 1.52 (538 uA)
     - 1.05 (371 uA)
   * - startup (macro)
     - ff_hot, zero load, input current
     - 675 uA
     - 498 uA
   * - release
     - five corners, -40 C and 125 C, 10 uA
     - 1.47 V to 1.77 V
     - 1.28 V to 1.45 V
   * - release
     - five corners, -40 C and 125 C, 16 uA
     - 1.63 V to 1.90 V, none at ss and 125 C
     - 1.40 V to 1.64 V
   * - release
     - ss, 125 C, 5.5 V, 16 uA, 30 mismatch samples
     -
     - 1.62 V to 1.68 V

The ratio in the quiescent rows reads 1.05 to 1.09 at every corner, because M2
alone is measured. The regulator's startup rows at the five corners, at ss,
125 C and 3.0 V, and at ff, -40 C and 5.5 V all hold (peak 1.837 V at most,
final 1.7997 V at least, input current 331 uA to 339 uA at zero load). The
step rows at ss_cold and ff_hot, the ramp rows at ss_cold, the dc rows at tt
and the overstress rows at ff_hot and ss_cold_5v5 hold too. The ramp's mean
less 3 sigma at ss_cold and 0 pF reads 34.3 uA before and 35.1 uA after, so
the change leaves the open row ramp_shunt_mismatch where it was. One quiescent
run takes about 5 CPU-seconds in ngspice on the regulator and 8 CPU-seconds on
the macro. The five corners and the 30 mismatch samples took 208 CPU-seconds
and 311 CPU-seconds through ``signoff sim``.

The CI run at 1b2f9ff, with the start-up's release moved down, gave 643 mV at
ff_hot_3v0 for the step 10 us into the ramp, against 444 mV before. With the
old release near 1.55 V the start-up re-engaged while the rail drooped and
pulled GATE down. It now re-engages only near 1.3 V. The same run lost the
overstress rows at tt with no load to a transient operating point, and the
overstress deck now allows 1000 Newton steps (itl1), which brings every
corner back to a direct solution with the figures of before (signoff sim of
the overstress bench, extracted core).
