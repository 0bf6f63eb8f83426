magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< via1 >>
rect 600 480 652 532
<< end >>
