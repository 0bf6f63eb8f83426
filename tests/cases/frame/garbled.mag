magic
tech sky130A
magscale 1 2
<< metal2 >>
rect 2678 301 2750
<< end >>
