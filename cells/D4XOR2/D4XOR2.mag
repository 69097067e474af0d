magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2096 -2124 3440 3070
<< dnwell >>
rect -96 -124 1440 1070
<< nwell >>
rect -96 480 1440 1070
rect -96 -62 1440 62
<< pwell >>
rect -96 62 1440 480
rect -96 -124 1440 -62
<< nmos >>
rect 198 144 224 380
rect 302 144 328 344
rect 404 144 430 380
rect 506 144 532 380
rect 608 144 634 344
rect 710 144 736 344
rect 812 144 838 380
rect 914 144 940 380
rect 1016 144 1042 344
rect 1120 144 1146 380
<< pmos >>
rect 96 542 122 792
rect 198 542 224 792
rect 300 542 326 602
rect 546 542 572 742
rect 608 542 634 742
rect 710 542 736 742
rect 772 542 798 742
rect 1018 542 1044 602
rect 1120 542 1146 792
rect 1222 542 1248 792
<< ndiff >>
rect 109 326 198 380
rect 109 294 123 326
rect 155 294 198 326
rect 109 258 198 294
rect 109 226 123 258
rect 155 226 198 258
rect 109 190 198 226
rect 109 158 123 190
rect 155 158 198 190
rect 109 144 198 158
rect 224 344 270 380
rect 358 344 404 380
rect 224 258 302 344
rect 224 226 247 258
rect 279 226 302 258
rect 224 190 302 226
rect 224 158 247 190
rect 279 158 302 190
rect 224 144 302 158
rect 328 258 404 344
rect 328 226 350 258
rect 382 226 404 258
rect 328 190 404 226
rect 328 158 350 190
rect 382 158 404 190
rect 328 144 404 158
rect 430 326 506 380
rect 430 294 452 326
rect 484 294 506 326
rect 430 258 506 294
rect 430 226 452 258
rect 484 226 506 258
rect 430 190 506 226
rect 430 158 452 190
rect 484 158 506 190
rect 430 144 506 158
rect 532 344 594 380
rect 750 344 812 380
rect 532 326 608 344
rect 532 294 554 326
rect 586 294 608 326
rect 532 258 608 294
rect 532 226 554 258
rect 586 226 608 258
rect 532 190 608 226
rect 532 158 554 190
rect 586 158 608 190
rect 532 144 608 158
rect 634 258 710 344
rect 634 226 656 258
rect 688 226 710 258
rect 634 190 710 226
rect 634 158 656 190
rect 688 158 710 190
rect 634 144 710 158
rect 736 326 812 344
rect 736 294 758 326
rect 790 294 812 326
rect 736 258 812 294
rect 736 226 758 258
rect 790 226 812 258
rect 736 190 812 226
rect 736 158 758 190
rect 790 158 812 190
rect 736 144 812 158
rect 838 326 914 380
rect 838 294 860 326
rect 892 294 914 326
rect 838 258 914 294
rect 838 226 860 258
rect 892 226 914 258
rect 838 190 914 226
rect 838 158 860 190
rect 892 158 914 190
rect 838 144 914 158
rect 940 344 986 380
rect 1074 344 1120 380
rect 940 258 1016 344
rect 940 226 962 258
rect 994 226 1016 258
rect 940 190 1016 226
rect 940 158 962 190
rect 994 158 1016 190
rect 940 144 1016 158
rect 1042 258 1120 344
rect 1042 226 1065 258
rect 1097 226 1120 258
rect 1042 190 1120 226
rect 1042 158 1065 190
rect 1097 158 1120 190
rect 1042 144 1120 158
rect 1146 326 1235 380
rect 1146 294 1189 326
rect 1221 294 1235 326
rect 1146 258 1235 294
rect 1146 226 1189 258
rect 1221 226 1235 258
rect 1146 190 1235 226
rect 1146 158 1189 190
rect 1221 158 1235 190
rect 1146 144 1235 158
<< pdiff >>
rect 28 724 96 792
rect 28 692 42 724
rect 74 692 96 724
rect 28 656 96 692
rect 28 624 42 656
rect 74 624 96 656
rect 28 588 96 624
rect 28 556 42 588
rect 74 556 96 588
rect 28 542 96 556
rect 122 724 198 792
rect 122 692 144 724
rect 176 692 198 724
rect 122 656 198 692
rect 122 624 144 656
rect 176 624 198 656
rect 122 588 198 624
rect 122 556 144 588
rect 176 556 198 588
rect 122 542 198 556
rect 224 602 286 792
rect 340 602 546 742
rect 224 588 300 602
rect 224 556 246 588
rect 278 556 300 588
rect 224 542 300 556
rect 326 588 546 602
rect 326 556 348 588
rect 380 556 546 588
rect 326 542 546 556
rect 572 542 608 742
rect 634 656 710 742
rect 634 624 656 656
rect 688 624 710 656
rect 634 588 710 624
rect 634 556 656 588
rect 688 556 710 588
rect 634 542 710 556
rect 736 542 772 742
rect 798 602 1004 742
rect 1058 602 1120 792
rect 798 588 1018 602
rect 798 556 964 588
rect 996 556 1018 588
rect 798 542 1018 556
rect 1044 588 1120 602
rect 1044 556 1066 588
rect 1098 556 1120 588
rect 1044 542 1120 556
rect 1146 724 1222 792
rect 1146 692 1168 724
rect 1200 692 1222 724
rect 1146 656 1222 692
rect 1146 624 1168 656
rect 1200 624 1222 656
rect 1146 588 1222 624
rect 1146 556 1168 588
rect 1200 556 1222 588
rect 1146 542 1222 556
rect 1248 724 1316 792
rect 1248 692 1270 724
rect 1302 692 1316 724
rect 1248 656 1316 692
rect 1248 624 1270 656
rect 1302 624 1316 656
rect 1248 588 1316 624
rect 1248 556 1270 588
rect 1302 556 1316 588
rect 1248 542 1316 556
<< ndiffc >>
rect 123 294 155 326
rect 123 226 155 258
rect 123 158 155 190
rect 247 226 279 258
rect 247 158 279 190
rect 350 226 382 258
rect 350 158 382 190
rect 452 294 484 326
rect 452 226 484 258
rect 452 158 484 190
rect 554 294 586 326
rect 554 226 586 258
rect 554 158 586 190
rect 656 226 688 258
rect 656 158 688 190
rect 758 294 790 326
rect 758 226 790 258
rect 758 158 790 190
rect 860 294 892 326
rect 860 226 892 258
rect 860 158 892 190
rect 962 226 994 258
rect 962 158 994 190
rect 1065 226 1097 258
rect 1065 158 1097 190
rect 1189 294 1221 326
rect 1189 226 1221 258
rect 1189 158 1221 190
<< pdiffc >>
rect 42 692 74 724
rect 42 624 74 656
rect 42 556 74 588
rect 144 692 176 724
rect 144 624 176 656
rect 144 556 176 588
rect 246 556 278 588
rect 348 556 380 588
rect 656 624 688 656
rect 656 556 688 588
rect 964 556 996 588
rect 1066 556 1098 588
rect 1168 692 1200 724
rect 1168 624 1200 656
rect 1168 556 1200 588
rect 1270 692 1302 724
rect 1270 624 1302 656
rect 1270 556 1302 588
<< poly >>
rect 450 880 510 894
rect 450 848 464 880
rect 496 878 510 880
rect 496 852 798 878
rect 496 848 510 852
rect 450 834 510 848
rect 96 806 224 832
rect 96 792 122 806
rect 198 792 224 806
rect 546 742 572 852
rect 642 802 702 816
rect 642 782 656 802
rect 608 770 656 782
rect 688 782 702 802
rect 688 770 736 782
rect 608 756 736 770
rect 608 742 634 756
rect 710 742 736 756
rect 772 742 798 852
rect 1120 806 1248 832
rect 1120 792 1146 806
rect 1222 792 1248 806
rect 300 602 326 645
rect 1018 602 1044 645
rect 96 506 122 542
rect 198 454 224 542
rect 300 522 326 542
rect 283 508 343 522
rect 283 476 297 508
rect 329 476 343 508
rect 546 506 572 542
rect 283 462 343 476
rect 187 440 247 454
rect 187 408 201 440
rect 233 408 247 440
rect 387 440 447 454
rect 187 394 247 408
rect 284 404 344 418
rect 198 380 224 394
rect 284 372 298 404
rect 330 372 344 404
rect 387 408 401 440
rect 433 408 447 440
rect 387 394 447 408
rect 489 440 549 454
rect 489 408 503 440
rect 535 408 549 440
rect 489 394 549 408
rect 404 380 430 394
rect 506 380 532 394
rect 284 358 344 372
rect 302 344 328 358
rect 608 344 634 542
rect 710 344 736 542
rect 772 506 798 542
rect 1018 522 1044 542
rect 1001 508 1061 522
rect 1001 476 1015 508
rect 1047 476 1061 508
rect 1001 462 1061 476
rect 1120 454 1146 542
rect 1222 506 1248 542
rect 795 440 855 454
rect 795 408 809 440
rect 841 408 855 440
rect 795 394 855 408
rect 897 440 957 454
rect 897 408 911 440
rect 943 408 957 440
rect 1097 440 1157 454
rect 897 394 957 408
rect 1000 404 1060 418
rect 812 380 838 394
rect 914 380 940 394
rect 1000 372 1014 404
rect 1046 372 1060 404
rect 1097 408 1111 440
rect 1143 408 1157 440
rect 1097 394 1157 408
rect 1120 380 1146 394
rect 1000 358 1060 372
rect 1016 344 1042 358
rect 198 108 224 144
rect 302 108 328 144
rect 404 108 430 144
rect 506 108 532 144
rect 608 108 634 144
rect 710 108 736 144
rect 812 108 838 144
rect 914 108 940 144
rect 1016 108 1042 144
rect 1120 108 1146 144
<< polycont >>
rect 464 848 496 880
rect 656 770 688 802
rect 297 476 329 508
rect 201 408 233 440
rect 298 372 330 404
rect 401 408 433 440
rect 503 408 535 440
rect 1015 476 1047 508
rect 809 408 841 440
rect 911 408 943 440
rect 1014 372 1046 404
rect 1111 408 1143 440
<< metal1 >>
rect 0 964 1344 1052
rect 42 724 74 964
rect 42 656 74 692
rect 42 588 74 624
rect 144 724 176 734
rect 144 656 176 692
rect 144 588 176 624
rect 42 546 74 556
rect 123 508 176 556
rect 246 588 278 964
rect 458 880 502 890
rect 458 848 464 880
rect 496 848 502 880
rect 246 546 278 556
rect 343 598 385 636
rect 343 558 344 598
rect 384 558 385 598
rect 343 556 348 558
rect 380 556 385 558
rect 343 546 385 556
rect 458 598 502 848
rect 650 802 694 880
rect 650 770 656 802
rect 688 770 694 802
rect 650 760 694 770
rect 458 558 460 598
rect 500 558 502 598
rect 458 548 502 558
rect 554 508 598 710
rect 730 666 762 964
rect 656 656 762 666
rect 688 634 762 656
rect 656 588 688 624
rect 656 546 688 556
rect 842 598 886 710
rect 842 558 844 598
rect 884 558 886 598
rect 842 548 886 558
rect 959 598 1001 636
rect 959 558 960 598
rect 1000 558 1001 598
rect 959 556 964 558
rect 996 556 1001 558
rect 959 546 1001 556
rect 1066 588 1098 964
rect 1066 546 1098 556
rect 1168 724 1200 734
rect 1168 656 1200 692
rect 1168 588 1200 624
rect 1270 724 1302 964
rect 1270 656 1302 692
rect 1270 588 1302 624
rect 1168 508 1221 556
rect 1270 546 1302 556
rect 123 476 297 508
rect 329 476 339 508
rect 401 476 841 508
rect 1005 476 1015 508
rect 1047 476 1221 508
rect 123 450 155 476
rect 74 326 155 450
rect 401 440 433 476
rect 809 440 841 476
rect 1189 450 1221 476
rect 74 294 123 326
rect 191 408 201 440
rect 233 408 243 440
rect 191 360 243 408
rect 284 413 344 440
rect 284 373 294 413
rect 334 373 344 413
rect 493 408 503 440
rect 535 413 610 440
rect 535 408 560 413
rect 401 398 433 408
rect 284 372 298 373
rect 330 372 344 373
rect 550 373 560 408
rect 600 373 610 413
rect 809 398 841 408
rect 897 413 911 440
rect 943 413 957 440
rect 550 372 610 373
rect 897 373 907 413
rect 947 373 957 413
rect 897 372 957 373
rect 1000 413 1060 440
rect 1000 373 1010 413
rect 1050 373 1060 413
rect 1000 372 1014 373
rect 1046 372 1060 373
rect 1101 408 1111 440
rect 1143 408 1153 440
rect 191 320 201 360
rect 241 336 243 360
rect 1101 360 1153 408
rect 1101 336 1103 360
rect 241 326 484 336
rect 241 320 452 326
rect 191 304 452 320
rect 74 258 155 294
rect 74 226 123 258
rect 74 220 155 226
rect 123 190 155 220
rect 123 148 155 158
rect 247 258 279 268
rect 350 258 382 268
rect 247 190 279 226
rect 345 238 350 248
rect 452 258 484 294
rect 382 238 387 248
rect 345 198 346 238
rect 386 198 387 238
rect 345 190 387 198
rect 345 188 350 190
rect 247 44 279 158
rect 382 188 387 190
rect 452 190 484 226
rect 350 148 382 158
rect 452 148 484 158
rect 554 326 790 336
rect 586 304 758 326
rect 554 258 586 294
rect 554 190 586 226
rect 554 148 586 158
rect 656 258 688 268
rect 656 190 688 226
rect 656 44 688 158
rect 758 258 790 294
rect 758 190 790 226
rect 758 148 790 158
rect 860 326 1103 336
rect 892 320 1103 326
rect 1143 320 1153 360
rect 892 304 1153 320
rect 1189 326 1270 450
rect 860 258 892 294
rect 1221 294 1270 326
rect 962 258 994 268
rect 860 190 892 226
rect 957 238 962 248
rect 1065 258 1097 268
rect 994 238 999 248
rect 957 198 958 238
rect 998 198 999 238
rect 957 190 999 198
rect 957 188 962 190
rect 860 148 892 158
rect 994 188 999 190
rect 1065 190 1097 226
rect 962 148 994 158
rect 1065 44 1097 158
rect 1189 258 1270 294
rect 1221 226 1270 258
rect 1189 220 1270 226
rect 1189 190 1221 220
rect 1189 148 1221 158
rect 0 -44 1344 44
<< via1 >>
rect 344 588 384 598
rect 344 558 348 588
rect 348 558 380 588
rect 380 558 384 588
rect 460 558 500 598
rect 844 558 884 598
rect 960 588 1000 598
rect 960 558 964 588
rect 964 558 996 588
rect 996 558 1000 588
rect 294 404 334 413
rect 294 373 298 404
rect 298 373 330 404
rect 330 373 334 404
rect 560 373 600 413
rect 907 408 911 413
rect 911 408 943 413
rect 943 408 947 413
rect 907 373 947 408
rect 1010 404 1050 413
rect 1010 373 1014 404
rect 1014 373 1046 404
rect 1046 373 1050 404
rect 201 320 241 360
rect 346 226 350 238
rect 350 226 382 238
rect 382 226 386 238
rect 346 198 386 226
rect 1103 320 1143 360
rect 958 226 962 238
rect 962 226 994 238
rect 994 226 998 238
rect 958 198 998 226
<< metal2 >>
rect 201 558 344 598
rect 384 558 393 598
rect 451 558 460 598
rect 500 558 509 598
rect 835 558 844 598
rect 884 558 893 598
rect 951 558 960 598
rect 1000 558 1143 598
rect 201 360 241 558
rect 201 311 241 320
rect 294 413 334 422
rect 294 320 334 373
rect 460 320 500 558
rect 844 413 884 558
rect 1010 413 1050 422
rect 551 373 560 413
rect 600 373 907 413
rect 947 373 956 413
rect 1010 320 1050 373
rect 294 280 1050 320
rect 1103 360 1143 558
rect 1103 311 1143 320
rect 337 198 346 238
rect 386 198 958 238
rect 998 198 1007 238
rect 0 96 1344 156
<< labels >>
flabel metal1 0 -44 1344 44 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal1 0 964 1344 1052 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal2 0 96 1344 156 0 FreeSans 160 0 0 0 VBN
port 9 nsew ground bidirectional
flabel pwell -96 62 1440 480 0 FreeSans 160 0 0 0 VBN
flabel pwell -96 -124 1440 -62 0 FreeSans 160 0 0 0 VBN
flabel nwell 0 480 1344 1008 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 74 220 118 450 0 FreeSans 160 0 0 0 Y_H
port 5 nsew signal output
flabel metal1 1226 220 1270 450 0 FreeSans 160 0 0 0 Y_L
port 6 nsew signal output
flabel metal1 458 548 502 710 0 FreeSans 160 0 0 0 B_H
port 3 nsew signal input
flabel metal1 554 476 598 710 0 FreeSans 160 0 0 0 A_L
port 2 nsew signal input
flabel metal1 842 548 886 710 0 FreeSans 160 0 0 0 A_H
port 1 nsew signal input
flabel metal1 650 760 694 880 0 FreeSans 160 0 0 0 B_L
port 4 nsew signal input
<< properties >>
string MASKHINTS_PSD 0 480 1344 1070
string FIXED_BBOX 0 0 1344 1008
string GENERATOR cells/D4XOR2/D4XOR2.tcl
string LEFclass CORE
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
