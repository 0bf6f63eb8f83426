magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal2 >>
rect 1228 0 1256 544
rect 1412 0 1440 544
rect 1504 0 1532 544
rect 2884 0 2912 544
rect 2976 0 3004 544
rect 3069 0 3097 544
<< end >>
