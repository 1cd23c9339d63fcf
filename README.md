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

@RESULTS@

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
