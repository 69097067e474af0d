magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1048 -1062 1144 1535
<< dnwell >>
rect -48 -62 144 535
<< nwell >>
rect -48 240 144 535
rect -48 -31 144 31
<< pwell >>
rect -48 31 144 240
rect -48 -62 144 -31
<< ptapdiff >>
rect 23 123 73 140
rect 23 107 40 123
rect 56 107 73 123
rect 23 90 73 107
<< ntapdiff >>
rect 23 443 73 460
rect 23 427 40 443
rect 56 427 73 443
rect 23 410 73 427
<< ptapdiffcont >>
rect 40 107 56 123
<< ntapdiffcont >>
rect 40 427 56 443
<< metal1 >>
rect 0 482 96 526
rect 37 443 59 482
rect 37 427 40 443
rect 56 427 59 443
rect 37 422 59 427
rect 37 123 59 128
rect 37 107 40 123
rect 56 107 59 123
rect 37 73 59 107
rect 37 53 38 73
rect 58 53 59 73
rect 37 48 59 53
rect 0 -22 96 22
<< via1 >>
rect 38 53 58 73
<< metal2 >>
rect 0 73 96 78
rect 0 53 38 73
rect 58 53 96 73
rect 0 48 96 53
<< labels >>
flabel metal1 0 -22 96 22 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 0 482 96 526 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal2 0 48 96 78 0 FreeSans 80 0 0 0 VBN
port 3 nsew ground bidirectional
flabel pwell -48 31 144 240 0 FreeSans 80 0 0 0 VBN
flabel pwell -48 -62 144 -31 0 FreeSans 80 0 0 0 VBN
flabel nwell 0 240 96 504 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
<< properties >>
string MASKHINTS_PSD 0 240 96 407
string FIXED_BBOX 0 0 96 504
string GENERATOR cells/TAPBB/TAPBB.tcl
string LEFclass CORE WELLTAP
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
