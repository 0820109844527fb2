* tincap_bias: written by tincap.netlist from params/tincap_bias.yaml of the first sizing of the delay cell (commit 064bb36), kept as a test case
.subckt tincap_bias IBIAS VBN VBP VDD VSS
Xnref_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_12 PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_13 PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_14 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xnref_15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
Xpref_0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_11 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_14 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_15 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_16 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xpref_17 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xnfilter_0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xnfilter_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xnfilter_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xnfilter_3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xnfilter_4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xnfilter_5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xnfilter_6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xnfilter_7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xnfilter_8 VBN VSS IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xpfilter_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xpfilter_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xpfilter_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xpfilter_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xpfilter_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xpfilter_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xpfilter_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xpfilter_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xpfilter_8 VBP VDD PREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xncap VSS VBN tincap_bias_ncap
Xpcap VDD VBP VSS tincap_bias_pcap
.ends tincap_bias
