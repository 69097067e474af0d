magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2096 -2124 3632 3070
<< dnwell >>
rect -96 -124 1632 1070
<< nwell >>
rect -96 480 1632 1070
rect -96 -62 1632 62
<< pwell >>
rect -96 62 1632 480
rect -96 -124 1632 -62
<< nmos >>
rect 192 144 218 380
rect 294 144 320 380
rect 398 144 424 344
rect 500 144 526 380
rect 602 144 628 380
rect 704 144 730 344
rect 806 144 832 344
rect 908 144 934 380
rect 1010 144 1036 380
rect 1112 144 1138 344
rect 1216 144 1242 380
rect 1318 144 1344 380
<< pmos >>
rect 90 542 116 792
rect 192 542 218 792
rect 294 542 320 642
rect 398 542 424 602
rect 1112 542 1138 602
rect 1216 542 1242 642
rect 1318 542 1344 792
rect 1420 542 1446 792
<< ndiff >>
rect 120 326 192 380
rect 120 294 134 326
rect 166 294 192 326
rect 120 258 192 294
rect 120 226 134 258
rect 166 226 192 258
rect 120 190 192 226
rect 120 158 134 190
rect 166 158 192 190
rect 120 144 192 158
rect 218 258 294 380
rect 218 226 240 258
rect 272 226 294 258
rect 218 190 294 226
rect 218 158 240 190
rect 272 158 294 190
rect 218 144 294 158
rect 320 344 366 380
rect 454 344 500 380
rect 320 258 398 344
rect 320 226 343 258
rect 375 226 398 258
rect 320 190 398 226
rect 320 158 343 190
rect 375 158 398 190
rect 320 144 398 158
rect 424 258 500 344
rect 424 226 446 258
rect 478 226 500 258
rect 424 190 500 226
rect 424 158 446 190
rect 478 158 500 190
rect 424 144 500 158
rect 526 326 602 380
rect 526 294 548 326
rect 580 294 602 326
rect 526 258 602 294
rect 526 226 548 258
rect 580 226 602 258
rect 526 190 602 226
rect 526 158 548 190
rect 580 158 602 190
rect 526 144 602 158
rect 628 344 690 380
rect 846 344 908 380
rect 628 326 704 344
rect 628 294 650 326
rect 682 294 704 326
rect 628 258 704 294
rect 628 226 650 258
rect 682 226 704 258
rect 628 190 704 226
rect 628 158 650 190
rect 682 158 704 190
rect 628 144 704 158
rect 730 258 806 344
rect 730 226 752 258
rect 784 226 806 258
rect 730 190 806 226
rect 730 158 752 190
rect 784 158 806 190
rect 730 144 806 158
rect 832 326 908 344
rect 832 294 854 326
rect 886 294 908 326
rect 832 258 908 294
rect 832 226 854 258
rect 886 226 908 258
rect 832 190 908 226
rect 832 158 854 190
rect 886 158 908 190
rect 832 144 908 158
rect 934 326 1010 380
rect 934 294 956 326
rect 988 294 1010 326
rect 934 258 1010 294
rect 934 226 956 258
rect 988 226 1010 258
rect 934 190 1010 226
rect 934 158 956 190
rect 988 158 1010 190
rect 934 144 1010 158
rect 1036 344 1082 380
rect 1170 344 1216 380
rect 1036 258 1112 344
rect 1036 226 1058 258
rect 1090 226 1112 258
rect 1036 190 1112 226
rect 1036 158 1058 190
rect 1090 158 1112 190
rect 1036 144 1112 158
rect 1138 258 1216 344
rect 1138 226 1161 258
rect 1193 226 1216 258
rect 1138 190 1216 226
rect 1138 158 1161 190
rect 1193 158 1216 190
rect 1138 144 1216 158
rect 1242 258 1318 380
rect 1242 226 1264 258
rect 1296 226 1318 258
rect 1242 190 1318 226
rect 1242 158 1264 190
rect 1296 158 1318 190
rect 1242 144 1318 158
rect 1344 326 1416 380
rect 1344 294 1370 326
rect 1402 294 1416 326
rect 1344 258 1416 294
rect 1344 226 1370 258
rect 1402 226 1416 258
rect 1344 190 1416 226
rect 1344 158 1370 190
rect 1402 158 1416 190
rect 1344 144 1416 158
<< pdiff >>
rect 22 724 90 792
rect 22 692 36 724
rect 68 692 90 724
rect 22 656 90 692
rect 22 624 36 656
rect 68 624 90 656
rect 22 588 90 624
rect 22 556 36 588
rect 68 556 90 588
rect 22 542 90 556
rect 116 724 192 792
rect 116 692 138 724
rect 170 692 192 724
rect 116 656 192 692
rect 116 624 138 656
rect 170 624 192 656
rect 116 588 192 624
rect 116 556 138 588
rect 170 556 192 588
rect 116 542 192 556
rect 218 642 280 792
rect 218 588 294 642
rect 218 556 240 588
rect 272 556 294 588
rect 218 542 294 556
rect 320 602 384 642
rect 320 588 398 602
rect 320 556 343 588
rect 375 556 398 588
rect 320 542 398 556
rect 424 588 492 602
rect 424 556 446 588
rect 478 556 492 588
rect 424 542 492 556
rect 1256 642 1318 792
rect 1152 602 1216 642
rect 1044 588 1112 602
rect 1044 556 1058 588
rect 1090 556 1112 588
rect 1044 542 1112 556
rect 1138 588 1216 602
rect 1138 556 1161 588
rect 1193 556 1216 588
rect 1138 542 1216 556
rect 1242 588 1318 642
rect 1242 556 1264 588
rect 1296 556 1318 588
rect 1242 542 1318 556
rect 1344 724 1420 792
rect 1344 692 1366 724
rect 1398 692 1420 724
rect 1344 656 1420 692
rect 1344 624 1366 656
rect 1398 624 1420 656
rect 1344 588 1420 624
rect 1344 556 1366 588
rect 1398 556 1420 588
rect 1344 542 1420 556
rect 1446 724 1514 792
rect 1446 692 1468 724
rect 1500 692 1514 724
rect 1446 656 1514 692
rect 1446 624 1468 656
rect 1500 624 1514 656
rect 1446 588 1514 624
rect 1446 556 1468 588
rect 1500 556 1514 588
rect 1446 542 1514 556
<< ndiffc >>
rect 134 294 166 326
rect 134 226 166 258
rect 134 158 166 190
rect 240 226 272 258
rect 240 158 272 190
rect 343 226 375 258
rect 343 158 375 190
rect 446 226 478 258
rect 446 158 478 190
rect 548 294 580 326
rect 548 226 580 258
rect 548 158 580 190
rect 650 294 682 326
rect 650 226 682 258
rect 650 158 682 190
rect 752 226 784 258
rect 752 158 784 190
rect 854 294 886 326
rect 854 226 886 258
rect 854 158 886 190
rect 956 294 988 326
rect 956 226 988 258
rect 956 158 988 190
rect 1058 226 1090 258
rect 1058 158 1090 190
rect 1161 226 1193 258
rect 1161 158 1193 190
rect 1264 226 1296 258
rect 1264 158 1296 190
rect 1370 294 1402 326
rect 1370 226 1402 258
rect 1370 158 1402 190
<< pdiffc >>
rect 36 692 68 724
rect 36 624 68 656
rect 36 556 68 588
rect 138 692 170 724
rect 138 624 170 656
rect 138 556 170 588
rect 240 556 272 588
rect 343 556 375 588
rect 446 556 478 588
rect 1058 556 1090 588
rect 1161 556 1193 588
rect 1264 556 1296 588
rect 1366 692 1398 724
rect 1366 624 1398 656
rect 1366 556 1398 588
rect 1468 692 1500 724
rect 1468 624 1500 656
rect 1468 556 1500 588
<< poly >>
rect 834 900 894 910
rect 294 896 1242 900
rect 294 864 848 896
rect 880 864 1242 896
rect 294 860 1242 864
rect 90 806 218 832
rect 90 792 116 806
rect 192 792 218 806
rect 294 642 320 860
rect 834 850 894 860
rect 398 602 424 645
rect 908 606 970 620
rect 704 588 832 602
rect 704 556 752 588
rect 784 556 832 588
rect 704 542 832 556
rect 90 506 116 542
rect 192 454 218 542
rect 192 440 258 454
rect 192 408 212 440
rect 244 408 258 440
rect 192 394 258 408
rect 192 380 218 394
rect 294 380 320 542
rect 398 524 424 542
rect 381 510 441 524
rect 381 478 395 510
rect 427 478 441 510
rect 381 464 441 478
rect 588 510 648 524
rect 588 478 602 510
rect 634 478 648 510
rect 588 464 648 478
rect 490 440 550 454
rect 380 404 440 418
rect 380 372 394 404
rect 426 372 440 404
rect 490 408 504 440
rect 536 408 550 440
rect 490 394 550 408
rect 500 380 526 394
rect 602 380 628 464
rect 380 358 440 372
rect 398 344 424 358
rect 704 344 730 542
rect 806 344 832 542
rect 908 574 924 606
rect 956 574 970 606
rect 1112 602 1138 645
rect 1216 642 1242 860
rect 1318 806 1446 832
rect 1318 792 1344 806
rect 1420 792 1446 806
rect 908 560 970 574
rect 908 454 934 560
rect 1112 524 1138 542
rect 993 510 1053 524
rect 993 478 1007 510
rect 1039 478 1053 510
rect 993 464 1053 478
rect 1095 510 1155 524
rect 1095 478 1109 510
rect 1141 478 1155 510
rect 1095 464 1155 478
rect 891 440 951 454
rect 891 408 905 440
rect 937 408 951 440
rect 891 394 951 408
rect 908 380 934 394
rect 1010 380 1036 464
rect 1096 404 1156 418
rect 1096 372 1110 404
rect 1142 372 1156 404
rect 1216 380 1242 542
rect 1318 454 1344 542
rect 1420 506 1446 542
rect 1278 440 1344 454
rect 1278 408 1292 440
rect 1324 408 1344 440
rect 1278 394 1344 408
rect 1318 380 1344 394
rect 1096 358 1156 372
rect 1112 344 1138 358
rect 192 108 218 144
rect 294 108 320 144
rect 398 108 424 144
rect 500 108 526 144
rect 602 108 628 144
rect 704 108 730 144
rect 806 108 832 144
rect 908 108 934 144
rect 1010 108 1036 144
rect 1112 108 1138 144
rect 1216 108 1242 144
rect 1318 108 1344 144
<< polycont >>
rect 848 864 880 896
rect 752 556 784 588
rect 212 408 244 440
rect 395 478 427 510
rect 602 478 634 510
rect 394 372 426 404
rect 504 408 536 440
rect 924 574 956 606
rect 1007 478 1039 510
rect 1109 478 1141 510
rect 905 408 937 440
rect 1110 372 1142 404
rect 1292 408 1324 440
<< metal1 >>
rect 0 964 1536 1052
rect 36 724 68 964
rect 36 656 68 692
rect 36 588 68 624
rect 138 724 170 734
rect 138 656 170 692
rect 138 588 170 624
rect 36 546 68 556
rect 134 556 138 560
rect 134 510 170 556
rect 240 588 272 964
rect 240 546 272 556
rect 338 598 380 640
rect 338 558 339 598
rect 379 558 380 598
rect 338 556 343 558
rect 375 556 380 558
rect 338 546 380 556
rect 446 588 478 964
rect 842 896 886 906
rect 842 864 848 896
rect 880 864 886 896
rect 842 810 886 864
rect 446 546 478 556
rect 554 510 598 790
rect 650 598 694 790
rect 650 558 652 598
rect 692 558 694 598
rect 650 549 694 558
rect 746 588 790 790
rect 938 616 982 790
rect 746 556 752 588
rect 784 556 790 588
rect 924 606 982 616
rect 956 574 982 606
rect 924 564 982 574
rect 651 548 693 549
rect 746 546 790 556
rect 938 546 982 564
rect 1058 588 1090 964
rect 1058 546 1090 556
rect 1156 598 1198 640
rect 1156 558 1157 598
rect 1197 558 1198 598
rect 1156 556 1161 558
rect 1193 556 1198 558
rect 1156 546 1198 556
rect 1264 588 1296 964
rect 1264 546 1296 556
rect 1366 724 1398 734
rect 1366 656 1398 692
rect 1366 588 1398 624
rect 1468 724 1500 964
rect 1468 656 1500 692
rect 1468 588 1500 624
rect 1398 556 1402 560
rect 1366 510 1402 556
rect 1468 546 1500 556
rect 134 478 395 510
rect 427 478 437 510
rect 554 478 602 510
rect 634 478 1007 510
rect 1039 478 1049 510
rect 1099 478 1109 510
rect 1141 478 1402 510
rect 134 450 166 478
rect 74 326 166 450
rect 1370 450 1402 478
rect 202 408 212 440
rect 244 408 254 440
rect 384 413 456 428
rect 74 294 134 326
rect 212 336 244 408
rect 384 404 406 413
rect 305 371 347 381
rect 384 372 394 404
rect 446 373 456 413
rect 494 408 504 440
rect 536 408 905 440
rect 937 408 947 440
rect 1080 413 1152 428
rect 426 372 456 373
rect 1080 373 1090 413
rect 1130 404 1152 413
rect 1282 408 1292 440
rect 1324 408 1334 440
rect 1080 372 1110 373
rect 1142 372 1152 404
rect 305 336 306 371
rect 212 331 306 336
rect 346 336 347 371
rect 1189 371 1231 381
rect 1189 336 1190 371
rect 346 331 580 336
rect 212 326 580 331
rect 212 304 548 326
rect 74 258 166 294
rect 74 226 134 258
rect 74 220 166 226
rect 134 190 166 220
rect 134 148 166 158
rect 240 258 272 268
rect 240 190 272 226
rect 240 44 272 158
rect 343 258 375 268
rect 446 258 478 268
rect 343 190 375 226
rect 441 238 446 248
rect 548 258 580 294
rect 478 238 483 248
rect 441 198 442 238
rect 482 198 483 238
rect 441 190 483 198
rect 548 190 580 226
rect 650 326 886 336
rect 682 304 854 326
rect 650 258 682 294
rect 650 190 682 226
rect 752 258 784 268
rect 752 190 784 226
rect 854 258 886 294
rect 854 190 886 226
rect 956 331 1190 336
rect 1230 336 1231 371
rect 1292 336 1324 408
rect 1230 331 1324 336
rect 956 326 1324 331
rect 988 304 1324 326
rect 1370 326 1462 450
rect 956 258 988 294
rect 1402 294 1462 326
rect 1058 258 1090 268
rect 956 190 988 226
rect 1053 238 1058 248
rect 1161 258 1193 268
rect 1090 238 1095 248
rect 1053 198 1054 238
rect 1094 198 1095 238
rect 1053 190 1095 198
rect 1161 190 1193 226
rect 436 158 446 190
rect 478 158 488 190
rect 538 158 548 190
rect 580 158 590 190
rect 640 158 650 190
rect 682 158 692 190
rect 844 158 854 190
rect 886 158 896 190
rect 946 158 956 190
rect 988 158 998 190
rect 1048 158 1058 190
rect 1090 158 1100 190
rect 343 120 375 158
rect 752 120 784 158
rect 1161 120 1193 158
rect 343 88 1193 120
rect 1264 258 1296 268
rect 1264 190 1296 226
rect 1264 44 1296 158
rect 1370 258 1462 294
rect 1402 226 1462 258
rect 1370 220 1462 226
rect 1370 190 1402 220
rect 1370 148 1402 158
rect 0 -44 1536 44
<< via1 >>
rect 339 588 379 598
rect 339 558 343 588
rect 343 558 375 588
rect 375 558 379 588
rect 652 558 692 598
rect 1157 588 1197 598
rect 1157 558 1161 588
rect 1161 558 1193 588
rect 1193 558 1197 588
rect 406 404 446 413
rect 406 373 426 404
rect 426 373 446 404
rect 1090 404 1130 413
rect 1090 373 1110 404
rect 1110 373 1130 404
rect 306 331 346 371
rect 442 226 446 238
rect 446 226 478 238
rect 478 226 482 238
rect 442 198 482 226
rect 1190 331 1230 371
rect 1054 226 1058 238
rect 1058 226 1090 238
rect 1090 226 1094 238
rect 1054 198 1094 226
<< metal2 >>
rect 305 598 380 607
rect 305 558 339 598
rect 379 558 380 598
rect 305 520 380 558
rect 651 598 693 607
rect 651 558 652 598
rect 692 558 693 598
rect 305 371 347 520
rect 305 331 306 371
rect 346 331 347 371
rect 406 413 446 422
rect 651 413 693 558
rect 1156 598 1231 607
rect 1156 558 1157 598
rect 1197 558 1231 598
rect 1156 520 1231 558
rect 1090 413 1130 422
rect 446 373 1090 413
rect 406 364 446 373
rect 1090 364 1130 373
rect 1189 371 1231 520
rect 305 322 347 331
rect 1189 331 1190 371
rect 1230 331 1231 371
rect 1189 322 1231 331
rect 433 198 442 238
rect 482 198 1054 238
rect 1094 198 1103 238
rect 0 96 1536 156
<< labels >>
flabel metal1 0 -44 1536 44 0 FreeSans 160 0 0 0 VSS
port 9 nsew ground bidirectional
flabel metal1 0 964 1536 1052 0 FreeSans 160 0 0 0 VDD
port 8 nsew power bidirectional
flabel metal2 0 96 1536 156 0 FreeSans 160 0 0 0 VBN
port 10 nsew ground bidirectional
flabel pwell -96 62 1632 480 0 FreeSans 160 0 0 0 VBN
flabel pwell -96 -124 1632 -62 0 FreeSans 160 0 0 0 VBN
flabel nwell 0 480 1536 1008 0 FreeSans 160 0 0 0 VDD
port 8 nsew power bidirectional
flabel metal1 74 220 118 450 0 FreeSans 160 0 0 0 Y_H
port 6 nsew signal output
flabel metal1 1418 220 1462 450 0 FreeSans 160 0 0 0 Y_L
port 7 nsew signal output
flabel metal1 650 549 694 790 0 FreeSans 160 0 0 0 B_H
port 4 nsew signal input
flabel metal1 938 546 982 790 0 FreeSans 160 0 0 0 A_L
port 3 nsew signal input
flabel metal1 554 478 598 790 0 FreeSans 160 0 0 0 A_H
port 2 nsew signal input
flabel metal1 746 546 790 790 0 FreeSans 160 0 0 0 B_L
port 5 nsew signal input
flabel metal1 842 810 886 906 0 FreeSans 160 0 0 0 CK
port 1 nsew signal input
<< properties >>
string MASKHINTS_PSD 0 480 1536 1070
string FIXED_BBOX 0 0 1536 1008
string GENERATOR cells/DRXOR2_CK/DRXOR2_CK.tcl
string LEFclass CORE
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
