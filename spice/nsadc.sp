.include core.sp

.subckt nsadc vinp vinn vref clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid vdd vss

* SAR LOGIC
* The d_cosim model sar_model is given by the deck, which knows where the
* compiled logic lies.
* The d_cosim delay puts each register output at vdd/2 0.25 ns after its clock
* edge, the clk-to-Q of sg13g2_dfrbpq_1 in the kit's typical Liberty (1.20 V,
* 25 C, 0.097 ns clock slew, 23.4 fF: 0.260 ns rise, 0.247 ns fall), less half
* the bridge ramp. The ramps are the 20-80 % output transitions of the same
* table entry (0.103 ns, 0.079 ns) taken to 0-100 %.
* The input bridges switch at vdd/2 with no unknown band. The kit buffer ahead
* of each one carries its own delay, and the bridge adds that of the logic's
* first gate, about 50 ps (inv ff table, 0.5 um into 10 fF).
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.17n t_fall=0.13n

* inputs
xin_clk clk_buf clk vdd vss sg13g2_buf_1
xin_rst rst_n_buf rst_n vdd vss sg13g2_buf_1
xin_comp comp_buf comp vdd vss sg13g2_buf_1
* matching load on the other latch output
xin_compb outn_buf outn vdd vss sg13g2_buf_1
ain [clk_buf rst_n_buf comp_buf] [clk_dig rst_n_dig comp_dig] sar_in

alogic [clk_dig rst_n_dig comp_dig]
+ [rst_dig samp1_dig samp2_dig tps_dig samp_dig ns1_dig clr_dig ns0_dig clkc_dig
+  d9_dig d8_dig d7_dig d6_dig d5_dig d4_dig d3_dig d2_dig d1_dig d0_dig
+  valid_dig code9_dig code8_dig code7_dig code6_dig code5_dig code4_dig code3_dig code2_dig
+  code1_dig code0_dig] sar_model

* register outputs
aphase [rst_dig samp1_dig samp2_dig tps_dig samp_dig ns1_dig clr_dig ns0_dig clkc_dig]
+ [rst_q samp1_q samp2_q tps_q samp_q ns1_q clr_q ns0_q clkc_q] sar_out
abits [d9_dig d8_dig d7_dig d6_dig d5_dig d4_dig d3_dig d2_dig d1_dig d0_dig]
+ [d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q] sar_out
acode [valid_dig code9_dig code8_dig code7_dig code6_dig code5_dig code4_dig code3_dig code2_dig
+ code1_dig code0_dig]
+ [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] sar_out

* phase buffers
* Sized for edges near 0.17 ns: tens of fF at a booster or bootstrap input,
* about 0.2 pF for samp into the drivers of both arrays and about 0.1 pF for
* the comparator clock.
xbuf_rst rst rst_q vdd vss sg13g2_buf_1
xbuf_samp1 samp1 samp1_q vdd vss sg13g2_buf_2
xbuf_samp2 samp2 samp2_q vdd vss sg13g2_buf_2
xbuf_tps tps tps_q vdd vss sg13g2_buf_2
xbuf_samp samp samp_q vdd vss sg13g2_buf_8
xbuf_ns1 ns1 ns1_q vdd vss sg13g2_buf_2
xbuf_clr clr clr_q vdd vss sg13g2_buf_2
xbuf_ns0 ns0 ns0_q vdd vss sg13g2_buf_2
xbuf_clkc clkc clkc_q vdd vss sg13g2_buf_4

* bit buffers, true to the p side and complement to the n side
* Sized for edges near 0.17 ns into 0.3 pF at the MSB, halving per bit down
* to 40 fF.
xbuf_d9p d9p d9_q vdd vss sg13g2_buf_8
xinv_d9n d9n d9_q vdd vss sg13g2_inv_8
xbuf_d8p d8p d8_q vdd vss sg13g2_buf_4
xinv_d8n d8n d8_q vdd vss sg13g2_inv_4
xbuf_d7p d7p d7_q vdd vss sg13g2_buf_2
xinv_d7n d7n d7_q vdd vss sg13g2_inv_2
xbuf_d6p d6p d6_q vdd vss sg13g2_buf_1
xinv_d6n d6n d6_q vdd vss sg13g2_inv_1
xbuf_d5p d5p d5_q vdd vss sg13g2_buf_1
xinv_d5n d5n d5_q vdd vss sg13g2_inv_1
xbuf_d4p d4p d4_q vdd vss sg13g2_buf_1
xinv_d4n d4n d4_q vdd vss sg13g2_inv_1
xbuf_d3p d3p d3_q vdd vss sg13g2_buf_1
xinv_d3n d3n d3_q vdd vss sg13g2_inv_1
xbuf_d2p d2p d2_q vdd vss sg13g2_buf_1
xinv_d2n d2n d2_q vdd vss sg13g2_inv_1
xbuf_d1p d1p d1_q vdd vss sg13g2_buf_1
xinv_d1n d1n d1_q vdd vss sg13g2_inv_1
xbuf_d0p d0p d0_q vdd vss sg13g2_buf_1
xinv_d0n d0n d0_q vdd vss sg13g2_inv_1

* estimated wire load
cw_rst rst vss 10f
cw_samp1 samp1 vss 10f
cw_samp2 samp2 vss 10f
cw_tps tps vss 10f
cw_samp samp vss 10f
cw_ns1 ns1 vss 10f
cw_clr clr vss 10f
cw_ns0 ns0 vss 10f
cw_clkc clkc vss 10f
cw_d9p d9p vss 5f
cw_d9n d9n vss 5f
cw_d8p d8p vss 5f
cw_d8n d8n vss 5f
cw_d7p d7p vss 5f
cw_d7n d7n vss 5f
cw_d6p d6p vss 5f
cw_d6n d6n vss 5f
cw_d5p d5p vss 5f
cw_d5n d5n vss 5f
cw_d4p d4p vss 5f
cw_d4n d4n vss 5f
cw_d3p d3p vss 5f
cw_d3n d3n vss 5f
cw_d2p d2p vss 5f
cw_d2n d2n vss 5f
cw_d1p d1p vss 5f
cw_d1n d1n vss 5f
cw_d0p d0p vss 5f
cw_d0n d0n vss 5f

* SAMPLING
xbsp vinp samp1 samp2 vgp vdd vss bootstrap
xbsn vinn samp1 samp2 vgn vdd vss bootstrap
xbtps tps vgtop vref vdd vss booster

* DAC ARRAYS
* The p-side dummy sits at vss and the n-side dummy at vref. Each side switches one capacitor
* of the offset pair, the p side its small one and the n side its wide one, so the n side
* gains a quarter unit and every threshold falls by 0.125 LSB.
xcdacp topp vinp vgp vgtop d9p d8p d7p d6p d5p d4p d3p d2p d1p d0p vss vdd vss samp vref vdd vss cdac
xcdacn topn vinn vgn vgtop d9n d8n d7n d6n d5n d4n d3n d2n d1n d0n vdd vss vdd samp vref vdd vss cdac

* INTEGRATOR SWITCH BOOSTERS
xbns0 ns0 vg0 vref vdd vss booster
xbns1 ns1 vg1 vref vdd vss booster
xbclr clr vgc vref vdd vss booster

* CORE
xcore topp topn clkc comp outn vg0 vg1 vgc rst intp intn vref vdd vss core

* DECOUPLING
* 24.6 pF on vdd and 12.3 pF on vref at typical, at least 22.2 pF and 11.1 pF at every corner
xdecvdd0 vdd vss decap
xdecvdd1 vdd vss decap
xdecvdd2 vdd vss decap
xdecvdd3 vdd vss decap
xdecvref0 vref vss decap
xdecvref1 vref vss decap

* estimated wire load
cwvgp vgp vss 30f
cwvgn vgn vss 30f
cwvgtop vgtop vss 40f

.ends nsadc
