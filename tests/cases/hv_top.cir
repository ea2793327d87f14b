* hv_stress known-answer netlist: two inverters and an npn in nested subcircuits
.subckt inv a y vp vn
XP y a vp vp sg13_hv_pmos w=1u l=0.5u ng=1
XN y a vn vn sg13_hv_nmos
+ w=1u l=0.6u ng=1 ; the NMOS of the inverter
.ends inv
.subckt chain in out vp
XI1 in mid vp 0 inv
XI2 mid out vp 0 inv
XQ vp in out 0 npn13G2 Nx=1 selft=0
XR in 0 0 rppd w=1u l=1u b=0
XC out 0 cparasitic c=1f
.ends chain
XDUT a b vdd chain
XLV a b 0 0 sg13_lv_nmos w=1u l=0.13u
V1 vdd 0 3.3
.tran 1n 3n
.control
run
.endc
.end
