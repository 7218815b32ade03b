* operating-point start for the divider's xhigh_po string and the VIN tap string of the hold
* The kit's xhigh_po body has a voltage coefficient that turns its resistance negative far from
* any real bias, and ngspice can settle there with VOUT near 5 V. Starting every node of both
* strings near its real value keeps Newton away from that region. The core nodes are set too,
* since without them Newton fails at 2 mA and the transient fallback can stop short. The deck
* defines rsel.
.nodeset v(xdut.pbias)={vdd-1.3} v(xdut.nbias)=1.1 v(vout)={1.8+rsel} v(xdut.fb)=1.2
.nodeset v(xdut.xdiv.tap1)={(1.8+rsel)*1/21} v(xdut.xdiv.tap2)={(1.8+rsel)*2/21} v(xdut.xdiv.tap3)={(1.8+rsel)*3/21} v(xdut.xdiv.tap4)={(1.8+rsel)*4/21} v(xdut.xdiv.tap5)={(1.8+rsel)*5/21}
+ v(xdut.xdiv.tap6)={(1.8+rsel)*6/21} v(xdut.xdiv.tap7)={(1.8+rsel)*7/21} v(xdut.xdiv.tap8)={(1.8+rsel)*8/21} v(xdut.xdiv.tap9)={(1.8+rsel)*9/21} v(xdut.xdiv.tap10)={(1.8+rsel)*10/21}
+ v(xdut.xdiv.tap11)={(1.8+rsel)*11/21} v(xdut.xdiv.tap12)={(1.8+rsel)*12/21} v(xdut.xdiv.tap13)={(1.8+rsel)*13/21} v(xdut.xdiv.tap14)={(1.8+rsel)*14/21} v(xdut.xdiv.tap15)={(1.8+rsel)*15/21}
+ v(xdut.xdiv.tap16)={(1.8+rsel)*16/21} v(xdut.xdiv.tap17)={(1.8+rsel)*17/21} v(xdut.xdiv.tap18)={(1.8+rsel)*18/21} v(xdut.xdiv.tap19)={(1.8+rsel)*19/21} v(xdut.xdiv.tap20)={(1.8+rsel)*20/21}
.nodeset v(xdut.xbias.hyst)={vdd*18/19} v(xdut.xbias.tap2)={vdd*17/19} v(xdut.xbias.tap3)={vdd*16/19} v(xdut.xbias.tap4)={vdd*15/19} v(xdut.xbias.tap5)={vdd*14/19}
+ v(xdut.xbias.tap6)={vdd*13/19} v(xdut.xbias.tap7)={vdd*12/19} v(xdut.xbias.tap8)={vdd*11/19} v(xdut.xbias.tap9)={vdd*10/19} v(xdut.xbias.tap10)={vdd*9/19}
+ v(xdut.xbias.tap)={vdd*8/19} v(xdut.xbias.tap12)={vdd*7/19} v(xdut.xbias.tap13)={vdd*6/19} v(xdut.xbias.tap14)={vdd*5/19} v(xdut.xbias.tap15)={vdd*4/19}
+ v(xdut.xbias.tap16)={vdd*3/19} v(xdut.xbias.tap17)={vdd*2/19} v(xdut.xbias.tap18)={vdd*1/19}
.nodeset v(xdut.v1)=1.18 v(xdut.v2)={vdd-1.5} v(xdut.xcore.d)=1.19
* Nodes inside the core are named one way in the extracted core and another in the schematic core,
* and ngspice stops on a braced value for a node that does not exist, so these values are plain
* numbers (those at VIN 3.3 V) and each node is set under both names.
.nodeset v(xdut.xcore.xea_tail)=2.7 v(xdut.xcore.xcomp_x)=0.77 v(xdut.xcore.xcomp_ncg)=1.87
+ v(xdut.xcore.xcomp_psrc)=1.5 v(xdut.xcore.xcomp_pcas)=0.85 v(xdut.xcore.xcomp_nsink)=1.41
.nodeset v(xdut.xcore.xea.tail)=2.7 v(xdut.xcore.xcomp.x)=0.77 v(xdut.xcore.xcomp.ncg)=1.87
+ v(xdut.xcore.xcomp.psrc)=1.5 v(xdut.xcore.xcomp.pcas)=0.85 v(xdut.xcore.xcomp.nsink)=1.41
