* nodevice, extracted by Magic
.subckt nodevice a b
C0 a b 1e-15
.ends nodevice
