Output common mode 20 mV above vocm
===================================

After the CMFB pair current was halved to move the loop's crossing down, the output common
mode sat at 1.370 V at tt instead of 1.350 V. The CMFB pair ran at 9.5 and 11.2 uA.

The 10 uA copies of iref in bias_gen were not cascoded. The copy that sets vbp sat at 2.2 V
drain against 0.5 V in the reference diode, so the tail and top sources ran about 3% high.
The CMFB half of the sinks had to carry the difference, and the error amplifier could only
supply it with an input imbalance of about 1.7 uA over its 84 uS.

The copies that set currents (vbp and vbcm) are now cascoded with vbnc, so their drains sit
at the sinks' 0.5 V. The cascode lines vbpc and vbnc are fed from uncascoded copies, whose
error only moves a cascode gate. After the change the pair runs at 10.0 uA each and the
output common mode is within 0.1 mV of vocm in the scratch operating point run at tt.
