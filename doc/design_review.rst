Design review
=============

The architecture was reviewed before any circuit was designed, by reading and hand calculation only, and a second reading of the plan added three cases (R1 to R3). A second round (DR9 to DR15) ran the landed schematic macro against cases that its configuration does not hold, and read the plan of the layout, the model and the faults. A third round (DR16 to DR29) ran the signed-off macro against more cases and read the plan of the work after the specification. Before the core was reworked for curvature correction, its design note and netlists were read by one reviewer who had no part in it, who ran the netlists in ngspice against headroom, trim range, start-up, the VTEMP shape index, the buffer's input range and leakage (CR1 to CR9). The reviewer's figures are for the netlists as read, before the rhigh units were narrowed to 1.92 um and M10 set to 1.12 I1; the fixes give the figures of the design as built. The table keeps each failing case, the fix in the design and the test or run that now covers it. No limit was eased for any of them.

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
     - M1, M2 and M5 are six units of W = 2.25 um, L = 1.5 um each and M2 runs at four times the density of M1, with inversion coefficients of 0.31 and 1.40 at 27 C and dVGS2/dT of -0.27, -0.30 and -0.24 mV/K at tt, slow_cold and fast_hot. The zero-slope region lies above the rhigh segment, where the VREF taps start, and the box-optimal setting at tt lies at code 13.5.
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
     - R1, the VREF taps and RT are one rppd unit (w = 2 um, l = 2 um). The curvature correction puts a fixed rhigh segment between b and the taps on purpose, sized so that its corner spread stays inside the trim range (section Curvature correction and larger units of the design notes), and CR1 records what the kit's independent sheet statistics do to it. The VREF step is 4.1 uV/K, about 9.5 ppm/C at 434 mV.
     - The trim bench prints ``ref_code``, ``tmp_code`` and ``code_margin`` at every corner and sample, ``make crossings`` at the six crossings, where the VREF codes span 5 to 28, and ``make mismatch``, where they span 10 to 21 over 200 samples.
   * - DR5
     - A start-up NMOS held at VGS = 0 on a core node leaks 2 to 3% of I1 at fast_hot and 125 C.
     - erodes the VREF rows at fast_hot
     - The kick is a stacked NMOS pair from pbias into b whose gates sit at VSS once the core runs, so both are off by at least the voltage of b.
     - ``make op-checks`` (injected current and VREF change with the kick drain lifted, at fast_hot) and the line bench at fast_hot.
   * - DR6
     - A cascoded tail leaves the buffer no input range at slow_cold, so supply rejection and line shift fail.
     - blocks ``psrr_dc`` and ``vref_supply_shift``
     - One tail device at pbias, the input pair in weak inversion in its own n-well, eight 10 um fingers a side since CR2. The tail's saturation voltage is 0.13 V at slow_cold, not 80 mV, because every pbias-gated device shares the mirror's overdrive. The headroom that the rule protects is met with 98.8 mV at code 31 and 58.7 mV over 30 samples.
     - ``make op-checks`` (tail and pair VDS - VDSAT at slow_cold with codes 0, 16 and 31, nominal and over 30 samples) and the line bench at slow_cold.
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
     - The ``alive`` monitor reads 1 at 50 nA. With the start-up removed the reworked core stays dead at -40 C with 0.19 nA at 30 us, and leakage starts it at 27 C (``benches/block/startup.sp``, tt). The lowest running I1 is 1.95 uA over 200 samples and 2.12 uA over the corners and crossings.
     - Every bench. ``make mismatch`` and ``make crossings`` print the lowest running I1 (``i1_min_ua``) of every part.
   * - DR10
     - One nominal VTEMP curve read 3.41 C wrong at ff with wcs passives and 1.32 V, and 3.33 C at 1.08 V and -40 C, because the curve's shape follows the inversion level of M1 and M2.
     - fails ``vtemp_error`` at a crossing
     - Each part is read through its own curve: the generator fits the change of h per square of the unrounded VREF code's distance from its tt value, above and below, over nine corner pairs, and the procedure takes the part's shape index from its mid-code VREF chord. The trim stays two-point. Worst read 0.87 C over the crossings and 1.23 C over 200 samples, against 2.79 and 0.82 C through the nominal curve. With the rhigh segment the index also follows the resistor corner, which does not change the VTEMP curve (CR6).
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
     - The planted fault ``r1_one_unit_short`` in ``signoff/farvis.toml`` (R1 of 76 units in the generator and the layout alike, LVS clean), caught by ``model_vtemp_tracking`` at every corner with 2.23 to 2.29 mV and, planted a second time as ``r1_one_unit_short_vref``, by ``model_tracking`` with 2.07 to 2.51 mV, closer to its 2 mV limit because one unit is 1/77 of R1; ``tests/test_model_fit.py``.
   * - DR15
     - M11, which sets d5 - a, sat in the mirror outside the matched array.
     - erodes the VREF and VTEMP rows once drawn
     - M11 is part of farvis_core, drawn in the common-centroid array with M1, M2 and M5, and ncas is a core port. In the reworked core d5 - a is the strongest lever on the ff corners (CR4), and M10 feeds M11 1.12 I1 so that the ff corners sit between their wcs and bcs ends. Moving d5 5 mV either way at fast_hot gives 24.1 to 41.3 ppm/C and 0.59 to 1.36 C after trim.
     - ``make d5-sweep`` and the extracted core at every corner.

   * - DR17
     - A configuration that lists the whole macro alone sees a flat extracted netlist with renamed nets, so the trim bench's probes (the alive monitor on a and b, the taps, the nodesets) name nodes that no longer exist and rshunt holds them at 0 V. The deck's own farvis.spice also holds no leaf subcircuits for LVS.
     - the whole-macro row cannot run
     - The command benches take the inner node names from the netlist they run on, flat names for a flat farvis, and fail on a name that the netlist lacks. The macro's LVS schematic ``spice/farvis_lvs.spice`` includes the five leaves.
     - ``tests/test_flat_macro.py`` (a small flat netlist, and a missing tap and buffer node that fail), and the row of ``signoff run signoff/farvis_macro.toml``, met at 22.4, 16.5 and 31.5 ppm/C.
   * - DR18
     - A finer VREF step cannot cover the crossings of the first core: code 25 at 31 ppm/C a step, and 3 codes of margin needed a step of at least 23 ppm/C.
     - the 40 ppm/C target could be promised on a step that clamps parts
     - The rhigh segment narrows the spread of the best tap over the corners, so the reworked core has a step of 9.5 ppm/C and still keeps 3 codes of margin: codes 5 to 28 over the crossings, 11 to 17 over the corners, 10 to 21 over 200 samples. The curve budget of 13 ppm/C is missed at the bcs corners (best code 26 to 30 ppm/C), recorded in the design notes.
     - The trim bench at every corner and sample, ``make crossings`` and ``make mismatch``.
   * - DR20
     - Larger mirror units would multiply the gate area on pbias and its tunnelling at fast_hot, which leaves M3 and shortens every copy of I1.
     - erodes the trimmed rows at fast_hot
     - The mirror's units keep 16 um2 each (W/L 3, 6.9u/2.3u, for three times the current at the same overdrive), and the area went to M1, M2 and M5. About 230 um2 of gate sits on pbias. The gate current into pbias at fast_hot is 0.92 nA, against 1.15 nA for the first core by the same check, and 0.83 nA with the mirror split into half-width fingers and all five cells extracted.
     - ``make op-checks`` (``pbias_gate_current_na``).
   * - DR21
     - A switched-capacitor ADC input (0.5 pF reset to 0 V, sampled for 100 ns) on VTEMP, whose source is tens of kOhm, holds a voltage tens of degrees low, and the datasheet gave no sampling rule.
     - a user's ADC reads a wrong temperature
     - The datasheet gives the source resistance at codes 0, 16 and 31 (43.9 to 57.0 kOhm over the corners) and the rule: a window of at least 0.6 us for 0.1 C with such an input, or a buffer in front of VTEMP, since a 100 ns window needs at most 2.2 fF of hold capacitance.
     - ``make integration`` (source resistance and kickback decks at the three corners on the extracted cells).
   * - DR22
     - The mirror's units sat 10 mV out of triode at slow_cold, -6 mV on the worst of 30 samples (the first core, ``make op-checks``).
     - mismatch or layout can push the mirror into triode
     - The units of W/L 3 at L = 2.3 um against the cascode bias diode's L = 4 um raise VSD of the units, and every mirror and cascode device keeps 108.5 mV at slow_cold, 90.7 mV over 30 samples. With all five cells drawn and extracted it keeps 107.7 mV, and 89.2 mV over 30 samples.
     - ``make op-checks`` at slow_cold, nominal and 30 samples, and CR3 for the hot ends.
   * - DR23
     - A TRIM_REF step 0 to 31 through 1 kOhm with 1 ns edges kicks VTEMP, whose code does not change, by about a degree for a fraction of a microsecond.
     - a temperature sample taken during a code write is off
     - The datasheet states the disturbance (0.31 to 0.46 C for at most 0.59 us above 0.1 C) and the settling (VREF within 0.1% after 1.49 us, VTEMP after 0.41 us), and that a sample must wait 2 us after a TRIM_REF write and 1 us after a TRIM_TMP write.
     - ``make integration`` (code-step deck on both codes at the three corners on the extracted cells).
   * - DR24
     - The model bench stopped on its own fit gates at two crossings and ``make crossings`` never ran it.
     - no model at legal operating points
     - On the reworked core the copy of I1 into M5 and VGS2 against supply fit inside their gates everywhere. The buffer offset is a quartic in temperature, and the load sweep of the buffer's output resistance spans 0 to 200 nA. The model bench runs in ``make crossings``.
     - ``make crossings``: the model tracks within 0.16 mV on VREF and 0.11 mV on VTEMP at every crossing.
   * - DR25
     - The drawn core had no nofill markers, so chip-level fill could land on the matched devices.
     - unequal fill on matched devices in silicon
     - All nine of the kit's nofill markers cover both arrays. The Activ marker leaves out the devices' own poly, because Magic reads the marker over poly as an obstruction that removes the gates and resistor bodies.
     - ``layout/check_rules.py`` reads that every matched device lies under every marker, with a passing and a failing test in ``tests/test_check_rules.py``.
   * - DR26
     - The core's tap pins left on both edges out of code order.
     - blocks a clean top-level assembly
     - rtap0 to rtap31 leave on the left edge and ttap0 to ttap31 on the right edge, each in code order at a pitch of 0.96 um.
     - ``layout/farvis_core.py`` asserts both orders and the pitch; LVS.
   * - DR27
     - The extraction figure counted the resistor bodies' own floating nodes as wiring.
     - a wrong figure in the design notes
     - The design notes give both: 208.2 fF from signoff's extraction, of which 89.8 fF is on real nets and 118.4 fF on the 340 resistor bodies.
     - The design notes' section Extraction's effect.
   * - DR29
     - A blend of rppd and rhigh in R1 deepens the curve.
     - sends the rework down a dead end
     - Dropped. ``make curvature-probe`` shows a quarter of R1 in rhigh at 116 to 133 ppm/C against 84 to 98 without it. The probe's fixed rhigh segment above b was built into the macro and refined over three recorded attempts.
     - ``make curvature-probe`` and the design notes' attempts table.
   * - DR36
     - VREF was 434 mV at tt, where the specification names 300 mV.
     - the supply monitors' threshold
     - A follower on the tap drives a 9/13 rhigh divider, which the Miller buffer follows to the pin.
     - ``vref_nominal``, ``follower_phase_margin``
   * - CR1
     - The kit's statistical resistor sheets draw rhigh (8.3%) and rppd (3.3%) apart, which no corner does, and the best VREF code follows their ratio: rppd 10% low alone moves it by about 20 codes. With mismatch at the ff wcs 1.08 V crossing the best code lies above 28 on 11 of 30 samples.
     - erodes the trim range, and rejects parts beyond the specification's corners
     - Not fixed here: the codes are 5 bits, and a coarser step would cost about 5 ppm/C at every corner. On 90 parts trimmed with the kit's statistical sheets (30 each at tt, ss cold and ff hot) 4 were rejected for a clamped code or a short margin, 9 had a best code outside 3 to 28, and every trimmed part stayed within 39.5 ppm/C and 1.97 C.
     - ``make resistor-spread``.
   * - CR2
     - At slow_cold with code 31 the buffer's tail had 44.6 mV of VDS - VDSAT on one mismatch sample (86 mV nominal).
     - erodes the buffer's headroom
     - The input pair has eight 10 um fingers a side in place of four, which lowers its VSG. Wider fingers do not work: the kit's PMOS card carries less current per width above about 14 um, and a pair of 20 um fingers kept the same VSG.
     - ``make op-checks`` at slow_cold over 30 samples: 58.7 mV on the schematics, 56.6 mV on the extracted cells, now on the follower's tail.
   * - CR3
     - The input cascode M3c leaves saturation at 125 C at every process (-151 mV at fast_hot), and at ss with bcs passives, 1.08 V and 125 C M6c and M9 sit 12 and 30 mV inside triode. The copy of M6 against M3 moves by 0.24% there.
     - erodes the mirror's copies at the hot end
     - Not fixed: with one cascode bias for the input and the outputs, the wide-swing bias cannot hold every device 50 mV out of triode from slow_cold to fast_hot. A cascode bias diode of W/L 1 in place of 0.75 brought M3c to -96 mV at fast_hot but cost 9 mV at slow_cold and moved the ff wcs code to 30. The copy error is in every simulated figure, and the headroom budget holds at slow_cold.
     - ``make op-checks``, which reports the margins at tt, fast_hot and both low-supply hot ends.
   * - CR4
     - At fast_hot M1 and M5 run at VDS of 150 mV against a VDSAT of 158 mV, so 1 mV of d5 - a moves the best code at ff wcs by 0.9 code. Over 30 samples d5 - a has a sigma of 1.15 mV.
     - feeds CR1
     - Not fixed here; a matched cascode on M1 would change the core's topology. The d5 - a offset is set by M10's width (1.12 I1), and ``make d5-sweep`` records the sensitivity at fast_hot.
     - ``make d5-sweep`` and the trim bench at every corner and crossing.
   * - CR5
     - The shape-following target moves the code the wrong way for mismatch: over 200 samples the box-optimal chord rises by 1.0 uV/K per code of shape index, where the corners lower it by 0.82. With the whole corner slope the worst of 200 samples was 44.1 ppm/C against 38.0 with the nominal target.
     - erodes the trimmed coefficient under mismatch
     - The target follows half of the corners' slope. The worst of 200 samples is 39.3 ppm/C, the corners 31.9 and the crossings 30.6, where the nominal target gave 38.0, 36.5 and 36.5 ppm/C and left ff wcs at 1.08 V and -40 C one code of margin, and the whole slope 44.1, 31.9 and 30.6 ppm/C.
     - ``make mismatch``, ``make crossings``, the trim bench at every corner.
   * - CR6
     - With the rhigh segment the shape index follows the resistor corner, which moves VTEMP's curve not at all: rhigh alone at its bcs and wcs sheets moves the index by 12 codes and the curve by 0.004 C, and a read through the index shifts such parts by up to 1.2 C.
     - erodes the 3 C limit of ``vtemp_error``
     - Not fixed: within the specification's corners the index still tells the curve's shape (worst read 0.87 C over the crossings against 2.79 C through the nominal curve). Over 90 parts on the kit's statistical sheets the worst read is 1.93 C.
     - ``make crossings``, ``make mismatch`` and ``make resistor-spread``.
   * - CR7
     - The 26 rhigh units carry 0.51% of mismatch over the segment, 0.58 mV of VREF and 0.25 code.
     - cosmetic
     - None needed.
     - ``make breakdown`` (VREF string group).
   * - CR8
     - The kit's mismatch sections draw every resistor with a mean of one sigma above its nominal value (nsmm_rsh is gauss(1, 1)), so the rhigh units of a sample run 2.6% high on average and the mean best code of the samples sits 0.6 code above the nominal part's.
     - cosmetic
     - Recorded in the design notes; the trim absorbs it.
     - none
   * - CR9
     - The buffer's comments still named its tail one mirror unit and its second stage 5 I1, though the 4u/4u devices carry about 1 and 5 uA against I1 of 2.9 uA.
     - cosmetic
     - Comments corrected.
     - none

   * - L1
     - Found while the core was drawn: with all five cells listed in the core configuration's trim bench, kind analog fails the extracted row while any listed cell has no layout.
     - the drawn core could not be signed off
     - Until the other cells were drawn, the core's trim bench held farvis_core alone, as its locked row does, and the four undrawn cells reached its decks through the ``include`` of ``[spice]``. A plain deck holds every listed cell, so the blocks' configurations listed their own block alone while they were drawn. With all five drawn, every configuration lists the five with their layouts.
     - ``signoff run`` on every configuration under signoff/.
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
   * - L4
     - Found by CI: two draws of a layout at once, as the two builds of the R1 fault run, deleted each other's files, because the kit's PCell library preprocesses its modules into the temporary folder under fixed names and removes them after loading.
     - a fault build crashes, which fails sign-off
     - ``layout/primitives.py`` gives each draw a temporary folder of its own before it loads the library.
     - ``tests/test_layout_draw.py`` (six draws of the core at once, compared).
   * - L5
     - Found while the buffer was drawn: Magic extracts no capacitance from an n-well to the substrate, so the pair's well, about 790 um2 on tail, loads no node of the extracted netlist.
     - the phase margin reads up to about half a degree high at fast_hot
     - None in the extraction. The old schematic, with 100 fF on tail among its estimates, gave 67.4 degrees at fast_hot against 68.1 on the extracted cells, inside the 55 degrees of the row.
     - The buffer_ac bench at every corner; the comparison in the design notes, section Drawn blocks.
   * - L6
     - Found while the mirror was drawn: the kit's Magic rules count every gate's area in the poly area capacitance (87.4 aF/um2), so 51 of the mirror's 58.4 fF and 60 of the buffer's 98.0 fF of extracted wiring are gate area.
     - cosmetic, under 1% of the gates' own capacitance
     - The design notes give each cell's wiring with the gate share and the resistor bodies' share apart.
     - The wiring table of the design notes, section Drawn blocks.
   * - L7
     - Found while the mirror was drawn: its units split into half-width fingers moved the trimmed VTEMP code at slow_cold from 20 to 21 and the VTEMP error there from 0.23 to 1.33 C.
     - erodes ``vtemp_error`` at slow_cold to 1.33 of 3 C
     - None, since the split is what the common-centroid row needs. One 7.73 um finger for M10 alone gave 0.58 C.
     - The trim bench at every corner in every release run, ``make crossings`` and ``make mismatch``.
   * - L8
     - Found while the start-up was drawn: the planted start-up fault changed only the schematic, so with the start-up drawn LVS would refuse it and the start-up row would no longer be tested by it.
     - a planted fault that no longer aims at its row
     - The patch changes the schematic and the layout script alike and rebuilds the layout, so LVS passes and the start-up row catches it. A separate layout fault (``b_riser_on_pbias``) is for LVS.
     - ``signoff run signoff/farvis.toml`` and ``signoff run signoff/farvis_startup.toml``, faults.
   * - MF1
     - Found while the model was fitted: the tap voltages sat 0.2 to 0.4 mV below the core's equation, because M5 runs with d5 below a and copies 0.6% less than M1. Taking that copy from the string voltages would hide a slip in R1's count.
     - the model misses the transistors or hides the R1 fault
     - The block bench runs one unit of M1 at a and one at d5 from the core's own nodes, and the model takes their current ratio.
     - The model bench at every corner, and the fault ``r1_one_unit_short``.
   * - MF2
     - Found while the model was fitted: VTEMP read 0.66 to 1.45 mV above the model, because the VTEMP selector leaks 0.1 to 12 nA into the RT taps.
     - the VTEMP figure of the model is off by up to 1.7 C
     - The block deck measures the current that each VTEMP tap takes from the selector, and the model adds it to the RT current as a quadratic and an exponential in temperature. Taken from the tap voltage instead, it would absorb a slip in RT's count.
     - The project's row ``model_vtemp_tracking`` (at most 1 mV), met at every corner with 0.025 to 0.081 mV on the reworked core; ``tests/test_model_fit.py``.
   * - MF3
     - Found while the model was fitted: at slow_cold the block runs at -40 C failed gmin and source stepping from the usual nodesets, on the part with the planted R1 fault even with ``noopiter``.
     - the model bench crashes, and the fault is no catch
     - The corner's block runs start from a temperature sweep's own point, with a nodeset on every node.
     - The model bench at slow_cold, on the design and under the fault.

The start-up over supply dips, which the second review and the core's reviewer ran, is now ``make dips``: 50 us dips to 0, 0.5 and 0.7 V with 1 us and 1 ms ramps at the three corners and at -40 and 125 C on the extracted cells, all recovered. Noise has an estimate from ``.noise`` only (``make noise``). Supply rejection at 1 MHz is a stretch row and stays missed, at 24.3 to 26.3 dB over the corners and crossings on the extracted cells. DR16, DR19 and DR28 belong to later steps (the self-calibration mode and the production lot) and are not covered yet. L1, L2 and L4 to L8 are cases that the layout work and its CI found, L3 one that closing the corners found, and MF1 to MF3 cases that the model's fit found.
