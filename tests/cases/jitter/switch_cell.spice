* switch_cell.spice   one n switch for the sense-source test
.subckt tincap_delay_cell INP INN OUTP OUTN VCTRL VBN VBP VDD VSS
Xa_0 OUTN INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends tincap_delay_cell
