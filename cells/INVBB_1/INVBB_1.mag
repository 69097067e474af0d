magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1048 -1062 1192 1535
<< dnwell >>
rect -48 -62 192 535
<< nwell >>
rect -48 240 192 535
rect -48 -31 192 31
<< pwell >>
rect -48 31 192 240
rect -48 -62 192 -31
<< nmos >>
rect 64 76 77 150
<< pmos >>
rect 64 271 77 391
<< ndiff >>
rect 30 138 64 150
rect 30 122 37 138
rect 53 122 64 138
rect 30 104 64 122
rect 30 88 37 104
rect 53 88 64 104
rect 30 76 64 88
rect 77 138 111 150
rect 77 122 88 138
rect 104 122 111 138
rect 77 104 111 122
rect 77 88 88 104
rect 104 88 111 104
rect 77 76 111 88
<< pdiff >>
rect 30 378 64 391
rect 30 362 37 378
rect 53 362 64 378
rect 30 344 64 362
rect 30 328 37 344
rect 53 328 64 344
rect 30 310 64 328
rect 30 294 37 310
rect 53 294 64 310
rect 30 271 64 294
rect 77 378 111 391
rect 77 362 88 378
rect 104 362 111 378
rect 77 344 111 362
rect 77 328 88 344
rect 104 328 111 344
rect 77 310 111 328
rect 77 294 88 310
rect 104 294 111 310
rect 77 271 111 294
<< ndiffc >>
rect 37 122 53 138
rect 37 88 53 104
rect 88 122 104 138
rect 88 88 104 104
<< pdiffc >>
rect 37 362 53 378
rect 37 328 53 344
rect 37 294 53 310
rect 88 362 104 378
rect 88 328 104 344
rect 88 294 104 310
<< poly >>
rect 64 391 77 409
rect 64 225 77 271
rect 33 218 77 225
rect 33 202 40 218
rect 56 202 77 218
rect 33 195 77 202
rect 64 150 77 195
rect 64 58 77 76
<< polycont >>
rect 40 202 56 218
<< metal1 >>
rect 0 482 144 526
rect 37 378 53 482
rect 37 344 53 362
rect 37 310 53 328
rect 37 289 53 294
rect 85 378 107 383
rect 85 362 88 378
rect 104 362 107 378
rect 85 344 107 362
rect 85 328 88 344
rect 104 328 107 344
rect 85 310 107 328
rect 85 294 88 310
rect 104 294 107 310
rect 37 218 59 271
rect 37 202 40 218
rect 56 202 59 218
rect 37 161 59 202
rect 37 138 53 143
rect 37 104 53 122
rect 37 22 53 88
rect 85 138 107 294
rect 85 122 88 138
rect 104 122 107 138
rect 85 104 107 122
rect 85 88 88 104
rect 104 88 107 104
rect 85 83 107 88
rect 0 -22 144 22
<< metal2 >>
rect 0 48 144 78
<< labels >>
flabel metal1 0 -22 144 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 482 144 526 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal2 0 48 144 78 0 FreeSans 80 0 0 0 VBN
port 5 nsew ground bidirectional
flabel pwell -48 31 192 240 0 FreeSans 80 0 0 0 VBN
flabel pwell -48 -62 192 -31 0 FreeSans 80 0 0 0 VBN
flabel nwell 0 240 144 504 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 37 161 59 271 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 85 83 107 383 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
<< properties >>
string MASKHINTS_PSD 0 240 144 535
string FIXED_BBOX 0 0 144 504
string GENERATOR cells/INVBB_1/INVBB_1.tcl
string LEFclass CORE
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
