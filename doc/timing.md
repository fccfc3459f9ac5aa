# Threshold gate timing

Written by char/char.tcl (`make lib`) on 2026-12-21 from ngspice runs on the extracted cells, and copied here by `make views`. The method is in doc/characterisation.md.

## TLDFF

### typ_1p20V_25C

CLK to Q at CLK slew 0.05 ns and 0.006 pF on Q and QN, each pattern after the strongest opposite one:

| pattern | sum | Q | Q delay, ps | Q slew, ps | QN delay, ps | QN slew, ps |
|---|---|---|---|---|---|---|
| 0 | 0 | fall | 383.9 | 41.1 | 464.6 | 41.0 |
| 1 | 1 | rise | 316.3 | 39.8 | 241.6 | 33.5 |

| arc | slowest pattern | ps | fastest patterns, grid points of 16 |
|---|---|---|---|
| Q rise | 1 | 316.3 | 1 (16) |
| Q fall | 0 | 383.9 | 0 (16) |
| QN rise | 0 | 464.6 | 0 (16) |
| QN fall | 1 | 241.6 | 1 (16) |

| input | side state | setup rise, ps | setup fall, ps | hold rise, ps | hold fall, ps |
|---|---|---|---|---|---|
| D | none | 31.2 | -46.9 | 46.9 | 196.9 |

Leakage 688 to 1148 pW over 8 states.

On the truth-table bench's clock the zero-offset table is right from 130 ps of CLK low (10 ps grid), and the truth-table rows were tried at 130 ps fails at 1; 140 ps passes. The walk of all 5 pattern pairs raises CLK high from its search and CLK low from 140 ps by the same steps:

| CLK slew, ns | CLK high, ps | CLK low, ps | steps of 10 ps |
|---|---|---|---|
| 0.02 | 319.6 | 140 | 0 |
| 0.05 | 337.1 | 170 | 3 |
| 0.15 | 473.9 | 280 | 14 |

| energy from VDD and VNW, 0.006 pF on Q and QN | mean, fJ | least, fJ | greatest, fJ |
|---|---|---|---|
| cycle in which Q toggles | 70.3 | 68.7 | 72.0 |
| cycle in which Q holds | 38.0 | 36.7 | 39.3 |

CLK pin 23.14 fF, so a clock driver spends 33.3 fJ a cycle on it (C VDD^2).

### slow_1p08V_125C

CLK to Q at CLK slew 0.05 ns and 0.006 pF on Q and QN, each pattern after the strongest opposite one:

| pattern | sum | Q | Q delay, ps | Q slew, ps | QN delay, ps | QN slew, ps |
|---|---|---|---|---|---|---|
| 0 | 0 | fall | 651.5 | 68.4 | 784.0 | 64.4 |
| 1 | 1 | rise | 523.5 | 62.4 | 401.9 | 54.6 |

| arc | slowest pattern | ps | fastest patterns, grid points of 16 |
|---|---|---|---|
| Q rise | 1 | 523.5 | 1 (16) |
| Q fall | 0 | 651.5 | 0 (16) |
| QN rise | 0 | 784.0 | 0 (16) |
| QN fall | 1 | 401.9 | 1 (16) |

| input | side state | setup rise, ps | setup fall, ps | hold rise, ps | hold fall, ps |
|---|---|---|---|---|---|
| D | none | 34.4 | -59.4 | 87.5 | 315.6 |

Leakage 3323 to 3608 pW over 8 states.

On the truth-table bench's clock the zero-offset table is right from 180 ps of CLK low (10 ps grid), and the truth-table rows were tried at 190 ps fails at 1; 200 ps passes. The walk of all 5 pattern pairs raises CLK high from its search and CLK low from 200 ps by the same steps:

| CLK slew, ns | CLK high, ps | CLK low, ps | steps of 10 ps |
|---|---|---|---|
| 0.02 | 567.0 | 200 | 0 |
| 0.05 | 575.2 | 230 | 3 |
| 0.15 | 682.0 | 340 | 14 |

| energy from VDD and VNW, 0.006 pF on Q and QN | mean, fJ | least, fJ | greatest, fJ |
|---|---|---|---|
| cycle in which Q toggles | 57.3 | 56.3 | 58.4 |
| cycle in which Q holds | 31.3 | 30.5 | 32.1 |

CLK pin 22.13 fF, so a clock driver spends 25.8 fJ a cycle on it (C VDD^2).

## TLMAJ3

### typ_1p20V_25C

CLK to Q at CLK slew 0.05 ns and 0.006 pF on Q and QN, each pattern after the strongest opposite one:

| pattern | sum | Q | Q delay, ps | Q slew, ps | QN delay, ps | QN slew, ps |
|---|---|---|---|---|---|---|
| 000 | 0 | fall | 217.1 | 33.1 | 296.7 | 40.8 |
| 001 | 1 | fall | 223.6 | 31.9 | 306.2 | 40.7 |
| 010 | 1 | fall | 223.6 | 31.9 | 306.3 | 40.7 |
| 011 | 2 | rise | 289.4 | 39.7 | 212.8 | 32.3 |
| 100 | 1 | fall | 223.6 | 31.9 | 306.3 | 40.7 |
| 101 | 2 | rise | 289.4 | 39.7 | 212.8 | 32.3 |
| 110 | 2 | rise | 289.3 | 39.7 | 212.7 | 32.3 |
| 111 | 3 | rise | 250.8 | 39.6 | 176.0 | 31.5 |

| arc | slowest pattern | ps | fastest patterns, grid points of 16 |
|---|---|---|---|
| Q rise | 011 | 289.4 | 111 (16) |
| Q fall | 100 | 223.6 | 000 (16) |
| QN rise | 100 | 306.3 | 000 (16) |
| QN fall | 011 | 212.8 | 111 (16) |

| input | side state | setup rise, ps | setup fall, ps | hold rise, ps | hold fall, ps |
|---|---|---|---|---|---|
| A | !B&C | 34.4 | 18.8 | 53.1 | 140.6 |
| A | B&!C | 34.4 | 18.8 | 53.1 | 140.6 |
| B | !A&C | 34.4 | 21.9 | 53.1 | 140.6 |
| B | A&!C | 34.4 | 21.9 | 53.1 | 140.6 |
| C | !A&B | 34.4 | 21.9 | 53.1 | 140.6 |
| C | A&!B | 34.4 | 21.9 | 53.1 | 140.6 |

Leakage 779 to 1423 pW over 32 states.

On the truth-table bench's clock the zero-offset table is right from 150 ps of CLK low (10 ps grid), and the truth-table rows were tried at 150 ps fails at 010, 011; 160 ps passes. The walk of all 65 pattern pairs raises CLK high from its search and CLK low from 160 ps by the same steps:

| CLK slew, ns | CLK high, ps | CLK low, ps | steps of 10 ps |
|---|---|---|---|
| 0.02 | 264.7 | 160 | 0 |
| 0.05 | 310.9 | 180 | 2 |
| 0.15 | 366.7 | 300 | 14 |

| energy from VDD and VNW, 0.006 pF on Q and QN | mean, fJ | least, fJ | greatest, fJ |
|---|---|---|---|
| cycle in which Q toggles | 74.2 | 71.7 | 75.6 |
| cycle in which Q holds | 41.5 | 39.3 | 42.5 |

CLK pin 26.63 fF, so a clock driver spends 38.3 fJ a cycle on it (C VDD^2).

### slow_1p08V_125C

CLK to Q at CLK slew 0.05 ns and 0.006 pF on Q and QN, each pattern after the strongest opposite one:

| pattern | sum | Q | Q delay, ps | Q slew, ps | QN delay, ps | QN slew, ps |
|---|---|---|---|---|---|---|
| 000 | 0 | fall | 358.8 | 54.3 | 488.5 | 64.0 |
| 001 | 1 | fall | 366.6 | 51.9 | 500.0 | 63.7 |
| 010 | 1 | fall | 366.6 | 51.9 | 500.1 | 63.7 |
| 011 | 2 | rise | 471.3 | 62.3 | 347.2 | 52.4 |
| 100 | 1 | fall | 366.7 | 51.9 | 500.1 | 63.7 |
| 101 | 2 | rise | 471.2 | 62.3 | 347.2 | 52.4 |
| 110 | 2 | rise | 471.1 | 62.3 | 347.1 | 52.4 |
| 111 | 3 | rise | 402.8 | 62.1 | 281.4 | 51.0 |

| arc | slowest pattern | ps | fastest patterns, grid points of 16 |
|---|---|---|---|
| Q rise | 011 | 471.3 | 111 (16) |
| Q fall | 100 | 366.7 | 000 (14), 001 (1), 010 (1) |
| QN rise | 100 | 500.1 | 000 (16) |
| QN fall | 011 | 347.2 | 111 (16) |

| input | side state | setup rise, ps | setup fall, ps | hold rise, ps | hold fall, ps |
|---|---|---|---|---|---|
| A | !B&C | 34.4 | 18.8 | 81.2 | 225.0 |
| A | B&!C | 34.4 | 18.8 | 81.2 | 225.0 |
| B | !A&C | 34.4 | 18.8 | 81.2 | 225.0 |
| B | A&!C | 34.4 | 18.8 | 81.2 | 225.0 |
| C | !A&B | 34.4 | 18.8 | 81.2 | 225.0 |
| C | A&!B | 34.4 | 18.8 | 81.2 | 225.0 |

Leakage 3343 to 3668 pW over 32 states.

On the truth-table bench's clock the zero-offset table is right from 220 ps of CLK low (10 ps grid), and the truth-table rows were tried at 220 ps fails at 110; 230 ps passes. The walk of all 65 pattern pairs raises CLK high from its search and CLK low from 230 ps by the same steps:

| CLK slew, ns | CLK high, ps | CLK low, ps | steps of 10 ps |
|---|---|---|---|
| 0.02 | 432.4 | 230 | 0 |
| 0.05 | 483.6 | 250 | 2 |
| 0.15 | 491.6 | 380 | 15 |

| energy from VDD and VNW, 0.006 pF on Q and QN | mean, fJ | least, fJ | greatest, fJ |
|---|---|---|---|
| cycle in which Q toggles | 60.9 | 58.9 | 62.0 |
| cycle in which Q holds | 34.5 | 32.7 | 35.3 |

CLK pin 25.75 fF, so a clock driver spends 30.0 fJ a cycle on it (C VDD^2).

## TLSUM

### typ_1p20V_25C

CLK to Q at CLK slew 0.05 ns and 0.006 pF on Q and QN, each pattern after the strongest opposite one:

| pattern | sum | Q | Q delay, ps | Q slew, ps | QN delay, ps | QN slew, ps |
|---|---|---|---|---|---|---|
| 0000 | 0 | fall | 392.4 | 41.7 | 473.0 | 41.3 |
| 0001 | -2 | fall | 179.0 | 31.5 | 258.6 | 40.6 |
| 0010 | 1 | rise | 325.7 | 39.8 | 251.2 | 33.9 |
| 0011 | -1 | fall | 177.3 | 30.8 | 257.9 | 40.6 |
| 0100 | 1 | rise | 325.6 | 39.8 | 251.2 | 33.9 |
| 0101 | -1 | fall | 177.3 | 30.8 | 257.9 | 40.6 |
| 0110 | 2 | rise | 264.3 | 39.6 | 190.6 | 32.2 |
| 0111 | 0 | fall | 225.2 | 31.7 | 311.2 | 40.7 |
| 1000 | 1 | rise | 325.6 | 39.8 | 251.2 | 33.9 |
| 1001 | -1 | fall | 177.3 | 30.8 | 257.9 | 40.6 |
| 1010 | 2 | rise | 264.3 | 39.6 | 190.6 | 32.2 |
| 1011 | 0 | fall | 225.2 | 31.7 | 311.2 | 40.7 |
| 1100 | 2 | rise | 264.3 | 39.6 | 190.6 | 32.2 |
| 1101 | 0 | fall | 225.4 | 31.7 | 311.4 | 40.7 |
| 1110 | 3 | rise | 243.1 | 39.6 | 169.5 | 31.5 |
| 1111 | 1 | rise | 287.2 | 39.7 | 209.2 | 32.0 |

| arc | slowest pattern | ps | fastest patterns, grid points of 16 |
|---|---|---|---|
| Q rise | 0010 | 325.7 | 1110 (16) |
| Q fall | 0000 | 392.4 | 0001 (8), 0011 (4), 0101 (2), 1001 (2) |
| QN rise | 0000 | 473.0 | 0001 (8), 0011 (2), 0101 (4), 1001 (2) |
| QN fall | 0010 | 251.2 | 1110 (16) |

| input | side state | setup rise, ps | setup fall, ps | hold rise, ps | hold fall, ps |
|---|---|---|---|---|---|
| A | !B&!C&!K | 31.2 | -40.6 | 46.9 | 203.1 |
| A | B&C&K | 37.5 | 31.2 | 43.8 | 100.0 |
| B | !A&!C&!K | 31.2 | -40.6 | 46.9 | 203.1 |
| B | A&C&K | 37.5 | 31.2 | 43.8 | 100.0 |
| C | !A&!B&!K | 31.2 | -40.6 | 46.9 | 203.1 |
| C | A&B&K | 40.6 | 31.2 | 43.8 | 100.0 |
| K | !A&!B&C | 31.2 | 18.8 | 53.1 | 125.0 |
| K | !A&B&!C | 31.2 | 18.8 | 53.1 | 125.0 |
| K | !A&B&C | 53.1 | 3.1 | 21.9 | 146.9 |
| K | A&!B&!C | 31.2 | 18.8 | 53.1 | 125.0 |
| K | A&!B&C | 53.1 | 3.1 | 21.9 | 146.9 |
| K | A&B&!C | 53.1 | 3.1 | 21.9 | 146.9 |

Leakage 688 to 1515 pW over 64 states.

On the truth-table bench's clock the zero-offset table is right from 150 ps of CLK low (10 ps grid), and the truth-table rows were tried at 240 ps fails at 1011; 250 ps passes. The walk of all 257 pattern pairs raises CLK high from its search and CLK low from 250 ps by the same steps:

| CLK slew, ns | CLK high, ps | CLK low, ps | steps of 10 ps |
|---|---|---|---|
| 0.02 | 318.9 | 250 | 0 |
| 0.05 | 303.3 | 250 | 0 |
| 0.15 | 401.6 | 310 | 6 |

| energy from VDD and VNW, 0.006 pF on Q and QN | mean, fJ | least, fJ | greatest, fJ |
|---|---|---|---|
| cycle in which Q toggles | 73.1 | 69.5 | 78.2 |
| cycle in which Q holds | 40.4 | 37.1 | 44.6 |

CLK pin 26.64 fF, so a clock driver spends 38.4 fJ a cycle on it (C VDD^2).

### slow_1p08V_125C

CLK to Q at CLK slew 0.05 ns and 0.006 pF on Q and QN, each pattern after the strongest opposite one:

| pattern | sum | Q | Q delay, ps | Q slew, ps | QN delay, ps | QN slew, ps |
|---|---|---|---|---|---|---|
| 0000 | 0 | fall | 670.2 | 69.4 | 802.7 | 64.8 |
| 0001 | -2 | fall | 290.1 | 51.3 | 419.5 | 63.7 |
| 0010 | 1 | rise | 540.9 | 62.4 | 419.7 | 55.3 |
| 0011 | -1 | fall | 285.0 | 50.0 | 415.4 | 63.6 |
| 0100 | 1 | rise | 540.9 | 62.4 | 419.7 | 55.3 |
| 0101 | -1 | fall | 285.1 | 50.0 | 415.4 | 63.6 |
| 0110 | 2 | rise | 430.8 | 62.3 | 310.7 | 52.2 |
| 0111 | 0 | fall | 360.9 | 51.4 | 498.9 | 63.7 |
| 1000 | 1 | rise | 540.8 | 62.4 | 419.7 | 55.3 |
| 1001 | -1 | fall | 285.1 | 50.0 | 415.5 | 63.6 |
| 1010 | 2 | rise | 430.7 | 62.3 | 310.7 | 52.2 |
| 1011 | 0 | fall | 361.0 | 51.4 | 499.0 | 63.7 |
| 1100 | 2 | rise | 430.7 | 62.3 | 310.7 | 52.2 |
| 1101 | 0 | fall | 361.2 | 51.4 | 499.2 | 63.7 |
| 1110 | 3 | rise | 392.4 | 62.2 | 272.6 | 51.2 |
| 1111 | 1 | rise | 465.7 | 62.2 | 339.8 | 51.8 |

| arc | slowest pattern | ps | fastest patterns, grid points of 16 |
|---|---|---|---|
| Q rise | 0010 | 540.9 | 1110 (16) |
| Q fall | 0000 | 670.2 | 0001 (8), 0011 (2), 0101 (5), 1001 (1) |
| QN rise | 0000 | 802.7 | 0001 (8), 0011 (3), 0101 (5) |
| QN fall | 0010 | 419.7 | 1110 (16) |

| input | side state | setup rise, ps | setup fall, ps | hold rise, ps | hold fall, ps |
|---|---|---|---|---|---|
| A | !B&!C&!K | 34.4 | -53.1 | 90.6 | 331.2 |
| A | B&C&K | 37.5 | 31.2 | 65.6 | 165.6 |
| B | !A&!C&!K | 34.4 | -53.1 | 90.6 | 331.2 |
| B | A&C&K | 37.5 | 31.2 | 65.6 | 162.5 |
| C | !A&!B&!K | 34.4 | -53.1 | 90.6 | 331.2 |
| C | A&B&K | 37.5 | 31.2 | 65.6 | 162.5 |
| K | !A&!B&C | 31.2 | 18.8 | 87.5 | 190.6 |
| K | !A&B&!C | 31.2 | 18.8 | 87.5 | 190.6 |
| K | !A&B&C | 56.2 | -3.1 | 31.2 | 234.4 |
| K | A&!B&!C | 31.2 | 18.8 | 87.5 | 190.6 |
| K | A&!B&C | 56.2 | -3.1 | 31.2 | 234.4 |
| K | A&B&!C | 56.2 | -3.1 | 31.2 | 234.4 |

Leakage 3323 to 3688 pW over 64 states.

On the truth-table bench's clock the zero-offset table is right from 220 ps of CLK low (10 ps grid), and the truth-table rows were tried at 360 ps fails at 0111; 370 ps passes. The walk of all 257 pattern pairs raises CLK high from its search and CLK low from 370 ps by the same steps:

| CLK slew, ns | CLK high, ps | CLK low, ps | steps of 10 ps |
|---|---|---|---|
| 0.02 | 566.4 | 370 | 0 |
| 0.05 | 544.5 | 370 | 0 |
| 0.15 | 564.5 | 390 | 2 |

| energy from VDD and VNW, 0.006 pF on Q and QN | mean, fJ | least, fJ | greatest, fJ |
|---|---|---|---|
| cycle in which Q toggles | 60.0 | 57.3 | 63.8 |
| cycle in which Q holds | 33.6 | 31.0 | 36.9 |

CLK pin 25.68 fF, so a clock driver spends 29.9 fJ a cycle on it (C VDD^2).

