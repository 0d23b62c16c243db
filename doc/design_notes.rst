Design notes
============

Each note gives a failure met while the macro was designed, its cause and the fix. Figures name the run that gave them.

Core sizing and curvature
-------------------------

A sweep of M1 and M2 sizes with ideal current mirrors and ideal resistors (scratch runs, not kept) gave the least curvature for L = 2 um and W/L near 2, with a box-optimal tap of 60 to 80 ppm/C over the three corners. Wide devices in weak inversion gave 300 ppm/C and more, because VGS loses its linear temperature dependence at low density. M1, M2 and M5 are therefore two 2u/2u units each.

With the real mirror and rppd strings the box-optimal setting first rose to 100 ppm/C at tt, and the trimmed coefficient was 107, 84 and 134 ppm/C at tt, slow_cold and fast_hot (``signoff run`` before the mirror change below). The ideal-mirror runs had put M5 at 0.6 V of VDS, which raised the mirror current by about 10% and the density ratio of M2 from 2 to 2.6. Neither R1 (14 to 22 units) nor three units in M4 brought the curvature below 95 ppm/C.

The curvature follows the VDS of M5 against that of M1, because that sets the current ratio of the loop over temperature. Three settings of d5 were tried with the supply-rejection fixes below (``make datasheet`` and ``signoff run``):

.. list-table::
   :header-rows: 1

   * - d5 against a
     - box-optimal, tt (ppm/C)
     - trimmed, fast_hot (ppm/C)
     - VTEMP error, fast_hot (C)
     - supply rejection, fast_hot (dB)
   * - plain cascode, d5 from 17 mV above to 4 mV below a
     - 62
     - 64
     - 1.2
     - 37.4
   * - regulated, d5 at a
     - 89
     - 98
     - 0.4
     - 45.2
   * - regulated, d5 about 20 mV below a
     - 68
     - 146
     - 11.7
     - 42.7

Pulling d5 below a straightens the curve at tt because M5 loses current as it nears triode at the hot end, but at fast_hot it goes too far and the VTEMP curve no longer follows the nominal one. The design holds d5 at a, which meets every row with margin and leaves the curvature at 89 ppm/C at tt. The trimmed coefficient is 91, 78 and 98 ppm/C at tt, slow_cold and fast_hot, and 100 ppm/C for the worst of 30 samples (``signoff run``).

The box-optimal tap lies 22 units above b, so the VREF string starts 6 units above b and b is no longer a tap. The code step is 11.0 uV/K, about 31 ppm/C at 353 mV, against 25 ppm/C in the plan. Half a step is inside the budget, and a finer step needs a smaller unit throughout.

Mirror and loop
---------------

The first mirror netlist had a d5 port that no device inside used, so M5 drained nothing and the loop could not start. M5 now drains through the mirror's NMOS cascode into the diode-connected input at pbias.

A cascode bias diode of a sixteenth of the unit's W/L needed more than the supply at 2 uA and pulled pcas to VSS. A quarter (w=1u, l=4u) gives the usual wide-swing bias.

VREF moved 31 mV over the supply range (line bench, tt). M5 had pbias on its drain, and its output conductance (about 4.5% per 100 mV at L = 2 um) let I1 follow VDD. An NMOS cascode on M5 fixed it. Gating that cascode from x created a third, low-current state at tt, because x falls with I1 and squeezes M5 into triode. A single small-W/L diode for its gate did the same at slow_cold, because in weak inversion it sits only about 90 mV above the cascode's VGS. A stack of two diodes fed by a copy of I1, the lower one at the density of M1, removed that state, and the regulation described under supply rejection later replaced the stack.

Supply rejection
----------------

The first core (R1 of 18 units, plain cascode of w=2u, l=2u on M5) gave 41.2, 41.9 and 37.4 dB of supply rejection at DC at tt, slow_cold and fast_hot, against a limit of 40 dB. The loss was in the core, not the buffer (the buffer alone gives about 90 dB in ``benches/block/buffer.sp``). An AC run from VDD showed d5 moving 35 mV/V, because an NMOS cascode here has an intrinsic gain near 30, and the loop gain of the core (0.5 at tt, higher at fast_hot) multiplies the resulting error of I5 against I1. Attempts, each from the psrr bench at the three corners:

.. list-table::
   :header-rows: 1

   * - attempt
     - tt (dB)
     - slow_cold (dB)
     - fast_hot (dB)
   * - PMOS cascodes at l = 3 um
     - 42.4
     - not run
     - 38.4
   * - M5 cascode at w = 8 um, l = 8 um
     - 44.4
     - 35.4
     - 39.9
   * - both together
     - 46.5
     - 33.6
     - 41.4
   * - M5 cascode w=8u, l=16u, bias diode at the density of M1, PMOS cascodes at l = 2 um
     - 46.8
     - 44.9
     - 39.3
   * - the same cascode, its gate regulated by m11 from d5
     - 69.0
     - 70.1
     - 45.2

Longer cascodes raise the gain but take headroom at slow_cold, where pbias is only about 0.45 V. The last line is the design. M11 (two units at the density of M1, gate on d5) sinks a copy of I1 from the cascode gate, so d5 is held at a with the extra gain of M11, and the line shift fell from 2 to 3 mV to 0.09, 0.05 and 0.93 mV. The large gate of M5c sets the dominant pole of this local loop, which has 15 to 21 dB of gain, a crossing near 21 MHz and 109 to 115 degrees of phase margin (``make op-checks``).

Corner crossings
----------------

``make crossings`` ran every bench once at ss with bcs passives (1.08 V, -40 C), ff with wcs passives (1.32 V, 125 C) and ff with bcs passives at 1.08 V and 125 C. Every bench ran and every row was met but one. At ff with wcs passives the VTEMP error after trim is 3.41 C against the 3 C limit. The error is -3.4 C at -40 C and +1.2 C near 100 C, so the VTEMP curve there is less convex than the nominal curve of tt, which the slope code and the offset fit cannot correct. The case is listed as pending. A read that also takes the curvature from the measured chord, or a third trim temperature, would mend it.

.. list-table::
   :header-rows: 1

   * - crossing
     - VREF TC (ppm/C)
     - VTEMP error (C)
     - codes
     - line (mV)
     - PSRR (dB)
     - phase margin (deg)
   * - ss, bcs, 1.08 V, -40 C
     - 82.2
     - 0.33
     - 9, 10
     - 0.06
     - 66.8
     - 73.4
   * - ff, wcs, 1.32 V, 125 C
     - 86.1
     - 3.41
     - 24, 24
     - 1.13
     - 43.1
     - 78.3
   * - ff, bcs, 1.08 V, 125 C
     - 105.7
     - 0.71
     - 13, 14
     - 0.93
     - 50.9
     - 70.4

Running-core threshold
----------------------

Every bench first called a core dead below half the lowest running I1, 0.7 uA. A low-current mismatch sample reaches that at -40 C while it runs normally, so the threshold now lies at 50 nA. With the start-up removed, ``benches/block/startup.sp`` at tt leaves I1 at 0.32 nA at 27 C and 0.04 nA at -40 C after the ramp, and the planted start-up fault leaves 0.2 to 2.7 nA at 30 us (``signoff sim ... startup`` on the patched copy, all three corners). Both stay far below the threshold, so a dead core still fails every bench.

Start-up fault
--------------

The start-up deck quit when the core was dead at 30 us, which signoff counts as a crash and not as a catch. It now prints the error of a dead core and quits only when the started DC solution is missing. The planted fault ``kick_gates_on_sense`` wires both gates of the kick stack to sense instead of kick, so a dead core is never kicked. It reads 99.1, 98.9 and 99.2% at -40 C at tt, slow_cold and fast_hot. At 125 C the core starts from leakage alone, and because the kick then stays on, the running VREF moves to 0.51 to 0.70 V in both the transient and the DC solution, which the row cannot see.

The regulator in the core
-------------------------

M11 moved from the mirror into farvis_core, where it is drawn in the array with M1, M2 and M5, and ncas became a core port. The netlists are otherwise unchanged and every figure stayed the same. ``make d5-sweep`` moves d5 against a at fast_hot with a source in series with the gates of M11 and trims each case:

.. list-table::
   :header-rows: 1

   * - shift (mV)
     - d5 - a at 27 C (mV)
     - d5 - a at 125 C (mV)
     - trimmed VREF TC (ppm/C)
     - VTEMP error (C)
   * - -5
     - -13.5
     - -15.7
     - 95.9
     - 1.42
   * - -2.5
     - -11.0
     - -13.2
     - 99.7
     - 0.66
   * - 0
     - -8.5
     - -10.7
     - 98.3
     - 0.40
   * - +2.5
     - -6.0
     - -8.1
     - 106.7
     - 0.80
   * - +5
     - -3.5
     - -5.6
     - 103.9
     - 0.23

The regulated d5 sits about 9 to 11 mV below a at fast_hot. Over 10 mV the trimmed coefficient moves by less than 11 ppm/C, with the steps of the chosen code showing through, and the VTEMP error stays within 1.5 C. That is far below the 2.4 ppm/C and 0.6 C per mV that the earlier 20 mV run suggested, so a few mV of systematic offset at M11 are harmless. The VTEMP column was read with the nominal curve, before the readout change described below.

Drawn core
----------

``layout/farvis_core.py`` draws farvis_core from the kit's nmos, rppd and ptap1 PCells. The eight active units of M1, M2, M5 and M11 sit in two rows of six at a 3 um gate pitch, M1 M2 M5 M11 in one row and M11 M5 M2 M1 in the other, each row closed by a dummy at both ends and every unit in the same orientation. All 149 string segments and 19 dummies are the same rppd unit in one array of 8 rows of 21 slots. The VREF string fills the first three rows and RT the other five, the strings turn at the row ends, and each row has a dummy at both ends. Every tap rises from its Metal1 strap to a Metal3 track in the gap between rows and leaves at the cell's side, so no tap wire crosses a resistor body. One substrate-tie ring surrounds each array, and the two rings share a bar, so vss is one net. The cell measures 67.7 by 158.4 um (10,730 um2).

The script types its own unit counts and tap positions instead of importing them from ``spice/make_core.py``, so LVS sees a slip in either file. The planted layout fault ``ttap_one_segment_low`` straps every VTEMP tap one segment low, and LVS refuses it (``signoff run signoff/farvis_core.toml``).

The core's configuration first listed all five cells in the trim bench, as the macro's configuration does. In kind analog signoff then fails the core's row as long as any listed cell of the bench has no layout, even though the extracted core was simulated. The bench now holds farvis_core alone, as its locked row does, and the four undrawn cells reach its decks through the ``include`` of ``[spice]``, from their schematics.

``layout/check_rules.py`` measures LU.b and the wide-line spacings on the built GDS. It follows the kit's own definitions where they are more precise: M1.e also needs a parallel run above 1 um, the 0.6 um rule covers Metal1 as well, and LU.b flags every part of an N+ area beyond 20 um of a tie, where the kit's deck flags only an area wholly out of reach. The spacing is measured with shielding off, because with it on, two wide Metal1 lines 0.2 um apart were not flagged by KLayout 0.30.12. The drawn core passes both, with every N+ area within 8 um of a tie.

Simulation
----------

A DC operating point at slow_cold failed gmin and source stepping and fell back to ngspice's transient operating point, which signoff reports as unsettled. A 1 TOhm shunt on every node (``rshunt=1e12``, under 1 pA at these voltages) lets source stepping converge.

The start-up bench first gave its operating point through that same fallback, which ramps a PWL supply from its value at time zero, so the final value was that of a dead core. The supply is now held at VDD for the operating point and given its ramp with ``alter`` before the transient.

A loop break of a 1 GH inductor and a 1 F capacitor stopped the operating point from converging at slow_cold. A series voltage source between VREF and the buffer's inverting input measures the same loop gain, because that input drives only gates.

A command bench receives only the cells named in its ``cell`` key, so the trim bench lists all five.

With the extracted core, the power-up transient of the idd bench stopped at slow_cold with 'timestep too small' 3.9 us into the ramp, on a node inside the RT string. A step limit of 50 ns lets it through, and the supply current at slow_cold is 13.07 uA as on the schematic (``signoff sim signoff/farvis.toml idd`` at the three corners). signoff notes the transient fallback only in plain decks, so the trim bench fails any run of its own that reaches an operating point that way.

Trim procedure
--------------

``python3 -m trim verify`` rejected the tester file of the tt trim bench as holding a duplicate row. That part trims to the mid codes, and the simulated verification readings repeat the first ones exactly. The mid-code and verification pairs are now split by their order in the file, and each pair is still checked for duplicates of its own.

Buffer tail
-----------

The plan asked for a tail saturation voltage of at most 80 mV. Every device gated from pbias shares the mirror's overdrive, so the tail's saturation voltage is 0.21 V at tt and 0.16 V at slow_cold whatever its width. The rule exists for the input range at slow_cold, and that is met, with VDS - VDSAT = 77 mV at 0.45 V input (``benches/block/buffer.sp`` at slow_cold). The input pair needs only 0.39 V of source-gate voltage there.
