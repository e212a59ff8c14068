wrdata reader case
i1 0 node pwl(0 0 1u 2u)
r1 node 0 100k
c1 node 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 1u
let vNode = v(node)
let iLoad = v(node)/100k
wrdata wrdata_tran.dat vNode iLoad
.endc
.end
