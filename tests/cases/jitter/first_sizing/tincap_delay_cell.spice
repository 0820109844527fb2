* tincap_delay_cell: written by tincap.netlist from params/tincap_delay_cell.yaml of the first sizing of the delay cell (commit 064bb36), kept as a test case
.subckt tincap_delay_cell INP INN OUTP OUTN VCTRL VBN VBP VDD VSS
Xntail_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_16 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_18 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_20 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_21 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_22 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_23 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_24 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_25 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_26 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_30 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_31 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_32 KN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_33 KN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_34 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_35 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_36 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_37 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_38 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_39 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_40 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_41 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_42 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_43 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xntail_44 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnpair_0 OUTN INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_1 OUTN INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_2 OUTP INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_3 OUTP INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnpair_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Xnkeeper_0 OUTN OUTP KN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_1 OUTN OUTP KN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_2 OUTP OUTN KN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_3 OUTP OUTN KN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_13 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnkeeper_15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpkeeper_0 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_3 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpkeeper_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xppair_0 OUTN INP TP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_1 OUTN INP TP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_2 OUTP INN TP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_3 OUTP INN TP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xppair_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xptail_0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_15 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_16 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_19 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_21 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_23 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_24 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_25 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_26 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_27 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_28 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_29 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_31 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_35 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_36 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_37 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_38 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_39 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_40 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_41 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_42 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_43 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_45 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_46 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_47 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_50 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_51 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_52 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_53 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_54 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_55 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_56 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_57 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_58 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_59 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_60 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_61 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_62 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_63 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_64 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_65 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_66 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_67 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_68 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_69 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_70 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xptail_71 TP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xbanks0 OUTP OUTN VCTRL VSS tincap_varbank
Xbanks1 OUTP OUTN VCTRL VSS tincap_varbank
.ends tincap_delay_cell
