# Gate study

Written by studies/studygates.tcl (`make study-gates`) from doc/study-gates.csv. Every gate is built from its spec, extracted with `signoff extract` and run through the truth-table bench at typ_1p20V_25C and slow_1p08V_125C. Fingers are the larger bank's, and decision is the most fingers either bank conducts at a pattern whose sum is T or T - 1. A margin class that no pattern reaches is none. A row is met when errors, both margins and margin_ratio meet the specification's truth-table rows.

The limits chosen are fan-in 8, |weight| 3 and decision 11 fingers (synth/limits.tcl). The gates that failed a row are SG18, SG24, SG25, SG26, SG32, SG33, SG34.

| gate | inputs | T | fan-in | fingers | decision | corner | errors | margin at T, mV | at T - 1, mV | ratio | rows met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SG01 | A 1 B 1 C 1 | 1 | 3 | 6 | 2 | typ_1p20V_25C | 0 | 316.4 | 630.9 | 1.002 | yes |
| SG02 | A 1 B 1 C 1 | 2 | 3 | 6 | 4 | typ_1p20V_25C | 0 | 187.3 | 386.2 | 1.064 | yes |
| SG03 | A 1 B 1 C 1 | 3 | 3 | 6 | 6 | typ_1p20V_25C | 0 | 151.9 | 182.2 | 1.158 | yes |
| SG04 | A 2 B 1 C 1 | 1 | 4 | 8 | 2 | typ_1p20V_25C | 0 | 312.6 | 590.1 | 1.007 | yes |
| SG05 | A 2 B 1 C 1 | 2 | 4 | 8 | 4 | typ_1p20V_25C | 0 | 180.9 | 379.6 | 1.063 | yes |
| SG06 | A 2 B 1 C 1 | 3 | 4 | 8 | 6 | typ_1p20V_25C | 0 | 140.5 | 184.4 | 1.175 | yes |
| SG07 | A 2 B 1 C 1 | 4 | 4 | 8 | 8 | typ_1p20V_25C | 0 | 175.1 | 106.6 | 1.308 | yes |
| SG08 | A 3 B 1 C 1 | 1 | 5 | 10 | 2 | typ_1p20V_25C | 0 | 309.4 | 562.3 | 1.010 | yes |
| SG09 | A 3 B 1 C 1 | 2 | 5 | 10 | 4 | typ_1p20V_25C | 0 | 175.9 | 373.4 | 1.060 | yes |
| SG10 | A 3 B 1 C 1 | 3 | 5 | 10 | 6 | typ_1p20V_25C | 0 | 134.0 | 184.9 | 1.182 | yes |
| SG11 | A 3 B 1 C 1 | 4 | 5 | 10 | 8 | typ_1p20V_25C | 0 | 156.0 | 107.0 | 1.324 | yes |
| SG12 | A 3 B 1 C 1 | 5 | 5 | 10 | 10 | typ_1p20V_25C | 0 | 152.9 | 64.1 | 1.721 | yes |
| SG13 | A 3 B 2 C 1 | 1 | 6 | 12 | 2 | typ_1p20V_25C | 0 | 306.4 | 541.8 | 1.000 | yes |
| SG14 | A 3 B 2 C 1 | 2 | 6 | 12 | 4 | typ_1p20V_25C | 0 | 171.4 | 368.1 | 1.058 | yes |
| SG15 | A 3 B 2 C 1 | 3 | 6 | 12 | 6 | typ_1p20V_25C | 0 | 128.2 | 185.1 | 1.187 | yes |
| SG16 | A 3 B 2 C 1 | 4 | 6 | 12 | 8 | typ_1p20V_25C | 0 | 134.0 | 106.9 | 1.335 | yes |
| SG17 | A 3 B 2 C 1 | 5 | 6 | 12 | 10 | typ_1p20V_25C | 0 | 142.9 | 63.9 | 1.718 | yes |
| SG18 | A 3 B 2 C 1 | 6 | 6 | 12 | 12 | typ_1p20V_25C | 0 | 0.0 | 55.4 | 0.000 | no |
| SG19 | A 3 B 3 C 2 | 1 | 8 | 16 | 1 | typ_1p20V_25C | 0 | none | 512.8 | 1.024 | yes |
| SG20 | A 3 B 3 C 2 | 2 | 8 | 16 | 4 | typ_1p20V_25C | 0 | 162.8 | none | 1.074 | yes |
| SG21 | A 3 B 3 C 2 | 3 | 8 | 16 | 6 | typ_1p20V_25C | 0 | 117.2 | 187.9 | 1.214 | yes |
| SG22 | A 3 B 3 C 2 | 4 | 8 | 16 | 7 | typ_1p20V_25C | 0 | none | 109.4 | 1.392 | yes |
| SG23 | A 3 B 3 C 2 | 5 | 8 | 16 | 10 | typ_1p20V_25C | 0 | 113.3 | none | 5.776 | yes |
| SG24 | A 3 B 3 C 2 | 6 | 8 | 16 | 12 | typ_1p20V_25C | 0 | 0.0 | 91.9 | 0.000 | no |
| SG25 | A 3 B 3 C 2 | 7 | 8 | 16 | 13 | typ_1p20V_25C | 0 | none | 0.0 | 0.000 | no |
| SG26 | A 3 B 3 C 2 | 8 | 8 | 16 | 16 | typ_1p20V_25C | 0 | 0.0 | none | 0.000 | no |
| SG27 | A 2 B 2 C 2 D 2 | 1 | 8 | 16 | 1 | typ_1p20V_25C | 0 | none | 512.8 | 1.024 | yes |
| SG28 | A 2 B 2 C 2 D 2 | 2 | 8 | 16 | 4 | typ_1p20V_25C | 0 | 162.8 | none | 1.074 | yes |
| SG29 | A 2 B 2 C 2 D 2 | 3 | 8 | 16 | 5 | typ_1p20V_25C | 0 | none | 188.0 | 1.215 | yes |
| SG30 | A 2 B 2 C 2 D 2 | 4 | 8 | 16 | 8 | typ_1p20V_25C | 0 | 107.8 | none | 2.168 | yes |
| SG31 | A 2 B 2 C 2 D 2 | 5 | 8 | 16 | 9 | typ_1p20V_25C | 0 | none | 66.5 | 1.871 | yes |
| SG32 | A 2 B 2 C 2 D 2 | 6 | 8 | 16 | 12 | typ_1p20V_25C | 0 | 0.0 | none | 0.000 | no |
| SG33 | A 2 B 2 C 2 D 2 | 7 | 8 | 16 | 13 | typ_1p20V_25C | 0 | none | 0.0 | 0.000 | no |
| SG34 | A 2 B 2 C 2 D 2 | 8 | 8 | 16 | 16 | typ_1p20V_25C | 0 | 0.0 | none | 0.000 | no |
| SG35 | A 2 B 1 C -1 | 0 | 4 | 7 | 3 | typ_1p20V_25C | 0 | 189.7 | 306.5 | 1.012 | yes |
| SG36 | A 2 B 1 C -1 | 1 | 4 | 6 | 4 | typ_1p20V_25C | 0 | 135.4 | 171.8 | 1.002 | yes |
| SG37 | A 2 B 1 C -1 | 2 | 4 | 6 | 6 | typ_1p20V_25C | 0 | 141.6 | 113.6 | 1.060 | yes |
| SG38 | A 2 B 1 C -1 | 3 | 4 | 7 | 7 | typ_1p20V_25C | 0 | 145.3 | 78.0 | 1.163 | yes |
| SG39 | A 1 B -2 C -3 | -4 | 6 | 11 | 11 | typ_1p20V_25C | 0 | 141.7 | 43.4 | 2.004 | yes |
| SG40 | A 1 B -2 C -3 | -3 | 6 | 10 | 10 | typ_1p20V_25C | 0 | 205.1 | 44.0 | 2.433 | yes |
| SG41 | A 1 B -2 C -3 | -2 | 6 | 10 | 7 | typ_1p20V_25C | 0 | 154.7 | 104.0 | 1.147 | yes |
| SG42 | A 1 B -2 C -3 | -1 | 6 | 10 | 6 | typ_1p20V_25C | 0 | 145.9 | 79.4 | 1.056 | yes |
| SG43 | A 1 B -2 C -3 | 0 | 6 | 10 | 4 | typ_1p20V_25C | 0 | 562.2 | 111.4 | 1.010 | yes |
| SG44 | A 1 B -2 C -3 | 1 | 6 | 11 | 2 | typ_1p20V_25C | 0 | 305.1 | 876.8 | 1.014 | yes |
| SG45 | A -1 B -1 C -1 | -2 | 3 | 6 | 6 | typ_1p20V_25C | 0 | 284.5 | 105.0 | 1.145 | yes |
| SG46 | A -1 B -1 C -1 | -1 | 3 | 6 | 4 | typ_1p20V_25C | 0 | 440.7 | 157.9 | 1.039 | yes |
| SG47 | A -1 B -1 C -1 | 0 | 3 | 6 | 2 | typ_1p20V_25C | 0 | 634.7 | 309.0 | 1.008 | yes |
| SG48 | A 3 B 1 C -1 D -3 | -3 | 8 | 15 | 9 | typ_1p20V_25C | 0 | 126.0 | 70.9 | 1.416 | yes |
| SG49 | A 3 B 1 C -1 D -3 | -2 | 8 | 13 | 8 | typ_1p20V_25C | 0 | 126.0 | 56.5 | 1.167 | yes |
| SG50 | A 3 B 1 C -1 D -3 | -1 | 8 | 11 | 9 | typ_1p20V_25C | 0 | 138.7 | 79.8 | 1.121 | yes |
| SG51 | A 3 B 1 C -1 D -3 | 0 | 8 | 9 | 9 | typ_1p20V_25C | 0 | 131.9 | 38.4 | 1.011 | yes |
| SG52 | A 3 B 1 C -1 D -3 | 1 | 8 | 9 | 9 | typ_1p20V_25C | 0 | 143.6 | 30.9 | 1.009 | yes |
| SG53 | A 3 B 1 C -1 D -3 | 2 | 8 | 11 | 9 | typ_1p20V_25C | 0 | 104.2 | 36.4 | 1.050 | yes |
| SG54 | A 3 B 1 C -1 D -3 | 3 | 8 | 13 | 8 | typ_1p20V_25C | 0 | 112.7 | 77.5 | 1.306 | yes |
| SG55 | A 3 B 1 C -1 D -3 | 4 | 8 | 15 | 9 | typ_1p20V_25C | 0 | 109.4 | 50.9 | 1.334 | yes |
| GEN_FANIN | A 3 B 2 C 2 D 1 | 5 | 8 | 16 | 10 | typ_1p20V_25C | 0 | 113.2 | 66.4 | 1.870 | yes |
| GEN_NEG2 | A 2 B 1 C -1 D -2 | 1 | 6 | 7 | 7 | typ_1p20V_25C | 0 | 112.7 | 51.0 | 1.004 | yes |
| GEN_TNEG | A -1 B -1 C -1 | -1 | 3 | 6 | 4 | typ_1p20V_25C | 0 | 440.7 | 157.9 | 1.039 | yes |
| GEN_W3 | A 3 B 2 C 1 | 4 | 6 | 12 | 8 | typ_1p20V_25C | 0 | 134.0 | 106.9 | 1.335 | yes |
| GEN_WIDE | A 2 B 2 C 1 D 1 E 1 | 4 | 7 | 14 | 8 | typ_1p20V_25C | 0 | 110.8 | 109.0 | 1.374 | yes |
| SG01 | A 1 B 1 C 1 | 1 | 3 | 6 | 2 | slow_1p08V_125C | 0 | 258.2 | 591.0 | 1.005 | yes |
| SG02 | A 1 B 1 C 1 | 2 | 3 | 6 | 4 | slow_1p08V_125C | 0 | 143.1 | 272.5 | 1.033 | yes |
| SG03 | A 1 B 1 C 1 | 3 | 3 | 6 | 6 | slow_1p08V_125C | 0 | 107.7 | 127.2 | 1.056 | yes |
| SG04 | A 2 B 1 C 1 | 1 | 4 | 8 | 2 | slow_1p08V_125C | 0 | 255.7 | 552.3 | 1.006 | yes |
| SG05 | A 2 B 1 C 1 | 2 | 4 | 8 | 4 | slow_1p08V_125C | 0 | 138.4 | 272.7 | 1.038 | yes |
| SG06 | A 2 B 1 C 1 | 3 | 4 | 8 | 6 | slow_1p08V_125C | 0 | 101.8 | 128.9 | 1.071 | yes |
| SG07 | A 2 B 1 C 1 | 4 | 4 | 8 | 8 | slow_1p08V_125C | 0 | 90.5 | 76.2 | 1.122 | yes |
| SG08 | A 3 B 1 C 1 | 1 | 5 | 10 | 2 | slow_1p08V_125C | 0 | 253.8 | 525.6 | 0.997 | yes |
| SG09 | A 3 B 1 C 1 | 2 | 5 | 10 | 4 | slow_1p08V_125C | 0 | 134.8 | 271.9 | 1.040 | yes |
| SG10 | A 3 B 1 C 1 | 3 | 5 | 10 | 6 | slow_1p08V_125C | 0 | 97.1 | 129.4 | 1.077 | yes |
| SG11 | A 3 B 1 C 1 | 4 | 5 | 10 | 8 | slow_1p08V_125C | 0 | 79.0 | 76.5 | 1.132 | yes |
| SG12 | A 3 B 1 C 1 | 5 | 5 | 10 | 10 | slow_1p08V_125C | 0 | 105.2 | 47.2 | 1.187 | yes |
| SG13 | A 3 B 2 C 1 | 1 | 6 | 12 | 2 | slow_1p08V_125C | 0 | 261.2 | 505.7 | 1.016 | yes |
| SG14 | A 3 B 2 C 1 | 2 | 6 | 12 | 4 | slow_1p08V_125C | 0 | 131.5 | 270.9 | 1.040 | yes |
| SG15 | A 3 B 2 C 1 | 3 | 6 | 12 | 6 | slow_1p08V_125C | 0 | 93.0 | 129.6 | 1.081 | yes |
| SG16 | A 3 B 2 C 1 | 4 | 6 | 12 | 8 | slow_1p08V_125C | 0 | 74.2 | 76.5 | 1.138 | yes |
| SG17 | A 3 B 2 C 1 | 5 | 6 | 12 | 10 | slow_1p08V_125C | 0 | 80.6 | 47.0 | 1.198 | yes |
| SG18 | A 3 B 2 C 1 | 6 | 6 | 12 | 12 | slow_1p08V_125C | 0 | 104.2 | 27.1 | 1.347 | yes |
| SG19 | A 3 B 3 C 2 | 1 | 8 | 16 | 1 | slow_1p08V_125C | 0 | none | 476.9 | 1.021 | yes |
| SG20 | A 3 B 3 C 2 | 2 | 8 | 16 | 4 | slow_1p08V_125C | 0 | 125.4 | none | 1.017 | yes |
| SG21 | A 3 B 3 C 2 | 3 | 8 | 16 | 6 | slow_1p08V_125C | 0 | 85.2 | 131.4 | 1.102 | yes |
| SG22 | A 3 B 3 C 2 | 4 | 8 | 16 | 7 | slow_1p08V_125C | 0 | none | 78.0 | 1.174 | yes |
| SG23 | A 3 B 3 C 2 | 5 | 8 | 16 | 10 | slow_1p08V_125C | 0 | 52.2 | none | 1.912 | yes |
| SG24 | A 3 B 3 C 2 | 6 | 8 | 16 | 12 | slow_1p08V_125C | 0 | 64.5 | 28.3 | 1.460 | yes |
| SG25 | A 3 B 3 C 2 | 7 | 8 | 16 | 13 | slow_1p08V_125C | 0 | none | 13.1 | 2.845 | no |
| SG26 | A 3 B 3 C 2 | 8 | 8 | 16 | 16 | slow_1p08V_125C | 0 | 0.0 | none | 0.000 | no |
| SG27 | A 2 B 2 C 2 D 2 | 1 | 8 | 16 | 1 | slow_1p08V_125C | 0 | none | 476.9 | 1.021 | yes |
| SG28 | A 2 B 2 C 2 D 2 | 2 | 8 | 16 | 4 | slow_1p08V_125C | 0 | 125.3 | none | 1.017 | yes |
| SG29 | A 2 B 2 C 2 D 2 | 3 | 8 | 16 | 5 | slow_1p08V_125C | 0 | none | 131.4 | 1.103 | yes |
| SG30 | A 2 B 2 C 2 D 2 | 4 | 8 | 16 | 8 | slow_1p08V_125C | 0 | 64.9 | none | 1.388 | yes |
| SG31 | A 2 B 2 C 2 D 2 | 5 | 8 | 16 | 9 | slow_1p08V_125C | 0 | none | 48.4 | 1.267 | yes |
| SG32 | A 2 B 2 C 2 D 2 | 6 | 8 | 16 | 12 | slow_1p08V_125C | 0 | 64.3 | none | 6.182 | yes |
| SG33 | A 2 B 2 C 2 D 2 | 7 | 8 | 16 | 13 | slow_1p08V_125C | 0 | none | 13.1 | 2.858 | no |
| SG34 | A 2 B 2 C 2 D 2 | 8 | 8 | 16 | 16 | slow_1p08V_125C | 0 | 0.0 | none | 0.000 | no |
| SG35 | A 2 B 1 C -1 | 0 | 4 | 7 | 3 | slow_1p08V_125C | 0 | 140.4 | 254.3 | 1.011 | yes |
| SG36 | A 2 B 1 C -1 | 1 | 4 | 6 | 4 | slow_1p08V_125C | 0 | 98.9 | 130.0 | 1.005 | yes |
| SG37 | A 2 B 1 C -1 | 2 | 4 | 6 | 6 | slow_1p08V_125C | 0 | 83.5 | 83.3 | 1.028 | yes |
| SG38 | A 2 B 1 C -1 | 3 | 4 | 7 | 7 | slow_1p08V_125C | 0 | 104.7 | 56.9 | 1.060 | yes |
| SG39 | A 1 B -2 C -3 | -4 | 6 | 11 | 11 | slow_1p08V_125C | 0 | 109.4 | 33.8 | 1.183 | yes |
| SG40 | A 1 B -2 C -3 | -3 | 6 | 10 | 10 | slow_1p08V_125C | 0 | 113.6 | 27.9 | 1.179 | yes |
| SG41 | A 1 B -2 C -3 | -2 | 6 | 10 | 7 | slow_1p08V_125C | 0 | 82.6 | 79.4 | 1.048 | yes |
| SG42 | A 1 B -2 C -3 | -1 | 6 | 10 | 6 | slow_1p08V_125C | 0 | 101.1 | 59.4 | 1.017 | yes |
| SG43 | A 1 B -2 C -3 | 0 | 6 | 10 | 4 | slow_1p08V_125C | 0 | 524.9 | 84.3 | 1.011 | yes |
| SG44 | A 1 B -2 C -3 | 1 | 6 | 11 | 2 | slow_1p08V_125C | 0 | 252.1 | 816.5 | 1.006 | yes |
| SG45 | A -1 B -1 C -1 | -2 | 3 | 6 | 6 | slow_1p08V_125C | 0 | 176.3 | 79.3 | 1.040 | yes |
| SG46 | A -1 B -1 C -1 | -1 | 3 | 6 | 4 | slow_1p08V_125C | 0 | 311.1 | 125.5 | 1.016 | yes |
| SG47 | A -1 B -1 C -1 | 0 | 3 | 6 | 2 | slow_1p08V_125C | 0 | 593.4 | 254.5 | 1.002 | yes |
| SG48 | A 3 B 1 C -1 D -3 | -3 | 8 | 15 | 9 | slow_1p08V_125C | 0 | 57.5 | 53.7 | 1.145 | yes |
| SG49 | A 3 B 1 C -1 D -3 | -2 | 8 | 13 | 8 | slow_1p08V_125C | 0 | 74.4 | 42.4 | 1.066 | yes |
| SG50 | A 3 B 1 C -1 D -3 | -1 | 8 | 11 | 9 | slow_1p08V_125C | 0 | 67.7 | 59.9 | 1.061 | yes |
| SG51 | A 3 B 1 C -1 D -3 | 0 | 8 | 9 | 9 | slow_1p08V_125C | 0 | 59.6 | 28.8 | 1.001 | yes |
| SG52 | A 3 B 1 C -1 D -3 | 1 | 8 | 9 | 9 | slow_1p08V_125C | 0 | 63.0 | 23.3 | 1.010 | yes |
| SG53 | A 3 B 1 C -1 D -3 | 2 | 8 | 11 | 9 | slow_1p08V_125C | 0 | 73.6 | 27.1 | 1.023 | yes |
| SG54 | A 3 B 1 C -1 D -3 | 3 | 8 | 13 | 8 | slow_1p08V_125C | 0 | 59.0 | 56.4 | 1.103 | yes |
| SG55 | A 3 B 1 C -1 D -3 | 4 | 8 | 15 | 9 | slow_1p08V_125C | 0 | 68.9 | 37.3 | 1.123 | yes |
| GEN_FANIN | A 3 B 2 C 2 D 1 | 5 | 8 | 16 | 10 | slow_1p08V_125C | 0 | 52.2 | 48.4 | 1.267 | yes |
| GEN_NEG2 | A 2 B 1 C -1 D -2 | 1 | 6 | 7 | 7 | slow_1p08V_125C | 0 | 65.8 | 37.7 | 1.007 | yes |
| GEN_TNEG | A -1 B -1 C -1 | -1 | 3 | 6 | 4 | slow_1p08V_125C | 0 | 311.1 | 125.5 | 1.016 | yes |
| GEN_W3 | A 3 B 2 C 1 | 4 | 6 | 12 | 8 | slow_1p08V_125C | 0 | 74.2 | 76.5 | 1.138 | yes |
| GEN_WIDE | A 2 B 2 C 1 D 1 E 1 | 4 | 7 | 14 | 8 | slow_1p08V_125C | 0 | 68.9 | 77.8 | 1.163 | yes |
