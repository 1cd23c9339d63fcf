.subckt cdac top vin vg vgtop d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dd do samp vref vdd vss

* TOP PLATE
* 1.17 kohm um at 0.8 V with the booster's gate (switch ss table), about 120 ohm
xtps top vgtop vref vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* SAMP INVERTER
* 170 ps into 50 fF (inv ss table)
xsin sampb samp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsip sampb samp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* BITS
* Each bit is its 2^k units of 2 um x 2 um, listed one by one as drawn, so each unit takes
* its own mismatch draw and LVS compares the units of every bit. Switches and drivers scale
* with the bit down to a floor, so no bit settles slower than bit 9. Sampling switch
* 1.06 kohm um at vin 1.0 (switch ss table), 1.4 ns on bit 9. Pull-down 690 ohm um (switch
* ss table, logic), pull-up from vref about 6.5 kohm um at ss (own sweep), 0.9 ns on bit 9.
* The pull-up body is at vdd because the plate follows vin up to 1.0 V while sampling.
* Each driver is off while samp is high (pu from a NAND with sampb, pd from a NOR with samp).
* The gates of bits 9 and 8 (about 40 fF) switch in about 300 ps (inv ss table, wn 0.5).
* bit 9
xc9_0 top bot9 cap_cmim w=2u l=2u
xc9_1 top bot9 cap_cmim w=2u l=2u
xc9_2 top bot9 cap_cmim w=2u l=2u
xc9_3 top bot9 cap_cmim w=2u l=2u
xc9_4 top bot9 cap_cmim w=2u l=2u
xc9_5 top bot9 cap_cmim w=2u l=2u
xc9_6 top bot9 cap_cmim w=2u l=2u
xc9_7 top bot9 cap_cmim w=2u l=2u
xc9_8 top bot9 cap_cmim w=2u l=2u
xc9_9 top bot9 cap_cmim w=2u l=2u
xc9_10 top bot9 cap_cmim w=2u l=2u
xc9_11 top bot9 cap_cmim w=2u l=2u
xc9_12 top bot9 cap_cmim w=2u l=2u
xc9_13 top bot9 cap_cmim w=2u l=2u
xc9_14 top bot9 cap_cmim w=2u l=2u
xc9_15 top bot9 cap_cmim w=2u l=2u
xc9_16 top bot9 cap_cmim w=2u l=2u
xc9_17 top bot9 cap_cmim w=2u l=2u
xc9_18 top bot9 cap_cmim w=2u l=2u
xc9_19 top bot9 cap_cmim w=2u l=2u
xc9_20 top bot9 cap_cmim w=2u l=2u
xc9_21 top bot9 cap_cmim w=2u l=2u
xc9_22 top bot9 cap_cmim w=2u l=2u
xc9_23 top bot9 cap_cmim w=2u l=2u
xc9_24 top bot9 cap_cmim w=2u l=2u
xc9_25 top bot9 cap_cmim w=2u l=2u
xc9_26 top bot9 cap_cmim w=2u l=2u
xc9_27 top bot9 cap_cmim w=2u l=2u
xc9_28 top bot9 cap_cmim w=2u l=2u
xc9_29 top bot9 cap_cmim w=2u l=2u
xc9_30 top bot9 cap_cmim w=2u l=2u
xc9_31 top bot9 cap_cmim w=2u l=2u
xc9_32 top bot9 cap_cmim w=2u l=2u
xc9_33 top bot9 cap_cmim w=2u l=2u
xc9_34 top bot9 cap_cmim w=2u l=2u
xc9_35 top bot9 cap_cmim w=2u l=2u
xc9_36 top bot9 cap_cmim w=2u l=2u
xc9_37 top bot9 cap_cmim w=2u l=2u
xc9_38 top bot9 cap_cmim w=2u l=2u
xc9_39 top bot9 cap_cmim w=2u l=2u
xc9_40 top bot9 cap_cmim w=2u l=2u
xc9_41 top bot9 cap_cmim w=2u l=2u
xc9_42 top bot9 cap_cmim w=2u l=2u
xc9_43 top bot9 cap_cmim w=2u l=2u
xc9_44 top bot9 cap_cmim w=2u l=2u
xc9_45 top bot9 cap_cmim w=2u l=2u
xc9_46 top bot9 cap_cmim w=2u l=2u
xc9_47 top bot9 cap_cmim w=2u l=2u
xc9_48 top bot9 cap_cmim w=2u l=2u
xc9_49 top bot9 cap_cmim w=2u l=2u
xc9_50 top bot9 cap_cmim w=2u l=2u
xc9_51 top bot9 cap_cmim w=2u l=2u
xc9_52 top bot9 cap_cmim w=2u l=2u
xc9_53 top bot9 cap_cmim w=2u l=2u
xc9_54 top bot9 cap_cmim w=2u l=2u
xc9_55 top bot9 cap_cmim w=2u l=2u
xc9_56 top bot9 cap_cmim w=2u l=2u
xc9_57 top bot9 cap_cmim w=2u l=2u
xc9_58 top bot9 cap_cmim w=2u l=2u
xc9_59 top bot9 cap_cmim w=2u l=2u
xc9_60 top bot9 cap_cmim w=2u l=2u
xc9_61 top bot9 cap_cmim w=2u l=2u
xc9_62 top bot9 cap_cmim w=2u l=2u
xc9_63 top bot9 cap_cmim w=2u l=2u
xc9_64 top bot9 cap_cmim w=2u l=2u
xc9_65 top bot9 cap_cmim w=2u l=2u
xc9_66 top bot9 cap_cmim w=2u l=2u
xc9_67 top bot9 cap_cmim w=2u l=2u
xc9_68 top bot9 cap_cmim w=2u l=2u
xc9_69 top bot9 cap_cmim w=2u l=2u
xc9_70 top bot9 cap_cmim w=2u l=2u
xc9_71 top bot9 cap_cmim w=2u l=2u
xc9_72 top bot9 cap_cmim w=2u l=2u
xc9_73 top bot9 cap_cmim w=2u l=2u
xc9_74 top bot9 cap_cmim w=2u l=2u
xc9_75 top bot9 cap_cmim w=2u l=2u
xc9_76 top bot9 cap_cmim w=2u l=2u
xc9_77 top bot9 cap_cmim w=2u l=2u
xc9_78 top bot9 cap_cmim w=2u l=2u
xc9_79 top bot9 cap_cmim w=2u l=2u
xc9_80 top bot9 cap_cmim w=2u l=2u
xc9_81 top bot9 cap_cmim w=2u l=2u
xc9_82 top bot9 cap_cmim w=2u l=2u
xc9_83 top bot9 cap_cmim w=2u l=2u
xc9_84 top bot9 cap_cmim w=2u l=2u
xc9_85 top bot9 cap_cmim w=2u l=2u
xc9_86 top bot9 cap_cmim w=2u l=2u
xc9_87 top bot9 cap_cmim w=2u l=2u
xc9_88 top bot9 cap_cmim w=2u l=2u
xc9_89 top bot9 cap_cmim w=2u l=2u
xc9_90 top bot9 cap_cmim w=2u l=2u
xc9_91 top bot9 cap_cmim w=2u l=2u
xc9_92 top bot9 cap_cmim w=2u l=2u
xc9_93 top bot9 cap_cmim w=2u l=2u
xc9_94 top bot9 cap_cmim w=2u l=2u
xc9_95 top bot9 cap_cmim w=2u l=2u
xc9_96 top bot9 cap_cmim w=2u l=2u
xc9_97 top bot9 cap_cmim w=2u l=2u
xc9_98 top bot9 cap_cmim w=2u l=2u
xc9_99 top bot9 cap_cmim w=2u l=2u
xc9_100 top bot9 cap_cmim w=2u l=2u
xc9_101 top bot9 cap_cmim w=2u l=2u
xc9_102 top bot9 cap_cmim w=2u l=2u
xc9_103 top bot9 cap_cmim w=2u l=2u
xc9_104 top bot9 cap_cmim w=2u l=2u
xc9_105 top bot9 cap_cmim w=2u l=2u
xc9_106 top bot9 cap_cmim w=2u l=2u
xc9_107 top bot9 cap_cmim w=2u l=2u
xc9_108 top bot9 cap_cmim w=2u l=2u
xc9_109 top bot9 cap_cmim w=2u l=2u
xc9_110 top bot9 cap_cmim w=2u l=2u
xc9_111 top bot9 cap_cmim w=2u l=2u
xc9_112 top bot9 cap_cmim w=2u l=2u
xc9_113 top bot9 cap_cmim w=2u l=2u
xc9_114 top bot9 cap_cmim w=2u l=2u
xc9_115 top bot9 cap_cmim w=2u l=2u
xc9_116 top bot9 cap_cmim w=2u l=2u
xc9_117 top bot9 cap_cmim w=2u l=2u
xc9_118 top bot9 cap_cmim w=2u l=2u
xc9_119 top bot9 cap_cmim w=2u l=2u
xc9_120 top bot9 cap_cmim w=2u l=2u
xc9_121 top bot9 cap_cmim w=2u l=2u
xc9_122 top bot9 cap_cmim w=2u l=2u
xc9_123 top bot9 cap_cmim w=2u l=2u
xc9_124 top bot9 cap_cmim w=2u l=2u
xc9_125 top bot9 cap_cmim w=2u l=2u
xc9_126 top bot9 cap_cmim w=2u l=2u
xc9_127 top bot9 cap_cmim w=2u l=2u
xc9_128 top bot9 cap_cmim w=2u l=2u
xc9_129 top bot9 cap_cmim w=2u l=2u
xc9_130 top bot9 cap_cmim w=2u l=2u
xc9_131 top bot9 cap_cmim w=2u l=2u
xc9_132 top bot9 cap_cmim w=2u l=2u
xc9_133 top bot9 cap_cmim w=2u l=2u
xc9_134 top bot9 cap_cmim w=2u l=2u
xc9_135 top bot9 cap_cmim w=2u l=2u
xc9_136 top bot9 cap_cmim w=2u l=2u
xc9_137 top bot9 cap_cmim w=2u l=2u
xc9_138 top bot9 cap_cmim w=2u l=2u
xc9_139 top bot9 cap_cmim w=2u l=2u
xc9_140 top bot9 cap_cmim w=2u l=2u
xc9_141 top bot9 cap_cmim w=2u l=2u
xc9_142 top bot9 cap_cmim w=2u l=2u
xc9_143 top bot9 cap_cmim w=2u l=2u
xc9_144 top bot9 cap_cmim w=2u l=2u
xc9_145 top bot9 cap_cmim w=2u l=2u
xc9_146 top bot9 cap_cmim w=2u l=2u
xc9_147 top bot9 cap_cmim w=2u l=2u
xc9_148 top bot9 cap_cmim w=2u l=2u
xc9_149 top bot9 cap_cmim w=2u l=2u
xc9_150 top bot9 cap_cmim w=2u l=2u
xc9_151 top bot9 cap_cmim w=2u l=2u
xc9_152 top bot9 cap_cmim w=2u l=2u
xc9_153 top bot9 cap_cmim w=2u l=2u
xc9_154 top bot9 cap_cmim w=2u l=2u
xc9_155 top bot9 cap_cmim w=2u l=2u
xc9_156 top bot9 cap_cmim w=2u l=2u
xc9_157 top bot9 cap_cmim w=2u l=2u
xc9_158 top bot9 cap_cmim w=2u l=2u
xc9_159 top bot9 cap_cmim w=2u l=2u
xc9_160 top bot9 cap_cmim w=2u l=2u
xc9_161 top bot9 cap_cmim w=2u l=2u
xc9_162 top bot9 cap_cmim w=2u l=2u
xc9_163 top bot9 cap_cmim w=2u l=2u
xc9_164 top bot9 cap_cmim w=2u l=2u
xc9_165 top bot9 cap_cmim w=2u l=2u
xc9_166 top bot9 cap_cmim w=2u l=2u
xc9_167 top bot9 cap_cmim w=2u l=2u
xc9_168 top bot9 cap_cmim w=2u l=2u
xc9_169 top bot9 cap_cmim w=2u l=2u
xc9_170 top bot9 cap_cmim w=2u l=2u
xc9_171 top bot9 cap_cmim w=2u l=2u
xc9_172 top bot9 cap_cmim w=2u l=2u
xc9_173 top bot9 cap_cmim w=2u l=2u
xc9_174 top bot9 cap_cmim w=2u l=2u
xc9_175 top bot9 cap_cmim w=2u l=2u
xc9_176 top bot9 cap_cmim w=2u l=2u
xc9_177 top bot9 cap_cmim w=2u l=2u
xc9_178 top bot9 cap_cmim w=2u l=2u
xc9_179 top bot9 cap_cmim w=2u l=2u
xc9_180 top bot9 cap_cmim w=2u l=2u
xc9_181 top bot9 cap_cmim w=2u l=2u
xc9_182 top bot9 cap_cmim w=2u l=2u
xc9_183 top bot9 cap_cmim w=2u l=2u
xc9_184 top bot9 cap_cmim w=2u l=2u
xc9_185 top bot9 cap_cmim w=2u l=2u
xc9_186 top bot9 cap_cmim w=2u l=2u
xc9_187 top bot9 cap_cmim w=2u l=2u
xc9_188 top bot9 cap_cmim w=2u l=2u
xc9_189 top bot9 cap_cmim w=2u l=2u
xc9_190 top bot9 cap_cmim w=2u l=2u
xc9_191 top bot9 cap_cmim w=2u l=2u
xc9_192 top bot9 cap_cmim w=2u l=2u
xc9_193 top bot9 cap_cmim w=2u l=2u
xc9_194 top bot9 cap_cmim w=2u l=2u
xc9_195 top bot9 cap_cmim w=2u l=2u
xc9_196 top bot9 cap_cmim w=2u l=2u
xc9_197 top bot9 cap_cmim w=2u l=2u
xc9_198 top bot9 cap_cmim w=2u l=2u
xc9_199 top bot9 cap_cmim w=2u l=2u
xc9_200 top bot9 cap_cmim w=2u l=2u
xc9_201 top bot9 cap_cmim w=2u l=2u
xc9_202 top bot9 cap_cmim w=2u l=2u
xc9_203 top bot9 cap_cmim w=2u l=2u
xc9_204 top bot9 cap_cmim w=2u l=2u
xc9_205 top bot9 cap_cmim w=2u l=2u
xc9_206 top bot9 cap_cmim w=2u l=2u
xc9_207 top bot9 cap_cmim w=2u l=2u
xc9_208 top bot9 cap_cmim w=2u l=2u
xc9_209 top bot9 cap_cmim w=2u l=2u
xc9_210 top bot9 cap_cmim w=2u l=2u
xc9_211 top bot9 cap_cmim w=2u l=2u
xc9_212 top bot9 cap_cmim w=2u l=2u
xc9_213 top bot9 cap_cmim w=2u l=2u
xc9_214 top bot9 cap_cmim w=2u l=2u
xc9_215 top bot9 cap_cmim w=2u l=2u
xc9_216 top bot9 cap_cmim w=2u l=2u
xc9_217 top bot9 cap_cmim w=2u l=2u
xc9_218 top bot9 cap_cmim w=2u l=2u
xc9_219 top bot9 cap_cmim w=2u l=2u
xc9_220 top bot9 cap_cmim w=2u l=2u
xc9_221 top bot9 cap_cmim w=2u l=2u
xc9_222 top bot9 cap_cmim w=2u l=2u
xc9_223 top bot9 cap_cmim w=2u l=2u
xc9_224 top bot9 cap_cmim w=2u l=2u
xc9_225 top bot9 cap_cmim w=2u l=2u
xc9_226 top bot9 cap_cmim w=2u l=2u
xc9_227 top bot9 cap_cmim w=2u l=2u
xc9_228 top bot9 cap_cmim w=2u l=2u
xc9_229 top bot9 cap_cmim w=2u l=2u
xc9_230 top bot9 cap_cmim w=2u l=2u
xc9_231 top bot9 cap_cmim w=2u l=2u
xc9_232 top bot9 cap_cmim w=2u l=2u
xc9_233 top bot9 cap_cmim w=2u l=2u
xc9_234 top bot9 cap_cmim w=2u l=2u
xc9_235 top bot9 cap_cmim w=2u l=2u
xc9_236 top bot9 cap_cmim w=2u l=2u
xc9_237 top bot9 cap_cmim w=2u l=2u
xc9_238 top bot9 cap_cmim w=2u l=2u
xc9_239 top bot9 cap_cmim w=2u l=2u
xc9_240 top bot9 cap_cmim w=2u l=2u
xc9_241 top bot9 cap_cmim w=2u l=2u
xc9_242 top bot9 cap_cmim w=2u l=2u
xc9_243 top bot9 cap_cmim w=2u l=2u
xc9_244 top bot9 cap_cmim w=2u l=2u
xc9_245 top bot9 cap_cmim w=2u l=2u
xc9_246 top bot9 cap_cmim w=2u l=2u
xc9_247 top bot9 cap_cmim w=2u l=2u
xc9_248 top bot9 cap_cmim w=2u l=2u
xc9_249 top bot9 cap_cmim w=2u l=2u
xc9_250 top bot9 cap_cmim w=2u l=2u
xc9_251 top bot9 cap_cmim w=2u l=2u
xc9_252 top bot9 cap_cmim w=2u l=2u
xc9_253 top bot9 cap_cmim w=2u l=2u
xc9_254 top bot9 cap_cmim w=2u l=2u
xc9_255 top bot9 cap_cmim w=2u l=2u
xc9_256 top bot9 cap_cmim w=2u l=2u
xc9_257 top bot9 cap_cmim w=2u l=2u
xc9_258 top bot9 cap_cmim w=2u l=2u
xc9_259 top bot9 cap_cmim w=2u l=2u
xc9_260 top bot9 cap_cmim w=2u l=2u
xc9_261 top bot9 cap_cmim w=2u l=2u
xc9_262 top bot9 cap_cmim w=2u l=2u
xc9_263 top bot9 cap_cmim w=2u l=2u
xc9_264 top bot9 cap_cmim w=2u l=2u
xc9_265 top bot9 cap_cmim w=2u l=2u
xc9_266 top bot9 cap_cmim w=2u l=2u
xc9_267 top bot9 cap_cmim w=2u l=2u
xc9_268 top bot9 cap_cmim w=2u l=2u
xc9_269 top bot9 cap_cmim w=2u l=2u
xc9_270 top bot9 cap_cmim w=2u l=2u
xc9_271 top bot9 cap_cmim w=2u l=2u
xc9_272 top bot9 cap_cmim w=2u l=2u
xc9_273 top bot9 cap_cmim w=2u l=2u
xc9_274 top bot9 cap_cmim w=2u l=2u
xc9_275 top bot9 cap_cmim w=2u l=2u
xc9_276 top bot9 cap_cmim w=2u l=2u
xc9_277 top bot9 cap_cmim w=2u l=2u
xc9_278 top bot9 cap_cmim w=2u l=2u
xc9_279 top bot9 cap_cmim w=2u l=2u
xc9_280 top bot9 cap_cmim w=2u l=2u
xc9_281 top bot9 cap_cmim w=2u l=2u
xc9_282 top bot9 cap_cmim w=2u l=2u
xc9_283 top bot9 cap_cmim w=2u l=2u
xc9_284 top bot9 cap_cmim w=2u l=2u
xc9_285 top bot9 cap_cmim w=2u l=2u
xc9_286 top bot9 cap_cmim w=2u l=2u
xc9_287 top bot9 cap_cmim w=2u l=2u
xc9_288 top bot9 cap_cmim w=2u l=2u
xc9_289 top bot9 cap_cmim w=2u l=2u
xc9_290 top bot9 cap_cmim w=2u l=2u
xc9_291 top bot9 cap_cmim w=2u l=2u
xc9_292 top bot9 cap_cmim w=2u l=2u
xc9_293 top bot9 cap_cmim w=2u l=2u
xc9_294 top bot9 cap_cmim w=2u l=2u
xc9_295 top bot9 cap_cmim w=2u l=2u
xc9_296 top bot9 cap_cmim w=2u l=2u
xc9_297 top bot9 cap_cmim w=2u l=2u
xc9_298 top bot9 cap_cmim w=2u l=2u
xc9_299 top bot9 cap_cmim w=2u l=2u
xc9_300 top bot9 cap_cmim w=2u l=2u
xc9_301 top bot9 cap_cmim w=2u l=2u
xc9_302 top bot9 cap_cmim w=2u l=2u
xc9_303 top bot9 cap_cmim w=2u l=2u
xc9_304 top bot9 cap_cmim w=2u l=2u
xc9_305 top bot9 cap_cmim w=2u l=2u
xc9_306 top bot9 cap_cmim w=2u l=2u
xc9_307 top bot9 cap_cmim w=2u l=2u
xc9_308 top bot9 cap_cmim w=2u l=2u
xc9_309 top bot9 cap_cmim w=2u l=2u
xc9_310 top bot9 cap_cmim w=2u l=2u
xc9_311 top bot9 cap_cmim w=2u l=2u
xc9_312 top bot9 cap_cmim w=2u l=2u
xc9_313 top bot9 cap_cmim w=2u l=2u
xc9_314 top bot9 cap_cmim w=2u l=2u
xc9_315 top bot9 cap_cmim w=2u l=2u
xc9_316 top bot9 cap_cmim w=2u l=2u
xc9_317 top bot9 cap_cmim w=2u l=2u
xc9_318 top bot9 cap_cmim w=2u l=2u
xc9_319 top bot9 cap_cmim w=2u l=2u
xc9_320 top bot9 cap_cmim w=2u l=2u
xc9_321 top bot9 cap_cmim w=2u l=2u
xc9_322 top bot9 cap_cmim w=2u l=2u
xc9_323 top bot9 cap_cmim w=2u l=2u
xc9_324 top bot9 cap_cmim w=2u l=2u
xc9_325 top bot9 cap_cmim w=2u l=2u
xc9_326 top bot9 cap_cmim w=2u l=2u
xc9_327 top bot9 cap_cmim w=2u l=2u
xc9_328 top bot9 cap_cmim w=2u l=2u
xc9_329 top bot9 cap_cmim w=2u l=2u
xc9_330 top bot9 cap_cmim w=2u l=2u
xc9_331 top bot9 cap_cmim w=2u l=2u
xc9_332 top bot9 cap_cmim w=2u l=2u
xc9_333 top bot9 cap_cmim w=2u l=2u
xc9_334 top bot9 cap_cmim w=2u l=2u
xc9_335 top bot9 cap_cmim w=2u l=2u
xc9_336 top bot9 cap_cmim w=2u l=2u
xc9_337 top bot9 cap_cmim w=2u l=2u
xc9_338 top bot9 cap_cmim w=2u l=2u
xc9_339 top bot9 cap_cmim w=2u l=2u
xc9_340 top bot9 cap_cmim w=2u l=2u
xc9_341 top bot9 cap_cmim w=2u l=2u
xc9_342 top bot9 cap_cmim w=2u l=2u
xc9_343 top bot9 cap_cmim w=2u l=2u
xc9_344 top bot9 cap_cmim w=2u l=2u
xc9_345 top bot9 cap_cmim w=2u l=2u
xc9_346 top bot9 cap_cmim w=2u l=2u
xc9_347 top bot9 cap_cmim w=2u l=2u
xc9_348 top bot9 cap_cmim w=2u l=2u
xc9_349 top bot9 cap_cmim w=2u l=2u
xc9_350 top bot9 cap_cmim w=2u l=2u
xc9_351 top bot9 cap_cmim w=2u l=2u
xc9_352 top bot9 cap_cmim w=2u l=2u
xc9_353 top bot9 cap_cmim w=2u l=2u
xc9_354 top bot9 cap_cmim w=2u l=2u
xc9_355 top bot9 cap_cmim w=2u l=2u
xc9_356 top bot9 cap_cmim w=2u l=2u
xc9_357 top bot9 cap_cmim w=2u l=2u
xc9_358 top bot9 cap_cmim w=2u l=2u
xc9_359 top bot9 cap_cmim w=2u l=2u
xc9_360 top bot9 cap_cmim w=2u l=2u
xc9_361 top bot9 cap_cmim w=2u l=2u
xc9_362 top bot9 cap_cmim w=2u l=2u
xc9_363 top bot9 cap_cmim w=2u l=2u
xc9_364 top bot9 cap_cmim w=2u l=2u
xc9_365 top bot9 cap_cmim w=2u l=2u
xc9_366 top bot9 cap_cmim w=2u l=2u
xc9_367 top bot9 cap_cmim w=2u l=2u
xc9_368 top bot9 cap_cmim w=2u l=2u
xc9_369 top bot9 cap_cmim w=2u l=2u
xc9_370 top bot9 cap_cmim w=2u l=2u
xc9_371 top bot9 cap_cmim w=2u l=2u
xc9_372 top bot9 cap_cmim w=2u l=2u
xc9_373 top bot9 cap_cmim w=2u l=2u
xc9_374 top bot9 cap_cmim w=2u l=2u
xc9_375 top bot9 cap_cmim w=2u l=2u
xc9_376 top bot9 cap_cmim w=2u l=2u
xc9_377 top bot9 cap_cmim w=2u l=2u
xc9_378 top bot9 cap_cmim w=2u l=2u
xc9_379 top bot9 cap_cmim w=2u l=2u
xc9_380 top bot9 cap_cmim w=2u l=2u
xc9_381 top bot9 cap_cmim w=2u l=2u
xc9_382 top bot9 cap_cmim w=2u l=2u
xc9_383 top bot9 cap_cmim w=2u l=2u
xc9_384 top bot9 cap_cmim w=2u l=2u
xc9_385 top bot9 cap_cmim w=2u l=2u
xc9_386 top bot9 cap_cmim w=2u l=2u
xc9_387 top bot9 cap_cmim w=2u l=2u
xc9_388 top bot9 cap_cmim w=2u l=2u
xc9_389 top bot9 cap_cmim w=2u l=2u
xc9_390 top bot9 cap_cmim w=2u l=2u
xc9_391 top bot9 cap_cmim w=2u l=2u
xc9_392 top bot9 cap_cmim w=2u l=2u
xc9_393 top bot9 cap_cmim w=2u l=2u
xc9_394 top bot9 cap_cmim w=2u l=2u
xc9_395 top bot9 cap_cmim w=2u l=2u
xc9_396 top bot9 cap_cmim w=2u l=2u
xc9_397 top bot9 cap_cmim w=2u l=2u
xc9_398 top bot9 cap_cmim w=2u l=2u
xc9_399 top bot9 cap_cmim w=2u l=2u
xc9_400 top bot9 cap_cmim w=2u l=2u
xc9_401 top bot9 cap_cmim w=2u l=2u
xc9_402 top bot9 cap_cmim w=2u l=2u
xc9_403 top bot9 cap_cmim w=2u l=2u
xc9_404 top bot9 cap_cmim w=2u l=2u
xc9_405 top bot9 cap_cmim w=2u l=2u
xc9_406 top bot9 cap_cmim w=2u l=2u
xc9_407 top bot9 cap_cmim w=2u l=2u
xc9_408 top bot9 cap_cmim w=2u l=2u
xc9_409 top bot9 cap_cmim w=2u l=2u
xc9_410 top bot9 cap_cmim w=2u l=2u
xc9_411 top bot9 cap_cmim w=2u l=2u
xc9_412 top bot9 cap_cmim w=2u l=2u
xc9_413 top bot9 cap_cmim w=2u l=2u
xc9_414 top bot9 cap_cmim w=2u l=2u
xc9_415 top bot9 cap_cmim w=2u l=2u
xc9_416 top bot9 cap_cmim w=2u l=2u
xc9_417 top bot9 cap_cmim w=2u l=2u
xc9_418 top bot9 cap_cmim w=2u l=2u
xc9_419 top bot9 cap_cmim w=2u l=2u
xc9_420 top bot9 cap_cmim w=2u l=2u
xc9_421 top bot9 cap_cmim w=2u l=2u
xc9_422 top bot9 cap_cmim w=2u l=2u
xc9_423 top bot9 cap_cmim w=2u l=2u
xc9_424 top bot9 cap_cmim w=2u l=2u
xc9_425 top bot9 cap_cmim w=2u l=2u
xc9_426 top bot9 cap_cmim w=2u l=2u
xc9_427 top bot9 cap_cmim w=2u l=2u
xc9_428 top bot9 cap_cmim w=2u l=2u
xc9_429 top bot9 cap_cmim w=2u l=2u
xc9_430 top bot9 cap_cmim w=2u l=2u
xc9_431 top bot9 cap_cmim w=2u l=2u
xc9_432 top bot9 cap_cmim w=2u l=2u
xc9_433 top bot9 cap_cmim w=2u l=2u
xc9_434 top bot9 cap_cmim w=2u l=2u
xc9_435 top bot9 cap_cmim w=2u l=2u
xc9_436 top bot9 cap_cmim w=2u l=2u
xc9_437 top bot9 cap_cmim w=2u l=2u
xc9_438 top bot9 cap_cmim w=2u l=2u
xc9_439 top bot9 cap_cmim w=2u l=2u
xc9_440 top bot9 cap_cmim w=2u l=2u
xc9_441 top bot9 cap_cmim w=2u l=2u
xc9_442 top bot9 cap_cmim w=2u l=2u
xc9_443 top bot9 cap_cmim w=2u l=2u
xc9_444 top bot9 cap_cmim w=2u l=2u
xc9_445 top bot9 cap_cmim w=2u l=2u
xc9_446 top bot9 cap_cmim w=2u l=2u
xc9_447 top bot9 cap_cmim w=2u l=2u
xc9_448 top bot9 cap_cmim w=2u l=2u
xc9_449 top bot9 cap_cmim w=2u l=2u
xc9_450 top bot9 cap_cmim w=2u l=2u
xc9_451 top bot9 cap_cmim w=2u l=2u
xc9_452 top bot9 cap_cmim w=2u l=2u
xc9_453 top bot9 cap_cmim w=2u l=2u
xc9_454 top bot9 cap_cmim w=2u l=2u
xc9_455 top bot9 cap_cmim w=2u l=2u
xc9_456 top bot9 cap_cmim w=2u l=2u
xc9_457 top bot9 cap_cmim w=2u l=2u
xc9_458 top bot9 cap_cmim w=2u l=2u
xc9_459 top bot9 cap_cmim w=2u l=2u
xc9_460 top bot9 cap_cmim w=2u l=2u
xc9_461 top bot9 cap_cmim w=2u l=2u
xc9_462 top bot9 cap_cmim w=2u l=2u
xc9_463 top bot9 cap_cmim w=2u l=2u
xc9_464 top bot9 cap_cmim w=2u l=2u
xc9_465 top bot9 cap_cmim w=2u l=2u
xc9_466 top bot9 cap_cmim w=2u l=2u
xc9_467 top bot9 cap_cmim w=2u l=2u
xc9_468 top bot9 cap_cmim w=2u l=2u
xc9_469 top bot9 cap_cmim w=2u l=2u
xc9_470 top bot9 cap_cmim w=2u l=2u
xc9_471 top bot9 cap_cmim w=2u l=2u
xc9_472 top bot9 cap_cmim w=2u l=2u
xc9_473 top bot9 cap_cmim w=2u l=2u
xc9_474 top bot9 cap_cmim w=2u l=2u
xc9_475 top bot9 cap_cmim w=2u l=2u
xc9_476 top bot9 cap_cmim w=2u l=2u
xc9_477 top bot9 cap_cmim w=2u l=2u
xc9_478 top bot9 cap_cmim w=2u l=2u
xc9_479 top bot9 cap_cmim w=2u l=2u
xc9_480 top bot9 cap_cmim w=2u l=2u
xc9_481 top bot9 cap_cmim w=2u l=2u
xc9_482 top bot9 cap_cmim w=2u l=2u
xc9_483 top bot9 cap_cmim w=2u l=2u
xc9_484 top bot9 cap_cmim w=2u l=2u
xc9_485 top bot9 cap_cmim w=2u l=2u
xc9_486 top bot9 cap_cmim w=2u l=2u
xc9_487 top bot9 cap_cmim w=2u l=2u
xc9_488 top bot9 cap_cmim w=2u l=2u
xc9_489 top bot9 cap_cmim w=2u l=2u
xc9_490 top bot9 cap_cmim w=2u l=2u
xc9_491 top bot9 cap_cmim w=2u l=2u
xc9_492 top bot9 cap_cmim w=2u l=2u
xc9_493 top bot9 cap_cmim w=2u l=2u
xc9_494 top bot9 cap_cmim w=2u l=2u
xc9_495 top bot9 cap_cmim w=2u l=2u
xc9_496 top bot9 cap_cmim w=2u l=2u
xc9_497 top bot9 cap_cmim w=2u l=2u
xc9_498 top bot9 cap_cmim w=2u l=2u
xc9_499 top bot9 cap_cmim w=2u l=2u
xc9_500 top bot9 cap_cmim w=2u l=2u
xc9_501 top bot9 cap_cmim w=2u l=2u
xc9_502 top bot9 cap_cmim w=2u l=2u
xc9_503 top bot9 cap_cmim w=2u l=2u
xc9_504 top bot9 cap_cmim w=2u l=2u
xc9_505 top bot9 cap_cmim w=2u l=2u
xc9_506 top bot9 cap_cmim w=2u l=2u
xc9_507 top bot9 cap_cmim w=2u l=2u
xc9_508 top bot9 cap_cmim w=2u l=2u
xc9_509 top bot9 cap_cmim w=2u l=2u
xc9_510 top bot9 cap_cmim w=2u l=2u
xc9_511 top bot9 cap_cmim w=2u l=2u
xs9 vin vg bot9 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xup9 bot9 pu9 vref vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xdn9 bot9 pd9 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnand9a pu9 d9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand9b pu9 sampb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand9c pu9 d9 nand9 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand9d nand9 sampb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnor9a nor9 samp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnor9b pd9 d9 nor9 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnor9c pd9 d9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnor9d pd9 samp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 8
xc8_0 top bot8 cap_cmim w=2u l=2u
xc8_1 top bot8 cap_cmim w=2u l=2u
xc8_2 top bot8 cap_cmim w=2u l=2u
xc8_3 top bot8 cap_cmim w=2u l=2u
xc8_4 top bot8 cap_cmim w=2u l=2u
xc8_5 top bot8 cap_cmim w=2u l=2u
xc8_6 top bot8 cap_cmim w=2u l=2u
xc8_7 top bot8 cap_cmim w=2u l=2u
xc8_8 top bot8 cap_cmim w=2u l=2u
xc8_9 top bot8 cap_cmim w=2u l=2u
xc8_10 top bot8 cap_cmim w=2u l=2u
xc8_11 top bot8 cap_cmim w=2u l=2u
xc8_12 top bot8 cap_cmim w=2u l=2u
xc8_13 top bot8 cap_cmim w=2u l=2u
xc8_14 top bot8 cap_cmim w=2u l=2u
xc8_15 top bot8 cap_cmim w=2u l=2u
xc8_16 top bot8 cap_cmim w=2u l=2u
xc8_17 top bot8 cap_cmim w=2u l=2u
xc8_18 top bot8 cap_cmim w=2u l=2u
xc8_19 top bot8 cap_cmim w=2u l=2u
xc8_20 top bot8 cap_cmim w=2u l=2u
xc8_21 top bot8 cap_cmim w=2u l=2u
xc8_22 top bot8 cap_cmim w=2u l=2u
xc8_23 top bot8 cap_cmim w=2u l=2u
xc8_24 top bot8 cap_cmim w=2u l=2u
xc8_25 top bot8 cap_cmim w=2u l=2u
xc8_26 top bot8 cap_cmim w=2u l=2u
xc8_27 top bot8 cap_cmim w=2u l=2u
xc8_28 top bot8 cap_cmim w=2u l=2u
xc8_29 top bot8 cap_cmim w=2u l=2u
xc8_30 top bot8 cap_cmim w=2u l=2u
xc8_31 top bot8 cap_cmim w=2u l=2u
xc8_32 top bot8 cap_cmim w=2u l=2u
xc8_33 top bot8 cap_cmim w=2u l=2u
xc8_34 top bot8 cap_cmim w=2u l=2u
xc8_35 top bot8 cap_cmim w=2u l=2u
xc8_36 top bot8 cap_cmim w=2u l=2u
xc8_37 top bot8 cap_cmim w=2u l=2u
xc8_38 top bot8 cap_cmim w=2u l=2u
xc8_39 top bot8 cap_cmim w=2u l=2u
xc8_40 top bot8 cap_cmim w=2u l=2u
xc8_41 top bot8 cap_cmim w=2u l=2u
xc8_42 top bot8 cap_cmim w=2u l=2u
xc8_43 top bot8 cap_cmim w=2u l=2u
xc8_44 top bot8 cap_cmim w=2u l=2u
xc8_45 top bot8 cap_cmim w=2u l=2u
xc8_46 top bot8 cap_cmim w=2u l=2u
xc8_47 top bot8 cap_cmim w=2u l=2u
xc8_48 top bot8 cap_cmim w=2u l=2u
xc8_49 top bot8 cap_cmim w=2u l=2u
xc8_50 top bot8 cap_cmim w=2u l=2u
xc8_51 top bot8 cap_cmim w=2u l=2u
xc8_52 top bot8 cap_cmim w=2u l=2u
xc8_53 top bot8 cap_cmim w=2u l=2u
xc8_54 top bot8 cap_cmim w=2u l=2u
xc8_55 top bot8 cap_cmim w=2u l=2u
xc8_56 top bot8 cap_cmim w=2u l=2u
xc8_57 top bot8 cap_cmim w=2u l=2u
xc8_58 top bot8 cap_cmim w=2u l=2u
xc8_59 top bot8 cap_cmim w=2u l=2u
xc8_60 top bot8 cap_cmim w=2u l=2u
xc8_61 top bot8 cap_cmim w=2u l=2u
xc8_62 top bot8 cap_cmim w=2u l=2u
xc8_63 top bot8 cap_cmim w=2u l=2u
xc8_64 top bot8 cap_cmim w=2u l=2u
xc8_65 top bot8 cap_cmim w=2u l=2u
xc8_66 top bot8 cap_cmim w=2u l=2u
xc8_67 top bot8 cap_cmim w=2u l=2u
xc8_68 top bot8 cap_cmim w=2u l=2u
xc8_69 top bot8 cap_cmim w=2u l=2u
xc8_70 top bot8 cap_cmim w=2u l=2u
xc8_71 top bot8 cap_cmim w=2u l=2u
xc8_72 top bot8 cap_cmim w=2u l=2u
xc8_73 top bot8 cap_cmim w=2u l=2u
xc8_74 top bot8 cap_cmim w=2u l=2u
xc8_75 top bot8 cap_cmim w=2u l=2u
xc8_76 top bot8 cap_cmim w=2u l=2u
xc8_77 top bot8 cap_cmim w=2u l=2u
xc8_78 top bot8 cap_cmim w=2u l=2u
xc8_79 top bot8 cap_cmim w=2u l=2u
xc8_80 top bot8 cap_cmim w=2u l=2u
xc8_81 top bot8 cap_cmim w=2u l=2u
xc8_82 top bot8 cap_cmim w=2u l=2u
xc8_83 top bot8 cap_cmim w=2u l=2u
xc8_84 top bot8 cap_cmim w=2u l=2u
xc8_85 top bot8 cap_cmim w=2u l=2u
xc8_86 top bot8 cap_cmim w=2u l=2u
xc8_87 top bot8 cap_cmim w=2u l=2u
xc8_88 top bot8 cap_cmim w=2u l=2u
xc8_89 top bot8 cap_cmim w=2u l=2u
xc8_90 top bot8 cap_cmim w=2u l=2u
xc8_91 top bot8 cap_cmim w=2u l=2u
xc8_92 top bot8 cap_cmim w=2u l=2u
xc8_93 top bot8 cap_cmim w=2u l=2u
xc8_94 top bot8 cap_cmim w=2u l=2u
xc8_95 top bot8 cap_cmim w=2u l=2u
xc8_96 top bot8 cap_cmim w=2u l=2u
xc8_97 top bot8 cap_cmim w=2u l=2u
xc8_98 top bot8 cap_cmim w=2u l=2u
xc8_99 top bot8 cap_cmim w=2u l=2u
xc8_100 top bot8 cap_cmim w=2u l=2u
xc8_101 top bot8 cap_cmim w=2u l=2u
xc8_102 top bot8 cap_cmim w=2u l=2u
xc8_103 top bot8 cap_cmim w=2u l=2u
xc8_104 top bot8 cap_cmim w=2u l=2u
xc8_105 top bot8 cap_cmim w=2u l=2u
xc8_106 top bot8 cap_cmim w=2u l=2u
xc8_107 top bot8 cap_cmim w=2u l=2u
xc8_108 top bot8 cap_cmim w=2u l=2u
xc8_109 top bot8 cap_cmim w=2u l=2u
xc8_110 top bot8 cap_cmim w=2u l=2u
xc8_111 top bot8 cap_cmim w=2u l=2u
xc8_112 top bot8 cap_cmim w=2u l=2u
xc8_113 top bot8 cap_cmim w=2u l=2u
xc8_114 top bot8 cap_cmim w=2u l=2u
xc8_115 top bot8 cap_cmim w=2u l=2u
xc8_116 top bot8 cap_cmim w=2u l=2u
xc8_117 top bot8 cap_cmim w=2u l=2u
xc8_118 top bot8 cap_cmim w=2u l=2u
xc8_119 top bot8 cap_cmim w=2u l=2u
xc8_120 top bot8 cap_cmim w=2u l=2u
xc8_121 top bot8 cap_cmim w=2u l=2u
xc8_122 top bot8 cap_cmim w=2u l=2u
xc8_123 top bot8 cap_cmim w=2u l=2u
xc8_124 top bot8 cap_cmim w=2u l=2u
xc8_125 top bot8 cap_cmim w=2u l=2u
xc8_126 top bot8 cap_cmim w=2u l=2u
xc8_127 top bot8 cap_cmim w=2u l=2u
xc8_128 top bot8 cap_cmim w=2u l=2u
xc8_129 top bot8 cap_cmim w=2u l=2u
xc8_130 top bot8 cap_cmim w=2u l=2u
xc8_131 top bot8 cap_cmim w=2u l=2u
xc8_132 top bot8 cap_cmim w=2u l=2u
xc8_133 top bot8 cap_cmim w=2u l=2u
xc8_134 top bot8 cap_cmim w=2u l=2u
xc8_135 top bot8 cap_cmim w=2u l=2u
xc8_136 top bot8 cap_cmim w=2u l=2u
xc8_137 top bot8 cap_cmim w=2u l=2u
xc8_138 top bot8 cap_cmim w=2u l=2u
xc8_139 top bot8 cap_cmim w=2u l=2u
xc8_140 top bot8 cap_cmim w=2u l=2u
xc8_141 top bot8 cap_cmim w=2u l=2u
xc8_142 top bot8 cap_cmim w=2u l=2u
xc8_143 top bot8 cap_cmim w=2u l=2u
xc8_144 top bot8 cap_cmim w=2u l=2u
xc8_145 top bot8 cap_cmim w=2u l=2u
xc8_146 top bot8 cap_cmim w=2u l=2u
xc8_147 top bot8 cap_cmim w=2u l=2u
xc8_148 top bot8 cap_cmim w=2u l=2u
xc8_149 top bot8 cap_cmim w=2u l=2u
xc8_150 top bot8 cap_cmim w=2u l=2u
xc8_151 top bot8 cap_cmim w=2u l=2u
xc8_152 top bot8 cap_cmim w=2u l=2u
xc8_153 top bot8 cap_cmim w=2u l=2u
xc8_154 top bot8 cap_cmim w=2u l=2u
xc8_155 top bot8 cap_cmim w=2u l=2u
xc8_156 top bot8 cap_cmim w=2u l=2u
xc8_157 top bot8 cap_cmim w=2u l=2u
xc8_158 top bot8 cap_cmim w=2u l=2u
xc8_159 top bot8 cap_cmim w=2u l=2u
xc8_160 top bot8 cap_cmim w=2u l=2u
xc8_161 top bot8 cap_cmim w=2u l=2u
xc8_162 top bot8 cap_cmim w=2u l=2u
xc8_163 top bot8 cap_cmim w=2u l=2u
xc8_164 top bot8 cap_cmim w=2u l=2u
xc8_165 top bot8 cap_cmim w=2u l=2u
xc8_166 top bot8 cap_cmim w=2u l=2u
xc8_167 top bot8 cap_cmim w=2u l=2u
xc8_168 top bot8 cap_cmim w=2u l=2u
xc8_169 top bot8 cap_cmim w=2u l=2u
xc8_170 top bot8 cap_cmim w=2u l=2u
xc8_171 top bot8 cap_cmim w=2u l=2u
xc8_172 top bot8 cap_cmim w=2u l=2u
xc8_173 top bot8 cap_cmim w=2u l=2u
xc8_174 top bot8 cap_cmim w=2u l=2u
xc8_175 top bot8 cap_cmim w=2u l=2u
xc8_176 top bot8 cap_cmim w=2u l=2u
xc8_177 top bot8 cap_cmim w=2u l=2u
xc8_178 top bot8 cap_cmim w=2u l=2u
xc8_179 top bot8 cap_cmim w=2u l=2u
xc8_180 top bot8 cap_cmim w=2u l=2u
xc8_181 top bot8 cap_cmim w=2u l=2u
xc8_182 top bot8 cap_cmim w=2u l=2u
xc8_183 top bot8 cap_cmim w=2u l=2u
xc8_184 top bot8 cap_cmim w=2u l=2u
xc8_185 top bot8 cap_cmim w=2u l=2u
xc8_186 top bot8 cap_cmim w=2u l=2u
xc8_187 top bot8 cap_cmim w=2u l=2u
xc8_188 top bot8 cap_cmim w=2u l=2u
xc8_189 top bot8 cap_cmim w=2u l=2u
xc8_190 top bot8 cap_cmim w=2u l=2u
xc8_191 top bot8 cap_cmim w=2u l=2u
xc8_192 top bot8 cap_cmim w=2u l=2u
xc8_193 top bot8 cap_cmim w=2u l=2u
xc8_194 top bot8 cap_cmim w=2u l=2u
xc8_195 top bot8 cap_cmim w=2u l=2u
xc8_196 top bot8 cap_cmim w=2u l=2u
xc8_197 top bot8 cap_cmim w=2u l=2u
xc8_198 top bot8 cap_cmim w=2u l=2u
xc8_199 top bot8 cap_cmim w=2u l=2u
xc8_200 top bot8 cap_cmim w=2u l=2u
xc8_201 top bot8 cap_cmim w=2u l=2u
xc8_202 top bot8 cap_cmim w=2u l=2u
xc8_203 top bot8 cap_cmim w=2u l=2u
xc8_204 top bot8 cap_cmim w=2u l=2u
xc8_205 top bot8 cap_cmim w=2u l=2u
xc8_206 top bot8 cap_cmim w=2u l=2u
xc8_207 top bot8 cap_cmim w=2u l=2u
xc8_208 top bot8 cap_cmim w=2u l=2u
xc8_209 top bot8 cap_cmim w=2u l=2u
xc8_210 top bot8 cap_cmim w=2u l=2u
xc8_211 top bot8 cap_cmim w=2u l=2u
xc8_212 top bot8 cap_cmim w=2u l=2u
xc8_213 top bot8 cap_cmim w=2u l=2u
xc8_214 top bot8 cap_cmim w=2u l=2u
xc8_215 top bot8 cap_cmim w=2u l=2u
xc8_216 top bot8 cap_cmim w=2u l=2u
xc8_217 top bot8 cap_cmim w=2u l=2u
xc8_218 top bot8 cap_cmim w=2u l=2u
xc8_219 top bot8 cap_cmim w=2u l=2u
xc8_220 top bot8 cap_cmim w=2u l=2u
xc8_221 top bot8 cap_cmim w=2u l=2u
xc8_222 top bot8 cap_cmim w=2u l=2u
xc8_223 top bot8 cap_cmim w=2u l=2u
xc8_224 top bot8 cap_cmim w=2u l=2u
xc8_225 top bot8 cap_cmim w=2u l=2u
xc8_226 top bot8 cap_cmim w=2u l=2u
xc8_227 top bot8 cap_cmim w=2u l=2u
xc8_228 top bot8 cap_cmim w=2u l=2u
xc8_229 top bot8 cap_cmim w=2u l=2u
xc8_230 top bot8 cap_cmim w=2u l=2u
xc8_231 top bot8 cap_cmim w=2u l=2u
xc8_232 top bot8 cap_cmim w=2u l=2u
xc8_233 top bot8 cap_cmim w=2u l=2u
xc8_234 top bot8 cap_cmim w=2u l=2u
xc8_235 top bot8 cap_cmim w=2u l=2u
xc8_236 top bot8 cap_cmim w=2u l=2u
xc8_237 top bot8 cap_cmim w=2u l=2u
xc8_238 top bot8 cap_cmim w=2u l=2u
xc8_239 top bot8 cap_cmim w=2u l=2u
xc8_240 top bot8 cap_cmim w=2u l=2u
xc8_241 top bot8 cap_cmim w=2u l=2u
xc8_242 top bot8 cap_cmim w=2u l=2u
xc8_243 top bot8 cap_cmim w=2u l=2u
xc8_244 top bot8 cap_cmim w=2u l=2u
xc8_245 top bot8 cap_cmim w=2u l=2u
xc8_246 top bot8 cap_cmim w=2u l=2u
xc8_247 top bot8 cap_cmim w=2u l=2u
xc8_248 top bot8 cap_cmim w=2u l=2u
xc8_249 top bot8 cap_cmim w=2u l=2u
xc8_250 top bot8 cap_cmim w=2u l=2u
xc8_251 top bot8 cap_cmim w=2u l=2u
xc8_252 top bot8 cap_cmim w=2u l=2u
xc8_253 top bot8 cap_cmim w=2u l=2u
xc8_254 top bot8 cap_cmim w=2u l=2u
xc8_255 top bot8 cap_cmim w=2u l=2u
xs8 vin vg bot8 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xup8 bot8 pu8 vref vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xdn8 bot8 pd8 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnand8a pu8 d8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand8b pu8 sampb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand8c pu8 d8 nand8 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand8d nand8 sampb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnor8a nor8 samp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnor8b pd8 d8 nor8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnor8c pd8 d8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnor8d pd8 samp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 7
xc7_0 top bot7 cap_cmim w=2u l=2u
xc7_1 top bot7 cap_cmim w=2u l=2u
xc7_2 top bot7 cap_cmim w=2u l=2u
xc7_3 top bot7 cap_cmim w=2u l=2u
xc7_4 top bot7 cap_cmim w=2u l=2u
xc7_5 top bot7 cap_cmim w=2u l=2u
xc7_6 top bot7 cap_cmim w=2u l=2u
xc7_7 top bot7 cap_cmim w=2u l=2u
xc7_8 top bot7 cap_cmim w=2u l=2u
xc7_9 top bot7 cap_cmim w=2u l=2u
xc7_10 top bot7 cap_cmim w=2u l=2u
xc7_11 top bot7 cap_cmim w=2u l=2u
xc7_12 top bot7 cap_cmim w=2u l=2u
xc7_13 top bot7 cap_cmim w=2u l=2u
xc7_14 top bot7 cap_cmim w=2u l=2u
xc7_15 top bot7 cap_cmim w=2u l=2u
xc7_16 top bot7 cap_cmim w=2u l=2u
xc7_17 top bot7 cap_cmim w=2u l=2u
xc7_18 top bot7 cap_cmim w=2u l=2u
xc7_19 top bot7 cap_cmim w=2u l=2u
xc7_20 top bot7 cap_cmim w=2u l=2u
xc7_21 top bot7 cap_cmim w=2u l=2u
xc7_22 top bot7 cap_cmim w=2u l=2u
xc7_23 top bot7 cap_cmim w=2u l=2u
xc7_24 top bot7 cap_cmim w=2u l=2u
xc7_25 top bot7 cap_cmim w=2u l=2u
xc7_26 top bot7 cap_cmim w=2u l=2u
xc7_27 top bot7 cap_cmim w=2u l=2u
xc7_28 top bot7 cap_cmim w=2u l=2u
xc7_29 top bot7 cap_cmim w=2u l=2u
xc7_30 top bot7 cap_cmim w=2u l=2u
xc7_31 top bot7 cap_cmim w=2u l=2u
xc7_32 top bot7 cap_cmim w=2u l=2u
xc7_33 top bot7 cap_cmim w=2u l=2u
xc7_34 top bot7 cap_cmim w=2u l=2u
xc7_35 top bot7 cap_cmim w=2u l=2u
xc7_36 top bot7 cap_cmim w=2u l=2u
xc7_37 top bot7 cap_cmim w=2u l=2u
xc7_38 top bot7 cap_cmim w=2u l=2u
xc7_39 top bot7 cap_cmim w=2u l=2u
xc7_40 top bot7 cap_cmim w=2u l=2u
xc7_41 top bot7 cap_cmim w=2u l=2u
xc7_42 top bot7 cap_cmim w=2u l=2u
xc7_43 top bot7 cap_cmim w=2u l=2u
xc7_44 top bot7 cap_cmim w=2u l=2u
xc7_45 top bot7 cap_cmim w=2u l=2u
xc7_46 top bot7 cap_cmim w=2u l=2u
xc7_47 top bot7 cap_cmim w=2u l=2u
xc7_48 top bot7 cap_cmim w=2u l=2u
xc7_49 top bot7 cap_cmim w=2u l=2u
xc7_50 top bot7 cap_cmim w=2u l=2u
xc7_51 top bot7 cap_cmim w=2u l=2u
xc7_52 top bot7 cap_cmim w=2u l=2u
xc7_53 top bot7 cap_cmim w=2u l=2u
xc7_54 top bot7 cap_cmim w=2u l=2u
xc7_55 top bot7 cap_cmim w=2u l=2u
xc7_56 top bot7 cap_cmim w=2u l=2u
xc7_57 top bot7 cap_cmim w=2u l=2u
xc7_58 top bot7 cap_cmim w=2u l=2u
xc7_59 top bot7 cap_cmim w=2u l=2u
xc7_60 top bot7 cap_cmim w=2u l=2u
xc7_61 top bot7 cap_cmim w=2u l=2u
xc7_62 top bot7 cap_cmim w=2u l=2u
xc7_63 top bot7 cap_cmim w=2u l=2u
xc7_64 top bot7 cap_cmim w=2u l=2u
xc7_65 top bot7 cap_cmim w=2u l=2u
xc7_66 top bot7 cap_cmim w=2u l=2u
xc7_67 top bot7 cap_cmim w=2u l=2u
xc7_68 top bot7 cap_cmim w=2u l=2u
xc7_69 top bot7 cap_cmim w=2u l=2u
xc7_70 top bot7 cap_cmim w=2u l=2u
xc7_71 top bot7 cap_cmim w=2u l=2u
xc7_72 top bot7 cap_cmim w=2u l=2u
xc7_73 top bot7 cap_cmim w=2u l=2u
xc7_74 top bot7 cap_cmim w=2u l=2u
xc7_75 top bot7 cap_cmim w=2u l=2u
xc7_76 top bot7 cap_cmim w=2u l=2u
xc7_77 top bot7 cap_cmim w=2u l=2u
xc7_78 top bot7 cap_cmim w=2u l=2u
xc7_79 top bot7 cap_cmim w=2u l=2u
xc7_80 top bot7 cap_cmim w=2u l=2u
xc7_81 top bot7 cap_cmim w=2u l=2u
xc7_82 top bot7 cap_cmim w=2u l=2u
xc7_83 top bot7 cap_cmim w=2u l=2u
xc7_84 top bot7 cap_cmim w=2u l=2u
xc7_85 top bot7 cap_cmim w=2u l=2u
xc7_86 top bot7 cap_cmim w=2u l=2u
xc7_87 top bot7 cap_cmim w=2u l=2u
xc7_88 top bot7 cap_cmim w=2u l=2u
xc7_89 top bot7 cap_cmim w=2u l=2u
xc7_90 top bot7 cap_cmim w=2u l=2u
xc7_91 top bot7 cap_cmim w=2u l=2u
xc7_92 top bot7 cap_cmim w=2u l=2u
xc7_93 top bot7 cap_cmim w=2u l=2u
xc7_94 top bot7 cap_cmim w=2u l=2u
xc7_95 top bot7 cap_cmim w=2u l=2u
xc7_96 top bot7 cap_cmim w=2u l=2u
xc7_97 top bot7 cap_cmim w=2u l=2u
xc7_98 top bot7 cap_cmim w=2u l=2u
xc7_99 top bot7 cap_cmim w=2u l=2u
xc7_100 top bot7 cap_cmim w=2u l=2u
xc7_101 top bot7 cap_cmim w=2u l=2u
xc7_102 top bot7 cap_cmim w=2u l=2u
xc7_103 top bot7 cap_cmim w=2u l=2u
xc7_104 top bot7 cap_cmim w=2u l=2u
xc7_105 top bot7 cap_cmim w=2u l=2u
xc7_106 top bot7 cap_cmim w=2u l=2u
xc7_107 top bot7 cap_cmim w=2u l=2u
xc7_108 top bot7 cap_cmim w=2u l=2u
xc7_109 top bot7 cap_cmim w=2u l=2u
xc7_110 top bot7 cap_cmim w=2u l=2u
xc7_111 top bot7 cap_cmim w=2u l=2u
xc7_112 top bot7 cap_cmim w=2u l=2u
xc7_113 top bot7 cap_cmim w=2u l=2u
xc7_114 top bot7 cap_cmim w=2u l=2u
xc7_115 top bot7 cap_cmim w=2u l=2u
xc7_116 top bot7 cap_cmim w=2u l=2u
xc7_117 top bot7 cap_cmim w=2u l=2u
xc7_118 top bot7 cap_cmim w=2u l=2u
xc7_119 top bot7 cap_cmim w=2u l=2u
xc7_120 top bot7 cap_cmim w=2u l=2u
xc7_121 top bot7 cap_cmim w=2u l=2u
xc7_122 top bot7 cap_cmim w=2u l=2u
xc7_123 top bot7 cap_cmim w=2u l=2u
xc7_124 top bot7 cap_cmim w=2u l=2u
xc7_125 top bot7 cap_cmim w=2u l=2u
xc7_126 top bot7 cap_cmim w=2u l=2u
xc7_127 top bot7 cap_cmim w=2u l=2u
xs7 vin vg bot7 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xup7 bot7 pu7 vref vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xdn7 bot7 pd7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnand7a pu7 d7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnand7b pu7 sampb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnand7c pu7 d7 nand7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnand7d nand7 sampb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnor7a nor7 samp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnor7b pd7 d7 nor7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnor7c pd7 d7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnor7d pd7 samp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 6
xc6_0 top bot6 cap_cmim w=2u l=2u
xc6_1 top bot6 cap_cmim w=2u l=2u
xc6_2 top bot6 cap_cmim w=2u l=2u
xc6_3 top bot6 cap_cmim w=2u l=2u
xc6_4 top bot6 cap_cmim w=2u l=2u
xc6_5 top bot6 cap_cmim w=2u l=2u
xc6_6 top bot6 cap_cmim w=2u l=2u
xc6_7 top bot6 cap_cmim w=2u l=2u
xc6_8 top bot6 cap_cmim w=2u l=2u
xc6_9 top bot6 cap_cmim w=2u l=2u
xc6_10 top bot6 cap_cmim w=2u l=2u
xc6_11 top bot6 cap_cmim w=2u l=2u
xc6_12 top bot6 cap_cmim w=2u l=2u
xc6_13 top bot6 cap_cmim w=2u l=2u
xc6_14 top bot6 cap_cmim w=2u l=2u
xc6_15 top bot6 cap_cmim w=2u l=2u
xc6_16 top bot6 cap_cmim w=2u l=2u
xc6_17 top bot6 cap_cmim w=2u l=2u
xc6_18 top bot6 cap_cmim w=2u l=2u
xc6_19 top bot6 cap_cmim w=2u l=2u
xc6_20 top bot6 cap_cmim w=2u l=2u
xc6_21 top bot6 cap_cmim w=2u l=2u
xc6_22 top bot6 cap_cmim w=2u l=2u
xc6_23 top bot6 cap_cmim w=2u l=2u
xc6_24 top bot6 cap_cmim w=2u l=2u
xc6_25 top bot6 cap_cmim w=2u l=2u
xc6_26 top bot6 cap_cmim w=2u l=2u
xc6_27 top bot6 cap_cmim w=2u l=2u
xc6_28 top bot6 cap_cmim w=2u l=2u
xc6_29 top bot6 cap_cmim w=2u l=2u
xc6_30 top bot6 cap_cmim w=2u l=2u
xc6_31 top bot6 cap_cmim w=2u l=2u
xc6_32 top bot6 cap_cmim w=2u l=2u
xc6_33 top bot6 cap_cmim w=2u l=2u
xc6_34 top bot6 cap_cmim w=2u l=2u
xc6_35 top bot6 cap_cmim w=2u l=2u
xc6_36 top bot6 cap_cmim w=2u l=2u
xc6_37 top bot6 cap_cmim w=2u l=2u
xc6_38 top bot6 cap_cmim w=2u l=2u
xc6_39 top bot6 cap_cmim w=2u l=2u
xc6_40 top bot6 cap_cmim w=2u l=2u
xc6_41 top bot6 cap_cmim w=2u l=2u
xc6_42 top bot6 cap_cmim w=2u l=2u
xc6_43 top bot6 cap_cmim w=2u l=2u
xc6_44 top bot6 cap_cmim w=2u l=2u
xc6_45 top bot6 cap_cmim w=2u l=2u
xc6_46 top bot6 cap_cmim w=2u l=2u
xc6_47 top bot6 cap_cmim w=2u l=2u
xc6_48 top bot6 cap_cmim w=2u l=2u
xc6_49 top bot6 cap_cmim w=2u l=2u
xc6_50 top bot6 cap_cmim w=2u l=2u
xc6_51 top bot6 cap_cmim w=2u l=2u
xc6_52 top bot6 cap_cmim w=2u l=2u
xc6_53 top bot6 cap_cmim w=2u l=2u
xc6_54 top bot6 cap_cmim w=2u l=2u
xc6_55 top bot6 cap_cmim w=2u l=2u
xc6_56 top bot6 cap_cmim w=2u l=2u
xc6_57 top bot6 cap_cmim w=2u l=2u
xc6_58 top bot6 cap_cmim w=2u l=2u
xc6_59 top bot6 cap_cmim w=2u l=2u
xc6_60 top bot6 cap_cmim w=2u l=2u
xc6_61 top bot6 cap_cmim w=2u l=2u
xc6_62 top bot6 cap_cmim w=2u l=2u
xc6_63 top bot6 cap_cmim w=2u l=2u
xs6 vin vg bot6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup6 bot6 pu6 vref vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn6 bot6 pd6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnand6a pu6 d6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand6b pu6 sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand6c pu6 d6 nand6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand6d nand6 sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor6a nor6 samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor6b pd6 d6 nor6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor6c pd6 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor6d pd6 samp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 5
xc5_0 top bot5 cap_cmim w=2u l=2u
xc5_1 top bot5 cap_cmim w=2u l=2u
xc5_2 top bot5 cap_cmim w=2u l=2u
xc5_3 top bot5 cap_cmim w=2u l=2u
xc5_4 top bot5 cap_cmim w=2u l=2u
xc5_5 top bot5 cap_cmim w=2u l=2u
xc5_6 top bot5 cap_cmim w=2u l=2u
xc5_7 top bot5 cap_cmim w=2u l=2u
xc5_8 top bot5 cap_cmim w=2u l=2u
xc5_9 top bot5 cap_cmim w=2u l=2u
xc5_10 top bot5 cap_cmim w=2u l=2u
xc5_11 top bot5 cap_cmim w=2u l=2u
xc5_12 top bot5 cap_cmim w=2u l=2u
xc5_13 top bot5 cap_cmim w=2u l=2u
xc5_14 top bot5 cap_cmim w=2u l=2u
xc5_15 top bot5 cap_cmim w=2u l=2u
xc5_16 top bot5 cap_cmim w=2u l=2u
xc5_17 top bot5 cap_cmim w=2u l=2u
xc5_18 top bot5 cap_cmim w=2u l=2u
xc5_19 top bot5 cap_cmim w=2u l=2u
xc5_20 top bot5 cap_cmim w=2u l=2u
xc5_21 top bot5 cap_cmim w=2u l=2u
xc5_22 top bot5 cap_cmim w=2u l=2u
xc5_23 top bot5 cap_cmim w=2u l=2u
xc5_24 top bot5 cap_cmim w=2u l=2u
xc5_25 top bot5 cap_cmim w=2u l=2u
xc5_26 top bot5 cap_cmim w=2u l=2u
xc5_27 top bot5 cap_cmim w=2u l=2u
xc5_28 top bot5 cap_cmim w=2u l=2u
xc5_29 top bot5 cap_cmim w=2u l=2u
xc5_30 top bot5 cap_cmim w=2u l=2u
xc5_31 top bot5 cap_cmim w=2u l=2u
xs5 vin vg bot5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup5 bot5 pu5 vref vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdn5 bot5 pd5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand5a pu5 d5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand5b pu5 sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand5c pu5 d5 nand5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand5d nand5 sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor5a nor5 samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor5b pd5 d5 nor5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor5c pd5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor5d pd5 samp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 4
xc4_0 top bot4 cap_cmim w=2u l=2u
xc4_1 top bot4 cap_cmim w=2u l=2u
xc4_2 top bot4 cap_cmim w=2u l=2u
xc4_3 top bot4 cap_cmim w=2u l=2u
xc4_4 top bot4 cap_cmim w=2u l=2u
xc4_5 top bot4 cap_cmim w=2u l=2u
xc4_6 top bot4 cap_cmim w=2u l=2u
xc4_7 top bot4 cap_cmim w=2u l=2u
xc4_8 top bot4 cap_cmim w=2u l=2u
xc4_9 top bot4 cap_cmim w=2u l=2u
xc4_10 top bot4 cap_cmim w=2u l=2u
xc4_11 top bot4 cap_cmim w=2u l=2u
xc4_12 top bot4 cap_cmim w=2u l=2u
xc4_13 top bot4 cap_cmim w=2u l=2u
xc4_14 top bot4 cap_cmim w=2u l=2u
xc4_15 top bot4 cap_cmim w=2u l=2u
xs4 vin vg bot4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup4 bot4 pu4 vref vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
xdn4 bot4 pd4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand4a pu4 d4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand4b pu4 sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand4c pu4 d4 nand4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand4d nand4 sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor4a nor4 samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor4b pd4 d4 nor4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor4c pd4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor4d pd4 samp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 3
xc3_0 top bot3 cap_cmim w=2u l=2u
xc3_1 top bot3 cap_cmim w=2u l=2u
xc3_2 top bot3 cap_cmim w=2u l=2u
xc3_3 top bot3 cap_cmim w=2u l=2u
xc3_4 top bot3 cap_cmim w=2u l=2u
xc3_5 top bot3 cap_cmim w=2u l=2u
xc3_6 top bot3 cap_cmim w=2u l=2u
xc3_7 top bot3 cap_cmim w=2u l=2u
xs3 vin vg bot3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup3 bot3 pu3 vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn3 bot3 pd3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand3a pu3 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand3b pu3 sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand3c pu3 d3 nand3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand3d nand3 sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor3a nor3 samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor3b pd3 d3 nor3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor3c pd3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor3d pd3 samp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 2
xc2_0 top bot2 cap_cmim w=2u l=2u
xc2_1 top bot2 cap_cmim w=2u l=2u
xc2_2 top bot2 cap_cmim w=2u l=2u
xc2_3 top bot2 cap_cmim w=2u l=2u
xs2 vin vg bot2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup2 bot2 pu2 vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn2 bot2 pd2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand2a pu2 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand2b pu2 sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand2c pu2 d2 nand2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand2d nand2 sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor2a nor2 samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor2b pd2 d2 nor2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor2c pd2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor2d pd2 samp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 1
xc1_0 top bot1 cap_cmim w=2u l=2u
xc1_1 top bot1 cap_cmim w=2u l=2u
xs1 vin vg bot1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup1 bot1 pu1 vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn1 bot1 pd1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand1a pu1 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand1b pu1 sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand1c pu1 d1 nand1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand1d nand1 sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor1a nor1 samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor1b pd1 d1 nor1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor1c pd1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor1d pd1 samp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 0
xc0_0 top bot0 cap_cmim w=2u l=2u
xs0 vin vg bot0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup0 bot0 pu0 vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn0 bot0 pd0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand0a pu0 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand0b pu0 sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand0c pu0 d0 nand0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnand0d nand0 sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor0a nor0 samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor0b pd0 d0 nor0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor0c pd0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor0d pd0 samp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* dummy
xcd_0 top botd cap_cmim w=2u l=2u
xsd vin vg botd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xupd botd pud vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdnd botd pdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnandda pud dd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnanddb pud sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnanddc pud dd nandd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnanddd nandd sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnorda nord samp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnordb pdd dd nord vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnordc pdd dd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnordd pdd samp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OFFSET CAPACITOR
* The smallest square that the MIM width and area rules allow (1.15 um, 1.32 um2), 0.34 of a
* unit by capacitance. A quarter unit would need 0.974 um, below the 1.14 um minimum width.
xco top boto cap_cmim w=1.15u l=1.15u
xupo boto puo vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdno boto puo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnandoa puo do vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnandob puo sampb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnandoc puo do nando vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnandod nando sampb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends cdac
