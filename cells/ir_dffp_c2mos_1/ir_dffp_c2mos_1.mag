magic
tech sky130A
magscale 1 2
timestamp 1766188800
<< checkpaint >>
rect -1260 -1260 4940 1804
<< nwell >>
rect 0 261 3680 544
<< nmos >>
rect 445 47 475 131
rect 537 47 567 131
rect 639 47 669 131
rect 794 47 824 131
rect 896 47 926 131
rect 1092 47 1122 131
rect 1184 47 1214 131
rect 1286 47 1316 131
rect 1424 47 1454 131
rect 1520 47 1550 131
rect 1612 47 1642 131
<< pmos >>
rect 445 356 475 496
rect 537 356 567 496
rect 639 356 669 496
rect 794 356 824 496
rect 896 356 926 496
rect 1092 356 1122 496
rect 1184 356 1214 496
rect 1286 356 1316 496
rect 1424 356 1454 496
rect 1520 356 1550 496
rect 1612 356 1642 496
<< ndiff >>
rect 389 106 445 131
rect 389 72 397 106
rect 431 72 445 106
rect 389 47 445 72
rect 475 106 537 131
rect 475 72 489 106
rect 523 72 537 106
rect 475 47 537 72
rect 567 47 639 131
rect 669 106 794 131
rect 669 72 706 106
rect 740 72 794 106
rect 669 47 794 72
rect 824 47 896 131
rect 926 106 982 131
rect 926 72 940 106
rect 974 72 982 106
rect 926 47 982 72
rect 1036 106 1092 131
rect 1036 72 1044 106
rect 1078 72 1092 106
rect 1036 47 1092 72
rect 1122 106 1184 131
rect 1122 72 1136 106
rect 1170 72 1184 106
rect 1122 47 1184 72
rect 1214 47 1286 131
rect 1316 106 1424 131
rect 1316 72 1353 106
rect 1387 72 1424 106
rect 1316 47 1424 72
rect 1454 47 1520 131
rect 1550 106 1612 131
rect 1550 72 1564 106
rect 1598 72 1612 106
rect 1550 47 1612 72
rect 1642 106 1698 131
rect 1642 72 1656 106
rect 1690 72 1698 106
rect 1642 47 1698 72
<< pdiff >>
rect 389 484 445 496
rect 389 450 397 484
rect 431 450 445 484
rect 389 402 445 450
rect 389 368 397 402
rect 431 368 445 402
rect 389 356 445 368
rect 475 484 537 496
rect 475 450 489 484
rect 523 450 537 484
rect 475 356 537 450
rect 567 356 639 496
rect 669 484 794 496
rect 669 450 706 484
rect 740 450 794 484
rect 669 402 794 450
rect 669 368 706 402
rect 740 368 794 402
rect 669 356 794 368
rect 824 356 896 496
rect 926 484 982 496
rect 926 450 940 484
rect 974 450 982 484
rect 926 356 982 450
rect 1036 484 1092 496
rect 1036 450 1044 484
rect 1078 450 1092 484
rect 1036 402 1092 450
rect 1036 368 1044 402
rect 1078 368 1092 402
rect 1036 356 1092 368
rect 1122 484 1184 496
rect 1122 450 1136 484
rect 1170 450 1184 484
rect 1122 356 1184 450
rect 1214 356 1286 496
rect 1316 484 1424 496
rect 1316 450 1353 484
rect 1387 450 1424 484
rect 1316 402 1424 450
rect 1316 368 1353 402
rect 1387 368 1424 402
rect 1316 356 1424 368
rect 1454 356 1520 496
rect 1550 484 1612 496
rect 1550 450 1564 484
rect 1598 450 1612 484
rect 1550 356 1612 450
rect 1642 484 1698 496
rect 1642 450 1656 484
rect 1690 450 1698 484
rect 1642 402 1698 450
rect 1642 368 1656 402
rect 1690 368 1698 402
rect 1642 356 1698 368
<< ndiffc >>
rect 397 72 431 106
rect 489 72 523 106
rect 706 72 740 106
rect 940 72 974 106
rect 1044 72 1078 106
rect 1136 72 1170 106
rect 1353 72 1387 106
rect 1564 72 1598 106
rect 1656 72 1690 106
<< pdiffc >>
rect 397 450 431 484
rect 397 368 431 402
rect 489 450 523 484
rect 706 450 740 484
rect 706 368 740 402
rect 940 450 974 484
rect 1044 450 1078 484
rect 1044 368 1078 402
rect 1136 450 1170 484
rect 1353 450 1387 484
rect 1353 368 1387 402
rect 1564 450 1598 484
rect 1656 450 1690 484
rect 1656 368 1690 402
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
rect 445 496 475 523
rect 537 496 567 523
rect 639 496 669 523
rect 794 496 824 523
rect 896 496 926 523
rect 1092 496 1122 523
rect 1184 496 1214 523
rect 1286 496 1316 523
rect 1424 496 1454 523
rect 1520 496 1550 523
rect 1612 496 1642 523
rect 445 221 475 356
rect 537 325 567 356
rect 525 309 579 325
rect 639 319 669 356
rect 794 319 824 356
rect 525 275 535 309
rect 569 275 579 309
rect 525 259 579 275
rect 621 309 687 319
rect 621 275 637 309
rect 671 275 687 309
rect 621 265 687 275
rect 776 309 842 319
rect 896 313 926 356
rect 776 275 792 309
rect 826 275 842 309
rect 776 265 842 275
rect 884 297 938 313
rect 884 263 894 297
rect 928 263 938 297
rect 433 205 487 221
rect 433 171 443 205
rect 477 171 487 205
rect 433 155 487 171
rect 445 131 475 155
rect 537 131 567 259
rect 884 247 938 263
rect 627 205 681 221
rect 627 171 637 205
rect 671 171 681 205
rect 627 155 681 171
rect 782 205 836 221
rect 782 171 792 205
rect 826 171 836 205
rect 782 155 836 171
rect 639 131 669 155
rect 794 131 824 155
rect 896 131 926 247
rect 1092 221 1122 356
rect 1184 313 1214 356
rect 1286 319 1316 356
rect 1424 319 1454 356
rect 1172 297 1226 313
rect 1172 263 1182 297
rect 1216 263 1226 297
rect 1268 309 1334 319
rect 1268 275 1284 309
rect 1318 275 1334 309
rect 1268 265 1334 275
rect 1406 309 1472 319
rect 1406 275 1422 309
rect 1456 275 1472 309
rect 1406 265 1472 275
rect 1172 247 1226 263
rect 1080 205 1134 221
rect 1080 171 1090 205
rect 1124 171 1134 205
rect 1080 155 1134 171
rect 1092 131 1122 155
rect 1184 131 1214 247
rect 1520 221 1550 356
rect 1612 313 1642 356
rect 1600 297 1654 313
rect 1600 263 1610 297
rect 1644 263 1654 297
rect 1600 247 1654 263
rect 1274 205 1328 221
rect 1274 171 1284 205
rect 1318 171 1328 205
rect 1274 155 1328 171
rect 1412 205 1466 221
rect 1412 171 1422 205
rect 1456 171 1466 205
rect 1412 155 1466 171
rect 1508 205 1562 221
rect 1508 171 1518 205
rect 1552 171 1562 205
rect 1508 155 1562 171
rect 1286 131 1316 155
rect 1424 131 1454 155
rect 1520 131 1550 155
rect 1612 131 1642 247
rect 445 21 475 47
rect 537 21 567 47
rect 639 21 669 47
rect 794 21 824 47
rect 896 21 926 47
rect 1092 21 1122 47
rect 1184 21 1214 47
rect 1286 21 1316 47
rect 1424 21 1454 47
rect 1520 21 1550 47
rect 1612 21 1642 47
<< polycont >>
rect 535 275 569 309
rect 637 275 671 309
rect 792 275 826 309
rect 894 263 928 297
rect 443 171 477 205
rect 637 171 671 205
rect 792 171 826 205
rect 1182 263 1216 297
rect 1284 275 1318 309
rect 1422 275 1456 309
rect 1090 171 1124 205
rect 1610 263 1644 297
rect 1284 171 1318 205
rect 1422 171 1456 205
rect 1518 171 1552 205
<< locali >>
rect 375 484 431 500
rect 375 450 397 484
rect 375 402 431 450
rect 489 484 523 491
rect 489 434 523 450
rect 706 484 740 500
rect 375 368 397 402
rect 375 352 431 368
rect 375 283 409 352
rect 535 309 569 327
rect 535 259 569 275
rect 637 309 671 405
rect 637 259 671 275
rect 706 402 740 450
rect 940 484 974 491
rect 940 434 974 450
rect 1022 484 1078 500
rect 1022 450 1044 484
rect 375 122 409 249
rect 443 205 477 221
rect 443 155 477 171
rect 637 205 671 221
rect 637 127 671 171
rect 375 106 431 122
rect 375 72 397 106
rect 375 56 431 72
rect 489 106 523 122
rect 706 205 740 368
rect 1022 402 1078 450
rect 1136 484 1170 491
rect 1136 434 1170 450
rect 1353 484 1387 500
rect 1022 368 1044 402
rect 1022 361 1078 368
rect 1353 402 1387 450
rect 1564 484 1598 491
rect 792 309 826 327
rect 1056 352 1078 361
rect 792 259 826 275
rect 894 297 928 313
rect 894 247 928 249
rect 706 106 740 171
rect 792 205 826 221
rect 792 155 826 171
rect 1022 127 1056 327
rect 1182 297 1216 313
rect 1284 309 1318 327
rect 1284 259 1318 275
rect 1353 283 1387 368
rect 1182 247 1216 249
rect 1564 434 1598 450
rect 1656 484 1712 500
rect 1690 450 1712 484
rect 1422 309 1456 405
rect 1656 402 1712 450
rect 1690 368 1712 402
rect 1656 352 1712 368
rect 1422 259 1456 275
rect 1610 297 1644 313
rect 1090 205 1124 221
rect 1090 155 1124 171
rect 1284 205 1318 221
rect 1284 155 1318 171
rect 489 53 523 72
rect 706 56 740 72
rect 940 106 974 122
rect 940 53 974 72
rect 1056 106 1078 122
rect 1022 72 1044 93
rect 1022 56 1078 72
rect 1136 106 1170 122
rect 1136 53 1170 72
rect 1353 106 1387 249
rect 1610 247 1644 249
rect 1422 205 1456 221
rect 1422 127 1456 171
rect 1518 205 1552 221
rect 1518 155 1552 171
rect 1678 205 1712 352
rect 2697 456 2731 472
rect 2697 363 2731 422
rect 2697 313 2731 329
rect 1678 122 1712 171
rect 1564 106 1598 122
rect 1353 56 1387 72
rect 1564 53 1598 72
rect 1656 106 1712 122
rect 1690 72 1712 106
rect 1656 56 1712 72
rect 2697 145 2731 162
rect 2697 53 2731 111
<< viali >>
rect 489 491 523 525
rect 637 405 671 439
rect 375 249 409 283
rect 535 327 569 361
rect 940 491 974 525
rect 443 171 477 205
rect 637 93 671 127
rect 1136 491 1170 525
rect 1564 491 1598 525
rect 792 327 826 361
rect 1022 327 1056 361
rect 894 263 928 283
rect 894 249 928 263
rect 706 171 740 205
rect 792 171 826 205
rect 1284 327 1318 361
rect 1182 263 1216 283
rect 1182 249 1216 263
rect 1353 249 1387 283
rect 1422 405 1456 439
rect 1610 263 1644 283
rect 1090 171 1124 205
rect 1284 171 1318 205
rect 489 19 523 53
rect 1022 106 1056 127
rect 1022 93 1044 106
rect 1044 93 1056 106
rect 940 19 974 53
rect 1610 249 1644 263
rect 1518 171 1552 205
rect 2697 329 2731 363
rect 1678 171 1712 205
rect 1422 93 1456 127
rect 1136 19 1170 53
rect 1564 19 1598 53
rect 2697 19 2731 53
<< metal1 >>
rect 0 525 3680 544
rect 0 496 489 525
rect 477 491 489 496
rect 523 496 940 525
rect 523 491 535 496
rect 477 485 535 491
rect 928 491 940 496
rect 974 496 1136 525
rect 974 491 986 496
rect 928 485 986 491
rect 1124 491 1136 496
rect 1170 496 1564 525
rect 1170 491 1182 496
rect 1124 485 1182 491
rect 1552 491 1564 496
rect 1598 496 3680 525
rect 1598 491 1610 496
rect 1552 485 1610 491
rect 625 439 683 445
rect 625 405 637 439
rect 671 436 683 439
rect 1210 436 1216 448
rect 671 408 1216 436
rect 671 405 683 408
rect 625 399 683 405
rect 1210 396 1216 408
rect 1268 436 1274 448
rect 1410 439 1468 445
rect 1410 436 1422 439
rect 1268 408 1422 436
rect 1268 396 1274 408
rect 1410 405 1422 408
rect 1456 405 1468 439
rect 1410 399 1468 405
rect 106 318 112 370
rect 164 358 170 370
rect 523 361 581 367
rect 523 358 535 361
rect 164 330 535 358
rect 164 318 170 330
rect 523 327 535 330
rect 569 327 581 361
rect 523 321 581 327
rect 780 361 838 367
rect 780 327 792 361
rect 826 358 838 361
rect 1010 361 1068 367
rect 1010 358 1022 361
rect 826 330 1022 358
rect 826 327 838 330
rect 780 321 838 327
rect 1010 327 1022 330
rect 1056 358 1068 361
rect 1272 361 1330 367
rect 1272 358 1284 361
rect 1056 330 1284 358
rect 1056 327 1068 330
rect 1010 321 1068 327
rect 1272 327 1284 330
rect 1318 327 1330 361
rect 1272 321 1330 327
rect 2682 320 2688 372
rect 2740 320 2746 372
rect 363 283 421 289
rect 363 249 375 283
rect 409 280 421 283
rect 882 283 940 289
rect 882 280 894 283
rect 409 252 894 280
rect 409 249 421 252
rect 363 243 421 249
rect 882 249 894 252
rect 928 280 940 283
rect 1170 283 1228 289
rect 1170 280 1182 283
rect 928 252 1182 280
rect 928 249 940 252
rect 882 243 940 249
rect 1170 249 1182 252
rect 1216 249 1228 283
rect 1170 243 1228 249
rect 1341 283 1399 289
rect 1341 249 1353 283
rect 1387 280 1399 283
rect 1598 283 1656 289
rect 1598 280 1610 283
rect 1387 252 1610 280
rect 1387 249 1399 252
rect 1341 243 1399 249
rect 1598 249 1610 252
rect 1644 249 1656 283
rect 1598 243 1656 249
rect 431 205 489 211
rect 431 171 443 205
rect 477 202 489 205
rect 694 205 752 211
rect 694 202 706 205
rect 477 174 706 202
rect 477 171 489 174
rect 431 165 489 171
rect 694 171 706 174
rect 740 171 752 205
rect 694 165 752 171
rect 780 205 838 211
rect 780 171 792 205
rect 826 202 838 205
rect 1078 205 1136 211
rect 1078 202 1090 205
rect 826 174 1090 202
rect 826 171 838 174
rect 780 165 838 171
rect 1078 171 1090 174
rect 1124 202 1136 205
rect 1210 202 1216 214
rect 1124 174 1216 202
rect 1124 171 1136 174
rect 1078 165 1136 171
rect 1210 162 1216 174
rect 1268 211 1274 214
rect 1268 205 1330 211
rect 1268 171 1284 205
rect 1318 171 1330 205
rect 1268 165 1330 171
rect 1506 205 1564 211
rect 1506 171 1518 205
rect 1552 202 1564 205
rect 1666 205 1724 211
rect 1666 202 1678 205
rect 1552 174 1678 202
rect 1552 171 1564 174
rect 1506 165 1564 171
rect 1666 171 1678 174
rect 1712 202 1724 205
rect 3510 202 3516 214
rect 1712 174 3516 202
rect 1712 171 1724 174
rect 1666 165 1724 171
rect 1268 162 1274 165
rect 3510 162 3516 174
rect 3568 162 3574 214
rect 625 127 683 133
rect 625 93 637 127
rect 671 124 683 127
rect 1010 127 1068 133
rect 1010 124 1022 127
rect 671 96 1022 124
rect 671 93 683 96
rect 625 87 683 93
rect 1010 93 1022 96
rect 1056 124 1068 127
rect 1410 127 1468 133
rect 1410 124 1422 127
rect 1056 96 1422 124
rect 1056 93 1068 96
rect 1010 87 1068 93
rect 1410 93 1422 96
rect 1456 93 1468 127
rect 1410 87 1468 93
rect 477 53 535 59
rect 477 48 489 53
rect 0 19 489 48
rect 523 48 535 53
rect 928 53 986 59
rect 928 48 940 53
rect 523 19 940 48
rect 974 48 986 53
rect 1124 53 1182 59
rect 1124 48 1136 53
rect 974 19 1136 48
rect 1170 48 1182 53
rect 1552 53 1610 59
rect 1552 48 1564 53
rect 1170 19 1564 48
rect 1598 48 1610 53
rect 2685 53 2743 59
rect 2685 48 2697 53
rect 1598 19 2697 48
rect 2731 48 2743 53
rect 2731 19 3680 48
rect 0 0 3680 19
<< via1 >>
rect 1216 396 1268 448
rect 112 318 164 370
rect 2688 363 2740 372
rect 2688 329 2697 363
rect 2697 329 2731 363
rect 2731 329 2740 363
rect 2688 320 2740 329
rect 1216 162 1268 214
rect 3516 162 3568 214
<< metal2 >>
rect 1228 454 1256 544
rect 1216 448 1268 454
rect 112 370 164 399
rect 1216 390 1268 396
rect 112 179 164 318
rect 1228 220 1256 390
rect 1216 214 1268 220
rect 1216 156 1268 162
rect 1228 0 1256 156
rect 1412 0 1440 544
rect 1504 0 1532 544
rect 2678 374 2750 391
rect 2678 318 2686 374
rect 2742 318 2750 374
rect 2678 301 2750 318
rect 2884 0 2912 544
rect 2976 0 3004 544
rect 3068 0 3096 544
rect 3516 214 3568 303
rect 3516 83 3568 162
<< via2 >>
rect 2686 372 2742 374
rect 2686 320 2688 372
rect 2688 320 2740 372
rect 2740 320 2742 372
rect 2686 318 2742 320
<< metal3 >>
rect 2654 374 2774 544
rect 2654 318 2686 374
rect 2742 318 2774 374
rect 2654 0 2774 318
<< labels >>
rlabel metal2 1228 0 1256 544 0 CLK
port 1 nsew clock input
rlabel metal2 112 179 164 399 0 D
port 2 nsew signal input
rlabel metal2 1412 0 1440 544 0 SLEEP
port 3 nsew signal input
rlabel metal2 1504 0 1532 544 0 SLEEPB
port 4 nsew signal input
rlabel metal2 2884 0 2912 544 0 SAVE
port 5 nsew signal input
rlabel metal2 2976 0 3004 544 0 SAVEB
port 6 nsew signal input
rlabel metal2 3068 0 3096 544 0 CLAMP
port 7 nsew signal input
rlabel metal3 2654 0 2774 544 0 KAPWR
port 8 nsew power bidirectional
rlabel metal1 0 0 3680 48 0 VGND
port 9 nsew ground bidirectional
rlabel metal1 0 496 3680 544 0 VPWR
port 10 nsew power bidirectional
rlabel metal2 3516 83 3568 303 0 Q
port 11 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 0 2668 203 2760 0 3680 203 2668 279 2760 544
string MASKHINTS_PSDM 0 271 2668 544 2760 271 3680 544 2668 0 2760 195
string FIXED_BBOX 0 0 3680 544
string LEFclass BLOCK
string LEFsymmetry X Y
<< end >>
