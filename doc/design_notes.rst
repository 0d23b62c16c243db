Design notes
============

Each note gives a failure met while the macro was designed, its cause and the fix. Figures name the run that gave them.

Core sizing and curvature
-------------------------

A sweep of M1 and M2 sizes with ideal current mirrors and ideal resistors (scratch runs, not kept) gave the least curvature for L = 2 um and W/L near 2, with a box-optimal tap of 60 to 80 ppm/C over the three corners. Wide devices in weak inversion gave 300 ppm/C and more, because VGS loses its linear temperature dependence at low density. M1, M2 and M5 are therefore two 2u/2u units each.

With the real mirror and rppd strings the box-optimal setting first rose to 100 ppm/C at tt, and the trimmed coefficient was 107, 84 and 134 ppm/C at tt, slow_cold and fast_hot (``signoff run`` before the mirror change below). The ideal-mirror runs had put M5 at 0.6 V of VDS, which raised the mirror current by about 10% and the density ratio of M2 from 2 to 2.6. Neither R1 (14 to 22 units) nor three units in M4 brought the curvature below 95 ppm/C.

The curvature follows the VDS of M5 against that of M1, because that sets the current ratio of the loop over temperature. With a long M5 cascode (w=8u, l=16u) and a cascode bias whose lower diode runs at the density of M1, d5 stays within 20 mV of a, and the box-optimal setting fell to 62 ppm/C at tt (``make datasheet``). The trimmed coefficient is now 64, 52 and 64 ppm/C at tt, slow_cold and fast_hot, and 72 ppm/C for the worst of 30 samples (``signoff run``).

The box-optimal tap then lies 27 units above b, so the VREF string starts 11 units above b and b is no longer a tap. The code step is 9.85 uV/K, about 26 ppm/C at 374 mV.

Mirror and loop
---------------

The first mirror netlist left its d5 port unconnected inside the subcircuit, so M5 drained nothing and the loop could not start. The wide-swing input ties the gate of M3 to the drain of its cascode, so pbias and the core's d5 are one net at the top level.

A cascode bias diode of a sixteenth of the unit's W/L needed more than the supply at 2 uA and pulled pcas to VSS. A quarter (w=1u, l=4u) gives the usual wide-swing bias.

VREF moved 31 mV over the supply range (line bench, tt). M5 had pbias on its drain, and its output conductance (about 4.5% per 100 mV at L = 2 um) let I1 follow VDD. An NMOS cascode on M5 fixed it. Gating that cascode from x created a third, low-current state at tt, because x falls with I1 and squeezes M5 into triode. A single small-W/L diode for its gate did the same at slow_cold, because in weak inversion it sits only about 90 mV above the cascode's VGS. The gate now comes from a stack of two diodes fed by a copy of I1, whose lower diode runs at the density of M1, so d5 stays near a at every current.

Supply rejection
----------------

Supply rejection at DC is 44.5 dB at tt, 42.5 dB at slow_cold and 37.4 dB at fast_hot (``signoff run``), against a limit of 40 dB. The loss is in the core, not the buffer (the buffer alone gives about 90 dB in ``benches/block/buffer.sp``). An AC run from VDD showed d5 moving 35 mV/V with the first cascode (w=2u, l=2u), because an NMOS cascode here has an intrinsic gain near 30, and the loop gain of about 0.5 doubles the resulting change of I1. Attempts, each from the psrr bench at the three corners, with the first core (R1 of 18 units, tap range from two units below b):

.. list-table::
   :header-rows: 1

   * - attempt
     - tt (dB)
     - slow_cold (dB)
     - fast_hot (dB)
   * - first design, M5 cascode w=2u, l=2u
     - 41.2
     - 41.9
     - 37.4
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
   * - M5 cascode w=8u, l=16u, lower bias diode at the density of M1, PMOS cascodes at l = 2 um (R1 of 17 units, taps from two units below b)
     - 46.8
     - 44.9
     - 39.3

The longer devices raise the cascode gain but take headroom at slow_cold, where pbias is only about 0.45 V, and a higher I1 (R1 of 13 or 14 units) made slow_cold collapse to 28 to 33 dB. The last line was adopted for its curvature. With the tap range moved up to centre the trim, code 16 sits at rk = 1.6 instead of 0.9, so VREF carries more of the change of VGS2 - VGS1 and fast_hot reads 37.4 dB again. The row stays pending with its best figure. A cascode that keeps its gain at 1.08 V, or a loop whose current does not depend on the VDS of M5, is needed.

The VTEMP error at slow_cold rose from 0.87 C to 2.0 C with the same change, inside the 3 C limit but above the 1.6 C budget, because the VTEMP curve at slow_cold now departs further from the nominal curve of tt.

Simulation
----------

A DC operating point at slow_cold failed gmin and source stepping and fell back to ngspice's transient operating point, which signoff reports as unsettled. A 1 TOhm shunt on every node (``rshunt=1e12``, under 1 pA at these voltages) lets source stepping converge.

The start-up bench first gave its operating point through that same fallback, which ramps a PWL supply from its value at time zero, so the final value was that of a dead core. The supply is now held at VDD for the operating point and given its ramp with ``alter`` before the transient.

A loop break of a 1 GH inductor and a 1 F capacitor stopped the operating point from converging at slow_cold. A series voltage source between VREF and the buffer's inverting input measures the same loop gain, because that input drives only gates.

A command bench receives only the cells named in its ``cell`` key, so the trim bench lists all five.

Buffer tail
-----------

The plan asked for a tail saturation voltage of at most 80 mV. Every device gated from pbias shares the mirror's overdrive, so the tail's saturation voltage is 0.21 V at tt and 0.16 V at slow_cold whatever its width. The rule exists for the input range at slow_cold, and that is met, with VDS - VDSAT = 77 mV at 0.45 V input (``benches/block/buffer.sp`` at slow_cold). The input pair needs only 0.39 V of source-gate voltage there.
