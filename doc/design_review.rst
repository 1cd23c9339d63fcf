Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete
cases through the architecture (headroom, range, stability and start-up at the
worst corner, the logic's sequence, the CPU time of the longest run) and reported
only faults they could show. Each finding below has a fix in the design or a
stated reason for none, and names the bench, row or test that covers it. The
findings that are still open stand in signoff/pending, which CI prints.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - C2 = 3C with C1 = C3 = C puts the zero at 0.25 and needs g = 4/3, not a
       zero near 0.75.
     - blocks ntf_zero
     - C2 = C/3, so p = b = 0.75 and g = 4, as in the signal-flow analysis of
       the first-order loop ("Fully-Passive Switched-Capacitor Techniques for
       High Performance SAR ADC Design", section 4.2).
     - ntf_zero and ntf_zero_mismatch rows (bench ntf_zero).
   * - R2
     - The comparator pairs see different common modes (top plates 0.61 V,
       C3 at 0.80 V after a reset to vref). With a shared tail g reaches 6 to 8
       at ss, -20 C, and above 10 in the first conversions, which is unstable.
     - blocks loop_stability, conversion_dc
     - C2 is cleared by shorting C2p to C2n. A divider of kit resistors, on
       only during reset, presets C2 and C3 to 0.76 vref with zero difference.
       The two pairs have separate tails sized 1:4.
     - conv_dc prints C3's common mode in every conversion at every corner and
       starts from reset with C2 and C3 discharged. The model bench measures
       g through the core's ports at the top plates' and C3's common modes
       that its own loop transient gives, at every corner (loop_stability).
       g is 4.005 to 4.008 there.
   * - R3
     - Alike dummies in both arrays give a DAC of (D - 511.5) LSB, so conv_dc
       reads 0.675 LSB low, or a gain of 1023/1024. The same offset biases a
       small-step ntf_zero measurement.
     - blocks conversion_dc, conversion_levels, ntf_zero
     - The dummy samples vin and then sits at vss on the p side and at vref on
       the n side (port dd). ntf_zero uses a step of at least 50 LSB and
       successive differences.
     - cdac_offset and cdac_gain rows (bench cdac_dc at D = 511, 512, 513);
       conversion_levels at -0.95 and +0.95; tests/test_conv_post.py holds a
       0.5 LSB DAC shift that must fail.
   * - R4
     - The DC budget did not close. A C3 droop reaches the code mean multiplied
       by g, and the loop's 8-code mean spans -0.26 to +0.01 LSB over the
       input's fractional position.
     - blocks conversion_dc at ff, 85 C
     - C3 differential leakage held to 0.5 nA and top plates to 2 nA. A
       quarter-unit offset capacitor centres the loop bias to about
       +-0.135 LSB. The allowances now total 0.455 LSB.
     - ntf_zero holds C3 over one conversion and prints its drift (c3_drift
       row); conv_dc prints C3's differential drift between ns1 events;
       tests/test_model.py holds the model's 8-code error over the input
       fraction (-0.13 to +0.135 LSB, and -0.255 to +0.01 LSB without the
       offset capacitor).
   * - R5
     - Boosted nodes reach 1.99 V (booster) and 2.25 V (bootstrap at
       vin = 1.0 V) at ff, 1.32 V, so their pull-downs exceed the kit's 1.65 V.
       A booster idling at vref leaves the top-plate switch conducting when
       the MSB trial takes a top plate to 0.26 V.
     - breaks the kit's voltage limit
     - The limit is applied to abs(Vgs), abs(Vgd) and abs(Vds) of every device.
       Each pull-down of a boosted node has an NMOS cascode with its gate at
       vdd. Boosted gates idle at vss.
     - device_stress row (bench stress at ff_1p32V_85C, vin 0.2 V and 1.0 V).
       conv_dc and conv_levels print msb_window_change_uv, the change of the
       top plates' difference over the MSB decision. It holds the comparator's
       kickback as well (3.3 mV at +-0.95 of full scale), so it does not yet
       isolate the switch leakage; a cdac block run outside the benches gave
       0.05 nA or less at ff, 85 C.
   * - R6
     - The power row needs OpenSTA power on a routed netlist that only the flow
       bench made, and benches share no results.
     - blocks power
     - The logic is routed in the build, before signoff runs, and the power
       post fails when the netlist is missing.
     - `make flow` runs before `signoff run` in `make test`; the conv_levels
       post fails without the routed netlist, its parasitics or OpenSTA's
       report (tests/test_logic_power.py), and CI runs in a clean clone.
   * - R7
     - comp_noise with the comparator clock held high has no evaluation bias:
       both pairs sit in triode and .noise is meaningless.
     - blocks comparator_noise
     - Bias taken at the transient's mid-integration point and held through
       large bench inductors; .noise referred to the main pair with the
       integrator pair at C3's level; noise bandwidth 1/(2 T_int) from the same
       transient.
     - comparator_noise row (bench comp_noise); tests/test_measure.py holds
       white noise of a known density integrated over T_int against the
       noise-bandwidth estimate, which the model bench also uses.
   * - R8
     - conv_levels as one run of 48 conversions takes 16 min of one core and
       reaches the run limit at 37 s a conversion.
     - costs CI margin
     - One level a run (four runs of 12 conversions). The measured CPU time of
       one conversion sets each long bench's minutes.
     - conv_dc and conv_levels print cpu_s_per_conversion; the CI log gives
       each bench's time.
   * - R9
     - The comparator needs about 1 pJ a decision for 250 uV and 40 kit
       flip-flops take about 46 uW at 32 MHz, above the first power budget.
     - costs margin
     - Re-budgeted to 110 uW. The output register's clock is enabled only in
       cycle 15.
     - power row. A register on the free clock costs about 1.9 uW in
       OpenSTA (not 1.15 uW); the routed logic takes 76.7 uW and the gated
       code register about 0.2 uW a bit.
   * - R10
     - A weighted pair drawn 1x gives a pole of 0.5625, which sndr_osr8 does
       not catch.
     - planted fault tests little
     - Keep it, and add a fault with the comparator's integrator inputs swapped
       (g = -4, pole 1.5).
     - faults integrator_inputs_swapped (pole 1.487) and weighted_pair_1x
       (pole 0.559) on loop_stability at every corner.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At ff, 1.32 V a bit held at vss leaves its bottom plate at 0 V when the
       drivers turn off. Lifting the sampling gate straight to vin + 1.25 V puts
       up to 2.25 V across gate and drain until the plate has charged.
     - breaks the kit's voltage limit
     - The sampling gate rises in two steps: to about vdd at the start of
       cycle 0 (samp1), so the bottom plates follow vin, then to the boosted
       level half a cycle later (samp2).
     - sampling_switch_stress row (conv_dc prints the worst Vgd and Vgs of the
       sampling switches at every corner) and the device_stress row.
   * - S2
     - The reset had no minimum length. Two clock cycles leave C3 near 0.1 V,
       and a bench that starts from the operating point hides the preset time.
     - blocks conversion_dc from power-up
     - rst_n must be low for at least 1 us. The preset divider settles C2 and
       C3 from 0 V within that time at ss, 1.08 V, -20 C.
     - conv_dc and conv_levels start with C3 discharged and apply exactly that
       reset pulse. C2 starts at its preset level there, because its nets lie
       inside the drawn core. The power-up run (L2 below) starts both at 0 V.

Review of the first landed converter and of the drawn core
----------------------------------------------------------

The landed converter was read whole (leaves, benches, logic, waveforms), and
the plan for the drawn core, the model and the flow was worked through case by
case. The design holds no feedback amplifier (the loop's own stability is the
loop_stability row), no self-biased block and no memory. Its only start-up
hazard is the state of the boosting and preset capacitors, which the power-up
run of L2 covers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - A whole-converter conversion costs about 72 s of CPU, because ngspice
       cuts trtol to 1 when XSPICE devices are present.
     - costs CI margin
     - `.option xtrtol=7`, with KLU, was tried on the whole-converter deck. Three
       runs of seven stopped with "timestep too small" as a latch fired, and
       the mean at -0.95 of full scale moved by 0.125 LSB, so the deck keeps
       trtol 1. The design failures note, section "xtrtol restored, runs stopped",
       holds the comparison.
     - cpu_s_per_conversion, accepted_points and rejected_points printed by
       conv_dc and conv_levels.
   * - L2
     - No run starts from 0 V supplies, so the bootstrap and booster
       capacitors and C2 and C3 always start from an operating point.
     - start-up not shown
     - conv.sp takes a supply ramp (tramp). `make powerup` runs conv_dc at
       ss_1p08V_m20C with vdd and vref ramping from 0 V over 1 us, rst_n low
       until 1 us after the supplies are up, and every node at 0 V.
     - The power-up run, outside CI, recorded in the README.
   * - L3
     - cdac_dc loaded the top plates with an ideal 150 fF instead of the core.
     - breaks loading by the next stage
     - cdac_dc and stress drive the core.
     - cdac_offset, cdac_gain, cdac_mid_step and device_stress rows.
   * - D1
     - A fault patched into the schematic of a drawn block alone is never
       simulated, and a device probe of a renumbered extracted device fails.
     - the faults test nothing
     - A slip in the core is one patch to its schematic and layout script
       together, with build "make layout". comp_noise lost its gm/ID line, and
       every bench reaches only inner nets labelled in the layout.
     - The preset_polarity fault (ntf_zero) and the c2_unit_in_c3 fault (lvs).
   * - D2
     - A weighted pair drawn 1x with its 4x tail kept gives g of about 2.5,
       which passes.
     - the planted fault tests nothing
     - The fault shrinks the pair and its tail together. The layout script
       takes both from one number each.
     - fault weighted_pair_1x: g 1.002 and pole 0.559 from the model bench
       at tt.
   * - D3
     - The loop's sign is set by the wiring between comparator and integrator,
       which neither leaf's LVS sees.
     - loop_stability and LVS blind to the sign
     - The drawn cell is the core, listed in place of its leaves. comp_noise
       prints g with its sign through the core's ports (-4 with the integrator
       inputs swapped).
     - lvs of signoff/core.toml; comparator_weight row; loop_stability with
       the fault integrator_inputs_swapped (g -4.007, pole 1.487 at tt).
   * - D4
     - Faults and configurations run one after the other, so the budget must
       allow for them.
     - costs CI margin
     - The budget is about 35 min; core.toml runs before nsadc.toml.
     - CI's time in the README: `make test` took 2254 s in the clean-clone run
       of commit d964a7f and 3350 s in that of commit 692af20, with the three
       agreement runs, over the budget, because a conversion on the extracted
       core costs 110 to 134 s of CPU with every core busy. With the agreement
       folded into conv_dc, the clean-clone run of commit 3dcd78d took 2358 s
       in one wave of seven whole-converter runs.
   * - D5
     - Switching activity from another bench, absent under `signoff sim`,
       would feed the power row.
     - blocks power
     - The conv_levels post simulates the routed netlist in Icarus, driven by
       the clock, reset and comparator decisions of its own run, and runs
       OpenSTA at the typical Liberty with the routed parasitics.
     - power row; the post fails below 90 % of pins annotated and checks
       that the gate-level codes equal the converter's.

Findings of the model
---------------------

The model was built from the loop's charge equations, and its noise sources
were checked one at a time against hand values before its figures were used.
Two of its results differ from the plan's budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The noise budget took C3's kT/C as shaped (8 uV). The kT/C that ns1
       leaves on C3 stays there, and the next ns0 takes (1 - p) b g of it
       back, which cancels C3's own share exactly when q = 0. It reaches the
       code once through g, unshaped: 26 to 28 uV in band at OSR 8. The
       noise without mismatch is about 68 uV, not 63 uV (SNR about 77 dB).
     - costs margin
     - None needed: sndr_osr8 keeps 5.7 dB at its worst corner. The datasheet
       gives the budget as the model measures it.
     - tests/test_model.py checks each kT/C source against its hand value;
       the spectrum record prints the budget by source.
   * - M2
     - The power estimate took 1.15 uW for a kit flip-flop at 32 MHz. OpenSTA
       on the routed netlist gives about 1.9 uW, and the stock clock tree and
       speed mapping took the logic to 94.9 uW, about 161 uW in all.
     - blocks power
     - A clock tree of sg13g2_buf_1 without balancing loads, area mapping and
       the gated code register take the logic to 76.7 uW.
     - power row at four levels.

Review of the specification as built
------------------------------------

With every row met, the built converter was read again three ways: the
circuits, the model with its measurements, and the macro as an integrator would
use it. The findings are about checks that could not fail, and about what an
integrator needs from the datasheet. V5, V9 and V10 were closed with the drawing
of the DAC arrays, bootstraps and boosters.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - id
     - failing case
     - fix
     - covered by
     - state
   * - V1
     - The SNDR measurement gave a figure for the model bench's record cut by
       one sample (30.55 dB), fell back to a Blackman-Harris window for shorter
       cuts (77.4 to 77.9 dB) and read 34.8 dB for a tone 0.01 bin off.
     - The measurement is told the record's length and the tone's bin, takes a
       coherent rectangular record only, and raises on any other length or an
       off-grid tone. It also raises on a record with more than a quarter of
       its codes at the rails, naming the unstable loop.
     - tests/test_measure.py: the bench's record less one sample, the tone
       0.01 bin off, a first-order shaped record at OSR 8 and 16 and a tone
       in white noise, each within 0.1 dB or raising.
     - closed
   * - V2
     - The noise-transfer zero and pole were fitted to the model's internal
       error, so they returned p and q from any record.
     - Zero and pole come from codes and input alone: the Welch spectrum of
       the code less the ideal code, fitted with a level times
       abs(1 - p/z)^2 / abs(1 - q/z)^2. A white floor cannot be fitted beside
       them, because with the pole near 0 the shape is a constant less a
       cosine, two numbers for three unknowns. The fit therefore takes the
       model's noiseless record of 65,536 conversions, with a known uniform
       input of +-4 LSB on the tone that keeps the quantization error white.
     - tests/test_measure.py: nominal within 0.02 of p and q, g = -4 raises
       as an unstable loop, g = 1 gives a pole within 0.03 of 0.5625, a short
       record raises. The model bench prints the fitted zero and pole beside
       p and the pole from b, p and g at every corner. Two cases stay as
       listed misses: with the model's noise on the zero reads 0.69, and with
       the DAC mismatch of draw 3 the pole reads 0.085.
     - closed, with two listed misses
   * - V3
     - The agreement saw only the 8-code mean at -0.6 of full scale, which is
       204.750 for g = 4, g = 1, b = 0.5 and a retention of 0.9.
     - conv_dc runs the block simulations, the transient and the model in one
       command bench. The c3_agreement row compares C3's difference held after
       ns1 with the model's integrator state on the same input and codes,
       through g, against the rms kT/C that the state carries (0.08 LSB).
     - c3_agreement at every corner. From the model, b = 0.5 reads 0.250 LSB
       and a retention of 0.9 reads 0.127 LSB. g = 1 reads 0 because g does
       not enter the states of a given code sequence. g is held by
       comparator_weight through the core's ports and by loop_stability, and
       the tone record shows the shaping on transistors. The row misses at
       ff (0.0902 LSB) and stays pending after three attempts: a
       code-dependent charge reaches C2 between ns0 and ns1, most likely from
       ns0 as it opens, and the model does not hold it (the design
       failures note, "C3 held behind the model at ff").
     - closed for b and retention; g by other rows; c3_agreement pending at ff
   * - V4
     - No transistor record with a tone existed.
     - `make tone`: a coherent -1 dBFS tone of 256 conversions through the
       whole converter at tt, in 8 segments from reset with 3 warm-up
       conversions each, beside the model on the same sampled input.
     - The tone record in the datasheet, outside CI.
     - closed
   * - V5
     - device_stress reads 1.762 V at ss, 1.32 V, -20 C and 1.685 V at tt,
       1.32 V, -20 C (vin 1.0 V) against 1.65 V.
     - Node z of the bootstrap dipped to -0.44 V on release. A 14 fF
       capacitor from z to vss holds it above vss, and the drawn cell adds
       about 10 fF of its own wiring on z. The worst pair over the supply range
       is now xvgc's drain to source, 1.568 V at ss, 1.32 V, on the drawn
       bootstrap.
     - device_stress with vdd at 1.08 and 1.32 V and vin at 0.2 and 1.0 V at
       every corner, in CI. The planted fault bootstrap_z_cap_shorted fails it.
     - closed
   * - V6
     - The comparator_offset bound of +-160 mV was 41 times the measured
       sigma, and the systematic offset had no row.
     - comparator_offset is bounded at five times the 4.02 mV sigma that the
       kit's MOS mismatch parameters give for the drawn devices (+-20.1 mV).
       comparator_systematic_offset holds the offset without mismatch to
       0.25 mV, the share that the DC budget leaves. The headroom argument
       moved to the datasheet.
     - Both rows in CI. A latch ten times worse (53 mV, one sample of three)
       fails the first, a 20 mV source at a main-pair gate fails the second.
     - closed
   * - V7
     - comparator_noise held the latch settled, so only the preamplifier
       counted, with a gain to the latch's trip of only about 2.
     - The latch gets .noise balanced at its trip, over its own band, referred
       back through the preamplifier's gain to the trip from the same run's
       transients. comparator_noise_total holds the rms sum to 250 uV, and the
       model takes it.
     - comparator_noise_total in CI. A seeded transient check of the schematic
       at tt read the latch's share 1.5 times higher than this method, so the
       total at ff may reach 240 to 290 uV.
     - open for a transient noise bench (pending latch_noise_transient)
   * - V8
     - The model's DAC mismatch gave a mid-scale step sigma of 0.113 LSB
       against 0.144 LSB in the transistors' 30 samples.
     - The kit's strips follow 1 %/sqrt(area) (300 draws of the DAC's own
       strips: each strip's sigma within 0.92 to 1.10 of the law, no
       correlation, a mid-step sigma of 0.118 LSB). With the capacitors' mismatch
       switched off the switches and drivers move the step by less than
       1e-4 LSB. The capacitor draws of the transistor run's own 30 seeds
       alone give a mean of 1.0112 and a sigma of 0.1436 LSB, exactly the run's
       figures. The spread is those 30 draws. The law gives a 30-sample sigma
       this large with a chance of about 2 %, and the model stays as it is.
     - The model bench prints its mid-step mean and sigma over 1000 draws
       (0.1136 LSB at tt); tests/test_model.py holds the law. The run's 99 %
       interval for sigma is 0.107 to 0.214 LSB.
     - closed
   * - V9
     - vref comes through an ideal 10 ohm, and the datasheet states no
       allowed vref or input source.
     - The datasheet allows vref at most 10 ohm behind at least 100 nF at the
       pin and at most 2 nH of bond wire, and states the input's source,
       sampled capacitance and tracking time. Two drawn decoupling cells hold
       12.3 pF on vref at tt, each with 29 ohm in series, which damps the bond
       wire's resonance.
     - conversion_levels through that worst source in CI: 0.225 LSB at most
       (run W).
     - closed
   * - V10
     - The offset capacitor is a 0.974 um square, below the kit's 1.14 um
       MIM.a rule.
     - A pair of drawable capacitors, a 1.15 um square and a 1.15 um by
       2.025 um rectangle, side by side in each array. The p side switches the
       square and the n side the rectangle, so their difference, a quarter
       unit, sets the offset. The model's offset constant is 0.247 unit.
     - drc of signoff/cdac.toml, and cdac_offset on the extracted DAC at
       0.124, 0.119 and 0.124 LSB (tt, ss, ff).
     - closed
   * - V11
     - The datasheet gave the schematic leaves' power (145.5 uW) and a
       0.1 LSB DC accuracy after the leaves were drawn.
     - Run W's power, missing and pending; the 8-code mean against its
       0.5 LSB limit.
     - power, conversion_levels
     - closed
