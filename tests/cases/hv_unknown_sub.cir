* hv_stress garbled netlist: an instance of a subcircuit that is defined nowhere
.subckt cell a b
XM a b 0 0 sg13_hv_nmos w=1u l=0.6u
XU a b missing_block
.ends cell
XDUT n1 n2 cell
.end
