.subckt block avdd avss in out
.ends block
