# Path correlation

OpenSTA's delays from the written Liberty are compared here with ngspice on the transistor netlists of the same paths. Each path runs from its first cell input pin, driven by a ramp of OpenSTA's slew there, to its endpoint. An error is OpenSTA less ngspice, in percent of ngspice. A bin holds its lower edge.

| design | run | commit | cores | paths |
|---|---|---|---|---|
| adder4 | 2026-12-21 14:35 UTC to 2026-12-21 14:35 UTC | e7411c1 with uncommitted changes | 8 | 3 |
| muxtree | 2026-12-21 14:35 UTC to 2026-12-21 14:35 UTC | e7411c1 with uncommitted changes | 8 | 3 |
| regbus | 2026-12-21 14:35 UTC to 2026-12-21 14:35 UTC | e7411c1 with uncommitted changes | 8 | 3 |

## Paths

| design | path | startpoint | endpoint | stages | deck | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|---|---|---|
| adder4 | path1 | b[0] | sum[3] | 11 | write_path_spice | 1060.89 | 1060.83 | +0.01% |
| adder4 | path2 | a[0] | sum[3] | 11 | write_path_spice | 1051.87 | 1050.80 | +0.10% |
| adder4 | path3 | b[0] | cout | 9 | write_path_spice | 1037.76 | 1050.87 | -1.25% |
| muxtree | path1 | select[2] | out[1] | 3 | write_path_spice | 751.87 | 750.88 | +0.13% |
| muxtree | path2 | select[2] | out[1] | 3 | write_path_spice | 749.78 | 748.76 | +0.14% |
| muxtree | path3 | select[2] | out[2] | 3 | write_path_spice | 746.51 | 745.20 | +0.18% |
| regbus | path1 | _89_/Q | bus[3] | 3 | kopath | 567.41 | 549.03 | +3.35% |
| regbus | path2 | _89_/Q | bus[2] | 3 | kopath | 567.06 | 549.09 | +3.27% |
| regbus | path3 | _89_/Q | bus[0] | 3 | kopath | 547.64 | 529.60 | +3.41% |

## Histograms

### Path delay by design

| class | count | < -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | >= 20 | worst | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| adder4 | 3 | 0 | 0 | 0 | 0 | 1 | 2 | 0 | 0 | 0 | 0 | adder4 path3 b[0] -> cout | -1.25% (-13.12 ps) |
| muxtree | 3 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | muxtree path3 select[2] -> out[2] | +0.18% (+1.30 ps) |
| regbus | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | regbus path3 _89_/Q -> bus[0] | +3.41% (+18.04 ps) |

### Stage delay by cell, arc and output edge

| class | count | < -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | >= 20 | worst | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_1 CLK->Q rise | 3 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | regbus path1 stage 1 _89_ | -1.27% (-4.26 ps) |
| ebufn_2 TE_B->Z rise | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | regbus path3 stage 3 _91_ | +13.47% (+20.33 ps) |
| inv_2 A->Y fall | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 3 | 0 | 0 | regbus path1 stage 2 _84_ | +8.24% (+3.18 ps) |
| inv_2 A->Y rise | 2 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | adder4 path2 stage 11 _086_ | -9.93% (-6.86 ps) |
| mux2_4 A0->X fall | 3 | 0 | 0 | 0 | 0 | 2 | 1 | 0 | 0 | 0 | 0 | muxtree path1 stage 2 _36_ | +0.15% (+0.34 ps) |
| mux2_4 A1->X fall | 3 | 0 | 0 | 0 | 0 | 1 | 2 | 0 | 0 | 0 | 0 | muxtree path3 stage 2 _26_ | +0.33% (+0.73 ps) |
| mux2_4 S->X fall | 3 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | muxtree path2 stage 1 _34_ | +0.34% (+0.93 ps) |
| nand3_1 A->Y fall | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 3 | 3 | 0 | adder4 path2 stage 2 _062_ | +15.28% (+21.65 ps) |
| nand3_1 A->Y rise | 3 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 1 | 0 | 0 | adder4 path2 stage 1 _060_ | +6.65% (+5.33 ps) |
| nand3_1 B->Y fall | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | adder4 path2 stage 10 _085_ | +8.42% (+6.07 ps) |
| nand3_1 B->Y rise | 9 | 0 | 1 | 6 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | adder4 path3 stage 9 _083_ | -10.75% (-12.95 ps) |
| o21ai_2 A2->Y rise | 3 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | adder4 path3 stage 3 _065_ | -9.19% (-17.60 ps) |

### Stage output slew by cell, arc and output edge

| class | count | < -20 | -20 to -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | 10 to 20 | >= 20 | worst | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_1 CLK->Q rise | 3 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | regbus path2 stage 1 _89_ | -7.85% (-18.33 ps) |
| ebufn_2 TE_B->Z rise | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 1 | regbus path3 stage 3 _91_ | +20.56% (+32.01 ps) |
| inv_2 A->Y fall | 5 | 3 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | regbus path1 stage 2 _84_ | -28.25% (-15.82 ps) |
| inv_2 A->Y rise | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | adder4 path1 stage 11 _086_ | -21.44% (-10.76 ps) |
| mux2_4 A0->X fall | 3 | 0 | 0 | 0 | 1 | 0 | 2 | 0 | 0 | 0 | 0 | muxtree path1 stage 2 _36_ | -2.52% (-1.13 ps) |
| mux2_4 A1->X fall | 3 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | muxtree path2 stage 2 _36_ | -2.55% (-1.15 ps) |
| mux2_4 S->X fall | 3 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | muxtree path3 stage 1 _24_ | -0.99% (-0.40 ps) |
| nand3_1 A->Y fall | 10 | 0 | 0 | 3 | 4 | 0 | 3 | 0 | 0 | 0 | 0 | adder4 path1 stage 4 _070_ | -5.51% (-4.40 ps) |
| nand3_1 A->Y rise | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 | adder4 path2 stage 1 _060_ | +24.18% (+19.80 ps) |
| nand3_1 B->Y fall | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | adder4 path2 stage 10 _085_ | +3.23% (+2.03 ps) |
| nand3_1 B->Y rise | 9 | 0 | 5 | 2 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | adder4 path3 stage 1 _060_ | +14.77% (+13.09 ps) |
| o21ai_2 A2->Y rise | 3 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | adder4 path3 stage 3 _065_ | -16.39% (-23.79 ps) |
