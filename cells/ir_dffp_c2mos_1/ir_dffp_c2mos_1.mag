magic
tech sky130A
magscale 1 2
timestamp 1797757450
<< checkpaint >>
rect -1260 1842 4940 1852
rect -1298 -999 4978 1842
rect -1260 -1308 4940 -999
<< nwell >>
rect -38 261 3718 582
<< nmos >>
rect 399 54 429 138
rect 583 54 613 138
rect 767 54 797 138
rect 951 54 981 138
rect 1135 54 1165 138
rect 1319 54 1349 138
rect 1687 54 1717 138
rect 1871 54 1901 138
rect 2055 54 2085 138
rect 2239 54 2269 138
rect 2423 54 2453 138
<< pmos >>
rect 399 354 429 494
rect 583 354 613 494
rect 767 354 797 494
rect 951 354 981 494
rect 1135 354 1165 494
rect 1319 354 1349 494
rect 1687 354 1717 494
rect 1871 354 1901 494
rect 2055 354 2085 494
rect 2239 354 2269 494
rect 2423 354 2453 494
<< ndiff >>
rect 293 113 399 138
rect 293 79 305 113
rect 339 79 399 113
rect 293 54 399 79
rect 429 113 583 138
rect 429 79 489 113
rect 523 79 583 113
rect 429 54 583 79
rect 613 54 767 138
rect 797 113 951 138
rect 797 79 857 113
rect 891 79 951 113
rect 797 54 951 79
rect 981 54 1135 138
rect 1165 113 1319 138
rect 1165 79 1225 113
rect 1259 79 1319 113
rect 1165 54 1319 79
rect 1349 113 1455 138
rect 1349 79 1409 113
rect 1443 79 1455 113
rect 1349 54 1455 79
rect 1581 113 1687 138
rect 1581 79 1593 113
rect 1627 79 1687 113
rect 1581 54 1687 79
rect 1717 54 1871 138
rect 1901 113 2055 138
rect 1901 79 1961 113
rect 1995 79 2055 113
rect 1901 54 2055 79
rect 2085 54 2239 138
rect 2269 113 2423 138
rect 2269 79 2329 113
rect 2363 79 2423 113
rect 2269 54 2423 79
rect 2453 113 2559 138
rect 2453 79 2513 113
rect 2547 79 2559 113
rect 2453 54 2559 79
<< pdiff >>
rect 293 476 399 494
rect 293 442 305 476
rect 339 442 399 476
rect 293 408 399 442
rect 293 374 305 408
rect 339 374 399 408
rect 293 354 399 374
rect 429 476 583 494
rect 429 442 489 476
rect 523 442 583 476
rect 429 408 583 442
rect 429 374 489 408
rect 523 374 583 408
rect 429 354 583 374
rect 613 354 767 494
rect 797 476 951 494
rect 797 442 857 476
rect 891 442 951 476
rect 797 408 951 442
rect 797 374 857 408
rect 891 374 951 408
rect 797 354 951 374
rect 981 354 1135 494
rect 1165 476 1319 494
rect 1165 442 1225 476
rect 1259 442 1319 476
rect 1165 408 1319 442
rect 1165 374 1225 408
rect 1259 374 1319 408
rect 1165 354 1319 374
rect 1349 476 1455 494
rect 1349 442 1409 476
rect 1443 442 1455 476
rect 1349 408 1455 442
rect 1349 374 1409 408
rect 1443 374 1455 408
rect 1349 354 1455 374
rect 1581 476 1687 494
rect 1581 442 1593 476
rect 1627 442 1687 476
rect 1581 408 1687 442
rect 1581 374 1593 408
rect 1627 374 1687 408
rect 1581 354 1687 374
rect 1717 354 1871 494
rect 1901 476 2055 494
rect 1901 442 1961 476
rect 1995 442 2055 476
rect 1901 408 2055 442
rect 1901 374 1961 408
rect 1995 374 2055 408
rect 1901 354 2055 374
rect 2085 354 2239 494
rect 2269 476 2423 494
rect 2269 442 2329 476
rect 2363 442 2423 476
rect 2269 408 2423 442
rect 2269 374 2329 408
rect 2363 374 2423 408
rect 2269 354 2423 374
rect 2453 476 2559 494
rect 2453 442 2513 476
rect 2547 442 2559 476
rect 2453 408 2559 442
rect 2453 374 2513 408
rect 2547 374 2559 408
rect 2453 354 2559 374
<< ndiffc >>
rect 305 79 339 113
rect 489 79 523 113
rect 857 79 891 113
rect 1225 79 1259 113
rect 1409 79 1443 113
rect 1593 79 1627 113
rect 1961 79 1995 113
rect 2329 79 2363 113
rect 2513 79 2547 113
<< pdiffc >>
rect 305 442 339 476
rect 305 374 339 408
rect 489 442 523 476
rect 489 374 523 408
rect 857 442 891 476
rect 857 374 891 408
rect 1225 442 1259 476
rect 1225 374 1259 408
rect 1409 442 1443 476
rect 1409 374 1443 408
rect 1593 442 1627 476
rect 1593 374 1627 408
rect 1961 442 1995 476
rect 1961 374 1995 408
rect 2329 442 2363 476
rect 2329 374 2363 408
rect 2513 442 2547 476
rect 2513 374 2547 408
<< psubdiff >>
rect 2697 145 2731 169
rect 2697 64 2731 111
<< nsubdiff >>
rect 2697 456 2731 480
rect 2697 363 2731 422
rect 2697 305 2731 329
<< psubdiffcont >>
rect 2697 111 2731 145
<< nsubdiffcont >>
rect 2697 422 2731 456
rect 2697 329 2731 363
<< poly >>
rect 399 494 429 520
rect 583 494 613 520
rect 767 494 797 520
rect 951 494 981 520
rect 1135 494 1165 520
rect 1319 494 1349 520
rect 1687 494 1717 520
rect 1871 494 1901 520
rect 2055 494 2085 520
rect 2239 494 2269 520
rect 2423 494 2453 520
rect 399 220 429 354
rect 583 316 613 354
rect 767 316 797 354
rect 951 316 981 354
rect 1135 316 1165 354
rect 565 306 631 316
rect 565 272 581 306
rect 615 272 631 306
rect 565 262 631 272
rect 749 306 815 316
rect 749 272 765 306
rect 799 272 815 306
rect 749 262 815 272
rect 933 306 999 316
rect 933 272 949 306
rect 983 272 999 306
rect 933 262 999 272
rect 1117 306 1183 316
rect 1117 272 1133 306
rect 1167 272 1183 306
rect 1117 262 1183 272
rect 381 210 447 220
rect 381 176 397 210
rect 431 176 447 210
rect 381 166 447 176
rect 399 138 429 166
rect 583 138 613 262
rect 749 210 815 220
rect 749 176 765 210
rect 799 176 815 210
rect 749 166 815 176
rect 933 210 999 220
rect 933 176 949 210
rect 983 176 999 210
rect 933 166 999 176
rect 767 138 797 166
rect 951 138 981 166
rect 1135 138 1165 262
rect 1319 220 1349 354
rect 1687 316 1717 354
rect 1871 316 1901 354
rect 2055 316 2085 354
rect 1669 306 1735 316
rect 1669 272 1685 306
rect 1719 272 1735 306
rect 1669 262 1735 272
rect 1853 306 1919 316
rect 1853 272 1869 306
rect 1903 272 1919 306
rect 1853 262 1919 272
rect 2037 306 2103 316
rect 2037 272 2053 306
rect 2087 272 2103 306
rect 2037 262 2103 272
rect 1301 210 1367 220
rect 1301 176 1317 210
rect 1351 176 1367 210
rect 1301 166 1367 176
rect 1319 138 1349 166
rect 1687 138 1717 262
rect 2239 220 2269 354
rect 2423 316 2453 354
rect 2405 306 2471 316
rect 2405 272 2421 306
rect 2455 272 2471 306
rect 2405 262 2471 272
rect 1853 210 1919 220
rect 1853 176 1869 210
rect 1903 176 1919 210
rect 1853 166 1919 176
rect 2037 210 2103 220
rect 2037 176 2053 210
rect 2087 176 2103 210
rect 2037 166 2103 176
rect 2221 210 2287 220
rect 2221 176 2237 210
rect 2271 176 2287 210
rect 2221 166 2287 176
rect 1871 138 1901 166
rect 2055 138 2085 166
rect 2239 138 2269 166
rect 2423 138 2453 262
rect 399 28 429 54
rect 583 28 613 54
rect 767 28 797 54
rect 951 28 981 54
rect 1135 28 1165 54
rect 1319 28 1349 54
rect 1687 28 1717 54
rect 1871 28 1901 54
rect 2055 28 2085 54
rect 2239 28 2269 54
rect 2423 28 2453 54
<< polycont >>
rect 581 272 615 306
rect 765 272 799 306
rect 949 272 983 306
rect 1133 272 1167 306
rect 397 176 431 210
rect 765 176 799 210
rect 949 176 983 210
rect 1685 272 1719 306
rect 1869 272 1903 306
rect 2053 272 2087 306
rect 1317 176 1351 210
rect 2421 272 2455 306
rect 1869 176 1903 210
rect 2053 176 2087 210
rect 2237 176 2271 210
<< locali >>
rect 0 527 489 561
rect 523 527 1225 561
rect 1259 527 1593 561
rect 1627 527 2329 561
rect 2363 527 3680 561
rect 305 476 339 492
rect 305 408 339 442
rect 489 476 523 527
rect 857 476 891 492
rect 489 408 523 442
rect 489 358 523 374
rect 305 113 339 346
rect 765 306 799 420
rect 857 408 891 442
rect 1225 476 1259 527
rect 1225 408 1259 442
rect 565 272 581 306
rect 615 272 631 306
rect 749 272 765 306
rect 799 272 815 306
rect 381 176 397 210
rect 431 176 447 210
rect 749 176 765 210
rect 799 176 815 210
rect 397 136 431 176
rect 857 136 891 374
rect 1225 358 1259 374
rect 1409 476 1443 492
rect 1409 408 1443 442
rect 1133 306 1167 346
rect 1409 306 1443 374
rect 1593 476 1627 527
rect 1593 408 1627 442
rect 1961 476 1995 492
rect 2329 476 2363 527
rect 1961 408 1995 442
rect 1593 358 1627 374
rect 1685 306 1719 346
rect 933 272 949 306
rect 983 272 999 306
rect 1117 272 1133 306
rect 1167 272 1183 306
rect 1669 272 1685 306
rect 1719 272 1735 306
rect 1853 272 1869 306
rect 1903 272 1919 306
rect 1409 210 1443 272
rect 933 176 949 210
rect 983 176 999 210
rect 1301 176 1317 210
rect 1351 176 1367 210
rect 1853 176 1869 210
rect 1903 176 1919 210
rect 489 113 523 129
rect 305 63 339 79
rect 489 17 523 79
rect 949 136 983 176
rect 1317 136 1351 176
rect 1225 113 1259 129
rect 857 63 891 79
rect 1409 113 1443 176
rect 1869 136 1903 176
rect 1225 17 1259 79
rect 1409 63 1443 79
rect 1593 113 1627 129
rect 1961 113 1995 346
rect 2053 306 2087 420
rect 2329 408 2363 442
rect 2513 476 2547 492
rect 2513 408 2547 442
rect 2329 358 2363 374
rect 2421 306 2455 346
rect 2037 272 2053 306
rect 2087 272 2103 306
rect 2405 272 2421 306
rect 2455 272 2471 306
rect 2513 210 2547 374
rect 2697 456 2731 472
rect 2697 363 2731 422
rect 2697 313 2731 329
rect 2037 176 2053 210
rect 2087 176 2103 210
rect 2221 176 2237 210
rect 2271 176 2287 210
rect 1593 17 1627 79
rect 1961 63 1995 79
rect 2329 113 2363 129
rect 2329 17 2363 79
rect 2513 113 2547 176
rect 2513 63 2547 79
rect 2697 145 2731 162
rect 2697 17 2731 111
rect 0 -17 489 17
rect 523 -17 1225 17
rect 1259 -17 1593 17
rect 1627 -17 2329 17
rect 2363 -17 2697 17
rect 2731 -17 3680 17
<< viali >>
rect 489 527 523 561
rect 1225 527 1259 561
rect 1593 527 1627 561
rect 2329 527 2363 561
rect 305 374 339 380
rect 305 346 339 374
rect 765 420 799 454
rect 581 272 615 306
rect 765 176 799 210
rect 397 102 431 136
rect 1133 346 1167 380
rect 1685 346 1719 380
rect 1961 374 1995 380
rect 1961 346 1995 374
rect 949 272 983 306
rect 1409 272 1443 306
rect 1869 272 1903 306
rect 1409 176 1443 210
rect 857 113 891 136
rect 857 102 891 113
rect 949 102 983 136
rect 1317 102 1351 136
rect 1869 102 1903 136
rect 2053 420 2087 454
rect 2421 346 2455 380
rect 2697 422 2731 456
rect 2053 176 2087 210
rect 2237 176 2271 210
rect 2513 176 2547 210
rect 489 -17 523 17
rect 1225 -17 1259 17
rect 1593 -17 1627 17
rect 2329 -17 2363 17
rect 2697 -17 2731 17
<< metal1 >>
rect 0 561 3680 592
rect 0 527 489 561
rect 523 527 1225 561
rect 1259 527 1593 561
rect 1627 527 2329 561
rect 2363 527 3680 561
rect 0 496 3680 527
rect 753 454 811 460
rect 1210 454 1216 463
rect 753 420 765 454
rect 799 420 1216 454
rect 753 414 811 420
rect 1210 411 1216 420
rect 1268 454 1274 463
rect 2041 454 2099 460
rect 1268 420 2053 454
rect 2087 420 2099 454
rect 1268 411 1274 420
rect 2041 414 2099 420
rect 2682 413 2688 465
rect 2740 413 2746 465
rect 293 380 351 386
rect 1121 380 1179 386
rect 1673 380 1731 386
rect 293 346 305 380
rect 339 346 1133 380
rect 1167 346 1685 380
rect 1719 346 1731 380
rect 293 340 351 346
rect 1121 340 1179 346
rect 1673 340 1731 346
rect 1949 380 2007 386
rect 2409 380 2467 386
rect 1949 346 1961 380
rect 1995 346 2421 380
rect 2455 346 2467 380
rect 1949 340 2007 346
rect 2409 340 2467 346
rect 106 263 112 315
rect 164 306 170 315
rect 569 306 627 312
rect 164 272 581 306
rect 615 272 627 306
rect 164 263 170 272
rect 569 266 627 272
rect 937 306 995 312
rect 1397 306 1455 312
rect 1857 306 1915 312
rect 937 272 949 306
rect 983 272 1409 306
rect 1443 272 1869 306
rect 1903 272 1915 306
rect 937 266 995 272
rect 1397 266 1455 272
rect 1857 266 1915 272
rect 753 210 811 216
rect 1397 210 1455 216
rect 2041 210 2099 216
rect 753 176 765 210
rect 799 176 1409 210
rect 1443 176 2053 210
rect 2087 176 2099 210
rect 753 170 811 176
rect 1397 170 1455 176
rect 2041 170 2099 176
rect 2225 210 2283 216
rect 2501 210 2559 216
rect 3510 210 3516 219
rect 2225 176 2237 210
rect 2271 176 2513 210
rect 2547 176 3516 210
rect 2225 170 2283 176
rect 2501 170 2559 176
rect 3510 167 3516 176
rect 3568 167 3574 219
rect 385 136 443 142
rect 845 136 903 142
rect 385 102 397 136
rect 431 102 857 136
rect 891 102 903 136
rect 385 96 443 102
rect 845 96 903 102
rect 937 136 995 142
rect 1210 136 1216 145
rect 937 102 949 136
rect 983 102 1216 136
rect 937 96 995 102
rect 1210 93 1216 102
rect 1268 136 1274 145
rect 1305 136 1363 142
rect 1857 136 1915 142
rect 1268 102 1317 136
rect 1351 102 1869 136
rect 1903 102 1915 136
rect 1268 93 1274 102
rect 1305 96 1363 102
rect 1857 96 1915 102
rect 0 17 3680 48
rect 0 -17 489 17
rect 523 -17 1225 17
rect 1259 -17 1593 17
rect 1627 -17 2329 17
rect 2363 -17 2697 17
rect 2731 -17 3680 17
rect 0 -48 3680 -17
<< via1 >>
rect 1216 411 1268 463
rect 2688 456 2740 465
rect 2688 422 2697 456
rect 2697 422 2731 456
rect 2731 422 2740 456
rect 2688 413 2740 422
rect 112 263 164 315
rect 3516 167 3568 219
rect 1216 93 1268 145
<< metal2 >>
rect 1228 469 1256 544
rect 1216 463 1268 469
rect 1216 405 1268 411
rect 112 315 164 399
rect 112 179 164 263
rect 1228 151 1256 405
rect 1216 145 1268 151
rect 1216 87 1268 93
rect 1228 0 1256 87
rect 1412 0 1440 544
rect 1504 0 1532 544
rect 2678 467 2750 484
rect 2678 411 2686 467
rect 2742 411 2750 467
rect 2678 394 2750 411
rect 3516 219 3568 303
rect 3516 83 3568 167
<< via2 >>
rect 2686 465 2742 467
rect 2686 413 2688 465
rect 2688 413 2740 465
rect 2740 413 2742 465
rect 2686 411 2742 413
<< metal3 >>
rect 2654 467 2774 544
rect 2654 411 2686 467
rect 2742 411 2774 467
rect 2654 0 2774 411
<< labels >>
rlabel metal2 1228 0 1256 544 0 CLK
port 1 nsew clock input
rlabel metal2 112 179 164 399 0 D
port 2 nsew signal input
rlabel metal2 1412 0 1440 544 0 SLEEP
port 3 nsew signal input
rlabel metal2 1504 0 1532 544 0 SLEEPB
port 4 nsew signal input
rlabel metal3 2654 0 2774 544 0 KAPWR
port 5 nsew power bidirectional
rlabel metal1 0 -48 3680 48 0 VGND
port 6 nsew ground bidirectional
rlabel metal1 0 496 3680 592 0 VPWR
port 7 nsew power bidirectional
rlabel metal2 3516 83 3568 303 0 Q
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 2668 203 2760 -38 3680 203 2668 -38 2760 38 2668 279 2760 506
string MASKHINTS_PSDM 0 271 2668 582 2760 271 3680 582 2668 38 2760 195 2668 506 2760 582
string FIXED_BBOX 0 0 3680 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
