magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1048 -1062 1336 1535
<< dnwell >>
rect -48 -62 336 535
<< nwell >>
rect -48 240 336 535
rect -48 -31 336 31
<< pwell >>
rect -48 31 336 240
rect -48 -62 336 -31
<< nmos >>
rect 61 76 74 150
rect 112 76 125 150
rect 163 76 176 150
rect 214 76 227 150
<< pmos >>
rect 61 271 74 391
rect 112 271 125 391
rect 163 271 176 391
rect 214 271 227 391
<< ndiff >>
rect 27 138 61 150
rect 27 122 34 138
rect 50 122 61 138
rect 27 104 61 122
rect 27 88 34 104
rect 50 88 61 104
rect 27 76 61 88
rect 74 138 112 150
rect 74 122 85 138
rect 101 122 112 138
rect 74 104 112 122
rect 74 88 85 104
rect 101 88 112 104
rect 74 76 112 88
rect 125 138 163 150
rect 125 122 136 138
rect 152 122 163 138
rect 125 104 163 122
rect 125 88 136 104
rect 152 88 163 104
rect 125 76 163 88
rect 176 138 214 150
rect 176 122 187 138
rect 203 122 214 138
rect 176 104 214 122
rect 176 88 187 104
rect 203 88 214 104
rect 176 76 214 88
rect 227 138 261 150
rect 227 122 238 138
rect 254 122 261 138
rect 227 104 261 122
rect 227 88 238 104
rect 254 88 261 104
rect 227 76 261 88
<< pdiff >>
rect 27 378 61 391
rect 27 362 34 378
rect 50 362 61 378
rect 27 344 61 362
rect 27 328 34 344
rect 50 328 61 344
rect 27 310 61 328
rect 27 294 34 310
rect 50 294 61 310
rect 27 271 61 294
rect 74 378 112 391
rect 74 362 85 378
rect 101 362 112 378
rect 74 344 112 362
rect 74 328 85 344
rect 101 328 112 344
rect 74 310 112 328
rect 74 294 85 310
rect 101 294 112 310
rect 74 271 112 294
rect 125 378 163 391
rect 125 362 136 378
rect 152 362 163 378
rect 125 344 163 362
rect 125 328 136 344
rect 152 328 163 344
rect 125 310 163 328
rect 125 294 136 310
rect 152 294 163 310
rect 125 271 163 294
rect 176 378 214 391
rect 176 362 187 378
rect 203 362 214 378
rect 176 344 214 362
rect 176 328 187 344
rect 203 328 214 344
rect 176 310 214 328
rect 176 294 187 310
rect 203 294 214 310
rect 176 271 214 294
rect 227 378 261 391
rect 227 362 238 378
rect 254 362 261 378
rect 227 344 261 362
rect 227 328 238 344
rect 254 328 261 344
rect 227 310 261 328
rect 227 294 238 310
rect 254 294 261 310
rect 227 271 261 294
<< ndiffc >>
rect 34 122 50 138
rect 34 88 50 104
rect 85 122 101 138
rect 85 88 101 104
rect 136 122 152 138
rect 136 88 152 104
rect 187 122 203 138
rect 187 88 203 104
rect 238 122 254 138
rect 238 88 254 104
<< pdiffc >>
rect 34 362 50 378
rect 34 328 50 344
rect 34 294 50 310
rect 85 362 101 378
rect 85 328 101 344
rect 85 294 101 310
rect 136 362 152 378
rect 136 328 152 344
rect 136 294 152 310
rect 187 362 203 378
rect 187 328 203 344
rect 187 294 203 310
rect 238 362 254 378
rect 238 328 254 344
rect 238 294 254 310
<< poly >>
rect 61 391 74 409
rect 112 391 125 409
rect 163 391 176 409
rect 214 391 227 409
rect 61 225 74 271
rect 112 225 125 271
rect 163 225 176 271
rect 214 225 227 271
rect 33 218 227 225
rect 33 202 40 218
rect 56 202 227 218
rect 33 195 227 202
rect 61 150 74 195
rect 112 150 125 195
rect 163 150 176 195
rect 214 150 227 195
rect 61 58 74 76
rect 112 58 125 76
rect 163 58 176 76
rect 214 58 227 76
<< polycont >>
rect 40 202 56 218
<< metal1 >>
rect 0 482 288 526
rect 34 378 50 482
rect 34 344 50 362
rect 34 310 50 328
rect 34 289 50 294
rect 85 378 107 383
rect 101 362 107 378
rect 85 344 107 362
rect 101 328 107 344
rect 85 310 107 328
rect 101 294 107 310
rect 37 218 59 271
rect 37 202 40 218
rect 56 202 59 218
rect 37 161 59 202
rect 85 225 107 294
rect 136 378 152 482
rect 136 344 152 362
rect 136 310 152 328
rect 136 289 152 294
rect 181 378 203 383
rect 181 362 187 378
rect 181 344 203 362
rect 181 328 187 344
rect 181 310 203 328
rect 181 294 187 310
rect 181 225 203 294
rect 238 378 254 482
rect 238 344 254 362
rect 238 310 254 328
rect 238 289 254 294
rect 85 195 203 225
rect 34 138 50 143
rect 34 104 50 122
rect 34 22 50 88
rect 85 138 107 195
rect 101 122 107 138
rect 85 104 107 122
rect 101 88 107 104
rect 85 83 107 88
rect 136 138 152 143
rect 136 104 152 122
rect 136 22 152 88
rect 181 138 203 195
rect 181 122 187 138
rect 181 104 203 122
rect 181 88 187 104
rect 181 83 203 88
rect 238 138 254 143
rect 238 104 254 122
rect 238 22 254 88
rect 0 -22 288 22
<< metal2 >>
rect 0 48 288 78
<< labels >>
flabel metal1 0 -22 288 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 482 288 526 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal2 0 48 288 78 0 FreeSans 80 0 0 0 VBN
port 5 nsew ground bidirectional
flabel pwell -48 31 336 240 0 FreeSans 80 0 0 0 VBN
flabel pwell -48 -62 336 -31 0 FreeSans 80 0 0 0 VBN
flabel nwell 0 240 288 504 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 37 161 59 271 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 85 195 203 225 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
<< properties >>
string MASKHINTS_PSD 0 240 288 535
string FIXED_BBOX 0 0 288 504
string GENERATOR cells/INVBB_4/INVBB_4.tcl
string LEFclass CORE
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
