magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal2 >>
rect 2678 301 2750 437
<< end >>
