* hv_stress garbled netlist: a subcircuit without its .ends
.subckt cell a b
XM a b 0 0 sg13_hv_nmos w=1u l=0.6u
XDUT n1 n2 cell
.end
