.subckt stage1_feedback vdd vss vref in sum out ibias

* INPUT CAPACITOR C1
XC1_1 in sum cap_cmim w=25.8u l=25.8u ; 400 units of 1 pF, gain 40 dB with C2, gate shot noise into 360 pF at bcs
XC1_2 in sum cap_cmim w=25.8u l=25.8u
XC1_3 in sum cap_cmim w=25.8u l=25.8u
XC1_4 in sum cap_cmim w=25.8u l=25.8u
XC1_5 in sum cap_cmim w=25.8u l=25.8u
XC1_6 in sum cap_cmim w=25.8u l=25.8u
XC1_7 in sum cap_cmim w=25.8u l=25.8u
XC1_8 in sum cap_cmim w=25.8u l=25.8u
XC1_9 in sum cap_cmim w=25.8u l=25.8u
XC1_10 in sum cap_cmim w=25.8u l=25.8u
XC1_11 in sum cap_cmim w=25.8u l=25.8u
XC1_12 in sum cap_cmim w=25.8u l=25.8u
XC1_13 in sum cap_cmim w=25.8u l=25.8u
XC1_14 in sum cap_cmim w=25.8u l=25.8u
XC1_15 in sum cap_cmim w=25.8u l=25.8u
XC1_16 in sum cap_cmim w=25.8u l=25.8u
XC1_17 in sum cap_cmim w=25.8u l=25.8u
XC1_18 in sum cap_cmim w=25.8u l=25.8u
XC1_19 in sum cap_cmim w=25.8u l=25.8u
XC1_20 in sum cap_cmim w=25.8u l=25.8u
XC1_21 in sum cap_cmim w=25.8u l=25.8u
XC1_22 in sum cap_cmim w=25.8u l=25.8u
XC1_23 in sum cap_cmim w=25.8u l=25.8u
XC1_24 in sum cap_cmim w=25.8u l=25.8u
XC1_25 in sum cap_cmim w=25.8u l=25.8u
XC1_26 in sum cap_cmim w=25.8u l=25.8u
XC1_27 in sum cap_cmim w=25.8u l=25.8u
XC1_28 in sum cap_cmim w=25.8u l=25.8u
XC1_29 in sum cap_cmim w=25.8u l=25.8u
XC1_30 in sum cap_cmim w=25.8u l=25.8u
XC1_31 in sum cap_cmim w=25.8u l=25.8u
XC1_32 in sum cap_cmim w=25.8u l=25.8u
XC1_33 in sum cap_cmim w=25.8u l=25.8u
XC1_34 in sum cap_cmim w=25.8u l=25.8u
XC1_35 in sum cap_cmim w=25.8u l=25.8u
XC1_36 in sum cap_cmim w=25.8u l=25.8u
XC1_37 in sum cap_cmim w=25.8u l=25.8u
XC1_38 in sum cap_cmim w=25.8u l=25.8u
XC1_39 in sum cap_cmim w=25.8u l=25.8u
XC1_40 in sum cap_cmim w=25.8u l=25.8u
XC1_41 in sum cap_cmim w=25.8u l=25.8u
XC1_42 in sum cap_cmim w=25.8u l=25.8u
XC1_43 in sum cap_cmim w=25.8u l=25.8u
XC1_44 in sum cap_cmim w=25.8u l=25.8u
XC1_45 in sum cap_cmim w=25.8u l=25.8u
XC1_46 in sum cap_cmim w=25.8u l=25.8u
XC1_47 in sum cap_cmim w=25.8u l=25.8u
XC1_48 in sum cap_cmim w=25.8u l=25.8u
XC1_49 in sum cap_cmim w=25.8u l=25.8u
XC1_50 in sum cap_cmim w=25.8u l=25.8u
XC1_51 in sum cap_cmim w=25.8u l=25.8u
XC1_52 in sum cap_cmim w=25.8u l=25.8u
XC1_53 in sum cap_cmim w=25.8u l=25.8u
XC1_54 in sum cap_cmim w=25.8u l=25.8u
XC1_55 in sum cap_cmim w=25.8u l=25.8u
XC1_56 in sum cap_cmim w=25.8u l=25.8u
XC1_57 in sum cap_cmim w=25.8u l=25.8u
XC1_58 in sum cap_cmim w=25.8u l=25.8u
XC1_59 in sum cap_cmim w=25.8u l=25.8u
XC1_60 in sum cap_cmim w=25.8u l=25.8u
XC1_61 in sum cap_cmim w=25.8u l=25.8u
XC1_62 in sum cap_cmim w=25.8u l=25.8u
XC1_63 in sum cap_cmim w=25.8u l=25.8u
XC1_64 in sum cap_cmim w=25.8u l=25.8u
XC1_65 in sum cap_cmim w=25.8u l=25.8u
XC1_66 in sum cap_cmim w=25.8u l=25.8u
XC1_67 in sum cap_cmim w=25.8u l=25.8u
XC1_68 in sum cap_cmim w=25.8u l=25.8u
XC1_69 in sum cap_cmim w=25.8u l=25.8u
XC1_70 in sum cap_cmim w=25.8u l=25.8u
XC1_71 in sum cap_cmim w=25.8u l=25.8u
XC1_72 in sum cap_cmim w=25.8u l=25.8u
XC1_73 in sum cap_cmim w=25.8u l=25.8u
XC1_74 in sum cap_cmim w=25.8u l=25.8u
XC1_75 in sum cap_cmim w=25.8u l=25.8u
XC1_76 in sum cap_cmim w=25.8u l=25.8u
XC1_77 in sum cap_cmim w=25.8u l=25.8u
XC1_78 in sum cap_cmim w=25.8u l=25.8u
XC1_79 in sum cap_cmim w=25.8u l=25.8u
XC1_80 in sum cap_cmim w=25.8u l=25.8u
XC1_81 in sum cap_cmim w=25.8u l=25.8u
XC1_82 in sum cap_cmim w=25.8u l=25.8u
XC1_83 in sum cap_cmim w=25.8u l=25.8u
XC1_84 in sum cap_cmim w=25.8u l=25.8u
XC1_85 in sum cap_cmim w=25.8u l=25.8u
XC1_86 in sum cap_cmim w=25.8u l=25.8u
XC1_87 in sum cap_cmim w=25.8u l=25.8u
XC1_88 in sum cap_cmim w=25.8u l=25.8u
XC1_89 in sum cap_cmim w=25.8u l=25.8u
XC1_90 in sum cap_cmim w=25.8u l=25.8u
XC1_91 in sum cap_cmim w=25.8u l=25.8u
XC1_92 in sum cap_cmim w=25.8u l=25.8u
XC1_93 in sum cap_cmim w=25.8u l=25.8u
XC1_94 in sum cap_cmim w=25.8u l=25.8u
XC1_95 in sum cap_cmim w=25.8u l=25.8u
XC1_96 in sum cap_cmim w=25.8u l=25.8u
XC1_97 in sum cap_cmim w=25.8u l=25.8u
XC1_98 in sum cap_cmim w=25.8u l=25.8u
XC1_99 in sum cap_cmim w=25.8u l=25.8u
XC1_100 in sum cap_cmim w=25.8u l=25.8u
XC1_101 in sum cap_cmim w=25.8u l=25.8u
XC1_102 in sum cap_cmim w=25.8u l=25.8u
XC1_103 in sum cap_cmim w=25.8u l=25.8u
XC1_104 in sum cap_cmim w=25.8u l=25.8u
XC1_105 in sum cap_cmim w=25.8u l=25.8u
XC1_106 in sum cap_cmim w=25.8u l=25.8u
XC1_107 in sum cap_cmim w=25.8u l=25.8u
XC1_108 in sum cap_cmim w=25.8u l=25.8u
XC1_109 in sum cap_cmim w=25.8u l=25.8u
XC1_110 in sum cap_cmim w=25.8u l=25.8u
XC1_111 in sum cap_cmim w=25.8u l=25.8u
XC1_112 in sum cap_cmim w=25.8u l=25.8u
XC1_113 in sum cap_cmim w=25.8u l=25.8u
XC1_114 in sum cap_cmim w=25.8u l=25.8u
XC1_115 in sum cap_cmim w=25.8u l=25.8u
XC1_116 in sum cap_cmim w=25.8u l=25.8u
XC1_117 in sum cap_cmim w=25.8u l=25.8u
XC1_118 in sum cap_cmim w=25.8u l=25.8u
XC1_119 in sum cap_cmim w=25.8u l=25.8u
XC1_120 in sum cap_cmim w=25.8u l=25.8u
XC1_121 in sum cap_cmim w=25.8u l=25.8u
XC1_122 in sum cap_cmim w=25.8u l=25.8u
XC1_123 in sum cap_cmim w=25.8u l=25.8u
XC1_124 in sum cap_cmim w=25.8u l=25.8u
XC1_125 in sum cap_cmim w=25.8u l=25.8u
XC1_126 in sum cap_cmim w=25.8u l=25.8u
XC1_127 in sum cap_cmim w=25.8u l=25.8u
XC1_128 in sum cap_cmim w=25.8u l=25.8u
XC1_129 in sum cap_cmim w=25.8u l=25.8u
XC1_130 in sum cap_cmim w=25.8u l=25.8u
XC1_131 in sum cap_cmim w=25.8u l=25.8u
XC1_132 in sum cap_cmim w=25.8u l=25.8u
XC1_133 in sum cap_cmim w=25.8u l=25.8u
XC1_134 in sum cap_cmim w=25.8u l=25.8u
XC1_135 in sum cap_cmim w=25.8u l=25.8u
XC1_136 in sum cap_cmim w=25.8u l=25.8u
XC1_137 in sum cap_cmim w=25.8u l=25.8u
XC1_138 in sum cap_cmim w=25.8u l=25.8u
XC1_139 in sum cap_cmim w=25.8u l=25.8u
XC1_140 in sum cap_cmim w=25.8u l=25.8u
XC1_141 in sum cap_cmim w=25.8u l=25.8u
XC1_142 in sum cap_cmim w=25.8u l=25.8u
XC1_143 in sum cap_cmim w=25.8u l=25.8u
XC1_144 in sum cap_cmim w=25.8u l=25.8u
XC1_145 in sum cap_cmim w=25.8u l=25.8u
XC1_146 in sum cap_cmim w=25.8u l=25.8u
XC1_147 in sum cap_cmim w=25.8u l=25.8u
XC1_148 in sum cap_cmim w=25.8u l=25.8u
XC1_149 in sum cap_cmim w=25.8u l=25.8u
XC1_150 in sum cap_cmim w=25.8u l=25.8u
XC1_151 in sum cap_cmim w=25.8u l=25.8u
XC1_152 in sum cap_cmim w=25.8u l=25.8u
XC1_153 in sum cap_cmim w=25.8u l=25.8u
XC1_154 in sum cap_cmim w=25.8u l=25.8u
XC1_155 in sum cap_cmim w=25.8u l=25.8u
XC1_156 in sum cap_cmim w=25.8u l=25.8u
XC1_157 in sum cap_cmim w=25.8u l=25.8u
XC1_158 in sum cap_cmim w=25.8u l=25.8u
XC1_159 in sum cap_cmim w=25.8u l=25.8u
XC1_160 in sum cap_cmim w=25.8u l=25.8u
XC1_161 in sum cap_cmim w=25.8u l=25.8u
XC1_162 in sum cap_cmim w=25.8u l=25.8u
XC1_163 in sum cap_cmim w=25.8u l=25.8u
XC1_164 in sum cap_cmim w=25.8u l=25.8u
XC1_165 in sum cap_cmim w=25.8u l=25.8u
XC1_166 in sum cap_cmim w=25.8u l=25.8u
XC1_167 in sum cap_cmim w=25.8u l=25.8u
XC1_168 in sum cap_cmim w=25.8u l=25.8u
XC1_169 in sum cap_cmim w=25.8u l=25.8u
XC1_170 in sum cap_cmim w=25.8u l=25.8u
XC1_171 in sum cap_cmim w=25.8u l=25.8u
XC1_172 in sum cap_cmim w=25.8u l=25.8u
XC1_173 in sum cap_cmim w=25.8u l=25.8u
XC1_174 in sum cap_cmim w=25.8u l=25.8u
XC1_175 in sum cap_cmim w=25.8u l=25.8u
XC1_176 in sum cap_cmim w=25.8u l=25.8u
XC1_177 in sum cap_cmim w=25.8u l=25.8u
XC1_178 in sum cap_cmim w=25.8u l=25.8u
XC1_179 in sum cap_cmim w=25.8u l=25.8u
XC1_180 in sum cap_cmim w=25.8u l=25.8u
XC1_181 in sum cap_cmim w=25.8u l=25.8u
XC1_182 in sum cap_cmim w=25.8u l=25.8u
XC1_183 in sum cap_cmim w=25.8u l=25.8u
XC1_184 in sum cap_cmim w=25.8u l=25.8u
XC1_185 in sum cap_cmim w=25.8u l=25.8u
XC1_186 in sum cap_cmim w=25.8u l=25.8u
XC1_187 in sum cap_cmim w=25.8u l=25.8u
XC1_188 in sum cap_cmim w=25.8u l=25.8u
XC1_189 in sum cap_cmim w=25.8u l=25.8u
XC1_190 in sum cap_cmim w=25.8u l=25.8u
XC1_191 in sum cap_cmim w=25.8u l=25.8u
XC1_192 in sum cap_cmim w=25.8u l=25.8u
XC1_193 in sum cap_cmim w=25.8u l=25.8u
XC1_194 in sum cap_cmim w=25.8u l=25.8u
XC1_195 in sum cap_cmim w=25.8u l=25.8u
XC1_196 in sum cap_cmim w=25.8u l=25.8u
XC1_197 in sum cap_cmim w=25.8u l=25.8u
XC1_198 in sum cap_cmim w=25.8u l=25.8u
XC1_199 in sum cap_cmim w=25.8u l=25.8u
XC1_200 in sum cap_cmim w=25.8u l=25.8u
XC1_201 in sum cap_cmim w=25.8u l=25.8u
XC1_202 in sum cap_cmim w=25.8u l=25.8u
XC1_203 in sum cap_cmim w=25.8u l=25.8u
XC1_204 in sum cap_cmim w=25.8u l=25.8u
XC1_205 in sum cap_cmim w=25.8u l=25.8u
XC1_206 in sum cap_cmim w=25.8u l=25.8u
XC1_207 in sum cap_cmim w=25.8u l=25.8u
XC1_208 in sum cap_cmim w=25.8u l=25.8u
XC1_209 in sum cap_cmim w=25.8u l=25.8u
XC1_210 in sum cap_cmim w=25.8u l=25.8u
XC1_211 in sum cap_cmim w=25.8u l=25.8u
XC1_212 in sum cap_cmim w=25.8u l=25.8u
XC1_213 in sum cap_cmim w=25.8u l=25.8u
XC1_214 in sum cap_cmim w=25.8u l=25.8u
XC1_215 in sum cap_cmim w=25.8u l=25.8u
XC1_216 in sum cap_cmim w=25.8u l=25.8u
XC1_217 in sum cap_cmim w=25.8u l=25.8u
XC1_218 in sum cap_cmim w=25.8u l=25.8u
XC1_219 in sum cap_cmim w=25.8u l=25.8u
XC1_220 in sum cap_cmim w=25.8u l=25.8u
XC1_221 in sum cap_cmim w=25.8u l=25.8u
XC1_222 in sum cap_cmim w=25.8u l=25.8u
XC1_223 in sum cap_cmim w=25.8u l=25.8u
XC1_224 in sum cap_cmim w=25.8u l=25.8u
XC1_225 in sum cap_cmim w=25.8u l=25.8u
XC1_226 in sum cap_cmim w=25.8u l=25.8u
XC1_227 in sum cap_cmim w=25.8u l=25.8u
XC1_228 in sum cap_cmim w=25.8u l=25.8u
XC1_229 in sum cap_cmim w=25.8u l=25.8u
XC1_230 in sum cap_cmim w=25.8u l=25.8u
XC1_231 in sum cap_cmim w=25.8u l=25.8u
XC1_232 in sum cap_cmim w=25.8u l=25.8u
XC1_233 in sum cap_cmim w=25.8u l=25.8u
XC1_234 in sum cap_cmim w=25.8u l=25.8u
XC1_235 in sum cap_cmim w=25.8u l=25.8u
XC1_236 in sum cap_cmim w=25.8u l=25.8u
XC1_237 in sum cap_cmim w=25.8u l=25.8u
XC1_238 in sum cap_cmim w=25.8u l=25.8u
XC1_239 in sum cap_cmim w=25.8u l=25.8u
XC1_240 in sum cap_cmim w=25.8u l=25.8u
XC1_241 in sum cap_cmim w=25.8u l=25.8u
XC1_242 in sum cap_cmim w=25.8u l=25.8u
XC1_243 in sum cap_cmim w=25.8u l=25.8u
XC1_244 in sum cap_cmim w=25.8u l=25.8u
XC1_245 in sum cap_cmim w=25.8u l=25.8u
XC1_246 in sum cap_cmim w=25.8u l=25.8u
XC1_247 in sum cap_cmim w=25.8u l=25.8u
XC1_248 in sum cap_cmim w=25.8u l=25.8u
XC1_249 in sum cap_cmim w=25.8u l=25.8u
XC1_250 in sum cap_cmim w=25.8u l=25.8u
XC1_251 in sum cap_cmim w=25.8u l=25.8u
XC1_252 in sum cap_cmim w=25.8u l=25.8u
XC1_253 in sum cap_cmim w=25.8u l=25.8u
XC1_254 in sum cap_cmim w=25.8u l=25.8u
XC1_255 in sum cap_cmim w=25.8u l=25.8u
XC1_256 in sum cap_cmim w=25.8u l=25.8u
XC1_257 in sum cap_cmim w=25.8u l=25.8u
XC1_258 in sum cap_cmim w=25.8u l=25.8u
XC1_259 in sum cap_cmim w=25.8u l=25.8u
XC1_260 in sum cap_cmim w=25.8u l=25.8u
XC1_261 in sum cap_cmim w=25.8u l=25.8u
XC1_262 in sum cap_cmim w=25.8u l=25.8u
XC1_263 in sum cap_cmim w=25.8u l=25.8u
XC1_264 in sum cap_cmim w=25.8u l=25.8u
XC1_265 in sum cap_cmim w=25.8u l=25.8u
XC1_266 in sum cap_cmim w=25.8u l=25.8u
XC1_267 in sum cap_cmim w=25.8u l=25.8u
XC1_268 in sum cap_cmim w=25.8u l=25.8u
XC1_269 in sum cap_cmim w=25.8u l=25.8u
XC1_270 in sum cap_cmim w=25.8u l=25.8u
XC1_271 in sum cap_cmim w=25.8u l=25.8u
XC1_272 in sum cap_cmim w=25.8u l=25.8u
XC1_273 in sum cap_cmim w=25.8u l=25.8u
XC1_274 in sum cap_cmim w=25.8u l=25.8u
XC1_275 in sum cap_cmim w=25.8u l=25.8u
XC1_276 in sum cap_cmim w=25.8u l=25.8u
XC1_277 in sum cap_cmim w=25.8u l=25.8u
XC1_278 in sum cap_cmim w=25.8u l=25.8u
XC1_279 in sum cap_cmim w=25.8u l=25.8u
XC1_280 in sum cap_cmim w=25.8u l=25.8u
XC1_281 in sum cap_cmim w=25.8u l=25.8u
XC1_282 in sum cap_cmim w=25.8u l=25.8u
XC1_283 in sum cap_cmim w=25.8u l=25.8u
XC1_284 in sum cap_cmim w=25.8u l=25.8u
XC1_285 in sum cap_cmim w=25.8u l=25.8u
XC1_286 in sum cap_cmim w=25.8u l=25.8u
XC1_287 in sum cap_cmim w=25.8u l=25.8u
XC1_288 in sum cap_cmim w=25.8u l=25.8u
XC1_289 in sum cap_cmim w=25.8u l=25.8u
XC1_290 in sum cap_cmim w=25.8u l=25.8u
XC1_291 in sum cap_cmim w=25.8u l=25.8u
XC1_292 in sum cap_cmim w=25.8u l=25.8u
XC1_293 in sum cap_cmim w=25.8u l=25.8u
XC1_294 in sum cap_cmim w=25.8u l=25.8u
XC1_295 in sum cap_cmim w=25.8u l=25.8u
XC1_296 in sum cap_cmim w=25.8u l=25.8u
XC1_297 in sum cap_cmim w=25.8u l=25.8u
XC1_298 in sum cap_cmim w=25.8u l=25.8u
XC1_299 in sum cap_cmim w=25.8u l=25.8u
XC1_300 in sum cap_cmim w=25.8u l=25.8u
XC1_301 in sum cap_cmim w=25.8u l=25.8u
XC1_302 in sum cap_cmim w=25.8u l=25.8u
XC1_303 in sum cap_cmim w=25.8u l=25.8u
XC1_304 in sum cap_cmim w=25.8u l=25.8u
XC1_305 in sum cap_cmim w=25.8u l=25.8u
XC1_306 in sum cap_cmim w=25.8u l=25.8u
XC1_307 in sum cap_cmim w=25.8u l=25.8u
XC1_308 in sum cap_cmim w=25.8u l=25.8u
XC1_309 in sum cap_cmim w=25.8u l=25.8u
XC1_310 in sum cap_cmim w=25.8u l=25.8u
XC1_311 in sum cap_cmim w=25.8u l=25.8u
XC1_312 in sum cap_cmim w=25.8u l=25.8u
XC1_313 in sum cap_cmim w=25.8u l=25.8u
XC1_314 in sum cap_cmim w=25.8u l=25.8u
XC1_315 in sum cap_cmim w=25.8u l=25.8u
XC1_316 in sum cap_cmim w=25.8u l=25.8u
XC1_317 in sum cap_cmim w=25.8u l=25.8u
XC1_318 in sum cap_cmim w=25.8u l=25.8u
XC1_319 in sum cap_cmim w=25.8u l=25.8u
XC1_320 in sum cap_cmim w=25.8u l=25.8u
XC1_321 in sum cap_cmim w=25.8u l=25.8u
XC1_322 in sum cap_cmim w=25.8u l=25.8u
XC1_323 in sum cap_cmim w=25.8u l=25.8u
XC1_324 in sum cap_cmim w=25.8u l=25.8u
XC1_325 in sum cap_cmim w=25.8u l=25.8u
XC1_326 in sum cap_cmim w=25.8u l=25.8u
XC1_327 in sum cap_cmim w=25.8u l=25.8u
XC1_328 in sum cap_cmim w=25.8u l=25.8u
XC1_329 in sum cap_cmim w=25.8u l=25.8u
XC1_330 in sum cap_cmim w=25.8u l=25.8u
XC1_331 in sum cap_cmim w=25.8u l=25.8u
XC1_332 in sum cap_cmim w=25.8u l=25.8u
XC1_333 in sum cap_cmim w=25.8u l=25.8u
XC1_334 in sum cap_cmim w=25.8u l=25.8u
XC1_335 in sum cap_cmim w=25.8u l=25.8u
XC1_336 in sum cap_cmim w=25.8u l=25.8u
XC1_337 in sum cap_cmim w=25.8u l=25.8u
XC1_338 in sum cap_cmim w=25.8u l=25.8u
XC1_339 in sum cap_cmim w=25.8u l=25.8u
XC1_340 in sum cap_cmim w=25.8u l=25.8u
XC1_341 in sum cap_cmim w=25.8u l=25.8u
XC1_342 in sum cap_cmim w=25.8u l=25.8u
XC1_343 in sum cap_cmim w=25.8u l=25.8u
XC1_344 in sum cap_cmim w=25.8u l=25.8u
XC1_345 in sum cap_cmim w=25.8u l=25.8u
XC1_346 in sum cap_cmim w=25.8u l=25.8u
XC1_347 in sum cap_cmim w=25.8u l=25.8u
XC1_348 in sum cap_cmim w=25.8u l=25.8u
XC1_349 in sum cap_cmim w=25.8u l=25.8u
XC1_350 in sum cap_cmim w=25.8u l=25.8u
XC1_351 in sum cap_cmim w=25.8u l=25.8u
XC1_352 in sum cap_cmim w=25.8u l=25.8u
XC1_353 in sum cap_cmim w=25.8u l=25.8u
XC1_354 in sum cap_cmim w=25.8u l=25.8u
XC1_355 in sum cap_cmim w=25.8u l=25.8u
XC1_356 in sum cap_cmim w=25.8u l=25.8u
XC1_357 in sum cap_cmim w=25.8u l=25.8u
XC1_358 in sum cap_cmim w=25.8u l=25.8u
XC1_359 in sum cap_cmim w=25.8u l=25.8u
XC1_360 in sum cap_cmim w=25.8u l=25.8u
XC1_361 in sum cap_cmim w=25.8u l=25.8u
XC1_362 in sum cap_cmim w=25.8u l=25.8u
XC1_363 in sum cap_cmim w=25.8u l=25.8u
XC1_364 in sum cap_cmim w=25.8u l=25.8u
XC1_365 in sum cap_cmim w=25.8u l=25.8u
XC1_366 in sum cap_cmim w=25.8u l=25.8u
XC1_367 in sum cap_cmim w=25.8u l=25.8u
XC1_368 in sum cap_cmim w=25.8u l=25.8u
XC1_369 in sum cap_cmim w=25.8u l=25.8u
XC1_370 in sum cap_cmim w=25.8u l=25.8u
XC1_371 in sum cap_cmim w=25.8u l=25.8u
XC1_372 in sum cap_cmim w=25.8u l=25.8u
XC1_373 in sum cap_cmim w=25.8u l=25.8u
XC1_374 in sum cap_cmim w=25.8u l=25.8u
XC1_375 in sum cap_cmim w=25.8u l=25.8u
XC1_376 in sum cap_cmim w=25.8u l=25.8u
XC1_377 in sum cap_cmim w=25.8u l=25.8u
XC1_378 in sum cap_cmim w=25.8u l=25.8u
XC1_379 in sum cap_cmim w=25.8u l=25.8u
XC1_380 in sum cap_cmim w=25.8u l=25.8u
XC1_381 in sum cap_cmim w=25.8u l=25.8u
XC1_382 in sum cap_cmim w=25.8u l=25.8u
XC1_383 in sum cap_cmim w=25.8u l=25.8u
XC1_384 in sum cap_cmim w=25.8u l=25.8u
XC1_385 in sum cap_cmim w=25.8u l=25.8u
XC1_386 in sum cap_cmim w=25.8u l=25.8u
XC1_387 in sum cap_cmim w=25.8u l=25.8u
XC1_388 in sum cap_cmim w=25.8u l=25.8u
XC1_389 in sum cap_cmim w=25.8u l=25.8u
XC1_390 in sum cap_cmim w=25.8u l=25.8u
XC1_391 in sum cap_cmim w=25.8u l=25.8u
XC1_392 in sum cap_cmim w=25.8u l=25.8u
XC1_393 in sum cap_cmim w=25.8u l=25.8u
XC1_394 in sum cap_cmim w=25.8u l=25.8u
XC1_395 in sum cap_cmim w=25.8u l=25.8u
XC1_396 in sum cap_cmim w=25.8u l=25.8u
XC1_397 in sum cap_cmim w=25.8u l=25.8u
XC1_398 in sum cap_cmim w=25.8u l=25.8u
XC1_399 in sum cap_cmim w=25.8u l=25.8u
XC1_400 in sum cap_cmim w=25.8u l=25.8u

* FEEDBACK
XC2_1 out sum cap_cmim w=25.8u l=25.8u ; 4 units of 1 pF, ratio 100 to C1
XC2_2 out sum cap_cmim w=25.8u l=25.8u
XC2_3 out sum cap_cmim w=25.8u l=25.8u
XC2_4 out sum cap_cmim w=25.8u l=25.8u
XPR sum out vref ibias vdd vss pseudores

* GATE CURRENT RETURN
XDC vdd vss vref sum out ibias stage1_dcpath

* LOAD
XCL1 out vss cap_cmim w=12.91u l=12.91u ; 22 units of 250 fF, with the 18 units of stage 2 C1b, CL = 40 units (10 pF)
XCL2 out vss cap_cmim w=12.91u l=12.91u
XCL3 out vss cap_cmim w=12.91u l=12.91u
XCL4 out vss cap_cmim w=12.91u l=12.91u
XCL5 out vss cap_cmim w=12.91u l=12.91u
XCL6 out vss cap_cmim w=12.91u l=12.91u
XCL7 out vss cap_cmim w=12.91u l=12.91u
XCL8 out vss cap_cmim w=12.91u l=12.91u
XCL9 out vss cap_cmim w=12.91u l=12.91u
XCL10 out vss cap_cmim w=12.91u l=12.91u
XCL11 out vss cap_cmim w=12.91u l=12.91u
XCL12 out vss cap_cmim w=12.91u l=12.91u
XCL13 out vss cap_cmim w=12.91u l=12.91u
XCL14 out vss cap_cmim w=12.91u l=12.91u
XCL15 out vss cap_cmim w=12.91u l=12.91u
XCL16 out vss cap_cmim w=12.91u l=12.91u
XCL17 out vss cap_cmim w=12.91u l=12.91u
XCL18 out vss cap_cmim w=12.91u l=12.91u
XCL19 out vss cap_cmim w=12.91u l=12.91u
XCL20 out vss cap_cmim w=12.91u l=12.91u
XCL21 out vss cap_cmim w=12.91u l=12.91u
XCL22 out vss cap_cmim w=12.91u l=12.91u
.ends
