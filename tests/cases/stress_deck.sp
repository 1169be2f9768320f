* two instances of the small cell
V25 vdd 0 2.5
Xone vdd 0 a1 blk
Xtwo vdd 0 a2 blk
Rload a1 a2 1k
.tran 1p 1n
.control
run
.endc
.end
