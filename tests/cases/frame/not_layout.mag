<< metal2 >>
rect 0 0 10 10
