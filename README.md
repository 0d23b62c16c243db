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

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C, bcs passives). Every figure of this table comes from one run, `signoff run signoff/farvis.toml --release`, which ended in SIGNOFF PASS, with farvis_core simulated from its drawn and extracted layout and the other four cells from their schematics. The mismatch column is the worst of that run's 30 fixed-seed samples at tt. The datasheet, section Electrical characteristics, holds the same table from the same run, and its other sections give the trim procedure, the VTEMP readout, the model, the noise estimate and the plots.

| row | limit | tt | slow_cold | fast_hot | mismatch, tt | status |
|---|---|---|---|---|---|---|
| VREF temperature coefficient after trim (ppm/C) | 150 | 90.8 | 77.6 | 98.3 | 102.9 | met |
| VTEMP error after trim (C) | 3 | < 0.001 | 0.17 | 0.38 | 1.50 | met |
| VREF shift over 1.08 to 1.32 V (mV) | 4 | 0.09 | 0.04 | 0.93 | | met |
| supply rejection at DC (dB) | 40 | 69.0 | 70.1 | 45.2 | | met |
| buffer phase margin into 5 pF (deg) | 55 | 76.9 | 80.4 | 70.6 | | met |
| VREF error 20 us after the ramp, -40 and 125 C (%) | 1 | < 0.001 | < 0.001 | < 0.001 | | met |
| supply current (uA) | 80 | 19.8 | | | | met |
| model against transistors, VREF (mV) | 2 | 0.22 | 0.18 | 0.29 | | met |
| model against transistors, VTEMP (mV, the project's own row) | 1 | 0.10 | 0.07 | 0.34 | | met |
| untrimmed temperature coefficient (ppm/C, stretch) | 300 | 90.8 | 134.2 | 175.8 | | met |
| supply rejection at 1 MHz (dB, stretch) | 30 | 27.0 | 27.0 | 26.5 | | missed |
| VREF at 27 C after trim (mV, reported) | | 353.2 | 395.7 | 313.4 | | |
| VREF spread at 27 C before trim (mV, reported) | | | | | 20.0 (sigma) | |
| untrimmed coefficient spread (ppm/C, reported) | | | | | 71.3 (3 sigma) | |

The same run catches both planted circuit faults: `kick_gates_on_sense` fails the start-up row (99.2% at -40 C) and `r1_one_unit_short` fails the model row at every corner (7.7 to 8.3 mV). The drawn core alone is signed off by `signoff run signoff/farvis_core.toml --release` (SIGNOFF PASS): DRC clean, LVS matched on 180 devices and 71 ports, 800.6 fF of wiring, 67.7 by 158.4 um, the trimmed coefficient of the table, and the planted layout fault `ttap_one_segment_low` caught by LVS.

Outside CI, the six corner crossings of `make crossings` (schematic) run every bench and meet every binding row, with a worst VTEMP error of 0.89 C. The 200 samples of `make mismatch` (extracted core, seed 11) all trim and meet the rows: trimmed coefficient 81.4 to 105.4 ppm/C, VTEMP error up to 1.93 C, VREF codes 13 to 19 and VTEMP codes 11 to 22, untrimmed VREF spread 17.9 mV (sigma) at 27 C and untrimmed coefficient spread 63.7 ppm/C (3 sigma). `signoff/pending`, which CI prints, is empty.

![farvis_core layout](doc/plots/layout.png)

The core as drawn by `layout/farvis_core.py`: the common-centroid array of M1, M2, M5 and M11 with its dummies, the rppd array of the VREF string and RT, and the substrate-tie rings.

## Use

`signoff` is a required tool: it is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make` | regenerates the netlists and the trim constants, draws the core and compiles the model, then trims and characterises the macro at tt and prints each bench's figures, the model's too |
| `make test` | regenerates the netlists and constants, builds the core's layout and runs its rule checks, compiles the model, runs the tests, then `signoff run` on signoff/farvis_core.toml and signoff/farvis.toml |
| `make layout` | draws farvis_core into build/layout/farvis_core.gds (`layout/farvis_core.py --png FILE` also writes the picture) |
| `make rules` | the project's own checks of LU.b and the wide-line spacings on the built GDS |
| `make core-sweep CORNER=tt` | temperature sweep of the core with inversion coefficients, dVGS2/dT and the slope of every VREF tap |
| `make crossings` | every bench once at six corner crossings (ss with bcs passives, ff with wcs passives at 1.32 V and 125 C and at 1.08 V and -40 C, ff at 1.08 V, sf and fs at 1.2 V), on the schematic |
| `make mismatch` | the trim bench on 200 mismatch samples at tt with seed 11, and its summary; outside CI |
| `make d5-sweep` | moves d5 against a by 5 mV either way at fast_hot and trims each case |
| `make model` | compiles `model/farvis.va` with OpenVAF into build/model/farvis.osdi |
| `make model-sweep` | fits the model at the three corners through the model bench and runs every code of it, both codes equal, from -40 to 125 C, into build/model_sweep/model_sweep.csv |
| `make plots` | runs the corner benches that the datasheet plots and writes its PNGs into doc/plots, with the codes of the last `make mismatch` |
| `make noise` | `.noise` estimate of VREF and VTEMP at the three corners, outside signoff |
| `make op-checks` | start-up leakage, buffer headroom and the stability of the M5 cascode regulation, at fast_hot, slow_cold and tt |

The tools are ngspice-45 with the PDK's OSDI models, OpenVAF for the model (the machine serves OpenVAF-reloaded, a fork of OpenVAF, as `openvaf`), Python 3 with numpy, pytest and the klayout module, matplotlib for `make plots` only, and magic and netgen, which signoff uses for DRC, extraction and LVS. `.ci/run` installs the Python packages, checks that the other tools are there and runs `make test`.

## Trim

The tester measures VREF and VTEMP at 27 C and 125 C with both codes at 16 and writes one CSV row per reading (`part,temp_c,ref_code,tmp_code,vref_v,vtemp_v`).

```
python3 -m trim codes measurements.csv --out codes.json
python3 -m trim verify measurements_with_verification.csv
```

The VREF code aims the chord at the typical corner's box-optimal chord slope, and the VTEMP code aims its chord at the chord of the part's own curve. Both targets are corrected for the recorded temperatures. A part is rejected on a clamped code, on any input check, or when a verification chord lies more than one code step from its target. Temperature is read as T = h^-1((VTEMP - V0)/S) with the scale S and the part's own curve h, which follows its shape index, the unrounded VREF code of the mid-code pair. The commands print `shape_index` and `v0` for the tester. `trim/datasheet.json` holds S, the nominal curve and its shape tables, and `benches/make_datasheet.py` generates it from sweeps of the schematic macro at tt and eight corner pairs of process and passives.

## Layout

| path | contents |
|---|---|
| `spice/` | one subcircuit per block, the top level `farvis.spice`, and the generators of the core and selector netlists |
| `model/` | the Verilog-A model `farvis.va` and the fit of its parameters from block runs |
| `benches/` | signoff decks, the trim and model benches, the datasheet constants generator, the plot script and the design-check scripts; `benches/block/` holds the block testbenches |
| `trim/` | production trim procedure |
| `layout/` | the core's layout script and the project's own rule checks |
| `tests/` | procedure, model-fit, rule-check and bench-table tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the two configurations (the macro and the drawn core) and the pending list |
| `doc/` | the datasheet, the design review table, the design notes and the datasheet's plots |
