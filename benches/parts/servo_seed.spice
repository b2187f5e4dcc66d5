* ==========================================================================
* servo_seed.spice    First guess of the input stage's servo loop
* ==========================================================================
* From ngspice's own starting point, Newton's iteration fails after its
* 100 steps at most points, wandering between the servo's two balances
* (lna_input), and gmin stepping takes about 280 more. Seeded with the
* loop's nodes midway over the corners, the PMOS gates referred to VDD,
* it takes about 25 and reaches the same solution (design notes, 2.16).
* A nodeset only seeds the first steps, so an operating point with EN low
* still finds the parked servo. The LNA must be instance XDUT.

.nodeset v(xdut.xin.pgb)={vdd-1.11} v(xdut.xin.xstage.pg)={vdd-1.11} v(xdut.xin.sg)=0.8
.nodeset v(xdut.xin.xservo.sb)=0.07 v(xdut.xin.xservo.sna)=0.28 v(xdut.xin.xservo.snb)=0.36
.nodeset v(xdut.xin.xservo.su)=0.02 v(xdut.xin.xservo.sy)={vdd-1.12}
