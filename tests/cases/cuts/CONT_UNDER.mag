magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ptapdiff >>
rect 0 0 59 14
rect 0 14 14 45
rect 45 14 59 45
rect 0 45 59 59
<< ptapdiffcont >>
rect 14 14 45 45
<< end >>
