Farvis trimmed reference and temperature output
===============================================

Farvis is a voltage reference of about 300 mV with a PTAT temperature output, built as a hard macro on IHP SG13G2 from sg13_lv transistors, rppd and rhigh resistors and cap_cmim capacitors. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C and feeds the supply monitors and the thermal-throttling ADC of a processor's power controller. Two 5-bit codes on pins set the temperature slope of VREF and of VTEMP, and a two-temperature production trim sets both. The absolute value of VREF is reported and not trimmed.

Principle
---------

M1 and M2 are NMOS diodes of the same size. The mirror runs M2 at four times the current of M1, so VGS2 has a smaller thermal slope than VGS1. R1 lies between the two gates and sets the loop current

.. math::

   I_1 = \frac{V_{GS2} - V_{GS1}}{R_1}

The same current flows up the VREF string from the gate of M2, through a fixed rhigh segment and then the rppd taps, so the tap of code k sits at

.. math::

   V_k = V_{GS2} + \frac{R_H(T) + k R_U(T)}{R_1(T)} (V_{GS2} - V_{GS1})

The first-order drift cancels at the code whose weight matches the ratio of the two slopes. The rhigh segment R_H has a temperature coefficient of -2300 ppm/K against the rppd units' +170 ppm/K, so the weight falls as the die heats and bends the tap against the convex curve of VGS2 - VGS1, which removes most of the curvature that the first-order cancellation leaves. The VREF code picks the tap, so it trims the slope of VREF without moving any current in the core. A copy of I1 into a second string RT gives VTEMP = I1 RTk, which is PTAT to first order and convex, so a straight line through the two trim readings does not meet the 3 C row and the ADC reads temperature through h (section VTEMP readout). The VTEMP code picks its tap. R1 is 77 units of one rppd unit (w = 2 um, l = 2 um), the segment 26 rhigh units of the same length, the VREF taps lie 0 to 31 units above the segment, and the VTEMP taps 106 to 137 units above VSS. A start-up circuit removes the loop's zero-current state and draws no current once the core runs. VTEMP leaves its selector unbuffered.

The selected VREF tap can take no DC current, so a low-power two-stage follower copies it onto a divider of 13 equal rhigh units (w = 0.5 um, l = 22 um, about 0.93 MOhm at tt), and a two-stage Miller buffer with a PMOS input pair drives VREF from the divider's node 9 units above VSS:

.. math::

   V_{REF} = \frac{9}{13} V_k

The tap that is flat in temperature lies near 434 mV at tt, so VREF lies near 300 mV. All 13 units are one material in one row, so the ratio does not move with temperature or the resistor corner, and the trimmed coefficient is that of the tap. The follower's and the buffer's offsets add to VREF, and the trim, which reads the pin, takes out their linear drift.

.. code-block:: text

                 VDD
                  |
     +------------+---------------------------+
     | farvis_mirror, wide-swing cascode      |<-- farvis_startup
     +--+--------+--------+--------+---------+
        | I1     | 4 I1   | I1     | I1      | pbias, pcas
     +--+--------+--------+--------+--+  +---+------------------+
     | M5   M2 diode  VREF string  RT |  | farvis_buffer        |
     | M11  M1 diode  R1, rhigh, taps |  | follower, divider    |--> VREF (5 pF)
     |                                |  | 9/13, Miller buffer  |
     |                                |  +---+------------------+
     |        farvis_core             |      ^
     +-------+-------------------+----+      |
             | 32 taps           | 32 taps   |
     +-------+-------+   +-------+-------+   |
     | farvis_tapsel |   | farvis_tapsel |---+
     | TRIM_TMP      |   | TRIM_REF      |
     +-------+-------+   +---------------+
             +--> VTEMP (1 pF)

All five cells (the core, the mirror, the buffer, the start-up and the selector) are drawn, and every figure below that is marked extracted comes from their capacitance-only extraction.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREF
     - output
     - buffered reference, about 300 mV, load up to 5 pF, no DC load
   * - VTEMP
     - output
     - PTAT voltage from the RT tap, unbuffered, load 1 pF, no DC load
   * - TRIM_REF[4:0]
     - input
     - VREF slope code, binary, mid code 16, CMOS levels on VDD
   * - TRIM_TMP[4:0]
     - input
     - VTEMP slope code, binary, mid code 16, CMOS levels on VDD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - VREF load capacitance
     -
     -
     - 5
     - pF
   * - VTEMP load capacitance
     -
     -
     - 1
     - pF

The code inputs drive the selectors' own CMOS buffers on VDD. They must be driven to VSS and VDD, as every bench does through 1 kOhm, and levels between the rails were not characterised. The model reads a bit as high above half the supply.

The corners are tt (typical process, 1.2 V, 27 C), slow_cold (ss process with worst-case passives, 1.08 V, -40 C) and fast_hot (ff process with best-case passives, 1.32 V, 125 C).

Electrical characteristics
--------------------------

Every figure below comes from one run, ``signoff run signoff/farvis.toml`` at commit 342ce60, in which every row is met. All five cells were simulated from their drawn layouts with capacitance-only extraction. The run ended in SIGNOFF OPEN, because one planted fault is no longer caught (section Not covered). The mismatch column is the worst of the run's 30 fixed-seed samples at tt, each trimmed by the procedure, or the statistic named. The first row holds the specification's three rows of the trimmed coefficient, at tt alone, at every corner and over the mismatch run. The VTEMP mismatch figure is a row of the project's own, printed and not binding, and the model's VTEMP row, the follower's phase margin and VREF at tt are binding rows of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 12 13

   * - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - mismatch, tt
     - netlist
   * - VREF temperature coefficient after trim, box method, -40 to 125 C
     - at most 150 ppm/C
     - 22.4
     - 16.5
     - 31.5
     - 35.8
     - extracted
   * - VTEMP error after two-point trim
     - at most 3 C
     - < 0.001
     - 1.34
     - 0.62
     - 0.97
     - extracted
   * - VREF at 27 C after trim (the project's own row at tt, printed at the other corners)
     - 270 to 330 mV
     - 300.4 mV
     - 338.2 mV
     - 263.6 mV
     -
     - extracted
   * - VREF shift over 1.08 to 1.32 V
     - at most 4 mV
     - 0.09
     - 0.05
     - 0.67
     -
     - extracted
   * - supply rejection at DC
     - at least 40 dB
     - 68.6
     - 71.3
     - 50.5
     -
     - extracted
   * - supply current, 1.2 V, 27 C
     - at most 80 uA
     - 38.8
     -
     -
     -
     - extracted
   * - buffer phase margin into 5 pF
     - at least 55 deg
     - 70.5
     - 73.2
     - 66.1
     -
     - extracted
   * - follower phase margin (the project's own row)
     - at least 55 deg
     - 83.8
     - 95.7
     - 69.7
     -
     - extracted
   * - VREF error 20 us after a 10 us supply ramp, at -40 and 125 C
     - at most 1 %
     - < 0.001
     - 0.003
     - 0.005
     -
     - extracted
   * - model against transistors, VREF, -40 to 125 C
     - at most 2 mV
     - 0.025
     - 0.057
     - 0.185
     -
     - model against extracted
   * - model against transistors, VTEMP, -40 to 125 C (the project's own row)
     - at most 1 mV
     - 0.031
     - 0.026
     - 0.086
     -
     - model against extracted
   * - untrimmed temperature coefficient, mid codes (stretch)
     - at most 300 ppm/C
     - 32.8
     - 8.2
     - 58.2
     -
     - extracted
   * - supply rejection at 1 MHz (stretch)
     - at least 30 dB
     - 32.6
     - 33.3
     - 29.9996
     -
     - extracted, missed at fast_hot
   * - VREF spread at 27 C, mid codes, before trim (reported)
     -
     -
     -
     -
     - 7.86 mV sigma
     - extracted
   * - untrimmed coefficient spread (reported)
     -
     -
     -
     -
     - 34.8 ppm/C 3 sigma
     - extracted

The trim chose VREF and VTEMP codes 13/16, 18/21 and 11/12 at tt, slow_cold and fast_hot, each at least 10 codes from the ends of the range, and the best of all 32 VREF taps, read without the offsets of the follower and the buffer, gives 22.1, 8.3 and 31.2 ppm/C. The buffer's loop crosses unity gain at 0.60, 0.49 and 0.76 MHz and the follower's at 1.20, 1.01 and 1.42 MHz. The model's supply term tracks within 0.02, 0.01 and 0.21 mV over 1.08 to 1.32 V (``signoff sim signoff/farvis.toml model`` at commit 783bca4). The supply current is 27.3 uA at slow_cold and 61.8 uA at fast_hot (``signoff sim signoff/farvis.toml idd`` at commit b8a1290). The untrimmed coefficient spread is three times the standard deviation of the 30 samples' figures, about their mean of 36.2 ppm/C. Each cell is also signed off with its own row by a configuration of its own (``signoff run signoff/CELL.toml --release`` at the same commit, all SIGNOFF PASS), which holds all five cells to DRC and LVS: the core on the trimmed coefficient, the mirror on the supply rejection at DC, the buffer on the phase margin, the start-up on its error after the ramp and the selector on the VTEMP error.

The project's design targets are printed rows of its own. The trimmed coefficient is within 40 ppm/C at every corner and on the 30 samples (the worst 35.8 ppm/C), the supply current within 40 uA at tt (38.8 uA), and the untrimmed spread of 7.86 mV (sigma) misses its target of 7 mV.

Outside CI, at commit 342ce60 on all five cells as drawn and extracted, the six corner crossings of ``make crossings`` meet every binding row, with coefficients of 17.2 to 30.4 ppm/C, VTEMP errors up to 0.82 C, VREF codes 5 to 28 and VREF after trim of 264.0 to 321.1 mV. The 200 samples of ``make mismatch`` (tt, seed 11) all trim, with coefficients of 18.2 to 37.9 ppm/C, VTEMP errors up to 1.36 C, VREF codes 10 to 21 and an untrimmed VREF spread of 9.45 mV (sigma) at 27 C. On the kit's statistical resistor sheets, which draw rhigh and rppd apart as no corner does, ``make resistor-spread`` rejected 4 of 90 parts for a clamped code or a short margin, and every part that it trimmed stayed within 39.5 ppm/C and 1.97 C.

Trim procedure
--------------

The trim runs on the tester with no simulator. Each part is measured at two set points, 27 C and 125 C, each within 2 K, with both codes at 16. The tester writes one CSV row per reading:

.. code-block:: text

   part,temp_c,ref_code,tmp_code,vref_v,vtemp_v
   dut,27.000,16,16,0.3021609,0.1048744
   dut,125.000,16,16,0.3037981,0.1545181

These are the trim bench's readings of the tt part in the run of the table above. Voltages are in volts, temperatures in degrees Celsius. A file may hold several parts, and ``--part`` selects one.

.. code-block:: text

   python3 -m trim codes measurements.csv --out codes.json
   python3 -m trim verify measurements_with_verification.csv

``codes`` computes both codes from the mid-code pair. The VREF code aims the VREF chord at the chord slope of the box-optimal setting at tt, corrected for the recorded temperatures and moved with the part's shape index by half the slope that the corner sweeps show (``s_ref_shape`` of ``trim/datasheet.json``, -0.29 uV/K per code at the pin), and the VTEMP code aims the VTEMP chord at the part's own nominal chord. The tester then programs the codes and measures the part again at the same two set points, appends those two rows to the file, and runs ``verify``, which accepts the part and prints ``v0`` and ``shape_index`` for the VTEMP readout. ``--out`` writes the result only for an accepted part. Both commands also print each code's margin to the ends of the range and ``margin_ok``, which reads no when a code lies within 3 codes of an end, outside the range that the corners and the mismatch runs cover. A command exits with 1 when it rejects the part and with 2 when the constants or the result file cannot be read or written. The constants come from ``trim/datasheet.json``, generated by ``analysis/make_datasheet.py`` from sweeps of the schematic macro.

A part is rejected, with the reason printed, when:

- a reading is missing, empty, not a number or not finite, a line has the wrong number of fields, or a row is repeated
- the header lacks a column or repeats one
- the two readings of a pair carry different codes, share a temperature, lie less than 50 K apart or more than 2 K from their set points
- the first pair is not at codes 16/16, or the verification pair is not at the codes that the trim gave
- VREF lies outside 0.2 to 0.6 V (which catches a file in millivolts)
- the VTEMP chord slope is not positive or lies more than 30% from its nominal 0.506 mV/K
- a code falls outside 0 to 31 and is clamped
- a verification chord lies more than one code step from its target, which catches swapped readings or labels that still give an in-range code

VTEMP readout
-------------

The thermal-throttling ADC reads temperature as

.. math::

   T = h^{-1}\left(\frac{V_{TEMP} - V_0}{S}\right)

with S = 0.5066 mV/K, V0 the offset that ``verify`` fits to the two verification readings, and h the part's own normalized curve. The curve follows the inversion level of M1 and M2, so it is taken from the part's shape index, the unrounded VREF code of its mid-code pair at the nominal target, through the shape tables of ``trim/datasheet.json`` (``trim/constants.py`` evaluates h and its inverse). At code 16 VTEMP spans about 79 to 155 mV over the temperature range at tt. The readout error after trim is in the table above and in Figure 2.

VTEMP is unbuffered. Its source resistance is the RT tap below the selected code plus the selector (``make integration`` at commit 342ce60, from an AC current drawn from the pin at 1 Hz, on the five extracted cells):

.. list-table::
   :header-rows: 1

   * - VTEMP source resistance (kOhm)
     - code 0
     - code 16
     - code 31
   * - tt
     - 43.9
     - 48.8
     - 53.5
   * - slow_cold
     - 46.5
     - 51.9
     - 57.0
   * - fast_hot
     - 44.6
     - 49.3
     - 53.6

The ADC must draw no DC current from it: 1 nA of leakage moves VTEMP by about 0.05 mV, which is 0.1 C. A switched-capacitor input takes charge from the pin. With 0.5 pF reset to 0 V and connected to VTEMP for 100 ns through a 1 kOhm switch, as the switched-capacitor input of the integration bench is, the held voltage is 7.2 to 17.3 mV low (20.6 to 26.3 C) at codes 16 and 31 over the three corners, and 0.7 to 1.6 mV (1.6 to 2.6 C) low after 300 ns. The sampling window must therefore be at least 0.6 us for 0.1 C with such an input (0.52 to 0.60 us over the corners and codes; after 1 us the error is below 0.002 C). A 100 ns window holds within 0.1 C only with at most 2.2 fF of hold capacitance, whose kT/C noise of about 1.4 mV rms is itself about 3 C, so an ADC with a shorter window needs a buffer in front of VTEMP. The effect of precharging the sampling capacitor was not simulated. The 1 pF on the pin is part of this result.

Loads and settling
------------------

VREF is driven by the Miller buffer in unity gain from the divider's node, with an output resistance of 168 to 281 Ohm at DC over the corners (model fit of ``make views`` at commit 6566f67, 0 to 200 nA of load). The follower between the selector and the divider sees only the divider and the buffer's input, so a load on the pin never reaches the tap. Into 5 pF its loop crosses unity gain at 0.5 to 0.8 MHz with the phase margin of the table (Figure 5). After a 10 us supply ramp VREF is within 1% of its final value long before 20 us at both temperature ends (Figure 6).

A code write moves one output and disturbs the other a little (``make integration`` at commit 342ce60, every bit driven through 1 kOhm with 1 ns edges, on the five extracted cells). A TRIM_REF step from 0 to 31 moves VREF by 13.5 to 27.7 mV, which settles to 0.1% of the step within 1.04 to 1.83 us, and kicks VTEMP by 0.06 to 0.14 mV (0.17 to 0.24 C), which stays above 0.1 C for 0.32 to 0.38 us. A TRIM_TMP step from 0 to 31 moves VTEMP by 19.5 to 40.3 mV, which settles within 0.31 to 0.41 us, and moves VREF by at most 17 uV. Codes may therefore be written at any time while neither output is being used, and a VTEMP sample or a VREF-referenced conversion must wait 2 us after a TRIM_REF write and 1 us after a TRIM_TMP write. All bits switched together in these runs, and a write with skew between the bits was not simulated.

A supply dip of 50 us to 0 V stops the core, and one to 0.5 or 0.7 V leaves it running, at every corner and at -40 and 125 C (``make integration`` at commit 342ce60, whose dips ``make dips`` runs alone, from a running macro at codes 16/16). In every case the macro starts again by itself. With 1 us ramps VREF is back within 1% of its final value 0.26 to 1.21 us after the supply has returned. With 1 ms ramps it is back within 1% before the ramp ends, once the supply has passed 0.67 to 0.82 V. During a dip VREF is not valid: at 0.5 V it is up to 51% and at 0.7 V up to 22% off.

Verilog-A model
---------------

``model/farvis.va`` gives VREF and VTEMP against temperature, supply and both codes, with the macro's pins, for system simulation and for records too long for the transistors. It reads a code bit as high above half the supply, and it is written as the core's equations: VGS1 and VGS2 against temperature with a supply term, I1 = (VGS2 - VGS1)/R1, the VREF tap above the rhigh segment with the VREF selector's leakage into its string, the follower's offset, the divider's ratio, the buffer's offset and output resistance, the RT tap with the VTEMP selector's leakage into it, and VTEMP's source resistance. The unit counts of the strings and of the divider are the model's own parameters. Every other parameter is fitted at each corner by the model bench from block simulations of that corner, and ``make model`` compiles the model with OpenVAF into build/model. The model has no mismatch, noise, start-up or supply-current term and no dynamics beyond its output resistances. It tracks the transistors within the figures of the two model rows above.

``make views`` writes the fitted card of each corner (build/views/farvis_tt.model, farvis_slow_cold.model and farvis_fast_hot.model, each a ``.model farvis_fit farvis`` line) and the compiled model build/views/farvis.osdi. ``views/example.sp``, run from the project's root with ``ngspice -b views/example.sp``, instantiates the model with the typical card and codes 16/16 and prints both outputs at five temperatures:

.. code-block:: text

   farvis model, codes 16 and 16, typical card
   .include build/views/farvis_tt.model

   vsup vdd 0 1.2
   * trim_ref4 and trim_tmp4 high, the rest low
   nfarvis vdd 0 vref vtemp 0 0 0 0 vdd 0 0 0 0 vdd farvis_fit

   .control
   pre_osdi build/views/farvis.osdi
   set num_threads=1
   foreach celsius -40 0 27 85 125
     option temp=$celsius
     op
     echo "$celsius C"
     print v(vref) v(vtemp)
   end
   .endc
   .end

With the typical card of ``make views`` at commit 6566f67 it prints VREF of 302.7, 302.2 and 303.8 mV and VTEMP of 78.5, 104.9 and 154.5 mV at -40, 27 and 125 C. A card fitted at slow_cold or fast_hot belongs with that corner's supply (1.08 or 1.32 V), and the deck's ``vsup`` must then be set to match. ``tests/test_views.py`` runs the deck.

Plots
-----

.. figure:: plots/vref_temperature.png

   Figure 1. Trimmed VREF against temperature at the three corners, extracted cells, with each corner's box coefficient (``make plots`` at commit b8a1290, which runs ``signoff sim signoff/farvis.toml trim psrr buffer_ac follower_ac startup --samples 0`` at the rows' own corners, tt, slow_cold and fast_hot).

.. figure:: plots/vtemp_error.png

   Figure 2. VTEMP readout error against temperature after trim at the three corners, from the same run.

.. figure:: plots/trim_codes.png

   Figure 3. The codes chosen by the procedure over the 200 samples of ``make mismatch`` (tt, seed 11, extracted cells, at commit 342ce60).

.. figure:: plots/psrr.png

   Figure 4. Supply rejection against frequency at the three corners, from the run of Figure 1.

.. figure:: plots/loop_gain.png

   Figure 5. Loop gain of the VREF buffer into 5 pF (solid) and of the follower into the divider (dashed) at the three corners, from the run of Figure 1.

.. figure:: plots/startup.png

   Figure 6. Start-up at slow_cold, 1.08 V, after a 10 us supply ramp, at -40 C and 125 C, from the run of Figure 1.

.. figure:: plots/layout.png

   Figure 7. The drawn core, 58.0 by 157.9 um: the common-centroid array of M1, M2, M5 and M11 with dummies at the top, and below it the resistor array with R1, the two rhigh rows, the five tap rows and RT, each array in its substrate-tie ring and under the kit's nofill markers. The VREF taps leave on the left edge and the VTEMP taps on the right, each in code order (``layout/farvis_core.py``).

.. figure:: plots/layout_mirror.png

   Figure 8. The mirror, 75.1 by 39.3 um: the unit row and the cascode row in one n-well, each mirror-symmetric about its middle with a dummy at both ends, M8 at the right, and M5c and M9 in their substrate ring below (``layout/farvis_mirror.py``).

.. figure:: plots/layout_buffer.png

   Figure 9. The buffer, 115.9 by 86.4 um: the current sources and the cascode in the VDD well at the top, the ABBA input pair in its own well, the NMOS load and second stage in one array, the seven units of the nulling resistor, and the 50 by 50 um Miller capacitor at the right. Below them lie the follower's sources in their own VDD well, its cross-coupled pair in its own well, the row of 13 divider units between two dummies, the follower's load array and its 26 by 26 um Miller capacitor (``layout/farvis_buffer.py``).

.. figure:: plots/layout_startup.png

   Figure 10. The start-up, 46.1 by 24.6 um: the two long clear devices and the kick stack in the substrate ring, the sense copy and the inverter's PMOS in their n-well, and the sense capacitor (``layout/farvis_startup.py``).

.. figure:: plots/layout_tapsel.png

   Figure 11. The selector, 40.6 by 41.0 um: the five levels of transmission gates in column pairs from the 32 tap pins at the left edge, at the core's 0.96 um pitch, to out at the right, with the code buffers along the bottom (``layout/farvis_tapsel.py``).

.. figure:: plots/layout_macro.png

   Figure 12. The macro, 206.8 by 225.0 um: the core in the middle, the VTEMP selector at its right, the VREF selector turned through 180 degrees at its left, the mirror and the start-up above it, the buffer with its follower, divider and two Miller capacitors at the top left, and the supply rings at the boundary (``layout/farvis.py``).

Layout and integration
----------------------

The macro is one cell, farvis, 206.845 by 225.030 um (46 546 um2), origin at its lower left corner, drawn by ``layout/farvis.py`` from the five cells (Figure 12). vss is a 2 um Metal4 ring on the boundary and vdd a 2 um Metal5 ring 1 um inside it, with a Metal5 tab to the bottom edge. The other pins are 0.29 um squares on the boundary:

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - edge
     - centre (um)
   * - vdd
     - Metal5
     - ring, and a tab at the bottom edge
     - tab x = 103.39
   * - vss
     - Metal4
     - ring on the boundary
     -
   * - vref
     - Metal2
     - left
     - y = 150.93
   * - vtemp
     - Metal3
     - right
     - y = 74.56
   * - trim_ref0 to trim_ref4 (TRIM_REF[0] to [4])
     - Metal2
     - bottom
     - x = 51.90, 52.50, 53.10, 53.70, 54.30
   * - trim_tmp0 to trim_tmp4 (TRIM_TMP[0] to [4])
     - Metal2
     - bottom
     - x = 164.73, 172.21, 177.91, 185.39, 191.09

The abstract build/views/farvis.lef (``make views``) has the same pins, obstructions over the whole cell on Metal1 to TopMetal1 apart from the pins, and on TopMetal2 over the core, so the level above must route nothing over the macro and reaches a pin from outside its edge. The outermost diffusion lies 7.0 um and the outermost n-well 9.8 um inside the boundary, so the level above can abut the macro with its own wells and devices at the kit's spacings from the boundary. The cells inside are the core (58.0 by 157.9 um), the mirror (75.1 by 39.3 um), the buffer (115.9 by 86.4 um), the start-up (46.1 by 24.6 um) and the selector, placed twice (40.6 by 41.0 um), and the matched devices of every cell lie under the kit's nofill markers, so chip-level fill stays off them.

Not covered
-----------

ngspice gives noise only from ``.noise``, a small-signal analysis at the operating point, so the noise figures are estimates. They come from ``make noise`` at commit 342ce60 on the schematic macro at codes 16/16, with the supply source as the input and the loads of the pins.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - slow_cold
     - fast_hot
     - unit
   * - VREF noise density at 10 Hz
     - 14.1
     - 14.0
     - 14.9
     - uV/rtHz
   * - VREF noise density at 1 kHz
     - 1.42
     - 1.42
     - 1.50
     - uV/rtHz
   * - VREF noise, 0.1 to 10 Hz
     - 95
     - 95
     - 101
     - uV rms
   * - VREF noise, 10 Hz to 100 kHz
     - 150
     - 151
     - 157
     - uV rms
   * - VTEMP noise, 0.1 to 10 Hz
     - 72
     - 60
     - 94
     - uV rms
   * - VTEMP noise, 10 Hz to 100 kHz
     - 111
     - 93
     - 144
     - uV rms

The noise is flicker noise up to about 10 kHz: at 1 kHz at tt the mirror's input M3 gives 34% of the VREF noise power and the six units of M5 about 35%. The divider passes 9/13 of the tap's noise to VREF, and the follower and the buffer add little. VTEMP's 0.1 to 10 Hz noise at tt is about 0.14 C rms, so an ADC that averages over milliseconds reads it as a slow wander of that size. The rppd and rhigh units make the thermal noise of their resistance, and the kit's model gives them no flicker noise. The project's target of 60 uV rms for VREF from 0.1 to 10 Hz is missed.

The extraction holds no n-well capacitance, so the buffer's pair well (about 770 um2 on tail) and the follower's (about 440 um2 on ftail) load no node of the simulated netlists. The schematic with an estimate of 100 fF on tail read under half a degree less phase margin at fast_hot before the follower was added, and the follower's well was not estimated. Aging, ESD and the package were not simulated. The supply rejection at 1 MHz, a stretch row of 30 dB, is met at tt and slow_cold and missed at fast_hot by 0.0004 dB.

The planted fault ``r1_one_unit_short_vref`` (R1 one unit short, aimed at the model's VREF row) is no longer caught, because the divider scales its effect at the pin by 9/13, to 1.41 to 1.69 mV against the 2 mV of the row. It stays listed in ``signoff/pending``, so ``signoff run signoff/farvis.toml`` ends in SIGNOFF OPEN and a release run of that configuration cannot pass. The same slip fails the model's VTEMP row, and a slip of the divider's tap fails the VREF row with 31.4 to 39.0 mV. The kit's statistical resistor sheets move rhigh and rppd apart, which the specification's corners do not, and ``make resistor-spread`` finds about one part in twenty that the procedure rejects for a clamped code or a short margin there.
