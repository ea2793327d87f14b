* stand-in cell: three units whose currents all leave at VN; only A follows its own temperature
.subckt erita_ptat VP VN VSS
XA  c1 vb VN VSS npn13g2 nx=1 selft=0 i0=0.5u k=0.1
XB1 c8 vb e8 VSS npn13g2 nx=1 selft=0 i0=0.5u k=0
XB2 c8 vb e8 VSS npn13g2 nx=1 selft=0 i0=0.5u k=0
VC1 VP c1 0
VC8 VP c8 0
VB  VP vb 0
VE8 e8 VN 0
RVC vc VSS 1G
RGA ga VSS 1G
ROB outb VSS 1G
RGF gf VSS 1G
RSA sa VSS 1G
RSB sb VSS 1G
.ends erita_ptat
