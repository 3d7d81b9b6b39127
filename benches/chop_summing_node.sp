purediff-ota chopped variant, capacitance on each summing node in one chop state

.include ../cells/purediff_ota_chop.spice
.include open_loop_drive.inc

* CHOPPER HELD STATIC
* chop = 1 holds the straight state and chop = 0 the crossed one.
.param chop=0
vchop chop 0 {chop*vdd}

* DEVICE UNDER TEST
xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest chop purediff_ota_chop

* OUTPUTS AT AC GROUND
* 1 F on each output holds it still at the test frequency and leaves the operating point of
* the open-loop testbenches, so the reading has no Miller share of the open-loop gain.
choldp outp 0 1
choldn outn 0 1

.nodeset v(xdut.xmacro.ng)=1.08 v(xdut.xmacro.pg)={vdd-1.13} v(xdut.xmacro.vbn)=0.94
.nodeset v(xdut.xmacro.vbnc)=1.38 v(xdut.xmacro.vbp)={vdd-1.07} v(xdut.xmacro.vbpc)={vdd-1.5}
.nodeset v(xdut.xmacro.vbcm)={vdd-0.9} v(xdut.cmc)=0.93
.nodeset v(outp)=1.35 v(outn)=1.35 v(corr)=0

.control
op

* OPERATING POINT CHECK
let vocm_err = abs((v(outp) + v(outn))/2 - v(vocm))
let vod = abs(v(outp) - v(outn))
if vocm_err > 0.05 | vod > 0.05
  echo "operating point check failed: output common mode or offset out of range"
  print v(outp) v(outn) v(vocm)
  quit 1
end

* INPUT ADMITTANCE
* The drive is differential, so each input carries half of vid. Its current is read across
* the bench's own source resistor, the only part of the bench on the node.
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cin_p = imag((v(srcp) - v(inp))/100/v(inp))/omega
let cin_n = imag((v(srcn) - v(inn))/100/v(inn))/omega
let cin_p_pf = cin_p*1e12
let cin_n_pf = cin_n*1e12

* NOISE GAIN OF THE STAGE
* 2 pF sampling and 1 pF feedback on each side, with the larger of the two summing nodes.
let cin_max = cin_p_pf
if cin_n_pf > cin_p_pf
  let cin_max = cin_n_pf
end
let noise_gain = (2 + 1 + cin_max)/1
echo "cin_p_pf = $&cin_p_pf"
echo "cin_n_pf = $&cin_n_pf"
echo "noise_gain = $&noise_gain"
.endc

.end
