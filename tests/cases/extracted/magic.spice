* t, extracted by Magic
.subckt t A B VSS
X0 A B VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X1 A B A VSS npn13g2 nx=1
XQ1 A B VSS VSS npn13g2 nx=1
C0 A B 0.5f
.ends t
