Design review
=============

The architecture was reviewed before any circuit was designed, by reading and hand calculation only, and a second reading of the plan added three cases (R1 to R3). A second round (DR9 to DR15) ran the landed schematic macro against cases that its configuration does not hold, and read the plan of the layout, the model and the faults. The table keeps each failing case, the fix in the design and the test or run that now covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Sized in true strong inversion, the overdrives grow as T^2/R1, every tap has a positive slope and no code cancels the drift.
     - blocks the VREF coefficient rows
     - M1, M2 and M5 are two 2u/2u units each and M2 runs at about twice the density of M1, with inversion coefficients of 0.8 and 1.6 at 27 C and dVGS2/dT of -0.16, -0.19 and -0.12 mV/K at tt, slow_cold and fast_hot. The zero-slope region lies 22 units above b (R1 is 17 units), so the VREF taps start 6 units above b and no tap below b is needed. The box-optimal setting at tt lies at code 16.2.
     - ``make core-sweep`` prints the inversion coefficients, dVGS2/dT and the slope of every tap. The trim bench prints ``best_ref_code`` at every corner and sample.
   * - DR2
     - VTEMP is convex, so a line through two trim points reads several degrees high at -40 C.
     - blocks ``vtemp_error``
     - Temperature is read through a curve h after the slope code and an offset fit. Since DR10, h is the part's own curve, chosen by its shape index.
     - ``test_procedure.py`` (T^1.8 part, line read against curve read) and the trim bench at every corner.
   * - DR3
     - Zeroing the 27 to 125 C chord puts the vertex of the residual parabola at 76 C and doubles the box error.
     - blocks the VREF coefficient rows
     - The VREF chord is aimed at the chord slope of the box-optimal setting at tt.
     - ``test_procedure.py`` (off-centre parabola) and the trim bench, which prints ``vref_tc_best_ppm`` beside ``vref_tc_ppm``.
   * - DR4
     - rhigh moves the zero-slope code out of range at fast_hot and adds curvature.
     - blocks the VREF and VTEMP rows
     - Every string is built from one rppd unit (w=2u, l=11u). The VREF step is 11.0 uV/K, about 31 ppm/C at 353 mV, and the chosen codes span 12 to 20 over the corners and 30 samples.
     - The trim bench prints ``ref_code``, ``tmp_code`` and ``code_margin`` at every corner and sample, and ``make crossings`` at the six crossings, where the VREF codes span 9 to 25 with a margin of 6 or more, and ``make mismatch``, where they span 13 to 19 over 200 samples.
   * - DR5
     - A start-up NMOS held at VGS = 0 on a core node leaks 2 to 3% of I1 at fast_hot and 125 C.
     - erodes the VREF rows at fast_hot
     - The kick is a stacked NMOS pair from pbias into b whose gates sit at VSS once the core runs, so both are off by at least the voltage of b.
     - ``make op-checks`` (injected current and VREF change with the kick drain lifted, at fast_hot) and the line bench at fast_hot.
   * - DR6
     - A cascoded tail leaves the buffer no input range at slow_cold, so supply rejection and line shift fail.
     - blocks ``psrr_dc`` and ``vref_supply_shift``
     - One tail device at pbias, the input pair in weak inversion in its own n-well. The tail's saturation voltage is 0.16 V at slow_cold, not 80 mV, because every pbias-gated device shares the mirror's overdrive. The headroom that the rule protects is met with 77 mV at 0.45 V input.
     - ``make op-checks`` (tail and pair VDS - VDSAT at slow_cold with codes 0, 16 and 31) and the line bench at slow_cold.
   * - DR7
     - Swapped readings give an in-range code that ships, and a missing reading crashes the procedure.
     - fails the procedure tests
     - Inputs are checked before use, and a part is accepted only on its verification chords.
     - ``test_procedure.py`` (swapped VREF pair, swapped labels, mV for V, NaN, missing reading, duplicate temperatures, garbled line).
   * - DR8
     - A DC analysis of the self-biased loop can settle at zero current and print figures of a dead core.
     - makes every DC row meaningless
     - Every deck carries the ``alive`` monitor (I1 from the drop on R1 against a dead-core threshold, 50 nA since DR9) and fails its run below it. The start-up conducts in DC while the core is dead, so the dead state is no DC solution of the macro.
     - Every bench. A run with the start-up removed is shown by ``benches/block/startup.sp``, and the planted start-up fault ``kick_gates_on_sense`` is caught by the start-up row.
   * - R1
     - The start-up row passes when the core never starts, because VREF is compared with the final value of the same dead transient.
     - lets a dead macro pass
     - The start-up bench takes the final value from the started core's DC solution at the same corner, temperature and codes, and prints the error of a core that is still dead at 30 us (near 100%), so the row fails. The idd bench applies the same check at the end of its transient.
     - ``benches/startup.sp`` and ``benches/idd.sp``.
   * - R2
     - A part that the procedure rejects, or one with less than the three-code margin, still passes the trim rows.
     - answers the central question wrongly
     - The trim bench fails its run for any corner or sample when the procedure rejects the part or a code has less than three codes of margin.
     - ``benches/trim_bench.py``.
   * - R3
     - The half-step verification limit equals the rounding error, so good parts are rejected when the verification temperatures differ from the first ones.
     - scraps good parts
     - Both chord targets are corrected for the recorded temperatures (the curvature for VREF, the nominal curve for VTEMP), and a verification chord within one code step is accepted.
     - ``test_procedure.py`` (verification 2 K off the set points with a code rounded by 0.4 step). Over the three corners and 30 samples at tt the verification errors stayed within 0.51 step.

   * - DR9
     - The running-core threshold sat at half the lowest running I1 (0.7 uA), so a low-current mismatch sample at -40 C was called dead and its run gave no figure.
     - fails a good part at random
     - The ``alive`` monitor reads 1 at 50 nA. The dead state leaks 0.32 nA at 27 C and 0.04 nA at -40 C (``benches/block/startup.sp`` with the start-up removed, tt), and the planted start-up fault leaves 0.2 to 2.7 nA at 30 us. The lowest running I1 is 0.567 uA over 200 samples and 1.07 uA over the corners and crossings.
     - Every bench. ``make mismatch`` and ``make crossings`` print the lowest running I1 (``i1_min_ua``) of every part.
   * - DR10
     - One nominal VTEMP curve read 3.41 C wrong at ff with wcs passives and 1.32 V, and 3.33 C at 1.08 V and -40 C, because the curve's shape follows the inversion level of M1 and M2.
     - fails ``vtemp_error`` at a crossing
     - Each part is read through its own curve: the generator fits the change of h per square of the unrounded VREF code's distance from its tt value, above and below, over nine corner pairs, and the procedure takes the part's shape index from its mid-code VREF chord. The trim stays two-point. Worst read 0.89 C over the crossings and 1.93 C over 200 samples, against 3.41 and 1.76 C through the nominal curve; the 1.5 C design target is missed on two samples.
     - ``test_procedure.py`` (two known shapes, a shape index wrong by a factor of 2, an offset part and a shape part), ``make crossings``, ``make mismatch`` and the project's stretch row ``vtemp_error_mismatch`` over the 30 samples.
   * - DR11
     - A measurement file saved with a byte-order mark was refused as lacking the column ``part``.
     - refuses a good file with a misleading reason
     - The reader drops a leading byte-order mark.
     - ``test_procedure.py`` (``byte_order_mark.csv`` gives the same readings and codes as ``part_a.csv``).
   * - DR12
     - Taking the shape from the ratio of the two VTEMP readings cannot tell a shape change from a threshold offset between M1 and M2, and a 2 mV offset moves that ratio as much as the whole ff wcs change.
     - would trade the crossing miss for mismatch failures
     - The shape index is the unrounded VREF code of the mid-code pair, which an offset moves only through I1. It was adopted after it held at every crossing and on all 200 samples.
     - ``test_procedure.py`` (a 4 mV VGS offset moves the VTEMP ratio more than a real shape change, but not the shape index), ``make mismatch``.
   * - DR13
     - A planted start-up fault would have crashed the start-up deck, which quit when the core was dead at 30 us, and a crash is no catch.
     - the start-up fault could not be caught
     - The deck prints the error of a dead core (near 100%) and fails hard only when the started DC solution cannot be found.
     - The planted fault ``kick_gates_on_sense`` in ``signoff/farvis.toml``, which reads 98.9 to 99.2% at -40 C at every corner.
   * - DR14
     - A model that imports the unit counts from the core generator moves with a slip in the generator and misses it. By hand estimate, R1 one unit short gives 2.0 mV at -40 C to 4.0 mV at 125 C at code 15 against a model that types 17 units.
     - the model-moving fault could be missed
     - The model types the unit counts of R1, the VREF string and RT as its own parameters, and the fit takes the copies of I1 and the selector's leakage into RT from device currents, never from the string voltages, which would absorb an error in a count.
     - The planted fault ``r1_one_unit_short`` in ``signoff/farvis.toml`` (R1 of 16 units in the generator and the layout alike, LVS clean), caught by ``model_tracking`` at every corner with 7.7 to 8.3 mV; ``tests/test_model_fit.py``.
   * - DR15
     - M11, which sets d5 - a, sat in the mirror outside the matched array.
     - erodes the VREF and VTEMP rows once drawn
     - M11 is part of farvis_core, drawn in the common-centroid array with M1, M2 and M5, and ncas is a core port. At fast_hot d5 sits 8.5 mV below a at 27 C and 10.7 mV below at 125 C. Moving it 5 mV either way gives 96 to 107 ppm/C and 0.23 to 1.42 C after trim, far less than the review's hand estimate of 2.4 ppm/C and 0.6 C per mV.
     - ``make d5-sweep`` and the extracted core at every corner.

   * - L1
     - Found while the core was drawn: with all five cells listed in the core configuration's trim bench, kind analog fails the extracted row while any listed cell has no layout.
     - the drawn core could not be signed off
     - The core's trim bench holds farvis_core alone, as its locked row does, and the four undrawn cells reach its decks through the ``include`` of ``[spice]``, from their schematics.
     - ``signoff run signoff/farvis_core.toml``.
   * - L2
     - Found with the extracted core: the power-up transient of the idd bench stopped at slow_cold on a too-small time step inside the RT string.
     - a crash in place of the supply current row
     - The transient has a 50 ns step limit.
     - The idd bench at every corner on the extracted core, 13.07 uA at slow_cold as on the schematic.
   * - L3
     - Found while the corners were closed: the trim bench's check for ngspice's transient operating point read only standard output, where ngspice does not write that note, so it never fired. Read on both streams, operating points at slow_cold, -40 C, came from the transient on the nominal line and buffer_ac decks, in the datasheet generator at ss, and on about half of the slow_cold mismatch samples, 6.9 to 9.2 uV below Newton's point in VREF.
     - small errors in the slow_cold figures, and a check that could not fail
     - The check reads both streams. The tester sweeps run from 125 C down to -40 C, the line sweep runs upwards from 1.08 V, the buffer's nodes have nodesets, and every deck runs at gmin 1e-15, which brings the transient's point within 5 uV of Newton's. The buffer_ac deck at slow_cold still takes the transient's point, which signoff notes.
     - ``test_benches.py`` (a note on standard error fails the run), the trim bench at every corner and ``make mismatch``, which now fail any run that falls back. Since node damping in the buffer_ac deck, its operating point comes by Newton at slow_cold and at every crossing.
   * - MF1
     - Found while the model was fitted: the tap voltages sat 0.2 to 0.4 mV below the core's equation, because M5 runs with d5 below a and copies 0.6% less than M1. Taking that copy from the string voltages would hide a slip in R1's count.
     - the model misses the transistors or hides the R1 fault
     - The block bench runs one unit of M1 at a and one at d5 from the core's own nodes, and the model takes their current ratio.
     - The model bench at every corner, and the fault ``r1_one_unit_short``.
   * - MF2
     - Found while the model was fitted: VTEMP read 0.66 to 1.45 mV above the model, because the VTEMP selector leaks 0.1 to 12 nA into the RT taps.
     - the VTEMP figure of the model is off by up to 1.7 C
     - The block deck measures the current that each VTEMP tap takes from the selector, and the model adds it to the RT current as a quadratic and an exponential in temperature. Taken from the tap voltage instead, it would absorb a slip in RT's count.
     - The project's row ``model_vtemp_tracking`` (at most 1 mV), met at every corner with 0.07 to 0.34 mV; ``tests/test_model_fit.py``.
   * - MF3
     - Found while the model was fitted: at slow_cold the block runs at -40 C failed gmin and source stepping from the usual nodesets, on the part with the planted R1 fault even with ``noopiter``.
     - the model bench crashes, and the fault is no catch
     - The corner's block runs start from a temperature sweep's own point, with a nodeset on every node.
     - The model bench at slow_cold, on the design and under the fault.

Not covered by any test or run of the project: the start-up over supply dips, which only the second review ran. Noise has an estimate from ``.noise`` only (``make noise``). Supply rejection at 1 MHz is a stretch row and stays missed, at 25.8 to 27.6 dB over the corners and crossings. L1 and L2 are cases that the layout work found, L3 one that closing the corners found, and MF1 to MF3 cases that the model's fit found.
