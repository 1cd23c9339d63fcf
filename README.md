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
