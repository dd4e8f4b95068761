* An instance of a subcircuit that is not in the netlist
.subckt top vdd vss vg
XM1 vg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=2
xq vdd vss vg missing_cell
.ends top
