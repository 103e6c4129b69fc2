pmos characterization
vs s 0 {vdd}
vg g 0 0
vd d 0 0.6
xm1 d g s s sg13_hv_pmos w=64u l=1u ng=16 as=19.2p ad=19.2p ps=129u pd=129u
vd2 d2 0 0.6
xm2 d2 g s s sg13_hv_pmos w=200u l=0.5u ng=40 as=60p ad=60p ps=401u pd=401u
.control
dc vg 0 1.2 0.05
let id = -i(vd)
let id2 = -i(vd2)
let vsg = v(s) - v(g)
print vsg id id2
dc vd 0 1.6 0.05 
let id = -i(vd)
let id2 = -i(vd2)
print v(d) id id2
.endc
.end
