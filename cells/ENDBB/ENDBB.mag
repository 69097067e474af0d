magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1031 1192 1535
rect -976 -1062 1192 -1031
<< dnwell >>
rect 24 -62 192 535
<< nwell >>
rect 0 240 192 535
rect 0 31 114 240
rect 0 -31 192 31
<< pwell >>
rect 114 31 192 240
rect 24 -62 192 -31
<< metal1 >>
rect 0 482 144 526
rect 0 -22 144 22
<< metal2 >>
rect 0 48 144 78
<< labels >>
flabel metal1 0 -22 144 22 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 0 482 144 526 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal2 0 48 144 78 0 FreeSans 80 0 0 0 VBN
port 3 nsew ground bidirectional
flabel pwell 114 31 192 240 0 FreeSans 80 0 0 0 VBN
flabel pwell 114 -62 192 -31 0 FreeSans 80 0 0 0 VBN
flabel nwell 0 240 144 504 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
<< properties >>
string MASKHINTS_PSD 0 240 144 535
string FIXED_BBOX 0 0 144 504
string GENERATOR cells/ENDBB/ENDBB.tcl
string LEFclass ENDCAP PRE
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
