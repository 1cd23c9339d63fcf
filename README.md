# goalnoiseshaper

goalnoiseshaper is a first-order noise-shaping SAR ADC hard macro for IHP SG13G2. A fully
differential 10-bit SAR converts at 2 MS/s from a 32 MHz clock, 16 cycles a conversion. A
passive residue integrator (C2 = C/3 and C3 = C, one switch each way) shapes the quantization
and comparator noise with a zero at 0.75, and a two-input comparator adds the integrator
voltage through a second input pair four times the main pair. The target is 68 dB SNDR in a
125 kHz band (OSR 8) for biopotential and ECG sensor front ends.

## Block diagram

```
 vinp --[bootstrap]--vgp--> cdac_p --topp--+------------------------+
                            (bits, drivers) |  core                  |
 vinn --[bootstrap]--vgn--> cdac_n --topn--+  integrator C2, C3     |--> comparator --> sar_logic --> code[9:0], valid
                                 ^          |  comparator main pair  |        ^               |
 vref --+--> DAC drivers, top-plate reset,  |  and 4x integrator pair|        |               |
        +--> C2/C3 preset, boosters        +------------------------+        clk, rst_n      +--> phases, bits
 booster x4 (top-plate reset, ns0, ns1, C2 clear) <-- phases from sar_logic through kit buffers
```

## Results

Every analog leaf is drawn: the DAC array (cdac), the bootstrap, the booster, the
decoupling cell (decap), and the comparator with the integrator as one cell (core). Each
has its own configuration in signoff/ with DRC, LVS, Magic's extraction and one row on the
leaf alone, and every bench of signoff/nsadc.toml simulates the extracted netlists (the DAC's
with its parallel MIM units merged, layout/merge_units.py). The conversion benches drive vref
through the worst source that the datasheet allows. The Python model takes its parameters
from block simulations of the extracted leaves at each corner, and the SAR logic is routed by
the kit's OpenROAD flow. The datasheet gives every row of the specification with its
figure, margin, corner and source. Each figure names its run:

- run A: `signoff run signoff/nsadc.toml` in a clean clone of commit b49bd34, on the
  schematic with estimated wire loads and junction areas (run B: `signoff sim` of single
  benches on the same schematic, after the block benches started their top plates at vref);
- run C: `.ci/run` in a clean clone of commit d964a7f with an empty HOME, the core extracted
  by Magic from build/layout/core.gds (wiring capacitance, no wire resistance);
- run I: `.ci/run` in a clean clone of commit 692af20, the first run with the model, the
  routed logic and its power;
- run K: `signoff sim signoff/nsadc.toml conv_dc --corner tt_1p20V_27C --samples 0` on
  commit b7a8a1e, the first run of the conv_dc command bench;
- run P: `.ci/run` in a clean clone of commit 3dcd78d with an empty HOME, with the conv_dc
  command bench, the measurements of codes, the comparator's new rows and the c3_agreement
  row. `make test` took 2358 s; signoff/core.toml ended SIGNOFF PASS and
  signoff/nsadc.toml SIGNOFF OPEN, its one failing row (c3_agreement at ff) in the pending
  list, and all four faults caught;
- run T: `make tone` on commit 3a16e01, the tone record, outside CI;
- run U: `.ci/run` in a clean clone of commit 4414a1b, the first with every leaf drawn,
  stopped during the faults of signoff/nsadc.toml once its rows had run, because power
  missed and was not yet in the pending list;
- run W: `.ci/run` in a clean clone of commit 2c42f8f with an empty HOME, the same design
  with power and the new c3_agreement figures in the pending list.

Drawn leaves (run W, each leaf's own configuration; DRC clean and LVS matched in every
one, extraction and LVS about 1 s a leaf, DRC 5 to 7 s):

| leaf | size | area | devices | wiring | row on the leaf alone | worst of three corners | limit |
|---|---|---|---|---|---|---|---|
| cdac | 119.9 x 168.2 um | 20,167 um2 | 1162 | 2672 fF | cdac_step, D = 511 to 512 on its own top plate | 0.9859 LSB (ff) | 0.952 to 1.048 LSB |
| bootstrap | 24.2 x 47.05 um | 1,139 um2 | 22 | 84.4 fF | sampling_switch_ron, vin 0.2 to 1.0 V | 660 ohm (ss, 1.0 V) | 2000 ohm |
| booster | 24.2 x 44.3 um | 1,072 um2 | 20 | 63.9 fF | booster_level, boosted gate of the top-plate switches | 1.709 V (ss) | at least 1.52 V |
| decap | 68.9 x 67.4 um | 4,641 um2 | 2 | 17.7 fF | decap_capacitance at 32 MHz | 5.552 pF (ff) | at least 5.4 pF |
| core | 224.4 x 325.7 um | 73,097 um2 | 82 | 1025 fF | core_decision | 8.52 ns (ss) | 10 ns |

Extracted wiring on the nets that matter: the DAC's top plate 389 fF (82 fF of it to vss),
bot9 1275 fF (521 fF to vss, 321 fF to bot8), bot8 668 fF, and 1.44 pF from the sampled
bottom plates to other nets a side; the bootstrap's bp 12.4 fF, bn 14.9 fF, vg 13.9 fF and
z 9.6 fF; the booster's bp 11.6 fF, bn 13.0 fF and vg 9.6 fF.

Rows of signoff/nsadc.toml, leaves from their schematics (run P, core extracted, vref
through an ideal 10 ohm) against every leaf drawn (run W, vref through the worst source).
The design also changed between the two: the bootstrap's z capacitor, the DAC's offset pair
and pull-ups with their body at vref, and the damped decoupling cells.

| row | limit | corner | schematic leaves (P) | drawn leaves (W) |
|---|---|---|---|---|
| conversion_dc | 0.5 LSB | tt / ss / ff | 0.050 / 0.050 / 0.050 | 0.175 / 0.050 / 0.175 |
| conversion_levels at -0.95, -0.3, 0.3, 0.95 FS | 0.5 LSB | tt | 0.100, 0.025, 0.025, 0.025 | 0.225, 0.150, 0.025, 0.100 |
| power at -0.95, -0.3, 0.3, 0.95 FS (pending) | 150 uW | tt | 145.3, 145.5, 143.3, 138.4 | 157.0, 157.1, 153.3, 147.2 |
| model_agreement | 0.5 LSB | tt / ss / ff | 0.000 / 0.000 / 0.125 | 0.125 / 0.125 / 0.125 |
| sampling_switch_stress | 1.65 V | tt / ss / ff | 1.289 / 1.278 / 1.277 | 1.294 / 1.267 / 1.293 |
| c3_agreement (pending) | 0.08 LSB | tt / ss / ff | 0.0327 / 0.0393 / 0.0902 | 0.382 / 0.394 / 0.497 |
| sndr_osr8, lowest of 16 draws | 68 dB | tt / ss / ff | 73.96 / 74.33 / 73.55 | 73.61 / 73.44 / 73.61 |
| loop_stability | 0.5 | tt / ss / ff | 0.0165 / 0.0172 / 0.0162 | 0.0095 / 0.0154 / 0.0089 |
| ntf_zero | 0.705 to 0.795 | tt / ss / ff | 0.7517 / 0.7516 / 0.7519 | 0.7517 / 0.7530 / 0.7519 |
| cdac_offset | 0 to 0.25 LSB | tt / ss / ff | 0.1255 / 0.1243 / 0.1263 | 0.1235 / 0.1169 / 0.1239 |
| cdac_gain | 0.99 to 1.01 | tt / ss / ff | 1.0000 / 1.0001 / 1.0000 | 1.0000 / 1.0004 / 1.0000 |
| cdac_mid_step, 30 samples | 0.548 to 1.452 LSB | tt | mean 1.011, 0.768 to 1.286 | mean 0.972, 0.754 to 1.131 |
| device_stress, vdd 1.08 and 1.32 V, vin 0.2 and 1.0 V | 1.65 V | worst | 1.575 (ss; locked corners only, 1.762 at ss, 1.32 V) | 1.568 (ss, 1.32 V) |
| top_plate_droop, the same conditions | 0.1 LSB | worst | 0.075 (ff; locked corners only) | 0.086 (ff, 1.08 V) |
| c3_drift | 0.1 LSB | worst | 0.00087 | 0.00064 |
| comparator_decision | 10 ns | tt / ss / ff | 5.59 / 8.59 / 4.21 | 5.59 / 8.68 / 4.21 |

The model's block simulations on the drawn leaves read b = 0.743 to 0.745 (0.738 to 0.740
before), an input gain of 0.972 to 0.976 and C1 of 6.62 to 6.74 pF. With every leaf drawn a
conversion takes 160 to 174 s of CPU (111 to 132 s before), the whole-converter transients
1931 to 2083 s. conversion_dc now reads 204.625 at tt and ff against the ideal 204.8, where
the model reads 204.75. c3_agreement and power miss and stand in signoff/pending: the
model's integrator state runs about 100 uV ahead of the held C3 from the second conversion
on, and the analog power rose by 9 to 12 uW; the causes are not yet read.

The tables below are from the runs before the leaves were drawn.


Rows of the specification on transistors, schematic against extracted core:

| row | limit | corner | schematic (A) | extracted (C, P) | difference |
|---|---|---|---|---|---|
| conversion_dc, error of the 8-code mean at -0.6 FS | 0.5 LSB | tt / ss / ff | 0.050 / 0.050 / 0.075 | 0.050 / 0.050 / 0.050 | 0 / 0 / -0.025 |
| conversion_levels at -0.95, -0.3, 0.3, 0.95 FS | 0.5 LSB | tt | 0.100, 0.025, 0.025, 0.100 | 0.100, 0.025, 0.025, 0.025 | 0, 0, 0, -0.075 |
| comparator_noise, estimate from .noise on the preamplifier | 250 uV rms | tt / ss / ff | 158 / 118 / 218 | 149.0 / 111.5 / 202.6 | -9 / -6.5 / -15.4 |
| comparator_decision, 0.5 mV input | 10 ns | tt / ss / ff | 4.78 / 7.11 (B) / 3.57 | 5.59 / 8.59 / 4.21 | +0.81 / +1.48 / +0.64 |
| ntf_zero | 0.705 to 0.795 | tt / ss / ff | 0.7524 / 0.7523 / 0.7527 | 0.7517 / 0.7516 / 0.7519 | -0.0007 / -0.0007 / -0.0008 |
| ntf_zero_mismatch, 30 samples | 0.705 to 0.795 | tt | 0.7522 to 0.7525 | 0.7514 to 0.7518 | -0.0008 |
| logic_bench, logic_reset | 0 | RTL | 0, 0 | 0, 0 | |
| power, analog part only | 150 uW | tt / ss / ff | 53.6 to 61.7 / 60.6 / 64.2 | 61.5 to 69.7 / 68.3 / 73.1 | about +8 |

Runs C and P gave the same extracted figures in every row above.

Rows that rest on the model, the conversion bench and the routed logic (run P):

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| sndr_osr8, lowest of 16 mismatch draws, -1 dBFS | 68 dB | 73.96 | 74.33 | 73.55 |
| sndr_osr8_stretch (printed only) | 72 dB | 73.96 | 74.33 | 73.55 |
| sndr_osr16_stretch (printed only) | 77 dB | 80.97 | 81.54 | 80.46 |
| loop_stability, pole from measured b, p and g | -0.5 to 0.5 | 0.0165 | 0.0172 | 0.0162 |
| model_agreement, 8-code means at -0.6 FS, both from conv_dc | 0.5 LSB | 0.000 | 0.000 | 0.125 |
| power at -0.95, -0.3, 0.3, 0.95 FS (analog plus logic) | 150 uW | 145.3, 145.5, 143.3, 138.4 uW | | |
| logic_setup_slack (slow), logic_hold_slack (fast), logic_route | 0 | 2.19 ns, 0.164 ns, 0 violations | | |

The model bench measures g = 4.005 to 4.008, b = 0.738 to 0.740 and p = 0.7516 to 0.7519,
so the pole stays near 0.017. The model's comparator noise is now the total of the
preamplifier and the latch (169.4, 129.1 and 231.5 uV at tt, ss and ff), which moves
sndr_osr8 by -0.11 dB at ff against run I. The noise-transfer zero and pole fitted to the
model's own codes and input (a noiseless record of 65,536 conversions) are 0.7610 and 0.0228
at tt, 0.7554 and 0.0186 at ss and 0.7550 and 0.0232 at ff, against p = 0.7516, 0.7516 and
0.7519 and the pole from b, p and g above. The lowest draw at OSR 8 is seed 3 at every
corner: its mid-scale step is 1.37 LSB, and its third harmonic dominates the band. The
model's DAC draws give a mid-scale step sigma of 0.1136 LSB over 1000 draws; the
transistors' 30 samples give 0.1436 LSB, and the capacitor draws of those 30 samples alone
give exactly that (design review, V8). At -0.6 FS from reset the transistors' 8-code mean
is 204.75 at every corner, and the model's is 204.75 at tt and ss and 204.875 at ff. The
power splits into 61.5 to 69.7 uW of analog power from the transient and 75.6 to 76.8 uW of
logic power from OpenSTA on the routed netlist (201 cells, 2,901 um2).

The extracted comparator decides 0.6 to 1.5 ns later because its preamplifier outputs carry
42.5 fF of wiring each, against the 5 fF estimated on the schematic; the larger load also
integrates the preamplifier's noise on more capacitance, so the input-referred estimate falls
by 5.5 to 7 %. The extracted C2 and C3 wiring (71.7 fF and 179.4 fF a side) moves the zero by
-0.0007, well inside its range. At tt and -0.6 FS the extracted core gives 204 205 205 205
204 205 205 205 204 205 205 205 (runs C and P) and the schematic 204 205 205 205 205 204 205
205 205 205 204 205 (run E below): the same 8-code mean, 204.75, with the odd codes a
position apart.

The project's own rows (run P, extracted core; cdac_dc and stress drive the core):

| row | limit | tt_1p20V_27C | ss_1p08V_m20C | ff_1p32V_85C |
|---|---|---|---|---|
| cdac_offset | 0 to 0.25 LSB | 0.1255 | 0.1243 | 0.1263 |
| cdac_gain | 0.99 to 1.01 | 1.0000 | 1.0001 | 1.0000 |
| device_stress at vin 0.2 and 1.0 V | 1.65 V | 1.551, 1.552 | 1.575, 1.573 | 1.509, 1.511 |
| top_plate_droop at vin 0.2 and 1.0 V | 0.1 LSB | 0.058, 0.054 | 0.038, 0.035 | 0.075, 0.068 |
| sampling_switch_stress | 1.65 V | 1.289 | 1.278 | 1.277 |
| c3_drift over one conversion | 0.1 LSB | 0.00015 | 0.00015 | 0.00087 |
| c3_agreement, C3 held against the model's state (pending at ff) | 0.08 LSB | 0.0327 | 0.0393 | 0.0902 |
| comparator_systematic_offset, no mismatch | 0.25 mV | +0.059 | +0.039 | +0.078 |
| comparator_noise_total, preamplifier and latch | 250 uV rms | 169.0 | 128.9 | 230.8 |
| core_decision, the core alone on 6.75 pF top plates (signoff/core.toml) | 10 ns | 5.54 | 8.52 | 4.19 |

device_stress holds at the three corners of the locked limits only. Slow and typical devices
at 1.32 V exceed 1.65 V (design review, V5), which stands in signoff/pending. c3_agreement
misses its 0.08 LSB at ff: the held C3 falls 33.5 uV behind the model's state there, a bias
that builds up with the integrator's time constant while the residues at ns0 agree within
17 uV. The bias is charge that reaches C2 between ns0 and ns1 and depends on the code, most
likely from ns0 as it opens (the conversion deck does not save C2). A term read by a copy of
the loop block deck at static codes (run Q's corner files) has three times the slope that
run Q's conversions show, so the model does not take it, and the row stays pending after three
attempts (the design failures note, "C3 held behind the model at ff"). At the decisions C3
carries a further reversible shift of about -20 uV from the top plates' settling, which
conv_dc prints as c3_error_lsb (0.086, 0.084 and 0.153 LSB). The latch's share of
comparator_noise_total comes from .noise over its steady-state band and may be low by about
1.5 times (design review, V7), which also stands in signoff/pending.

Mismatch, 30 fixed-seed samples at tt (run P, extracted core, each bound's source in
signoff/nsadc.toml):

| row | bound | mean | sigma | worst samples |
|---|---|---|---|---|
| comparator_offset, input-referred, untrimmed | +-20.1 mV (5 x 4.02 mV from the kit's MOS mismatch) | +0.38 mV | 3.88 mV | -8.09 mV, +8.42 mV |
| comparator_weight g, from comp_noise | 1.334 to 6.666 | 3.994 | 0.011 | 3.976, 4.021 |
| cdac_mid_step, D = 511 to 512 | 0.548 to 1.452 LSB | 1.011 LSB | 0.144 LSB | 0.768, 1.286 LSB |
| ntf_zero_mismatch | 0.705 to 0.795 | 0.7516 | 0.0001 | 0.7514, 0.7518 |

C3's common mode, printed by conv_dc after each conversion, stays between 0.606 V and
0.610 V at all three corners (run C).

The tone record (run T, the datasheet's Tone record) converts a coherent -1 dBFS tone of
256 conversions through the whole converter at tt, noiseless, in 8 segments from reset,
beside the model on the same sampled input:

| figure | transistors | model |
|---|---|---|
| SNDR at OSR 8 | 78.4 dB | 76.4 dB |
| SNDR at OSR 16 | 83.0 dB | 80.2 dB |
| SFDR | 70.3 dB | 71.9 dB |
| HD2, HD3 | -88.3, -90.4 dBc | -90.6, -89.6 dBc |

The codes agree in 134 of 256 conversions and never differ by more than 1. The 2.0 dB at
OSR 8 lie inside the spread of the model's own 256-point records (72.5 to 76.9 dB for a
random 0.05 LSB shift of each segment's input), and both harmonics stand at the record's
floor.

![Tone record, transistors and model](doc/tone_spectrum.png)

Planted faults (run P), each a patch under tests/faults/ applied to a copy: preset_polarity
switches the preset divider on during conversion in spice/integrator.sp and layout/core.py
together, so LVS still matches; ntf_zero caught it at every corner. c2_unit_in_c3 wires one
C2 unit into C3 in the layout script alone; LVS of signoff/core.toml caught it.
integrator_inputs_swapped and weighted_pair_1x change the core's schematic and layout script
together; the model bench reads g = -4.0 (pole 1.49) and g = 1.0 (pole 0.56) through the
core's ports, so loop_stability fails. ns0_overlap decodes ns0 so that it also fires in cycle
0, over the sampling phases, and the logic bench fails. Each fault failed its row in run P.

Outside CI, and recorded here:

- Crossings (fast transistors at low supply, and passives against transistors): the corner
  crossings note, by `make crossings`; every block meets every row at the three crossings,
  on the schematic and on the extracted core.
- Power-up: conv_dc at ss_1p08V_m20C with vdd and vref ramping from 0 V over 1 us, rst_n
  rising 1 us after the supplies are up, every node starting at 0 V; `make powerup` on commit
  d964a7f with the core extracted (run F), and the same `signoff sim` with `--schematic`
  (run G). Extracted: codes 204 205 205 205 204 205 205 205 204 205 205 205, error 0.05 LSB,
  mean 204.75, 101.6 s of CPU a conversion. Schematic: 204 205 205 205 205 204 205 205 205
  205 204 205, error 0.05 LSB, 82.2 s a conversion. In run F's waveforms the preset divider
  takes C2 and C3 from 0.49 V at the end of the ramp to 0.607 V within 0.5 us, while rst_n is
  still low; the top plates float at 0.17 V until the first sampling, which takes them to
  0.8 V, and the first conversion's C3 common mode is 0.608 V, as from a reset-only start.
  conv_dc has since become a command bench; `make powerup` passes tramp to it, which was not
  run again.
- Simulation time (the design failures note, "xtrtol restored, runs stopped"): ngspice runs
  the whole converter at trtol 1 because of the d_cosim logic. On the schematic, with seven
  runs sharing 8 cores, one conversion took 70.3 s of CPU at tt and 69.7 s at ss; with
  `.option xtrtol=7` and KLU 41.3 s and 41.8 s, but three of seven runs stopped with
  "timestep too small" and the mean at -0.95 FS moved, so the deck keeps trtol 1.
- CI time (run P, 8 cores): `make test` took 2358 s (39.3 minutes), of which the rows of
  signoff/nsadc.toml took 2109 s and its four faults 149 s. The seven whole-converter runs
  (conv_dc at three corners, conv_levels at four levels) ran in one wave: conv_dc 1372 to
  1499 s a run at 106.7 to 118.0 s of CPU a conversion (with its block simulations), and
  conv_levels 1210 to 1255 s at 100.6 to 104.3 s a conversion. The other benches take at
  most 90 s a run: the model bench 84 to 90 s a corner (block simulations 82 to 88 s of CPU,
  the model itself under 1 s), stress 63 to 81 s, cdac_dc 55 to 77 s, comp_delay 65 to 77 s,
  ntf_zero 38 to 75 s, comp_offset 62 to 70 s and comp_noise 21 to 29 s. This is above the
  30-minute aim.

![Two conversions at tt, -0.6 of full scale](doc/conv_dc_tt.png)

The plot (doc/conv_dc_tt.png, made by `python3 doc/plot_conv.py RUN doc/conv_dc_tt.png 5`
from run D below) shows the two conversions after the sixth ns1 pulse with the core
extracted: the sampling gate rising in two steps, the top-plate reset opening before the
input switches, the top plates settling from the MSB trial to 0.61 V, the comparator's
kickback on C3 returning after each decision, and code 205 with its valid strobe.

Waveforms, schematic against extracted core. Runs D and E are `signoff sim
signoff/nsadc.toml conv_dc --corner tt_1p20V_27C --samples 0` on commit d964a7f, D with the
core extracted and E with `--schematic`, started together (two runs on 8 cores). Both gave
the codes and the 0.05 LSB error above; one conversion took 91.8 s of CPU with the core
extracted (71,462 accepted and 26,474 rejected points) and 76.1 s on the schematic (77,040
and 28,244). Read from conv.txt over the conversion after the sixth ns1 pulse:

- The top plates' difference at the ten decisions differs by 0.4 to 0.5 % in the first five
  (459.3 mV against 461.3 mV at the MSB trial) and by at most 0.04 mV in the last five
  (0.12 mV against 0.11 mV at the last), and their common mode while converting is 0.6067 V
  against 0.6061 V.
- C3's difference follows the top plates on the extracted core and not on the schematic:
  it moves by 83 uV as the MSB trial opens 460 mV between them (1.8e-4 of the top plates'
  difference; the extracted netlist holds 1.11 fF from topp to intp and 1.08 fF from topn to
  intn, against C3's 7 pF a side), and by 20 uV as the top plates' common mode falls 0.19 V
  from the sampling level, and returns as they settle. Referred by g = 4, the first is
  0.33 mV on a 460 mV decision, a gain change of the main input of 0.07 %. It is also
  why conv_dc's c3_drift_max_uv reads 10 uV on the extracted core against 0.14 uV on the
  schematic: that window ends while the top plates rise to the sampling level. The
  project's c3_drift row, from the integrator bench, stays at 0.00015 LSB.
- The kickback on C3 during the MSB decision peaks at 2.3 mV differential against 1.9 mV,
  and returns before the next trial in both.
- The buffered comparator output rises 4.6 to 5.4 ns after the comparator clock, against
  3.7 to 4.5 ns on the schematic.

## The drawn core

![The core as drawn](doc/core_layout.png)

layout/core.py is one KLayout script that places the kit's PCells (sg13_lv_nmos,
sg13_lv_pmos, cap_cmim, rppd) and draws every wire; `make layout` writes
build/layout/core.gds, and doc/plot_layout.py made the picture above from it. The core is
224.4 um by 325.7 um (73,097 um2). The integrator fills the lower 250 um: C2 and C3 of both
sides (two and six units a side) share one common-centroid array inside a ring of dummy
units, with the ns0, ns1 and C2-clear switches and the preset divider beside it. The
comparator sits above a 12 um wiring channel: its main pair and its 4x integrator pair are
each interdigitated in ABBA order on one diffusion with a dummy device at each end, and its
drain, gate and latch buses are mirrored about the centre line. Top-plate and C3 wires run mirrored on Metal3 and Metal4, and vdd and vss on
Metal4 straps. Every port and every inner net that a bench reads is labelled on metal.

signoff/core.toml runs DRC, LVS and Magic's extraction on it in CI (run C: DRC clean, LVS
match with 82 devices and 14 ports, SIGNOFF PASS), and nsadc.toml simulates the extracted
netlist (241 devices with the pairs one device a finger, and 333 wiring capacitors,
1024.7 fF in all). Extracted wiring capacitance a net, from that netlist:

| net | wiring |
|---|---|
| top plates topp, topn (comparator main inputs) | 24.3 fF, 24.3 fF |
| C2 top nodes | 71.7 fF, 71.6 fF |
| C3 nodes intp, intn (comparator integrator inputs) | 179.4 fF, 179.5 fF |
| preamplifier drains dp, dn | 42.6 fF, 42.5 fF |
| latch nodes xp, xn | 23.8 fF, 23.8 fF |
| comparator clock clkc | 46.5 fF |

## Blocks

| leaf | ports | contents |
|---|---|---|
| bootstrap | vin samp1 samp2 vg vdd vss | constant-Vgs gate generator of one side's sampling switches; samp1 takes the gate to about vdd, samp2 boosts it to about vin + 0.92 vdd |
| booster | phi vg vref vdd vss | gate booster for switches on mid-rail nodes, about vref + 0.93 vdd when on, vss when idle |
| cdac | top vin vg vgtop d9..d0 dd do dw samp vref vdd vss | one side's array of 1024 units with its bit drivers, sampling switches, top-plate reset switch, dummy and offset pair (two capacitors a quarter unit apart) |
| comparator | inp inn intp intn clkc outp outn vdd vss | integrating preamplifier with the main pair and a 4x integrator pair on separate tails, StrongARM latch, SR latch |
| integrator | topp topn intp intn vg0 vg1 vgc rst vref vdd vss | C2 (two units a side) and C3 (six units a side), the ns0, ns1 and C2-clear switches, and the reset-only preset divider |
| core | topp topn clkc outp outn vg0 vg1 vgc rst intp intn vref vdd vss | the comparator and the integrator, drawn as one cell |
| decap | top bot | one 64 um MIM square (6.15 pF at tt) behind 29 ohm of silicided poly, which damps the bond wire's resonance |

Every leaf but the comparator and the integrator is drawn on its own; those two are drawn as
one cell, core (spice/core.sp includes them and wires them together, the loop's sign
included). nsadc.sp holds the whole converter: both sampling sides, four boosters, the core,
the kit's stdcell buffers between the logic and the blocks, six decoupling cells on vdd and
vref, and the logic as a d_cosim
instance running rtl/sar_logic.sv in Icarus. The conversion sequence is 16 clock cycles:
sampling in cycles 0 to 2 (the top plates open at the falling edge of cycle 2), the trial
code at the falling edge of cycle 3, bits 9 to 0 in cycles 4 to 13, ns0 in cycle 14, the
output register in cycle 15 and ns1 in the first half of the next cycle 0.

## Ports

| pin | direction | value |
|---|---|---|
| vinp, vinn | analog in | 0.6 V common mode, 0.2 V to 1.0 V a side; full scale is +-vref differential |
| vref | analog in | 0.8 V |
| clk | digital in | 32 MHz |
| rst_n | digital in | active low, at least 1 us low at power-up; holds the phases idle and presets C2 and C3 to 0.61 V |
| code[9:0], valid | digital out | offset-binary code, registered in cycle 15, and a one-cycle strobe |
| vdd, vss | supply | 1.08 V to 1.32 V, -20 C to 85 C |

## Use

On a fresh machine two commands do all the set-up: `make` runs the main job and
`make test` passes the tests, and each first installs the Python packages of
requirements.txt.

```
make         # builds the logic for co-simulation and runs the whole converter at typical
make test    # logic and layout, pytest, then signoff run on each configuration in signoff/
make tables  # gm/ID, switch and inverter tables into build/tables
make logic   # the logic's self-checking Icarus testbench
make layout  # draws the five leaves into build/layout/ with KLayout
make flow    # synthesis and the stock OpenROAD flow of the logic into build/flow
make crossings  # the blocks' short benches at the three crossings (bench/crossings.toml, outside CI)
make powerup    # conv_dc at ss_1p08V_m20C from 0 V supplies (outside CI)
make spectrum PARAMS=file  # long model records, outside CI: spectrum, linearity, levels,
                           # recovery and offset, from a parameters.json of the model bench
make tone    # a -1 dBFS tone of 256 conversions through the whole converter at typical,
             # beside the model (outside CI, about 9 hours of CPU on 8 cores)
```

The tools are those of the machine image: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog 13, KLayout 0.30 with the kit's PCells, Yosys, OpenROAD and
OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, scipy,
matplotlib and pytest (versions pinned in requirements.txt), and `signoff`, the sign-off
command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. A
configuration with a failing row that stands in signoff/pending ends SIGNOFF OPEN, and CI
prints that list at its end. In run W the configurations of the five drawn leaves ended
SIGNOFF PASS; signoff/nsadc.toml ran its rows with only the pending ones missing, so the converter is not signed off while
c3_agreement and power miss. The list also holds the review's open fault V7. No package
had to be replaced.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, core.sp and nsadc.sp above the leaves |
| bench/ | ngspice decks and their post scripts |
| rtl/, tb/ | sar_logic.sv, its co-simulation wrapper, its self-checking testbench and the gate-level testbench of the power post |
| model/ | the Python model, its SNDR and noise-transfer measurements, the model, conv_dc and tone benches with their loop block deck, and the long records |
| flow/ | ORFS configuration, SDC, flow script and flow bench of the logic |
| tables/ | gm/ID and delay sweeps (make tables) |
| layout/ | one KLayout script a drawn leaf: core.py, cdac.py, bootstrap.py, booster.py and decap.py |
| signoff/ | the configurations (one a drawn leaf, then nsadc.toml), the locked limits and the pending list |
| tests/ | pytest cases of the model, its measurements and the post scripts, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, the crossings, and the plots with their generators |
