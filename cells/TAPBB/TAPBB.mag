magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2096 -2124 2288 3070
<< dnwell >>
rect -96 -124 288 1070
<< nwell >>
rect -96 480 288 1070
rect -96 -62 288 62
<< pwell >>
rect -96 62 288 480
rect -96 -124 288 -62
<< ptapdiff >>
rect 46 246 146 280
rect 46 214 80 246
rect 112 214 146 246
rect 46 180 146 214
<< ntapdiff >>
rect 46 886 146 920
rect 46 854 80 886
rect 112 854 146 886
rect 46 820 146 854
<< ptapdiffcont >>
rect 80 214 112 246
<< ntapdiffcont >>
rect 80 854 112 886
<< metal1 >>
rect 0 964 192 1052
rect 74 886 118 964
rect 74 854 80 886
rect 112 854 118 886
rect 74 844 118 854
rect 74 246 118 256
rect 74 214 80 246
rect 112 214 118 246
rect 74 145 118 214
rect 74 107 77 145
rect 115 107 118 145
rect 74 97 118 107
rect 0 -44 192 44
<< via1 >>
rect 77 107 115 145
<< metal2 >>
rect 0 145 192 156
rect 0 107 77 145
rect 115 107 192 145
rect 0 96 192 107
<< labels >>
flabel metal1 0 -44 192 44 0 FreeSans 160 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal1 0 964 192 1052 0 FreeSans 160 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal2 0 96 192 156 0 FreeSans 160 0 0 0 VBN
port 3 nsew ground bidirectional
flabel pwell -96 62 288 480 0 FreeSans 160 0 0 0 VBN
flabel pwell -96 -124 288 -62 0 FreeSans 160 0 0 0 VBN
flabel nwell 0 480 192 1008 0 FreeSans 160 0 0 0 VDD
port 1 nsew power bidirectional
<< properties >>
string MASKHINTS_PSD 0 480 192 814
string FIXED_BBOX 0 0 192 1008
string GENERATOR cells/TAPBB/TAPBB.tcl
string LEFclass CORE WELLTAP
string LEFsite ipdex_site
string LEFsymmetry X Y
<< end >>
