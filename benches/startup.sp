* bias reference start-up from a supply ramp

vdd avdd 0 dc {vdd} pwl(0 0 10u {vdd})

xbias avdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 iba bias

* CONVEYOR IBIAS LOADS
vsense load0 ib0 0
xl0 load0 load0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl1 ib1 ib1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl2 ib2 ib2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl3 ib3 ib3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl4 ib4 ib4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl5 ib5 ib5 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl6 ib6 ib6 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl7 ib7 ib7 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl8 ib8 ib8 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xla iba iba avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17

* WORKING POINT GUESS
* The expected current is solved from here and never taken from the end of the ramp,
* so a dead reference cannot read as settled.
.nodeset v(xbias.vbn)=0.77 v(xbias.vbp)={vdd-1.2} v(xbias.nr)=0.115 v(xbias.vbo)=0.86 v(xbias.vcn)=1.26
+ v(xbias.nref)=0.32 v(xbias.kick)=0 v(xbias.sense)={vdd} v(xbias.n0)=0.32 v(xbias.n1)=0.32 v(xbias.n2)=0.32
+ v(xbias.n3)=0.32 v(xbias.n4)=0.32 v(xbias.n5)=0.32 v(xbias.n6)=0.32 v(xbias.n7)=0.32 v(xbias.n8)=0.32 v(xbias.na)=0.32
+ v(load0)={vdd-1.3} v(ib0)={vdd-1.3} v(ib1)={vdd-1.3} v(ib2)={vdd-1.3} v(ib3)={vdd-1.3}
+ v(ib4)={vdd-1.3} v(ib5)={vdd-1.3} v(ib6)={vdd-1.3} v(ib7)={vdd-1.3} v(ib8)={vdd-1.3} v(iba)={vdd-1.3}

.control

* EXPECTED CURRENT
op
let expected = i(vsense)
if (expected lt 3.5e-6) or (expected gt 8e-6)
  echo "error: expected reference current $&expected A lies outside 3.5 to 8 uA"
  quit 1
end
set expected = "$&expected"

* RAMP
* The transient must start from 0 V, so the dc value of vdd is cleared after the op.
alter vdd dc = 0
tran 20n 300u 0 20n
if v(avdd)[0] ne 0
  echo "error: supply does not start from 0 V"
  quit 1
end

* SETTLING
* Measured by benches/startup_post.py against the expected current.
let expected_ua = $expected * 1e6
echo "expected_ua = $&expected_ua"
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vsense)
.endc
.end
