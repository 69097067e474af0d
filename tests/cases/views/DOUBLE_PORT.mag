magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1048 -1062 1096 1535
<< dnwell >>
rect -48 -62 96 535
<< nwell >>
rect -48 240 96 535
rect -48 -31 96 31
<< pwell >>
rect -48 31 96 240
rect -48 -62 96 -31
<< metal1 >>
rect 0 482 48 526
rect 0 -22 48 22
<< metal2 >>
rect 0 48 48 78
<< labels >>
flabel metal1 0 -22 48 22 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 0 482 48 526 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal2 0 48 48 78 0 FreeSans 80 0 0 0 VBN
port 2 nsew ground bidirectional
flabel pwell -48 31 96 240 0 FreeSans 80 0 0 0 VBN
flabel pwell -48 -62 96 -31 0 FreeSans 80 0 0 0 VBN
flabel nwell 0 240 48 504 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
<< properties >>
string MASKHINTS_PSD 0 240 48 535
string FIXED_BBOX 0 0 48 504
string LEFclass CORE SPACER
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
