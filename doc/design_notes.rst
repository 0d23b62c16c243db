Design notes
============

Each note gives a failure met while the macro was designed, its cause and the fix. Figures name the run that gave them.

Core sizing and curvature
-------------------------

This section and the next two describe the first core, which the section Curvature correction and larger units replaced. A sweep of M1 and M2 sizes with ideal current mirrors and ideal resistors (scratch runs, not kept) gave the least curvature for L = 2 um and W/L near 2, with a box-optimal tap of 60 to 80 ppm/C over the three corners. Wide devices in weak inversion gave 300 ppm/C and more, because VGS loses its linear temperature dependence at low density. M1, M2 and M5 are therefore two 2u/2u units each.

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

Curvature correction and larger units
-------------------------------------

The first core left a curve of 89 ppm/C at tt after the first-order cancellation, and its 2u/2u units set the untrimmed spread and the flicker noise of VREF. The rework below changes the core for those figures and keeps the trim at two codes from two temperatures.

**Mismatch breakdown.** ``analysis/mismatch_breakdown.py`` turns the kit's mismatch off (``mm_ok=0``) on every device outside one group and trims 30 samples at tt (seeds 1 to 30, schematic). On the first core:

.. list-table::
   :header-rows: 1

   * - group
     - VREF at 27 C, sigma (mV)
     - untrimmed coefficient, 3 sigma (ppm/C)
     - worst trimmed coefficient (ppm/C)
     - worst VTEMP error (C)
   * - M1 and M2
     - 10.00
     - 15.8
     - 97.9
     - 0.96
   * - M5 and M11
     - 13.68
     - 28.1
     - 101.2
     - 0.99
   * - mirror PMOS units and cascodes
     - 3.48
     - 14.3
     - 95.5
     - 0.93
   * - VREF string
     - 0.14
     - 2.9
     - 94.5
     - 0.59
   * - RT
     - 0.00
     - 0.0
     - 92.6
     - 0.36
   * - buffer input pair
     - 0.37
     - 1.1
     - 93.3
     - 0.19
   * - all devices
     - 16.71
     - 32.6
     - 101.3
     - 1.02

M5 and M11 give the largest share, because an error of M5 against M1 scales every copy of I1 and also moves the density ratio of M2. M1 and M2 come next, and the mirror's PMOS units give a fifth of the variance. Area pays on M1, M2 and M5, and the strings and the buffer need none. The run also showed that the configuration's ``vref_tc_spread_untrimmed`` row, whose statistic is 3 sigma about the mean, prints the lower end (mean less 3 sigma, 69.5 ppm/C on the schematic) and not the spread. The spread itself is 32.6 ppm/C (3 sigma).

**Probe.** ``analysis/curvature_probe.py`` (``make curvature-probe``) holds the real M1, M2 and strings between ideal mirrors and reports the box coefficient of the best tap at tt, at ss with wcs passives and at ff with bcs passives, and also at the two crossings of process against passives:

.. list-table::
   :header-rows: 1

   * - means
     - best whole tap, tt / ss wcs / ff bcs (ppm/C)
     - ss bcs / ff wcs (ppm/C)
     - tap at 27 C, tt (mV)
   * - first core (2u/2u, density 2, R1 17 units)
     - 83.7 / 76.8 / 98.0
     - 84.9 / 85.9
     - 354
   * - a quarter of R1 in rhigh
     - 115.9 / 108.9 / 132.6
     - 110.3 / 133.2
     - 334
   * - W/L 1.5 at L = 2 um
     - 67.5 / 59.3 / 68.6
     - 66.9 / 44.6
     - 356
   * - W/L 2 at L = 2 um
     - 51.7 / 47.9 / 39.1
     - 55.6 / 69.8
     - 361
   * - W/L 1.5, 85 kOhm of rhigh between b and the taps
     - 8.5 / 7.1 / 13.7
     - 15.0 / 43.6
     - 428
   * - L = 1.5 um, W/L 1.5, density 4, R1 46 units, 115 kOhm of rhigh
     - 8.2 / 4.3 / 15.4
     - 19.8 / 25.6
     - 443

A higher density ratio with the first R1 puts the zero-slope tap at b or below, and the probe finds no tap (density 3 and density 4 with R1 of 35 units, 120 to 920 ppm/C). The rhigh segment gives the ratio of the tap's resistance to R1 a negative coefficient, which bends the tap against the convex curve of VGS2 - VGS1. Its weakness is the resistor corner. rhigh moves 25% and rppd 10% between bcs and wcs, so the segment's share of the ratio moves by about 15% against a correction sized for typical passives, and the crossings show it: the 85 kOhm segment reaches 43.6 ppm/C at ff with wcs passives. A higher density ratio (4, with R1 scaled to keep I1) halves the weight on VGS2 - VGS1 and with it the spread, and a shorter L bends the curve less, at a higher VREF. The figures are from one run of ``make curvature-probe``.

**Attempts in the macro.** Each attempt was built into a copy of the macro with the real mirror, start-up, selectors and buffer, given its own trim constants by ``analysis/make_datasheet.py`` and trimmed by ``benches/trim_bench.py`` at the corners and crossings (scratch copies of the schematic macro, not kept; the last line is the committed design, from the release run on the extracted core and ``make crossings``).

.. list-table::
   :header-rows: 1

   * - attempt
     - trimmed coefficient, tt / slow_cold / fast_hot (ppm/C)
     - crossings: ss bcs cold / ff wcs hot / ff 1.08 V hot / ff wcs cold (ppm/C)
     - note
   * - 1: the probe's 85 kOhm segment, W/L 1.5 at L = 2 um, density 2, R1 17 units
     - best tap 11.2 at tt, 79.6 at ff typ, 129.2 at ff wcs (code 31, clamped)
     - not trimmed
     - d5 sits 6 to 9 mV below a and M1 runs at VDS = VGS1 = 156 mV at 125 C, near the edge of saturation at that density, so M5 copies I1 worse as the die heats
   * - 2: L = 1.5 um, W/L 1.5, six units a device, density 4, R1 45 units of 501 Ohm, 13 rhigh units of 2.58 kOhm, M11 five units
     - 28.5 / 21.5 / 43.6
     - 30.0 / 29.7 / 38.6 / 29.2
     - the procedure loses up to 16 ppm/C on the best code at the wcs corners, where the curve bends more than at tt
   * - 3: attempt 2 with the shape-following target, a 294 Ohm unit (R1 77 units), 26 rhigh units of 1.47 kOhm, M11 six units fed 1.15 I1
     - 23.3 / 15.2 / 40.3
     - 31.5 / 10.1 / 34.2 / 10.4
     - read by the reviewer; the bcs corners stay under-corrected
   * - 3, as built: rhigh units 1.92 um wide (4% more resistance), M10 at 1.12 I1, half of the corners' target slope, buffer pair of eight fingers a side
     - 22.4 / 16.5 / 31.9
     - 26.2 / 18.3 / 30.6 / 21.9
     - adopted

In attempt 1 a constant 10 mV lift of d5 alone took the ff corners from 45 to 129 ppm/C down to 6 to 17 ppm/C, so d5 - a is the lever that the design must hold. In attempt 2 five units of M11 against six of M1 raise d5 to within 2 mV of a over the temperature range at tt. Attempt 3 feeds six units of M11 from a wider M10 instead, which keeps the four devices symmetric in the array and moves the ff corners toward the middle of their wcs and bcs spread. Between attempts 2 and 3, 13, 14 and 15 rhigh units with the shape-following target gave 43.2 to 45.5 ppm/C at fast_hot, L = 1.25 um gave 39.2 ppm/C at fast_hot with code 2 at ss bcs (short of the 3-code margin), and six units of M11 fed 1.0 I1 moved ff wcs to code 41 and out of range. After the review, M10 at 1.12 I1 took fast_hot to 33.9 ppm/C but left ff wcs at 1.08 V and -40 C at code 29, two codes from the end. A 27th rhigh unit would have centred the codes, but the string's runs turn at the row ends only after an odd number of units, so 27 units do not fit two rows, and rhigh units 1.92 um wide give the same 4% in the drawn slots.

**Shape-following target.** The box-optimal chord of a part moves with its resistor corner, because a wcs part has more rhigh against R1 and a bcs part less. Its shape index, the unrounded VREF code at the nominal target, moves the same way (3.2 at ss bcs to 28.9 at ff wcs in the last ``make datasheet``). ``analysis/make_datasheet.py`` therefore also fits the chord of each corner's own box-optimal setting against its shape index, through tt, and the procedure aims at s_ref + s_ref_shape (index - center). Mismatch moves the chord the other way: over the 200 samples of ``make mismatch`` the box-optimal chord rises by 1.02 uV/K per code of shape index (correlation 0.89) where the corners lower it by 0.82 uV/K. On the saved tester readings and tap sweeps of those samples, of the release run's corners and of ``make crossings``, the procedure gave (scratch evaluation of the saved runs, not kept):

.. list-table::
   :header-rows: 1

   * - target
     - worst of 200 samples (ppm/C)
     - worst corner (ppm/C)
     - worst crossing (ppm/C)
     - least code margin
   * - nominal
     - 38.0
     - 36.5
     - 36.5
     - 1
   * - the corners' whole slope
     - 44.1
     - 31.9
     - 30.6
     - 4
   * - half the corners' slope (adopted)
     - 39.3
     - 31.9
     - 30.6
     - 3

The nominal target leaves ff with wcs passives, 1.08 V and -40 C one code from the end of the range, and a dead band of 3 to 5 codes around the centre did no better than half the slope. The trim stays two-point and two-code, and the shape index keeps its meaning for the VTEMP readout.

**Design as built.** M1, M2, M5 and M11 are six units each of W = 2.25 um, L = 1.5 um (20 um2 a device against 8), the mirror gives M2 4 I1, and R1 is 77 rppd units of w = 2 um, l = 2 um. Above b sit 26 rhigh units of w = 1.92 um, l = 2 um (40 kOhm), then the 32 VREF taps one rppd unit apart. The mirror's units are W/L 3 (6.9u/2.3u, 16 um2 each) at about 3 uA, so their overdrive is that of the first core's 4u/4u units at 1 uA, and M10 is 1.12 times a unit. Since the mirror was drawn each unit is two fingers of half width (section Drawn blocks). The buffer's input pair has eight 10 um fingers a side. The design targets, each from the run named:

.. list-table::
   :header-rows: 1

   * - target
     - first core
     - reworked core
     - run
   * - trimmed VREF coefficient, worst of the corners, the crossings and 200 samples, at most 40 ppm/C
     - 106
     - 39.3 (sample 110037 of ``make mismatch``), 39.4 with all five cells extracted (sample 110100)
     - release run, ``make crossings``, ``make mismatch``
   * - untrimmed VREF spread at tt, sigma, at most 7 mV
     - 16.7 to 20.0
     - 11.8 (30 samples), 13.9 (200 samples), missed; 11.6 and 13.4 with all five cells extracted
     - release run, ``make mismatch``
   * - VREF noise from 0.1 to 10 Hz at tt, at most 60 uV rms
     - 170
     - 136, missed
     - ``make noise``
   * - VDS - VDSAT of every mirror and cascode device at slow_cold, at least 50 mV
     - 9.9 nominal, -6.0 over 30 samples
     - 108.5 nominal, 90.7 over 30 samples (107.7 and 89.2 with all five cells extracted)
     - ``make op-checks``
   * - gate current into pbias at fast_hot, at most 4 nA
     - 1.15
     - 0.92 (0.83 with all five cells extracted)
     - ``make op-checks``
   * - supply current at tt, at most 40 uA
     - 19.8
     - 37.0
     - release run

The coefficient target is met at every corner, crossing and sample. The spread and the noise targets are missed. Both scale with the weight on VGS2 - VGS1 over the root of the gate area, and the rhigh correction raised that weight, so 20 um2 devices leave the spread below the first core's but not at 7 mV; the noise is now carried by M3, the mirror's input unit, and the six units of M5 (a third of the power at 1 kHz each), and the PMOS area on pbias is held near 230 um2 against its tunnelling. The first core's figures are from its own runs (the landed release run, ``make op-checks`` and ``make noise`` on a clone of that commit, which is how the first-core columns of DR20 and DR22 were measured).

**Mismatch breakdown of the reworked core** (``make breakdown``, 30 samples at tt, seeds 1 to 30, schematic):

.. list-table::
   :header-rows: 1

   * - group
     - VREF at 27 C, sigma (mV)
     - untrimmed coefficient, 3 sigma (ppm/C)
     - worst trimmed coefficient (ppm/C)
     - worst VTEMP error (C)
   * - M1 and M2
     - 8.63
     - 34.3
     - 25.2
     - 0.66
   * - M5 and M11
     - 10.31
     - 22.7
     - 34.0
     - 0.83
   * - mirror PMOS units and cascodes
     - 3.89
     - 15.2
     - 22.3
     - 0.61
   * - VREF string, rhigh segment included
     - 0.67
     - 4.8
     - 22.1
     - 0.63
   * - RT
     - 0.00
     - 0.0
     - 21.1
     - 0.62
   * - buffer input pair
     - 0.35
     - 0.5
     - 21.4
     - 0.48
   * - all devices
     - 13.37
     - 39.1
     - 37.1
     - 0.90

M5 and M11 and then M1 and M2 still set the spread, each group lower than on the first core in spite of the larger weight on VGS2 - VGS1, and the mirror's units give about the same as before. The rhigh segment adds 0.67 mV through its mismatch against R1.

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

``make crossings`` runs every bench once at six crossings of the corners: ss with bcs passives (1.08 V, -40 C), ff with wcs passives (1.32 V, 125 C and 1.08 V, -40 C), ff with bcs passives (1.08 V, 125 C), and sf and fs with typical passives (1.2 V, 27 C). Since the rework it also runs the model bench, and since all five cells are drawn it runs them as signoff extracts them (``--schematic`` takes the schematics). On the first core its last run gave 82.2 to 105.7 ppm/C, VTEMP errors up to 0.89 C and VREF codes 9 to 25, and on the reworked core before the 300 mV output 17.4 to 30.5 ppm/C and VTEMP errors up to 0.82 C on the extracted cells (commit e1ab56f). With the follower and the divider every bench ran at every crossing and every row is met (its last run at commit 342ce60, 855 s):

.. list-table::
   :header-rows: 1

   * - crossing
     - VREF TC (ppm/C)
     - VTEMP error (C)
     - codes
     - line (mV)
     - PSRR (dB)
     - buffer phase margin (deg)
     - follower phase margin (deg)
     - supply current (uA)
     - model, VREF (mV)
     - VTEMP error, nominal curve (C)
     - VREF after trim (mV)
   * - ss, bcs, 1.08 V, -40 C
     - 26.1
     - 0.82
     - 5, 9
     - 0.05
     - 72.0
     - 67.7
     - 77.3
     - 33.9
     - 0.05
     - 0.32
     - 321.1
   * - ff, wcs, 1.32 V, 125 C
     - 19.0
     - 0.20
     - 26, 25
     - 0.78
     - 48.9
     - 72.6
     - 83.9
     - 48.5
     - 0.16
     - 1.94
     - 281.9
   * - ff, bcs, 1.08 V, 125 C
     - 30.4
     - 0.68
     - 12, 13
     - 0.65
     - 51.3
     - 66.2
     - 69.8
     - 60.6
     - 0.19
     - 0.68
     - 264.0
   * - ff, wcs, 1.08 V, -40 C
     - 22.4
     - 0.24
     - 28, 27
     - 0.11
     - 69.0
     - 73.3
     - 97.5
     - 26.8
     - 0.16
     - 2.77
     - 282.8
   * - sf, typ, 1.2 V, 27 C
     - 23.4
     - 0.52
     - 10, 14
     - 0.11
     - 66.7
     - 70.4
     - 83.5
     - 39.2
     - 0.03
     - 0.59
     - 314.2
   * - fs, typ, 1.2 V, 27 C
     - 17.2
     - 0.32
     - 17, 18
     - 0.10
     - 67.8
     - 70.6
     - 84.1
     - 38.4
     - 0.05
     - 0.48
     - 287.7

The start-up error stayed below 0.008% at every crossing. The least code margin is 3, at ff with wcs passives, 1.08 V and -40 C, where the VREF code is 28. The VTEMP error through the nominal curve reads the same parts as before the shape readout. Supply rejection at 1 MHz lies between 29.5 and 34.0 dB, under the 30 dB stretch row only at ff with bcs passives, 1.08 V and 125 C. The shape readout's largest error over the crossings, 0.82 C at ss with bcs passives and -40 C, is worse than the nominal curve's 0.32 C there, while at ff with wcs passives it gives 0.20 and 0.24 C against 1.94 and 2.77 C. The model tracks within 0.19 mV on VREF and 0.12 mV on VTEMP at every crossing.

VTEMP readout across process and mismatch
-----------------------------------------

The trim reads temperature as T = h^-1((VTEMP - V0)/S). With one nominal curve h from tt, the read at ff with wcs passives was 3.41 C wrong at 1.32 V and 125 C and 3.33 C at 1.08 V and -40 C (``make crossings``, nominal column above), because the VTEMP curve there is less convex: its shape follows the inversion level of M1 and M2, which process, the resistor corner and mismatch all move. The trim stays two-point, so the shape must come from the two mid-code readings that the tester already takes.

The ratio of the two VTEMP readings cannot serve. A 2 mV threshold offset between M1 and M2 moves it as much as the whole ff wcs change, so parts at two sigma would read several degrees wrong. The unrounded VREF code of the mid-code pair, which the procedure already computes from the VREF chord, moves with an offset only through I1, and it follows the corners: 8.5 at ss bcs, 16.1 at tt, 24.9 at ff wcs (``make datasheet``). It is the part's shape index. ``analysis/make_datasheet.py`` sweeps the schematic macro at the mid codes at tt and at the eight other pairs of ss, tt, ff with typ, wcs and bcs passives, takes each sweep's shape index as the procedure finds it, and fits two tables by least squares: the change of h per square of the index's distance above the tt index, and per square below it. Both tables are zero at the set points, so the slope code and the offset fit keep their meaning, and the loader refuses tables that make h non-monotonic anywhere in the fitted range. A part's index is held inside the fitted range, 8.52 to 24.92. The procedure reads a part through its own curve, and ``python3 -m trim`` prints ``shape_index`` beside the codes for the tester. ``tests/test_procedure.py`` trims synthetic parts of two known shapes, reads them within 0.05 C with their own index and fails a read with an index wrong by a factor of 2 or of the wrong sign, and shows that a 4 mV VGS offset moves the ratio of the VTEMP readings more than a real shape change while the shape index stays put.

Attempts, each judged on every crossing and on the 200 samples of ``make mismatch``:

.. list-table::
   :header-rows: 1

   * - attempt
     - worst crossing (C)
     - worst of 200 samples (C)
     - result
   * - nominal curve h of tt alone
     - 3.41 (ff, wcs, 1.32 V, 125 C)
     - 1.76 (sample 110157)
     - misses the 3 C limit at two crossings
   * - two earlier fits of shape tables
     - not recorded
     - not recorded
     - their scratch runs were not kept, so no figure of them is given here
   * - one-sided square tables against the unrounded VREF code, fitted over nine corner pairs (adopted)
     - 0.89 (ff, wcs, 1.32 V, 125 C)
     - 1.93 (sample 110157)
     - within 3 C everywhere

The nominal and adopted figures come from the same runs (``make crossings``, ``make mismatch`` with seed 11), in which the trim bench prints ``vtemp_err_nominal_c``, the same part read through the nominal curve. The readout meets the 3 C limit at every corner, crossing and sample. The design target of 1.5 C is met at every corner and crossing, and missed on two of the 200 samples, 110157 with 1.93 C and 110077 with 1.52 C. Under mismatch the shape index tells little about the VTEMP curve: its spread (sigma 1.29 codes) comes with no like change of shape, and 59 samples read more than 0.01 C worse than through the nominal curve and 56 better, with mean errors of 0.574 and 0.570 C. A third trim temperature would take the shape of each part directly; the plan keeps the trim two-point.

The figures above are from the first core. On the reworked core the shape index spans 3.2 (ss bcs) to 28.9 (ff wcs) over the nine corner pairs of ``make datasheet``, because the rhigh segment makes the unrounded VREF code follow the resistor corner too. Through the part's own curve the readout stays within 0.87 C at every crossing, against 2.79 C through the nominal curve at ff with wcs passives, 1.08 V and -40 C, and within 1.23 C over 200 samples, against 0.82 C through the nominal curve (``make crossings``, ``make mismatch``). On the kit's statistical resistor sheets, where rhigh moves the index without changing the curve (CR6 in the design review), it stays within 1.97 C (``make resistor-spread`` at commit 342ce60). With all five cells drawn and extracted and the follower and divider in place the readout stays within 0.82 C over the crossings and 1.36 C over the 200 samples (sections Corner crossings and Long mismatch run).

Long mismatch run
-----------------

``make mismatch`` trims 200 samples at tt with seed 11, another draw than the 30 samples of the configuration, with the shape readout, and summarises them with ``analysis/mismatch_summary.py``. The trim bench fails any sample whose operating point comes from the transient fallback. Its last run, at commit 342ce60 on all five cells as drawn and extracted with the follower and the divider (420 s on 8 cores), failed no sample, and every sample meets the rows:

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - greatest
     - mean
     - sigma
     - greatest at
   * - trimmed VREF TC (ppm/C)
     - 18.21
     - 37.86
     - 23.22
     - 4.19
     - sample 110100
   * - VTEMP error (C)
     - 0.02
     - 1.36
     - 0.34
     - 0.25
     - sample 110065
   * - VREF code
     - 10
     - 21
     - 13.89
     - 2.30
     -
   * - VTEMP code
     - 13
     - 20
     - 16.55
     - 1.38
     -
   * - code margin
     - 10
     - 15
     - 12.89
     - 1.37
     -
   * - lowest I1 over the sweeps (uA)
     - 1.93
     - 2.51
     - 2.20
     - 0.11
     -
   * - untrimmed VREF at 27 C (mV)
     - 284.0
     - 331.5
     - 303.7
     - 9.45
     -
   * - untrimmed coefficient (ppm/C)
     - 19.5
     - 73.1
     - 37.1
     - 11.92
     -

The untrimmed coefficient spreads 35.8 ppm/C (3 sigma). Before the 300 mV output the same draw gave 18.04 to 39.44 ppm/C, VTEMP errors up to 1.40 C and 13.45 mV of untrimmed spread at a VREF near 439 mV (commit e1ab56f), and the divider's 9/13 alone would scale that spread to 9.31 mV, against the 9.45 mV measured. With the core alone extracted and the other cells on their old schematics the same draw gave 17.97 to 39.28 ppm/C, and the first core gave 81.4 to 105.4 ppm/C trimmed, 17.9 mV of untrimmed spread and VREF codes 13 to 19. Through the nominal VTEMP curve the same samples read within 0.94 C, against 1.36 C through each part's own curve, because under mismatch the shape index tells little about the VTEMP curve (CR6 in the design review).

Running-core threshold
----------------------

Every bench first called a core dead below half the lowest running I1, 0.7 uA. A low-current mismatch sample of the first core reached that at -40 C while it ran normally, so the threshold now lies at 50 nA. With the start-up removed, ``benches/block/startup.sp`` at tt leaves the reworked core's I1 at 0.19 nA at -40 C after the ramp, while at 27 C leakage starts the core without help (the first core stayed dead there with 0.32 nA). The lowest running I1 of the reworked core is 1.95 uA, at -40 C on sample 110100 of ``make mismatch``, and 2.12 uA over the crossings (``i1_min_ua`` of the trim bench), so 50 nA lies far below every running part and far above the dead state.

Start-up fault
--------------

The start-up deck quit when the core was dead at 30 us, which signoff counts as a crash and not as a catch. It now prints the error of a dead core and quits only when the started DC solution is missing. The planted fault ``kick_gates_on_sense`` wires both gates of the kick stack to sense instead of kick, so a dead core is never kicked. On the first core it read 99.1, 98.9 and 99.2% at -40 C at tt, slow_cold and fast_hot. On the reworked core it fails two of the start-up row's six points, the worst 99.4% at tt and -40 C (``signoff run signoff/farvis.toml --release``); at the other four points leakage starts the larger core without a kick, which the row cannot see.

The regulator in the core
-------------------------

M11 moved from the mirror into farvis_core, where it is drawn in the array with M1, M2 and M5, and ncas became a core port. The netlists are otherwise unchanged and every figure stayed the same. ``make d5-sweep`` moves d5 against a at fast_hot with a source in series with the gates of M11 and trims each case. On the first core 10 mV of d5 - a moved the trimmed coefficient by less than 11 ppm/C (96 to 107 ppm/C). The reworked core, whose M1 and M5 sit near the edge of saturation at 125 C (CR4 in the design review), is more sensitive:

.. list-table::
   :header-rows: 1

   * - shift (mV)
     - d5 - a at 27 C (mV)
     - d5 - a at 125 C (mV)
     - trimmed VREF TC (ppm/C)
     - VTEMP error (C)
     - codes
   * - -5
     - -7.0
     - -5.6
     - 24.1
     - 1.36
     - 14, 15
   * - -2.5
     - -4.5
     - -3.0
     - 29.8
     - 0.89
     - 12, 13
   * - 0
     - -2.0
     - -0.4
     - 31.9
     - 0.59
     - 11, 12
   * - +2.5
     - 0.5
     - 2.1
     - 38.9
     - 1.02
     - 9, 10
   * - +5
     - 3.0
     - 4.7
     - 41.3
     - 1.12
     - 8, 9

About 1.7 ppm/C and one code per mV at fast_hot. M10's width sets the systematic part of d5 - a. A lower d5 helps fast_hot but moves the ff wcs crossings toward the top of the code range, which is why M10 stops at 1.12 I1. The table is from ``make d5-sweep`` on the schematic macro.

Drawn core
----------

``layout/farvis_core.py`` draws farvis_core from the kit's nmos, rppd, rhigh and ptap1 PCells. The 24 active units of M1, M2, M5 and M11 (A, B, C, D) sit in four rows of eight at a 2.6 um gate pitch, every unit in the same orientation and each row closed by a dummy (d) at both ends:

.. code-block:: text

   d B A D C B A d
   d D C A B D C d
   d C D B A C D d
   d A B C D A B d

The pattern is the same turned through 180 degrees and every column holds each device once, so each device's centroid lies at the array's centre in both axes, which the script asserts. The resistor array holds 20 rows of 17 slots of the w = 2 um, l = 2 um unit, all in the same orientation with a dummy at both ends of every row. RT fills the bottom seven rows and the right half of the five tap rows above, the VREF taps the left half of those rows, the 26 rhigh units two rows of their own with rhigh dummies at the row ends, and R1 the top six rows. Straps join the units at alternating ends, and no metal or via lies over a resistor body. Each tap row lifts its seven taps into seven Metal3 tracks in the channel above it, and a Metal3 fan brings them to pins at 0.96 um pitch: rtap0 to rtap31 down the left edge and ttap0 to ttap31 up the right edge, each in code order, which the script asserts, so the two selectors can abut the core. All nine of the kit's nofill markers cover both arrays. The cell measures 58.0 by 157.9 um (9160.5 um2).

Magic reads the Activ nofill marker (1/23) on the plane of poly and the resistor bodies and removes the shapes that it covers, so with a whole marker LVS saw no resistors and lost gate connections. The Activ marker therefore leaves out the devices' own poly. The kit's filler keeps Activ fill 1.1 um from GatPoly and contacts, so fill cannot land in those holes. The other eight markers are whole boxes. ``layout/check_rules.py`` reads that every matched device lies under every marker, and accepts holes in the Activ marker over poly only where a rim of 0.2 um around the device is covered.

The rhigh units are 1.92 um wide against the rppd units' 2 um. A first cut with 2 um units left the bcs corners under-corrected, a 27th unit did not fit the two rhigh rows (every run after a string's first must hold an odd number of units to turn at the right end), and the narrower unit gives the segment 4% more resistance in the same slots. DRC, LVS and extraction pass with it.

The level above must keep a halo of 2 um around the cell, clear of devices, wells and wires except the selectors' Metal3 tap wires at the left and right edges and the Metal2 connections to a, b, d5 and ncas at the top edge, route nothing over the cell, and keep every n-well 5 um from its boundary, which holds n-wells at least 9 um from a resistor body and about 10 um from a matched channel.

The script types its own unit counts and tap positions instead of importing them from ``spice/make_core.py``, so LVS sees a slip in either file. The planted layout fault ``ttap_one_segment_low`` straps every VTEMP tap one segment low, and LVS refuses it (``signoff run signoff/farvis_core.toml``).

The CI run of the reworked core failed in the build of the fault ``r1_one_unit_short``: drawing the layout stopped with a missing file that the message named as the kit's ``bondpad_code.py``, which is there. The kit's PCell library preprocesses each of its modules into the temporary folder under a fixed name (``bondpad_code_pre.py`` and so on), loads it and deletes it, and prints any error with the temporary path replaced by the module's own. The two builds of the R1 patch run side by side, so one draw deleted the other's file mid-load. Eight imports of the library at once, three times over, failed 9 of 24 times; with a temporary folder of each run's own they passed 24 of 24. ``layout/farvis_core.py`` now makes that folder before it loads the library, and ``tests/test_layout_draw.py`` draws the core six times at once and compares the layouts.

The core's configuration first listed all five cells in the trim bench, as the macro's configuration does. In kind analog signoff then fails the core's row as long as any listed cell of the bench has no layout, even though the extracted core was simulated. The bench now holds farvis_core alone, as its locked row does, and the four undrawn cells reach its decks through the ``include`` of ``[spice]``, from their schematics.

``layout/check_rules.py`` measures LU.b and the wide-line spacings on the built GDS. It follows the kit's own definitions where they are more precise: M1.e also needs a parallel run above 1 um, the 0.6 um rule covers Metal1 as well, and LU.b flags every part of an N+ area beyond 20 um of a tie, where the kit's deck flags only an area wholly out of reach. The spacing is measured with shielding off, because with it on, two wide Metal1 lines 0.2 um apart were not flagged by KLayout 0.30.12. The drawn core passes both, with every N+ area within 8 um of a tie.

Drawn blocks
------------

The mirror, the buffer, the start-up and the selector are drawn by their own scripts in ``layout/``, each from the kit's PCells. The primitives that every script uses (a PCell placement, boxes and wires, via stacks up to Metal5 and TopVia1, port labels, substrate and well ties, nofill markers, the command line, the written GDS and its picture) are in ``layout/primitives.py``, which the core's script uses as well. The core's GDS was compared with a LayoutDiff before and after that change and is the same. Every drawn cell lost its estimated wire loads, and signoff/farvis.toml gives all five their layouts, so every row of the macro now simulates the five extracted netlists.

The mirror's units are split into two fingers of half width (3.45u/2.3u, M10 3.865u, the cascodes 6u/2u), so that a device of one unit still has its centroid at the middle of the row. The unit row reads d M7 M4 M6 M4 M3 M4 M10 M4 | M4 M10 M4 M3 M4 M6 M4 M7 d at a 3.4 um pitch, and the cascode row repeats it underneath. The script asserts the centroids. All PMOS share one n-well on VDD with M8 beyond the right dummy, and M5c and M9 lie in a substrate ring below it, turned so that their channels run along the row. The schematic holds the split fingers, so that the schematic and the extracted netlist simulate the same devices, and it leaves out the four shorted dummies, which LVS drops and op-checks would otherwise read as devices at VDS = 0.

The buffer's input pair is one ABBA row of its 16 fingers with a dummy at each end, in its own n-well tied to tail by an ntap1 ring, 2.2 um from the VDD well. The NMOS load (xm3, xm4) sits in the middle of one array with the ten xm5 units around it, so that the ratio that sets d1 is matched too. The tail transistor's drain drops straight onto the pair's tie ring. The current sources and the cascode of the second stage share the VDD well, and the nulling resistor is seven 10 um rppd units in series, stacked between the pair and the Miller capacitor. The capacitor is one 50 by 50 um cap_cmim whose top plate comes down to z through TopMetal1. The schematic holds the seven resistor units and the shorted dummies of the layout. The follower and the divider lie in a band below (section 300 mV output).

The selector is a column pair for each device type and tree level, one column for the even gates and one for the odd, so that every column's gates share one code line and one poly line runs down it. Every net of the tree has its own Metal2 lane at a multiple of 0.48 um, so no two lanes cross. The 32 tap inputs are Metal3 pins on the left edge at the core's 0.96 um pitch, tap0 lowest, and the VREF selector is the same cell turned through 180 degrees, so both meet the core's tap edges in code order. The code buffers sit under their levels.

The start-up is plain: the two 40 um clear devices run along the bottom of a substrate ring with the inverter's NMOS and the kick stack above them, the sense copy and the inverter's PMOS in a small n-well on VDD, and the 10 by 10 um sense capacitor beside them. pbias and b leave on Metal3 at the left edge.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - devices, LVS
     - wiring (fF)
     - on resistor bodies (fF)
     - gate area read as poly (fF)
     - other wiring (fF)
   * - farvis_core
     - 58.0 x 157.9
     - 372
     - 208.2
     - 118.4
     - 9.4
     - 80.4
   * - farvis_mirror
     - 75.1 x 39.3
     - 35 (39 drawn)
     - 58.4
     - 0
     - 51.1
     - 7.3
   * - farvis_buffer
     - 115.9 x 86.4
     - 101
     - 163.8
     - 21.5
     - 91.4
     - 50.9
   * - farvis_startup
     - 46.1 x 24.6
     - 8
     - 22.8
     - 0
     - 1.6
     - 21.2
   * - farvis_tapsel
     - 40.6 x 41.0
     - 144
     - 24.8
     - 0
     - 1.8
     - 23.0

The wiring is signoff's pex figure of each cell in ``signoff run signoff/farvis_mirror.toml --release`` at commit f9a1beb, which checks all five cells (DRC clean, LVS matched), and the buffer's in the same run at commit 342ce60, after the follower and the divider were drawn into it (section 300 mV output). The resistor bodies' share is the capacitance on the floating nodes that the extraction gives each resistor body, which the kit's resistor model already holds. Magic's extraction rules for the kit count the area of every transistor gate in the poly area capacitance (87.4 aF/um2, ``allpoly`` includes the FET types), so a share of each gate's channel area appears as wiring to the substrate or the well below it. That share is the drawn gate area times 87.4 aF/um2, counted from the extracted netlists. It is under 1% of the gate's own oxide capacitance, which the model holds, so it only swells the figure. The mirror's real wiring is therefore about 7 fF, and its largest entries (pcas to vdd 20.7 fF, ncas to vss 17.5 fF, pbias to vdd 14.1 fF) are mostly the gates of the cascodes, M5c and the units.

Each block's configuration (signoff/farvis_mirror.toml, farvis_buffer.toml, farvis_startup.toml and farvis_tapsel.toml) includes its locked limits with its one row and lists the five cells with their layouts, as does signoff/farvis_core.toml now. A plain deck holds every listed cell, and signoff fails a row on one block while any listed cell has no layout. During the drawing each block's configuration therefore listed that block alone, with the other cells from their schematics through the ``include`` of ``[spice]``, and each signed off that way. Since all five are drawn, the configurations list the five and the includes are gone.

The release runs at commit f9a1beb took 15 s (farvis_core), 7 s (farvis_mirror), 7 s (farvis_buffer), 18 s (farvis_startup, with its layout fault), 11 s (farvis_tapsel) and 133 s (farvis), each ending in SIGNOFF PASS on 8 cores. ``.ci/run`` on a clean clone of commit b1c1a06 with an empty HOME, which runs all six configurations and the tests, took 3 min 1 s, and its values equal those of the release runs.

The drawing found these failures:

- A lone via pad of 0.29 um is under the minimum metal areas (0.09 um2 on Metal1, 0.144 um2 on Metal2 to Metal4), wherever vias stack with no wire on a level. The start-up and the buffer put larger landings on those levels, and the selector's lone Metal1 pads are 0.32 um.
- The kit's PMOS PCell draws its p+ implant 0.18 um past the diffusion. At the mirror's 3.4 um pitch the units left 0.06 um between implants against the 0.31 um of pSD.b (17 errors). One implant box now covers the whole unit row.
- LVS split the buffer's out into two nets, because the load array's out bus stopped at its riser and never reached the capacitor. A Metal3 link from that riser to the bottom plate joins them.
- LVS split three of the selector's code lines, because the test for a level's outer column pair compared a floating-point offset with 4.4 and 4.4000000000000004 failed it. The script now tests the column index.
- Magic extracts no capacitance from an n-well to the substrate, so the buffer's pair well (about 790 um2 on tail) has no load in the extracted netlist. The old schematic, whose wire-load estimates held 100 fF on tail, read 67.4 degrees of phase margin at fast_hot against 67.84 on the new schematic without them, so that load costs under half a degree, but no run that signoff judges carries it.
- The split mirror moved the trimmed VTEMP code at slow_cold from 20 to 21 and the VTEMP error there from 0.23 to 1.33 C, on the schematic and on the extracted cells alike, with trim/datasheet.json rebuilt from the new schematic. A scratch copy with M10 back to one 7.73 um finger and everything else split gave code 21 and 0.58 C. The VTEMP row keeps 1.67 C of its 3 C at that corner. The readout at slow_cold is sensitive to small changes of the mirror's copies, and the split stays because it is what the matching needs.
- Two layout runs started at once could fail to load the kit's PCell library (section Drawn core), which ``layout/primitives.py`` now avoids for every script.

``make op-checks`` now runs on the drawn cells as extracted (``signoff extract`` of every cell with a layout in signoff/farvis.toml), and finds each probed transistor of the mirror, the buffer and the start-up in the extracted netlist by its nets, kind and size, because the extraction renumbers the devices. In its run at commit e1ab56f, at slow_cold every mirror and cascode device keeps 107.7 mV of VDS - VDSAT, and 89.2 mV over the 30 samples, against 108.5 and 90.7 mV before the drawing. The buffer's tail and pair keep 100.9 mV, and 56.0 mV over the samples, the start-up's lifted kick moves VREF by 1.4 uV at fast_hot, the cascode regulation has 110 to 119 degrees of phase margin and the gate current into pbias is 0.83 nA at fast_hot. The nominal figures equal those on the schematics, while the samples differ (62.0 mV of buffer headroom on the schematics): the extracted netlists hold the devices in another order and with the dummies, so the same seeds need not give the same draws. The hot ends at the low supply and fast_hot still report the input cascode M3c in triode (CR3).

The planted start-up fault ``kick_gates_on_sense`` now changes the start-up's schematic and its layout script alike, so LVS passes on the patched copy and the start-up row must catch it. The second layout fault, ``b_riser_on_pbias``, sends the kick stack's bottom end up to the pbias track instead of b, a slip of one net name in ``layout/farvis_startup.py``. LVS refuses it in ``signoff run signoff/farvis_startup.toml`` (port b lacks its source/drain).

Top cell
--------

``layout/farvis.py`` draws the macro as one cell, 206.8 by 225.0 um (46 546 um2) since the follower and the divider joined the buffer, 178.3 by 225.0 um before. It runs the five leaf scripts' own draw functions into its layout under the leaves' names, so it needs no leaf GDS, and joins them with straight tracks (Metal2 vertical, Metal3 horizontal) that the script asserts onto their pins. The core is the middle column. The VTEMP selector sits 2 um right of it as drawn and the VREF selector 2 um left of it turned through 180 degrees, each joined by 32 straight Metal3 tap wires. The mirror stands above the core over a channel of seven Metal3 tracks (a, d5, ncas, b, pbias, t, pcas), the start-up beside the mirror, turned a quarter, drops b and pbias into that channel, and the buffer stands on end above the VREF selector with its bias pins toward the core. x and t run up the gaps between the core and the selectors. vss is a 2 um Metal4 ring at the boundary and vdd a 2 um Metal5 ring inside it, and every leaf's rings reach them through via stacks. The pins are on the boundary: the ten code bits on Metal2 at the bottom edge, vref on Metal2 at the left edge, vtemp on Metal3 at the right edge, vss on its ring and vdd on a Metal5 tab at the bottom. Inside the core's 2 um halo lie only the tap wires, the risers of a, b, d5 and ncas, the x and t runs and one Metal1 tab from the core's own tie ring to vss, and no n-well lies within 5 um of the core (the buffer's is 6 um away).

signoff/farvis_macro.toml lists farvis alone with its layout and its LEF. Its LVS schematic ``spice/farvis_lvs.spice`` includes the five leaf netlists under ``spice/farvis.spice``, because the ``include`` of ``[spice]`` does not reach LVS. ``signoff run signoff/farvis_macro.toml --release`` at commit 342ce60 ended in SIGNOFF PASS: DRC clean, 804 devices and 14 ports matched, 751.1 fF of extracted wiring, of which the five leaves extracted alone hold 502.9 fF, the LEF check passed (size, 14 pins, no metal outside a PIN or OBS), the trimmed coefficient of the whole extracted macro is 22.36, 16.49 and 31.45 ppm/C at tt, slow_cold and fast_hot, the same as with the leaves extracted one by one, and the planted fault ``trim_ref_bits_crossed`` (the VREF selector's code1 and code2 lines led to each other's pins) is caught by LVS.

The extraction of the whole macro is flat, and its inner nets are named after the schematic's paths (xmacro/a becomes xmacro_a). The trim and model benches therefore take the names of the inner nodes that they probe (the alive monitor on a and b, the taps, the nodesets of benches/dut.inc) from the netlist that they run on: a netlist that holds the flat farvis gets the flat names, each checked against the nets of that netlist, so a name that the extraction lacks stops the run instead of reading an open node that rshunt holds at 0 V. ``tests/test_flat_macro.py`` builds the decks on a small flat netlist and fails a missing tap and a missing buffer node.

``layout/farvis_lef.py`` writes the abstract build/views/farvis.lef from the drawn layout: CLASS BLOCK, every pin with its direction and its rectangles on its own metal, and an obstruction on every metal layer that the cell uses, TopMetal2 over the core included. ``make views`` builds the GDS, the LEF, the Verilog stub (``views/write_stub.py``, from the ports of ``spice/farvis.spice``), the compiled model, its fitted card of each corner and the extracted netlist of the whole macro into build/views, in 41 s on a built tree.

The drawing found these failures:

- The first vdd tab on Metal5 was centred off the kit's 5 nm grid and failed DRC. Its centre is rounded to 0.1 um.
- The mirror's Metal1 vss line first lay 0.2 um inside the core's halo. DRC does not see a halo, the script's own check did, and the line moved up by half a strap.
- LVS of the top cell stopped while its LEF was missing, because signoff reads the pin order from the LEF. ``make test`` writes the LEF before the sign-off runs.
- The test that draws every cell at once counted the layout scripts by a file pattern, which the LEF writer matched too. It now names the five leaf scripts.

Integration figures
-------------------

``make integration`` runs four plain decks of ``analysis/`` at the three corners on the five extracted cells (``analysis/integration.py``, two runs at a time, ``--schematic`` for the schematics), and ``make dips`` the dips alone. Its figures are in the datasheet (sections VTEMP readout and Loads and settling), from its run at commit 342ce60, which passed every check in 32 min 12 s with two runs at a time beside other runs (19 min 42 s at commit a017db0, before the follower).

- ``vtemp_source.sp`` draws 1 A of AC current from VTEMP at 1 Hz at codes 0, 16 and 31, which gives the DC source resistance without moving the operating point, since the 1 pF on the pin is 160 GOhm there.
- ``vtemp_kickback.sp`` resets 0.5 pF to 0 V, connects it to VTEMP through an ideal switch of 1 kOhm for windows of 0.1 to 10 us, and reads the held value as the switch opens, at codes 16 and 31, the latter with the highest VTEMP and source resistance. The error in C uses VTEMP's local slope over 10 K about the corner's temperature at the same code (0.435 mV/K at tt and code 16, against the scale S of 0.5066 mV/K, because VTEMP is convex). The hold capacitance that a 100 ns window allows is found by eight halvings between 0.1 and 500 fF.
- ``code_step.sp`` steps one word from 0 to 31 at 2 us and back at 22 us, every bit from its own source on VDD through 1 kOhm with 1 ns edges, with the other word at 16.
- ``supply_dips.sp`` starts from the running state and dips the supply for 50 us to 0, 0.5 and 0.7 V with 1 us and 1 ms ramps, at the corner's temperature and at -40 and 125 C. A dip recovers when the alive monitor reads 1 and VREF is within 1% over the last microsecond, and the runner fails a dip that does not recover as it fails a run that stops.

Before the 300 mV output the schematic gave the same kickback within 0.01 C, and a somewhat larger disturbance of VTEMP on a TRIM_REF step (0.35 to 0.51 C for 0.54 to 0.66 us, against 0.31 to 0.46 C for 0.50 to 0.59 us extracted). The schematic runs were not repeated with the follower. Which path couples the TRIM_REF step into VTEMP was not traced. The operating points of these decks come through gmin stepping at tt and at -40 C at tt and fast_hot, as those of the start-up, psrr and buffer_ac decks do at tt, and never from the transient fallback, which the runner refuses.

The decks failed on the way in these ways:

- The 1 ms dip to 0 V at slow_cold and -40 C stopped on 'timestep too small' at an rhigh node of the core with steps of 1 us. The 1 ms ramps run with steps of at most 0.2 us.
- Values kept with ``let`` vanish when the next analysis runs, so the values that must survive it are kept with ``set``.
- An unquoted dip name such as 500mv_1us was read as a number. The names are quoted.
- Measured and substituted values keep 6 to 7 digits, which left a floor of 0.5 uV on the small errors. They are taken against the first point of the same run.

300 mV output
-------------

The specification calls Farvis a 300 mV reference, but the curvature-corrected core put VREF at 433.9, 488.6 and 380.8 mV after trim at tt, slow_cold and fast_hot (the release run at commit f9a1beb). The rhigh segment raised the weight on VGS2 - VGS1, and with it the tap that is flat in temperature, so no tap of the string is flat at 300 mV. No run compared VREF with 300 mV, because ``vref_value`` only reports it. The project's row ``vref_nominal`` now holds VREF at 27 C after trim within 10% of 300 mV at tt, and the printed row ``vref_nominal_corners`` holds the other corners against the same window. It failed at 433.9 mV when it was added (``signoff sim signoff/farvis.toml trim --corner tt`` at commit 6a07570).

The selected tap can take no DC current without moving the string, and a divider after the buffer would leave the pin without a driver. The buffer cell now holds three stages: a follower on the tap, a divider of 13 equal rhigh units from the follower's output with the node div 9 units above VSS, and the Miller buffer, which follows div to the pin and its 5 pF. The follower is a two-stage amplifier built from the buffer's own devices: a PMOS pair of four 10 um fingers a side in its own well, a 2u/4u tail on pbias for about 0.5 uA, the buffer's 3u/6u NMOS unit as load and second stage, and a second-stage source of 1.5 uA, of which the divider takes 0.47 uA at tt. It has no cascode, because the divider's 0.93 MOhm sets the gain of its second stage. rhigh holds 0.93 MOhm in 13 units of 0.5 by 22 um, where rppd would need about five times the length, and one material in one row keeps the ratio fixed over temperature and the resistor corners. Every code's tap lies within 0.37 to 0.51 V at the corners, the range that the buffer's pair took before, so the follower's input stage is the buffer's at half the current, and the buffer's input now sits at 0.26 to 0.35 V with more headroom. VREF after trim is 300.4, 338.2 and 263.6 mV at tt, slow_cold and fast_hot, the supply current rose from 36.8 to 38.8 uA at tt, and the trimmed coefficient and the VTEMP error are within 0.2 ppm/C and 0.01 C of their values before the change (``signoff run signoff/farvis.toml`` at commit 342ce60). The supply rejection at 1 MHz rose from 24.8 to 26.0 dB to 30.0 to 33.3 dB. The divider accounts for 3.2 dB of that, and the rest was not traced.

The follower's loop closes inside the cell, so its bench ``follower_ac`` drives an AC current into the selector's output and takes the loop gain from the closed-loop response as H/(1 - H). Its phase margin has a row of the project's own, at least 55 degrees. The compensation took three tries on the schematic macro, in a scratch deck with the same injection that was not kept:

.. list-table::
   :header-rows: 1

   * - Miller capacitor, nulling resistor
     - tt (deg)
     - slow_cold (deg)
     - fast_hot (deg)
   * - 0.5 pF, 42 kOhm (two 7 um rhigh units)
     - 58.5
     - no Newton point
     - 48.0
   * - 1 pF, 42 kOhm
     - 73.5
     - 82.3
     - 62.9
   * - 1 pF, 63 kOhm (three 7 um units)
     - 82.6
     - 94.1
     - 68.8

The cell holds the last as one 22 um unit of 65 kOhm, which gives 83.8, 95.7 and 69.7 degrees on the extracted cells with unity-gain frequencies of 1.0 to 1.4 MHz. rhigh's negative coefficient lowers the nulling resistor at fast_hot, where the second stage's gm is also lowest, so that corner keeps the least margin. The Miller buffer keeps 66.1 to 73.2 degrees with its input on div.

The first nodesets on the follower's nodes left the slow_cold operating points of line, psrr, buffer_ac, follower_ac and the start-up deck at -40 C to the transient fallback on the extracted cells. Twelve variants were tried on the operating point and the supply sweep at slow_cold in a scratch harness, and the outcome went from Newton's point to the fallback and back with a small change of any one node. The buffer's old nodesets alone, with VREF's moved to 0.3 V, brought every plain deck through Newton's method at the three corners, but ``make crossings`` then found every plain deck at ss with bcs passives, 1.08 V and -40 C on the fallback, which its runner refuses. With the debug output on, the first Newton steps there drive a node of the core's rhigh segment to a non-number. Twenty variants were tried at that crossing, exact values of the fallback's operating point on every named node among them, and with and without ``option nodedamping``, ``itl1`` up to 1000, more gmin or source steps and ``noopiter``. One set brings the operating point and the supply sweep through Newton's method at the three corners and all six crossings: the buffer's old nodesets with VREF at 0.35 V, and the follower's tail at VDD - 0.3 V, its inner nodes at 0.28 V and its output at 0.45 V, with no nodeset on div. ``follower_ac`` leaves out ``option nodedamping``, with which its slow_cold point took the fallback. Every plain deck reaches Newton's point at the three corners and the six crossings with these nodesets (``signoff sim signoff/farvis.toml line psrr buffer_ac follower_ac startup idd --corner tt,slow_cold,fast_hot`` and ``python3 analysis/crossings.py`` on the decks, with a search of the run logs). Newton's point and the fallback's agree within 12 uV, inside the simulator's tolerance, and ``trim/datasheet.json`` moves in its last digits when the nodesets change, because they decide where each sweep's first point lands inside that tolerance. The supply shift at tt fell to 0.09 mV, which signoff reads as a figure that has lost its unit's prefix, so the line bench lists ``vref_shift_mv`` under ``as_printed``.

The trim constants follow the pin. ``analysis/make_datasheet.py`` used to add the buffer's offset to every tap, and now scales every tap by the ratio of the pin to the mid-code tap at each temperature, which holds the divider and both offsets.

The model's VREF is now 9/13 of the tap plus the follower's offset, plus the buffer's offset, with the divider's 4 and 9 units typed in the model. With the bench unchanged the first fit passed at tt with 0.086 mV, because the buffer's offset term had taken up the divider (an offset of -108 mV and an input slope near -4/13), which would also have hidden a slip in the divider. The block deck now measures the follower's offset as fout less the tap and the buffer's as VREF less div. At fast_hot the follower's loop gain falls to 50 dB and its offset bends by about 0.15 mV over the taps, which a straight line missed by 174 uV against the fit's gate of 50 uV, so that offset has a square term in the tap. Swept from 0.25 V, the tap left the buffer's offset 71 uV off its line at fast_hot, so the sweep spans 0.3 to 0.6 V, and every code's tap lies within 0.37 to 0.51 V at the corners. The macro's supply sweep at slow_cold first reached its first point only through the fallback, and a temperature sweep at 1.08 V was added to give it every node's starting value. The nodesets of ``benches/dut.inc`` that were adopted later (below) bring it through Newton's method at the three corners and the six crossings without that sweep, so the sweep was dropped again, which left the VREF and VTEMP errors unchanged and moved the supply term at slow_cold from 0.020 to 0.010 mV within the simulator's tolerance (``signoff sim signoff/farvis.toml model`` at the three corners and ``python3 analysis/crossings.py --bench model``). The model tracks within 0.025, 0.057 and 0.185 mV on VREF and 0.031, 0.026 and 0.086 mV on VTEMP. The largest error is at fast_hot below 125 C, because the follower's input slope is fitted at the corner's own temperature.

R1 one unit short moved the model's VREF by 2.07 to 2.51 mV before the divider, and now moves it by 1.41 to 1.69 mV, under the 2 mV of ``model_tracking`` (the fault runs of ``signoff run signoff/farvis.toml`` at commit 342ce60). The entry ``r1_one_unit_short_vref`` is therefore no longer caught. It stays in signoff/farvis.toml and is listed in signoff/pending. The same slip still fails the model's VTEMP row (``r1_one_unit_short``), and the divider's own slip, its tap one unit low in the netlist and the layout alike (``divider_tap_one_unit_low``), passes LVS and moves the model's VREF by 31.4 to 39.0 mV.

``make op-checks`` probes the follower's tail and pair beside the buffer's. At slow_cold, -40 C and code 31 the follower's tail, which now takes the tap, keeps 99.5 mV of VDS - VDSAT, and 56.6 mV over the 30 samples, where the buffer's tail kept 100.9 and 56.0 mV before. The buffer's tail keeps 253.4 mV, and 222.1 mV over the samples, on div. Every mirror and cascode device keeps 107.7 mV, and 89.2 mV over the samples, as before, and the gate current into pbias at fast_hot rose from 0.83 to 0.93 nA with the follower's three gates on it (its run at commit 342ce60). In ``make integration`` at the same commit a TRIM_REF step moves VREF by 13.5 to 27.7 mV, 9/13 of the tap's step, and settles within 1.83 us, and it kicks VTEMP by 0.17 to 0.24 C, against 0.31 to 0.46 C before. A TRIM_TMP step moves VREF by up to 17 uV, against 4.2 uV before. The code-write rules of the datasheet hold unchanged. Which path couples the steps was not traced.

The follower is drawn in a band under the old buffer: its sources in a VDD well of their own, the cross-coupled pair f1 f2 f2 f1 f1 f2 f2 f1 with a dummy at each end in a well tied to ftail, the divider as one row of its 13 rhigh units with a dummy at each end at 1.0 um pitch, strapped alternately at top and bottom, the load array f5 f5 / f3 f4 / f5 f5 with dummies like the buffer's, and the 26 by 26 um capacitor under the buffer's own. div rises 37.7 um on Metal4 to the pair's old gate track, which no longer runs to the cell's edge beside the code lines, and carries 8.1 fF. The cell grew to 115.9 by 86.4 um and the macro to 206.8 by 225.0 um, to the left. The first drawing failed DRC on pSD.b, EXTB.b, EXTB.c and Sal.b (42, 98, 28 and 14 errors), because at the 1.0 um pitch the gaps between the units' implant, EXTBlock and SalBlock shapes fell under the notch rules. The script draws those layers, and nSD, as one box across the row.

Tree and set-up
---------------

benches/ now holds only what signoff runs: the plain decks, the trim and model benches with their deck writer ``farvis_sim.py``, and the block testbenches. The datasheet generator, the plot script and the design-check sweeps moved to analysis/, and ``trim/datasheet.json`` names its generator there. Where python3 is a system Python that is externally managed (PEP 668), pip refused the packages of ``.ci/run`` with "externally-managed-environment". ``.ci/run`` now makes a virtual environment in build/venv, installs the Debian package python3-venv first where the module is missing, installs numpy 2.4.6, pytest 9.2.0 and klayout 0.30.12 into it and puts it first on PATH, so that make, the tests and signoff's command benches all use it. Unpinned, a run with the system's Python 3.13 first on PATH installed newer numpy and klayout and wrote trim/datasheet.json with other last digits. With both PATHs, the new ``.ci/run`` passed on a clean clone of commit 68e5381 with the views copied in and an empty HOME (208 and 200 s, before the pins and the top cell).

Extraction's effect
-------------------

The rows on the schematics and on the five extracted cells (``signoff sim signoff/farvis.toml trim line psrr buffer_ac follower_ac idd startup --corner tt,slow_cold,fast_hot --samples 0`` at commit b8a1290, once with ``--schematic`` and once without). The extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - row
     - tt, schematic / extracted
     - slow_cold, schematic / extracted
     - fast_hot, schematic / extracted
   * - trimmed VREF TC (ppm/C)
     - 22.37 / 22.36
     - 16.50 / 16.51
     - 31.47 / 31.45
   * - VREF after trim, 27 C (mV)
     - 300.38 / 300.38
     - 338.20 / 338.20
     - 263.55 / 263.55
   * - VREF shift over the supply (mV)
     - 0.092 / 0.092
     - 0.052 / 0.052
     - 0.670 / 0.667
   * - supply rejection at DC (dB)
     - 68.53 / 68.56
     - 71.34 / 71.34
     - 50.48 / 50.52
   * - supply rejection at 1 MHz (dB, stretch)
     - 32.11 / 32.60
     - 33.00 / 33.32
     - 29.51 / 30.00
   * - VTEMP error after trim (C)
     - 0.000 / 0.000
     - 1.336 / 1.337
     - 0.620 / 0.620
   * - buffer phase margin (deg)
     - 70.01 / 70.49
     - 72.71 / 73.21
     - 65.65 / 66.09
   * - buffer unity-gain frequency (MHz)
     - 0.598 / 0.599
     - 0.491 / 0.493
     - 0.754 / 0.756
   * - follower phase margin (deg)
     - 83.56 / 83.80
     - 95.44 / 95.70
     - 69.45 / 69.66
   * - supply current (uA)
     - 38.85 / 38.85
     - 27.30 / 27.30
     - 61.82 / 61.82
   * - start-up error, worse of -40 and 125 C (%)
     - 0.00010 / 0.00030
     - 0.0035 / 0.0034
     - 0.0052 / 0.0052

The codes are the same on both (13/16, 18/21, 11/12). The DC figures move by at most 0.02 ppm/C and 3 uV, because the extracted devices carry the drawn source and drain areas and the mirror's dummies, whose junctions leak at 125 C. The extracted wiring helps the AC rows slightly: the buffer's phase margin rises by 0.4 to 0.5 degree, the follower's by 0.2 to 0.3 degree and the supply rejection at 1 MHz by 0.3 to 0.5 dB. The start-up errors differ by a few uV of VREF, within the simulator's tolerance. Before the 300 mV output the same comparison at commit f9a1beb moved the DC figures by at most 0.01 ppm/C and 3 uV and the phase margin by 0.3 degree. The model rows on the extracted cells are 0.025, 0.057 and 0.185 mV for VREF and 0.031, 0.026 and 0.086 mV for VTEMP (``signoff run signoff/farvis.toml`` at commit 342ce60).

Simulation
----------

A DC operating point at slow_cold failed gmin and source stepping and fell back to ngspice's transient operating point, which signoff notes as possibly unsettled. A 1 TOhm shunt on every node (``rshunt=1e12``) was added then and was thought to let source stepping converge; the next note shows that it did not do so everywhere. Measured later against no shunt on the 31 slow_cold runs of the psrr deck, it moves VREF by 7 to 17 uV, far inside every row.

The start-up bench first gave its operating point through that same fallback, which ramps a PWL supply from its value at time zero, so the final value was that of a dead core. The supply is now held at VDD for the operating point and given its ramp with ``alter`` before the transient.

A loop break of a 1 GH inductor and a 1 F capacitor stopped the operating point from converging at slow_cold. A series voltage source between VREF and the buffer's inverting input measures the same loop gain, because that input drives only gates.

A command bench receives only the cells named in its ``cell`` key, so the trim bench lists all five.

With the extracted core, the power-up transient of the idd bench stopped at slow_cold with 'timestep too small' 3.9 us into the ramp, on a node inside the RT string. A step limit of 50 ns lets it through, and the supply current at slow_cold is 13.07 uA as on the schematic (``signoff sim signoff/farvis.toml idd`` at the three corners). signoff notes the transient fallback only in plain decks, so the trim bench is meant to fail any run of its own that reaches an operating point that way.

That check of the trim bench never fired. It searched ngspice's standard output for the fallback's note, and ngspice writes its notes to standard error. Searching both, the datasheet generator failed at once: at ss, a temperature sweep that starts at -40 C got its first point only from the fallback. A search of the run logs of ``signoff sim signoff/farvis.toml trim line psrr buffer_ac startup idd --corner tt,slow_cold,fast_hot --samples 30`` (the extracted core) found the fallback in the plain decks at slow_cold only: with gmin at 1e-15 (below), in line and buffer_ac at the nominal point and on 12 to 15 of the 30 samples in each of line, psrr, buffer_ac and startup. With the debug output on, gmin stepping stops near 0.63 nS and source stepping near 24% of the supply, where the self-biased loop's solution turns, and the first Newton step from the nodesets ends in a non-number.

The fallback is not exact. Where one set of nodesets reached Newton's point and another took the fallback, on the same slow_cold psrr run, the fallback sat 6.9 to 9.2 uV lower in VREF on all 13 such runs, and a longer transient (100 us and 1 ms, on 5 of them) did not close the gap. The gap follows gmin, which the transient holds on every node: at gmin 1e-15 in place of the default 1e-12 the two agree within 0.52 uV on 6 of 14 such runs and within 5 uV on all 14. Nodesets (none, core only, core and buffer), the iteration limits ``itl1`` and ``itl2``, ``abstol``, ``vntol`` and other shunts were each tried on the 31 slow_cold psrr runs; none brought every run through Newton's method, and a 1 nS shunt left 30 of the 31 without a running point.

The fixes: the tester sweeps of the trim bench and the datasheet generator run from 125 C down to -40 C, each point starting from the one before, and reach every point by Newton's method at every corner and on every sample of that run; the line deck sweeps the supply upwards from 1.08 V, where the nodesets fit the corner's supply; nodesets on the buffer's nodes bring the nominal psrr point through; and all decks run at gmin 1e-15, which also ended a hard failure of the buffer_ac deck on slow_cold sample 30 (the transient itself stopped on a too-small step). What stayed: the buffer_ac deck at slow_cold and at the ss bcs -40 C crossing (section Corner crossings) took its operating point from the fallback. Skipping the first Newton try (``.option noopiter``) brought both points through in a copy of the deck under the project's own start-up file, but not the slow_cold point under signoff's start-up file, which loads the models in another order, and it left more slow_cold samples to the fallback (17 of 31 against 13). With the debug output on, the first undamped Newton steps from the nodesets exceed 10 V and drive nodes of the core's rppd strings to a non-number, in psrr and line too, which reach their points only by gmin or source stepping. For buffer_ac the extra node of the loop break decides by rounding whether the last gmin step lands. The deck now sets ``option nodedamping``, which scales a Newton update larger than 10 V down before it is applied, so the equations and the convergence test are unchanged. The operating point then comes by plain Newton at slow_cold and at that crossing, with a phase margin of 80.416 and 73.349 degrees, and the other corners and crossings move by at most 0.01 degree (``signoff sim signoff/farvis.toml buffer_ac`` at the three corners and on 30 samples at tt, ``python3 analysis/crossings.py`` at all six crossings). Seventeen other variants of the loop break, the nodesets and the stepping options were tried on the slow_cold point first. Six came through by stepping and none by plain Newton. On the slow_cold mismatch samples, which no row of the specification holds (the mismatch rows run at typical), line, psrr, buffer_ac and startup take about half their points from the fallback, within the 5 uV above.

The project's own runs (the command benches, the datasheet generator, the crossings, the noise estimate) wrote a start-up file of their own that loaded the kit's OSDI models in another order than signoff's and left out ``norefvalue``. It now loads them in name order, as signoff does. ``trim/datasheet.json`` came out identical, and ``make crossings`` and ``make mismatch`` gave the same figures as before to every digit that the design notes show.

Trim procedure
--------------

``python3 -m trim verify`` rejected the tester file of the tt trim bench as holding a duplicate row. That part trims to the mid codes, and the simulated verification readings repeat the first ones exactly. The mid-code and verification pairs are now split by their order in the file, and each pair is still checked for duplicates of its own.

Buffer tail
-----------

The plan asked for a tail saturation voltage of at most 80 mV. Every device gated from pbias shares the mirror's overdrive, so the tail's saturation voltage is 0.13 V at slow_cold whatever its width. The rule exists for the input range at slow_cold. With the rhigh segment the highest reachable VREF there rose to about 0.53 V (code 31), and one of the 30 slow_cold samples left the tail 42.4 mV out of triode (``make op-checks``, CR2 in the design review). The input pair went from four to eight 10 um fingers a side, which lowers its VSG. A first try with four fingers of 20 um changed nothing: the kit's PMOS card gives less current per width above about 14 um of finger width (at L = 1 um and -40 C, 20 um carries 7% less than 14 um at the same VGS), so wide fingers must be split.

Verilog-A model
---------------

``model/farvis.va`` writes VREF and VTEMP as the core's equations. VGS1 and VGS2 are quartics in temperature with a linear supply term, I1 = (VGS2 - VGS1)/R1, and the VREF tap sits at VGS2 plus the string current times the rhigh segment and the rppd units up to the code. The string currents are copies of I1 through M5 and the mirror. The follower adds its offset to the tap, the divider takes 9/13 of it and the buffer adds its own offset (section 300 mV output), VTEMP is the RT current times the tap's units, and both outputs have their source resistance. The unit counts (77 units of R1, 26 rhigh units, code 0 at the top of the segment, 106 units of RT under code 0, 4 and 9 divider units above and below div) are typed in the model and never read from ``spice/make_core.py`` or the buffer's netlist. The rppd and rhigh units are quadratics in temperature, each fitted from one unit of its kind run at 10 mV in the block deck, because the tap now follows their ratio. Every other parameter is fitted at the corner by the model bench from block runs of the drawn core with the mirror, start-up and both selectors as its loads (``benches/model_bench.py``). ``make model`` compiles the model with ``openvaf --target_cpu generic`` into build/model, because OpenVAF otherwise compiles for the building host's own processor.

The first fit of the first core fell short in four places, each seen in ``signoff sim signoff/farvis.toml model`` at the three corners:

- A cubic in temperature left 34 uV on VGS1 and 58 uV on VGS2 at tt, at the hot end. A quartic leaves 15 and 25 uV, inside the 50 uV that the fit accepts.
- The tap voltage sat 0.2 to 0.4 mV below VGS2 + rk (VGS2 - VGS1) at code 16. The mirror copies M5's current to within 0.02%, but M5 runs with d5 8 to 11 mV below a and carries 0.6% less than M1 (a one-unit device run at VDS = VGS and 8.85 mV lower gives 0.61%). The block bench therefore runs one unit of M1 at a and one at d5, driven from the core's own nodes, and the model takes their ratio as copy5. The ratio must not come from the string voltages, because it would then absorb any error in R1's count and hide the slip that the model's own counts are there to show.
- VTEMP sat up to 0.82, 0.66 and 1.45 mV above the model at tt, slow_cold and fast_hot. The RT string carried 0.07% more current in its bottom units than at t at tt, because the VTEMP selector leaks into the taps, 0.7 to 1.2 nA over most of the range at tt and 5 nA at 120 C. An operating point of the block deck at tt with that selector taken out (a scratch run, not kept) gave RT at 94.00 units. The block deck now feeds each VTEMP tap through a zero-volt source and weights each tap's current by the share of RT under the block's tap that it flows through. The model adds that current to the RT current as a quadratic plus an exponential whose e-fold the fit searches (about 15 K at every corner). A first version took the leakage from the tap's voltage instead, and a synthetic part with RT one unit short then fitted a negative leakage that hid the slip, so the leakage is a measured current and the model's VTEMP has a row of the project's own, ``model_vtemp_tracking``, at most 1 mV. VTEMP then tracks within 0.07 to 0.34 mV. The model leaves out the like current into the VREF string, and its VREF error stays under 0.3 mV at every corner.
- At slow_cold the block runs at -40 C failed gmin and source stepping from the nodesets, and ``.option noopiter`` helped on the nominal part but not on the part with the planted R1 fault. The block bench first sweeps temperature from 125 C, where the loop converges, and starts the corner's runs from that sweep's own point at the corner's temperature, with a nodeset on every node of the deck, 634 of them. Each run then converges without the transient fallback, at tt and slow_cold by Newton's method at once and at fast_hot once through gmin stepping.

The reworked core needed three more changes, each seen in the model bench at the three corners and the crossings:

- Without a term for the VREF selector's leakage into its string, VREF sat 0.17 to 0.19 mV low at 125 C, because that leakage now flows through the 40 kOhm segment. All 32 VREF taps now reach the selector through zero-volt sources, their currents are weighted by the share of the string under the block's tap, with the measured ratio of the two units at each temperature, and the model adds them to the string current as it does for RT.
- The buffer offset's quadratic left 10.6 to 24.9 uV at the ff crossings and at fast_hot, against the fit's gate of 10 uV. A quartic leaves at most 3.5 uV.
- The load sweep that gives the buffer's output resistance missed its 2% linearity check over 0 to 1 uA, because that resistance falls by about a tenth over 1 uA. The sweep spans 0 to 200 nA, closer to the DC figure.

The two gates that stopped the first core's model bench at crossings (the copy of I1 into M5 at ff wcs, 1.08 V, -40 C, and VGS2 against supply at ss bcs, 1.32 V, 125 C) leave 5.1e-5 and 6 uV on the reworked core. No gate was loosened, and the gates of the two units are 5e-4 relative. signoff reads a model figure of tens of microvolts as one that has lost its unit's prefix, so the model bench lists ``vref_err_mv`` and ``vtemp_err_mv`` under ``as_printed``.

``model_tracking`` is met at every corner: 0.025, 0.057 and 0.185 mV at tt, slow_cold and fast_hot over codes 0, 16, 31 and the trimmed pair, with VTEMP within 0.031, 0.026 and 0.086 mV (``signoff run signoff/farvis.toml`` at commit 342ce60). The supply term leaves up to 0.21 mV at fast_hot, because the VREF selector's leakage changes with the supply and a supply term for the leakage cannot be fitted safely where it is slightly negative at -40 C. ``make crossings`` runs the model bench at the six crossings, where it tracks within 0.19 mV on VREF and 0.12 mV on VTEMP.

Model sweep
-----------

``make model-sweep`` runs the fitted model at every code, with both codes equal, from -40 to 125 C at each corner and writes build/model_sweep/model_sweep.csv. A code step is the change of the least-squares slope over -40 to 125 C from one code to the next, so it is smaller than the chord step that the trim uses, because VGS2 - VGS1 is convex. The model's figures with the follower and the divider, fitted on the extracted cells (its run at commit 342ce60):

.. list-table::
   :header-rows: 1

   * - corner
     - VREF code step (uV/K)
     - VREF code step (ppm/C)
     - best VREF code
     - its box coefficient (ppm/C)
     - VTEMP code step (% of its slope)
   * - tt
     - 2.60
     - 8.3 to 8.9
     - 13
     - 22.3
     - 0.74 to 0.94
   * - slow_cold
     - 2.52
     - 7.3 to 7.7
     - 16
     - 8.3
     - 0.74 to 0.94
   * - fast_hot
     - 2.68 to 2.69
     - 9.7 to 10.5
     - 12
     - 29.3
     - 0.74 to 0.94

The VREF step in uV/K is 9/13 of the tap's, the same at every code because the tap moves by one unit of the same string, and in ppm/C it falls as VREF rises with the code. The VTEMP step is one unit over 106 to 137 units. At tt and slow_cold the model's best codes are those that the trim bench finds on the transistors, with coefficients within 0.2 ppm/C of its 22.1 and 8.3 ppm/C. At fast_hot the model finds code 12 at 29.3 ppm/C, where the trim bench finds code 11 at 31.2 ppm/C, because the bench reads the taps without the follower's and the buffer's offsets and the model includes them. On the first core the step was 9.86 uV/K at tt and the best code gave 91.3 ppm/C. The model has no mismatch term, so the populations stay on the transistors (section Long mismatch run).

Model-moving fault
------------------

The planted fault ``r1_one_unit_short`` makes R1 one unit short in both ``spice/make_core.py`` and ``layout/farvis_core.py``, a change that a designer could make in both generators on purpose, and its build regenerates the netlist and the layout. LVS passes on the patched copy. The model keeps its own count. On the first core (R1 of 17 units) the fault moved ``model_tracking`` by 7.7 to 8.3 mV. On the reworked core one unit is 1/77 of R1, and the VREF row moves only 2.28, 2.44 and 2.02 mV at tt, slow_cold and fast_hot (a scratch copy with R1 of 76 units, ``signoff sim signoff/farvis.toml model``), just past its limit at fast_hot. The same patch was therefore planted twice, as ``r1_one_unit_short`` against the model's VTEMP row and as ``r1_one_unit_short_vref`` against ``model_tracking``, which it failed at every corner with 2.07 to 2.51 mV (``signoff run signoff/farvis.toml --release`` at commit f9a1beb). Since the divider scales VREF by 9/13, the slip moves the model's VREF by 1.41 to 1.69 mV, and ``r1_one_unit_short_vref`` is a listed miss (section 300 mV output). ``r1_one_unit_short`` still fails the VTEMP row at every corner with 2.23 to 2.29 mV against 1 mV, and ``divider_tap_one_unit_low`` is the model-moving fault of the VREF row (``signoff run signoff/farvis.toml`` at commit 342ce60).

Noise
-----

The specification has no noise row, and ngspice gives noise only from ``.noise``. ``make noise`` runs it on the schematic macro at the three corners. On the first core VREF carried 170, 142 and 220 uV rms from 0.1 to 10 Hz at tt, slow_cold and fast_hot, mostly flicker noise of the 2u/2u units of M5 and M1 and of the mirror's input M3. On the reworked core it carries 135.9, 135.6 and 143.3 uV rms, and 2.0 to 2.1 uV/rtHz at 1 kHz. With the mirror's units split into half-width fingers it carries 136.6, 136.3 and 144.0 uV rms (``make noise`` at commit e1ab56f). Through the divider VREF carries 95.4, 95.0 and 100.8 uV rms, about 9/13 of the tap's noise with little from the follower and the buffer (``make noise`` at commit 342ce60). At tt and 1 kHz M3 gives 34% of the noise power and each of the six units of M5 6%. The project's target of 60 uV rms is missed. Because the rhigh correction raised the weight on VGS2 - VGS1 (section Curvature correction and larger units), the larger NMOS units only just paid for it, and M3 keeps the 16 um2 of every mirror unit since the gate area on pbias is held near 230 um2. The analysis needed ``option sparse``, because ngspice's KLU solver refuses ``.noise``.

Logic
-----

The specification asks for no logic. The macro therefore holds no logic, and the project has no logic model, no Icarus test and no OpenROAD flow. A trim-search state machine for tester-free calibration is later work.
