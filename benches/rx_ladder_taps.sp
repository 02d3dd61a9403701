* rx_ladder tap accuracy at every code

* split the supplies: ladder alone, slicers
Vlad vlad 0 {vdd}
Vsl vsl 0 {vdd}

* sweep one code on all six selectors
Vcode code 0 0

* decode the code: lower selectors one-hot, upper selectors one-cold
Bsel0_0 sel0_0 0 V = {vdd}*(abs(V(code)-0) < 0.5)
Bsel0_1 sel0_1 0 V = {vdd}*(abs(V(code)-1) < 0.5)
Bsel0_2 sel0_2 0 V = {vdd}*(abs(V(code)-2) < 0.5)
Bsel0_3 sel0_3 0 V = {vdd}*(abs(V(code)-3) < 0.5)
Bsel0_4 sel0_4 0 V = {vdd}*(abs(V(code)-4) < 0.5)
Bsel0_5 sel0_5 0 V = {vdd}*(abs(V(code)-5) < 0.5)
Bsel0_6 sel0_6 0 V = {vdd}*(abs(V(code)-6) < 0.5)
Bsel0_7 sel0_7 0 V = {vdd}*(abs(V(code)-7) < 0.5)
Bsel0_8 sel0_8 0 V = {vdd}*(abs(V(code)-8) < 0.5)
Bsel0_9 sel0_9 0 V = {vdd}*(abs(V(code)-9) < 0.5)
Bsel0_10 sel0_10 0 V = {vdd}*(abs(V(code)-10) < 0.5)
Bsel0_11 sel0_11 0 V = {vdd}*(abs(V(code)-11) < 0.5)
Bsel0_12 sel0_12 0 V = {vdd}*(abs(V(code)-12) < 0.5)
Bsel0_13 sel0_13 0 V = {vdd}*(abs(V(code)-13) < 0.5)
Bsel0_14 sel0_14 0 V = {vdd}*(abs(V(code)-14) < 0.5)
Bsel0_15 sel0_15 0 V = {vdd}*(abs(V(code)-15) < 0.5)
Bsel0_16 sel0_16 0 V = {vdd}*(abs(V(code)-16) < 0.5)
Bsel0_17 sel0_17 0 V = {vdd}*(abs(V(code)-17) < 0.5)
Bsel0_18 sel0_18 0 V = {vdd}*(abs(V(code)-18) < 0.5)
Bsel0_19 sel0_19 0 V = {vdd}*(abs(V(code)-19) < 0.5)
Bsel0_20 sel0_20 0 V = {vdd}*(abs(V(code)-20) < 0.5)
Bsel0_21 sel0_21 0 V = {vdd}*(abs(V(code)-21) < 0.5)
Bsel0_22 sel0_22 0 V = {vdd}*(abs(V(code)-22) < 0.5)
Bsel0_23 sel0_23 0 V = {vdd}*(abs(V(code)-23) < 0.5)
Bsel0_24 sel0_24 0 V = {vdd}*(abs(V(code)-24) < 0.5)
Bsel0_25 sel0_25 0 V = {vdd}*(abs(V(code)-25) < 0.5)
Bsel0_26 sel0_26 0 V = {vdd}*(abs(V(code)-26) < 0.5)
Bsel0_27 sel0_27 0 V = {vdd}*(abs(V(code)-27) < 0.5)
Bsel0_28 sel0_28 0 V = {vdd}*(abs(V(code)-28) < 0.5)
Bsel0_29 sel0_29 0 V = {vdd}*(abs(V(code)-29) < 0.5)
Bsel0_30 sel0_30 0 V = {vdd}*(abs(V(code)-30) < 0.5)
Bsel0_31 sel0_31 0 V = {vdd}*(abs(V(code)-31) < 0.5)
Bsel1_0 sel1_0 0 V = {vdd}*(abs(V(code)-0) > 0.5)
Bsel1_1 sel1_1 0 V = {vdd}*(abs(V(code)-1) > 0.5)
Bsel1_2 sel1_2 0 V = {vdd}*(abs(V(code)-2) > 0.5)
Bsel1_3 sel1_3 0 V = {vdd}*(abs(V(code)-3) > 0.5)
Bsel1_4 sel1_4 0 V = {vdd}*(abs(V(code)-4) > 0.5)
Bsel1_5 sel1_5 0 V = {vdd}*(abs(V(code)-5) > 0.5)
Bsel1_6 sel1_6 0 V = {vdd}*(abs(V(code)-6) > 0.5)
Bsel1_7 sel1_7 0 V = {vdd}*(abs(V(code)-7) > 0.5)
Bsel1_8 sel1_8 0 V = {vdd}*(abs(V(code)-8) > 0.5)
Bsel1_9 sel1_9 0 V = {vdd}*(abs(V(code)-9) > 0.5)
Bsel1_10 sel1_10 0 V = {vdd}*(abs(V(code)-10) > 0.5)
Bsel1_11 sel1_11 0 V = {vdd}*(abs(V(code)-11) > 0.5)
Bsel1_12 sel1_12 0 V = {vdd}*(abs(V(code)-12) > 0.5)
Bsel1_13 sel1_13 0 V = {vdd}*(abs(V(code)-13) > 0.5)
Bsel1_14 sel1_14 0 V = {vdd}*(abs(V(code)-14) > 0.5)
Bsel1_15 sel1_15 0 V = {vdd}*(abs(V(code)-15) > 0.5)
Bsel1_16 sel1_16 0 V = {vdd}*(abs(V(code)-16) > 0.5)
Bsel1_17 sel1_17 0 V = {vdd}*(abs(V(code)-17) > 0.5)
Bsel1_18 sel1_18 0 V = {vdd}*(abs(V(code)-18) > 0.5)
Bsel1_19 sel1_19 0 V = {vdd}*(abs(V(code)-19) > 0.5)
Bsel1_20 sel1_20 0 V = {vdd}*(abs(V(code)-20) > 0.5)
Bsel1_21 sel1_21 0 V = {vdd}*(abs(V(code)-21) > 0.5)
Bsel1_22 sel1_22 0 V = {vdd}*(abs(V(code)-22) > 0.5)
Bsel1_23 sel1_23 0 V = {vdd}*(abs(V(code)-23) > 0.5)
Bsel1_24 sel1_24 0 V = {vdd}*(abs(V(code)-24) > 0.5)
Bsel1_25 sel1_25 0 V = {vdd}*(abs(V(code)-25) > 0.5)
Bsel1_26 sel1_26 0 V = {vdd}*(abs(V(code)-26) > 0.5)
Bsel1_27 sel1_27 0 V = {vdd}*(abs(V(code)-27) > 0.5)
Bsel1_28 sel1_28 0 V = {vdd}*(abs(V(code)-28) > 0.5)
Bsel1_29 sel1_29 0 V = {vdd}*(abs(V(code)-29) > 0.5)
Bsel1_30 sel1_30 0 V = {vdd}*(abs(V(code)-30) > 0.5)
Bsel1_31 sel1_31 0 V = {vdd}*(abs(V(code)-31) > 0.5)
Bsel2_0 sel2_0 0 V = {vdd}*(abs(V(code)-0) < 0.5)
Bsel2_1 sel2_1 0 V = {vdd}*(abs(V(code)-1) < 0.5)
Bsel2_2 sel2_2 0 V = {vdd}*(abs(V(code)-2) < 0.5)
Bsel2_3 sel2_3 0 V = {vdd}*(abs(V(code)-3) < 0.5)
Bsel2_4 sel2_4 0 V = {vdd}*(abs(V(code)-4) < 0.5)
Bsel2_5 sel2_5 0 V = {vdd}*(abs(V(code)-5) < 0.5)
Bsel2_6 sel2_6 0 V = {vdd}*(abs(V(code)-6) < 0.5)
Bsel2_7 sel2_7 0 V = {vdd}*(abs(V(code)-7) < 0.5)
Bsel2_8 sel2_8 0 V = {vdd}*(abs(V(code)-8) < 0.5)
Bsel2_9 sel2_9 0 V = {vdd}*(abs(V(code)-9) < 0.5)
Bsel2_10 sel2_10 0 V = {vdd}*(abs(V(code)-10) < 0.5)
Bsel2_11 sel2_11 0 V = {vdd}*(abs(V(code)-11) < 0.5)
Bsel2_12 sel2_12 0 V = {vdd}*(abs(V(code)-12) < 0.5)
Bsel2_13 sel2_13 0 V = {vdd}*(abs(V(code)-13) < 0.5)
Bsel2_14 sel2_14 0 V = {vdd}*(abs(V(code)-14) < 0.5)
Bsel2_15 sel2_15 0 V = {vdd}*(abs(V(code)-15) < 0.5)
Bsel2_16 sel2_16 0 V = {vdd}*(abs(V(code)-16) < 0.5)
Bsel2_17 sel2_17 0 V = {vdd}*(abs(V(code)-17) < 0.5)
Bsel2_18 sel2_18 0 V = {vdd}*(abs(V(code)-18) < 0.5)
Bsel2_19 sel2_19 0 V = {vdd}*(abs(V(code)-19) < 0.5)
Bsel2_20 sel2_20 0 V = {vdd}*(abs(V(code)-20) < 0.5)
Bsel2_21 sel2_21 0 V = {vdd}*(abs(V(code)-21) < 0.5)
Bsel2_22 sel2_22 0 V = {vdd}*(abs(V(code)-22) < 0.5)
Bsel2_23 sel2_23 0 V = {vdd}*(abs(V(code)-23) < 0.5)
Bsel2_24 sel2_24 0 V = {vdd}*(abs(V(code)-24) < 0.5)
Bsel2_25 sel2_25 0 V = {vdd}*(abs(V(code)-25) < 0.5)
Bsel2_26 sel2_26 0 V = {vdd}*(abs(V(code)-26) < 0.5)
Bsel2_27 sel2_27 0 V = {vdd}*(abs(V(code)-27) < 0.5)
Bsel2_28 sel2_28 0 V = {vdd}*(abs(V(code)-28) < 0.5)
Bsel2_29 sel2_29 0 V = {vdd}*(abs(V(code)-29) < 0.5)
Bsel2_30 sel2_30 0 V = {vdd}*(abs(V(code)-30) < 0.5)
Bsel2_31 sel2_31 0 V = {vdd}*(abs(V(code)-31) < 0.5)
Bsel3_0 sel3_0 0 V = {vdd}*(abs(V(code)-0) > 0.5)
Bsel3_1 sel3_1 0 V = {vdd}*(abs(V(code)-1) > 0.5)
Bsel3_2 sel3_2 0 V = {vdd}*(abs(V(code)-2) > 0.5)
Bsel3_3 sel3_3 0 V = {vdd}*(abs(V(code)-3) > 0.5)
Bsel3_4 sel3_4 0 V = {vdd}*(abs(V(code)-4) > 0.5)
Bsel3_5 sel3_5 0 V = {vdd}*(abs(V(code)-5) > 0.5)
Bsel3_6 sel3_6 0 V = {vdd}*(abs(V(code)-6) > 0.5)
Bsel3_7 sel3_7 0 V = {vdd}*(abs(V(code)-7) > 0.5)
Bsel3_8 sel3_8 0 V = {vdd}*(abs(V(code)-8) > 0.5)
Bsel3_9 sel3_9 0 V = {vdd}*(abs(V(code)-9) > 0.5)
Bsel3_10 sel3_10 0 V = {vdd}*(abs(V(code)-10) > 0.5)
Bsel3_11 sel3_11 0 V = {vdd}*(abs(V(code)-11) > 0.5)
Bsel3_12 sel3_12 0 V = {vdd}*(abs(V(code)-12) > 0.5)
Bsel3_13 sel3_13 0 V = {vdd}*(abs(V(code)-13) > 0.5)
Bsel3_14 sel3_14 0 V = {vdd}*(abs(V(code)-14) > 0.5)
Bsel3_15 sel3_15 0 V = {vdd}*(abs(V(code)-15) > 0.5)
Bsel3_16 sel3_16 0 V = {vdd}*(abs(V(code)-16) > 0.5)
Bsel3_17 sel3_17 0 V = {vdd}*(abs(V(code)-17) > 0.5)
Bsel3_18 sel3_18 0 V = {vdd}*(abs(V(code)-18) > 0.5)
Bsel3_19 sel3_19 0 V = {vdd}*(abs(V(code)-19) > 0.5)
Bsel3_20 sel3_20 0 V = {vdd}*(abs(V(code)-20) > 0.5)
Bsel3_21 sel3_21 0 V = {vdd}*(abs(V(code)-21) > 0.5)
Bsel3_22 sel3_22 0 V = {vdd}*(abs(V(code)-22) > 0.5)
Bsel3_23 sel3_23 0 V = {vdd}*(abs(V(code)-23) > 0.5)
Bsel3_24 sel3_24 0 V = {vdd}*(abs(V(code)-24) > 0.5)
Bsel3_25 sel3_25 0 V = {vdd}*(abs(V(code)-25) > 0.5)
Bsel3_26 sel3_26 0 V = {vdd}*(abs(V(code)-26) > 0.5)
Bsel3_27 sel3_27 0 V = {vdd}*(abs(V(code)-27) > 0.5)
Bsel3_28 sel3_28 0 V = {vdd}*(abs(V(code)-28) > 0.5)
Bsel3_29 sel3_29 0 V = {vdd}*(abs(V(code)-29) > 0.5)
Bsel3_30 sel3_30 0 V = {vdd}*(abs(V(code)-30) > 0.5)
Bsel3_31 sel3_31 0 V = {vdd}*(abs(V(code)-31) > 0.5)
Bsel4_0 sel4_0 0 V = {vdd}*(abs(V(code)-0) < 0.5)
Bsel4_1 sel4_1 0 V = {vdd}*(abs(V(code)-1) < 0.5)
Bsel4_2 sel4_2 0 V = {vdd}*(abs(V(code)-2) < 0.5)
Bsel4_3 sel4_3 0 V = {vdd}*(abs(V(code)-3) < 0.5)
Bsel4_4 sel4_4 0 V = {vdd}*(abs(V(code)-4) < 0.5)
Bsel4_5 sel4_5 0 V = {vdd}*(abs(V(code)-5) < 0.5)
Bsel4_6 sel4_6 0 V = {vdd}*(abs(V(code)-6) < 0.5)
Bsel4_7 sel4_7 0 V = {vdd}*(abs(V(code)-7) < 0.5)
Bsel4_8 sel4_8 0 V = {vdd}*(abs(V(code)-8) < 0.5)
Bsel4_9 sel4_9 0 V = {vdd}*(abs(V(code)-9) < 0.5)
Bsel4_10 sel4_10 0 V = {vdd}*(abs(V(code)-10) < 0.5)
Bsel4_11 sel4_11 0 V = {vdd}*(abs(V(code)-11) < 0.5)
Bsel4_12 sel4_12 0 V = {vdd}*(abs(V(code)-12) < 0.5)
Bsel4_13 sel4_13 0 V = {vdd}*(abs(V(code)-13) < 0.5)
Bsel4_14 sel4_14 0 V = {vdd}*(abs(V(code)-14) < 0.5)
Bsel4_15 sel4_15 0 V = {vdd}*(abs(V(code)-15) < 0.5)
Bsel4_16 sel4_16 0 V = {vdd}*(abs(V(code)-16) < 0.5)
Bsel4_17 sel4_17 0 V = {vdd}*(abs(V(code)-17) < 0.5)
Bsel4_18 sel4_18 0 V = {vdd}*(abs(V(code)-18) < 0.5)
Bsel4_19 sel4_19 0 V = {vdd}*(abs(V(code)-19) < 0.5)
Bsel4_20 sel4_20 0 V = {vdd}*(abs(V(code)-20) < 0.5)
Bsel4_21 sel4_21 0 V = {vdd}*(abs(V(code)-21) < 0.5)
Bsel4_22 sel4_22 0 V = {vdd}*(abs(V(code)-22) < 0.5)
Bsel4_23 sel4_23 0 V = {vdd}*(abs(V(code)-23) < 0.5)
Bsel4_24 sel4_24 0 V = {vdd}*(abs(V(code)-24) < 0.5)
Bsel4_25 sel4_25 0 V = {vdd}*(abs(V(code)-25) < 0.5)
Bsel4_26 sel4_26 0 V = {vdd}*(abs(V(code)-26) < 0.5)
Bsel4_27 sel4_27 0 V = {vdd}*(abs(V(code)-27) < 0.5)
Bsel4_28 sel4_28 0 V = {vdd}*(abs(V(code)-28) < 0.5)
Bsel4_29 sel4_29 0 V = {vdd}*(abs(V(code)-29) < 0.5)
Bsel4_30 sel4_30 0 V = {vdd}*(abs(V(code)-30) < 0.5)
Bsel4_31 sel4_31 0 V = {vdd}*(abs(V(code)-31) < 0.5)
Bsel5_0 sel5_0 0 V = {vdd}*(abs(V(code)-0) > 0.5)
Bsel5_1 sel5_1 0 V = {vdd}*(abs(V(code)-1) > 0.5)
Bsel5_2 sel5_2 0 V = {vdd}*(abs(V(code)-2) > 0.5)
Bsel5_3 sel5_3 0 V = {vdd}*(abs(V(code)-3) > 0.5)
Bsel5_4 sel5_4 0 V = {vdd}*(abs(V(code)-4) > 0.5)
Bsel5_5 sel5_5 0 V = {vdd}*(abs(V(code)-5) > 0.5)
Bsel5_6 sel5_6 0 V = {vdd}*(abs(V(code)-6) > 0.5)
Bsel5_7 sel5_7 0 V = {vdd}*(abs(V(code)-7) > 0.5)
Bsel5_8 sel5_8 0 V = {vdd}*(abs(V(code)-8) > 0.5)
Bsel5_9 sel5_9 0 V = {vdd}*(abs(V(code)-9) > 0.5)
Bsel5_10 sel5_10 0 V = {vdd}*(abs(V(code)-10) > 0.5)
Bsel5_11 sel5_11 0 V = {vdd}*(abs(V(code)-11) > 0.5)
Bsel5_12 sel5_12 0 V = {vdd}*(abs(V(code)-12) > 0.5)
Bsel5_13 sel5_13 0 V = {vdd}*(abs(V(code)-13) > 0.5)
Bsel5_14 sel5_14 0 V = {vdd}*(abs(V(code)-14) > 0.5)
Bsel5_15 sel5_15 0 V = {vdd}*(abs(V(code)-15) > 0.5)
Bsel5_16 sel5_16 0 V = {vdd}*(abs(V(code)-16) > 0.5)
Bsel5_17 sel5_17 0 V = {vdd}*(abs(V(code)-17) > 0.5)
Bsel5_18 sel5_18 0 V = {vdd}*(abs(V(code)-18) > 0.5)
Bsel5_19 sel5_19 0 V = {vdd}*(abs(V(code)-19) > 0.5)
Bsel5_20 sel5_20 0 V = {vdd}*(abs(V(code)-20) > 0.5)
Bsel5_21 sel5_21 0 V = {vdd}*(abs(V(code)-21) > 0.5)
Bsel5_22 sel5_22 0 V = {vdd}*(abs(V(code)-22) > 0.5)
Bsel5_23 sel5_23 0 V = {vdd}*(abs(V(code)-23) > 0.5)
Bsel5_24 sel5_24 0 V = {vdd}*(abs(V(code)-24) > 0.5)
Bsel5_25 sel5_25 0 V = {vdd}*(abs(V(code)-25) > 0.5)
Bsel5_26 sel5_26 0 V = {vdd}*(abs(V(code)-26) > 0.5)
Bsel5_27 sel5_27 0 V = {vdd}*(abs(V(code)-27) > 0.5)
Bsel5_28 sel5_28 0 V = {vdd}*(abs(V(code)-28) > 0.5)
Bsel5_29 sel5_29 0 V = {vdd}*(abs(V(code)-29) > 0.5)
Bsel5_30 sel5_30 0 V = {vdd}*(abs(V(code)-30) > 0.5)
Bsel5_31 sel5_31 0 V = {vdd}*(abs(V(code)-31) > 0.5)

Xladder
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7 sel0_8 sel0_9 sel0_10 sel0_11 sel0_12 sel0_13 sel0_14 sel0_15
+ sel0_16 sel0_17 sel0_18 sel0_19 sel0_20 sel0_21 sel0_22 sel0_23 sel0_24 sel0_25 sel0_26 sel0_27 sel0_28 sel0_29 sel0_30 sel0_31
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15
+ sel1_16 sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27 sel1_28 sel1_29 sel1_30 sel1_31
+ sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9 sel2_10 sel2_11 sel2_12 sel2_13 sel2_14 sel2_15
+ sel2_16 sel2_17 sel2_18 sel2_19 sel2_20 sel2_21 sel2_22 sel2_23 sel2_24 sel2_25 sel2_26 sel2_27 sel2_28 sel2_29 sel2_30 sel2_31
+ sel3_0 sel3_1 sel3_2 sel3_3 sel3_4 sel3_5 sel3_6 sel3_7 sel3_8 sel3_9 sel3_10 sel3_11 sel3_12 sel3_13 sel3_14 sel3_15
+ sel3_16 sel3_17 sel3_18 sel3_19 sel3_20 sel3_21 sel3_22 sel3_23 sel3_24 sel3_25 sel3_26 sel3_27 sel3_28 sel3_29 sel3_30 sel3_31
+ sel4_0 sel4_1 sel4_2 sel4_3 sel4_4 sel4_5 sel4_6 sel4_7 sel4_8 sel4_9 sel4_10 sel4_11 sel4_12 sel4_13 sel4_14 sel4_15
+ sel4_16 sel4_17 sel4_18 sel4_19 sel4_20 sel4_21 sel4_22 sel4_23 sel4_24 sel4_25 sel4_26 sel4_27 sel4_28 sel4_29 sel4_30 sel4_31
+ sel5_0 sel5_1 sel5_2 sel5_3 sel5_4 sel5_5 sel5_6 sel5_7 sel5_8 sel5_9 sel5_10 sel5_11 sel5_12 sel5_13 sel5_14 sel5_15
+ sel5_16 sel5_17 sel5_18 sel5_19 sel5_20 sel5_21 sel5_22 sel5_23 sel5_24 sel5_25 sel5_26 sel5_27 sel5_28 sel5_29 sel5_30 sel5_31
+ vref0 vref1 vref2 vref3 vref4 vref5 vlad 0 rx_ladder

* hold the clocks: the ck slicers evaluate, the ckb slicers reset
Vck ck 0 {vdd}
Vckb ckb 0 0

* put each pad 25 mV above the ideal tap of its reference
Bpad0 pad0 0 V = {vdd}*(0.40+0.60*(V(code)+4)/63)+0.025
Bpad1 pad1 0 V = {vdd}*(0.40+0.60*(V(code)+32)/63)+0.025
Bpad2 pad2 0 V = {vdd}*(0.40+0.60*(V(code)+4)/63)+0.025
Bpad3 pad3 0 V = {vdd}*(0.40+0.60*(V(code)+32)/63)+0.025
Bpad4 pad4 0 V = {vdd}*(0.40+0.60*(V(code)+4)/63)+0.025
Bpad5 pad5 0 V = {vdd}*(0.40+0.60*(V(code)+32)/63)+0.025

* route each reference to its two slicer gates, one local net of about 1 um
* The asap7 wire RC of the OpenROAD flow gives a signal wire 32 ohm and 0.17 fF a um.
Rref0_wire vref0 sref0 {30*rscale}
Cref0_wire sref0 0 {0.15f*wire_scale*cscale}
Rref1_wire vref1 sref1 {30*rscale}
Cref1_wire sref1 0 {0.15f*wire_scale*cscale}
Rref2_wire vref2 sref2 {30*rscale}
Cref2_wire sref2 0 {0.15f*wire_scale*cscale}
Rref3_wire vref3 sref3 {30*rscale}
Cref3_wire sref3 0 {0.15f*wire_scale*cscale}
Rref4_wire vref4 sref4 {30*rscale}
Cref4_wire sref4 0 {0.15f*wire_scale*cscale}
Rref5_wire vref5 sref5 {30*rscale}
Cref5_wire sref5 0 {0.15f*wire_scale*cscale}

* load each reference with two slicers, one on each phase, as in the lane
Xs0a pad0 sref0 ck o0ap o0an vsl 0 rx_slicer
Xs0b pad0 sref0 ckb o0bp o0bn vsl 0 rx_slicer
Xs1a pad1 sref1 ck o1ap o1an vsl 0 rx_slicer
Xs1b pad1 sref1 ckb o1bp o1bn vsl 0 rx_slicer
Xs2a pad2 sref2 ck o2ap o2an vsl 0 rx_slicer
Xs2b pad2 sref2 ckb o2bp o2bn vsl 0 rx_slicer
Xs3a pad3 sref3 ck o3ap o3an vsl 0 rx_slicer
Xs3b pad3 sref3 ckb o3bp o3bn vsl 0 rx_slicer
Xs4a pad4 sref4 ck o4ap o4an vsl 0 rx_slicer
Xs4b pad4 sref4 ckb o4bp o4bn vsl 0 rx_slicer
Xs5a pad5 sref5 ck o5ap o5an vsl 0 rx_slicer
Xs5b pad5 sref5 ckb o5bp o5bn vsl 0 rx_slicer

* tighten the solver: at the default reltol a weakly driven reference stops up to 0.5 mV short
.option reltol=1e-5
* allow more Newton iterations a point: the tail of each reset slicer is held only by leakage
* (0.39 V, above its gates), and at ss 0 C the default 100 and 50 failed at the first code step
.option itl1=1000 itl2=1000
.dc Vcode 0 31 1
.control
run

* refuse a sweep that stopped short
let points = length(v(code))
if points ne 32
  echo "ERROR: the code sweep holds $&points points, not 32"
  quit 1
end

* compare each reference with its ideal tap, (0.40 + 0.60 n/63) of vdd
let vd = v(vlad)[0]
let code = v(code)
let lower = vd*(0.40 + 0.60*(code + 4)/63)
let upper = vd*(0.40 + 0.60*(code + 32)/63)
let e0 = 1e3*abs(v(vref0) - lower)
let e2 = 1e3*abs(v(vref2) - lower)
let e4 = 1e3*abs(v(vref4) - lower)
let e1 = 1e3*abs(v(vref1) - upper)
let e3 = 1e3*abs(v(vref3) - upper)
let e5 = 1e3*abs(v(vref5) - upper)

* take the worst of each group and of all 192 selections
let worst_lower = vecmax(e0)
if vecmax(e2) gt worst_lower
  let worst_lower = vecmax(e2)
end
if vecmax(e4) gt worst_lower
  let worst_lower = vecmax(e4)
end
let worst_upper = vecmax(e1)
if vecmax(e3) gt worst_upper
  let worst_upper = vecmax(e3)
end
if vecmax(e5) gt worst_upper
  let worst_upper = vecmax(e5)
end
let worst = worst_lower
if worst_upper gt worst
  let worst = worst_upper
end
echo "tap_error_lower_mv = $&worst_lower"
echo "tap_error_upper_mv = $&worst_upper"
echo "tap_error_mv = $&worst"
wrdata ladder_taps.txt v(vref0) v(vref1) v(vref2) v(vref3) v(vref4) v(vref5)
.endc
.end
