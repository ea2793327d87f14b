* ota_dc_start: the OTA AC benches' DC start, every free node's .nodeset from a power-up transient
* Included by benches/ota1_ac.sp and benches/ota2_ac.sp ahead of their .control section; its own
* .control part runs first: the power-up transient in phase 1 (the held charges at 1 nH), whose
* last point becomes the first state's nodesets (use_ns = 1). The including deck defines every
* node named here, and uses lhold in its LQ1 and LQ2 (the held charges).
* the second solve's starting point: the free nodes, in the order of nsn below
.param lhold=1e12 use_ns=0
.param ns_1=0 ns_2=0 ns_3=0 ns_4=0 ns_5=0 ns_6=0 ns_7=0 ns_8=0 ns_9=0 ns_10=0 ns_11=0 ns_12=0
+ ns_13=0 ns_14=0 ns_15=0 ns_16=0 ns_17=0 ns_18=0 ns_19=0 ns_20=0 ns_21=0 ns_22=0 ns_23=0
+ ns_24=0 ns_25=0 ns_26=0 ns_27=0 ns_28=0 ns_29=0 ns_30=0 ns_31=0 ns_32=0 ns_33=0 ns_34=0
+ ns_35=0 ns_36=0 ns_37=0 ns_38=0 ns_39=0 ns_40=0 ns_41=0 ns_42=0 ns_43=0 ns_44=0 ns_45=0
+ ns_46=0 ns_47=0 ns_48=0 ns_49=0 ns_50=0 ns_51=0 ns_52=0 ns_53=0 ns_54=0 ns_55=0 ns_56=0
+ ns_57=0 ns_58=0 ns_59=0 ns_60=0 ns_61=0 ns_62=0 ns_63=0 ns_64=0 ns_65=0 ns_66=0 ns_67=0
+ ns_68=0 ns_69=0 ns_70=0 ns_71=0 ns_72=0 ns_73=0 ns_74=0 ns_75=0 ns_76=0 ns_77=0 ns_78=0
.if (use_ns == 0)
.nodeset v(xptat.vb)=1.05 v(xptat.vc)=1.95 v(xptat.c1)=1.05 v(xptat.c8)=1.05 v(xptat.e8)=0.45
+ v(xptat.ga)={vdd-0.77} v(xptat.outb)={vdd-0.75} v(xptat.gf)={vdd-0.75} v(xptat.sa)={vdd-0.16}
+ v(xptat.sb)={vdd-0.16}
.else
.nodeset v(dump)={ns_1} v(gd)={ns_2} v(inn)={ns_3} v(ma)={ns_4} v(mt)={ns_5} v(q)={ns_6}
+ v(q1)={ns_7} v(q2)={ns_8} v(qb)={ns_9} v(v1)={ns_10} v(v2)={ns_11} v(vbn)={ns_12}
+ v(vbnc)={ns_13} v(vbp)={ns_14} v(vbpc)={ns_15} v(vcm)={ns_16} v(vnc)={ns_17}
+ v(vref)={ns_18} v(vrefc)={ns_19} v(x1)={ns_20} v(x2)={ns_21} v(xbias.nbn)={ns_22}
+ v(xbias.nbp)={ns_23} v(xbias.nd1)={ns_24} v(xbias.nrs)={ns_25} v(xbias.nsd)={ns_26}
+ v(xbias.nsnc)={ns_27} v(xbias.nsp)={ns_28} v(xbias.nspc)={ns_29} v(xbias.nst)={ns_30}
+ v(xbias.nvx)={ns_31} v(xcmp.a)={ns_32} v(xcmp.b)={ns_33} v(xcmp.om)={ns_34}
+ v(xcmp.op)={ns_35} v(xcmp.ro)={ns_36} v(xcmp.sa)={ns_37} v(xcmp.sb)={ns_38}
+ v(xcmp.so)={ns_39} v(xcmp.sr)={ns_40} v(xcmp.tail)={ns_41} v(xcs2.bp)={ns_42}
+ v(xcs2.ni)={ns_43} v(xcs2.tp)={ns_44} v(xdac1.bp)={ns_45} v(xdac1.ni)={ns_46}
+ v(xdac1.tp)={ns_47} v(xdac2.bp)={ns_48} v(xdac2.ni)={ns_49} v(xdac2.tp)={ns_50}
+ v(xdacb.bp)={ns_51} v(xdacb.ni)={ns_52} v(xdacb.tp)={ns_53} v(xf)={ns_54}
+ v(xota1.ncl)={ns_55} v(xota1.nd)={ns_56} v(xota1.nf1)={ns_57} v(xota1.nf2)={ns_58}
+ v(xota1.np1)={ns_59} v(xota1.np2)={ns_60} v(xota1.ntail)={ns_61} v(xota2.ncl)={ns_62}
+ v(xota2.nd)={ns_63} v(xota2.nf1)={ns_64} v(xota2.nf2)={ns_65} v(xota2.np1)={ns_66}
+ v(xota2.np2)={ns_67} v(xota2.ntail)={ns_68} v(xptat.c1)={ns_69} v(xptat.c8)={ns_70}
+ v(xptat.e8)={ns_71} v(xptat.ga)={ns_72} v(xptat.gf)={ns_73} v(xptat.outb)={ns_74}
+ v(xptat.sa)={ns_75} v(xptat.sb)={ns_76} v(xptat.vb)={ns_77} v(xptat.vc)={ns_78}
.endif
.control
set nsn = ( dump gd inn ma mt q q1 q2 qb v1 v2 vbn vbnc vbp vbpc vcm vnc vref vrefc x1 x2 xbias.nbn )
set nsn = ( $nsn xbias.nbp xbias.nd1 xbias.nrs xbias.nsd xbias.nsnc xbias.nsp xbias.nspc xbias.nst )
set nsn = ( $nsn xbias.nvx xcmp.a xcmp.b xcmp.om xcmp.op xcmp.ro xcmp.sa xcmp.sb xcmp.so xcmp.sr xcmp.tail )
set nsn = ( $nsn xcs2.bp xcs2.ni xcs2.tp xdac1.bp xdac1.ni xdac1.tp xdac2.bp xdac2.ni xdac2.tp xdacb.bp )
set nsn = ( $nsn xdacb.ni xdacb.tp xf xota1.ncl xota1.nd xota1.nf1 xota1.nf2 xota1.np1 xota1.np2 xota1.ntail )
set nsn = ( $nsn xota2.ncl xota2.nd xota2.nf1 xota2.nf2 xota2.np1 xota2.np2 xota2.ntail xptat.c1 xptat.c8 )
set nsn = ( $nsn xptat.e8 xptat.ga xptat.gf xptat.outb xptat.sa xptat.sb xptat.vb xptat.vc )
* ---- the first state's starting point: a power-up transient in phase 1 (holds at 1 nH)
alterparam lhold = 1n
reset
tran 20n 20u uic
let nt = length(time)
set kn = 1
foreach nd $nsn
  let nv = v($nd)[nt-1]
  alterparam ns_$kn = $&nv
  let kk = $kn + 1
  set kn = "$&kk"
end
alterparam lhold = 1e12
alterparam use_ns = 1
.endc
