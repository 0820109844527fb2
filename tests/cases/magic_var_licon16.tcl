# ----------------------------------------------------------------------------
# magic_var_licon16.tcl   kit cap_var_lvt generator under Magic full DRC
# ----------------------------------------------------------------------------
load kit_var
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_var_lvt kit_var_unit w 5 l 0.5 nf 1 m 1 guard 1
select top cell
expand
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "WHY [llength $boxes] $why" }
quit -noprompt
