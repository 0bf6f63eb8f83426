magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< checkpaint >>
rect -1260 -1260 8620 3436
<< metal1 >>
rect 0 2128 7360 2176
rect 0 1584 7360 1680
rect 0 1040 7360 1136
rect 0 496 7360 592
rect 0 0 7360 48
<< metal2 >>
rect 112 1777 164 1997
rect 112 1267 164 1487
rect 112 689 164 909
rect 112 179 164 399
rect 1228 0 1256 2176
rect 1412 0 1440 2176
rect 1504 0 1532 2176
rect 2884 0 2912 2176
rect 2976 0 3004 2176
rect 3068 0 3096 2176
rect 3516 1873 3568 2093
rect 3792 1873 3844 2093
rect 3516 1171 3568 1391
rect 3792 1171 3844 1391
rect 3516 785 3568 1005
rect 3792 785 3844 1005
rect 3516 83 3568 303
rect 3792 83 3844 303
rect 4264 0 4292 2176
rect 4356 0 4384 2176
rect 4448 0 4476 2176
rect 5828 0 5856 2176
rect 5920 0 5948 2176
rect 6104 0 6132 2176
rect 7196 1777 7248 1997
rect 7196 1267 7248 1487
rect 7196 689 7248 909
rect 7196 179 7248 399
<< metal3 >>
rect 2654 0 2774 2176
rect 4586 0 4706 2176
use ir_col4_c2mos  left
timestamp 1766188800
transform 1 0 0 0 1 0
box 0 0 3680 2176
use ir_col4_c2mos  right
timestamp 1766188800
transform -1 0 7360 0 1 0
box 0 0 3680 2176
<< labels >>
rlabel metal2 1228 0 1256 2176 0 CLK[0]
port 1 nsew clock input
rlabel metal2 6104 0 6132 2176 0 CLK[1]
port 2 nsew clock input
rlabel metal2 112 179 164 399 0 D[0]
port 3 nsew signal input
rlabel metal2 112 689 164 909 0 D[1]
port 4 nsew signal input
rlabel metal2 112 1267 164 1487 0 D[2]
port 5 nsew signal input
rlabel metal2 112 1777 164 1997 0 D[3]
port 6 nsew signal input
rlabel metal2 7196 179 7248 399 0 D[4]
port 7 nsew signal input
rlabel metal2 7196 689 7248 909 0 D[5]
port 8 nsew signal input
rlabel metal2 7196 1267 7248 1487 0 D[6]
port 9 nsew signal input
rlabel metal2 7196 1777 7248 1997 0 D[7]
port 10 nsew signal input
rlabel metal2 1412 0 1440 2176 0 SLEEP[0]
port 11 nsew signal input
rlabel metal2 5920 0 5948 2176 0 SLEEP[1]
port 12 nsew signal input
rlabel metal2 1504 0 1532 2176 0 SLEEPB[0]
port 13 nsew signal input
rlabel metal2 5828 0 5856 2176 0 SLEEPB[1]
port 14 nsew signal input
rlabel metal2 2884 0 2912 2176 0 SAVE[0]
port 15 nsew signal input
rlabel metal2 4448 0 4476 2176 0 SAVE[1]
port 16 nsew signal input
rlabel metal2 2976 0 3004 2176 0 SAVEB[0]
port 17 nsew signal input
rlabel metal2 4356 0 4384 2176 0 SAVEB[1]
port 18 nsew signal input
rlabel metal2 3068 0 3096 2176 0 CLAMP[0]
port 19 nsew signal input
rlabel metal2 4264 0 4292 2176 0 CLAMP[1]
port 20 nsew signal input
rlabel metal3 2654 0 2774 2176 0 KAPWR
port 21 nsew power bidirectional
rlabel metal3 4586 0 4706 2176 0 KAPWR
port 21 nsew power bidirectional
rlabel metal1 0 0 7360 48 0 VGND
port 22 nsew ground bidirectional
rlabel metal1 0 1040 7360 1136 0 VGND
port 22 nsew ground bidirectional
rlabel metal1 0 2128 7360 2176 0 VGND
port 22 nsew ground bidirectional
rlabel metal1 0 496 7360 592 0 VPWR
port 23 nsew power bidirectional
rlabel metal1 0 1584 7360 1680 0 VPWR
port 23 nsew power bidirectional
rlabel metal2 3516 83 3568 303 0 Q[0]
port 24 nsew signal output
rlabel metal2 3516 785 3568 1005 0 Q[1]
port 25 nsew signal output
rlabel metal2 3516 1171 3568 1391 0 Q[2]
port 26 nsew signal output
rlabel metal2 3516 1873 3568 2093 0 Q[3]
port 27 nsew signal output
rlabel metal2 3792 83 3844 303 0 Q[4]
port 28 nsew signal output
rlabel metal2 3792 785 3844 1005 0 Q[5]
port 29 nsew signal output
rlabel metal2 3792 1171 3844 1391 0 Q[6]
port 30 nsew signal output
rlabel metal2 3792 1873 3844 2093 0 Q[7]
port 31 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 7360 2176
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
