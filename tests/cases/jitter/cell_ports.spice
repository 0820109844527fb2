* cell_ports.spice   a cell without its VBP port: refused
.subckt tincap_delay_cell INP INN OUTP OUTN VCTRL VBN VDD VSS
Xt_0 TN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends tincap_delay_cell
