# Path correlation

OpenSTA's delays from the written Liberty are compared here with ngspice on the transistor netlists of the same paths. Each path runs from its first cell input pin, driven by a ramp of OpenSTA's slew there, to its endpoint. An error is OpenSTA less ngspice, in percent of ngspice. A bin holds its lower edge.

| design | run | commit | cores | paths |
|---|---|---|---|---|
| adder4 | 2026-12-21 21:49 UTC to 2026-12-21 21:49 UTC | 62d2578 | 8 | 4 |
| muxtree | 2026-12-21 21:49 UTC to 2026-12-21 21:49 UTC | 62d2578 | 8 | 3 |
| regbus | 2026-12-21 21:49 UTC to 2026-12-21 21:49 UTC | 62d2578 | 8 | 5 |

## Paths

| design | path | startpoint | endpoint | stages | deck | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|---|---|---|
| adder4 | path1 | b[0] | sum[3] | 11 | write_path_spice | 1060.89 | 1060.84 | +0.01% |
| adder4 | path2 | a[0] | sum[3] | 11 | write_path_spice | 1051.87 | 1050.81 | +0.10% |
| adder4 | path3 | b[0] | cout | 9 | write_path_spice | 1037.76 | 1050.87 | -1.25% |
| adder4 | path4 | b[0] | equal | 6 | write_path_spice | 544.87 | 537.79 | +1.32% |
| muxtree | path1 | select[2] | out[1] | 3 | write_path_spice | 751.87 | 750.89 | +0.13% |
| muxtree | path2 | select[2] | out[1] | 3 | write_path_spice | 749.78 | 748.77 | +0.14% |
| muxtree | path3 | select[2] | out[2] | 3 | write_path_spice | 746.51 | 745.22 | +0.17% |
| regbus | path1 | _89_/Q | bus[3] | 3 | kopath | 542.29 | 549.05 | -1.23% |
| regbus | path2 | _89_/Q | bus[2] | 3 | kopath | 541.94 | 549.11 | -1.31% |
| regbus | path3 | _89_/Q | bus[0] | 3 | kopath | 522.53 | 529.61 | -1.34% |
| regbus | path4 | _88_/Q | bus[3] | 2 | write_path_spice | 476.87 | 472.48 | +0.93% |
| regbus | path5 | _85_/Q | _85_/D | 4 | write_path_spice | 649.28 | 641.93 | +1.14% |

## Histograms

### Path delay by design

| class | count | < -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | >= 20 | worst | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| adder4 | 4 | 0 | 0 | 0 | 0 | 1 | 3 | 0 | 0 | 0 | 0 | adder4 path4 b[0] -> equal | +1.32% (+7.08 ps) |
| muxtree | 3 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | muxtree path3 select[2] -> out[2] | +0.17% (+1.29 ps) |
| regbus | 5 | 0 | 0 | 0 | 0 | 3 | 2 | 0 | 0 | 0 | 0 | regbus path3 _89_/Q -> bus[0] | -1.34% (-7.08 ps) |

### Stage delay by cell, arc and output edge

| class | count | < -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | >= 20 | worst | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_1 CLK->Q rise | 5 | 0 | 0 | 0 | 0 | 3 | 1 | 1 | 0 | 0 | 0 | regbus path4 stage 1 _88_ | +2.06% (+5.18 ps) |
| ebufn_2 A->Z rise | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | regbus path4 stage 2 _90_ | -0.36% (-0.79 ps) |
| ebufn_2 TE_B->Z rise | 3 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | regbus path3 stage 3 _91_ | -3.17% (-4.79 ps) |
| inv_2 A->Y fall | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 3 | 0 | 0 | regbus path1 stage 2 _84_ | +8.26% (+3.19 ps) |
| inv_2 A->Y rise | 4 | 0 | 1 | 2 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | adder4 path4 stage 6 _101_ | -11.65% (-8.22 ps) |
| mux2_4 A0->X fall | 3 | 0 | 0 | 0 | 0 | 2 | 1 | 0 | 0 | 0 | 0 | muxtree path1 stage 2 _36_ | +0.15% (+0.34 ps) |
| mux2_4 A1->X fall | 3 | 0 | 0 | 0 | 0 | 1 | 2 | 0 | 0 | 0 | 0 | muxtree path3 stage 2 _26_ | +0.33% (+0.73 ps) |
| mux2_4 S->X fall | 3 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | muxtree path2 stage 1 _34_ | +0.34% (+0.92 ps) |
| nand3_1 A->Y fall | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 5 | 3 | 0 | adder4 path2 stage 2 _062_ | +15.27% (+21.65 ps) |
| nand3_1 A->Y rise | 4 | 0 | 0 | 1 | 0 | 2 | 0 | 0 | 1 | 0 | 0 | adder4 path2 stage 1 _060_ | +6.67% (+5.34 ps) |
| nand3_1 B->Y fall | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 1 | adder4 path4 stage 1 _060_ | +21.20% (+17.74 ps) |
| nand3_1 B->Y rise | 9 | 0 | 1 | 6 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | adder4 path3 stage 9 _083_ | -10.75% (-12.95 ps) |
| o21ai_2 A2->Y rise | 4 | 0 | 0 | 3 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | adder4 path3 stage 3 _065_ | -9.19% (-17.61 ps) |

### Stage output slew by cell, arc and output edge

| class | count | < -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | >= 20 | worst | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_1 CLK->Q rise | 5 | 0 | 0 | 3 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | regbus path2 stage 1 _89_ | -7.85% (-18.33 ps) |
| ebufn_2 A->Z rise | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | regbus path4 stage 2 _90_ | +3.77% (+7.05 ps) |
| ebufn_2 TE_B->Z rise | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | regbus path3 stage 3 _91_ | +4.45% (+6.93 ps) |
| inv_2 A->Y fall | 6 | 3 | 1 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | regbus path1 stage 2 _84_ | -28.26% (-15.83 ps) |
| inv_2 A->Y rise | 4 | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | adder4 path2 stage 11 _086_ | -21.46% (-10.77 ps) |
| mux2_4 A0->X fall | 3 | 0 | 0 | 0 | 1 | 0 | 2 | 0 | 0 | 0 | 0 | muxtree path1 stage 2 _36_ | -2.54% (-1.14 ps) |
| mux2_4 A1->X fall | 3 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | muxtree path2 stage 2 _36_ | -2.57% (-1.16 ps) |
| mux2_4 S->X fall | 3 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | muxtree path3 stage 1 _24_ | -1.04% (-0.41 ps) |
| nand3_1 A->Y fall | 12 | 0 | 0 | 4 | 4 | 0 | 3 | 1 | 0 | 0 | 0 | adder4 path4 stage 3 _096_ | -5.73% (-4.62 ps) |
| nand3_1 A->Y rise | 4 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 3 | adder4 path2 stage 1 _060_ | +24.16% (+19.79 ps) |
| nand3_1 B->Y fall | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 1 | 1 | 0 | adder4 path4 stage 1 _060_ | +14.15% (+11.95 ps) |
| nand3_1 B->Y rise | 9 | 0 | 5 | 2 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | adder4 path3 stage 1 _060_ | +14.76% (+13.08 ps) |
| o21ai_2 A2->Y rise | 4 | 0 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | regbus path5 stage 3 _71_ | -19.07% (-24.98 ps) |
