* rc_latch: test latch whose critical charge is C*vdd/2 by construction
* Both nodes float on their capacitors until 0.5 ns, so a strike before then removes
* exactly Q from q. At 0.5 ns qb settles within picoseconds to the state that q sets, and
* q then follows qb slowly, so q is read before it moves and the latch flips when
* Q > 8 fF * 0.9 V = 7.2 fC.
.subckt rc_latch q qb
cq q 0 8f
cqb qb 0 8f
bq 0 q i = (time > 0.5n) * 2u * ((v(qb) < 0.9 ? 1.8 : 0) - v(q))
bqb 0 qb i = (time > 0.5n) * 10m * ((v(q) < 0.9 ? 1.8 : 0) - v(qb))
.ends rc_latch
