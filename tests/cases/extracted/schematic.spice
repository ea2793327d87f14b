* two npn13G2 and a MOS, a test schematic
.subckt t A B VSS
XQ1 A B VSS VSS npn13G2 Nx=1 selft=0
XQ2 A B A VSS npn13G2 Nx=1 selft=0
XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends t
