* PHASE LINES
* Starting guesses that follow the chop parameter. Without them the crossed state of one
* mismatch sample at tt found no operating point.
.nodeset v(xdut.xmacro.straight_n)={chop*vdd} v(xdut.xmacro.cross_n)={(1 - chop)*vdd}
.nodeset v(xdut.xmacro.straight_p)={(1 - chop)*vdd} v(xdut.xmacro.cross_p)={chop*vdd}

