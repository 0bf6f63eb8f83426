magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal2 >>
rect 400 107 500 200
<< end >>
