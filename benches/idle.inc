* Idle state of the clamp, as a start for the operating point
.nodeset v(xdut.vg1)=0 v(xdut.trigl)=0 v(xdut.rel)=0 v(xdut.bl)=0
.nodeset v(xdut.a)='vrail' v(xdut.mid)='vrail/2' v(xdut.x)='vrail/2' v(xdut.vg2)='vrail/2'
.nodeset v(xdut.al)='vrail/2' v(xdut.bh)='vrail/2'
