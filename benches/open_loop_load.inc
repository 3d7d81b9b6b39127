* LOADS
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* STARTING GUESS
* Typical levels of the bias lines, the outputs and the offset loop, so that Newton starts
* near the operating point. Without them some mismatch samples lost their operating point
* and the transient fallback cannot settle the 1 F offset loop.
.nodeset v(xdut.xmacro.ng)=1.08 v(xdut.xmacro.pg)={vdd-1.13} v(xdut.xmacro.vbn)=0.94
.nodeset v(xdut.xmacro.vbnc)=1.38 v(xdut.xmacro.vbp)={vdd-1.07} v(xdut.xmacro.vbpc)={vdd-1.5}
.nodeset v(xdut.xmacro.vbcm)={vdd-0.9} v(xdut.cmc)=0.93
.nodeset v(outp)=1.35 v(outn)=1.35 v(corr)=0
