magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ptapdiff >>
rect 0 0 60 14
rect 0 14 14 46
rect 46 14 60 46
rect 0 46 60 60
<< ptapdiffcont >>
rect 14 14 46 46
<< end >>
