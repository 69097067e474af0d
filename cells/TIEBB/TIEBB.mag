magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1048 -1062 1240 1535
<< dnwell >>
rect -48 -62 240 535
<< nwell >>
rect -48 240 240 535
rect -48 -31 240 31
<< pwell >>
rect -48 31 240 240
rect -48 -62 240 -31
<< nmos >>
rect 67 76 80 150
rect 120 76 133 150
<< pmos >>
rect 120 271 133 367
<< ndiff >>
rect 33 138 67 150
rect 33 122 40 138
rect 56 122 67 138
rect 33 104 67 122
rect 33 88 40 104
rect 56 88 67 104
rect 33 76 67 88
rect 80 138 120 150
rect 80 122 91 138
rect 107 122 120 138
rect 80 104 120 122
rect 80 88 91 104
rect 107 88 120 104
rect 80 76 120 88
rect 133 138 167 150
rect 133 122 144 138
rect 160 122 167 138
rect 133 104 167 122
rect 133 88 144 104
rect 160 88 167 104
rect 133 76 167 88
<< pdiff >>
rect 84 344 120 367
rect 84 328 91 344
rect 107 328 120 344
rect 84 310 120 328
rect 84 294 91 310
rect 107 294 120 310
rect 84 271 120 294
rect 133 344 167 367
rect 133 328 144 344
rect 160 328 167 344
rect 133 310 167 328
rect 133 294 144 310
rect 160 294 167 310
rect 133 271 167 294
<< ndiffc >>
rect 40 122 56 138
rect 40 88 56 104
rect 91 122 107 138
rect 91 88 107 104
rect 144 122 160 138
rect 144 88 160 104
<< pdiffc >>
rect 91 328 107 344
rect 91 294 107 310
rect 144 328 160 344
rect 144 294 160 310
<< poly >>
rect 120 367 133 385
rect 67 196 102 203
rect 67 180 79 196
rect 95 180 102 196
rect 67 173 102 180
rect 120 198 133 271
rect 120 191 167 198
rect 120 175 144 191
rect 160 175 167 191
rect 67 150 80 173
rect 120 168 167 175
rect 120 150 133 168
rect 67 58 80 76
rect 120 58 133 76
<< polycont >>
rect 79 180 95 196
rect 144 175 160 191
<< metal1 >>
rect 0 482 192 526
rect 37 138 59 400
rect 85 344 107 349
rect 85 328 91 344
rect 85 310 107 328
rect 85 294 91 310
rect 85 201 107 294
rect 144 344 160 482
rect 144 310 160 328
rect 144 289 160 294
rect 79 196 107 201
rect 95 180 107 196
rect 79 175 107 180
rect 144 191 160 196
rect 37 122 40 138
rect 56 122 59 138
rect 37 104 59 122
rect 37 88 40 104
rect 56 88 59 104
rect 37 83 59 88
rect 88 138 107 143
rect 88 122 91 138
rect 88 104 107 122
rect 88 88 91 104
rect 88 22 107 88
rect 144 138 160 175
rect 144 104 160 122
rect 144 83 160 88
rect 0 -22 192 22
<< metal2 >>
rect 0 48 192 78
<< labels >>
flabel metal1 0 -22 192 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 482 192 526 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal2 0 48 192 78 0 FreeSans 80 0 0 0 VBN
port 5 nsew ground bidirectional
flabel pwell -48 31 240 240 0 FreeSans 80 0 0 0 VBN
flabel pwell -48 -62 240 -31 0 FreeSans 80 0 0 0 VBN
flabel nwell 0 240 192 504 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 85 175 107 349 0 FreeSans 80 0 0 0 HI
port 1 nsew signal output
flabel metal1 37 83 59 400 0 FreeSans 80 0 0 0 LO
port 2 nsew signal output
<< properties >>
string MASKHINTS_PSD 0 240 192 535
string FIXED_BBOX 0 0 192 504
string GENERATOR cells/TIEBB/TIEBB.tcl
string LEFclass CORE
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
