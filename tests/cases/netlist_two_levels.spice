* ------------------------------------------------------------------------------
* netlist_two_levels.spice  two-level netlist for the path walker
* ------------------------------------------------------------------------------
.subckt leaf in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 out in vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xr1 out vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends leaf

.subckt switch a b g vss
xm1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends switch

.subckt top in out vdd vss
xa in mid vdd vss leaf
xb mid out vdd vss leaf
xs in out vdd vss switch
xm9 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 $ bulk to source
.ends top
