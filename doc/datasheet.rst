goalnoiseshaper datasheet
=========================

goalnoiseshaper is a first-order noise-shaping SAR ADC hard macro for IHP SG13G2.
A fully differential 10-bit SAR converts at 2 MS/s from a 32 MHz clock. After
each conversion the residue on the DAC's top plates is shared onto C2 and then
onto C3, a passive integrator with no amplifier, and the comparator adds C3's
voltage through a second input pair four times wider than the main pair. This
shapes the quantization and comparator noise with a zero at 0.75 without an
OTA. The model, fed by block simulations of the transistors at each corner,
gives at least 73.7 dB SNDR in a 125 kHz band (OSR 8) over its mismatch draws.
A noiseless tone record of the whole converter on transistors at typical gives
78.4 dB where the model gives 76.4 dB on the same input (Tone record below).
No trim is used, and every offset below is untrimmed.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - pin
     - direction
     - value
   * - vinp, vinn
     - analog in
     - 0.6 V common mode, 0.2 V to 1.0 V a side; full scale is +-vref
       differential (1.6 Vpp), so one LSB is 1.5625 mV
   * - vref
     - analog in
     - 0.8 V; DAC high level, top-plate reset level and C2/C3 preset
   * - clk
     - digital in
     - 32 MHz, 16 cycles a conversion
   * - rst_n
     - digital in
     - active low, at least 1 us at power-up; holds the phases idle and
       presets C2 and C3 to 0.61 V with zero difference
   * - code[9:0]
     - digital out
     - offset binary, 512 + vin/LSB, registered at the rising clk edge that
       starts cycle 15
   * - valid
     - digital out
     - high for cycle 15 of every conversion
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V, -20 C to 85 C

The input is sampled at the falling clk edge of cycle 2, and its code appears
12.5 cycles (391 ns) later. The first code after rst_n rises belongs to the
first full conversion, and the loop needs no settling conversions, because its
pole is near zero.

Conversion sequence
-------------------

Every phase edge is a clk edge, and switches that share a node are never on
together.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - cycle
     - action
   * - 0
     - ns1 (C2 shares with C3) in the first half; input and top-plate
       switches close, DAC drivers off
   * - 1 to 2
     - tracking; C2p shorted to C2n
   * - 2, falling
     - top-plate switches open (the sampling instant)
   * - 3
     - input switches open at the rising edge; trial code 512 at the falling
       edge
   * - 4 to 13
     - bits 9 to 0: comparator clock high in the first half, bit set at the
       falling edge
   * - 14
     - ns0 (C2 shares with the top plates) with the final code held
   * - 15
     - code and valid registered (the code register's clock is enabled in
       this cycle only); drivers off at the falling edge

Driving the reference and the input
-----------------------------------

vref feeds the DAC drivers, the top-plate reset and the C2/C3 preset. Two
decoupling cells hold it on chip, 12.3 pF at tt and at least 11.1 pF at every
corner, and supply the charge of each trial: a conversion at 0.95 of full scale
draws 8.1 pC from vref, 4.0 pC of it in the MSB trial, with peaks of 2.45 mA in
the bond wire (run W; 4.7 pC with the DAC's schematic, whose bottom plates had no
wiring to vss). Each cell carries
29 ohm of silicided poly in series with its capacitor, which damps the
resonance of the bond wire with the on-chip capacitance to a Q near 1, so
the reference settles within a few ns after the MSB trial. The reference source
must stay within these bounds:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - quantity
     - allowed
   * - source resistance up to 1 MHz
     - at most 10 ohm
   * - capacitance at the package pin
     - at least 100 nF
   * - bond wire and package inductance
     - at most 2 nH

The conversion benches (conv_dc, conv_levels and the tone record) drive vref
through exactly this worst source, with 0.1 ohm in the bond wire.

Each input samples onto its own DAC array through the bootstrapped switches:
1024 units of 6.3 fF and 1.44 pF of bottom-plate wiring, 7.9 pF a side
(extracted). The array tracks the input for 2.5 clock periods (78 ns at
32 MHz), from the start of cycle 0 to the top-plate switches opening at the
falling edge of cycle 2. Over that time the source, at most 500 ohm a side with
at least 1 pF at the pin, and the sampling switch (at most 660 ohm, the
sampling_switch_ron row of signoff/bootstrap.toml) must settle the array to
within half an LSB of full scale: at the limits the time constant is 9.2 ns,
8.5 of them in the 78 ns. At the start of tracking each bottom plate still
holds the previous code's level (vss or vref), so the source sees a charge step
of up to 7.9 pC a side (1.0 V on 7.9 pF).

Performance
-----------

The table gives every row of the specification with its figure at its worst
corner as run P gave it, before the DAC arrays, bootstraps, boosters and
decoupling were drawn, but for the power row, which gives the shipped design
with every leaf drawn (run W). The source says whether the figure comes from
the model (with parameters from block simulations at that corner), from the
schematic of the DAC arrays, bootstraps and boosters with the drawn core
extracted, or from the logic's own benches. Run P gave the figure of run I in
every row but the model's, which now takes the latch's noise. The figures with
every leaf drawn follow the table. Runs are named at the end of this note. Margin is the
distance to the limit in the limit's unit.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 10 14 28

   * - row
     - figure (worst)
     - limit
     - margin
     - worst corner
     - source
   * - sndr_osr8, -1 dBFS, lowest of 16 mismatch draws
     - 73.55 dB
     - >= 68 dB
     - 5.55 dB
     - ff_1p32V_85C
     - model, run P
   * - conversion_dc, 8-code mean at -0.6 FS
     - 0.050 LSB
     - <= 0.5 LSB
     - 0.45 LSB
     - all three
     - transistors, core extracted, run P
   * - conversion_levels at -0.95, -0.3, 0.3, 0.95 FS
     - 0.100 LSB
     - <= 0.5 LSB
     - 0.40 LSB
     - tt
     - transistors, core extracted, run P
   * - comparator_noise (estimate from .noise)
     - 202.6 uV rms
     - <= 250 uV
     - 47.4 uV
     - ff_1p32V_85C
     - core extracted, run P
   * - comparator_decision, 0.5 mV
     - 8.59 ns
     - <= 10 ns
     - 1.41 ns
     - ss_1p08V_m20C
     - core extracted, run P
   * - ntf_zero
     - 0.7516 to 0.7519
     - 0.705 to 0.795
     - 0.043
     - all three
     - core extracted, run P
   * - ntf_zero_mismatch, 30 samples
     - 0.7514 to 0.7518
     - 0.705 to 0.795
     - 0.043
     - tt
     - core extracted, run P
   * - power at -0.95, -0.3, 0.3, 0.95 FS
     - 157.1 uW
     - <= 150 uW
     - -7.1 uW
     - tt, -0.3 FS
     - run W, misses, pending
   * - model_agreement, model against transistors at -0.6 FS
     - 0.125 LSB
     - <= 0.5 LSB
     - 0.375 LSB
     - ff_1p32V_85C
     - model and transistors, both from the conv_dc run, run P
   * - loop_stability, pole
     - 0.0172
     - -0.5 to 0.5
     - 0.483
     - ss_1p08V_m20C
     - model from measured b, p and g, run P
   * - logic_bench, logic_reset
     - 0 failures, 0 unknown outputs
     - 0
     - 0
     - RTL
     - Icarus, run P
   * - logic_setup_slack, slow Liberty, 5 % derate, routed
     - 2.19 ns
     - >= 0 ns
     - 2.19 ns
     - slow library
     - OpenROAD, run P
   * - logic_hold_slack, fast Liberty, 5 % derate, routed
     - 0.164 ns
     - >= 0 ns
     - 0.164 ns
     - fast library
     - OpenROAD, run P
   * - logic_route, detailed-route violations
     - 0
     - 0
     - 0
     - one route
     - OpenROAD, run P
   * - sndr_osr8_stretch (printed, gates nothing)
     - 73.55 dB
     - >= 72 dB
     - 1.55 dB
     - ff_1p32V_85C
     - model, run P
   * - sndr_osr16_stretch (printed, gates nothing)
     - 80.46 dB
     - >= 77 dB
     - 3.46 dB
     - ff_1p32V_85C
     - model, run P

Drawn leaves against schematic leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run W simulates every leaf from its extraction and drives vref through the
worst source that the datasheet allows. Between runs P and W the design also
changed: the bootstrap's z capacitor, the DAC's offset pair and its pull-ups
with their body at vref, and the damped decoupling cells.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 22 22

   * - row
     - limit
     - corner
     - schematic leaves (P)
     - drawn leaves (W)
   * - conversion_dc
     - 0.5 LSB
     - tt / ss / ff
     - 0.050 / 0.050 / 0.050
     - 0.175 / 0.050 / 0.175
   * - conversion_levels at -0.95, -0.3, 0.3, 0.95 FS
     - 0.5 LSB
     - tt
     - 0.100, 0.025, 0.025, 0.025
     - 0.225, 0.150, 0.025, 0.100
   * - power at the same levels (misses, pending)
     - 150 uW
     - tt
     - 145.3, 145.5, 143.3, 138.4
     - 157.0, 157.1, 153.3, 147.2
   * - model_agreement
     - 0.5 LSB
     - tt / ss / ff
     - 0.000 / 0.000 / 0.125
     - 0.125 / 0.125 / 0.125
   * - sampling_switch_stress
     - 1.65 V
     - tt / ss / ff
     - 1.289 / 1.278 / 1.277
     - 1.294 / 1.267 / 1.293
   * - c3_agreement (misses, pending)
     - 0.08 LSB
     - tt / ss / ff
     - 0.0327 / 0.0393 / 0.0902
     - 0.382 / 0.394 / 0.497
   * - sndr_osr8, lowest of 16 draws
     - 68 dB
     - tt / ss / ff
     - 73.96 / 74.33 / 73.55
     - 73.61 / 73.44 / 73.61
   * - loop_stability
     - -0.5 to 0.5
     - tt / ss / ff
     - 0.0165 / 0.0172 / 0.0162
     - 0.0095 / 0.0154 / 0.0089
   * - ntf_zero
     - 0.705 to 0.795
     - tt / ss / ff
     - 0.7517 / 0.7516 / 0.7519
     - 0.7517 / 0.7530 / 0.7519
   * - cdac_offset
     - 0 to 0.25 LSB
     - tt / ss / ff
     - 0.1255 / 0.1243 / 0.1263
     - 0.1235 / 0.1169 / 0.1239
   * - cdac_mid_step, 30 samples
     - 0.548 to 1.452 LSB
     - tt
     - mean 1.011, 0.768 to 1.286
     - mean 0.972, 0.754 to 1.131
   * - device_stress, vdd 1.08 and 1.32 V
     - 1.65 V
     - worst
     - 1.575 (locked corners only)
     - 1.568 (ss, 1.32 V)
   * - top_plate_droop, vdd 1.08 and 1.32 V
     - 0.1 LSB
     - worst
     - 0.075 (locked corners only)
     - 0.086 (ff, 1.08 V)
   * - comparator_decision
     - 10 ns
     - tt / ss / ff
     - 5.59 / 8.59 / 4.21
     - 5.59 / 8.68 / 4.21

With every leaf drawn the model's block simulations read b = 0.743 to 0.745
(0.738 to 0.740 before), an input gain of 0.972 to 0.976 and C1 of 6.62 to
6.74 pF. The transistors' 8-code mean at -0.6 FS is 204.625 at tt and ff
against the ideal 204.8, and the model's 204.75. Two rows miss and stand in
the pending list. The model's integrator state runs about 100 uV ahead of the
held C3 from the second conversion on, and the analog power rose by 9 to
12 uW. Neither cause has been read yet.

Comparator
----------

The comparator's noise and offset are held by the comparator_noise row above
and by three rows of the project's own: comparator_noise_total,
comparator_systematic_offset and comparator_offset. The figures below are from
run L, and run P gave each of them again.

Noise
~~~~~

The comparator noise is an estimate, because ngspice has no periodic noise
analysis. The preamplifier's .noise density at its mid-integration bias is
taken over the noise bandwidth 1/(2 T_int) of the same transient
(comparator_noise). The bench then runs the transient again with the main
input reversed, and reads dn - dp in both at the latch's trip (the first latch
node at 10 % of vdd), which gives the preamplifier's gain to the trip. The
latch is held balanced at the trip, with dp and dn at their common level by
sources and xp and xn at theirs through 1 H, and gets a .noise sweep from
1 MHz to 100 GHz. Its output noise is integrated over the sweep and referred
back at its passband gain, so it counts over its own noise bandwidth. Divided
by the preamplifier's gain it is added to the preamplifier's as an rms sum
(comparator_noise_total, at most 250 uV). The model takes this total.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt_1p20V_27C
     - ss_1p08V_m20C
     - ff_1p32V_85C
   * - T_int
     - 4.23 ns
     - 6.33 ns
     - 2.97 ns
   * - preamplifier (comparator_noise)
     - 149.0 uV
     - 111.5 uV
     - 202.6 uV
   * - gain to the trip, dn - dp against the main input
     - 1.93
     - 2.45
     - 1.41
   * - latch noise at its own input
     - 153.6 uV
     - 158.2 uV
     - 156.3 uV
   * - latch noise bandwidth
     - 82 MHz
     - 100 MHz
     - 72 MHz
   * - latch noise at the main input
     - 79.7 uV
     - 64.6 uV
     - 110.6 uV
   * - total (comparator_noise_total)
     - 169.0 uV
     - 128.9 uV
     - 230.8 uV

The latch's gain falls from about 20 at 1 MHz to 1 near 1 GHz. The sweep
starts at 1 MHz, so the latch's flicker noise above it is counted, although
much of it moves slower than a conversion.

Note that at the trip the latch has built only 3.9, 5.1 and 3.1 (tt, ss, ff)
of its held gain of 15 to 23 on xp - xn (the dx and dd figures of the same
runs), so it is still integrating. Taken as an integrator of that gain, its
noise bandwidth would be pi f_u / A, with f_u its unity-gain frequency and A
the gain built, or 0.58 to 1.05 GHz, and the totals would be 245, 168 and
384 uV. Both gains keep growing after the 10 % point until the latch
regenerates, so the truth lies between the two readings. A transient noise run
with seeded sources is needed to settle it, and until then the margin at ff
is uncertain.

Offset
~~~~~~

comp_offset finds the trip of the main input by bisection to about 20 uV,
with the integrator inputs at C3's level and zero difference. Without
mismatch the trip is +0.059 mV at tt, +0.039 mV at ss and +0.078 mV at ff
(comparator_systematic_offset). The DC accuracy budget of conversion_dc
(0.5 LSB) already allows 0.455 LSB to the loop's window, the gain and the two
droops, so the comparator's systematic offset may take the remaining
0.045 LSB of code. The loop passes it to the code with its DC gain
(1 - p)/(1 - q), at most 0.253, and the top plates see at least 0.953 of the
input, so the row holds the trip to +-0.25 mV (0.26 mV would use the whole
remainder).

The mismatch row takes the kit's MOS mismatch parameters. The kit's ngspice
model library for the low-voltage MOS gives, in its mismatch section, a
threshold shift of 3.9 mV um (NMOS) and 2.2 mV um (PMOS) over the square root
of each device's gate area, a current factor of 0.5 % um and 0.33 % um over
the same root, and 4 nm of width and 2 nm of length for each device, all as
one sigma. The SG13G2 Process Specification defines the matching coefficient
in the same form, s(dVT) = k / sqrt(area), for a pair (Attachment A,
measurement condition A.am), but lists no value for the MOS devices. A pair
therefore differs by sqrt(2) times the device's sigma. The main pair counts
in full, the integrator pair with its weight g = 4, and the latch's devices
through the preamplifier's gain to the trip (1.93 at tt). The latch's
cross-coupled pairs are referred to the latch's input through the gain of 3.9
that the latch has built on xp - xn at the trip.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 18 16

   * - devices
     - W x L a device
     - sigma of the pair
     - weight
     - at the main input
   * - main pair
     - 36 x 0.5 um
     - 1.30 mV
     - 1
     - 1.30 mV
   * - integrator pair
     - 144 x 0.5 um
     - 0.65 mV
     - 4 (g)
     - 2.60 mV
   * - current factor of both pairs, gm/ID 22
     - 
     - 
     - 
     - 0.24 mV
   * - latch input PMOS
     - 4 x 0.13 um
     - 4.31 mV
     - 1/1.93
     - 2.24 mV
   * - latch cross-coupled PMOS
     - 2 x 0.13 um
     - 6.10 mV
     - 1/(1.93 x 3.94)
     - 0.80 mV
   * - latch cross-coupled NMOS
     - 2 x 0.13 um
     - 10.82 mV
     - 1/(1.93 x 3.94)
     - 1.42 mV
   * - total, rms
     - 
     - 
     - 
     - 4.02 mV

For the main pair, for example, 3.9 mV um / sqrt(36 um x 0.5 um) = 0.92 mV a
device and 1.30 mV for the pair. The current factor of the latch's devices is
left out, because they decide near their threshold, where it counts little.
Over 30 samples at tt the offset has a mean of +0.375 mV and a sigma of
3.88 mV (-8.09 mV to +8.42 mV), 4 % below the estimate. comparator_offset
holds every sample to five sigma of the estimate, +-20.1 mV.

The code range needs much less. A -1 dBFS tone leaves 55.7 LSB of code range
on each side, and 4 LSB of it go to the shaped quantization error and noise
peaks. The loop passes the comparator's offset to the code with its DC gain
(1 - p)/(1 - q), at most 0.5 while the pole stays inside the loop_stability
limit, so the offset could reach 103 LSB (161 mV) before the code range runs
out.

Model figures at each corner
----------------------------

The model bench simulates, at each corner, both DAC arrays with their
bootstraps and boosters loaded by the extracted core (the ten bit steps, the
input gain, b from ns0 and p from three ns1 events, and C3's hold over one
conversion), and the core's comparator driven through its own top-plate and
integrator ports at the common modes that the loop transient of the same run
gives (g with its sign, the noise density and T_int). The model then converts a
-1 dBFS tone of 4096 points at 32.7 kHz for 16 fixed-seed draws of the
capacitor mismatch, with the noise of every switch and of the comparator. The
capacitor mismatch follows the kit's cap_cmim mismatch model (a relative sigma
of 1 %/sqrt(area in um^2)). For kT/C the model takes C3 from the core's
cap_cmim devices and wiring on intp at the nominal capacitance density, and C2
and C1 from the measured p and b. The model bench takes no comparator offset,
which does not move the SNDR; the offset is given below.

The model takes the comparator's total noise, preamplifier and latch
(comparator_noise_total). The zero and pole are also fitted to the model's own
codes and input, with no use of its internal state: the Welch spectrum of the
code less the ideal code of a noiseless record of 65,536 conversions, whose
tone carries a known uniform input of +-4 LSB, is fitted with a level times
abs(1 - p/z)^2 / abs(1 - q/z)^2 (no white floor, which the fit cannot tell
from a lower zero while the pole is near 0). The mid-scale step's spread comes
from 1000 further draws of the DAC mismatch. The figures are from run P.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt_1p20V_27C
     - ss_1p08V_m20C
     - ff_1p32V_85C
   * - sndr_osr8, lowest / mean of 16 draws
     - 73.96 / 76.88 dB
     - 74.33 / 77.19 dB
     - 73.55 / 76.43 dB
   * - sndr_osr16, lowest
     - 80.97 dB
     - 81.54 dB
     - 80.46 dB
   * - lowest draw at OSR 8
     - seed 3
     - seed 3
     - seed 3
   * - zero p
     - 0.7516
     - 0.7516
     - 0.7519
   * - b
     - 0.7388
     - 0.7381
     - 0.7396
   * - g
     - 4.007
     - 4.005
     - 4.008
   * - pole q = p - (1 - p) b g
     - 0.0165
     - 0.0172
     - 0.0162
   * - zero and pole fitted to the model's codes
     - 0.7610, 0.0228
     - 0.7554, 0.0186
     - 0.7550, 0.0232
   * - comparator noise, preamplifier and latch
     - 169.4 uV
     - 129.1 uV
     - 231.5 uV
   * - input gain to the top plates
     - 0.957
     - 0.961
     - 0.953
   * - C3 kept over one conversion
     - 1.00001
     - 1.00000
     - 0.99997
   * - mid-scale step, mean and sigma of 1000 draws
     - 0.994, 0.1136 LSB
     - 0.996, 0.1136 LSB
     - 0.994, 0.1136 LSB
   * - model_agreement (model / transistor 8-code mean)
     - 0.000 (204.75 / 204.75)
     - 0.000 (204.75 / 204.75)
     - 0.125 (204.875 / 204.75)

The transistors' mismatch run gives the mid-scale step a sigma of 0.1436 LSB
over its 30 samples (cdac_mid_step, run P). The capacitor draws of those 30
samples alone give a mean of 1.0112 and a sigma of 0.1436 LSB, which shows the
spread is theirs and not the switches' or drivers'. The law of the kit's model
gives a 30-sample sigma this large with a chance of about 2 %, and its 99 %
interval for the run's sigma is 0.107 to 0.214 LSB, which holds the model's
0.1136 LSB.

The noise budget below is that of run I, with the preamplifier's noise alone.

Noise budget at the worst corner (ff_1p32V_85C, seed 3, 65,536 points, each
source alone over the nominal converter's quantization, referred to the
input):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - source
     - rms in the OSR 8 band
   * - quantization, shaped
     - 51.3 uV
   * - comparator (203 uV), shaped
     - 24.3 uV
   * - kT/C of the sampling
     - 15.4 uV
   * - kT/C of ns0 and of the C2 clear
     - 22.7 uV
   * - kT/C of ns1, left on C3
     - 28.2 uV
   * - capacitor mismatch of draw 3, unshaped
     - 77.2 uV
   * - all together
     - 102.6 uV (73.8 dB against the 0.254 V^2 tone)

The kT/C that ns1 leaves on C3 is not shaped. C3 keeps p of it and the next
ns0 takes (1 - p) b g of it back, which cancels exactly when q = 0, so it
reaches the code once through g. Mismatch dominates at the lowest draw, whose
mid-scale step is 1.37 LSB (about 3 sigma), through its third harmonic at
98 kHz. At OSR 16 that harmonic leaves the band.

.. image:: spectrum_osr8.png

.. image:: sndr_osr.png

.. image:: ntf.png

C3 against the model
~~~~~~~~~~~~~~~~~~~~

The conv_dc bench runs the model's block simulations, the 12-conversion
transient and the model in one run, so conversion_dc, sampling_switch_stress,
model_agreement and c3_agreement all read it. c3_agreement compares C3's
difference (intn - intp) held two clock periods after ns1, where the loop block
deck reads C3 for p and the retention, with the model's integrator state x at
each conversion, times g, in input-referred LSB (input gain times 2 vref /
1024). The model's integrator is driven by the
same input and by the transistors' own codes, so both integrate the same
residues. Run free, the model may place the odd code of the 204/205 pattern a
conversion away from the transistors, and one code moves the state by
(1 - p) b g, about 0.74 LSB, which would hide any error of the integrator.

The transient and the model are both noiseless, so the figure is model error
alone. We bound it by the rms kT/C noise that the state carries in the
converter with its codes held, which the model draws and this comparison leaves
out. With s, c, n0 and n1 the differential kT/C of the sampling, the C2 clear,
ns0 and ns1, C2 holds b s, (1 - b) c and n0 after ns0, 1 - p of that reaches C3
at ns1 together with n1, and C3 keeps p of its state, so the state's variance
is ((1 - p)^2 (b^2 s^2 + (1 - b)^2 c^2 + n0^2) + n1^2) / (1 - p^2). At
ss_1p08V_m20C (C3 = 6.8 pF, p = 0.7516, b = 0.7381, g = 4.005, input gain
0.961) this gives 32.1 uV at C3, or 0.0855 LSB. tt gives 0.094 LSB and ff
0.103 LSB. The limit is the coolest corner's figure rounded down, 0.08 LSB, at
every corner.

From the model alone, with the nominal parameters and on the conv_dc input, a
broken model plays the transistors against the nominal integrator:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - broken loop
     - c3_held_error_lsb
     - against 0.08 LSB
   * - g = 1
     - 0.000
     - not caught
   * - b = 0.5
     - 0.250
     - caught
   * - C3 retention 0.9
     - 0.127
     - caught

g enters the decisions only, so the integrator's states from a given code
sequence do not depend on it, and this row cannot see a wrong g. The model
codes of g = 1 have the same 8-code mean, 204.75, so model_agreement does not
see it either. g is held by comparator_weight on the core.

In run P the row read 0.0327, 0.0393 and 0.0902 LSB at tt, ss and ff, so it
misses at ff and stands in the pending list. There the held C3 falls behind
the model's state over the first five conversions, with the integrator's own
time constant, and stays 33.5 uV behind (12 uV at tt and 15 uV at ss), while
the top plates' residue just before ns0 agrees with the model's within 17 uV
at every corner. The bias therefore enters on C2 or through ns1. C3 at the
decisions read 0.086, 0.084 and 0.153 LSB.

The conversions of run Q (the same figures as run P) show where: each held C3
less p times the one before leaves what reached C3 from C2, and at ff that is b
times the residue less 12 to 15 uV at codes 204 and 205. Over the five input
levels of conv_dc and conv_levels at tt, the bias that each conversion adds to
the held C3 follows 3.2 uV plus 12.0 uV per volt of input, a C2 term of about
6 uV plus 62 uV per volt: charge that reaches C2 between ns0 and ns1 and depends
on the code, most likely from ns0 as it opens (the conversion deck does not
save C2, so its own share is not read). Through g and the integrator's gain of 1/(1 - p) it is a small
offset and gain of the loop's threshold, which the codes do not show (conversion_dc
0.05 LSB at each corner). The loop block deck, run with two more conversions at
static codes, read a slope three times larger, so the model does not take the
term, and the row stays pending after three attempts (the design failures note,
"C3 held behind the model at ff"). The first conversion alone reads 0.058 LSB
at ff, where the held C3 stands 21.4 uV above the model's zero state.

In run K at tt the held C3 stayed within 12.2 uV of the model's state
(c3_held_error_lsb 0.0327 LSB, taken from that run's conv.txt by the bench's
code of the following commit). The bench also prints C3 at the decisions, 1 ns
before each ns0 (c3_error_lsb). There it read 13.6 uV below the model's state
at the first conversion and 32.0 uV below it from the tenth on, 0.0857 LSB. The
two readings split that difference in two parts:

- Between the held reading and the decisions C3 moves by -19.7 uV (-19.0 uV in
  the first conversion), the same for either code and every state at this
  input, and returns by the next held reading. It comes as a step when the
  top-plate switches open in cycle 3 and stays while the top plates sit at
  their decision common mode (0.607 V against vref when held), which the loop
  block deck does not reach. Through g it is 0.053 LSB at the comparator, an
  offset of the integrator input.
- The held charge falls behind the model by about 3 uV a conversion and reaches
  -12.2 uV, 0.033 LSB.

The residues before ns0 were 16 uV above the model's. Both codes had a mean of
204.75, with the odd codes a position apart, and the free comparison would have
read 0.66 LSB.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - conversion
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - C3 at the decisions, uV
     - -13.6
     - 231.0
     - 140.9
     - 73.2
     - 22.4
     - 257.5
   * - C3 held, uV
     - 5.4
     - 250.8
     - 160.6
     - 92.9
     - 42.0
     - 277.4
   * - model, uV
     - 0.0
     - 249.8
     - 162.9
     - 97.6
     - 48.5
     - 286.3
   * - conversion
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
   * - C3 at the decisions, uV
     - 160.8
     - 88.1
     - 33.6
     - 265.9
     - 167.1
     - 92.8
   * - C3 held, uV
     - 180.6
     - 107.8
     - 53.2
     - 285.8
     - 186.9
     - 112.6
   * - model, uV
     - 190.3
     - 118.2
     - 64.0
     - 297.9
     - 199.1
     - 124.8

Tone record
-----------

`make tone` converts a coherent -1 dBFS tone of 256 conversions at 39.06 kHz
(bin 5) with the whole converter on transistors at tt_1p20V_27C (the core
extracted, the DAC arrays, bootstraps and boosters from their schematics), with
no noise and no mismatch. The record runs as 8 segments of 32 conversions at
once, each from reset with 3 warm-up conversions that are dropped, and with the
source's phase set so that the kept conversions join into one record. The model
takes the same run's block-simulation parameters (p 0.7517, b 0.7388, g 4.007),
the input sampled at each opening of the top-plate switches, and the same
segments and warm-up, without noise.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure (256 points, rectangular)
     - transistors
     - model
   * - SNDR at OSR 8
     - 78.4 dB
     - 76.4 dB
   * - SNDR at OSR 16
     - 83.0 dB
     - 80.2 dB
   * - SFDR over the whole band
     - 70.3 dB
     - 71.9 dB
   * - HD2
     - -88.3 dBc
     - -90.6 dBc
   * - HD3
     - -90.4 dBc
     - -89.6 dBc

.. image:: tone_spectrum.png

The codes of the two records are equal in 134 of the 256 conversions and
never more than 1 apart. A straight-line fit of code against input gives a gain
of 1.00012 and an offset of 511.969 for the transistors, and 0.99999 and
511.977 for the model. A noiseless 256-point record is one realisation of the
shaped quantization error, and its SNDR moves by several dB with the loop's
state. The model's own segmented record reads 72.5 to 76.9 dB at OSR 8 (5 to
95 % of 300 trials) when each segment's input moves by a random 0.05 LSB, and
the transistors' 2.0 dB lie inside that spread. Both harmonics stand at the
record's floor (the model's trials put HD2 and HD3 between -102 and -85 dBc),
so the sampling network's distortion stays below about -85 dBc here.

Segmenting lowers the SNDR of both records alike. A noiseless first-order
loop keeps the code pattern that its start gave it for tens of conversions, so
each segment takes another pattern than a continuous run would, and the error
is not shaped across the seven joins. The model on the same input gives
80.2 dB at OSR 8 and 85.4 dB at OSR 16 as one continuous record, against 76.4
and 80.2 dB segmented.

Linearity, level and recovery
-----------------------------

These are records too long for CI, made by the model with the parameters of the
worst corner (`make spectrum`, `make linearity`, `make levels` and
`make recovery` with PARAMS set to the parameters.json that the model bench
wrote at ff_1p32V_85C in run I).

- Linearity, from a ramp histogram of 256 conversions a code over the 16
  mismatch draws, noise on: worst DNL 0.230 LSB and worst INL -0.197 LSB, both
  in draw 3 near mid-scale.
- SNDR at OSR 8 against input level, draw 3: 17.6 dB at -60 dBFS, 54.4 dB at
  -20 dBFS, 68.7 dB at -6 dBFS, 73.9 dB at -1 dBFS and 74.8 dB at 0 dBFS.
- Recovery after an input held at 1.05 of full scale (either sign) for 20
  conversions: the code is within 1 LSB of the input again 2 conversions after
  the input returns, in every draw.

.. image:: sndr_level.png

Offset
------

The offset is untrimmed. The model converts a zero input 200 times (12
conversions from reset, mean of the last 8) with the comparator's input-referred
offset drawn from the spread of the comparator_offset row (sigma 3.88 mV, both
pairs and the latch, 30 samples at tt on the extracted core, run C; runs I and
K gave the same 3.88 mV), and with
the DAC's capacitor mismatch (`make offset`, tt parameters of run I). The loop
passes the comparator's offset to the code with its DC gain (1 - p)/(1 - q),
about 0.25.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - spread
     - sigma
     - worst of 200
   * - comparator offset alone
     - 0.62 LSB (0.97 mV)
     - +2.0 LSB
   * - DAC mismatch alone
     - 0.025 LSB (0.04 mV)
     - -0.125 LSB
   * - both
     - 0.61 LSB (0.95 mV)
     - +1.9 LSB

Without mismatch the offset is 0.000 LSB in the model, and the transistors'
8-code mean meets the 0.5 LSB limit at every corner and level (run W: at most
0.225 LSB). That figure is the mean of eight integer codes, so it moves in
steps of 0.125 LSB with the deck's supply path, clock edges and logic delay; it
is a limit met, not the converter's accuracy.

Power
-----

At typical, 1.2 V and 27 C, the analog part is the supply and reference power
of the transistor transient over the last 8 of 12 conversions, and the logic
part is OpenSTA's power of the routed netlist at the typical Liberty, with the
routed parasitics and the activity of a gate-level simulation driven by the same
run's clock, reset and comparator decisions.

The table gives the shipped design, every leaf drawn and vref behind the worst
allowed source. The totals are run W's; run X, the same bench on the same
design, gave every total again and the split into analog and logic below. The
row misses at -0.95, -0.3 and 0.3 FS and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - level
     - analog
     - logic
     - total
     - limit
   * - -0.95 FS
     - 81.5 uW
     - 75.6 uW
     - 157.0 uW
     - 150 uW
   * - -0.3 FS
     - 80.6 uW
     - 76.5 uW
     - 157.1 uW
     - 150 uW
   * - 0.3 FS
     - 76.6 uW
     - 76.7 uW
     - 153.3 uW
     - 150 uW
   * - 0.95 FS
     - 70.4 uW
     - 76.8 uW
     - 147.2 uW
     - 150 uW

The logic holds 201 cells (2,901 um2 of cell area). At 0.3 FS the registers
take 52.8 uW of its power, the clock tree 16.0 uW and the gates 7.9 uW (the
post's group report, run X). The 24
registers on the free clock cost about 1.9 uW each at 32 MHz. The code
register's ten flip-flops are clocked in cycle 15 only and cost about 0.2 uW
each.

Drawn leaves
------------

Every analog leaf is drawn by its own KLayout script in layout/, and its own
configuration in signoff/ runs DRC, LVS, Magic's extraction and one row on the
leaf alone (run W). The converter's benches simulate the extracted netlists;
the DAC's parallel MIM units are merged into one device of the same area and
perimeter for those benches, while signoff/cdac.toml checks Magic's own
extraction unit by unit.

.. list-table::
   :header-rows: 1
   :widths: 12 16 10 10 30 22

   * - leaf
     - size
     - wiring
     - devices
     - row on the leaf alone, worst corner
     - limit
   * - cdac
     - 119.9 x 168.2 um
     - 2672 fF
     - 1162
     - cdac_step 0.9859 LSB (ff)
     - 0.952 to 1.048 LSB
   * - bootstrap
     - 24.2 x 47.05 um
     - 84.4 fF
     - 22
     - sampling_switch_ron 660 ohm (ss, vin 1.0 V)
     - at most 2000 ohm
   * - booster
     - 24.2 x 44.3 um
     - 63.9 fF
     - 20
     - booster_level 1.709 V (ss)
     - at least 1.52 V
   * - decap
     - 68.9 x 67.4 um
     - 17.7 fF
     - 2
     - decap_capacitance 5.552 pF (ff)
     - at least 5.4 pF
   * - core
     - 224.4 x 325.7 um
     - 1025 fF
     - 82
     - core_decision 8.52 ns (ss)
     - at most 10 ns

The DAC places each side's 1024 units on a 34 by 34 grid at a 3.5 um pitch
inside a ring of dummy units. Every bit's units are spread about the array's
centre (bit 0 and the dummy half a pitch either side of it), the top plate is
TopMetal1 over the units with a Metal4 vss mesh under every gap, and the bit
drivers and sampling switches sit below the bottom-plate buses. Its pull-ups
sit in N-well islands at vref. The bootstrap and the booster keep the PMOS of
the boosted node in a well of their own, tied to that node, inside a p+ ring
to vss and an n+ ring to vdd. The core (comparator and integrator with the
wiring between them) is drawn as one cell.

.. image:: cdac_layout.png

.. image:: core_layout.png

The pictures of the bootstrap, the booster and the decoupling cell are
bootstrap_layout.png, booster_layout.png and decap_layout.png.

Runs
----

- Run I: `.ci/run` in a clean clone of commit 692af20 with an empty HOME; every
  row of the table above, the model figures at each corner and the faults.
  Run J, the same on commit e226db6, gave every one of those figures again
  exactly, and the same model parameters.
- Run C: `.ci/run` in a clean clone of commit d964a7f; the comparator offset
  spread used for the offset above.
- Run P: `.ci/run` in a clean clone of commit 3dcd78d with an empty HOME
  (`make test` in 2358 s); the rows of the performance table, the model figures
  at each corner and the C3 comparison at each corner. signoff/nsadc.toml ended
  SIGNOFF OPEN with c3_agreement in the pending list.
- Run Q: `.ci/run` in a clean clone of commit 8734ca1 with an empty HOME
  (`make test` in 2182 s); the same figures as run P. Its conv_dc and
  conv_levels records (conv.txt) gave the C2 term of the C3 comparison above,
  and a copy of the loop block deck with two more conversions at D = 832 and
  D = 192, run on the same corner files, gave the static reading of it.
- Run T: `make tone` on commit 3a16e01 (the tone record above), with its
  figures from `python3 -m model.tone analyse` with the measurement of commit
  e24c017. The eight segments took 5,824 to 6,075 s of CPU each, about 170 s a
  conversion on a machine that ran other simulations beside them.
- Run K: `signoff sim signoff/nsadc.toml conv_dc --corner tt_1p20V_27C
  --samples 0` on commit b7a8a1e; the C3 comparison above. It took 1563 s
  of wall time and 123.0 s of CPU a conversion, and gave error_lsb 0.05 and
  model_error_lsb 0.000 (204.75 against 204.75). The held C3 readings were
  taken from its conv.txt by the bench's code of the following commit.
- Run L: `signoff sim signoff/nsadc.toml BENCH --corner C --samples 0` for
  comp_noise and comp_offset at each corner and for model at tt_1p20V_27C, and
  comp_offset with `--samples 30` at tt, on commit df752fd (comp_offset at tt
  on 0f6dda6, whose comp_offset bench and core are the same); the comparator's
  figures above.
- The model records (linearity, level, recovery, offset and the plots) were
  made with `make spectrum`, `make linearity`, `make levels`, `make recovery`
  and `make offset` from the parameters that the model bench of run I wrote.
  spectrum_osr8.png, sndr_osr.png and ntf.png are build/records/spectrum's
  spectrum.png, sndr_osr.png and ntf.png, and sndr_level.png is
  build/records/levels' levels.png, all from the ff_1p32V_85C parameters.
  The layout pictures are made by doc/plot_layout.py from the GDS of each leaf
  in build/layout/.
- Run U: `.ci/run` in a clean clone of commit 4414a1b, the first with every
  leaf drawn, stopped during the faults of signoff/nsadc.toml after its rows had
  run, because power missed and was not yet in the pending list.
- Run W: `.ci/run` in a clean clone of commit 2c42f8f with an empty HOME, every
  leaf drawn and vref behind the worst allowed source; the drawn leaves' figures
  and the comparison below the performance table.
- Run X: `signoff sim signoff/nsadc.toml conv_levels --corner tt_1p20V_27C
  --samples 0` on commit db44072, whose design is run W's (the commits between
  them change documents, the pending list, a fault entry and a comment). It
  gave run W's power total and conversion_levels figure at every level again,
  and the split of the power into analog and logic in the Power section. It
  took 182 to 190 s of CPU a conversion.
