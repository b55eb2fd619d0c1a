* burdenlog log core

.subckt logcore IN REF VSS

* input array, 14 devices, base and collector at VSS
* 14 units trade recombination at 10 nA against high injection at 200 uA
xin1 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin2 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin3 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin4 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin5 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin6 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin7 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin8 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin9 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin10 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin11 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin12 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin13 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
xin14 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40

* reference array, same count so the law cancels at the centre
xref1 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref2 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref3 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref4 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref5 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref6 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref7 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref8 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref9 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref10 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref11 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref12 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref13 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
xref14 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends logcore
