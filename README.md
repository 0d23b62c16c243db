# Farvis

Farvis is a trimmed voltage reference of about 350 mV with a PTAT temperature output, built as a hard macro on IHP SG13G2 for a processor's power controller. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C. Two 5-bit codes on pins set the temperature slope of VREF and of VTEMP, and the production trim procedure in `trim/` computes both codes from one two-temperature measurement.

The core uses strong-inversion VGS scaling. M1 and M2 are NMOS diodes at different current densities, R1 between their gates sets the loop current I1 = (VGS2 - VGS1)/R1, and a tap on the rppd string above the gate of M2 sits at VGS2 + rk (VGS2 - VGS1). The VREF code picks the tap, so it trims the slope of VREF without changing any current. A copy of I1 into a second string gives VTEMP, and the VTEMP code picks its tap.

```
            VDD
             |
   +---------+-----------------------------+
   |  farvis_mirror (wide-swing cascode)   |<-- farvis_startup
   +--+------+-------+-------+--------+----+
      |I1    |2 I1   |I1     |I1      |pbias, pcas
      |      |       |       |        |
   +--+------+-------+-------+--+  +--+-------------+
   | M5   M2 diode  string   RT |  | farvis_buffer  |--> VREF (5 pF)
   |      M1 diode  R2/R1 taps  |  +--+-------------+
   |     farvis_core            |     ^
   +------+---------------+-----+     |
          | 32 taps       | 32 taps   |
   +------+------+  +-----+-------+   |
   | farvis_tapsel|  | farvis_tapsel|--+
   |  TRIM_TMP    |  |  TRIM_REF    |
   +------+-------+  +--------------+
          +--> VTEMP (1 pF)
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | output | buffered reference, load 5 pF |
| VTEMP | output | PTAT voltage from the RT tap, unbuffered, load 1 pF, no DC load |
| TRIM_REF[4:0] | input | VREF slope code, binary, mid code 16 |
| TRIM_TMP[4:0] | input | VTEMP slope code, binary, mid code 16 |

## Results

Figures come from `signoff run signoff/farvis.toml` on the schematic (no layout is drawn yet), as recorded in `build/signoff/farvis/spec/table.md` of that run. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C, bcs passives).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| VREF temperature coefficient after trim (ppm/C) | 150 | 90.8 | 77.6 | 98.3 | met |
| the same, worst of 30 mismatch samples at tt (ppm/C) | 150 | 99.9 | | | met |
| VTEMP error after trim (C) | 3 | < 0.001 | 0.67 | 0.40 | met |
| VREF shift over 1.08 to 1.32 V (mV) | 4 | 0.09 | 0.05 | 0.93 | met |
| supply rejection at DC (dB) | 40 | 69.0 | 70.1 | 45.2 | met |
| buffer phase margin into 5 pF (deg) | 55 | 76.9 | 80.4 | 70.6 | met |
| VREF error 20 us after the ramp, -40 and 125 C (%) | 1 | < 0.001 | < 0.001 | < 0.001 | met |
| supply current (uA) | 80 | 19.8 | | | met |
| model against transistors (mV) | 2 | | | | not built, pending |
| untrimmed temperature coefficient (ppm/C, stretch) | 300 | 90.8 | 134.2 | 175.8 | met |
| supply rejection at 1 MHz (dB, stretch) | 30 | 26.9 | 26.9 | 26.4 | missed |
| VREF at 27 C after trim (mV, reported) | | 353.2 | 395.7 | 313.4 | |

At tt the 30 mismatch samples give an untrimmed VREF spread of 16.8 mV (sigma) at 27 C and an untrimmed coefficient spread of 64.1 ppm/C (3 sigma). The trim codes stayed between 12 and 20 (VREF) and 13 and 20 (VTEMP) over the corners and samples. Every open item, with its reason, is listed in `signoff/pending`, which CI prints.

## Use

`signoff` is a required tool: it is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make` | regenerates the netlists and the trim constants, then trims and characterises the macro at tt and prints each bench's figures |
| `make test` | runs the trim procedure's tests, then `signoff run signoff/farvis.toml` |
| `make core-sweep CORNER=tt` | temperature sweep of the core with inversion coefficients, dVGS2/dT and the slope of every VREF tap |
| `make crossings` | every bench once at the three corner crossings (ss with bcs passives, ff with wcs passives, ff at 1.08 V) |
| `make op-checks` | start-up leakage, buffer headroom and the stability of the M5 cascode regulation, at fast_hot, slow_cold and tt |

The tools are ngspice-45 with the PDK's OSDI models, Python 3 with numpy, and pytest. `.ci/run` installs the Python packages and runs `make test`.

## Trim

The tester measures VREF and VTEMP at 27 C and 125 C with both codes at 16 and writes one CSV row per reading (`part,temp_c,ref_code,tmp_code,vref_v,vtemp_v`).

```
python3 -m trim codes measurements.csv --out codes.json
python3 -m trim verify measurements_with_verification.csv
```

The VREF code aims the chord at the typical corner's box-optimal chord slope, and the VTEMP code aims its chord at the nominal chord. Both targets are corrected for the recorded temperatures. A part is rejected on a clamped code, on any input check, or when a verification chord lies more than one code step from its target. Temperature is read as T = h^-1((VTEMP - V0)/S) with the nominal curve h and scale S from `trim/datasheet.json`, which `benches/make_datasheet.py` generates from a typical-corner sweep.

## Layout

| path | contents |
|---|---|
| `spice/` | one subcircuit per block, the top level `farvis.spice`, and the generators of the core and selector netlists |
| `benches/` | signoff decks, the trim bench, the datasheet generator and the design-check scripts; `benches/block/` holds the block testbenches |
| `trim/` | production trim procedure |
| `tests/` | procedure tests, with their inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table and design notes |
