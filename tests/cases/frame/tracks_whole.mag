magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< metal2 >>
rect 1228 0 1256 162
rect 1228 214 1256 544
rect 1412 0 1440 190
rect 1400 156 1452 220
rect 1412 220 1440 544
rect 1504 0 1532 544
rect 2884 0 2912 544
rect 2912 300 2948 328
rect 2976 0 3004 544
rect 3068 0 3096 272
rect 3068 272 3096 544
<< via1 >>
rect 1216 162 1268 214
<< end >>
