magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal3 >>
rect 1187 0 1300 40
<< end >>
