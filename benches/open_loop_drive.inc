* SUPPLY AND STATIC INPUTS
.param vicm=0.9
vdd avdd 0 dc {vdd} ac 0
ven en 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vocm vocm 0 1.35
vcm cmref 0 {vicm}

* INPUT DRIVE
* The correction loop cancels the differential output offset at DC only. It moves the
* two inputs in opposite directions around vicm, so the pair's gate common mode stays put.
* Source and loop resistors are written noisy=0 so that .noise counts only the macro.
vid vid 0 dc 0 ac 1
ediff odiff 0 outp outn 1
rlow odiff corr 1meg noisy=0
clow corr 0 1
bsrcp srcp 0 v = v(cmref) + 0.5*v(vid) - 0.5*v(corr)
bsrcn srcn 0 v = v(cmref) - 0.5*v(vid) + 0.5*v(corr)
rsp srcp inp 100 noisy=0
rsn srcn inn 100 noisy=0
