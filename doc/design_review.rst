Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the
plan and the specification alone. Each finding below gives the failing case,
its severity, the fix, and the row, bench or check that now covers it. Rows
named here are rows of ``signoff/alphashunt.toml`` or of the locked limits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M1's output admittance was missing from the rejection and emission
       budgets. With L = 0.5 um, gds1 alone brings rejection at the voltage
       loop's resonance down to 20 to 26 dB at 1 mA.
     - blocker
     - M1 is drawn at L = 2 um and W = 1100 um. Its gds is 53 uS at 1.35 mA
       and 0.23 mS at 5.35 mA (tt, operating point).
     - Rows psr, emission, main_tt and main
   * - R2
     - Start-up overshoot above the thin-oxide rating when VOUT first reaches
       1.8 V with M2 cut off and the OTA slewing.
     - blocker
     - An active clamp holds G below VOUT less the Vsg of M2 at 50 uA. The
       start-up pull-down is shared with a replica of M1, so its pull fades
       as M1 approaches 7 mA, and it stops once VOUT passes about 1.55 V.
     - Own row vout_peak on the startup bench, every corner, 0 and 5 mA,
       0 and 200 pF
   * - R3
     - The current loop's crossover spreads about 8 to 1 over load and
       corners, so a 25 uA/us load ramp empties the shunt.
     - major
     - The starvation guard (trip at 5 %, release at 20 %) adds its pull to
       TA1's when the shunt starves. The ramp bench measures the least shunt
       current.
     - Own rows ramp_shunt and ramp_deviation, every corner, and
       ramp_shunt_mismatch and ramp_deviation_mismatch with 30 mismatch
       samples at ss_cold. ramp_shunt_mismatch is open.
   * - R4
     - Budget arithmetic of M1, CDEC and the gate node.
     - major
     - M1 sized at the hot corner, CDEC of 28 units (45 pF at low
       capacitance).
     - The dc and psr benches at the crossings, outside CI (stage 2)
   * - R5
     - Shunt-current spread under 3-sigma mismatch empties the shunt on a
       150 uA step.
     - major
     - TA1 branches of 1 uA or less with input and mirror devices of
       100 um2 or more.
     - Own row load_step_mismatch, 30 mismatch samples at ss_cold
   * - R6
     - REF cannot bias the VIN-domain blocks directly.
     - major
     - Every REF branch that ends in the VIN domain has an nfet_g5v0d10v5
       cascode, gated from VOUT in TA1 and from the clamped enable node in
       the start-up.
     - Own rows overstress_1v8 and overstress_5v, every corner
   * - R7
     - Reference faults lock or overstress the regulator.
     - major
     - The start-up senses VOUT itself and biases its enable from VIN alone.
       The REF-loss pull-up and the VREF pull-down come in stage 2.
     - Reference-fault bench (stage 2, pending)
   * - R8
     - M2's gate capacitance weakens the follower.
     - minor
     - CG of six units (11 pF), over five times the gate capacitance of M2.
     - Row emission

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On a 25 uA/us load ramp the current loop lags, and a 150 uA step on
       the ramp then leaves the shunt with 50 uA or less. The locked step row
       starts from a settled load and cannot see it. The ramp bench confirmed
       it: with Gm1 at 6 uS the lag was 76 uA at tt, and only the gate clamp
       kept the shunt near 50 uA while VOUT fell 77 mV.
     - major
     - Gm1 raised to 8.6 uS, which cuts the lag to 50 uA and keeps the worst
       crossover at 70 kHz. The least shunt current is 51 uA to 60 uA over
       the corners, with no margin left for mismatch. A TA1 whose gain rises
       for large filtered errors is the planned fix.
     - Own row ramp_shunt, every corner. Open: ramp_shunt_mismatch on the
       pending list.
   * - 2
     - A diode clamp that holds G at VOUT less the Vsg of M2 at 50 uA still
       conducts a few uA at the 250 uA point, so its conductance is near the
       OTA's transconductance and the voltage loop keeps a DC gain near 1.
     - major
     - Active clamp in voltage_ota: a one-finger replica of M2 at 0.5 uA sets
       the clamp level, and a small amplifier drives a pull-down on G that
       carries 0.5 nA at most in normal operation. The plan's diode was not
       simulated.
     - Own row voltage_dc_gain, at least 40 dB with both loops closed, and
       own row clamp_pm, the engaged clamp's phase margin, every corner

Third review, after the first circuit
-------------------------------------

The benches of the first circuit were run at the crossings of the supply and
temperature ranges, under mismatch and under reference faults, and the plan
for the cascode, the five corners and the layout was read again. The table
gives each finding with the row, bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Three corners hid the worst rejection and emission: 27.4 dB and
       -18.1 dB at ss, 5.5 V and -40 C, set by M1's drain-side conductance.
     - blocker
     - Two corners added (ss_cold_5v5, ff_hot_3v0). M1 has a cascode M1C in
       its own well.
     - Rows psr and emission at five corners. Own row source_admittance on
       the source bench, which is open at 3.0 V (see the design notes).
   * - C2
     - A falling supply step of 2.5 V in 1 us starves the shunt at 5 mA.
     - major
     - The cascode cuts M1's current step.
     - Own row line_step on the line bench, every corner
   * - C3
     - The ramp under mismatch reaches the clamp.
     - major
     - Output deviation under mismatch is the row, and the clamp is set near
       55 uA in M2.
     - Own rows on the step and ramp benches with 30 samples at ss_cold
   * - C4
     - Reference faults.
     - minor
     - No circuit change was needed.
     - Own rows on the late_vref, vref_loss, iref_loss and iref_unload
       benches, every corner
   * - C5
     - A cascode bias gated from VOUT never starts.
     - blocker
     - The bias branch's NMOS cascode is gated from the start-up's VB, which
       VIN alone sets.
     - Rows startup, startup_final and vout_peak at five corners
   * - C6
     - A fixed VCAS drop cannot hold M1 saturated at both 3.0 V corners.
     - major
     - The drop is the Vsg of a long diode-connected pfet_g5v0d10v5, which
       tracks the cascode's threshold.
     - Vsd margins of M1 and M1C printed by the operating-point check, and
       psr at ss_cold and ff_hot_3v0
   * - C7
     - The wider M1 raises the current-loop crossover.
     - major
     - CDEC of 32 units and a second pole before TA1's input. 77.8 kHz at
       ff_hot and 5 mA, 84 kHz at the slow crossing with low passives.
     - Rows crossover_current and pm_current, and the crossing run
   * - C8
     - A separate shunt return reads 4 % less than the cell's supply.
     - major
     - The ramp bench measures M2's own current through the core's RET pin,
       alike on the schematic and the extracted core.
     - Own row ramp_shunt
   * - C9
     - The C_x and C_p budgets named M1's capacitances.
     - minor
     - C_x is M1C's Cgd plus Cdb. The source bench gives Y1 at 100 MHz of
       0.47 mS to 0.68 mS, which is 0.75 pF to 1.1 pF, over the 0.6 pF budget,
       and rejection at 100 MHz still clears 30 dB.
     - Row psr on the drawn core

Review of the macro plan
------------------------

The plan for the macro (the reverse-supply switch, the on-chip reference, the
trim with its logic, and the drawn macro) was read from the specification, the
plan, the kit notes and the regulator's cells, and worked by hand against the
kit's model files and the regulator's recorded runs. The rows named here are
rows of ``signoff/alphashunt_macro.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The IREF window of 10 uA to 14 uA was narrower than the resistor's own
       spread. res_high_po moves 12.5 % at its corners and -3 % to +6 % over
       temperature, so a V/R current spreads 1.405 to 1 between the ss_low
       and ff_high crossings, and a PTAT current 2 to 1 over the corners.
     - major
     - Window of 10 uA to 16 uA, centred near 12.5 uA. The reference makes
       IREF from a voltage that follows res_high_po's temperature
       coefficient across a res_high_po. The zero-load input current is held
       to the specification's 700 uA at every corner.
     - Own rows iref_min and iref_max at every corner, at the ss_low and
       ff_high crossings and at 3 sigma of 30 samples. The ramp row at the
       corner of lowest IREF. The input_current row at every corner.
   * - M2
     - Listing the macro as the configuration's cell would put its rows on a
       schematic core with no wire loads, because a listed parent hides its
       child's layout.
     - major
     - The configuration lists the leaf cells, the core with its layout key,
       and the decks include the macro's top level. The macro's new routes
       (VINT, VREF, IREF) carry estimated wire loads beside the schematic-only
       cells.
     - Own rows extracted_BENCH hold each bench's core_extracted figure to 1.
       Row psr on the macro gives 37.6 dB at ff_hot_3v0 against the
       regulator's 38.8 dB (CI run at 51aef21, extracted core).
   * - M3
     - Code 31 on a high part reached 1.95 V with a 0.35 % trim step.
     - major
     - Steps of 0.2 % (0.17 % to 0.23 %).
     - The trim is not built yet. It stands on the pending list.
   * - M4
     - Resetting the trim register from PGOOD dropped or erased the trim.
     - major
     - POR_N resets the register, and PGOOD low only forces tap 16.
     - The trim is not built yet. It stands on the pending list.
   * - M5
     - The regulator's CI took 158 CPU-minutes, which left no room for the
       macro's mismatch rows at five corners on a two-core machine.
     - major
     - CI prints the user plus system time of each configuration, and the
       README records it. The macro's mismatch rows run at the corner where
       each is worst, with the reason beside the row. The 1 ms supply ramp
       and the supply dip run outside CI (``make events``).
     - CI's log. ``make events`` runs the ramp and the dip, and its first
       run is recorded in the design notes (it was stopped before its record
       was written, which stands on the pending list).
   * - M6
     - VREF's rejection of 60 dB would cost up to 1.4 dB of the macro's
       supply rejection at the regulator's 38.8 dB.
     - minor
     - VREF at least 66 dB below VINT from DC to 100 MHz.
     - Own row vref_rejection at every corner
   * - M7
     - With 30 mV across the series switch, two cross-coupled well switches
       both stay off, and the well sits a junction drop below the pin.
     - minor
     - The pin-side well switch is gated from GND.
     - Own rows switch_drop, reverse_pin_current, reverse_vout and
       overstress_reverse_5v at every corner
   * - M8
     - FB has no path that no switch gates, while tap 16's switch may stay
       open until VOUT passes 1.3 V at ss and -40 C.
     - minor
     - A resistor of about 1 Mohm from tap 16 to FB.
     - The trim is not built yet. It stands on the pending list.

Review of later findings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Extracted core, 2 mA to 5 mA: VIN's 1.8 GHz resonance undamped, the
       cascode follower's negative conductance.
     - blocker
     - 130 ohm gate stopper on M1C.
     - Own rows pin_damping and pin_kick, and pin_damping on the macro
   * - P2
     - A 150 uA step 10 us into the full-range load ramp: the current loop
       lags 150 uA, M2 reaches its clamp, the output falls 444 mV.
     - major
     - None kept after three attempts on the guard.
     - Own rows ramp_step_deviation, on the pending list
   * - P3
     - Slow process, 125 C, 5.5 V: the start-up never lets go of GATE,
       the shunt reaches 3.1 mA.
     - major
     - A second VOUT detector device.
     - Own rows quiescent_shunt_mismatch and startup_release
