magic
timestamp 0
<< via1 >>
rect 0 0 40 40
<< end >>
