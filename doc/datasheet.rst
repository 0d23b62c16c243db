Farvis trimmed reference and temperature output
===============================================

Farvis is a voltage reference of about 350 mV with a PTAT temperature output, built as a hard macro on IHP SG13G2 from sg13_lv transistors, rppd resistors and cap_cmim capacitors. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C and feeds the supply monitors and the thermal-throttling ADC of a processor's power controller. Two 5-bit codes on pins set the temperature slope of VREF and of VTEMP, and a two-temperature production trim sets both. The absolute value of VREF is reported and not trimmed.

Principle
---------

M1 and M2 are NMOS diodes of the same size. The mirror runs M2 at twice the current of M1, so VGS2 has a smaller thermal slope than VGS1. R1 lies between the two gates and sets the loop current

.. math::

   I_1 = \frac{V_{GS2} - V_{GS1}}{R_1}

The same current flows up the VREF string from the gate of M2, and a tap k units above it sits at

.. math::

   V_k = V_{GS2} + r_k (V_{GS2} - V_{GS1}), \qquad r_k = \frac{R_{2k}}{R_1}

The first-order drift cancels where r_k/(1 + r_k) equals the ratio of the two slopes. The VREF code picks the tap, so it trims the slope of VREF without moving any current in the core. A copy of I1 into a second string RT gives VTEMP = I1 RTk, which is PTAT to first order and slightly convex, and the VTEMP code picks its tap. Both ratios are counts of one rppd unit (w = 2 um, l = 11 um): R1 is 17 units, the VREF taps lie 6 to 37 units above the gate of M2, and the VTEMP taps 62 to 93 units above VSS. A start-up circuit removes the loop's zero-current state and draws no current once the core runs. A two-stage Miller buffer with a PMOS input pair drives VREF, and VTEMP leaves the selector unbuffered.

.. code-block:: text

                 VDD
                  |
     +------------+---------------------------+
     | farvis_mirror, wide-swing cascode      |<-- farvis_startup
     +--+--------+--------+--------+---------+
        | I1     | 2 I1   | I1     | I1      | pbias, pcas
     +--+--------+--------+--------+--+  +---+-------------+
     | M5   M2 diode  VREF string  RT |  | farvis_buffer   |--> VREF (5 pF)
     | M11  M1 diode  R1 and taps     |  +---+-------------+
     |        farvis_core             |      ^
     +-------+-------------------+----+      |
             | 32 taps           | 32 taps   |
     +-------+-------+   +-------+-------+   |
     | farvis_tapsel |   | farvis_tapsel |---+
     | TRIM_TMP      |   | TRIM_REF      |
     +-------+-------+   +---------------+
             +--> VTEMP (1 pF)

The core (M1, M2, M5, M11 and both strings) is drawn, and every figure below that is marked extracted comes from its capacitance-only extraction, with the other four cells from their schematics.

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
     - buffered reference, about 350 mV, load up to 5 pF, no DC load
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

Every figure below comes from one run, ``signoff run signoff/farvis.toml --release``, which ended in SIGNOFF PASS. farvis_core was simulated from its drawn layout with capacitance-only extraction and the other four cells from their schematics. The mismatch column is the worst of the run's 30 fixed-seed samples at tt, each trimmed by the procedure, or the statistic named. The first row holds the specification's three rows of the trimmed coefficient, at tt alone, at every corner and over the mismatch run. The VTEMP mismatch figure is a row of the project's own, printed and not binding, and the model's VTEMP row is a binding row of the project's own.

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
     - 90.8
     - 77.6
     - 98.3
     - 102.9
     - extracted
   * - VTEMP error after two-point trim
     - at most 3 C
     - < 0.001
     - 0.17
     - 0.38
     - 1.50
     - extracted
   * - VREF shift over 1.08 to 1.32 V
     - at most 4 mV
     - 0.09
     - 0.04
     - 0.93
     -
     - extracted
   * - supply rejection at DC
     - at least 40 dB
     - 69.0
     - 70.1
     - 45.2
     -
     - extracted
   * - supply current, 1.2 V, 27 C
     - at most 80 uA
     - 19.8
     -
     -
     -
     - extracted
   * - buffer phase margin into 5 pF
     - at least 55 deg
     - 76.9
     - 80.4
     - 70.6
     -
     - extracted
   * - VREF error 20 us after a 10 us supply ramp, at -40 and 125 C
     - at most 1 %
     - < 0.001
     - < 0.001
     - < 0.001
     -
     - extracted
   * - model against transistors, VREF, -40 to 125 C
     - at most 2 mV
     - 0.22
     - 0.18
     - 0.29
     -
     - model against extracted
   * - model against transistors, VTEMP, -40 to 125 C (the project's own row)
     - at most 1 mV
     - 0.10
     - 0.07
     - 0.34
     -
     - model against extracted
   * - untrimmed temperature coefficient, mid codes (stretch)
     - at most 300 ppm/C
     - 90.8
     - 134.2
     - 175.8
     -
     - extracted
   * - supply rejection at 1 MHz (stretch)
     - at least 30 dB
     - 27.0
     - 27.0
     - 26.5
     -
     - extracted, missed
   * - VREF at 27 C after trim (reported)
     -
     - 353.2 mV
     - 395.7 mV
     - 313.4 mV
     -
     - extracted
   * - VREF spread at 27 C, mid codes, before trim (reported)
     -
     -
     -
     -
     - 20.0 mV sigma
     - extracted
   * - untrimmed coefficient spread (reported)
     -
     -
     -
     -
     - 71.3 ppm/C 3 sigma
     - extracted

The trim chose VREF and VTEMP codes 16/16, 20/19 and 12/13 at tt, slow_cold and fast_hot, each at least 11 codes from the ends of the range, and the best of all 32 VREF taps, read before the buffer, gives 90.6, 77.4 and 98.5 ppm/C. The buffer's loop crosses unity gain at 0.88, 0.72 and 1.13 MHz. The model's supply term tracks within 0.02, 0.01 and 0.18 mV over 1.08 to 1.32 V. The drawn core alone is signed off by ``signoff run signoff/farvis_core.toml --release`` (SIGNOFF PASS): DRC clean, LVS matched on 180 devices and 71 ports, 800.6 fF of wiring, 10,727 um2, and the same trimmed coefficients.

Outside CI, the six corner crossings of ``make crossings`` meet every binding row, with coefficients of 82.2 to 105.7 ppm/C and VTEMP errors up to 0.89 C, and the 200 samples of ``make mismatch`` (tt, seed 11) all trim, with coefficients of 81.4 to 105.4 ppm/C and VTEMP errors up to 1.93 C.

Trim procedure
--------------

The trim runs on the tester with no simulator. Each part is measured at two set points, 27 C and 125 C, each within 2 K, with both codes at 16. The tester writes one CSV row per reading:

.. code-block:: text

   part,temp_c,ref_code,tmp_code,vref_v,vtemp_v
   dut,27.000,16,16,0.3531757,0.1700540
   dut,125.000,16,16,0.3579072,0.2544789

These are the trim bench's readings of the tt part. Voltages are in volts, temperatures in degrees Celsius. A file may hold several parts, and ``--part`` selects one.

.. code-block:: text

   python3 -m trim codes measurements.csv --out codes.json
   python3 -m trim verify measurements_with_verification.csv

``codes`` computes both codes from the mid-code pair. The VREF code aims the VREF chord at the chord slope of the box-optimal setting at tt, corrected for the recorded temperatures, and the VTEMP code aims the VTEMP chord at the part's own nominal chord. The tester then programs the codes and measures the part again at the same two set points, appends those two rows to the file, and runs ``verify``, which accepts the part and prints ``v0`` and ``shape_index`` for the VTEMP readout. ``--out`` writes the result only for an accepted part. Both commands also print each code's margin to the ends of the range and ``margin_ok``, which reads no when a code lies within 3 codes of an end, outside the range that the corners and the mismatch runs cover. A command exits with 1 when it rejects the part and with 2 when the constants or the result file cannot be read or written. The constants come from ``trim/datasheet.json``, generated by ``benches/make_datasheet.py`` from sweeps of the schematic macro.

A part is rejected, with the reason printed, when:

- a reading is missing, empty, not a number or not finite, a line has the wrong number of fields, or a row is repeated
- the header lacks a column or repeats one
- the two readings of a pair carry different codes, share a temperature, lie less than 50 K apart or more than 2 K from their set points
- the first pair is not at codes 16/16, or the verification pair is not at the codes that the trim gave
- VREF lies outside 0.2 to 0.6 V (which catches a file in millivolts)
- the VTEMP chord slope is not positive or lies more than 30% from its nominal 0.861 mV/K
- a code falls outside 0 to 31 and is clamped
- a verification chord lies more than one code step from its target, which catches swapped readings or labels that still give an in-range code

VTEMP readout
-------------

The thermal-throttling ADC reads temperature as

.. math::

   T = h^{-1}\left(\frac{V_{TEMP} - V_0}{S}\right)

with S = 0.8615 mV/K, V0 the offset that ``verify`` fits to the two verification readings, and h the part's own normalized curve. The curve follows the inversion level of M1 and M2, so it is taken from the part's shape index, the unrounded VREF code of its mid-code pair, through the shape tables of ``trim/datasheet.json`` (``trim/constants.py`` evaluates h and its inverse). At code 16 VTEMP spans about 120 to 275 mV over the temperature range at tt. The readout error after trim is in the table above and in Figure 2.

VTEMP is unbuffered. Its source resistance is the RT tap below the selected code plus the selector, 128 kOhm at code 16 at tt, and 99 to 165 kOhm over the codes, corners and temperatures (model fit of ``make model-sweep``). The ADC must draw no DC current from it: 1 nA of leakage moves VTEMP by about 0.13 mV, which is 0.15 C. With 1 pF on the pin the time constant is about 0.13 us, and an ADC that samples onto its own capacitor must allow for the charge that it takes from that node.

Loads and settling
------------------

VREF is driven by the buffer in unity gain, with an output resistance of 116 to 153 Ohm at DC (model fit). Into 5 pF its loop crosses unity gain at 0.7 to 1.1 MHz with the phase margin of the table (Figure 5). After a 10 us supply ramp VREF is within 1% of its final value long before 20 us at both temperature ends (Figure 6). The settling of VREF and VTEMP after a code change was not simulated.

Verilog-A model
---------------

``model/farvis.va`` gives VREF and VTEMP against temperature, supply and both codes, with the macro's pins, for system simulation and for records too long for the transistors. It reads a code bit as high above half the supply, and it is written as the core's equations: VGS1 and VGS2 against temperature with a supply term, I1 = (VGS2 - VGS1)/R1, the VREF tap, the buffer's offset and output resistance, the RT tap with the selector's leakage into it, and VTEMP's source resistance. The unit counts of the strings are the model's own parameters. Every other parameter is fitted at each corner by the model bench from block simulations of that corner, and ``make model`` compiles the model with OpenVAF into build/model. The model has no mismatch, noise, start-up or supply-current term and no dynamics beyond its output resistances. It tracks the transistors within the figures of the two model rows above.

Plots
-----

.. figure:: plots/vref_temperature.png

   Figure 1. Trimmed VREF against temperature at the three corners, extracted core, with each corner's box coefficient (``make plots``, which runs ``signoff sim signoff/farvis.toml trim psrr buffer_ac startup --corner tt,slow_cold,fast_hot --samples 0``).

.. figure:: plots/vtemp_error.png

   Figure 2. VTEMP readout error against temperature after trim at the three corners, from the same run.

.. figure:: plots/trim_codes.png

   Figure 3. The codes chosen by the procedure over the 200 samples of ``make mismatch`` (tt, seed 11, extracted core).

.. figure:: plots/psrr.png

   Figure 4. Supply rejection against frequency at the three corners, from the run of Figure 1.

.. figure:: plots/loop_gain.png

   Figure 5. Loop gain of the VREF buffer into 5 pF at the three corners, from the run of Figure 1.

.. figure:: plots/startup.png

   Figure 6. Start-up at slow_cold, 1.08 V, after a 10 us supply ramp, at -40 C and 125 C, from the run of Figure 1.

.. figure:: plots/layout.png

   Figure 7. The drawn core, 67.7 by 158.4 um: the common-centroid array of M1, M2, M5 and M11 with dummies at the bottom, and the rppd array of the VREF string and RT with end dummies above, each in its substrate-tie ring (``layout/farvis_core.py``).

Not covered
-----------

ngspice gives noise only from ``.noise``, a small-signal analysis at the operating point, so the noise figures are estimates. They come from ``make noise`` on the schematic macro at codes 16/16, with the supply source as the input and the loads of the pins.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - slow_cold
     - fast_hot
     - unit
   * - VREF noise density at 10 Hz
     - 25.1
     - 20.9
     - 32.4
     - uV/rtHz
   * - VREF noise density at 1 kHz
     - 2.54
     - 2.11
     - 3.27
     - uV/rtHz
   * - VREF noise, 0.1 to 10 Hz
     - 170
     - 142
     - 220
     - uV rms
   * - VREF noise, 10 Hz to 100 kHz
     - 264
     - 222
     - 338
     - uV rms
   * - VTEMP noise, 0.1 to 10 Hz
     - 243
     - 203
     - 313
     - uV rms
   * - VTEMP noise, 10 Hz to 100 kHz
     - 378
     - 318
     - 482
     - uV rms

The noise is flicker noise up to about 10 kHz, and most of it comes from the small core devices: at 1 kHz at tt the two units of M5 give 48% of the VREF noise power, the mirror's input M3 18% and M1 8%. VTEMP's 0.1 to 10 Hz noise at tt is about 0.28 C rms, so an ADC that averages over milliseconds reads it as a slow wander of that size. The rppd units make the thermal noise of their resistance, and the kit's model gives them no flicker noise.

The start-up after supply dips was not simulated by the project. Settling after a code change, aging, ESD and the package were not simulated. The supply rejection at 1 MHz, a stretch row of 30 dB, is missed at every corner.
