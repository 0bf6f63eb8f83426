magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< checkpaint >>
rect -1260 -1260 4940 3436
<< metal1 >>
rect 0 2128 3680 2176
rect 0 1584 3680 1680
rect 0 1040 3680 1136
rect 0 496 3680 592
rect 0 0 3680 48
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
rect 3516 1171 3568 1391
rect 3516 785 3568 1005
rect 3516 83 3568 303
<< metal3 >>
rect 2654 0 2774 2176
use ir_dffp_c2mos_1  bit0
timestamp 1766188800
transform 1 0 0 0 1 0
box 0 0 3680 544
use ir_dffp_c2mos_1  bit1
timestamp 1766188800
transform 1 0 0 0 -1 1088
box 0 0 3680 544
use ir_dffp_c2mos_1  bit2
timestamp 1766188800
transform 1 0 0 0 1 1088
box 0 0 3680 544
use ir_dffp_c2mos_1  bit3
timestamp 1766188800
transform 1 0 0 0 -1 2176
box 0 0 3680 544
<< labels >>
rlabel metal2 1228 0 1256 2176 0 CLK
port 1 nsew clock input
rlabel metal2 112 179 164 399 0 D[0]
port 2 nsew signal input
rlabel metal2 112 689 164 909 0 D[1]
port 3 nsew signal input
rlabel metal2 112 1267 164 1487 0 D[2]
port 4 nsew signal input
rlabel metal2 112 1777 164 1997 0 D[3]
port 5 nsew signal input
rlabel metal2 1412 0 1440 2176 0 SLEEP
port 6 nsew signal input
rlabel metal2 1504 0 1532 2176 0 SLEEPB
port 7 nsew signal input
rlabel metal2 2884 0 2912 2176 0 SAVE
port 8 nsew signal input
rlabel metal2 2976 0 3004 2176 0 SAVEB
port 9 nsew signal input
rlabel metal2 3068 0 3096 2176 0 CLAMP
port 10 nsew signal input
rlabel metal3 2654 0 2774 2176 0 KAPWR
port 11 nsew power bidirectional
rlabel metal1 0 0 3680 48 0 VGND
port 12 nsew ground bidirectional
rlabel metal1 0 1040 3680 1136 0 VGND
port 12 nsew ground bidirectional
rlabel metal1 0 2128 3680 2176 0 VGND
port 12 nsew ground bidirectional
rlabel metal1 0 496 3680 592 0 VPWR
port 13 nsew power bidirectional
rlabel metal1 0 1584 3680 1680 0 VPWR
port 13 nsew power bidirectional
rlabel metal2 3516 83 3568 303 0 Q[0]
port 14 nsew signal output
rlabel metal2 3516 785 3568 1005 0 Q[1]
port 15 nsew signal output
rlabel metal2 3516 1171 3568 1391 0 Q[2]
port 16 nsew signal output
rlabel metal2 3516 1873 3568 2093 0 Q[3]
port 17 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 3680 2176
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
