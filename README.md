# Farvis

Farvis is a trimmed voltage reference of about 300 mV with a PTAT temperature output, built as a hard macro on IHP SG13G2 for a processor's power controller. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C. Two 5-bit codes on pins set the temperature slope of VREF and of VTEMP, and the production trim procedure in `trim/` computes both codes from one two-temperature measurement.

The core uses strong-inversion VGS scaling. M1 and M2 are NMOS diodes of the same size, and the mirror runs M2 at four times the current of M1. R1 between their gates sets the loop current I1 = (VGS2 - VGS1)/R1. Above the gate of M2 the VREF string holds a fixed rhigh segment and then 32 rppd taps, so a tap sits at VGS2 + (Rhigh + k Runit) I1. The rhigh segment's negative temperature coefficient bends the tap against the convex curve of VGS2 - VGS1, which is the core's curvature correction. The VREF code picks the tap, so it trims the slope of VREF without changing any current. A copy of I1 into a second rppd string gives VTEMP, and the VTEMP code picks its tap. The selected VREF tap, near 434 mV at tt, drives a low-power follower into a divider of 13 equal rhigh units, and the Miller buffer drives VREF from the divider's node 9 units up, so VREF sits near 300 mV. One material throughout keeps the divider's ratio fixed over temperature and corners.

```
            VDD
             |
   +---------+-----------------------------+
   |  farvis_mirror (wide-swing cascode)   |<-- farvis_startup
   +--+------+-------+-------+--------+----+
      |I1    |4 I1   |I1     |I1      |pbias, pcas
      |      |       |       |        |
   +--+------+-------+-------+--+  +--+-------------------+
   | M5   M2 diode  string   RT |  | farvis_buffer        |
   | M11  M1 diode  R1, rhigh,  |  | follower, divider    |--> VREF (5 pF)
   |      taps                  |  | 9/13, Miller buffer  |
   |                            |  +--+-------------------+
   |                            |     ^
   |     farvis_core            |     |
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
| VREF | output | buffered reference, about 300 mV, load 5 pF |
| VTEMP | output | PTAT voltage from the RT tap, unbuffered, load 1 pF, no DC load |
| TRIM_REF[4:0] | input | VREF slope code, binary, mid code 16 |
| TRIM_TMP[4:0] | input | VTEMP slope code, binary, mid code 16 |

## Results

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C, bcs passives). Every figure of this table comes from one run, `signoff run signoff/farvis.toml` at commit 342ce60, with all five cells simulated from their drawn and extracted layouts. Every row is met. The run ended in SIGNOFF OPEN, because one planted fault is no longer caught (below), and for the same reason a run with `--release` cannot pass. The mismatch column is the worst of that run's 30 fixed-seed samples at tt. The datasheet, section Electrical characteristics, holds the same table from the same run.

| row | limit | tt | slow_cold | fast_hot | mismatch, tt | status |
|---|---|---|---|---|---|---|
| VREF temperature coefficient after trim (ppm/C) | 150 | 22.4 | 16.5 | 31.5 | 35.8 | met |
| VTEMP error after trim (C) | 3 | < 0.001 | 1.34 | 0.62 | 0.97 | met |
| VREF shift over 1.08 to 1.32 V (mV) | 4 | 0.09 | 0.05 | 0.67 |  | met |
| supply rejection at DC (dB) | 40 | 68.6 | 71.3 | 50.5 |  | met |
| buffer phase margin into 5 pF (deg) | 55 | 70.5 | 73.2 | 66.1 |  | met |
| VREF error 20 us after the ramp, -40 and 125 C (%) | 1 | < 0.001 | 0.003 | 0.005 |  | met |
| supply current (uA) | 80 | 38.8 |  |  |  | met |
| model against transistors, VREF (mV) | 2 | 0.025 | 0.057 | 0.185 |  | met |
| model against transistors, VTEMP (mV, the project's own row) | 1 | 0.031 | 0.026 | 0.086 |  | met |
| follower phase margin (deg, the project's own row) | 55 | 83.8 | 95.7 | 69.7 |  | met |
| VREF at 27 C after trim (mV, the project's own row at tt) | 270 to 330 | 300.4 | 338.2 | 263.6 |  | met at tt |
| untrimmed temperature coefficient (ppm/C, stretch) | 300 | 32.8 | 8.2 | 58.2 |  | met |
| supply rejection at 1 MHz (dB, stretch) | 30 | 32.6 | 33.3 | 29.9996 |  | missed at fast_hot |
| VREF spread at 27 C before trim (mV, reported) |  |  |  |  | 7.86 (sigma) |  |
| untrimmed coefficient spread (ppm/C, reported) |  |  |  |  | 34.8 (3 sigma) |  |

VREF at 27 C after trim is the project's own row against 300 mV plus or minus 10% at tt, and a printed row at the other corners, where the process moves it outside that window (338.2 and 263.6 mV). The untrimmed coefficient spread is three times the standard deviation of the 30 samples' figures in that run, about their mean of 36.2 ppm/C. The project's design targets are stretch rows of its own: the trimmed coefficient at most 40 ppm/C (met at every corner and on the 30 samples), the untrimmed spread at most 7 mV (missed, 7.86 mV) and the supply current at most 40 uA (met, 38.8 uA).

The same run plants four circuit faults. `kick_gates_on_sense`, planted in the start-up's schematic and layout alike, fails the start-up row (99.4% at -40 C). `r1_one_unit_short` makes R1 one unit short in the core's generator and layout and fails the model's VTEMP row at every corner (2.23 to 2.29 mV against 1 mV). `divider_tap_one_unit_low` moves the divider's tap one unit down in the buffer's netlist and layout and fails the model's VREF row at every corner (31.4 to 39.0 mV against 2 mV). The same R1 slip planted as `r1_one_unit_short_vref` against the model's VREF row is no longer caught: the divider scales its effect at the pin by 9/13, to 1.41 to 1.69 mV against 2 mV. That entry stays in signoff/farvis.toml as a listed miss in `signoff/pending`, which CI prints.

Each cell is also signed off with its own row by a configuration of its own, which holds all five drawn cells to the kit's DRC and to LVS and simulates them extracted (`signoff run signoff/CELL.toml --release` at commit 342ce60, each SIGNOFF PASS):

| cell | configuration's row | worst corner | size (um) | devices | wiring (fF) |
|---|---|---|---|---|---|
| farvis_core | trimmed VREF coefficient, at most 150 ppm/C | 31.5 | 58.0 x 157.9 | 372 | 208.2 (89.8 off the resistor bodies) |
| farvis_mirror | supply rejection at DC, at least 40 dB | 50.5 | 75.1 x 39.3 | 35 | 58.4 (51.1 of it gate area) |
| farvis_buffer | phase margin into 5 pF, at least 55 deg | 66.1 | 115.9 x 86.4 | 101 | 163.8 (91.4 of it gate area) |
| farvis_startup | VREF error after the ramp, at most 1 % | < 0.001 | 46.1 x 24.6 | 8 | 22.8 |
| farvis_tapsel | VTEMP error after trim, at most 3 C | 1.34 | 40.6 x 41.0 | 144 | 24.8 |

The wiring is signoff's extracted figure. Magic's rules for the kit count every gate's channel area as poly capacitance, and the core's figure holds the floating nodes of its resistor bodies, so the design notes (section Drawn blocks) give both shares apart. The planted layout faults are both caught by LVS: `ttap_one_segment_low` in the core's configuration and `b_riser_on_pbias`, the start-up's kick stack ending on the pbias track, in the start-up's.

Outside CI, at commit 342ce60 on all five cells as drawn and extracted, the six corner crossings of `make crossings` run every bench, the model bench and the follower's loop too, and meet every binding row, with a worst trimmed coefficient of 30.4 ppm/C, a worst VTEMP error of 0.82 C and VREF after trim of 264.0 to 321.1 mV. The 200 samples of `make mismatch` (seed 11) all trim and meet the rows: trimmed coefficient 18.2 to 37.9 ppm/C, VTEMP error up to 1.36 C, VREF codes 10 to 21, untrimmed VREF spread 9.45 mV (sigma) at 27 C and untrimmed coefficient spread 35.8 ppm/C (3 sigma). `make op-checks` keeps every mirror and cascode device 107.7 mV out of triode at slow_cold, 89.2 mV over 30 samples, and the follower's tail, which takes the tap, 99.5 mV, 56.6 mV over the samples. `make noise` gives 95 uV rms of VREF from 0.1 to 10 Hz at tt on the schematics, against the project's target of 60 uV (missed). `make integration` gives the figures that an integrator needs on the extracted cells: VTEMP's source resistance (43.9 to 57.0 kOhm), the sampling window that a switched-capacitor input needs (0.6 us for 0.1 C with 0.5 pF), the settling and cross-talk of code writes (wait 2 us after a TRIM_REF write, 1 us after a TRIM_TMP write) and the recovery from supply dips, all stated in the datasheet. `signoff/pending`, which CI prints, holds the one fault entry that is no longer caught.

The whole macro is drawn as one cell, farvis, 206.8 by 225.0 um, and signed off whole by `signoff run signoff/farvis_macro.toml --release` at commit 342ce60 (SIGNOFF PASS): DRC clean, LVS matched on 804 devices and 14 ports, 751.1 fF of extracted wiring, the LEF abstract checked, the trimmed coefficient of the flat extracted macro 22.4, 16.5 and 31.5 ppm/C and its VREF at 27 C after trim 300.4, 338.2 and 263.6 mV at tt, slow_cold and fast_hot, and the planted fault `trim_ref_bits_crossed` caught by LVS.

![farvis layout](doc/plots/layout_macro.png)

The macro as drawn by `layout/farvis.py`: the core in the middle with the VTEMP selector at its right and the VREF selector, turned through 180 degrees, at its left, the mirror and the start-up above it, the buffer with its follower, divider and two Miller capacitors at the top left, and the vss and vdd rings on Metal4 and Metal5 at the boundary. The pictures of each cell are in doc/plots and in the datasheet, section Plots.

## Views

`make views` builds what an integrator takes into build/views (none of it is committed):

| file | view |
|---|---|
| `farvis.gds` | the drawn macro |
| `farvis.lef` | abstract, CLASS BLOCK, every pin on its metal and obstructions over the rest, from `layout/farvis_lef.py` |
| `farvis.v` | Verilog stub of the pins, the analog pins as inout wires, from `views/write_stub.py` |
| `farvis.spice` | the flat extracted netlist of the whole macro, from signoff |
| `farvis.osdi` | the compiled Verilog-A model |
| `farvis_tt.model`, `farvis_slow_cold.model`, `farvis_fast_hot.model` | the model's fitted card of each corner, from `views/model_cards.py` |

`views/example.sp` instantiates the compiled model with one card, and the datasheet (section Verilog-A model) shows it.

## Use

`signoff` is a required tool: it is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make` | regenerates the netlists and the trim constants, draws the five cells and compiles the model, then trims and characterises the macro at tt and prints each bench's figures, the model's too |
| `make test` | regenerates the netlists and constants, draws the five cells and the top cell, writes the LEF, runs the rule checks, compiles the model, runs the tests, then `signoff run` on each cell's configuration, on signoff/farvis.toml and on signoff/farvis_macro.toml |
| `make layout` | draws the five cells and the top cell farvis into build/layout/CELL.gds (`layout/CELL.py --png FILE` also writes the picture) |
| `make lef` | writes the top cell's abstract build/views/farvis.lef from its layout |
| `make views` | the integrator's views into build/views (section Views) |
| `make integration` | VTEMP's source resistance and a switched-capacitor kickback, code steps on both codes and supply dips, at the three corners on the drawn cells as extracted; `make dips` runs the dips alone |
| `make rules` | the project's own checks of LU.b, the wide-line spacings and the nofill cover of the devices on each built GDS |
| `make core-sweep CORNER=tt` | temperature sweep of the core with inversion coefficients, dVGS2/dT and the slope of every VREF tap |
| `make crossings` | every bench, the model bench too, once at six corner crossings (ss with bcs passives, ff with wcs passives at 1.32 V and 125 C and at 1.08 V and -40 C, ff at 1.08 V, sf and fs at 1.2 V), on the drawn cells as extracted (`analysis/crossings.py --schematic` takes the schematics) |
| `make mismatch` | the trim bench on 200 mismatch samples at tt with seed 11, and its summary; outside CI |
| `make breakdown` | the trim bench on 30 samples at tt with mismatch in one device group at a time |
| `make curvature-probe` | the core's taps between ideal mirrors for the curvature means, at five corners and crossings |
| `make resistor-spread` | the trim bench on the kit's statistical resistor sheets, which move rhigh and rppd apart, at tt, ss cold and ff hot |
| `make d5-sweep` | moves d5 against a by 5 mV either way at fast_hot and trims each case |
| `make model` | compiles `model/farvis.va` with OpenVAF into build/model/farvis.osdi |
| `make model-sweep` | fits the model at the three corners through the model bench and runs every code of it, both codes equal, from -40 to 125 C, into build/model_sweep/model_sweep.csv |
| `make plots` | runs the corner benches that the datasheet plots and writes its PNGs into doc/plots, with the codes of the last `make mismatch` |
| `make noise` | `.noise` estimate of VREF and VTEMP at the three corners, outside signoff |
| `make op-checks` | start-up leakage, buffer headroom, the stability of the M5 cascode regulation, the VDS - VDSAT of every mirror and cascode device and the gate current into pbias, at the three corners (30 samples at slow_cold) and at the low-supply hot ends, on the drawn cells as extracted (`--schematic` takes the schematics) |

The tools are ngspice-45 with the PDK's OSDI models, OpenVAF for the model (the machine serves OpenVAF-reloaded, a fork of OpenVAF, as `openvaf`), Python 3 with numpy, pytest and the klayout module, matplotlib for `make plots` only, yosys for the stub's test, and magic and netgen, which signoff uses for DRC, extraction and LVS. A system Python that is externally managed (PEP 668) refuses pip, so the Python packages go into a virtual environment under build/:

```
python3 -m venv build/venv && build/venv/bin/python3 -m pip install numpy==2.4.6 pytest==9.2.0 klayout==0.30.12 matplotlib
PATH="$PWD/build/venv/bin:$PATH" make test
```

`.ci/run` does the same with the pinned versions, checks that the other tools are there and runs `make test`. `make clean` removes the environment with the rest of build/.

## Trim

The tester measures VREF and VTEMP at 27 C and 125 C with both codes at 16 and writes one CSV row per reading (`part,temp_c,ref_code,tmp_code,vref_v,vtemp_v`).

```
python3 -m trim codes measurements.csv --out codes.json
python3 -m trim verify measurements_with_verification.csv
```

The VREF code aims the chord at a target slope: the typical corner's box-optimal chord slope, corrected for the recorded temperatures and moved with the part's shape index by half the slope that the corners show. The VTEMP code aims its chord at the chord of the part's own curve. A part is rejected on a clamped code, on any input check, or when a verification chord lies more than one code step from its target. Temperature is read as T = h^-1((VTEMP - V0)/S) with the scale S and the part's own curve h, which follows its shape index, the unrounded VREF code of the mid-code pair at the nominal target. The commands print `shape_index` and `v0` for the tester. `trim/datasheet.json` holds S, the targets, the nominal curve and its shape tables, and `analysis/make_datasheet.py` generates it from sweeps of the schematic macro at tt and eight corner pairs of process and passives.

## Layout

| path | contents |
|---|---|
| `spice/` | one subcircuit per block, the top level `farvis.spice`, and the generators of the core and selector netlists |
| `model/` | the Verilog-A model `farvis.va` and the fit of its parameters from block runs |
| `benches/` | the benches that signoff runs: the plain decks, the trim and model benches and their deck writer `farvis_sim.py`; `benches/block/` holds the block testbenches |
| `analysis/` | what signoff does not run: the datasheet constants generator, the plot script, the design-check sweeps (crossings, mismatch, op checks, noise and the others of the make targets) |
| `trim/` | production trim procedure |
| `layout/` | one drawing script for each cell, the primitives that they share and the project's own rule checks |
| `tests/` | procedure, model-fit, rule-check and bench-table tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, a configuration for each of the five cells and one for the macro, and the pending list |
| `doc/` | the datasheet, the design review table, the design notes and the datasheet's plots |
