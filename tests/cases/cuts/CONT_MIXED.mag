magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiffc >>
rect 0 0 32 32
<< pdiffc >>
rect 32 10 64 42
<< end >>
