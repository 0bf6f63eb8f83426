magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal2 >>
rect 112 179 164 399
rect 100 108 300 200
rect 1188 0 1216 544
<< metal3 >>
rect 192 108 1188 436
<< end >>
