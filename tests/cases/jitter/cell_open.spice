* cell_open.spice   a subcircuit that is never closed: refused
.subckt tincap_delay_cell INP INN OUTP OUTN VCTRL VBN VBP VDD VSS
Xt_0 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
