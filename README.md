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

All figures below come from the schematic (transistor netlists with estimated wire loads and
junction areas); nothing is drawn or extracted yet and the model is not built yet. They were
made by `signoff run signoff/nsadc.toml` in a clean clone of commit b49bd34, the check run
before landing (run A), and by `signoff sim` of single benches (run B, after the block
benches started their top plates at vref).

| row | limit | tt_1p20V_27C | ss_1p08V_m20C | ff_1p32V_85C | run |
|---|---|---|---|---|---|
| conversion_dc, error of the 8-code mean at -0.6 FS | 0.5 LSB | 0.050 | 0.050 | 0.075 | A |
| conversion_levels at -0.95, -0.3, 0.3, 0.95 FS | 0.5 LSB | 0.100, 0.025, 0.025, 0.100 | | | A |
| comparator_noise, estimate from .noise | 250 uV rms | 158 | 118 | 218 | A |
| comparator_decision, 0.48 mV input | 10 ns | 4.78 | 7.11 | 3.57 | A (tt, ff), B (ss) |
| ntf_zero | 0.705 to 0.795 | 0.7524 | 0.7523 | 0.7527 | A |
| ntf_zero_mismatch, 30 samples | 0.705 to 0.795 | 0.7522 to 0.7525 | | | A |
| logic_bench, logic_reset | 0 | 0, 0 | | | A |
| power, analog part only (logic not routed) | 150 uW | 53.6 to 61.7 | 60.6 | 64.2 | A |
| cdac_offset (project row) | 0 to 0.25 LSB | 0.1249 | 0.1236 | 0.1256 | A |
| cdac_gain (project row) | 0.99 to 1.01 | 1.0000 | 1.0001 | 1.0000 | A |
| device_stress at vin 0.2 and 1.0 V (project row) | 1.65 V | | | 1.507, 1.509 | A |
| sampling_switch_stress (project row) | 1.65 V | 1.289 | 1.279 | 1.278 | A |
| c3_drift over one conversion (project row) | 0.1 LSB | 0.0001 | 0.00003 | 0.0017 | A |

C3's common mode, printed by conv_dc after each conversion, stays between 0.605 V and
0.611 V at all three corners (run A), so both comparator pairs work at the top plates'
level. One whole-converter conversion takes about 84 s of CPU at tt and at ss with eight
such runs sharing the machine (run A); the seven long runs took about 17 minutes each, and
`make test` took 18 minutes on 8 cores. A second clean-clone check at commit c987f44 gave the same conversion errors, 73 to 75 s of CPU a conversion, and `make test` in 16 minutes.

![Two conversions at tt, -0.6 of full scale](doc/conv_dc_tt.png)

The plot (doc/conv_dc_tt.png, made by doc/plot_conv.py from the conv_dc run at
tt_1p20V_27C of run A) shows conversions 5 and 6: the sampling gate rising in two steps, the
top-plate reset opening before the input switches, the top plates settling from the MSB
trial to 0.61 V, the comparator's kickback on C3 returning after each decision, and code 205
with its valid strobe.

## Blocks

| leaf | ports | contents |
|---|---|---|
| bootstrap | vin samp1 samp2 vg vdd vss | constant-Vgs gate generator of one side's sampling switches; samp1 takes the gate to about vdd, samp2 boosts it to about vin + 0.92 vdd |
| booster | phi vg vref vdd vss | gate booster for switches on mid-rail nodes, about vref + 0.93 vdd when on, vss when idle |
| cdac | top vin vg vgtop d9..d0 dd do samp vref vdd vss | one side's array of 1024 units with its bit drivers, sampling switches, top-plate reset switch, dummy and quarter-unit offset capacitor |
| comparator | inp inn intp intn clkc outp outn vdd vss | integrating preamplifier with the main pair and a 4x integrator pair on separate tails, StrongARM latch, SR latch |
| integrator | topp topn intp intn vg0 vg1 vgc rst vref vdd vss | C2 (two units a side) and C3 (six units a side), the ns0, ns1 and C2-clear switches, and the reset-only preset divider |

core.sp holds the comparator and the integrator (the part to be drawn), and nsadc.sp holds
the whole converter: both sampling sides, four boosters, the core, the kit's stdcell buffers
between the logic and the blocks, decoupling on vdd and vref, and the logic as a d_cosim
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

```
make         # builds the logic for co-simulation and runs the whole converter at typical
make test    # pytest, then signoff run on each configuration in signoff/
make tables  # gm/ID, switch and inverter tables into build/tables
make logic   # the logic's self-checking Icarus testbench
```

The tools are those of the machine image: ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog 13, Python 3 with numpy, scipy, matplotlib and pytest
(requirements.txt), and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. Until every row is met it ends SIGNOFF OPEN, and what is
still open is listed in signoff/pending. No package had to be replaced.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, core.sp and nsadc.sp above the leaves |
| bench/ | ngspice decks and their post scripts |
| rtl/, tb/ | sar_logic.sv, its co-simulation wrapper and its self-checking testbench |
| tables/ | gm/ID and delay sweeps (make tables) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases of the measurement scripts |
| doc/ | design review and design failures |
